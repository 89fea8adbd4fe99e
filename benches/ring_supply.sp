bodring ring period against supply
.include spice/tdc_core.sp
.include spice/phase_load.sp
.include spice/ring.sp
.include spice/prescaler.sp
.include benches/ring_fixture.inc

.option method=gear reltol=1e-4
.control
* A 1 ps step limit reads the LSB within 0.015 % of a 0.5 ps limit at the four corners (design
* notes, step control of the converter's core).
save v(xcore.p3) v(xcore.n3)

* period at the low end of the supply range
alterparam vdd = 1.08
reset
tran 1p 6n
let d3 = v(xcore.p3) - v(xcore.n3)
meas tran tfirst when d3=0 rise=3
meas tran tlast when d3=0 rise=13
let lsb_low = (tlast - tfirst) / 120
set lsb_low = "$&lsb_low"

* period at the high end
alterparam vdd = 1.32
reset
tran 1p 6n
let d3 = v(xcore.p3) - v(xcore.n3)
meas tran tfirst when d3=0 rise=3
meas tran tlast when d3=0 rise=13
let lsb_high = (tlast - tfirst) / 120

* change over the range
let lsb_low = $lsb_low
let lsb_low_ps = lsb_low * 1e12
let lsb_high_ps = lsb_high * 1e12
let change_pct = 100 * abs(lsb_high - lsb_low) / lsb_low
print lsb_low_ps lsb_high_ps change_pct
.endc
.end
