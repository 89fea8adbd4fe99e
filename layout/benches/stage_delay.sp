bodring stage delay, driven and loaded by stages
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

* driver, stage under test and the next stage, each output loaded as a ring phase
Xdrive inp inn dp dn vbn vbp vdd 0 mcml_stage
Xdut dp dn op on vbn vbp vdd 0 mcml_stage
Xnext op on np nn vbn vbp vdd 0 mcml_stage
Vclk clk 0 0
Xld dp dn clk sd sdb tdp tdn vbn vbp vdd 0 phase_load
Xlo op on clk so sob top ton vbn vbp vdd 0 phase_load
Xln np nn clk sn snb tnp tnn vbn vbp vdd 0 phase_load

* route between two cells of the folded ring, about 22 um of Metal2 and Metal3 each way
Xwdp dp 0 cparasitic c=1.6f
Xwdn dn 0 cparasitic c=1.6f
Xwop op 0 cparasitic c=1.6f
Xwon on 0 cparasitic c=1.6f
Xwnp np 0 cparasitic c=1.6f
Xwnn nn 0 cparasitic c=1.6f

.option method=gear reltol=1e-4
.control
save v(dp) v(dn) v(op) v(on)
tran 0.5p 1.5n
let dd = v(dp) - v(dn)
let od = v(op) - v(on)

* crossing to crossing, on the rising and on the falling input
meas tran drive_rise when dd=0 rise=1
meas tran out_rise when od=0 rise=1
meas tran drive_fall when dd=0 fall=1
meas tran out_fall when od=0 fall=1
let delay_ps = (out_rise - drive_rise) * 1e12
print delay_ps
let delay_ps = (out_fall - drive_fall) * 1e12
print delay_ps
.endc
.end
