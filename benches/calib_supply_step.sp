* sirtrim calibration at avdd 2.96 V, then avdd raised to 3.6 V, then a 5 mV bridge step
.include $ROOT/spice/sirtrim.spice

.param vdd=3.3 dvdd=1.8 bridge_offset_mv=0.6
.param avdd_cal=2.96 avdd_high=3.6
.param t_raise=1.6m
.param t_step=2.0m

* supplies: dvdd and vref first, avdd to 2.96 V in 100 us, to 3.6 V after done
* avdd ignores the corner's vdd on purpose: 2.96 V lies above the highest
* rising trip of the por, and 3.6 V is the top of the supply range.
Vdvdd dvdd 0 pwl(0 0 10u {dvdd})
Vvref vref 0 pwl(0 0 10u {vref_v})
Vavdd avdd 0 pwl(0 0 20u 0 120u {avdd_cal} {t_raise} {avdd_cal} {t_raise+100u} {avdd_high})

* hold tied low by the microcontroller
Rhold hold 0 200

.include $ROOT/benches/whole_ip.inc

.control
save avdd dvdd vref done outp outn code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
tran 0.2u 2.1m 0 1u
let t_done = 1
let vout_cal = 100
let vout_trim = 100
let vout_step = 100
meas tran t_done when v(done)=0.8 rise=1
let vout = v(outp) - v(outn)
meas tran vout_cal avg vout from=1.45m to=1.55m
meas tran vout_trim avg vout from=1.85m to=1.95m
meas tran vout_step avg vout from=2.05m to=2.1m

let code = 0
let k = 0
foreach bit code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
  let level = v($bit)[length(time)-1]
  let code = code + 2^k * (level gt 0.8)
  let k = k + 1
end
let gain = (vout_step - vout_trim) / 5e-3
let residual_cal_uv = abs(vout_cal) / gain * 1e6
let residual_uv = abs(vout_trim) / gain * 1e6
let shift_uv = (vout_trim - vout_cal) / gain * 1e6

if t_done gt 1.4e-3
  echo "calib_supply_step: done rose at $&t_done, after the window at 2.96 V opens"
  quit 1
end
if abs(vout_cal) > 10 | abs(vout_trim) > 10 | abs(vout_step) > 10
  echo "calib_supply_step: output not measured"
  quit 1
end
print code
print residual_cal_uv residual_uv shift_uv gain
.endc
.end
