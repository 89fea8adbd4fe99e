* StrongARM sampler
.subckt strongarm inp inn clk q qb vdd vss
* clocked tail
XMtail tail clk vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* input pair, 1 um2 each for offset
XMinp dp inp tail vss sg13_lv_nmos w=4u l=0.25u ng=2
XMinn dn inn tail vss sg13_lv_nmos w=4u l=0.25u ng=2

* regenerative pair
XMnp xn xp dp vss sg13_lv_nmos w=4u l=0.13u ng=2
XMnn xp xn dn vss sg13_lv_nmos w=4u l=0.13u ng=2
XMpp xn xp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMpn xp xn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* precharge
XMrxn xn clk vdd vdd sg13_lv_pmos w=1u l=0.13u
XMrxp xp clk vdd vdd sg13_lv_pmos w=1u l=0.13u
XMrdp dp clk vdd vdd sg13_lv_pmos w=1u l=0.13u
XMrdn dn clk vdd vdd sg13_lv_pmos w=1u l=0.13u

* Precharge the tail too, because a floating tail left near ground by the last decision
* recharges through the input pair over tens of ns, and the pair's gate load on the ring
* phases then depends on the time since the last shot. With the tail at vdd the pair is cut
* off before every start. The narrow device adds about 1 fF to the tail.
XMrt tail clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* Short xn to xp during reset, because the pair's overlap capacitance kicks the node that stayed
* high about 0.1 V above vdd while the other recovers, and the precharge alone left 1.5 mV of the
* last decision at the next edge at ss_hot, enough to overturn a 1 mV input. At 1 um it leaves 2 uV
* after a 0.5 ns reset at the slow corners and adds about 1 fF to each node.
XMeq xn clk xp vdd sg13_lv_pmos w=1u l=0.13u

* buffers, so the latch state never loads the regenerative nodes
* Their trip point sits low because xn and xp rest near 0.5 V together while the pair regenerates.
XMynp yn xn vdd vdd sg13_lv_pmos w=1u l=0.13u
XMynn yn xn vss vss sg13_lv_nmos w=2u l=0.13u
XMypp yp xp vdd vdd sg13_lv_pmos w=1u l=0.13u
XMypn yp xp vss vss sg13_lv_nmos w=2u l=0.13u

* NOR set-reset latch
XMqp1 qa yp vdd vdd sg13_lv_pmos w=2u l=0.13u
XMqp2 q qb qa vdd sg13_lv_pmos w=2u l=0.13u
XMqn1 q yp vss vss sg13_lv_nmos w=1u l=0.13u
XMqn2 q qb vss vss sg13_lv_nmos w=1u l=0.13u
XMbp1 ba yn vdd vdd sg13_lv_pmos w=2u l=0.13u
XMbp2 qb q ba vdd sg13_lv_pmos w=2u l=0.13u
XMbn1 qb yn vss vss sg13_lv_nmos w=1u l=0.13u
XMbn2 qb q vss vss sg13_lv_nmos w=1u l=0.13u
.ends strongarm
