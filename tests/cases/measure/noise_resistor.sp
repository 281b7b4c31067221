* noise measurement: a 10 kOhm resistor at 27 C ahead of a noiseless gain of 100
* bench: noise
* expect: vn_1k_nv = 12.875 +- 0.01
Vmid mid 0 1.25
Vin bp mid dc 0 ac 1
Rn bp inp 10k
Eoutp outp mid inp mid 100
Eoutn outn mid mid mid 1
