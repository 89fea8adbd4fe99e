bodring closer delay with run asserted, against the stage that it drives
.include spice/replica_bias.sp
.include spice/tap_buffer.sp
.include spice/strongarm.sp
.include spice/phase_load.sp

* supplies and bias
Vdd vdd 0 {vdd}
Ibias vdd ibias 50u
Xbias ibias vbn vbp vbp vdd 0 replica_bias

* differential steps at MCML levels from 50 ohm sources, 30 ps edges
Vinp ins 0 pwl(0 {vdd-0.4} 0.3n {vdd-0.4} 0.33n {vdd} 0.9n {vdd} 0.93n {vdd-0.4})
Vinn inbs 0 pwl(0 {vdd} 0.3n {vdd} 0.33n {vdd-0.4} 0.9n {vdd-0.4} 0.93n {vdd})
Rinp ins inp 50
Rinn inbs inn 50

* run held asserted from 50 ohm sources, as start_stop holds it while the ring runs
Vrun runs 0 {vdd}
Vrunb runbs 0 0
Rrun runs run 50
Rrunb runbs runb 50

* stage 5, the closer and stages 1 to 3, each phase up to stage 2's output loaded as a ring phase
* Stage 2 is loaded like a ring phase, because its input pair's Miller charge sets the delay of stage 1.
Xdrive inp inn dp dn vbn vbp vdd 0 mcml_stage
Xdut dp dn run runb op on vbn vbp vdd 0 mcml_closer
Xnext op on np nn vbn vbp vdd 0 mcml_stage
Xlast np nn lp ln vbn vbp vdd 0 mcml_stage
Xend lp ln ep en vbn vbp vdd 0 mcml_stage
Vclk clk 0 0
Xld dp dn clk sd sdb tdp tdn vbn vbp vdd 0 phase_load
Xlo op on clk so sob top ton vbn vbp vdd 0 phase_load
Xln np nn clk sn snb tnp tnn vbn vbp vdd 0 phase_load
Xll lp ln clk sl slb tlp tln vbn vbp vdd 0 phase_load

* route between two cells of the folded ring, 22.5 um of Metal2 and Metal3 each way
Xwdp dp 0 cparasitic c=1.6f
Xwdn dn 0 cparasitic c=1.6f
Xwop op 0 cparasitic c=1.6f
Xwon on 0 cparasitic c=1.6f
Xwnp np 0 cparasitic c=1.6f
Xwnn nn 0 cparasitic c=1.6f
Xwlp lp 0 cparasitic c=1.6f
Xwln ln 0 cparasitic c=1.6f

.option method=gear reltol=1e-4
.control
save v(dp) v(dn) v(op) v(on) v(np) v(nn)
tran 0.5p 1.5n
let dd = v(dp) - v(dn)
let od = v(op) - v(on)
let nd = v(np) - v(nn)

* crossings of each edge through the closer, which inverts, and through stage 1
meas tran drive_rise when dd=0 rise=1
meas tran out_fall when od=0 fall=1
meas tran next_fall when nd=0 fall=1
meas tran drive_fall when dd=0 fall=1
meas tran out_rise when od=0 rise=1
meas tran next_rise when nd=0 rise=1

* closer and stage delays of the same edge, and their ratio
let delay_ps = (out_fall - drive_rise) * 1e12
let next_delay_ps = (next_fall - out_fall) * 1e12
let delay_ratio = delay_ps / next_delay_ps
print delay_ps next_delay_ps delay_ratio
let delay_ps = (out_rise - drive_fall) * 1e12
let next_delay_ps = (next_rise - out_rise) * 1e12
let delay_ratio = delay_ps / next_delay_ps
print delay_ps next_delay_ps delay_ratio
.endc
.end
