* MCML to CMOS converter
.subckt mcml2cmos inp inn out vbn vdd vss
* tail, six 50 uA units for a full-swing mirror node at the ring rate
XMtail tail vbn vss vss sg13_lv_nmos w=36u l=0.5u ng=6

* input pair, wide enough to keep the tail out of triode at ss_cold
XMinp mirror inp tail vss sg13_lv_nmos w=3u l=0.13u ng=2
XMinn amp inn tail vss sg13_lv_nmos w=3u l=0.13u ng=2

* mirror load, 150 uA a side
XMmd mirror mirror vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3
XMmo amp mirror vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3

* inverters
* The first inverter's threshold sits low because the mirror node's low level rises with the
* input common mode at tt and ff. The second drives the halt flop's 20 fF.
XMn1 ampb amp vss vss sg13_lv_nmos w=1.4u l=0.13u
XMp1 ampb amp vdd vdd sg13_lv_pmos w=2u l=0.13u
XMn2 out ampb vss vss sg13_lv_nmos w=2u l=0.13u
XMp2 out ampb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
.ends mcml2cmos
