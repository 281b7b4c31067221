* fbnet ratio: R1 = 200k/74 with the same R2 and R, so 1 + 2*74 + 1 = 150
* bench: fbnet_ratio
* expect: ratio = 150 +- 0.001
Voutp outp 0 1.255
Voutn outn 0 1.245
Vmid mid 0 1.25
R2p outp fbp 200k
R2n outn fbn 200k
R1 fbp fbn {200k/74}
Rtp fbp mid 200k
Rtn fbn mid 200k
