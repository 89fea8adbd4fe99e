bodring start and stop control
.include spice/start_stop.sp

* ring period stand-in, near the typical ring's
.param period = 360p
.param edge = 45p

* supplies and bias
Vdd vdd 0 {vdd}
Ibias vdd ibias 50u
Xbias ibias vbn vbp vbp vdd 0 replica_bias

* First shot: stop 1 ns before start, start at 2 ns, stop at 5 ns, a second stop at 6 ns and a
* second start at 7 ns, arm falling at 8 ns. Second shot: start already high when arm rises at
* 9 ns and a stop at 11 ns without a start edge. Third shot: start and stop together at 13.5 ns.
Varm sarm 0 pwl(0 0 0.5n 0 0.53n {vdd} 8n {vdd} 8.03n 0 9n 0 9.03n {vdd} 12n {vdd} 12.03n 0
+ 12.5n 0 12.53n {vdd} 16n {vdd} 16.03n 0)
Rarm sarm arm 50
Vstart sstart 0 pwl(0 0 2n 0 2.03n {vdd} 3n {vdd} 3.03n 0 7n 0 7.03n {vdd} 7.5n {vdd} 7.53n 0
+ 8.5n 0 8.53n {vdd} 10n {vdd} 10.03n 0 13.5n 0 13.53n {vdd} 14n {vdd} 14.03n 0)
Rstart sstart start 50
Vstop sstop 0 pwl(0 0 1n 0 1.03n {vdd} 1.5n {vdd} 1.53n 0 5n 0 5.03n {vdd} 5.5n {vdd} 5.53n 0
+ 6n 0 6.03n {vdd} 6.5n {vdd} 6.53n 0 11n 0 11.03n {vdd} 11.5n {vdd} 11.53n 0
+ 13.5n 0 13.53n {vdd} 14n {vdd} 14.03n 0)
Rstop sstop stop 50

* halt phase, a converted ring phase stand-in running throughout
Vhp shp 0 pulse(0 {vdd} 0.1n 35p 35p {period/2-35p} {period})
Rhp shp halt_phase 50
Xwhp halt_phase 0 cparasitic c=5f

Xdut start stop arm halt_phase run runb clk_s stop_out vdd 0 start_stop

* the closer as run's load, feedback held
Vfbp sfbp 0 {vdd-0.1}
Vfbn sfbn 0 {vdd-0.3}
Rfbp sfbp fbp 50
Rfbn sfbn fbn 50
Xcloser fbp fbn run runb op on vbn vbp vdd 0 mcml_closer
Xwrun run 0 cparasitic c=5f
Xwrunb runb 0 cparasitic c=5f

* ten samplers on the sampler clock
Vmcmlp vcm_p 0 {vdd-0.15}
Vmcmln vcm_n 0 {vdd-0.25}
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
+ v(xdut.stopped)
tran 1p 17n 0 2p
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

* time the retimed halt from the last rising halt_phase edge to run falling
let dclk = v(halt_phase) - half
meas tran tclka when dclk=0 rise=2 td=1n
meas tran tclkb when dclk=0 rise=12 td=1n
let tper = (tclkb - tclka) / 10
meas tran trunfall when v(run)=$&half fall=1 td=4.9n
let tsearch = trunfall - tper
meas tran tedge when dclk=0 rise=1 td=$&tsearch
if tedge > trunfall
  let tsearch = tsearch - tper
  meas tran tedge when dclk=0 rise=1 td=$&tsearch
end
let halt_delay_ps = 1e12 * (trunfall - tedge)
let stop_to_run_fall_ps = 1e12 * (trunfall - tstop)
print halt_delay_ps stop_to_run_fall_ps

* count events that must not happen
* Each search runs on the vectors, because a failed meas keeps an old value.
let wrong_events = 0
let vtop = v(vdd)[0]
let t = time
let win = (t gt 0.6n) * (t lt 1.95n)
if vecmax(v(clk_s) * win) > half
  echo "wrong event: the stop before start reached clk_s"
  let wrong_events = wrong_events + 1
end
let win = (t gt tclks + 0.1n) * (t lt 7.9n)
if vecmin(v(clk_s) * win + vtop * (1 - win)) < half
  echo "wrong event: clk_s dropped before arm fell"
  let wrong_events = wrong_events + 1
end
let win = (t gt trunfall + 0.1n) * (t lt 8.9n)
if vecmax(v(run) * win) > half
  echo "wrong event: run rose again after the halt"
  let wrong_events = wrong_events + 1
end
let win = (t gt 8.85n) * (t lt 8.95n)
if vecmax((v(clk_s) + v(xdut.halt) + v(xdut.stopped) + v(run)) * win) > half
  echo "wrong event: arm low did not clear the stop latch, the halt or run"
  let wrong_events = wrong_events + 1
end
let win = (t gt 9.05n) * (t lt 12.4n)
if vecmax((v(clk_s) + v(run)) * win) > half
  echo "wrong event: a start that was high before arm, or a stop without a start, acted"
  let wrong_events = wrong_events + 1
end
let win = (t gt 13.5n) * (t lt 14.5n)
if vecmax(v(clk_s) * win) < half
  echo "wrong event: a stop together with start was lost"
  let wrong_events = wrong_events + 1
end
if vecmax(v(run) * win) < half
  echo "wrong event: a start together with stop did not start the ring"
  let wrong_events = wrong_events + 1
end
let win = (t gt 15.5n) * (t lt 16n)
if vecmax(v(run) * win) > half
  echo "wrong event: the ring was not halted after a stop together with start"
  let wrong_events = wrong_events + 1
end
let win = (t gt 16.85n) * (t lt 17n)
if vecmax((v(clk_s) + v(xdut.stopped) + v(run)) * win) > half
  echo "wrong event: arm low did not clear after the third shot"
  let wrong_events = wrong_events + 1
end
print wrong_events
.endc
.end
