bodring replica bias loop gain
* supplies and bias
Vdd vdd 0 {vdd}
Ibias vdd ibias 50u
Xbias ibias vbn vbp vsense vdd 0 replica_bias

* Break the loop at the replica load gate and close it for DC. A 1 kH and 1 F break left the
* AC solution of the extracted ring and replica ill-conditioned above 300 kHz, and 100 H with
* 10 mF reads the same DC gain at 1 kHz within 0.02 dB.
Lbreak vbp vsense 100
Cinject vsense inject 10m
Vinject inject 0 dc 0 ac 1

* every vbp load of the converter: ring, taps, drivers, prescalers
Vrun run 0 0
Vrunb runb 0 {vdd}
.include spice/ring.sp
Xring run runb p0 n0 p1 n1 p2 n2 p3 n3 p4 n4 p5 n5 vbn vbp vdd 0 ring
Xt0 p0 n0 t0p t0n vbn vbp vdd 0 tap_buffer
Xt1 p1 n1 t1p t1n vbn vbp vdd 0 tap_buffer
Xt2 p2 n2 t2p t2n vbn vbp vdd 0 tap_buffer
Xt3 p3 n3 t3p t3n vbn vbp vdd 0 tap_buffer
Xt4 p4 n4 t4p t4n vbn vbp vdd 0 tap_buffer
Xt5 p5 n5 t5p t5n vbn vbp vdd 0 tap_buffer

.control
op
ac dec 40 1k 10G
let loop = -v(vbp) / v(vsense)
let loop_db = db(loop)
let loop_deg = 180 * cph(loop) / pi

* margin at the unity-gain frequency
meas ac dc_gain_db find loop_db at=1k
meas ac unity_hz when loop_db=0
meas ac phase_deg find loop_deg when loop_db=0
let pm_deg = 180 + phase_deg
print pm_deg

* gain and phase for the datasheet
set wr_vecnames
set wr_singlescale
wrdata loop_gain.txt loop_db loop_deg
.endc
.end
