* calib_supply_step measurement: 2 mV at 2.96 V, -1 mV at 3.6 V, gain 99
* bench: calib_supply_step
* expect: residual_cal_uv = 20.202 +- 0.001
* expect: residual_uv = 10.101 +- 0.001
* expect: shift_uv = -30.303 +- 0.001
* expect: gain = 99 +- 0.001
Vavdd avdd 0 pwl(0 0 20u 0 120u 2.96 1.7m 2.96 1.75m 3.6)
Vdvdd dvdd 0 1.8
Vref vref 0 2.5
V9 code9 0 1.8
V8 code8 0 0
V7 code7 0 0
V6 code6 0 0
V5 code5 0 0
V4 code4 0 0
V3 code3 0 0
V2 code2 0 0
V1 code1 0 0
V0 code0 0 1.8
Voutn outn 0 1.25
Vdone done 0 pwl(0 0 1.2m 0 1.20001m 1.8)
Voutp outp outn pwl(0 2m 1.7m 2m 1.75m -1m 2.0m -1m 2.01m 0.494)
