* MCML replica bias
.subckt replica_bias ibias vbn vbp vbp_sense vdd vss
* tail reference diode, one 50 uA unit at the tails' density
XMdiode ibias ibias vss vss sg13_lv_nmos w=6u l=0.5u

* The ring's tails hang on the diode through a short rppd and no filter. Blocks that switch
* with the prescalers take a mirrored and filtered copy in the core, so their kicks stay off
* the ring's tails.
XRvbn ibias vbn vss rppd w=1u l=1u
XCvbn vbn vss cap_cmim w=15u l=15u

* Swing reference, a copy of ibias through 7.2 kohm. The reference tail sits under a copy of
* the replica's input device, so it sees the replica tail's drain voltage and both currents
* follow the supply alike.
XMrefp vref vdd refx vss sg13_lv_nmos w=1u l=0.13u
XMref refx vbn vss vss sg13_lv_nmos w=6u l=0.5u
XRref vdd vref vss rppd w=0.5u l=13.86u

* Let the swing rise about 3 % over the supply range, because the stage delay falls with the
* supply through the junction capacitances and the tails' output conductance.
XRtrack vref vss vss rppd w=0.5u l=300u

* replica half stage at one unit, input fully on, loads as in a stage
XMrtail rtail vbn vss vss sg13_lv_nmos w=6u l=0.5u
XMrpair rep vdd rtail vss sg13_lv_nmos w=1u l=0.13u
XMrload rep vbp_sense vdd vdd sg13_lv_pmos w=0.67u l=0.13u
XRload vdd rep vss rppd w=0.5u l=20.79u

* Five-transistor OTA, NMOS input, PMOS mirror on the replica side. Its balance point and the
* load gate both sit a fixed drop below vdd, so the systematic offset does not move with the
* supply. The mirror is 6 um wide, so its diode leaves the pair about 0.2 V of Vds at ss_hot,
* where a 4 um mirror pushed the pair to the edge of triode and the loop gain fell to 10 dB.
XMotail otail vbn vss vss sg13_lv_nmos w=6u l=0.5u
XMoa mirror rep otail vss sg13_lv_nmos w=4u l=1u
XMob vbp vref otail vss sg13_lv_nmos w=4u l=1u
XMmd mirror mirror vdd vdd sg13_lv_pmos w=6u l=1u
XMmo vbp mirror vdd vdd sg13_lv_pmos w=6u l=1u

* dominant pole on vbp, decoupled to vdd to follow supply steps
XCc vdd vbp cap_cmim w=30u l=30u
.ends replica_bias
