* MCML tap buffer
.subckt tap_buffer inp inn outp outn vbn vbp vdd vss
* tail, two 50 uA units
XMtail tail vbn vss vss sg13_lv_nmos w=4u l=1u ng=2

* small pair, light load on the ring phase
XMinp outn inp tail vss sg13_lv_nmos w=2u l=0.13u
XMinn outp inn tail vss sg13_lv_nmos w=2u l=0.13u

* loads scaled from a stage, 0.6u of PMOS and 12 kohm of rppd per 50 uA
XMlp outp vbp vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XMln outn vbp vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XRlp vdd outp vss rppd w=0.5u l=11.5u
XRln vdd outn vss rppd w=0.5u l=11.5u
.ends tap_buffer
