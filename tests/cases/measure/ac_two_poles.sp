* ac measurement: gain 200 with two poles at 10 kHz, so the -3 dB point is at 6.436 kHz
* bench: ac
* expect: gain = 200 +- 0.02
* expect: bw_khz = 6.436 +- 0.07
Vmid mid 0 1.25
Vinp bp mid dc 0 ac 0.5
Vinn bn mid dc 0 ac 0.5 180
Ediff d 0 bp bn 100
R1 d d1 1k
C1 d1 0 15.915494n
Ebuf d2 0 d1 0 1
R2 d2 d3 1k
C2 d3 0 15.915494n
Eoutp outp mid d3 0 1
Eoutn outn mid d3 0 -1
