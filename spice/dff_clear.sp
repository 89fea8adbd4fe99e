* CMOS flip-flop with clear
.subckt dff_clear d ck clr q slave m vdd vss
* local clock and clear inversions
XMckbp ckb ck vdd vdd sg13_lv_pmos w=2u l=0.13u
XMckbn ckb ck vss vss sg13_lv_nmos w=1u l=0.13u
XMclrbp clrb clr vdd vdd sg13_lv_pmos w=1u l=0.13u
XMclrbn clrb clr vss vss sg13_lv_nmos w=0.5u l=0.13u

* master, open while ck is low
XMt1n d ckb m vss sg13_lv_nmos w=0.5u l=0.13u
XMt1p d ck m vdd sg13_lv_pmos w=1u l=0.13u
XMmp1 mb m vdd vdd sg13_lv_pmos w=4u l=0.13u
XMmp2 mb clrb vdd vdd sg13_lv_pmos w=4u l=0.13u
XMmn1 mb m mx vss sg13_lv_nmos w=4u l=0.13u ng=2
XMmn2 mx clrb vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XMfmp mf mb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMfmn mf mb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMt2n mf ck m vss sg13_lv_nmos w=0.3u l=0.13u
XMt2p mf ckb m vdd sg13_lv_pmos w=0.3u l=0.13u

* slave, open while ck is high
* The clock input drives this gate pair directly to keep the clock-to-q path short.
XMt3n mb ck slave vss sg13_lv_nmos w=4u l=0.13u ng=2
XMt3p mb ckb slave vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMqp1 qx slave vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
XMqp2 q clr qx vdd sg13_lv_pmos w=8u l=0.13u ng=2
XMqn1 q slave vss vss sg13_lv_nmos w=2u l=0.13u
XMqn2 q clr vss vss sg13_lv_nmos w=2u l=0.13u
XMfsp sf q vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMfsn sf q vss vss sg13_lv_nmos w=0.3u l=0.13u
XMt4n sf ckb slave vss sg13_lv_nmos w=0.3u l=0.13u
XMt4p sf ck slave vdd sg13_lv_pmos w=0.3u l=0.13u

* clear the slave node directly
* The feedback inverter is too weak to pull a loaded slave node up quickly, so the clear acts here too.
XMsclr slave clrb vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends dff_clear
