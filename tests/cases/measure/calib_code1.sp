* calib measurement: code 1, 2 mV below zero at the output, gain 100.5
* bench: calib
* expect: code = 1 +- 0
* expect: gain = 100.5 +- 0.001
* expect: residual_uv = 19.9005 +- 0.001
* expect: offset_before_uv = -24922.24 +- 0.05
Vinp inp 0 1.25
Vinn inn 0 1.25
Vref vref 0 2.5
Vavdd avdd 0 pwl(0 0 20u 0 120u 3.3)
Ravdd avdd 0 33k
Vdvdd dvdd 0 pwl(0 0 10u 1.8)
Rdvdd dvdd 0 180k
Vdone done 0 pwl(0 0 1.3m 0 1.30001m 1.8)
Voutn outn 0 1.25
Voutp outp outn pwl(0 -2m 1.75m -2m 1.76m 0.5005 1.85m 0.5005)
V9 code9 0 0
V8 code8 0 0
V7 code7 0 0
V6 code6 0 0
V5 code5 0 0
V4 code4 0 0
V3 code3 0 0
V2 code2 0 0
V1 code1 0 0
V0 code0 0 1.8
