* Start and stop control
.subckt start_stop start stop arm halt_phase run runb clk_s stop_out vdd vss
* start and stop input buffers, the same cells on both paths
XMsa1p sa1 start vdd vdd sg13_lv_pmos w=2u l=0.13u
XMsa1n sa1 start vss vss sg13_lv_nmos w=1u l=0.13u
XMsa2p ck_start sa1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
XMsa2n ck_start sa1 vss vss sg13_lv_nmos w=3u l=0.13u
XMso1p so1 stop vdd vdd sg13_lv_pmos w=2u l=0.13u
XMso1n so1 stop vss vss sg13_lv_nmos w=1u l=0.13u
XMso2p ck_stop so1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
XMso2n ck_stop so1 vss vss sg13_lv_nmos w=3u l=0.13u

* arm inversion
XMarmp armb arm vdd vdd sg13_lv_pmos w=2u l=0.13u
XMarmn armb arm vss vss sg13_lv_nmos w=1u l=0.13u

* run flop, set by start while armed and not stopped
XMdrp1 drx armb vdd vdd sg13_lv_pmos w=2u l=0.13u
XMdrp2 d_run stopped drx vdd sg13_lv_pmos w=2u l=0.13u
XMdrn1 d_run armb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMdrn2 d_run stopped vss vss sg13_lv_nmos w=0.5u l=0.13u
Xrun d_run ck_start clr_run run_q run_s vdd vss dff_clear

* stop flop, set by stop only while running, held until arm falls
XMdsp1 dsx run_q vdd vdd sg13_lv_pmos w=1u l=0.13u
XMdsp2 dsb stopped dsx vdd sg13_lv_pmos w=1u l=0.13u
XMdsn1 dsb run_q vss vss sg13_lv_nmos w=0.5u l=0.13u
XMdsn2 dsb stopped vss vss sg13_lv_nmos w=0.5u l=0.13u
XMdsip d_stop dsb vdd vdd sg13_lv_pmos w=1u l=0.13u
XMdsin d_stop dsb vss vss sg13_lv_nmos w=0.5u l=0.13u
Xstop d_stop ck_stop armb stopped stop_s vdd vss dff_clear

* halt phase buffers
* The converter that makes halt_phase shortens its high phase at the slow corners, so the master
* takes the long low phase and the slave's pull-down takes halt_phase itself, the earliest edge.
XMhip hpi halt_phase vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMhin hpi halt_phase vss vss sg13_lv_nmos w=2u l=0.13u
XMhcp hpc hpi vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMhcn hpc hpi vss vss sg13_lv_nmos w=2u l=0.13u

* halt master, open while halt_phase is low, forced clear while disarmed
* It samples the sampler clock's predriver, whose strength hides the master's load, to keep the
* setup time short.
XMhm1n c1 hpi hm vss sg13_lv_nmos w=2u l=0.13u
XMhm1p c1 hpc hm vdd sg13_lv_pmos w=2u l=0.13u
XMhclr hm arm vdd vdd sg13_lv_pmos w=1u l=0.13u
XMhfp hmf hm vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
XMhfn hmf hm vss vss sg13_lv_nmos w=3u l=0.13u
XMhkp hmk hmf vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMhkn hmk hmf vss vss sg13_lv_nmos w=0.3u l=0.13u
XMhk1n hmk hpc hm vss sg13_lv_nmos w=0.3u l=0.3u
XMhk1p hmk hpi hm vdd sg13_lv_pmos w=0.3u l=0.3u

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

* clear the run flop on halt or while disarmed
* This only makes the halt static. The gated drivers below have already taken run low.
XMcrp1 clr_run arm vdd vdd sg13_lv_pmos w=1u l=0.13u
XMcrp2 clr_run haltb vdd vdd sg13_lv_pmos w=1u l=0.13u
XMcrn1 clr_run arm crx vss sg13_lv_nmos w=1u l=0.13u
XMcrn2 crx haltb vss vss sg13_lv_nmos w=1u l=0.13u

* run drivers, the flop's slave node gated by haltb
* runb takes a gate and an open pass gate so that it crosses run near the middle.
XMa1p a1 run_s vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
XMa1n a1 run_s vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XMr1p1 r1 a1 vdd vdd sg13_lv_pmos w=2u l=0.13u
XMr1p2 r1 haltb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
XMr1n1 r1 a1 r1x vss sg13_lv_nmos w=4u l=0.13u ng=2
XMr1n2 r1x haltb vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XMr2p run r1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
XMr2n run r1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XMrb1p1 rb1 a1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMrb1p2 rb1 haltb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
XMrb1n1 rb1 a1 rbx vss sg13_lv_nmos w=4u l=0.13u ng=2
XMrb1n2 rbx haltb vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XMrbtn rb1 vdd runb vss sg13_lv_nmos w=4u l=0.13u ng=2
XMrbtp rb1 vss runb vdd sg13_lv_pmos w=8u l=0.13u ng=2

* sampler clock drivers, from the flop's slave node in a fanout-of-four taper
XMc0p c0 stop_s vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMc0n c0 stop_s vss vss sg13_lv_nmos w=2u l=0.13u
XMc1p c1 c0 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMc1n c1 c0 vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XMc2p clk_s c1 vdd vdd sg13_lv_pmos w=64u l=0.13u ng=16
XMc2n clk_s c1 vss vss sg13_lv_nmos w=16u l=0.13u ng=4

* stop copy to the logic
XMo1p o1 stopped vdd vdd sg13_lv_pmos w=1u l=0.13u
XMo1n o1 stopped vss vss sg13_lv_nmos w=0.5u l=0.13u
XMo2p stop_out o1 vdd vdd sg13_lv_pmos w=2u l=0.13u
XMo2n stop_out o1 vss vss sg13_lv_nmos w=1u l=0.13u
.ends start_stop
