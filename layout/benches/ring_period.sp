bodring ring period, extracted ring
* The ring config lists the ring alone, so the deck brings the core's other blocks.
.include spice/replica_bias.sp
.include spice/tap_buffer.sp
.include spice/strongarm.sp
.include spice/clk_driver.sp
.include spice/mcml_latch.sp
.include spice/mcml2cmos.sp
.include spice/dff_clear.sp
.include spice/start_stop.sp
.include spice/prescaler.sp
.include spice/phase_load.sp
.include spice/tdc_core.sp

.include spice/ring.sp
.include benches/ring_fixture.inc

.option method=gear reltol=1e-4
.control
save v(xcore.p3) v(xcore.n3)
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
.endc
.end
