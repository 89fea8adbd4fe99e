* MCML NAND ring closer
.subckt mcml_closer fbp fbn run runb outp outn vbn vbp vdd vss
* tail, same twelve units as a stage
XMtail tail vbn vss vss sg13_lv_nmos w=24u l=1u ng=12

* run switch pair on full-swing CMOS gates, wide for a small drop
XMrun upper run tail vss sg13_lv_nmos w=12u l=0.13u ng=6
XMrunb outn runb tail vss sg13_lv_nmos w=12u l=0.13u ng=6

* feedback pair, same as a stage so ph5 sees a stage load
XMfbp outp fbp upper vss sg13_lv_nmos w=10u l=0.13u ng=5
XMfbn outn fbn upper vss sg13_lv_nmos w=10u l=0.13u ng=5

* loads as in a stage
XMlp outp vbp vdd vdd sg13_lv_pmos w=7.2u l=0.13u ng=6
XMln outn vbp vdd vdd sg13_lv_pmos w=7.2u l=0.13u ng=6
XRlp vdd outp vss rppd w=1u l=3.85u
XRln vdd outn vss rppd w=1u l=3.85u
.ends mcml_closer
