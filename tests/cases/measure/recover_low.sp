* recover measurement: clipped low, a slow return; a pair dip before 200 us is power-up and not counted
* bench: recover
* expect: recover_us = 19.923 +- 0.05
* expect: gm2_tail_ratio = 0.6 +- 0.001
* expect: vout_back = -0.5 +- 0.0001
.subckt fakegm vss
Vt2 t2 vss 2
Vs2p s2p vss pwl(0 1.9 100u 1.9 110u 2.0 120u 1.9 400u 1.9 405u 1.95 410u 1.9)
Vs2n s2n vss pwl(0 1.9 400u 1.9 405u 1.93 410u 1.9)
.ends
.subckt fakeamp vss
Xgm vss fakegm
.ends
Xamp 0 fakeamp
Vdir pdir 0 -1
Vback pback 0 400u
Voutn outn 0 1.25
Voutp outp outn pwl(0 0 150u -1.8 400u -1.8 420u -0.5 500u -0.5)
