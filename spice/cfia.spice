* current-feedback instrumentation amplifier, gain 100
.subckt cfia avdd vss vref inp inn outp outn fbp fbn i_cmp

* bias distribution
Xbias avdd vss i_gm i_fc i_out i_cm i_cmp bias

* input and feedback transconductors
Xgm avdd vss inp inn fbp fbn sump sumn i_gm gm_core

* folded-cascode summing stage
Xfc avdd vss sump sumn xp xn cmc i_fc fcsum

* miller output stage
Xout avdd vss xp xn outp outn i_out cmo outstage

* common-mode feedback
Xcm avdd vss outp outn vref cmc i_cm cmo cmfb

* gain network, R2 R1 R2
Xfb outp outn fbp fbn vss fbnet

.ends cfia
