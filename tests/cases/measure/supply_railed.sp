* supply measurement: the amplifier latched at a rail, which must not pass as a small move
* bench: supply
* expect: refused
Vavdd avdd 0 pwl(0 0 100u 3.6 600u 3.6 2.6m 2.77 2.8m 2.77)
Voutn outn 0 0.2
Voutp outp 0 2.9
