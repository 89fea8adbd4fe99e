bodring stop swept over one ring period
.include spice/tdc_core.sp
.include spice/phase_load.sp
.include spice/ring.sp
.include spice/prescaler.sp
.include benches/converter.inc

* 60 shots of 2 ns plus 7 ps per shot, so the stop moves 413 ps in all. The sweep_period row
* checks that this still covers one ring period.
.param first = 40n
.param spacing = 75n
.param interval = 2n
.param step = 7p

* supply
Vdd vdda 0 {vdd}

* 200 MHz readout clock from a 50 ohm source
Vclk clk_source 0 pulse(0 {vdd} 2.5n 30p 30p 2.47n 5n)
Rclk clk_source clk 50

* reset released after 10 ns
Vrst rst_source 0 pwl(0 0 10n 0 10.03n {vdd})
Rrst rst_source rst_n 50

* A start every 75 ns and a stop every 75 ns plus the step, both from 50 ohm sources with 30 ps
* edges. The logic rearms about 55 ns after a stop, so each start finds arm high.
Vstart start_source 0 pulse(0 {vdd} {first} 30p 30p 5n {spacing})
Rstart start_source start 50
Vstop stop_source 0 pulse(0 {vdd} {first + interval} 30p 30p 5n {spacing + step})
Rstop stop_source stop 50

* The logic's XSPICE devices hold trtol at 1 at most. At 0.3 the ring runs within 0.1 % of a
* 1 ps step limit at no extra cost.
.option method=gear reltol=1e-4 klu trtol=0.3
.control
set wr_vecnames
set wr_singlescale
save v(valid) v(overflow) v(xcore.p3) v(xcore.n3) v(code0) v(code1) v(code2) v(code3) v(code4)
+ v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12) v(code13) v(code14)
+ v(code15) v(code16) v(code17)

* End before the 61st start at 4.54 us. The step limit is the 100 ps print step, because the
* converter idles for 73 of every 75 ns and the ring's own edges set the step while it runs.
tran 100p 4.53u
echo "sweep_stop bench: transient done"

* ring period over three cycles of the first shot
let d3 = v(xcore.p3) - v(xcore.n3)
meas tran tfirst when d3=0 rise=2 td=40n
meas tran tlast when d3=0 rise=5 td=40n
let lsb_ps = (tlast - tfirst) / 36 * 1e12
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
