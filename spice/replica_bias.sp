* MCML replica bias
.subckt replica_bias ibias vbn vbp vbp_sense vdd vss
* tail reference diode, one 50 uA unit
XMdiode ibias ibias vss vss sg13_lv_nmos w=2u l=1u

* RC filter on the distributed tail bias
XRvbn ibias vbn vss rppd w=0.5u l=4u
XCvbn vbn vss cap_cmim w=10u l=10u

* swing reference, a copy of ibias through 8 kohm
XMref vref vbn vss vss sg13_lv_nmos w=2u l=1u
XRref vdd vref vss rppd w=0.5u l=15.4u

* replica half stage at one unit, input fully on, loads as in a stage
XMrtail rtail vbn vss vss sg13_lv_nmos w=2u l=1u
XMrpair rep vdd rtail vss sg13_lv_nmos w=1u l=0.13u
XMrload rep vbp_sense vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XRload vdd rep vss rppd w=0.5u l=23.1u
Xwrep rep vss cparasitic c=3f

* Five-transistor OTA, NMOS input, PMOS mirror on the replica side. Its balance point and the
* load gate both sit a fixed drop below vdd, so the systematic offset does not move with the
* supply. The mirror is sized to put that drop near the loads' own.
XMotail otail vbn vss vss sg13_lv_nmos w=2u l=1u
XMoa mirror rep otail vss sg13_lv_nmos w=4u l=1u
XMob vbp vref otail vss sg13_lv_nmos w=4u l=1u
XMmd mirror mirror vdd vdd sg13_lv_pmos w=4u l=1u
XMmo vbp mirror vdd vdd sg13_lv_pmos w=4u l=1u

* dominant pole on vbp, decoupled to vdd to follow supply steps
XCc vdd vbp cap_cmim w=30u l=30u
.ends replica_bias
