* calib measurement: code 666, 1 mV left at the output, gain 99.5, 110 uA drawn
* bench: calib
* expect: code = 666 +- 0
* expect: cal_time_ms = 1.189186 +- 0.0005
* expect: gain = 99.5 +- 0.001
* expect: residual_uv = 10.0503 +- 0.001
* expect: offset_before_uv = 7578.41 +- 0.05
* expect: idd_ua = 110 +- 0.01
Vinp inp 0 1.25
Vinn inn 0 1.25
Vref vref 0 2.5
Vavdd avdd 0 pwl(0 0 20u 0 120u 3.3)
Ravdd avdd 0 33k
Vdvdd dvdd 0 pwl(0 0 10u 1.8)
Rdvdd dvdd 0 180k
Vdone done 0 pwl(0 0 1.3m 0 1.30001m 1.8)
Voutn outn 0 1.25
Voutp outp outn pwl(0 1m 1.75m 1m 1.76m 0.4985 1.85m 0.4985)
V9 code9 0 1.8
V8 code8 0 0
V7 code7 0 1.8
V6 code6 0 0
V5 code5 0 0
V4 code4 0 1.8
V3 code3 0 1.8
V2 code2 0 0
V1 code1 0 1.8
V0 code0 0 0
