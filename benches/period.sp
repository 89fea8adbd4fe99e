bodring period, shots from different prescaler states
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

* Three shots of about 24 ns, 80 ns apart. Each starts from the prescaler states that the one
* before left, and each still holds 60 periods at the slow corners. The second shot is two
* periods longer, so that the three shots cannot all leave the prescalers where they began.
Vstart start_source 0 pwl(0 0 40n 0 40.03n {vdd} 45n {vdd} 45.03n 0
+ 144n 0 144.03n {vdd} 149n {vdd} 149.03n 0
+ 248n 0 248.03n {vdd} 253n {vdd} 253.03n 0)
Rstart start_source start 50
Vstop stop_source 0 pwl(0 0 64n 0 64.03n {vdd} 69n {vdd} 69.03n 0
+ 168.7n 0 168.73n {vdd} 173.7n {vdd} 173.73n 0
+ 272n 0 272.03n {vdd} 277n {vdd} 277.03n 0)
Rstop stop_source stop 50

* The 30 ps step limit shortens the idle stretches and leaves the shots' periods alone, which
* the local truncation error sets at the trtol of 1 that the XSPICE devices allow. A 300 ps
* limit moved the first shot's period after power-up by up to 0.007 % at ff_cold.
.option method=gear reltol=1e-4 klu
.control
set wr_vecnames
set wr_singlescale
save v(xcore.p3) v(xcore.n3) v(s_live0) v(s_live1) v(s_live2) v(s_live3) v(valid)
tran 10p 310n 0 30p
wrdata period.txt v(xcore.p3) v(xcore.n3) v(s_live0) v(s_live1) v(s_live2) v(s_live3) v(valid)
.endc
.end
