bodring span, shots of 1 ns and 21 ns
.include spice/tdc_core.sp
.include spice/phase_load.sp
.include spice/ring.sp
.include spice/prescaler.sp
.include benches/converter.inc

* supply
Vdd vdda 0 {vdd}

* 200 MHz readout clock from a 50 ohm source
Vclk clk_source 0 pulse(0 {vdd} 2.5n 30p 30p 2.47n 5n)
Rclk clk_source clk 50

* reset released after 10 ns
Vrst rst_source 0 pwl(0 0 10n 0 10.03n {vdd})
Rrst rst_source rst_n 50

* start and stop from 50 ohm sources with 30 ps edges
Vstart start_source 0 pwl(0 0 40n 0 40.03n {vdd} 45n {vdd} 45.03n 0
+ 120n 0 120.03n {vdd} 125n {vdd} 125.03n 0)
Rstart start_source start 50
Vstop stop_source 0 pwl(0 0 41n 0 41.03n {vdd} 46n {vdd} 46.03n 0
+ 141n 0 141.03n {vdd} 146n {vdd} 146.03n 0)
Rstop stop_source stop 50

* The logic's XSPICE devices hold trtol at 1 at most. At 0.3 the ring runs within 0.1 % of a
* 1 ps step limit at no extra cost. Idle, the clock's and the sources' edges set the steps, so
* a 300 ps limit leaves the codes as at 30 ps and saves a fifth of the run.
.option method=gear reltol=1e-4 klu trtol=0.3
.control
set wr_vecnames
set wr_singlescale
save v(valid) v(overflow) v(xcore.p3) v(xcore.n3) v(code0) v(code1) v(code2) v(code3) v(code4)
+ v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12) v(code13) v(code14)
+ v(code15) v(code16) v(code17)
tran 10p 175n 0 300p

* ring period over fifty cycles of the long shot
let d3 = v(xcore.p3) - v(xcore.n3)
meas tran tfirst when d3=0 rise=2 td=120n
meas tran tlast when d3=0 rise=52 td=120n
let lsb_ps = (tlast - tfirst) / 600 * 1e12
print lsb_ps

* outputs for the code readout
linearize v(valid) v(overflow) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
+ v(code7) v(code8) v(code9) v(code10) v(code11) v(code12) v(code13) v(code14) v(code15) v(code16)
+ v(code17)
wrdata outputs.txt v(valid) v(overflow) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
+ v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12) v(code13) v(code14) v(code15)
+ v(code16) v(code17)
.endc
.end
