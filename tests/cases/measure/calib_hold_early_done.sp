* calib_hold measurement: done rises while hold is still high, which must not pass
* bench: calib_hold
* expect: refused
.subckt fakeip vss
Vrst rst_n vss pwl(0 0 200u 0 200.01u 1.8)
.ends
Xip 0 fakeip
Vavdd avdd 0 3.3
Vdvdd dvdd 0 1.8
Vref vref 0 2.5
Vsp sp 0 pwl(0 0 2.85m 0 2.85001m 5m)
V9 code9 0 1.8
V8 code8 0 1.8
V7 code7 0 1.8
V6 code6 0 1.8
V5 code5 0 1.8
V4 code4 0 1.8
V3 code3 0 1.8
V2 code2 0 1.8
V1 code1 0 1.8
V0 code0 0 1.8
Voutn outn 0 1.25
Voutp outp outn pwl(0 -1.5m 2.85m -1.5m 2.86m 0.4995 2.95m 0.4995)
.tran 0.2u 2.95m 0 1u
Vhold hold 0 pwl(0 1.8 1.35m 1.8 1.350005m 0)
Vdone done 0 pwl(0 0 1.0m 0 1.00001m 1.8)
