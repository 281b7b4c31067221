* fbnet ratio: ideal resistors, R2 = R = 200k and R1 = 200k/49, so 1 + 2*49 + 1 = 100
* bench: fbnet_ratio
* expect: ratio = 100 +- 0.001
Voutp outp 0 1.255
Voutn outn 0 1.245
Vmid mid 0 1.25
R2p outp fbp 200k
R2n outn fbn 200k
R1 fbp fbn {200k/49}
Rtp fbp mid 200k
Rtn fbn mid 200k
