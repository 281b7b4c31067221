* supply measurement: output rises from -2 mV to +1 mV as avdd falls
* bench: supply
* expect: offset_uv = -20 +- 0.05
* expect: offset_move_uv = 30 +- 0.05
Vavdd avdd 0 pwl(0 0 100u 3.6 600u 3.6 2.6m 2.77 2.8m 2.77)
Voutn outn 0 1.25
Voutp outp outn pwl(0 -2m 600u -2m 2.6m 1m 2.8m 1m)
