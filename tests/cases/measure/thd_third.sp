* thd measurement: 1.6 Vpp with a third harmonic at 1 %
* bench: thd
* expect: thd_db = -40 +- 0.05
* expect: vout_pp = 1.584 +- 0.002
Vavdd avdd 0 3.3
Bop outp 0 V = 1.25 + 0.4 * sin(2 * pi * 1k * time) + 0.004 * sin(6 * pi * 1k * time)
Bon outn 0 V = 1.25 - 0.4 * sin(2 * pi * 1k * time) - 0.004 * sin(6 * pi * 1k * time)
Rlp outp 0 100k
Rln outn 0 100k
