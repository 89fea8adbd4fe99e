bodring replica bias start-up
* supply ramp from zero over 1 us
Vdd vdd 0 pwl(0 0 1u {vdd})
Ibias vdd ibias 50u
Xbias ibias vbn vbp vbp vdd 0 replica_bias

* the ring's load on both bias lines
Vrun run 0 0
Vrunb runb 0 pwl(0 0 1u {vdd})
.include spice/ring.sp
Xring run runb p0 n0 p1 n1 p2 n2 p3 n3 p4 n4 p5 n5 vbn vbp vdd 0 ring

.option method=gear reltol=1e-4
.control
save v(vdd) v(xbias.rep) v(xbias.vref) v(vbp)
tran 1n 3u uic

* replica swing against the reference drop, 2 us after the ramp
meas tran vdd_end find v(vdd) at=3u
meas tran rep_end find v(xbias.rep) at=3u
meas tran ref_end find v(xbias.vref) at=3u
let swing = vdd_end - rep_end
let target = vdd_end - ref_end
let swing_error_pct = 100 * abs(swing - target) / target
print swing target swing_error_pct
.endc
.end
