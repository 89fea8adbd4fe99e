* MCML divide-by-4 prescaler
.subckt prescaler clkp clkn q0p q0n q1p q1n vbn vbp vdd vss
* bit 0 takes the inverse of bit 1
Xmaster0 q1n q1p clkn clkp m0p m0n vbn vbp vdd vss mcml_latch
Xslave0 m0p m0n clkp clkn q0p q0n vbn vbp vdd vss mcml_latch

* bit 1 takes bit 0
Xmaster1 q0p q0n clkn clkp m1p m1n vbn vbp vdd vss mcml_latch
Xslave1 m1p m1n clkp clkn q1p q1n vbn vbp vdd vss mcml_latch
.ends prescaler
