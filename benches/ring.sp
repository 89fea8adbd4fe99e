bodring ring period
.include spice/ring.sp
.include benches/ring_fixture.inc

.option method=gear reltol=1e-4
.control
save v(p3) v(n3) v(xring.xs3.tail) v(xring.xclose.tail)
tran 0.5p 6n
let d3 = v(p3) - v(n3)

* period over ten cycles after two
meas tran tfirst when d3=0 rise=3
meas tran tlast when d3=0 rise=13
let lsb = (tlast - tfirst) / 10 / 12
let lsb_ps = lsb * 1e12
print lsb_ps

* lowest tail nodes while running
meas tran tail_min_v min v(xring.xs3.tail) from=3n to=6n
meas tran closer_tail_min_v min v(xring.xclose.tail) from=3n to=6n
print tail_min_v closer_tail_min_v
.endc
.end
