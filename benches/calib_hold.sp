* sirtrim calibration started by hold once a slow vref has settled, then a 5 mV bridge step
.include $ROOT/spice/sirtrim.spice

.param vdd=3.3 dvdd=1.8 bridge_offset_mv=0.6
.param vref_ramp_ms=1
.param t_vref=150u
.param t_release={t_vref + vref_ramp_ms*1m + 100u}
.param t_step={t_release + 1.5m}

* supplies: dvdd, then avdd from 0 in 100 us, then vref over vref_ramp_ms
Vdvdd dvdd 0 pwl(0 0 10u {dvdd})
Vavdd avdd 0 pwl(0 0 20u 0 120u {vdd})
Vvref vref 0 pwl(0 0 {t_vref} 0 {t_vref + vref_ramp_ms*1m} {vref_v})

* hold driven high by the microcontroller until vref has settled
Vhold holds 0 pwl(0 0 10u {dvdd} {t_release} {dvdd} {t_release+5n} 0)
Rhold holds hold 200

.include $ROOT/benches/whole_ip.inc

* KLU in place of the default Sparse solver, to shorten CI: worst hold_residual 11.71547 uV
* in the CI run "klu" against 11.71549 uV on Sparse in the run before it ("klu-baseline").
.options klu

.tran 0.2u {t_step+100u} 0 1u

.control
save avdd dvdd vref hold done outp outn sp xip.rst_n code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
run
let t_hold = -1
let t_done = 1
let t_stepped = -1

* por release, printed only: a late rst_n just starts the search later
meas tran t_rst when v(xip.rst_n)=0.8 rise=1
meas tran t_hold when v(hold)=0.8 fall=1
meas tran t_done when v(done)=0.8 rise=1
meas tran t_stepped when v(sp)=2.5m rise=1
if t_hold < 0 | t_stepped < 0 | t_done > t_stepped
  echo "calib_hold: hold never fell, the step never came or done never rose before it"
  quit 1
end

* windows from the measured step, since the timing follows vref_ramp_ms
let trim_from = t_stepped - 150u
let trim_to = t_stepped - 50u
let step_from = t_stepped + 50u
let step_to = time[length(time)-1]
let vout = v(outp) - v(outn)
meas tran vout_trim avg vout from=$&trim_from to=$&trim_to
meas tran vout_step avg vout from=$&step_from to=$&step_to

let code = 0
let k = 0
foreach bit code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
  let level = v($bit)[length(time)-1]
  let code = code + 2^k * (level gt 0.8)
  let k = k + 1
end
let hold_to_done_ms = (t_done - t_hold) * 1e3
let gain = (vout_step - vout_trim) / 5e-3
let residual_uv = abs(vout_trim) / gain * 1e6

if t_done lt t_hold
  echo "calib_hold: done rose at $&t_done, while hold was still high"
  quit 1
end
if t_done gt trim_from - 50u
  echo "calib_hold: done rose at $&t_done, too close to the trimmed window"
  quit 1
end
print code
print hold_to_done_ms residual_uv gain
.endc
.end
