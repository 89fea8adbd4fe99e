bodring four shots from power-up, with power while converting
.include spice/tdc_core.sp
.include spice/phase_load.sp
.include spice/ring.sp
.include spice/prescaler.sp
.include benches/converter.inc

* Ramp the supply from zero and hold reset for 2 us after it, because the replica bias
* needs that long to settle before the logic registers the prescalers' start states.
Vdd vdda 0 pwl(0 0 1u {vdd})

* The readout clock starts 0.1 us before reset ends, which the logic allows and which saves
* simulating 600 idle clock edges.
Vclk clk_source 0 pulse(0 {vdd} 2.9u 30p 30p 2.47n 5n)
Rclk clk_source clk 50
* The reset falls at 0.5 ns because the RTL sees no edge at time zero and would leave its
* outputs unknown until the first clock.
Vrst rst_source 0 pwl(0 {vdd} 0.5n {vdd} 0.53n 0 3u 0 3.00003u {vdd})
Rrst rst_source rst_n 50

* shots of 1, 7.713, 14.391 and 21.057 ns from 50 ohm sources with 30 ps edges
Vstart start_source 0 pwl(0 0 3.04u 0 3.04003u {vdd} 3.045u {vdd} 3.04503u 0
+ 3.11u 0 3.11003u {vdd} 3.115u {vdd} 3.11503u 0
+ 3.19u 0 3.19003u {vdd} 3.195u {vdd} 3.19503u 0
+ 3.275u 0 3.27503u {vdd} 3.28u {vdd} 3.28003u 0)
Rstart start_source start 50
Vstop stop_source 0 pwl(0 0 3.041u 0 3.04103u {vdd} 3.046u {vdd} 3.04603u 0
+ 3.117713u 0 3.117743u {vdd} 3.122713u {vdd} 3.122743u 0
+ 3.204391u 0 3.204421u {vdd} 3.209391u {vdd} 3.209421u 0
+ 3.296057u 0 3.296087u {vdd} 3.301057u {vdd} 3.301087u 0)
Rstop stop_source stop 50

* The logic's XSPICE devices hold trtol at 1 at most. At 0.3 the ring runs within 0.1 % of a
* 1 ps step limit at no extra cost, and a 1 ns limit lets the power-up take long steps.
.option method=gear reltol=1e-4 klu trtol=0.3
.control
set wr_vecnames
set wr_singlescale
save v(vdda) v(valid) v(overflow) v(xcore.p3) v(xcore.n3) i(vdd) v(code0) v(code1) v(code2) v(code3) v(code4)
+ v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12) v(code13) v(code14)
+ v(code15) v(code16) v(code17)
tran 100p 3.34u 0 1n

* ring period over fifty cycles of the last shot
let d3 = v(xcore.p3) - v(xcore.n3)
meas tran tfirst when d3=0 rise=3 td=3.275u
meas tran tlast when d3=0 rise=53 td=3.275u
let lsb_ps = (tlast - tfirst) / 600 * 1e12
print lsb_ps

* supply power while the last shot converts, bias current included
meas tran supply_current avg i(vdd) from=3.2755u to=3.296u
meas tran supply_volts avg v(vdda) from=3.2755u to=3.296u
let power_mw = -supply_current * supply_volts * 1e3
print power_mw

* outputs for the code readout
linearize v(valid) v(overflow) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
+ v(code7) v(code8) v(code9) v(code10) v(code11) v(code12) v(code13) v(code14) v(code15) v(code16)
+ v(code17)
wrdata outputs.txt v(valid) v(overflow) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
+ v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12) v(code13) v(code14) v(code15)
+ v(code16) v(code17)
.endc
.end
