bodring replica swing, extracted bias with the static ring on its lines
.include spice/ring.sp
.include spice/mcml_stage.sp
.include spice/mcml_closer.sp

* supply and bench current
Vdd vdd 0 {vdd}
Ibias vdd ibias 50u
Xbias ibias vbn vbp vbp vdd 0 replica_bias

* the ring held idle loads both bias lines
Vrun runs 0 0
Vrunb runbs 0 {vdd}
Rrun runs run 50
Rrunb runbs runb 50
Xring run runb p0 n0 p1 n1 p2 n2 p3 n3 p4 n4 p5 n5 vbn vbp vdd 0 ring

.option method=gear reltol=1e-4
.control
save v(vdd) v(xbias.rep) v(xbias.vref)
tran 1n 1u

* replica swing against the reference drop, settled
meas tran vdd_end find v(vdd) at=1u
meas tran rep_end find v(xbias.rep) at=1u
meas tran ref_end find v(xbias.vref) at=1u
let swing = vdd_end - rep_end
let target = vdd_end - ref_end
let swing_error_pct = 100 * abs(swing - target) / target
print swing target swing_error_pct
.endc
.end
