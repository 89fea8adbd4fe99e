* MCML buffer stage
.subckt mcml_stage inp inn outp outn vbn vbp vdd vss
* Tail, twelve 50 uA units at 8 uA/um and L = 0.5 um, whose knee sits near 0.15 V at ss_cold.
* The tail node falls to about 0.21 V at the crossing there, so the tail stays in saturation.
XMtail tail vbn vss vss sg13_lv_nmos w=72u l=0.5u ng=12

* input pair, 30 uA/um at the crossing, gm/ID 9.2 at tt in the body-biased gm/ID table
XMinp outn inp tail vss sg13_lv_nmos w=10u l=0.13u ng=5
XMinn outp inn tail vss sg13_lv_nmos w=10u l=0.13u ng=5

* Loads are a fixed rppd carrying two thirds of the current beside a triode PMOS that the
* replica trims, for a 0.36 V static swing. A PMOS alone sits near saturation at the crossing,
* and the stage gain then falls below what six stages need to oscillate at ff_cold.
XMlp outp vbp vdd vdd sg13_lv_pmos w=8u l=0.13u ng=6
XMln outn vbp vdd vdd sg13_lv_pmos w=8u l=0.13u ng=6
XRlp vdd outp vss rppd w=1u l=3.47u
XRln vdd outn vss rppd w=1u l=3.47u
.ends mcml_stage
