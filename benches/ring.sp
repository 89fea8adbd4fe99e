bodring ring period
.include spice/tdc_core.sp
.include spice/phase_load.sp
.include spice/ring.sp
.include spice/prescaler.sp
.include benches/ring_fixture.inc

.option method=gear reltol=1e-4
.control
* The ring sits inside the core, so its tails are probed by their extracted names.
save v(xcore.p3) v(xcore.n3) v(xcore.xring.xs3_tail) v(xcore.xring.xclose_tail)
* A 1 ps step limit reads the LSB within 0.015 % of a 0.5 ps limit at the four corners (design
* notes, step control of the converter's core).
tran 1p 6n
let d3 = v(xcore.p3) - v(xcore.n3)

* period over ten cycles after two
meas tran tfirst when d3=0 rise=3
meas tran tlast when d3=0 rise=13
let lsb = (tlast - tfirst) / 10 / 12
let lsb_ps = lsb * 1e12
print lsb_ps

* lowest tail nodes while running
meas tran tail_min_v min v(xcore.xring.xs3_tail) from=3n to=6n
meas tran closer_tail_min_v min v(xcore.xring.xclose_tail) from=3n to=6n
print tail_min_v closer_tail_min_v
.endc
.end
