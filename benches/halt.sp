bodring ring halt after stop
.param stop_delay = 1.5n

* supplies and bias
Vdd vdd 0 {vdd}
Ibias vdd ibias 50u
Xbias ibias vbn vbp vbp vdd 0 replica_bias

* arm from 0.5 ns, start at 2 ns, stop at 2 ns plus stop_delay
Varm sarm 0 pwl(0 0 0.5n 0 0.53n {vdd})
Rarm sarm arm 50
Vstart sstart 0 pwl(0 0 2n 0 2.03n {vdd})
Rstart sstart start 50
Vstop sstop 0 pwl(0 0 {2n+stop_delay} 0 {2.03n+stop_delay} {vdd})
Rstop sstop stop 50

* ring with a tap buffer and a sampler on every phase
.include spice/ring.sp
Xring run runb p0 n0 p1 n1 p2 n2 p3 n3 p4 n4 p5 n5 vbn vbp vdd 0 ring
Xt0 p0 n0 t0p t0n vbn vbp vdd 0 tap_buffer
Xt1 p1 n1 t1p t1n vbn vbp vdd 0 tap_buffer
Xt2 p2 n2 t2p t2n vbn vbp vdd 0 tap_buffer
Xt3 p3 n3 t3p t3n vbn vbp vdd 0 tap_buffer
Xt4 p4 n4 t4p t4n vbn vbp vdd 0 tap_buffer
Xt5 p5 n5 t5p t5n vbn vbp vdd 0 tap_buffer
Xw0p t0p 0 cparasitic c=5f
Xw0n t0n 0 cparasitic c=5f
Xw1p t1p 0 cparasitic c=5f
Xw1n t1n 0 cparasitic c=5f
Xw4p t4p 0 cparasitic c=5f
Xw4n t4n 0 cparasitic c=5f
Xw5p t5p 0 cparasitic c=5f
Xw5n t5n 0 cparasitic c=5f
Xf0 p0 n0 clk_s f0 fb0 vdd 0 strongarm
Xf1 p1 n1 clk_s f1 fb1 vdd 0 strongarm
Xf2 p2 n2 clk_s f2 fb2 vdd 0 strongarm
Xf3 p3 n3 clk_s f3 fb3 vdd 0 strongarm
Xf4 p4 n4 clk_s f4 fb4 vdd 0 strongarm
Xf5 p5 n5 clk_s f5 fb5 vdd 0 strongarm

* the four prescaler-state samplers, here on fixed levels
Vsp sp 0 {vdd-0.15}
Vsn sn 0 {vdd-0.2}
Xg0 sp sn clk_s g0 gb0 vdd 0 strongarm
Xg1 sp sn clk_s g1 gb1 vdd 0 strongarm
Xg2 sp sn clk_s g2 gb2 vdd 0 strongarm
Xg3 sp sn clk_s g3 gb3 vdd 0 strongarm

* halt phase, rising at the rising crossing of stage 2 (phase 8)
Xconv t2p t2n halt_phase vbn vdd 0 mcml2cmos

* stage-3 clock drivers, as the core loads the tap
Xdrva t3p t3n cap can vbn vbp vdd 0 clk_driver
Xdrvb t3n t3p cbp cbn vbn vbp vdd 0 clk_driver
* Each output carries the clock inputs of a prescaler's four latches and its wire.
Xwcap cap 0 cparasitic c=10f
Xwcan can 0 cparasitic c=10f
Xwcbp cbp 0 cparasitic c=10f
Xwcbn cbn 0 cparasitic c=10f
Xwhp halt_phase 0 cparasitic c=5f

.include spice/start_stop.sp
Xctl start stop arm halt_phase run runb clk_s stop_out vdd 0 start_stop
Xwclk clk_s 0 cparasitic c=20f
Xwrun run 0 cparasitic c=5f
Xwrunb runb 0 cparasitic c=5f
Xwout stop_out 0 cparasitic c=5f

.option method=gear reltol=1e-4
.control
save v(vdd) v(stop) v(run) v(runb) v(p0) v(n0) v(p3) v(n3) v(p5) v(n5)
let worst_rise = 0
let worst_fall = 0
let closer_runts = 0
let stage3_partials = 0
let missed_halts = 0
let fall_max = 0
let fall_min = 1
let early_min = 1
let late_min = 1
let period = 0
let period_ps = 0

foreach step 0 1 2 3 4 5 6 7
  * place the stop one eighth of a period later each step
  let delay = 1.5n + $step * period / 8
  alterparam stop_delay = $&delay
  reset
  tran 1p 5.4n 0 2p
  echo "halt bench: step $step simulated"
  let half = v(vdd)[0] / 2
  let d0 = v(p0) - v(n0)
  let d3 = v(p3) - v(n3)
  let d5 = v(p5) - v(n5)
  let drun = v(run) - v(runb)
  let n = length(time)
  let ta = time[0, n-2]
  let tb = time[1, n-1]

  * find the stop edge
  let xa = v(stop)[0, n-2] - half
  let xb = v(stop)[1, n-1] - half
  let up = (xa le 0) * (xb gt 0)
  let tx = ta + (tb - ta) * xa / ((xa - xb) * up + 1 - up)
  let mask = up * (ta gt 1.8n)
  let tstop = vecmin(tx * mask + 1 - mask)

  * list the stage-3 crossings, each at its interpolated time
  * Every crossing search below runs on vectors and falls back to a sentinel, because a failed
  * meas keeps an old value.
  let xa = d3[0, n-2]
  let xb = d3[1, n-1]
  let up3 = (xa le 0) * (xb gt 0)
  let down3 = (xa gt 0) * (xb le 0)
  let edge = up3 + down3
  let t3 = ta + (tb - ta) * xa / ((xa - xb) * edge + 1 - edge)

  * take the period from the stage-3 rises between start and stop
  let mask = up3 * (ta gt 2.3n) * (tb lt tstop)
  let count = mean(mask) * length(mask)
  if count > 1.5
    let tfirst = vecmin(t3 * mask + 1 - mask)
    let tlast = vecmax(t3 * mask)
    let period_now = (tlast - tfirst) / (count - 1)
  else
    let period_now = 0
  end
  if $step = 0
    let period = period_now
    let period_ps = period * 1e12
  end

  * count stage-3 crossings of each polarity after the stop
  let after = tb gt tstop
  let rises = mean(up3 * after) * length(after)
  let falls = mean(down3 * after) * length(after)
  if rises > worst_rise
    let worst_rise = rises
  end
  if falls > worst_fall
    let worst_fall = falls
  end

  * count partial stage-3 excursions at 0.1 V either side of zero, from stage 3's first settled
  * level after the stop, so that a crossing under way at the stop is not split
  let mask = (ta gt tstop) * (abs(d3[0, n-2]) gt 0.25)
  let tsettled3 = vecmin(ta * mask + 1 - mask)
  let later3 = ta ge tsettled3
  let s3 = d3 gt 0.1
  let high_edges = mean((s3[0, n-2] ne s3[1, n-1]) * later3) * length(later3)
  let s3 = d3 gt 0
  let mid_edges = mean((s3[0, n-2] ne s3[1, n-1]) * later3) * length(later3)
  let s3 = d3 gt -0.1
  let low_edges = mean((s3[0, n-2] ne s3[1, n-1]) * later3) * length(later3)
  let partials = (abs(high_edges - mid_edges) + abs(low_edges - mid_edges)) / 2
  let stage3_partials = stage3_partials + partials

  * find where run switches after the stop
  let xa = drun[0, n-2]
  let xb = drun[1, n-1]
  let downrun = (xa gt 0) * (xb le 0)
  let tx = ta + (tb - ta) * xa / ((xa - xb) * downrun + 1 - downrun)
  let mask = downrun * (ta gt tstop)
  let tswitch = vecmin(tx * mask + 1 - mask)

  * list the ph5 crossings around the switch
  let xa = d5[0, n-2]
  let xb = d5[1, n-1]
  let up5 = (xa le 0) * (xb gt 0)
  let down5 = (xa gt 0) * (xb le 0)
  let edge = up5 + down5
  let t5 = ta + (tb - ta) * xa / ((xa - xb) * edge + 1 - edge)
  let before = tb le tswitch
  let mask = up5 * before
  let rise_before = vecmax(t5 * mask)
  let mask = down5 * before
  let fall_before = vecmax(t5 * mask)
  let mask = up5 * (1 - before)
  let rise_after = vecmin(t5 * mask + 1 - mask)
  let mask = down5 * (1 - before)
  let fall_after = vecmin(t5 * mask + 1 - mask)

  * time the switch against the low half of ph5
  * While ph5 is low at the switch, the margins run to the last fall and the next rise, the latter
  * taken as half a period after the fall when the ring has already stopped. While ph5 is high,
  * the nearer ph5 edge gives the violation as a negative margin.
  let early = 0.5
  let late = 0.5
  if tswitch > 0.5
    echo "halt bench: step $step run never fell after the stop"
    let missed_halts = missed_halts + 1
    let early = -0.5
    let late = -0.5
  else
    if fall_before > rise_before
      let early = (tswitch - fall_before) / period
      if rise_after < 0.5
        let late = (rise_after - tswitch) / period
      else
        let late = (fall_before + period / 2 - tswitch) / period
      end
    else
      let early = (tswitch - fall_after) / period
      let late = (rise_before - tswitch) / period
      if fall_after - tswitch > tswitch - rise_before
        let early = 0.5
      else
        let late = 0.5
      end
    end
  end
  let early_lsb = early * 12
  let late_lsb = late * 12
  let stop_to_switch = tswitch - tstop
  if early < early_min
    let early_min = early
  end
  if late < late_min
    let late_min = late
  end
  if stop_to_switch > fall_max
    let fall_max = stop_to_switch
  end
  if stop_to_switch < fall_min
    let fall_min = stop_to_switch
  end

  * count closer excursions that turn back before the far level, from its first settled level after the stop
  let mask = (ta gt tstop) * (abs(d0[0, n-2]) gt 0.25)
  let tsettled = vecmin(ta * mask + 1 - mask)
  let runts = 0
  if tsettled > 0.5
    echo "halt bench: step $step closer never settled after the stop"
    let runts = 1
  else
    let later = ta ge tsettled
    let s0 = d0 gt 0.15
    let high_edges = mean((s0[0, n-2] ne s0[1, n-1]) * later) * length(later)
    let s0 = d0 gt 0
    let mid_edges = mean((s0[0, n-2] ne s0[1, n-1]) * later) * length(later)
    let s0 = d0 gt -0.15
    let low_edges = mean((s0[0, n-2] ne s0[1, n-1]) * later) * length(later)
    let runts = (abs(high_edges - mid_edges) + abs(low_edges - mid_edges)) / 2
  end
  let closer_runts = closer_runts + runts
  echo "halt bench: step $step stop at $&tstop, run switches $&stop_to_switch later, margins $&early_lsb early $&late_lsb late LSB, stage-3 crossings $&rises up $&falls down, $&partials partial, closer runts $&runts"
end

let crossings_after_stop = worst_rise
if worst_fall > worst_rise
  let crossings_after_stop = worst_fall
end
let stop_to_run_fall_ps = fall_max * 1e12
let stop_to_run_fall_min_ps = fall_min * 1e12
let halt_early_margin_lsb = early_min * 12
let halt_late_margin_lsb = late_min * 12
echo "period_ps = $&period_ps"
echo "crossings_after_stop = $&crossings_after_stop"
echo "crossings_rising = $&worst_rise"
echo "crossings_falling = $&worst_fall"
echo "closer_runts = $&closer_runts"
echo "stage3_partials = $&stage3_partials"
echo "missed_halts = $&missed_halts"
echo "stop_to_run_fall_ps = $&stop_to_run_fall_ps"
echo "stop_to_run_fall_min_ps = $&stop_to_run_fall_min_ps"
echo "halt_early_margin_lsb = $&halt_early_margin_lsb"
echo "halt_late_margin_lsb = $&halt_late_margin_lsb"
.endc
.end
