* MCML buffer stage
.subckt mcml_stage inp inn outp outn vbn vbp vdd vss
* tail, twelve 50 uA units, 2 ID/gm of 0.33 to 0.40 V in the gm/ID table
XMtail tail vbn vss vss sg13_lv_nmos w=24u l=1u ng=12

* input pair, 30 uA/um at the crossing, gm/ID 9.2 at tt in the body-biased gm/ID table
XMinp outn inp tail vss sg13_lv_nmos w=10u l=0.13u ng=5
XMinn outp inn tail vss sg13_lv_nmos w=10u l=0.13u ng=5

* Loads are a fixed rppd carrying two thirds of the current beside a triode PMOS that the
* replica trims. A PMOS alone sits near saturation at the crossing at 0.4 V swing, and the
* stage gain then falls to 1.13 at ff_cold, below what six stages need to oscillate.
XMlp outp vbp vdd vdd sg13_lv_pmos w=7.2u l=0.13u ng=6
XMln outn vbp vdd vdd sg13_lv_pmos w=7.2u l=0.13u ng=6
XRlp vdd outp vss rppd w=1u l=3.85u
XRln vdd outn vss rppd w=1u l=3.85u
.ends mcml_stage
