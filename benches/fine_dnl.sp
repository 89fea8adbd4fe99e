bodring fine-stage DNL, ring crossings and sampler offsets
.include spice/tdc_core.sp
.include spice/phase_load.sp
.include spice/ring.sp
.include spice/prescaler.sp
.include benches/ring_fixture.inc

* Six more samplers of the same cell take a differential input each, because the ring's own
* samplers cannot be driven apart from the ring. Their offsets stand for the ring samplers'.
.param vin0=0 vin1=0 vin2=0 vin3=0 vin4=0 vin5=0 clock_at=4n
Vinp0 rps0 0 {vdd - 0.2 + vin0 / 2}
Vinn0 rns0 0 {vdd - 0.2 - vin0 / 2}
Rinp0 rps0 rp0 50
Rinn0 rns0 rn0 50
Vinp1 rps1 0 {vdd - 0.2 + vin1 / 2}
Vinn1 rns1 0 {vdd - 0.2 - vin1 / 2}
Rinp1 rps1 rp1 50
Rinn1 rns1 rn1 50
Vinp2 rps2 0 {vdd - 0.2 + vin2 / 2}
Vinn2 rns2 0 {vdd - 0.2 - vin2 / 2}
Rinp2 rps2 rp2 50
Rinn2 rns2 rn2 50
Vinp3 rps3 0 {vdd - 0.2 + vin3 / 2}
Vinn3 rns3 0 {vdd - 0.2 - vin3 / 2}
Rinp3 rps3 rp3 50
Rinn3 rns3 rn3 50
Vinp4 rps4 0 {vdd - 0.2 + vin4 / 2}
Vinn4 rns4 0 {vdd - 0.2 - vin4 / 2}
Rinp4 rps4 rp4 50
Rinn4 rns4 rn4 50
Vinp5 rps5 0 {vdd - 0.2 + vin5 / 2}
Vinn5 rns5 0 {vdd - 0.2 - vin5 / 2}
Rinp5 rps5 rp5 50
Rinn5 rns5 rn5 50
Vclk clks 0 pulse(0 {vdd} {clock_at} 30p 30p 10n 20n)
Rclk clks clk 50
Xo0 rp0 rn0 clk q0 qb0 vdd 0 strongarm
Xo1 rp1 rn1 clk q1 qb1 vdd 0 strongarm
Xo2 rp2 rn2 clk q2 qb2 vdd 0 strongarm
Xo3 rp3 rn3 clk q3 qb3 vdd 0 strongarm
Xo4 rp4 rn4 clk q4 qb4 vdd 0 strongarm
Xo5 rp5 rn5 clk q5 qb5 vdd 0 strongarm

.option method=gear reltol=1e-4
.control
save v(vdd) v(xcore.p0) v(xcore.n0) v(xcore.p1) v(xcore.n1) v(xcore.p2) v(xcore.n2) v(xcore.p3) v(xcore.n3)
+ v(xcore.p4) v(xcore.n4) v(xcore.p5) v(xcore.n5)

* Take the crossings from a short run with fine steps, because a 20 ps step limit stretches the
* ring's period by about 4 %. A 1 ps limit reads the period within 0.014 % of a 0.1 ps one.
tran 1p 2.5n

* crossings of the third period, falls then rises, with their slopes
let d0 = v(xcore.p0) - v(xcore.n0)
let d1 = v(xcore.p1) - v(xcore.n1)
let d2 = v(xcore.p2) - v(xcore.n2)
let d3 = v(xcore.p3) - v(xcore.n3)
let d4 = v(xcore.p4) - v(xcore.n4)
let d5 = v(xcore.p5) - v(xcore.n5)
meas tran tfall0 when d0=0 fall=3
meas tran tfall1 when d1=0 fall=3
meas tran tfall2 when d2=0 fall=3
meas tran tfall3 when d3=0 fall=3
meas tran tfall4 when d4=0 fall=3
meas tran tfall5 when d5=0 fall=3
meas tran trise0 when d0=0 rise=3
meas tran trise1 when d1=0 rise=3
meas tran trise2 when d2=0 rise=3
meas tran trise3 when d3=0 rise=3
meas tran trise4 when d4=0 rise=3
meas tran trise5 when d5=0 rise=3
meas tran tnext when d0=0 fall=4
let slope0 = deriv(d0)
let slope1 = deriv(d1)
let slope2 = deriv(d2)
let slope3 = deriv(d3)
let slope4 = deriv(d4)
let slope5 = deriv(d5)
meas tran sfall0 find slope0 at=tfall0
meas tran sfall1 find slope1 at=tfall1
meas tran sfall2 find slope2 at=tfall2
meas tran sfall3 find slope3 at=tfall3
meas tran sfall4 find slope4 at=tfall4
meas tran sfall5 find slope5 at=tfall5
meas tran srise0 find slope0 at=trise0
meas tran srise1 find slope1 at=trise1
meas tran srise2 find slope2 at=trise2
meas tran srise3 find slope3 at=trise3
meas tran srise4 find slope4 at=trise4
meas tran srise5 find slope5 at=trise5

* Search each sampler's offset over +-50 mV by successive approximation, one decision of all six
* samplers a run, with the ring idle. Six steps leave a 1.56 mV bracket, whose midpoint is at most
* 0.1 ps of crossing time off at the ring's 8 mV/ps slope (0.003 LSB at tt). Each run starts from the operating point with the clock low
* for 0.5 ns, so every decision starts from a full reset.
* Read the outputs 2 ns after the clock edge, because a decision grows slower as the search closes
* in. Close to the threshold it takes up to 1.1 ns at ss_hot, and 1.5 ns on the nominal circuit's
* zero input.
echo "fine_dnl: crossings done, searching sampler offsets"
option noinit
alterparam ring_on=0
alterparam clock_at=0.5n

* Keep the search vectors in the constant plot, because each run makes a new current plot.
setplot const
let low = vector(6) * 0 - 0.05
let high = vector(6) * 0 + 0.05
let unfinished_decisions = 0
let step = 0
while step < 6
  let middle = (low + high) / 2
  foreach k 0 1 2 3 4 5
    let value = middle[$k]
    alterparam vin$k=$&value
  end
  reset
  save v(vdd) v(q0) v(qb0) v(q1) v(qb1) v(q2) v(qb2) v(q3) v(qb3) v(q4) v(qb4) v(q5) v(qb5)
  save v(xo0.yn) v(xo0.yp) v(xo1.yn) v(xo1.yp) v(xo2.yn) v(xo2.yp) v(xo3.yn) v(xo3.yp)
  save v(xo4.yn) v(xo4.yp) v(xo5.yn) v(xo5.yp)
  tran 2p 2.5n 0 20p

  * Take each decision from the buffers after the regenerative pair, and count one that has not
  * reached full swing or that the latch did not follow. The latch alone may show full swing from
  * its operating point before any decision.
  let last = length(time) - 1
  let full = 0.9 * v(vdd)[0]
  if time[last] < 2.49n
    let unfinished_decisions = unfinished_decisions + 6
  end
  let decision = vector(6)
  let decision[0] = v(xo0.yn)[last] - v(xo0.yp)[last]
  let decision[1] = v(xo1.yn)[last] - v(xo1.yp)[last]
  let decision[2] = v(xo2.yn)[last] - v(xo2.yp)[last]
  let decision[3] = v(xo3.yn)[last] - v(xo3.yp)[last]
  let decision[4] = v(xo4.yn)[last] - v(xo4.yp)[last]
  let decision[5] = v(xo5.yn)[last] - v(xo5.yp)[last]
  foreach k 0 1 2 3 4 5
    let latched = v(q$k)[last] - v(qb$k)[last]
    if (abs(decision[$k]) < full) | (decision[$k] * latched <= 0)
      let unfinished_decisions = unfinished_decisions + 1
    end
    if decision[$k] > 0
      let high[$k] = middle[$k]
    else
      let low[$k] = middle[$k]
    end
  end
  let step = step + 1
  echo "fine_dnl: search step $&step of 6 done"
end

* final brackets, high decision at the top of each
foreach k 0 1 2 3 4 5
  let search_low$k = low[$k]
  let search_high$k = high[$k]
  print search_low$k
  print search_high$k
end
print unfinished_decisions
.endc
.end
