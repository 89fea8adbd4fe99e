* Ring phase load
.subckt phase_load p n clk sample sampleb tapp tapn vbn vbp vdd vss
* Each run is about 30 um of 0.2 um Metal4 and Metal3, 1 um from its partner, from the phase
* pin out of the ring's edge to a tap buffer and a sampler beside it, and the kit's extraction
* capacitances put it at 4.8 fF with the partner's coupling counted twice.
Xwp p vss cparasitic c=5f
Xwn n vss cparasitic c=5f

* tap buffer and fine sampler
Xtap p n tapp tapn vbn vbp vdd vss tap_buffer
Xsample p n clk sample sampleb vdd vss strongarm
.ends phase_load
