bodring close stops, stop from 0 to 1 ns after start
.include spice/tdc_core.sp
.include spice/phase_load.sp
.include spice/ring.sp
.include spice/prescaler.sp
.include benches/converter.inc

* supply
Vdd vdda 0 {vdd}

* 200 MHz readout clock, reset released after 10 ns
Vclk clk_source 0 pulse(0 {vdd} 2.5n 30p 30p 2.47n 5n)
Rclk clk_source clk 50
Vrst rst_source 0 pwl(0 0 10n 0 10.03n {vdd})
Rrst rst_source rst_n 50

* A start every 70 ns from 40 ns, 50 ohm sources with 30 ps edges. The logic rearms about
* 60 ns after a stop, so each start finds arm high. Shots in order:
*   3 ns reference
*   0, 25, 50, 75, 100, 150, 200, 250, 300, 500 ps and 1 ns, stop rising with or after start
*   2.5 ns normal shot
*   a last start with no stop, whose ring gives the LSB
Vstart start_source 0 pwl(0 0 40n 0 40.03n {vdd} 45n {vdd} 45.03n 0
+ 110n 0 110.03n {vdd} 115n {vdd} 115.03n 0
+ 180n 0 180.03n {vdd} 185n {vdd} 185.03n 0
+ 250n 0 250.03n {vdd} 255n {vdd} 255.03n 0
+ 320n 0 320.03n {vdd} 325n {vdd} 325.03n 0
+ 390n 0 390.03n {vdd} 395n {vdd} 395.03n 0
+ 460n 0 460.03n {vdd} 465n {vdd} 465.03n 0
+ 530n 0 530.03n {vdd} 535n {vdd} 535.03n 0
+ 600n 0 600.03n {vdd} 605n {vdd} 605.03n 0
+ 670n 0 670.03n {vdd} 675n {vdd} 675.03n 0
+ 740n 0 740.03n {vdd} 745n {vdd} 745.03n 0
+ 810n 0 810.03n {vdd} 815n {vdd} 815.03n 0
+ 880n 0 880.03n {vdd} 885n {vdd} 885.03n 0
+ 950n 0 950.03n {vdd} 955n {vdd} 955.03n 0)
Rstart start_source start 50
Vstop stop_source 0 pwl(0 0 43n 0 43.03n {vdd} 48n {vdd} 48.03n 0
+ 110n 0 110.03n {vdd} 115n {vdd} 115.03n 0
+ 180.025n 0 180.055n {vdd} 185.025n {vdd} 185.055n 0
+ 250.05n 0 250.08n {vdd} 255.05n {vdd} 255.08n 0
+ 320.075n 0 320.105n {vdd} 325.075n {vdd} 325.105n 0
+ 390.1n 0 390.13n {vdd} 395.1n {vdd} 395.13n 0
+ 460.15n 0 460.18n {vdd} 465.15n {vdd} 465.18n 0
+ 530.2n 0 530.23n {vdd} 535.2n {vdd} 535.23n 0
+ 600.25n 0 600.28n {vdd} 605.25n {vdd} 605.28n 0
+ 670.3n 0 670.33n {vdd} 675.3n {vdd} 675.33n 0
+ 740.5n 0 740.53n {vdd} 745.5n {vdd} 745.53n 0
+ 811n 0 811.03n {vdd} 816n {vdd} 816.03n 0
+ 882.5n 0 882.53n {vdd} 887.5n {vdd} 887.53n 0)
Rstop stop_source stop 50

* The logic's XSPICE devices hold trtol at 1 at most. At 0.3 the ring runs within 0.1 % of a
* 1 ps step limit at no extra cost, and a 300 ps limit lets the gaps between shots take long steps.
.option method=gear reltol=1e-4 klu trtol=0.3
.control
set wr_vecnames
set wr_singlescale
save v(valid) v(overflow) v(stop) v(xcore.p3) v(xcore.n3) v(code0) v(code1) v(code2) v(code3) v(code4)
+ v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12) v(code13) v(code14)
+ v(code15) v(code16) v(code17)

* End 23 ns after the last start, before any stop, so that shot gives no code to match.
tran 100p 973n 0 300p
echo "close_stop bench: transient done"

* ring period over fifty cycles of the last start
let d3 = v(xcore.p3) - v(xcore.n3)
meas tran tfirst when d3=0 rise=2 td=950n
meas tran tlast when d3=0 rise=52 td=950n
let lsb_ps = (tlast - tfirst) / 600 * 1e12
print lsb_ps

* outputs for the code readout
linearize v(valid) v(overflow) v(stop) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
+ v(code7) v(code8) v(code9) v(code10) v(code11) v(code12) v(code13) v(code14) v(code15) v(code16)
+ v(code17)
wrdata outputs.txt v(valid) v(overflow) v(stop) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
+ v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12) v(code13) v(code14) v(code15)
+ v(code16) v(code17)
echo "close_stop bench: outputs written"
.endc
.end
