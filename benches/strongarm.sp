bodring StrongARM sampler
.param cm={vdd-0.2}

* supplies, the output loads on their own rail
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}

* differential input 0, then -10 +10 -10 +1 -1 +1 -1 mV, a step each clock low
Vsp sp 0 pwl(0 {cm} 0.4n {cm} 0.43n {cm-5m} 2.7n {cm-5m} 2.73n {cm+5m} 4.7n {cm+5m} 4.73n {cm-5m}
+ 6.7n {cm-5m} 6.73n {cm+0.5m} 8.7n {cm+0.5m} 8.73n {cm-0.5m} 10.7n {cm-0.5m} 10.73n {cm+0.5m}
+ 12.7n {cm+0.5m} 12.73n {cm-0.5m})
Vsn sn 0 pwl(0 {cm} 0.4n {cm} 0.43n {cm+5m} 2.7n {cm+5m} 2.73n {cm-5m} 4.7n {cm-5m} 4.73n {cm+5m}
+ 6.7n {cm+5m} 6.73n {cm-0.5m} 8.7n {cm-0.5m} 8.73n {cm+0.5m} 10.7n {cm+0.5m} 10.73n {cm-0.5m}
+ 12.7n {cm-0.5m} 12.73n {cm+0.5m})
Rsp sp inp 50
Rsn sn inn 50

* clock, rising at 1 ns and every 2 ns after, high for 1.4 ns
Vck ck 0 pulse(0 {vdd} 0.985n 30p 30p 1.37n 2n)
Rck ck clk 50

* sampler with a gate load on each output
Xdut inp inn clk q qb vdd 0 strongarm
XMlqp lq q vload vload sg13_lv_pmos w=2u l=0.13u
XMlqn lq q 0 0 sg13_lv_nmos w=1u l=0.13u
XMlbp lb qb vload vload sg13_lv_pmos w=2u l=0.13u
XMlbn lb qb 0 0 sg13_lv_nmos w=1u l=0.13u
Xwq q 0 cparasitic c=2f
Xwqb qb 0 cparasitic c=2f

.option method=gear reltol=1e-4
.control
save v(vdd) v(clk) v(q) v(qb) v(inp) i(vdd) i(vsp) i(vsn)
tran 1p 14.5n 0 2p
echo "strongarm bench: transient done, measuring"
let half = v(vdd)[0] / 2

* check each decision against the input sign
let expect = vector(7)
let expect[0] = -1
let expect[1] = 1
let expect[2] = -1
let expect[3] = 1
let expect[4] = -1
let expect[5] = 1
let expect[6] = -1
let wrong10 = 0
let wrong1 = 0
let done = vector(7)
let k = 0
while k < 7
  let tsamp = 2.3n + k * 2n
  meas tran dq find v(q) at=$&tsamp
  meas tran dqb find v(qb) at=$&tsamp
  let sign = -1
  if dq > dqb
    let sign = 1
  end
  let full = 0
  if abs(dq - dqb) > 0.9 * v(vdd)[0]
    let full = 1
  end
  let done[k] = 1
  if (sign <> expect[k]) | (full = 0)
    let done[k] = 0
    if k < 3
      let wrong10 = wrong10 + 1
    else
      let wrong1 = wrong1 + 1
    end
  end
  let k = k + 1
end
echo "strongarm bench: decisions checked"

* Time clock to the rising output only where this decision and the one before finished right,
* because after a stalled decision the latch may not toggle.
let tcq = vector(7)
let timed = done
let k = 1
while k < 7
  if done[k - 1] = 0
    let timed[k] = 0
  end
  let k = k + 1
end
let k = 0
while k < 7
  let tlo = 0.8n + k * 2n
  let tcq[k] = 0
  if timed[k] > 0
    meas tran tclk when v(clk)=$&half rise=1 td=$&tlo
    if expect[k] > 0
      meas tran tout when v(q)=$&half rise=1 td=$&tlo
    else
      meas tran tout when v(qb)=$&half rise=1 td=$&tlo
    end
    let tcq[k] = tout - tclk
  end
  let k = k + 1
end
if wrong10 = 0
  let tcq_10mv_ps = 1e12 * vecmax(tcq[1,2])
  print tcq_10mv_ps
end
if wrong1 = 0
  let tcq_1mv_ps = 1e12 * vecmax(tcq[3,6])
  print tcq_1mv_ps
end

* count wrong or unfinished decisions at plus and minus 1 mV
let resolution_errors = wrong1
print resolution_errors

* average supply current with clk low and with clk held high
meas tran ilow avg i(vdd) from=6.75n to=6.95n
meas tran ihigh avg i(vdd) from=6.0n to=6.35n
let idle_ua = -1e6 * ilow
let hold_ua = -1e6 * ihigh
print idle_ua hold_ua

* input charge of the first 5 mV step, clk low since the start
meas tran qstep integ i(vsp) from=0.35n to=0.95n
let cin_ff = 1e15 * abs(qstep) / 5m
print cin_ff

* charge kicked back into each input while deciding and at precharge
meas tran qkp integ i(vsp) from=8.95n to=9.3n
meas tran qkn integ i(vsn) from=8.95n to=9.3n
meas tran qrp integ i(vsp) from=10.35n to=10.65n
let kick_fc = 1e15 * qkp
let kick_diff_fc = 1e15 * (qkp - qkn)
let reset_kick_fc = 1e15 * qrp
print kick_fc kick_diff_fc reset_kick_fc
meas tran vkmax max v(inp) from=8.95n to=9.3n
meas tran vkmin min v(inp) from=8.95n to=9.3n
meas tran vbase find v(inp) at=8.9n
let kick_mv = 1e3 * (vkmax - vkmin)
print kick_mv
.endc
.end
