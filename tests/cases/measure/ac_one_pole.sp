* ac measurement: gain 100 with one pole at 40 kHz
* bench: ac
* expect: gain = 100 +- 0.01
* expect: bw_khz = 40 +- 0.4
Vmid mid 0 1.25
Vinp bp mid dc 0 ac 0.5
Vinn bn mid dc 0 ac 0.5 180
Ediff d 0 bp bn 50
Rpole d dp 1k
Cpole dp 0 3.9788736n
Eoutp outp mid dp 0 1
Eoutn outn mid dp 0 -1
