* bodring analog core
.subckt tdc_core vdda vss ibias start stop arm fine0 fine1 fine2 fine3 fine4 fine5
+ s_stop0 s_stop1 s_stop2 s_stop3 s_live0 s_live1 s_live2 s_live3 stop_out
* bias
Xbias ibias vbn vbp vbp vdda vss replica_bias

* Give the blocks that switch with the prescaler states a tail bias of their own, copied
* through a PMOS mirror into its own diode and filtered. Their kicks then never reach the ring's
* tails, which a plain filter from vbn let through over tens of ns.
XMauxc auxp vbn vss vss sg13_lv_nmos w=6u l=0.5u
XMauxp auxp auxp vdda vdda sg13_lv_pmos w=10u l=0.5u ng=2
XMauxq auxd auxp vdda vdda sg13_lv_pmos w=10u l=0.5u ng=2
XMauxd auxd auxd vss vss sg13_lv_nmos w=6u l=0.5u
Xrvbna auxd vbna vss rppd w=0.5u l=20u
Xcvbna vbna vss cap_cmim w=20u l=20u

* Cancel the ring's start kick on vbn with the run edge. The ring tails' drains fall when the
* ring starts and pull vbn down through their overlap capacitance, and the pin diode takes tens
* of ns to restore it, so the period drifts 0.15 to 0.4 % over a shot. This capacitor puts the
* same charge back at the same moment.
Xckick run vbn cap_cmim w=1.45u l=1.45u

* ring and its phase loads
Xring run runb p0 n0 p1 n1 p2 n2 p3 n3 p4 n4 p5 n5 vbn vbp vdda vss ring

* phase loads, a run, a tap buffer and a fine sampler each
Xload0 p0 n0 clk_s fine0 fineb0 t0p t0n vbn vbp vdda vss phase_load
Xload1 p1 n1 clk_s fine1 fineb1 t1p t1n vbn vbp vdda vss phase_load
Xload2 p2 n2 clk_s fine2 fineb2 t2p t2n vbn vbp vdda vss phase_load
Xload3 p3 n3 clk_s fine3 fineb3 t3p t3n vbn vbp vdda vss phase_load
Xload4 p4 n4 clk_s fine4 fineb4 t4p t4n vbn vbp vdda vss phase_load
Xload5 p5 n5 clk_s fine5 fineb5 t5p t5n vbn vbp vdda vss phase_load

* dummy tap loads, a converter input's worth of wire each
Xw0p t0p vss cparasitic c=5f
Xw0n t0n vss cparasitic c=5f
Xw1p t1p vss cparasitic c=5f
Xw1n t1n vss cparasitic c=5f
Xw4p t4p vss cparasitic c=5f
Xw4n t4n vss cparasitic c=5f
Xw5p t5p vss cparasitic c=5f
Xw5n t5n vss cparasitic c=5f

* complementary counting, A on rising and B on falling stage-3 crossings
Xdrva t3p t3n cap can vbna vbp vdda vss clk_driver
Xdrvb t3n t3p cbp cbn vbna vbp vdda vss clk_driver
Xpsa cap can a0p a0n a1p a1n vbna vbp vdda vss prescaler
Xpsb cbp cbn b0p b0n b1p b1n vbna vbp vdda vss prescaler

* prescaler states at stop
Xsa0 a0p a0n clk_s s_stop0 sb0 vdda vss strongarm
Xsa1 a1p a1n clk_s s_stop1 sb1 vdda vss strongarm
Xsb0 b0p b0n clk_s s_stop2 sb2 vdda vss strongarm
Xsb1 b1p b1n clk_s s_stop3 sb3 vdda vss strongarm

* live prescaler states, ripple clocks on the q1 bits
Xla0 a0p a0n s_live0 vbna vdda vss mcml2cmos
Xla1 a1p a1n s_live1 vbna vdda vss mcml2cmos
Xlb0 b0p b0n s_live2 vbna vdda vss mcml2cmos
Xlb1 b1p b1n s_live3 vbna vdda vss mcml2cmos

* Retime the halt on stage 2's rising crossing (phase 8), which lets run fall from about one LSB
* before to five after the closer's feedback goes low over the corners, and stops the ring within
* two or three stage-3 crossings of each polarity after stop.
Xhalt t2p t2n halt_phase vbna vdda vss mcml2cmos

Xctl start stop arm halt_phase run runb clk_s stop_out vdda vss start_stop

* estimated wire loads
Xwclk clk_s vss cparasitic c=20f
Xwrun run vss cparasitic c=5f
Xwrunb runb vss cparasitic c=5f
.ends tdc_core
