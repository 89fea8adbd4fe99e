* MCML tap buffer
.subckt tap_buffer inp inn outp outn vbn vbp vdd vss
* tail, two 50 uA units
XMtail tail vbn vss vss sg13_lv_nmos w=12u l=0.5u ng=2

* small pair, light load on the ring phase
XMinp outn inp tail vss sg13_lv_nmos w=2u l=0.13u
XMinn outp inn tail vss sg13_lv_nmos w=2u l=0.13u

* loads scaled from a stage, 0.67u of PMOS and 10.8 kohm of rppd per 50 uA
XMlp outp vbp vdd vdd sg13_lv_pmos w=1.33u l=0.13u
XMln outn vbp vdd vdd sg13_lv_pmos w=1.33u l=0.13u
XRlp vdd outp vss rppd w=0.5u l=10.35u
XRln vdd outn vss rppd w=0.5u l=10.35u
.ends tap_buffer
