* calib measurement: outp and outn missing from the deck, which must not pass
* bench: calib
* expect: refused
Vinp inp 0 1.25
Vinn inn 0 1.25
Vref vref 0 2.5
Vavdd avdd 0 pwl(0 0 20u 0 120u 3.3)
Ravdd avdd 0 33k
Vdvdd dvdd 0 pwl(0 0 10u 1.8)
Rdvdd dvdd 0 180k
Vdone done 0 pwl(0 0 1.3m 0 1.30001m 1.8)
V9 code9 0 0
V8 code8 0 0
V7 code7 0 0
V6 code6 0 0
V5 code5 0 0
V4 code4 0 0
V3 code3 0 0
V2 code2 0 0
V1 code1 0 0
V0 code0 0 0
