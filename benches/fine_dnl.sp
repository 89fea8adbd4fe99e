bodring fine-stage DNL, ring crossings and sampler offsets
* supplies and bias
Vdd vdd 0 {vdd}
Ibias vdd ibias 50u
Xbias ibias vbn vbp vbp vdd 0 replica_bias

* run for two periods and a half, then halt the ring
Vrun runs 0 pwl(0 0 0.3n 0 0.33n {vdd} 3n {vdd} 3.03n 0)
Vrunb runbs 0 pwl(0 {vdd} 0.3n {vdd} 0.33n 0 3n 0 3.03n {vdd})
Rrun runs run 50
Rrunb runbs runb 50
.include spice/ring.sp
Xring run runb p0 n0 p1 n1 p2 n2 p3 n3 p4 n4 p5 n5 vbn vbp vdd 0 ring

* phase loads, one tap buffer and one sampler each
Xt0 p0 n0 t0p t0n vbn vbp vdd 0 tap_buffer
Xt1 p1 n1 t1p t1n vbn vbp vdd 0 tap_buffer
Xt2 p2 n2 t2p t2n vbn vbp vdd 0 tap_buffer
Xt3 p3 n3 t3p t3n vbn vbp vdd 0 tap_buffer
Xt4 p4 n4 t4p t4n vbn vbp vdd 0 tap_buffer
Xt5 p5 n5 t5p t5n vbn vbp vdd 0 tap_buffer
Vhold hold 0 0
Xa0 p0 n0 hold qa0 qba0 vdd 0 strongarm
Xa1 p1 n1 hold qa1 qba1 vdd 0 strongarm
Xa2 p2 n2 hold qa2 qba2 vdd 0 strongarm
Xa3 p3 n3 hold qa3 qba3 vdd 0 strongarm
Xa4 p4 n4 hold qa4 qba4 vdd 0 strongarm
Xa5 p5 n5 hold qa5 qba5 vdd 0 strongarm

* phase runs to taps and samplers
* Each run is about 30 um of 0.2 um Metal4 and Metal3, 1 um from its partner, from the phase
* pin out of the ring's edge to a tap buffer and a sampler beside it, and the kit's extraction
* capacitances put it at 4.8 fF with the partner's coupling counted twice.
Xwph0p p0 0 cparasitic c=5f
Xwph0n n0 0 cparasitic c=5f
Xwph1p p1 0 cparasitic c=5f
Xwph1n n1 0 cparasitic c=5f
Xwph2p p2 0 cparasitic c=5f
Xwph2n n2 0 cparasitic c=5f
Xwph3p p3 0 cparasitic c=5f
Xwph3n n3 0 cparasitic c=5f
Xwph4p p4 0 cparasitic c=5f
Xwph4n n4 0 cparasitic c=5f
Xwph5p p5 0 cparasitic c=5f
Xwph5n n5 0 cparasitic c=5f

* Six more samplers of the same cell take a slow differential ramp, because the ring's own
* samplers cannot be driven apart from the ring. Their offsets stand for the ring samplers'.
.param ramp_start=3.5n ramp_stop=103.5n ramp_from=-0.05 ramp_to=0.05
Vdiff diff 0 pwl(0 {ramp_from} {ramp_start} {ramp_from} {ramp_stop} {ramp_to})
Binp rps 0 v = {vdd} - 0.2 + v(diff) / 2
Binn rns 0 v = {vdd} - 0.2 - v(diff) / 2
Rrp rps rp 50
Rrn rns rn 50
Vclk clks 0 pulse(0 {vdd} 4n 30p 30p 0.47n 1n)
Rclk clks clk 50
Xo0 rp rn clk q0 qb0 vdd 0 strongarm
Xo1 rp rn clk q1 qb1 vdd 0 strongarm
Xo2 rp rn clk q2 qb2 vdd 0 strongarm
Xo3 rp rn clk q3 qb3 vdd 0 strongarm
Xo4 rp rn clk q4 qb4 vdd 0 strongarm
Xo5 rp rn clk q5 qb5 vdd 0 strongarm

.option method=gear reltol=1e-4
.control
save v(vdd) v(p0) v(n0) v(p1) v(n1) v(p2) v(n2) v(p3) v(n3) v(p4) v(n4) v(p5) v(n5) v(q0) v(q1) v(q2)
+ v(q3) v(q4) v(q5)

* Take the crossings from a short run with fine steps. The long ramp run needs a 20 ps step
* limit to finish, and that stretches the ring's period by about 4 %.
tran 0.5p 2.5n

* crossings of the third period, falls then rises, with their slopes
let d0 = v(p0) - v(n0)
let d1 = v(p1) - v(n1)
let d2 = v(p2) - v(n2)
let d3 = v(p3) - v(n3)
let d4 = v(p4) - v(n4)
let d5 = v(p5) - v(n5)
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

* ramps, from a second run
tran 1p 106n 0 20p

* first high decision of each ramp sampler
let half = v(vdd)[0] / 2
meas tran tdecide0 when v(q0)=half rise=1 td=10n
meas tran tdecide1 when v(q1)=half rise=1 td=10n
meas tran tdecide2 when v(q2)=half rise=1 td=10n
meas tran tdecide3 when v(q3)=half rise=1 td=10n
meas tran tdecide4 when v(q4)=half rise=1 td=10n
meas tran tdecide5 when v(q5)=half rise=1 td=10n
.endc
.end
