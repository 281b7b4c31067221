* sirtrim calibration at power-up, then a 5 mV bridge step
.include $ROOT/spice/sirtrim.spice

.param vdd=3.3 dvdd=1.8 bridge_offset_mv=0.6
.param t_step=1.75m

* ngspice's default reltol, which the recorded run of make calib-reltol tightens to 1e-4
.param solver_reltol=1e-3
.options reltol={solver_reltol}

* supplies: dvdd and vref first, avdd from 0 to the corner value in 100 us
Vdvdd dvdd 0 pwl(0 0 10u {dvdd})
Vvref vref 0 pwl(0 0 10u {vref_v})
Vavdd avdd 0 pwl(0 0 20u 0 120u {vdd})

* hold tied low by the microcontroller
Rhold hold 0 200

.include $ROOT/benches/whole_ip.inc

* KLU gave the same code, residual and gain as the default Sparse solver at tt,
* +0.6 mV (code 523, 13.169 uV, 99.9487) in 0.73 of the CPU time (this deck run by hand with
* ngspice's rusage, the run "solver-profile": 156 against 215 s user time), and in the CI run "klu" a worst
* residual of 22.9535 against 22.95343 uV on Sparse ("klu-baseline"). A 4 us maximum step
* kept them at tt but at ss +-20 mV made ngspice reject steps just after clock edges that
* Icarus had already run to, which it cannot take back (time reversal), so the step stays 1 us.
.options klu

.control
save avdd dvdd vref done outp outn inp inn code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 vavdd#branch vdvdd#branch
tran 0.2u 1.85m 0 1u
let t_avdd = -1
let t_done = 1
let vout_trim = 100
let vout_step = 100
meas tran t_avdd when v(avdd)=2.997 rise=1
meas tran t_done when v(done)=0.8 rise=1
let vout = v(outp) - v(outn)
meas tran vout_trim avg vout from=1.6m to=1.7m
meas tran vout_step avg vout from=1.8m to=1.85m
meas tran i_avdd avg i(vavdd) from=1.6m to=1.7m
meas tran i_dvdd avg i(vdvdd) from=1.6m to=1.7m
let code = 0
let k = 0
foreach bit code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
  let level = v($bit)[length(time)-1]
  let code = code + 2^k * (level gt 0.8)
  let k = k + 1
end
let cal_time_ms = (t_done - t_avdd) * 1e3
let gain = (vout_step - vout_trim) / 5e-3
let residual_uv = abs(vout_trim) / gain * 1e6
let correction = 2.5 * (2 * code - 1023 + 1) / 1024 / 100
let offset_before_uv = (vout_trim / gain + correction) * 1e6
let idd_ua = -(i_avdd + i_dvdd) * 1e6
if t_avdd < 0 | t_done gt 1.55e-3
  echo "calib: avdd never valid, or done rose at $&t_done, after the trimmed window opens"
  quit 1
end
if abs(vout_trim) > 10 | abs(vout_step) > 10
  echo "calib: output not measured"
  quit 1
end
print code
print cal_time_ms residual_uv gain idd_ua offset_before_uv

* output and trial code against time, for the datasheet
let trial = 0 * time
let k = 0
foreach bit code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
  let trial = trial + 2^k * (v($bit) gt 0.8)
  let k = k + 1
end
wrdata calib_wave.txt vout trial
.endc
.end
