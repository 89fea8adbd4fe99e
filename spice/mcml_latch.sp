* MCML D latch
.subckt mcml_latch dp dn clkp clkn qp qn vbn vbp vdd vss
* tail, three 50 uA units
XMtail tail vbn vss vss sg13_lv_nmos w=18u l=0.5u ng=3

* Clock pair, high level on clkp tracks. It is wide for a small triode drop, so the tail node
* stays above its knee at ss_hot.
XMclkp track clkp tail vss sg13_lv_nmos w=6u l=0.13u ng=3
XMclkn hold clkn tail vss sg13_lv_nmos w=6u l=0.13u ng=3

* track pair
XMtrp qn dp track vss sg13_lv_nmos w=4u l=0.13u ng=2
XMtrn qp dn track vss sg13_lv_nmos w=4u l=0.13u ng=2

* hold pair
XMhdp qn qp hold vss sg13_lv_nmos w=4u l=0.13u ng=2
XMhdn qp qn hold vss sg13_lv_nmos w=4u l=0.13u ng=2

* Use rppd loads of 2.7 kohm for a 0.4 V swing, and leave vbp unused. Triode PMOS loads give
* too little gain around the crossing for the hold pair to regenerate at speed.
XRlp vdd qp vss rppd w=1.5u l=15.4u
XRln vdd qn vss rppd w=1.5u l=15.4u
.ends mcml_latch
