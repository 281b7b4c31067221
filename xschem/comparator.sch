v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator: preamp, clocked latch and SR latch on dvdd} 0 -820 0 0 0.5 0.5 {}
C {iopin.sym} 0 -640 0 1 {name=p1 lab=avdd}
C {iopin.sym} 640 660 0 1 {name=p2 lab=dvdd}
C {iopin.sym} 20 -400 0 1 {name=p3 lab=vss}
C {iopin.sym} 580 -340 0 1 {name=p4 lab=inp}
C {iopin.sym} 1020 -340 0 0 {name=p5 lab=inn}
C {iopin.sym} 700 100 0 1 {name=p6 lab=clk}
C {iopin.sym} 20 -510 0 1 {name=p7 lab=en}
C {iopin.sym} 300 -420 0 1 {name=p8 lab=bias}
C {iopin.sym} 1100 1110 0 0 {name=p9 lab=out}
N 0 -640 140 -640 {lab=avdd}
N 140 -640 420 -640 {lab=avdd}
N 420 -640 800 -640 {lab=avdd}
T {enable} 40 -720 0 0 0.3 0.3 {}
T {small inverter,
static only} 30 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 120 -560 0 0 {name=MPE
W=1
L=0.5
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 -460 0 0 {name=MNE
W=1
L=0.5
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 140 -640 140 -590 {lab=avdd}
N 140 -560 160 -560 {lab=avdd}
C {lab_pin.sym} 160 -560 0 1 {name=l1 sig_type=std_logic lab=avdd}
N 20 -510 100 -510 {lab=en}
N 100 -560 100 -510 {lab=en}
N 100 -510 100 -460 {lab=en}
N 140 -530 140 -510 {lab=enb}
N 140 -510 140 -490 {lab=enb}
N 140 -510 340 -510 {lab=enb}
C {lab_wire.sym} 260 -510 0 0 {name=l2 sig_type=std_logic lab=enb}
N 340 -510 340 -580 {lab=enb}
N 340 -580 380 -580 {lab=enb}
N 140 -460 160 -460 {lab=vss}
C {lab_pin.sym} 160 -460 0 1 {name=l3 sig_type=std_logic lab=vss}
N 140 -430 140 -400 {lab=vss}
N 20 -400 140 -400 {lab=vss}
T {bias mirror} 320 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -580 0 0 {name=MSB
W=2
L=0.5
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
T {opens the diode so the bias
sink draws nothing when
disabled} 530 -630 0 0 0.2 0.2 {}
N 420 -640 420 -610 {lab=avdd}
N 420 -580 440 -580 {lab=avdd}
C {lab_pin.sym} 440 -580 0 1 {name=l4 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 -480 0 1 {name=MB0
W=10
L=2
nf=1
mult=1
ad=2.9
pd=20.58
as=2.9
ps=20.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
T {diode for the 2 uA input, low
overdrive for headroom at 2.8 V} 300 -400 0 0 0.2 0.2 {}
N 420 -550 420 -510 {lab=sb}
C {lab_wire.sym} 420 -530 0 0 {name=l5 sig_type=std_logic lab=sb}
N 420 -480 400 -480 {lab=avdd}
C {lab_pin.sym} 400 -480 0 0 {name=l6 sig_type=std_logic lab=avdd}
N 420 -450 420 -420 {lab=bias}
N 300 -420 420 -420 {lab=bias}
N 420 -420 480 -420 {lab=bias}
N 480 -420 480 -480 {lab=bias}
N 460 -480 480 -480 {lab=bias}
N 480 -480 760 -480 {lab=bias}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 -580 0 0 {name=MST
W=8
L=0.5
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
T {tail switch, four times
the diode switch} 920 -600 0 0 0.2 0.2 {}
N 800 -640 800 -610 {lab=avdd}
C {lab_pin.sym} 760 -580 0 0 {name=l7 sig_type=std_logic lab=enb}
N 800 -580 820 -580 {lab=avdd}
C {lab_pin.sym} 820 -580 0 1 {name=l8 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 -480 0 0 {name=MT[4:1]
W=10
L=2
nf=1
mult=1
ad=2.9
pd=20.58
as=2.9
ps=20.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
T {tail, four units of 2 uA} 920 -490 0 0 0.2 0.2 {}
N 800 -550 800 -510 {lab=st}
C {lab_wire.sym} 800 -530 0 0 {name=l9 sig_type=std_logic lab=st}
N 800 -480 820 -480 {lab=avdd}
C {lab_pin.sym} 820 -480 0 1 {name=l10 sig_type=std_logic lab=avdd}
T {preamp} 300 -330 0 0 0.3 0.3 {}
N 800 -450 800 -400 {lab=tail}
N 700 -400 800 -400 {lab=tail}
N 800 -400 900 -400 {lab=tail}
N 700 -400 700 -370 {lab=tail}
N 900 -400 900 -370 {lab=tail}
C {lab_wire.sym} 860 -400 0 0 {name=l11 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 680 -340 0 0 {name=MIP[4:1]
W=50
L=2
nf=1
mult=1
ad=14.5
pd=100.58
as=14.5
ps=100.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 920 -340 0 1 {name=MIN[4:1]
W=50
L=2
nf=1
mult=1
ad=14.5
pd=100.58
as=14.5
ps=100.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
T {four units, 400 um2 a side keeps
3 sigma offset near 2.5 mV} 300 -290 0 0 0.2 0.2 {}
N 700 -340 720 -340 {lab=avdd}
C {lab_pin.sym} 720 -340 0 1 {name=l12 sig_type=std_logic lab=avdd}
N 900 -340 880 -340 {lab=avdd}
C {lab_pin.sym} 880 -340 0 0 {name=l13 sig_type=std_logic lab=avdd}
N 580 -340 660 -340 {lab=inp}
N 940 -340 1020 -340 {lab=inn}
N 700 -310 700 -270 {lab=pa}
N 560 -270 700 -270 {lab=pa}
C {lab_wire.sym} 670 -270 0 0 {name=l14 sig_type=std_logic lab=pa}
N 900 -310 900 -270 {lab=pb}
N 900 -270 1040 -270 {lab=pb}
C {lab_wire.sym} 960 -270 0 0 {name=l15 sig_type=std_logic lab=pb}
C {sky130_fd_pr/res_high_po_0p69.sym} 700 -200 2 0 {name=RA[5:0]
L=106
model=res_high_po_0p69
spiceprefix=X
mult=1
}
C {lab_pin.sym} 720 -200 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 900 -200 2 1 {name=RB[5:0]
L=106
model=res_high_po_0p69
spiceprefix=X
mult=1
}
C {lab_pin.sym} 880 -200 0 0 {name=l17 sig_type=std_logic lab=vss}
N 700 -140 800 -140 {lab=vss}
N 800 -140 900 -140 {lab=vss}
C {lab_pin.sym} 800 -140 0 1 {name=l18 sig_type=std_logic lab=vss}
T {300 k loads, six 106 um bars each,
gain about 25 and
output common mode 1.2 V} 700 -125 0 0 0.2 0.2 {}
N 560 -270 560 -200 {lab=pa}
N 560 -200 560 220 {lab=pa}
N 560 220 660 220 {lab=pa}
N 1040 -270 1040 -200 {lab=pb}
N 1040 -200 1040 220 {lab=pb}
N 940 220 1040 220 {lab=pb}
T {latch, evaluates while clk is low} 920 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 0 0 0 {name=MLE
W=4
L=0.5
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
T {keeps the latch off
while disabled} 920 -10 0 0 0.2 0.2 {}
N 800 -70 800 -30 {lab=avdd}
C {lab_pin.sym} 800 -70 0 1 {name=l21 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 760 0 0 0 {name=l22 sig_type=std_logic lab=enb}
N 800 0 820 0 {lab=avdd}
C {lab_pin.sym} 820 0 0 1 {name=l23 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 100 0 0 {name=MLC
W=4
L=0.5
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
T {clocked tail} 920 90 0 0 0.2 0.2 {}
N 800 30 800 70 {lab=le}
C {lab_wire.sym} 800 50 0 0 {name=l24 sig_type=std_logic lab=le}
N 700 100 760 100 {lab=clk}
N 800 100 820 100 {lab=avdd}
C {lab_pin.sym} 820 100 0 1 {name=l25 sig_type=std_logic lab=avdd}
N 800 130 800 160 {lab=lt}
N 700 160 800 160 {lab=lt}
N 800 160 900 160 {lab=lt}
N 700 160 700 190 {lab=lt}
N 900 160 900 190 {lab=lt}
C {lab_wire.sym} 860 160 0 0 {name=l26 sig_type=std_logic lab=lt}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 680 220 0 0 {name=ML1
W=8
L=1
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 920 220 0 1 {name=ML2
W=8
L=1
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
T {latch input, offset divided
by the preamp gain} 1100 190 0 0 0.2 0.2 {}
N 700 220 720 220 {lab=avdd}
C {lab_pin.sym} 720 220 0 1 {name=l27 sig_type=std_logic lab=avdd}
N 900 220 880 220 {lab=avdd}
C {lab_pin.sym} 880 220 0 0 {name=l28 sig_type=std_logic lab=avdd}
N 700 250 700 270 {lab=lp}
N 700 270 700 290 {lab=lp}
N 540 270 700 270 {lab=lp}
C {lab_wire.sym} 660 270 0 0 {name=l29 sig_type=std_logic lab=lp}
N 900 250 900 270 {lab=lq}
N 900 270 900 290 {lab=lq}
N 900 270 1060 270 {lab=lq}
C {lab_wire.sym} 960 270 0 0 {name=l30 sig_type=std_logic lab=lq}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 320 0 1 {name=ML3
W=2
L=0.5
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 880 320 0 0 {name=ML4
W=2
L=0.5
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 450 0 1 {name=ML5
W=1
L=0.5
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 450 0 0 {name=ML6
W=1
L=0.5
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
T {regeneration} 1160 320 0 0 0.2 0.2 {}
N 700 320 680 320 {lab=avdd}
C {lab_pin.sym} 680 320 0 0 {name=l31 sig_type=std_logic lab=avdd}
N 900 320 920 320 {lab=avdd}
C {lab_pin.sym} 920 320 0 1 {name=l32 sig_type=std_logic lab=avdd}
N 700 450 680 450 {lab=vss}
C {lab_pin.sym} 680 450 0 0 {name=l33 sig_type=std_logic lab=vss}
N 900 450 920 450 {lab=vss}
C {lab_pin.sym} 920 450 0 1 {name=l34 sig_type=std_logic lab=vss}
N 700 350 700 360 {lab=xp}
N 700 360 700 380 {lab=xp}
N 700 380 700 420 {lab=xp}
N 900 350 900 380 {lab=xn}
N 900 380 900 400 {lab=xn}
N 900 400 900 420 {lab=xn}
N 740 320 740 400 {lab=xn}
N 740 400 740 450 {lab=xn}
N 860 320 860 360 {lab=xp}
N 860 360 860 450 {lab=xp}
N 700 360 860 360 {lab=xp}
N 740 400 900 400 {lab=xn}
N 700 480 700 500 {lab=vss}
N 900 480 900 500 {lab=vss}
N 700 500 800 500 {lab=vss}
N 800 500 900 500 {lab=vss}
C {lab_pin.sym} 800 500 0 1 {name=l35 sig_type=std_logic lab=vss}
N 540 380 700 380 {lab=xp}
N 260 380 540 380 {lab=xp}
C {lab_wire.sym} 640 380 0 0 {name=l36 sig_type=std_logic lab=xp}
N 900 380 1060 380 {lab=xn}
N 1060 380 1340 380 {lab=xn}
C {lab_wire.sym} 980 380 0 0 {name=l37 sig_type=std_logic lab=xn}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 300 0 0 {name=MR3
W=1
L=0.5
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 300 0 1 {name=MR4
W=1
L=0.5
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
T {clears the internal node,
no memory between decisions} 1160 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 300 0 0 {name=l38 sig_type=std_logic lab=clk}
N 540 300 560 300 {lab=vss}
C {lab_pin.sym} 560 300 0 1 {name=l39 sig_type=std_logic lab=vss}
N 540 330 540 340 {lab=vss}
C {lab_pin.sym} 540 340 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 300 0 1 {name=l41 sig_type=std_logic lab=clk}
N 1060 300 1040 300 {lab=vss}
C {lab_pin.sym} 1040 300 0 0 {name=l42 sig_type=std_logic lab=vss}
N 1060 330 1060 340 {lab=vss}
C {lab_pin.sym} 1060 340 0 0 {name=l43 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 410 0 0 {name=MR1
W=1
L=0.5
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 410 0 1 {name=MR2
W=1
L=0.5
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
T {reset to 0 while
clk is high} 1360 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 410 0 0 {name=l44 sig_type=std_logic lab=clk}
N 540 410 560 410 {lab=vss}
C {lab_pin.sym} 560 410 0 1 {name=l45 sig_type=std_logic lab=vss}
N 540 440 540 450 {lab=vss}
C {lab_pin.sym} 540 450 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 410 0 1 {name=l47 sig_type=std_logic lab=clk}
N 1060 410 1040 410 {lab=vss}
C {lab_pin.sym} 1040 410 0 0 {name=l48 sig_type=std_logic lab=vss}
N 1060 440 1060 450 {lab=vss}
C {lab_pin.sym} 1060 450 0 0 {name=l49 sig_type=std_logic lab=vss}
N 260 380 260 480 {lab=xp}
N 260 480 260 810 {lab=xp}
N 260 810 280 810 {lab=xp}
N 1340 380 1340 480 {lab=xn}
N 1340 480 1340 810 {lab=xn}
N 1320 810 1340 810 {lab=xn}
T {latch buffers} 380 630 0 0 0.3 0.3 {}
T {minimum load on the latch,
and isolates it from the
SR state, which otherwise
gives memory} 110 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 760 0 0 {name=MI1P
W=0.84
L=0.5
nf=1
mult=1
ad=0.24
pd=2.26
as=0.24
ps=2.26
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 860 0 0 {name=MI1N
W=0.42
L=0.5
nf=1
mult=1
ad=0.12
pd=1.42
as=0.12
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 460 760 0 0 {name=MI3P
W=1
L=0.5
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 460 860 0 0 {name=MI3N
W=0.5
L=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
T {second stage
restores polarity} 340 940 0 0 0.2 0.2 {}
N 280 760 280 810 {lab=xp}
N 280 810 280 860 {lab=xp}
N 440 760 440 810 {lab=xpb}
N 440 810 440 860 {lab=xpb}
N 320 790 320 810 {lab=xpb}
N 320 810 320 830 {lab=xpb}
N 320 810 440 810 {lab=xpb}
C {lab_wire.sym} 400 810 0 0 {name=l52 sig_type=std_logic lab=xpb}
N 480 790 480 810 {lab=set}
N 480 810 480 830 {lab=set}
N 480 810 520 810 {lab=set}
C {lab_wire.sym} 510 810 0 0 {name=l53 sig_type=std_logic lab=set}
N 320 700 320 730 {lab=avdd}
N 480 700 480 730 {lab=avdd}
N 320 700 480 700 {lab=avdd}
C {lab_pin.sym} 320 700 0 0 {name=l54 sig_type=std_logic lab=avdd}
N 320 890 320 920 {lab=vss}
N 480 890 480 920 {lab=vss}
N 320 920 480 920 {lab=vss}
C {lab_pin.sym} 320 920 0 0 {name=l55 sig_type=std_logic lab=vss}
N 320 760 340 760 {lab=avdd}
C {lab_pin.sym} 340 760 0 1 {name=l56 sig_type=std_logic lab=avdd}
N 480 760 500 760 {lab=avdd}
C {lab_pin.sym} 500 760 0 1 {name=l57 sig_type=std_logic lab=avdd}
N 320 860 340 860 {lab=vss}
C {lab_pin.sym} 340 860 0 1 {name=l58 sig_type=std_logic lab=vss}
N 480 860 500 860 {lab=vss}
C {lab_pin.sym} 500 860 0 1 {name=l59 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 760 0 1 {name=MI2P
W=0.84
L=0.5
nf=1
mult=1
ad=0.24
pd=2.26
as=0.24
ps=2.26
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 860 0 1 {name=MI2N
W=0.42
L=0.5
nf=1
mult=1
ad=0.12
pd=1.42
as=0.12
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1140 760 0 1 {name=MI4P
W=1
L=0.5
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1140 860 0 1 {name=MI4N
W=0.5
L=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1320 760 1320 810 {lab=xn}
N 1320 810 1320 860 {lab=xn}
N 1160 760 1160 810 {lab=xnb}
N 1160 810 1160 860 {lab=xnb}
N 1280 790 1280 810 {lab=xnb}
N 1280 810 1280 830 {lab=xnb}
N 1160 810 1280 810 {lab=xnb}
C {lab_wire.sym} 1240 810 0 0 {name=l60 sig_type=std_logic lab=xnb}
N 1120 790 1120 810 {lab=rst}
N 1120 810 1120 830 {lab=rst}
N 1080 810 1120 810 {lab=rst}
C {lab_wire.sym} 1110 810 0 0 {name=l61 sig_type=std_logic lab=rst}
N 1120 700 1120 730 {lab=avdd}
N 1280 700 1280 730 {lab=avdd}
N 1120 700 1280 700 {lab=avdd}
C {lab_pin.sym} 1280 700 0 1 {name=l62 sig_type=std_logic lab=avdd}
N 1120 890 1120 920 {lab=vss}
N 1280 890 1280 920 {lab=vss}
N 1120 920 1280 920 {lab=vss}
C {lab_pin.sym} 1280 920 0 1 {name=l63 sig_type=std_logic lab=vss}
N 1280 760 1260 760 {lab=avdd}
C {lab_pin.sym} 1260 760 0 0 {name=l64 sig_type=std_logic lab=avdd}
N 1120 760 1100 760 {lab=avdd}
C {lab_pin.sym} 1100 760 0 0 {name=l65 sig_type=std_logic lab=avdd}
N 1280 860 1260 860 {lab=vss}
C {lab_pin.sym} 1260 860 0 0 {name=l66 sig_type=std_logic lab=vss}
N 1120 860 1100 860 {lab=vss}
C {lab_pin.sym} 1100 860 0 0 {name=l67 sig_type=std_logic lab=vss}
T {SR latch on dvdd} 700 600 0 0 0.3 0.3 {}
N 640 660 700 660 {lab=dvdd}
N 700 660 700 690 {lab=dvdd}
N 700 660 900 660 {lab=dvdd}
N 900 660 900 690 {lab=dvdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 720 0 1 {name=MBP
W=0.42
L=0.5
nf=1
mult=1
ad=0.12
pd=1.42
as=0.12
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 900 0 1 {name=MBN
W=0.42
L=0.5
nf=1
mult=1
ad=0.12
pd=1.42
as=0.12
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 880 720 0 0 {name=MQP
W=0.42
L=0.5
nf=1
mult=1
ad=0.12
pd=1.42
as=0.12
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 900 0 0 {name=MQN
W=0.42
L=0.5
nf=1
mult=1
ad=0.12
pd=1.42
as=0.12
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
T {weak keepers} 770 690 0 0 0.2 0.2 {}
N 700 720 680 720 {lab=dvdd}
C {lab_pin.sym} 680 720 0 0 {name=l68 sig_type=std_logic lab=dvdd}
N 900 720 920 720 {lab=dvdd}
C {lab_pin.sym} 920 720 0 1 {name=l69 sig_type=std_logic lab=dvdd}
N 700 900 680 900 {lab=vss}
C {lab_pin.sym} 680 900 0 0 {name=l70 sig_type=std_logic lab=vss}
N 900 900 920 900 {lab=vss}
C {lab_pin.sym} 920 900 0 1 {name=l71 sig_type=std_logic lab=vss}
N 700 930 700 950 {lab=vss}
C {lab_pin.sym} 700 950 0 0 {name=l72 sig_type=std_logic lab=vss}
N 900 930 900 950 {lab=vss}
C {lab_pin.sym} 900 950 0 1 {name=l73 sig_type=std_logic lab=vss}
N 700 750 700 780 {lab=qb}
N 700 780 700 820 {lab=qb}
N 700 820 700 870 {lab=qb}
N 900 750 900 780 {lab=q}
N 900 780 900 840 {lab=q}
N 900 840 900 870 {lab=q}
N 740 720 740 840 {lab=q}
N 740 840 740 900 {lab=q}
N 860 720 860 820 {lab=qb}
N 860 820 860 900 {lab=qb}
N 860 900 860 970 {lab=qb}
N 860 970 860 1060 {lab=qb}
N 860 1060 860 1160 {lab=qb}
N 700 820 860 820 {lab=qb}
N 740 840 900 840 {lab=q}
N 560 780 700 780 {lab=qb}
C {lab_wire.sym} 650 780 0 0 {name=l74 sig_type=std_logic lab=qb}
N 900 780 1040 780 {lab=q}
C {lab_wire.sym} 950 780 0 0 {name=l75 sig_type=std_logic lab=q}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 540 810 0 0 {name=MS
W=1
L=0.5
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1060 810 0 1 {name=MR
W=1
L=0.5
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
T {set and reset, avdd gate
overpowers the dvdd pfet} 560 960 0 0 0.2 0.2 {}
N 560 810 580 810 {lab=vss}
C {lab_pin.sym} 580 810 0 1 {name=l76 sig_type=std_logic lab=vss}
N 560 840 560 860 {lab=vss}
C {lab_pin.sym} 560 860 0 1 {name=l77 sig_type=std_logic lab=vss}
N 1040 810 1020 810 {lab=vss}
C {lab_pin.sym} 1020 810 0 0 {name=l78 sig_type=std_logic lab=vss}
N 1040 840 1040 860 {lab=vss}
C {lab_pin.sym} 1040 860 0 0 {name=l79 sig_type=std_logic lab=vss}
T {output driver} 960 950 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 880 1060 0 0 {name=MOP
W=2
L=0.5
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 1160 0 0 {name=MON
W=1
L=0.5
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
T {output inverter, pfet at 1.62 V
has little overdrive} 960 990 0 0 0.2 0.2 {}
N 900 1010 900 1030 {lab=dvdd}
C {lab_pin.sym} 900 1010 0 1 {name=l82 sig_type=std_logic lab=dvdd}
N 900 1060 920 1060 {lab=dvdd}
C {lab_pin.sym} 920 1060 0 1 {name=l83 sig_type=std_logic lab=dvdd}
N 900 1160 920 1160 {lab=vss}
C {lab_pin.sym} 920 1160 0 1 {name=l84 sig_type=std_logic lab=vss}
N 900 1190 900 1210 {lab=vss}
C {lab_pin.sym} 900 1210 0 1 {name=l85 sig_type=std_logic lab=vss}
N 900 1090 900 1110 {lab=out}
N 900 1110 900 1130 {lab=out}
N 900 1110 1000 1110 {lab=out}
N 1000 1110 1100 1110 {lab=out}
C {lab_pin.sym} 700 -230 0 0 {name=lrat sig_type=std_logic lab=pa,ra[4:0]}
C {lab_pin.sym} 700 -170 0 0 {name=lrab sig_type=std_logic lab=ra[4:0],vss}
C {lab_pin.sym} 900 -230 0 0 {name=lrbt sig_type=std_logic lab=pb,rb[4:0]}
C {lab_pin.sym} 900 -170 0 0 {name=lrbb sig_type=std_logic lab=rb[4:0],vss}
