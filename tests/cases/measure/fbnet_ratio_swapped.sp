* fbnet ratio: the taps swapped, so the ratio reads -100 and must be refused
* bench: fbnet_ratio
* expect: refused
Voutp outp 0 1.255
Voutn outn 0 1.245
Vmid mid 0 1.25
R2p outp fbn 200k
R2n outn fbp 200k
R1 fbp fbn {200k/49}
Rtp fbp mid 200k
Rtn fbn mid 200k
