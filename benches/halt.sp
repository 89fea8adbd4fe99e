bodring ring halt after stop
.include spice/tdc_core.sp
.include spice/phase_load.sp
.include spice/ring.sp
.include spice/prescaler.sp
.param stop_delay = 1.5n

* supplies and bias
Vdd vdd 0 {vdd}
Ibias vdd ibias 50u

* arm from 0.5 ns, start at 2 ns, stop at 2 ns plus stop_delay
Varm sarm 0 pwl(0 0 0.5n 0 0.53n {vdd})
Rarm sarm arm 50
Vstart sstart 0 pwl(0 0 2n 0 2.03n {vdd})
Rstart sstart start 50
Vstop sstop 0 pwl(0 0 {2n+stop_delay} 0 {2.03n+stop_delay} {vdd})
Rstop sstop stop 50

* the converter's analog core, its outputs as the logic sees them
Xcore vdd 0 ibias start stop arm fine0 fine1 fine2 fine3 fine4 fine5
+ s_stop0 s_stop1 s_stop2 s_stop3 s_live0 s_live1 s_live2 s_live3 stop_out tdc_core
Xwarm arm 0 cparasitic c=10f

.option method=gear reltol=1e-4
.control
save v(vdd) v(stop) v(xcore.run) v(xcore.runb) v(xcore.p0) v(xcore.n0) v(xcore.p3) v(xcore.n3) v(xcore.p5) v(xcore.n5)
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
  let d0 = v(xcore.p0) - v(xcore.n0)
  let d3 = v(xcore.p3) - v(xcore.n3)
  let d5 = v(xcore.p5) - v(xcore.n5)
  let drun = v(xcore.run) - v(xcore.runb)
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
