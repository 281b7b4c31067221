* sirtrim start-up: supplies in any order, bias, output common mode and reset release
.include $ROOT/spice/sirtrim.spice

.param vdd=3.3 dvdd=1.8 bridge_offset_mv=0.6
.param vref_v=2.5 arm=5k
.param delta={bridge_offset_mv*1e-3/vref_v}
.param ramp_us=100 dvdd_delay_us=-100 vref_delay_us=-100

* supply timing in us; dvdd and vref rise in 10 us
.param t_avdd=120
.param t_dvdd={t_avdd+dvdd_delay_us}
.param t_vref={t_avdd+vref_delay_us}
.param t_valid={max(t_avdd+ramp_us*2.997/vdd, max(t_dvdd+10*1.6/dvdd, t_vref+10*2.49/vref_v))}
.csparam tstop={(t_valid+150)*1e-6} t_ref0={(t_vref+15)*1e-6} t_ref1={(t_avdd-5)*1e-6}

* supplies through their source impedance
Vavdd avdds 0 pwl(0 0 {t_avdd*1u} 0 {(t_avdd+ramp_us)*1u} {vdd})
Vdvdd dvdds 0 pwl(0 0 {t_dvdd*1u} 0 {(t_dvdd+10)*1u} {dvdd})
Vvref vrefs 0 pwl(0 0 {t_vref*1u} 0 {(t_vref+10)*1u} {vref_v})
Ravdd avdds avdd 10
Rdvdd dvdds dvdd 10
Rvref vrefs vref 10

* bridge: four 5k arms from vref, unbalanced by delta, with its own ammeter
Vbridge vref bridge 0
Rbtp bridge inp {arm*(1-delta)}
Rbbp inp 0 {arm*(1+delta)}
Rbtn bridge inn {arm*(1+delta)}
Rbbn inn 0 {arm*(1-delta)}

* microcontroller clock, 10 kHz, through its pin driver, running 40 us after dvdd
Vclk clks 0 pulse(0 {dvdd} {(t_dvdd+40)*1u} 5n 5n 50u 100u)
Rclk clks clk 200

* hold tied low by the microcontroller
Rhold hold 0 200

* load: 100k differential, 20 pF a side
Rload outp outn 100k
Cloadp outp 0 20p
Cloadn outn 0 20p

Xip avdd dvdd 0 vref inp inn outp outn clk hold done code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 sirtrim

* microcontroller inputs on done and code
Cdone done 0 5f
Ccode0 code0 0 5f
Ccode1 code1 0 5f
Ccode2 code2 0 5f
Ccode3 code3 0 5f
Ccode4 code4 0 5f
Ccode5 code5 0 5f
Ccode6 code6 0 5f
Ccode7 code7 0 5f
Ccode8 code8 0 5f
Ccode9 code9 0 5f

* KLU in place of the default Sparse solver, to shorten CI: worst startup 68.5837 us in the CI
* run "klu" as on Sparse in "klu-baseline", startup_order 67.5429 against 67.5321 us.
.options klu

.control
save avdd dvdd vref outp outn xip.rst_n xip.xcore.xpor.ok_a xip.xcore.xcfia.xbias.nr vavdd#branch vvref#branch vbridge#branch
tran 0.2u $&tstop 0 1u

* last supply valid
let t_a = -1
let t_d = -1
let t_v = -1
meas tran t_a when v(avdd)=2.997 rise=1
meas tran t_d when v(dvdd)=1.6 rise=1
meas tran t_v when v(vref)=2.49 rise=1
if t_a < 0 | t_d < 0 | t_v < 0
  echo "startup: a supply never became valid"
  quit 1
end
let t_last = t_a
if t_d > t_last
  let t_last = t_d
end
if t_v > t_last
  let t_last = t_v
end

* rst_n low on a valid dvdd, then released
meas tran rst_at_dvdd find v(xip.rst_n) at=t_d
if rst_at_dvdd > 0.3
  echo "startup: rst_n was high when dvdd became valid"
  quit 1
end
let t_rst = -1
let t_end = $&tstop
let t_last_point = t_end - 1u
let t_window = t_end - 10u
meas tran t_rst when v(xip.rst_n)=0.8 rise=last
meas tran rst_end find v(xip.rst_n) at=t_last_point
if t_rst < t_d | rst_end < 1.4
  echo "startup: rst_n never rose on a valid dvdd"
  quit 1
end

* bias current, as the voltage across the bias cell's resistor, and output
* common mode, each within 2% of its value at the end for good
let cm = (v(outp) + v(outn)) / 2
meas tran cm_final avg cm from=t_window to=t_end
meas tran nr_final avg v(xip.xcore.xcfia.xbias.nr) from=t_window to=t_end
let cm_err = abs(cm - cm_final) / cm_final
let nr_err = abs(v(xip.xcore.xcfia.xbias.nr) - nr_final) / nr_final
let t_cm = -1
let t_nr = -1
meas tran t_cm when cm_err=0.02 cross=last
meas tran t_nr when nr_err=0.02 cross=last
if t_cm < 0 | t_nr < 0
  echo "startup: common mode or bias current never reached 2% of final"
  quit 1
end
let t_settle = t_rst
if t_cm > t_settle
  let t_settle = t_cm
end
if t_nr > t_settle
  let t_settle = t_nr
end
let settle_us = (t_settle - t_last) * 1e6
let release_us = (t_rst - t_last) * 1e6
let cm_us = (t_cm - t_last) * 1e6
let bias_us = (t_nr - t_last) * 1e6

* the por's avdd detector, as it last fired
let t_fire = -1
meas tran t_fire when v(xip.xcore.xpor.ok_a)=1.4 rise=last
if t_fire < 0
  echo "startup: the por's avdd detector never fired"
  quit 1
end
print settle_us release_us cm_us bias_us

* with vref late it fires against a missing vref, so no trip is printed
if t_fire > t_v
  meas tran avdd_trip_v find v(avdd) at=t_fire
  print avdd_trip_v
end

* vref current into the IP at the end, and while avdd is still 0 together
* with the current that then flows back out of the avdd pin (vref ahead only)
meas tran ivref_fin avg i(vvref) from=t_window to=t_end
meas tran ibridge_fin avg i(vbridge) from=t_window to=t_end
let ivref_ua = -(ivref_fin + ibridge_fin) * 1e6
print ivref_ua
if t_ref1 > t_ref0
  meas tran ivref avg i(vvref) from=$&t_ref0 to=$&t_ref1
  meas tran ibridge avg i(vbridge) from=$&t_ref0 to=$&t_ref1
  meas tran iback avg i(vavdd) from=$&t_ref0 to=$&t_ref1
  let ivref_avdd0_ua = -(ivref + ibridge) * 1e6
  let backfeed_avdd0_ua = iback * 1e6
  print ivref_avdd0_ua backfeed_avdd0_ua
end
.endc
.end
