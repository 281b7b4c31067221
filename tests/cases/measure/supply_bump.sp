* supply measurement: output at 0 at both ends with a 4 mV bump halfway down the ramp
* bench: supply
* expect: offset_uv = 0 +- 0.05
* expect: offset_move_uv = 40 +- 0.05
Vavdd avdd 0 pwl(0 0 100u 3.6 600u 3.6 2.6m 2.77 2.8m 2.77)
Voutn outn 0 1.25
Voutp outp outn pwl(0 0 1.5m 0 1.6m 4m 1.7m 0 2.8m 0)
