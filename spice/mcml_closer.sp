* MCML NAND ring closer
.subckt mcml_closer fbp fbn run runb outp outn vbn vbp vdd vss
* tail, same twelve units as a stage
XMtail tail vbn vss vss sg13_lv_nmos w=72u l=0.5u ng=12

* Run switch pair on full-swing CMOS gates. The run side carries the ring's current in
* triode at 14 uA/um, and its drop of about 15 mV keeps the tail node above the tail's
* 2 ID/gm at ss_hot. The runb side only holds the idle state, so it is small to keep its
* drain off the closer's output.
XMrun upper run tail vss sg13_lv_nmos w=44u l=0.13u ng=22
XMrunb outn runb tail vss sg13_lv_nmos w=6u l=0.13u ng=3

* Balance the runb device's drain on outn with an off copy on outp, so both closer outputs
* carry the same junction capacitance.
XMbal outp vss tail vss sg13_lv_nmos w=6u l=0.13u ng=3

* feedback pair, same as a stage so ph5 sees a stage load
XMfbp outp fbp upper vss sg13_lv_nmos w=10u l=0.13u ng=5
XMfbn outn fbn upper vss sg13_lv_nmos w=10u l=0.13u ng=5

* loads as in a stage
XMlp outp vbp vdd vdd sg13_lv_pmos w=8u l=0.13u ng=6
XMln outn vbp vdd vdd sg13_lv_pmos w=8u l=0.13u ng=6
XRlp vdd outp vss rppd w=1u l=3.47u
XRln vdd outn vss rppd w=1u l=3.47u
.ends mcml_closer
