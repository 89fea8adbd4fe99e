* bodring ring fixture, with the phase loads of the core
* supplies and bias
Vdd vdd 0 {vdd}
Ibias vdd ibias 50u
Xbias ibias vbn vbp vbp vdd 0 replica_bias

* run edge from a 50 ohm source, left low where ring_on is 0
.param ring_on = 1
Vrun runs 0 pwl(0 0 0.3n 0 0.33n {ring_on*vdd})
Vrunb runbs 0 pwl(0 {vdd} 0.3n {vdd} 0.33n {vdd-ring_on*vdd})
Rrun runs run 50
Rrunb runbs runb 50

Xring run runb p0 n0 p1 n1 p2 n2 p3 n3 p4 n4 p5 n5 vbn vbp vdd 0 ring

* phase loads, one tap buffer and one sampler each
Xt0 p0 n0 t0p t0n vbn vbp vdd 0 tap_buffer
Xt1 p1 n1 t1p t1n vbn vbp vdd 0 tap_buffer
Xt2 p2 n2 t2p t2n vbn vbp vdd 0 tap_buffer
Xt3 p3 n3 t3p t3n vbn vbp vdd 0 tap_buffer
Xt4 p4 n4 t4p t4n vbn vbp vdd 0 tap_buffer
Xt5 p5 n5 t5p t5n vbn vbp vdd 0 tap_buffer
Vclk clk 0 0
Xa0 p0 n0 clk q0 qb0 vdd 0 strongarm
Xa1 p1 n1 clk q1 qb1 vdd 0 strongarm
Xa2 p2 n2 clk q2 qb2 vdd 0 strongarm
Xa3 p3 n3 clk q3 qb3 vdd 0 strongarm
Xa4 p4 n4 clk q4 qb4 vdd 0 strongarm
Xa5 p5 n5 clk q5 qb5 vdd 0 strongarm

* phase runs to taps and samplers
* Each run is about 30 um of 0.2 um Metal4 and Metal3, 1 um from its partner, from the phase
* pin out of the ring's edge to a tap buffer and a sampler beside it, and the kit's extraction
* capacitances put it at 4.8 fF with the partner's coupling counted twice.
Xwph0p p0 0 cparasitic c=5f
Xwph0n n0 0 cparasitic c=5f
Xwph1p p1 0 cparasitic c=5f
Xwph1n n1 0 cparasitic c=5f
Xwph2p p2 0 cparasitic c=5f
Xwph2n n2 0 cparasitic c=5f
Xwph3p p3 0 cparasitic c=5f
Xwph3n n3 0 cparasitic c=5f
Xwph4p p4 0 cparasitic c=5f
Xwph4n n4 0 cparasitic c=5f
Xwph5p p5 0 cparasitic c=5f
Xwph5n n5 0 cparasitic c=5f
