* fbnet ratio: fbn missing from the circuit, which must be refused
* bench: fbnet_ratio
* expect: refused
Voutp outp 0 1.255
Voutn outn 0 1.245
Vmid mid 0 1.25
R2p outp fbp 200k
Rtp fbp mid 200k
