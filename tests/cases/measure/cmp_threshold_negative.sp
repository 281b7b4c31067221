* cmp_threshold measurement: an ideal comparator that flips at -0.6 mV going up and -1.0 mV going down, so the falling one is the worse
* bench: cmp_threshold
* expect: threshold_mv = 1.0 +- 0.06
* expect: rising_mv = -0.6 +- 0.06
* expect: falling_mv = -1.0 +- 0.06
* expect: offset_mv = -0.8 +- 0.06
* expect: hysteresis_mv = 0.4 +- 0.12
* expect: kick_mv = 0 +- 0.001
.param dvdd=1.8
.csparam half_dvdd={dvdd/2}

Vclk clk 0 pulse({dvdd} 0 60u 5n 5n 50u 100u)

* the bench's stepped search
Bdelta delta 0 v = floor((time - 60u) / 100u) < 10 ? 6m * pow(0.5, floor((time - 60u) / 100u))
+ : floor((time - 60u) / 100u) < 11 ? 0.6m : 0.1m
Bdirection direction 0 v = floor((time - 60u) / 100u) < 10 ? 0 : floor((time - 60u) / 100u) < 11 ? -1
+ : floor((time - 60u) / 100u) < 23 ? 1 : -1
Vwindow window 0 pulse(0 1 110u 10n 10n 1u 100u)
Bstep 0 level i = 1m * v(delta) * v(window) * (v(direction) + (1 - abs(v(direction)))
+ * (1 - 2 * (v(out) > {dvdd/2})))
Clevel level 0 1n
Rlevel level 0 1e15
Eoutp outp cm level 0 0.5
Eoutn outn cm level 0 -0.5
Vcm cm 0 1.25

* ideal comparator: its threshold follows the last decision, sampled as clk falls and held
Bdecide raw 0 v = (v(outp) - v(outn)) > (v(out) > 0.9 ? -1.0m : -0.6m) ? 1.8 : 0
Smaster raw master clk 0 track_high
Cmaster master 0 1p
Bhold held 0 v = v(master)
Sslave held out clk 0 track_low
Cslave out 0 1p
.model track_high sw vt=0.9 vh=0.05 ron=1 roff=1e15
.model track_low sw vt=0.9 vh=0.05 ron=1e15 roff=1
.options reltol=1e-5
