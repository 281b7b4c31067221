* supply measurement: outn missing from the deck, so there is nothing to measure
* bench: supply
* expect: refused
Vavdd avdd 0 pwl(0 0 100u 3.6 600u 3.6 2.6m 2.77 2.8m 2.77)
Voutp outp 0 1.25
