* Start and stop control
.subckt start_stop start stop arm halt_phase run runb clk_s stop_out vdd vss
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

* stop window, open for about 0.2 ns after the stop edge at tt
* Only a stop edge that meets launch inside this window sets the stop latch, so a stop that is
* still high from before start never ends the shot, while a stop with or just after start does.
* A stop edge shortly before start (within about 0.1 ns) fails. It can be ignored, so that the
* shot runs on to overflow, or taken with a code that does not follow the interval, so stop edges
* must come after start.
XMw1p w1 ck_stop vdd vdd sg13_lv_pmos w=1u l=0.13u
XMw1n w1 ck_stop vss vss sg13_lv_nmos w=0.5u l=0.13u
XMw2p w2 w1 vdd vdd sg13_lv_pmos w=1u l=0.4u
XMw2n w2 w1 vss vss sg13_lv_nmos w=0.5u l=0.4u
XMw3p window w2 vdd vdd sg13_lv_pmos w=2u l=0.13u
XMw3n window w2 vss vss sg13_lv_nmos w=1u l=0.13u

* stop latch, set by a stop edge after launch and held until arm falls
XMs1n stopb ck_stop sx vss sg13_lv_nmos w=9u l=0.13u ng=3
XMs2n sx window sy vss sg13_lv_nmos w=9u l=0.13u ng=3
XMs3n sy launch vss vss sg13_lv_nmos w=9u l=0.13u ng=3
XMs4n stopb stopped sz vss sg13_lv_nmos w=3u l=0.13u
XMs5n sz arm vss vss sg13_lv_nmos w=3u l=0.13u
XMs1p sp ck_stop vdd vdd sg13_lv_pmos w=2u l=0.13u
XMs2p sp window vdd vdd sg13_lv_pmos w=2u l=0.13u
XMs3p sp launch vdd vdd sg13_lv_pmos w=2u l=0.13u
XMs4p stopb stopped sp vdd sg13_lv_pmos w=2u l=0.13u
XMs5p stopb arm sp vdd sg13_lv_pmos w=2u l=0.13u
XMtip stopped stopb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
XMtin stopped stopb vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* sampler clock drivers, from the stop latch in a fanout-of-four taper
* The latch's own node drives only its inverter and the halt master's input, so that a set
* pulse at the end of the window still flips it.
XMc1p c1 stopped vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMc1n c1 stopped vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XMc2p clk_s c1 vdd vdd sg13_lv_pmos w=64u l=0.13u ng=16
XMc2n clk_s c1 vss vss sg13_lv_nmos w=16u l=0.13u ng=4

* halt phase buffers
* The converter that makes halt_phase shortens its high phase at the slow corners, so the master
* takes the long low phase and the slave's pull-down takes halt_phase itself, the earliest edge.
XMhip hpi halt_phase vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMhin hpi halt_phase vss vss sg13_lv_nmos w=2u l=0.13u
XMhcp hpc hpi vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMhcn hpc hpi vss vss sg13_lv_nmos w=2u l=0.13u

* halt master, open while halt_phase is low, forced clear while disarmed
* It samples the stop latch's own node, two gates ahead of the sampler clock, to keep the stop's
* way to the retiming edge short.
XMhm1n stopb hpi hm vss sg13_lv_nmos w=2u l=0.13u
XMhm1p stopb hpc hm vdd sg13_lv_pmos w=2u l=0.13u
XMhclr hm arm vdd vdd sg13_lv_pmos w=3u l=0.13u
XMhfp hmf hm vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
XMhfn hmf hm vss vss sg13_lv_nmos w=3u l=0.13u
* The keeper is clocked, so it never fights the write and can be strong. A stop that reaches
* the master at the closing edge then resolves within a few ps, where the first 0.3 um keeper
* took up to 160 ps at ss_hot and let run fall into the closer's next transition. The clear
* device is 3 um to overpower it when a halted ring leaves halt_phase high.
XMhkp hmk hmf vdd vdd sg13_lv_pmos w=2u l=0.13u
XMhkn hmk hmf vss vss sg13_lv_nmos w=1u l=0.13u
XMhk1n hmk hpc hm vss sg13_lv_nmos w=1u l=0.13u
XMhk1p hmk hpi hm vdd sg13_lv_pmos w=1u l=0.13u

* halt slave, a clocked inverter open while halt_phase is high
* It takes the master's driven node hmf, because the master node itself sags under the slave's
* gate coupling at the slow corners. Its output haltb gates the run drivers directly, so run
* falls three gates after the rising halt_phase edge.
XMhs1n haltb halt_phase hsx vss sg13_lv_nmos w=6u l=0.13u ng=3
XMhs2n hsx hmf vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XMhs1p haltb hpi hsy vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMhs2p hsy hmf vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMhqp1 hqx haltb vdd vdd sg13_lv_pmos w=1u l=0.13u
XMhqp2 halt armb hqx vdd sg13_lv_pmos w=1u l=0.13u
XMhqn1 halt haltb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMhqn2 halt armb vss vss sg13_lv_nmos w=0.5u l=0.13u
* Long keeper gates keep the fight short while the two clock phases overlap.
XMhsp hsf halt vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMhsn hsf halt vss vss sg13_lv_nmos w=0.3u l=0.13u
XMhs3n hsf hpi haltb vss sg13_lv_nmos w=0.3u l=0.3u
XMhs3p hsf hpc haltb vdd sg13_lv_pmos w=0.3u l=0.3u

* run drivers, launch gated by the retimed halt
* runb takes a gate and an open pass gate so that it crosses run near the middle.
XMr1p1 r1 launch vdd vdd sg13_lv_pmos w=2u l=0.13u
XMr1p2 r1 haltb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
XMr1n1 r1 launch r1x vss sg13_lv_nmos w=4u l=0.13u ng=2
XMr1n2 r1x haltb vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XMr2p run r1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
XMr2n run r1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XMrb1p1 rb1 launch vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMrb1p2 rb1 haltb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
XMrb1n1 rb1 launch rbx vss sg13_lv_nmos w=4u l=0.13u ng=2
XMrb1n2 rbx haltb vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XMrbtn rb1 vdd runb vss sg13_lv_nmos w=4u l=0.13u ng=2
XMrbtp rb1 vss runb vdd sg13_lv_pmos w=8u l=0.13u ng=2

* stop copy to the logic
XMo1p o1 stopped vdd vdd sg13_lv_pmos w=1u l=0.13u
XMo1n o1 stopped vss vss sg13_lv_nmos w=0.5u l=0.13u
XMo2p stop_out o1 vdd vdd sg13_lv_pmos w=2u l=0.13u
XMo2n stop_out o1 vss vss sg13_lv_nmos w=1u l=0.13u
.ends start_stop
