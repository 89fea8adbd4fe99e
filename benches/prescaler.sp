bodring prescaler chain
.include spice/prescaler.sp

* clock period, set in the control block from the ring below
.param period = 300p
.param edge = 45p

* supplies, one per block for its current
Vtap vdd vdd_tap 0
Vdrv vdd vdd_drv 0
Vps vdd vdd_ps 0
Vconv vdd vdd_conv 0

* the converter's core, whose ring runs first to give the corner's period
.include spice/tdc_core.sp
.include spice/phase_load.sp
.include spice/ring.sp
.include benches/ring_fixture.inc

* bias of the blocks under test, apart from the core's
Ibiasp vdd ibiasp 50u
Xbiasp ibiasp vbn vbp vbp vdd 0 replica_bias

* stage-3-like phase through 50 ohm
Vsrcp srcp 0 PULSE({vdd-0.4} {vdd} 100p {edge} {edge} {period/2-edge} {period})
Vsrcn srcn 0 PULSE({vdd} {vdd-0.4} 100p {edge} {edge} {period/2-edge} {period})
Rsrcp srcp php 50
Rsrcn srcn phn 50
Xwphp php 0 cparasitic c=4f
Xwphn phn 0 cparasitic c=4f

* tap buffer
Xtap php phn tapp tapn vbn vbp vdd_tap 0 tap_buffer
Xwtapp tapp 0 cparasitic c=5f
Xwtapn tapn 0 cparasitic c=5f

* driver A counts rising crossings, driver B falling ones
Xdrva tapp tapn clkap clkan vbn vbp vdd_drv 0 clk_driver
Xdrvb tapn tapp clkbp clkbn vbn vbp vdd_drv 0 clk_driver
Xwcap clkap 0 cparasitic c=5f
Xwcan clkan 0 cparasitic c=5f
Xwcbp clkbp 0 cparasitic c=5f
Xwcbn clkbn 0 cparasitic c=5f

* prescalers
Xpsa clkap clkan qa0p qa0n qa1p qa1n vbn vbp vdd_ps 0 prescaler
Xpsb clkbp clkbn qb0p qb0n qb1p qb1n vbn vbp vdd_ps 0 prescaler
Xwa0p qa0p 0 cparasitic c=5f
Xwa0n qa0n 0 cparasitic c=5f
Xwa1p qa1p 0 cparasitic c=5f
Xwa1n qa1n 0 cparasitic c=5f
Xwb0p qb0p 0 cparasitic c=5f
Xwb0n qb0n 0 cparasitic c=5f
Xwb1p qb1p 0 cparasitic c=5f
Xwb1n qb1n 0 cparasitic c=5f

* samplers on every state bit, clock held low
Vsclk sclk 0 0
Xsa0 qa0p qa0n sclk sa0 sa0b vdd 0 strongarm
Xsa1 qa1p qa1n sclk sa1 sa1b vdd 0 strongarm
Xsb0 qb0p qb0n sclk sb0 sb0b vdd 0 strongarm
Xsb1 qb1p qb1n sclk sb1 sb1b vdd 0 strongarm

* converters on every state bit, each with one gate of load
Xca0 qa0p qa0n ca0 vbn vdd_conv 0 mcml2cmos
Xca1 qa1p qa1n ca1 vbn vdd_conv 0 mcml2cmos
Xcb0 qb0p qb0n cb0 vbn vdd_conv 0 mcml2cmos
Xcb1 qb1p qb1n cb1 vbn vdd_conv 0 mcml2cmos
Xwca0 ca0 0 cparasitic c=5f
Xwca1 ca1 0 cparasitic c=5f
Xwcb0 cb0 0 cparasitic c=5f
Xwcb1 cb1 0 cparasitic c=5f
XMna0 ga0 ca0 0 0 sg13_lv_nmos w=0.74u l=0.13u
XMpa0 ga0 ca0 vdd_conv vdd_conv sg13_lv_pmos w=1.12u l=0.13u
XMna1 ga1 ca1 0 0 sg13_lv_nmos w=0.74u l=0.13u
XMpa1 ga1 ca1 vdd_conv vdd_conv sg13_lv_pmos w=1.12u l=0.13u
XMnb0 gb0 cb0 0 0 sg13_lv_nmos w=0.74u l=0.13u
XMpb0 gb0 cb0 vdd_conv vdd_conv sg13_lv_pmos w=1.12u l=0.13u
XMnb1 gb1 cb1 0 0 sg13_lv_nmos w=0.74u l=0.13u
XMpb1 gb1 cb1 vdd_conv vdd_conv sg13_lv_pmos w=1.12u l=0.13u

* start both counters in state 11
.ic v(qa0p)={vdd} v(qa0n)={vdd-0.4} v(qa1p)={vdd} v(qa1n)={vdd-0.4}
.ic v(qb0p)={vdd} v(qb0n)={vdd-0.4} v(qb1p)={vdd} v(qb1n)={vdd-0.4}

* Start the core's prescalers in state 11 too, because the operating point can leave their
* latches balanced, and a late resolution would count as a change at rest.
.ic v(xcore.a0p)={vdd} v(xcore.a0n)={vdd-0.4} v(xcore.a1p)={vdd} v(xcore.a1n)={vdd-0.4}
.ic v(xcore.b0p)={vdd} v(xcore.b0n)={vdd-0.4} v(xcore.b1p)={vdd} v(xcore.b1n)={vdd-0.4}

.option method=gear reltol=1e-4

.control
save v(vdd) v(php) v(phn) v(tapp) v(tapn) v(clkap) v(clkan) v(clkbp) v(clkbn)
save v(qa0p) v(qa0n) v(qa1p) v(qa1n) v(qb0p) v(qb0n) v(qb1p) v(qb1n) v(ca1) v(cb1) v(vbp) v(vbn)
save v(xpsa.xslave0.tail) v(xpsa.xslave0.track) v(xpsa.xslave0.hold)
save i(vtap) i(vdrv) i(vps) i(vconv)
save v(s_live0) v(s_live1) v(s_live2) v(s_live3) v(xcore.cap) v(xcore.can) v(xcore.cbp) v(xcore.cbn)

* Measure the ring period, then clock the prescalers at it with the ring idle. The period is
* only the source's, so a 2 ps step limit serves (0.05 % long against 0.5 ps at tt).
save v(xcore.p3) v(xcore.n3)
tran 2p 6n
let d3 = v(xcore.p3) - v(xcore.n3)
meas tran ring_first when d3=0 rise=3
meas tran ring_last when d3=0 rise=13
let ring_period = (ring_last - ring_first) / 10
let lsb = ring_period / 12
set ring_period = "$&ring_period"
set lsb = "$&lsb"
echo "prescaler bench: ring period $ring_period s"
alterparam period = $ring_period
alterparam ring_on = 0
reset
set tstop = 15n

* Run the corner's period, then at the fast corner a margin case at 220 ps. A 2 ps step limit
* reads d within 0.03 % of a 1 ps one at ff_cold, with the same counts, in 60 % of the time.
* Loop state lives in shell variables, because every run opens a new plot.
set caseno = 0
set cases = 1
repeat 2
  if $caseno = 1
    if $cases = 1
      break
    end
    alterparam period = 220p
    reset
  end
  tran 2p $tstop
  let lsb = $lsb
  if v(vdd)[0] > 1.25
    set cases = 2
  end
  echo "prescaler bench: case $caseno transient done, checking the count"

  * Count the core's live state changes from 3 ns on, with the core armed and its ring at rest.
  * A prescaler whose clock does not steer its latches fully runs as a ring oscillator here.
  if $caseno = 0
    let half = v(vdd)[0]/2
    let idle_state_changes = 0
    let bit = 0
    while bit < 4
      let k = 1
      while k < 200
        let tc = -1
        if bit = 0
          meas tran tc when v(s_live0)=$&half cross=$&k from=3n
        end
        if bit = 1
          meas tran tc when v(s_live1)=$&half cross=$&k from=3n
        end
        if bit = 2
          meas tran tc when v(s_live2)=$&half cross=$&k from=3n
        end
        if bit = 3
          meas tran tc when v(s_live3)=$&half cross=$&k from=3n
        end
        if tc < 0
          break
        end
        let idle_state_changes = idle_state_changes + 1
        let k = k + 1
      end
      let bit = bit + 1
    end
    let idle_window_ns = 1e9*(v(time)[length(v(time))-1] - 3n)
    let clock_a = v(xcore.cap) - v(xcore.can)
    let clock_b = v(xcore.cbp) - v(xcore.cbn)
    meas tran idle_clock_a avg clock_a from=3n
    meas tran idle_clock_b avg clock_b from=3n
    let idle_clock_swing_mv = 1e3*min(abs(idle_clock_a), abs(idle_clock_b))
    echo "prescaler bench: core's live states checked with the ring at rest"
  end

  * measure the clock period at the tap input
  let tr4 = -1
  let tr5 = -1
  meas tran tr4 when v(php)=v(phn) rise=4
  meas tran tr5 when v(php)=v(phn) rise=5
  let per = tr5 - tr4

  * walk 32 crossings of each counter and check the Johnson order
  let missed = 0
  let dsum = 0
  let dcount = 0
  let dmin = 1
  let dmax = 0
  let side = 0
  while side < 2
    let k = 3
    let prev = -1
    while k < 35
      let tk = -1
      if side = 0
        meas tran tk when v(php)=v(phn) rise=$&k
      else
        meas tran tk when v(php)=v(phn) fall=$&k
      end
      if tk < 0
        let missed = missed + 1
        let k = k + 1
        continue
      end

      * find the first bit change after the crossing
      let td = tk + 5p
      let t0 = -1
      let t1 = -1
      if side = 0
        meas tran t0 when v(qa0p)=v(qa0n) cross=1 td=$&td
        meas tran t1 when v(qa1p)=v(qa1n) cross=1 td=$&td
      else
        meas tran t0 when v(qb0p)=v(qb0n) cross=1 td=$&td
        meas tran t1 when v(qb1p)=v(qb1n) cross=1 td=$&td
      end
      let dk = 1
      if t0 > 0 & t0 - tk < per
        let dk = t0 - tk
      end
      if t1 > 0 & t1 - tk < per & t1 - tk < dk
        let dk = t1 - tk
      end
      if dk < 1
        let dsum = dsum + dk
        let dcount = dcount + 1
        let dmin = min(dmin, dk)
        let dmax = max(dmax, dk)
      else
        let missed = missed + 1
      end

      * Read the state half a period after that change, midway to the next one. At 220 ps d is
      * about 0.8 of a period, so a read one period after the crossing met the next change.
      let ts = tk + per
      if dk < 1
        let ts = tk + dk + per/2
      end
      let s0p = 0
      let s0n = 0
      let s1p = 0
      let s1n = 0
      if side = 0
        meas tran s0p find v(qa0p) at=$&ts
        meas tran s0n find v(qa0n) at=$&ts
        meas tran s1p find v(qa1p) at=$&ts
        meas tran s1n find v(qa1n) at=$&ts
      else
        meas tran s0p find v(qb0p) at=$&ts
        meas tran s0n find v(qb0n) at=$&ts
        meas tran s1p find v(qb1p) at=$&ts
        meas tran s1n find v(qb1n) at=$&ts
      end
      let b0 = s0p - s0n
      let b1 = s1p - s1n
      let state = -1
      if abs(b0) > 0.1 & abs(b1) > 0.1
        if b1 > 0 & b0 > 0
          let state = 0
        end
        if b1 > 0 & b0 < 0
          let state = 1
        end
        if b1 < 0 & b0 < 0
          let state = 2
        end
        if b1 < 0 & b0 > 0
          let state = 3
        end
      end

      * count an undecided state as a miss, and check the Johnson order
      if state < 0
        let missed = missed + 1
      end
      if prev >= 0 & state >= 0
        if state <> (prev + 1) % 4
          let missed = missed + 1
        end
      end
      let prev = state
      let k = k + 1
    end
    echo "prescaler bench: side $&side checked"
    let side = side + 1
  end

  * clock and tap levels over the last eight cycles
  let tw = tr5 + 24*per
  let tend = tw + 8*per
  meas tran clkhigh max v(clkap) from=$&tw to=$&tend
  meas tran clklow min v(clkap) from=$&tw to=$&tend
  meas tran taphigh max v(tapp) from=$&tw to=$&tend
  meas tran taplow min v(tapp) from=$&tw to=$&tend
  meas tran qhigh max v(qa1p) from=$&tw to=$&tend
  meas tran qlow min v(qa1p) from=$&tw to=$&tend

  * latch headroom
  meas tran tailmin min v(xpsa.xslave0.tail) from=$&tw to=$&tend
  meas tran trackmin min v(xpsa.xslave0.track) from=$&tw to=$&tend
  meas tran holdmin min v(xpsa.xslave0.hold) from=$&tw to=$&tend

  * block currents
  meas tran itap avg i(vtap) from=$&tw to=$&tend
  meas tran idrv avg i(vdrv) from=$&tw to=$&tend
  meas tran ips avg i(vps) from=$&tw to=$&tend
  meas tran iconv avg i(vconv) from=$&tw to=$&tend
  meas tran vbpavg avg v(vbp) from=$&tw to=$&tend
  meas tran vbnavg avg v(vbn) from=$&tw to=$&tend

  * converter duty on both upper bits
  let half = v(vdd)[0]/2
  let ra1 = -1
  let fa1 = -1
  let ra2 = -1
  let rb1 = -1
  let fb1 = -1
  let rb2 = -1
  meas tran ra1 when v(ca1)=$&half rise=1 td=$&tw
  meas tran ra2 when v(ca1)=$&half rise=2 td=$&tw
  meas tran rb1 when v(cb1)=$&half rise=1 td=$&tw
  meas tran rb2 when v(cb1)=$&half rise=2 td=$&tw
  if ra1 > 0
    meas tran fa1 when v(ca1)=$&half fall=1 td=$&ra1
  end
  if rb1 > 0
    meas tran fb1 when v(cb1)=$&half fall=1 td=$&rb1
  end
  let converter_duty_a_pct = -1
  let converter_duty_b_pct = -1
  if ra1 > 0 & ra2 > ra1 & fa1 > ra1 & fa1 < ra2
    let converter_duty_a_pct = 100*(fa1 - ra1)/(ra2 - ra1)
  end
  if rb1 > 0 & rb2 > rb1 & fb1 > rb1 & fb1 < rb2
    let converter_duty_b_pct = 100*(fb1 - rb1)/(rb2 - rb1)
  end

  let missed_counts = missed
  let prescaler_delay_ps = 1e12*dsum/dcount
  let prescaler_delay_min_ps = 1e12*dmin
  let prescaler_delay_max_ps = 1e12*dmax
  let prescaler_delay_lsb = dsum/dcount/lsb
  let clock_period_ps = 1e12*per
  let clock_swing_mv = 1e3*(clkhigh - clklow)
  let clock_high_v = clkhigh
  let clock_low_v = clklow
  let tap_swing_mv = 1e3*(taphigh - taplow)
  let q_swing_mv = 1e3*(qhigh - qlow)
  let latch_tail_min_v = tailmin
  let latch_track_min_v = trackmin
  let latch_hold_min_v = holdmin
  let vbp_v = vbpavg
  let vbn_v = vbnavg
  let q_low_v = qlow
  let tap_current_ua = 1e6*itap
  let driver_current_ua = 1e6*idrv/2
  let prescaler_current_ua = 1e6*ips/2
  let converter_current_ua = 1e6*iconv/4
  let clock_path_current_ua = 1e6*(idrv + ips)
  if $caseno = 0
    print missed_counts prescaler_delay_ps prescaler_delay_min_ps prescaler_delay_max_ps prescaler_delay_lsb
    print clock_period_ps clock_swing_mv clock_high_v clock_low_v tap_swing_mv q_swing_mv
    print latch_tail_min_v latch_track_min_v latch_hold_min_v q_low_v vbp_v vbn_v
    print tap_current_ua driver_current_ua prescaler_current_ua converter_current_ua clock_path_current_ua
    print converter_duty_a_pct converter_duty_b_pct
    print idle_state_changes idle_window_ns idle_clock_swing_mv
  else
    let missed_counts_220ps = missed
    let prescaler_delay_220ps_ps = prescaler_delay_ps
    let clock_swing_220ps_mv = clock_swing_mv
    let converter_duty_220ps_a_pct = converter_duty_a_pct
    let converter_duty_220ps_b_pct = converter_duty_b_pct
    print missed_counts_220ps prescaler_delay_220ps_ps clock_swing_220ps_mv
    print converter_duty_220ps_a_pct converter_duty_220ps_b_pct
  end
  set caseno = 1
end
.endc
.end
