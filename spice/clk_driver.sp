* MCML clock driver
.subckt clk_driver inp inn outp outn vbn vbp vdd vss
* input stage tail, three 50 uA units
XMtail1 tail1 vbn vss vss sg13_lv_nmos w=18u l=0.5u ng=3

* small input pair, light load on the tap buffer
XMinp1 midn inp tail1 vss sg13_lv_nmos w=2u l=0.13u
XMinn1 midp inn tail1 vss sg13_lv_nmos w=2u l=0.13u

* Use rppd loads of 2.7 kohm instead of PMOS loads, for a 0.4 V swing without vbp, which stays
* unused.
XRlp1 vdd midp vss rppd w=1.5u l=15.4u
XRln1 vdd midn vss rppd w=1.5u l=15.4u

* Output stage tail, ten 50 uA units. The rppd loads fall to about 0.8 of their typical value
* with bcs passives at 85 C, where the latches' clock pairs need up to about 0.29 V at rest to
* hold, so this current leaves at least 0.31 V over the crossings.
XMtail2 tail2 vbn vss vss sg13_lv_nmos w=60u l=0.5u ng=10

* output pair
XMinp2 outn midp tail2 vss sg13_lv_nmos w=8u l=0.13u ng=4
XMinn2 outp midn tail2 vss sg13_lv_nmos w=8u l=0.13u ng=4

* Output loads for a 0.42 V swing, and a common resistor that drops both levels by 25 mV. A
* larger drop starves the latch tails at ss_hot, because their clock pair then works in triode.
XRshift vdd top vss rppd w=60u l=11.4u
XRlp top outp vss rppd w=3.5u l=11.4u
XRln top outn vss rppd w=3.5u l=11.4u
.ends clk_driver
