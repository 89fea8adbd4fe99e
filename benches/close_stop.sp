bodring close stops, stop from 0 to 1 ns after start
.include spice/tdc_core.sp
.include spice/ring.sp
.include spice/prescaler.sp
.include benches/converter.inc

* Ramp the supply from zero and hold reset for 2 us after it, because the replica bias
* needs that long to settle before the logic registers the prescalers' start states.
Vdd vdda 0 pwl(0 0 1u {vdd})

* readout clock from 2.9 us, reset released at 3 us
Vclk clk_source 0 pulse(0 {vdd} 2.9u 30p 30p 2.47n 5n)
Rclk clk_source clk 50
Vrst rst_source 0 pwl(0 {vdd} 0.5n {vdd} 0.53n 0 3u 0 3.00003u {vdd})
Rrst rst_source rst_n 50

* A start every 70 ns from 3.04 us, 50 ohm sources with 30 ps edges. The logic rearms about
* 60 ns after a stop, so each start finds arm high. Shots in order:
*   3 ns reference
*   0, 25, 50, 100, 150, 200, 250, 300, 500 ps and 1 ns, stop rising with or after start
*   2.5 ns normal shot
*   a last start with no stop, whose ring gives the LSB
Vstart start_source 0 pwl(0 0 3.04u 0 3.04003u {vdd} 3.045u {vdd} 3.04503u 0
+ 3.11u 0 3.11003u {vdd} 3.115u {vdd} 3.11503u 0
+ 3.18u 0 3.18003u {vdd} 3.185u {vdd} 3.18503u 0
+ 3.25u 0 3.25003u {vdd} 3.255u {vdd} 3.25503u 0
+ 3.32u 0 3.32003u {vdd} 3.325u {vdd} 3.32503u 0
+ 3.39u 0 3.39003u {vdd} 3.395u {vdd} 3.39503u 0
+ 3.46u 0 3.46003u {vdd} 3.465u {vdd} 3.46503u 0
+ 3.53u 0 3.53003u {vdd} 3.535u {vdd} 3.53503u 0
+ 3.60u 0 3.60003u {vdd} 3.605u {vdd} 3.60503u 0
+ 3.67u 0 3.67003u {vdd} 3.675u {vdd} 3.67503u 0
+ 3.74u 0 3.74003u {vdd} 3.745u {vdd} 3.74503u 0
+ 3.81u 0 3.81003u {vdd} 3.815u {vdd} 3.81503u 0
+ 3.88u 0 3.88003u {vdd} 3.885u {vdd} 3.88503u 0)
Rstart start_source start 50
Vstop stop_source 0 pwl(0 0 3.043u 0 3.04303u {vdd} 3.048u {vdd} 3.04803u 0
+ 3.11u 0 3.11003u {vdd} 3.115u {vdd} 3.11503u 0
+ 3.180025u 0 3.180055u {vdd} 3.185025u {vdd} 3.185055u 0
+ 3.25005u 0 3.25008u {vdd} 3.25505u {vdd} 3.25508u 0
+ 3.3201u 0 3.32013u {vdd} 3.3251u {vdd} 3.32513u 0
+ 3.39015u 0 3.39018u {vdd} 3.39515u {vdd} 3.39518u 0
+ 3.4602u 0 3.46023u {vdd} 3.4652u {vdd} 3.46523u 0
+ 3.53025u 0 3.53028u {vdd} 3.53525u {vdd} 3.53528u 0
+ 3.6003u 0 3.60033u {vdd} 3.6053u {vdd} 3.60533u 0
+ 3.6705u 0 3.67053u {vdd} 3.6755u {vdd} 3.67553u 0
+ 3.741u 0 3.74103u {vdd} 3.746u {vdd} 3.74603u 0
+ 3.8125u 0 3.81253u {vdd} 3.8175u {vdd} 3.81753u 0)
Rstop stop_source stop 50

.option method=gear reltol=1e-4
.control
set wr_vecnames
set wr_singlescale
save v(valid) v(overflow) v(stop) v(xcore.p3) v(xcore.n3) v(code0) v(code1) v(code2) v(code3) v(code4)
+ v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12) v(code13) v(code14)
+ v(code15) v(code16) v(code17)

* End 23 ns after the last start, before any stop, so that shot gives no code to match.
tran 100p 3.903u
echo "close_stop bench: transient done"

* ring period over fifty cycles of the last start
let d3 = v(xcore.p3) - v(xcore.n3)
meas tran tfirst when d3=0 rise=2 td=3.88u
meas tran tlast when d3=0 rise=52 td=3.88u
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
