* recover measurement: clipped high, back at 410 us, then a 20 mV glitch whose fall ends the recovery
* bench: recover
* expect: recover_us = 31.75 +- 0.05
* expect: gm2_tail_ratio = 0.5 +- 0.001
* expect: vout_back = 0.5 +- 0.0001
.subckt fakegm vss
Vt2 t2 vss 2
Vs2p s2p vss pwl(0 1.9 300u 1.9 310u 1.95 340u 1.95 350u 1.9)
Vs2n s2n vss pwl(0 1.9 300u 1.9 310u 1.95 340u 1.95 350u 1.9)
.ends
.subckt fakeamp vss
Xgm vss fakegm
.ends
Xamp 0 fakeamp
Vdir pdir 0 1
Vback pback 0 400u
Voutn outn 0 1.25
Voutp outp outn pwl(0 0 150u 1.8 400u 1.8 410u 0.5 430u 0.5 431u 0.52 432u 0.5 500u 0.5)
