* Start and stop control
.subckt start_stop start stop arm ckap ckan ckbp ckbn vbn run runb clk_s stop_out vdd vss
* start and stop input buffers, the same cells on both paths
XMsa1p sa1 start vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMsa1n sa1 start vss vss sg13_lv_nmos w=2u l=0.13u
XMsa2p ck_start sa1 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4
XMsa2n ck_start sa1 vss vss sg13_lv_nmos w=6u l=0.13u ng=2
XMso1p so1 stop vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMso1n so1 stop vss vss sg13_lv_nmos w=2u l=0.13u
XMso2p ck_stop so1 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4
XMso2n ck_stop so1 vss vss sg13_lv_nmos w=6u l=0.13u ng=2

* arm inversion
XMarmp armb arm vdd vdd sg13_lv_pmos w=2u l=0.13u
XMarmn armb arm vss vss sg13_lv_nmos w=1u l=0.13u

* run flop, arm taken on the start edge
Xrun arm ck_start armb run_q run_s run_m vdd vss dff_clear

* launch on the start edge while armed, held by the run flop
* The flop's master node holds arm from before the edge, so launch follows start through one
* gate and does not wait for the flop. A start that was already high when arm rose finds the
* master still holding the low arm and is ignored.
XMl1n launchb ck_start lx vss sg13_lv_nmos w=8u l=0.13u ng=4
XMl2n lx run_m vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XMl3n launchb run_q vss vss sg13_lv_nmos w=2u l=0.13u
XMl1p ly ck_start vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMl2p ly run_m vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMl3p launchb run_q ly vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMlip launch launchb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
XMlin launch launchb vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* stop window, open for three gate delays after the stop edge
* Only a stop edge that meets launch inside this window sets the stop latch, so a stop that is
* still high from before start never ends the shot, while a stop with or just after start does.
XMw1p w1 ck_stop vdd vdd sg13_lv_pmos w=1u l=0.13u
XMw1n w1 ck_stop vss vss sg13_lv_nmos w=0.5u l=0.13u
XMw2p w2 w1 vdd vdd sg13_lv_pmos w=1u l=0.4u
XMw2n w2 w1 vss vss sg13_lv_nmos w=0.5u l=0.4u
XMw3p window w2 vdd vdd sg13_lv_pmos w=2u l=0.13u
XMw3n window w2 vss vss sg13_lv_nmos w=1u l=0.13u

* stop latch, set by a stop edge after launch and held until arm falls
XMs1n haltb ck_stop sx vss sg13_lv_nmos w=9u l=0.13u ng=3
XMs2n sx window sy vss sg13_lv_nmos w=9u l=0.13u ng=3
XMs3n sy launch vss vss sg13_lv_nmos w=9u l=0.13u ng=3
XMs4n haltb halt sz vss sg13_lv_nmos w=3u l=0.13u
XMs5n sz arm vss vss sg13_lv_nmos w=3u l=0.13u
XMs1p sp ck_stop vdd vdd sg13_lv_pmos w=2u l=0.13u
XMs2p sp window vdd vdd sg13_lv_pmos w=2u l=0.13u
XMs3p sp launch vdd vdd sg13_lv_pmos w=2u l=0.13u
XMs4p haltb halt sp vdd sg13_lv_pmos w=2u l=0.13u
XMs5p haltb arm sp vdd sg13_lv_pmos w=2u l=0.13u
XMhip halt haltb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
XMhin halt haltb vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* halt retimed on the stage-3 clocks, in latches like the prescalers'
* The master tracks on B and the slave on A, so the halt passes on A's rising edge and run
* falls at one phase of the ring whatever the stop's phase. The CMOS part above only chooses
* the lap.
Xhm halt haltb ckbp ckbn hmp hmn vbn vbn vdd vss mcml_latch
Xhs hmp hmn ckap ckan hsp hsn vbn vbn vdd vss mcml_latch

* Clear both latches while disarmed, because the halted ring leaves their clocks static and
* one of them in hold. Off copies on the other outputs balance the loads.
XMhmclr hmp armb vss vss sg13_lv_nmos w=1u l=0.13u
XMhmbal hmn vss vss vss sg13_lv_nmos w=1u l=0.13u
XMhsclr hsp armb vss vss sg13_lv_nmos w=1u l=0.13u
XMhsbal hsn vss vss vss sg13_lv_nmos w=1u l=0.13u

* retimed halt to CMOS
* The amplifier is the converter block's, but its output taper is sized for the run driver,
* because the block's own output stage took 100 ps into this load.
XMctail ctail vbn vss vss sg13_lv_nmos w=36u l=0.5u ng=6
XMcinp cmirror hsp ctail vss sg13_lv_nmos w=3u l=0.13u ng=2
XMcinn camp hsn ctail vss sg13_lv_nmos w=3u l=0.13u ng=2
XMcmd cmirror cmirror vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3
XMcmo camp cmirror vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3
XMcbn campb camp vss vss sg13_lv_nmos w=1.4u l=0.13u
XMcbp campb camp vdd vdd sg13_lv_pmos w=2u l=0.13u
XMhnn halt_now campb vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XMhnp halt_now campb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
XMhbn halt_nowb halt_now vss vss sg13_lv_nmos w=2u l=0.13u
XMhbp halt_nowb halt_now vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* run drivers
* run is a NOR of launchb and the retimed halt, one gate after the converter.
XMr1p rx launchb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
XMr2p run halt_now rx vdd sg13_lv_pmos w=16u l=0.13u ng=4
XMr1n run launchb vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XMr2n run halt_now vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XMb1n runb launch bx vss sg13_lv_nmos w=8u l=0.13u ng=4
XMb2n bx halt_nowb vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XMb1p runb launch vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
XMb2p runb halt_nowb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2

* sampler clock drivers, from the stop latch in a fanout-of-four taper
* The latch's own node drives only its inverter, so that a set pulse at the end of the
* window still flips it.
XMc1p c1 halt vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMc1n c1 halt vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XMc2p clk_s c1 vdd vdd sg13_lv_pmos w=64u l=0.13u ng=16
XMc2n clk_s c1 vss vss sg13_lv_nmos w=16u l=0.13u ng=4

* stop copy to the logic
XMo1p o1 halt vdd vdd sg13_lv_pmos w=1u l=0.13u
XMo1n o1 halt vss vss sg13_lv_nmos w=0.5u l=0.13u
XMo2p stop_out o1 vdd vdd sg13_lv_pmos w=2u l=0.13u
XMo2n stop_out o1 vss vss sg13_lv_nmos w=1u l=0.13u
.ends start_stop
