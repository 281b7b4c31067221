* thd measurement: second harmonic at 0.1 % and fifth at 0.2 %, so 0.2236 %
* bench: thd
* expect: thd_db = -53.01 +- 0.05
Vavdd avdd 0 3.3
Bop outp 0 V = 1.25 + 0.4 * sin(2 * pi * 1k * time) + 0.0004 * sin(4 * pi * 1k * time) + 0.0008 * sin(10 * pi * 1k * time)
Bon outn 0 V = 1.25 - 0.4 * sin(2 * pi * 1k * time) - 0.0004 * sin(4 * pi * 1k * time) - 0.0008 * sin(10 * pi * 1k * time)
Rlp outp 0 100k
Rln outn 0 100k
