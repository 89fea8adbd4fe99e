bodring MCML-to-CMOS converter

* q1 rate under the 220 ps margin clock
.param period = 880p
.param edge = 60p

* supplies
Vdd vdd 0 {vdd}
Vconv vdd vdd_conv 0

* bias
Ibias vdd ibias 50u
Xbias ibias vbn vbp vbp vdd 0 replica_bias

* MCML square wave through 50 ohm
Vsrcp srcp 0 PULSE({vdd-0.4} {vdd} 100p {edge} {edge} {period/2-edge} {period})
Vsrcn srcn 0 PULSE({vdd} {vdd-0.4} 100p {edge} {edge} {period/2-edge} {period})
Rsrcp srcp inp 50
Rsrcn srcn inn 50
Xwinp inp 0 cparasitic c=10f
Xwinn inn 0 cparasitic c=10f

* converter with one gate of load
Xconv inp inn out vbn vdd_conv 0 mcml2cmos
Xwout out 0 cparasitic c=5f
XMnl gate out 0 0 sg13_lv_nmos w=0.74u l=0.13u
XMpl gate out vdd vdd sg13_lv_pmos w=1.12u l=0.13u

.option method=gear reltol=1e-4
.tran 1p {12*period}

.control
save v(vdd) v(inp) v(inn) v(out) i(vconv)
run
echo "mcml2cmos bench: transient done"

* duty and delay over one period after eight
let mid = v(vdd)[0]/2
let tr1 = -1
let tf1 = -1
let tr2 = -1
let ti = -1
let tif = -1
meas tran tr1 when v(out)=$&mid rise=8
meas tran tr2 when v(out)=$&mid rise=9
meas tran tf1 when v(out)=$&mid fall=1 td=$&tr1
meas tran ti when v(inp)=v(inn) rise=8
meas tran tif when v(inp)=v(inn) fall=8
let duty_cycle_pct = -1
let delay_rise_ps = -1
let delay_fall_ps = -1
let converter_current_ua = -1
if tr1 > 0 & tr2 > tr1 & tf1 > tr1 & tf1 < tr2 & ti > 0 & tif > 0
  meas tran iavg avg i(vconv) from=$&tr1 to=$&tr2
  let duty_cycle_pct = 100*(tf1 - tr1)/(tr2 - tr1)
  let delay_rise_ps = 1e12*(tr1 - ti)
  let delay_fall_ps = 1e12*(tf1 - tif)
  let converter_current_ua = 1e6*iavg
end
print duty_cycle_pct delay_rise_ps delay_fall_ps converter_current_ua
.endc
.end
