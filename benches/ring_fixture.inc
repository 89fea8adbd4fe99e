* bodring ring fixture, the converter's analog core without its logic
* supplies and bias
Vdd vdd 0 {vdd}
Ibias vdd ibias 50u

* Arm, then start, from 50 ohm sources with 30 ps edges. The core's own control starts the
* ring, so run, the kick capacitor and the samplers' clock are the converter's. The start stays
* low where ring_on is 0, and stop stays low.
.param ring_on = 1
Varm sarm 0 pwl(0 0 0.1n 0 0.13n {vdd})
Rarm sarm arm 50
Vstart sstart 0 pwl(0 0 0.3n 0 0.33n {ring_on*vdd})
Rstart sstart start 50
Rstop stop 0 50

Xcore vdd 0 ibias start stop arm fine0 fine1 fine2 fine3 fine4 fine5
+ s_stop0 s_stop1 s_stop2 s_stop3 s_live0 s_live1 s_live2 s_live3 stop_out tdc_core

* arm wire, as in the converter
Xwarm arm 0 cparasitic c=10f
