bodring start and stop control
.include spice/start_stop.sp
.param cm={vdd-0.2}

* supplies
Vdd vdd 0 {vdd}
Vmcml vcm_p 0 {cm+0.05}
Vmcmn vcm_n 0 {cm-0.05}

* arm from 0.5 ns to 8 ns
Varm sarm 0 pwl(0 0 0.5n 0 0.53n {vdd} 8n {vdd} 8.03n 0)
Rarm sarm arm 50

* stop at 1 ns before start, start at 2 ns, stop at 5 ns, second stop at 6 ns, start again at 7 ns
Vstart sstart 0 pwl(0 0 2n 0 2.03n {vdd} 3n {vdd} 3.03n 0 7n 0 7.03n {vdd} 7.5n {vdd} 7.53n 0)
Rstart sstart start 50
Vstop sstop 0 pwl(0 0 1n 0 1.03n {vdd} 1.5n {vdd} 1.53n 0 5n 0 5.03n {vdd} 5.5n {vdd} 5.53n 0
+ 6n 0 6.03n {vdd} 6.5n {vdd} 6.53n 0)
Rstop sstop stop 50

* halt phase, a ring phase copy of 290 ps period running from the start
Vhp shp 0 pulse(0 {vdd} 0.1n 35p 35p 110p 290p)
Rhp shp halt_phase 50

Xdut start stop arm halt_phase run runb clk_s stop_out vdd 0 start_stop

* closer lower pair gates on run and runb
XMlr1 vup run vtail 0 sg13_lv_nmos w=4u l=0.13u
XMlr2 vup run vtail 0 sg13_lv_nmos w=4u l=0.13u
XMlb1 vun runb vtail 0 sg13_lv_nmos w=4u l=0.13u
XMlb2 vun runb vtail 0 sg13_lv_nmos w=4u l=0.13u
Vup vup 0 0.75
Vun vun 0 0.75
Vtail vtail 0 0.3
Xwrun run 0 cparasitic c=5f
Xwrunb runb 0 cparasitic c=5f

* ten samplers on the sampler clock
Xs0 vcm_p vcm_n clk_s q0 qb0 vdd 0 strongarm
Xs1 vcm_n vcm_p clk_s q1 qb1 vdd 0 strongarm
Xs2 vcm_p vcm_n clk_s q2 qb2 vdd 0 strongarm
Xs3 vcm_n vcm_p clk_s q3 qb3 vdd 0 strongarm
Xs4 vcm_p vcm_n clk_s q4 qb4 vdd 0 strongarm
Xs5 vcm_n vcm_p clk_s q5 qb5 vdd 0 strongarm
Xs6 vcm_p vcm_n clk_s q6 qb6 vdd 0 strongarm
Xs7 vcm_n vcm_p clk_s q7 qb7 vdd 0 strongarm
Xs8 vcm_p vcm_n clk_s q8 qb8 vdd 0 strongarm
Xs9 vcm_n vcm_p clk_s q9 qb9 vdd 0 strongarm
Xwclk clk_s 0 cparasitic c=20f
Xwout stop_out 0 cparasitic c=5f

.option method=gear reltol=1e-4
.control
save v(vdd) v(start) v(stop) v(arm) v(halt_phase) v(run) v(runb) v(clk_s) v(stop_out) v(xdut.halt)
tran 1p 9n 0 2p
echo "start_stop bench: transient done, measuring"
let half = v(vdd)[0] / 2
let lo10 = v(vdd)[0] * 0.1
let hi90 = v(vdd)[0] * 0.9

* time start to run and stop to the sampler clock
meas tran tstart when v(start)=$&half rise=1 td=1.9n
meas tran trun when v(run)=$&half rise=1 td=1.9n
meas tran trunb when v(runb)=$&half fall=1 td=1.9n
meas tran tstop when v(stop)=$&half rise=1 td=4.9n
meas tran tclks when v(clk_s)=$&half rise=1 td=4.9n
let start_to_run_ps = 1e12 * (trun - tstart)
let run_skew_ps = 1e12 * (trunb - trun)
let stop_to_clks_ps = 1e12 * (tclks - tstop)
let offset_ps = stop_to_clks_ps - start_to_run_ps
print start_to_run_ps run_skew_ps stop_to_clks_ps offset_ps

* rise time of the sampler clock
meas tran t10 when v(clk_s)=$&lo10 rise=1 td=4.9n
meas tran t90 when v(clk_s)=$&hi90 rise=1 td=4.9n
let clks_rise_ps = 1e12 * (t90 - t10)
print clks_rise_ps

* time the retimed halt from the rising halt_phase edge to run falling
meas tran trunfall when v(run)=$&half fall=1 td=4.9n
let tsearch = trunfall - 0.28n
meas tran tphase when v(halt_phase)=$&half rise=1 td=$&tsearch
let halt_delay_ps = 1e12 * (trunfall - tphase)
let stop_to_run_fall_ps = 1e12 * (trunfall - tstop)
print halt_delay_ps stop_to_run_fall_ps

* count events that must not happen
let wrong_events = 0
meas tran clks_early max v(clk_s) from=0 to=4.9n
if clks_early > half
  echo "wrong event: the stop before start reached clk_s"
  let wrong_events = wrong_events + 1
end
let tafter = tclks + 0.1n
meas tran clks_hold min v(clk_s) from=$&tafter to=7.9n
if clks_hold < half
  echo "wrong event: clk_s dropped before arm fell"
  let wrong_events = wrong_events + 1
end
let tafter = trunfall + 0.1n
meas tran run_late max v(run) from=$&tafter to=9n
if run_late > half
  echo "wrong event: run rose again after the halt"
  let wrong_events = wrong_events + 1
end
meas tran clks_end find v(clk_s) at=8.9n
meas tran halt_end find v(xdut.halt) at=8.9n
if (clks_end > half) | (halt_end > half)
  echo "wrong event: arm low did not clear the stop and halt flops"
  let wrong_events = wrong_events + 1
end
print wrong_events
.endc
.end
