* recover measurement: the output stays clipped after the return code, which must not pass
* bench: recover
* expect: refused
.subckt fakegm vss
Vt2 t2 vss 2
Vs2p s2p vss 1.9
Vs2n s2n vss 1.9
.ends
.subckt fakeamp vss
Xgm vss fakegm
.ends
Xamp 0 fakeamp
Vdir pdir 0 1
Vback pback 0 400u
Voutn outn 0 1.25
Voutp outp outn pwl(0 0 150u 1.8 500u 1.8)
