v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gm_core: Gm1 on the bridge, Gm2 on the feedback taps} 120 -300 0 0 0.5 0.5 {}
C {iopin.sym} 300 -80 0 1 {name=p1 lab=avdd}
N 300 -80 1140 -80 {lab=avdd}
T {Gm1 tail: 18 units of 17/7, 18 uA.
2142 um2 a tail so the two tails
match (Gm1/Gm2 within 0.3 %), W/L
for 0.1 V of saturation at ss, 2.77 V} 120 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 0 0 1 {name=MT1[17:0]
W=17
L=7
nf=1
mult=1
ad=4.93
pd=34.58
as=4.93
ps=34.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 480 -30 480 -80 {lab=avdd}
N 480 0 460 0 {lab=avdd}
N 460 0 460 -80 {lab=avdd}
T {tail reference: two tail units,
so its mismatch is averaged} 670 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 0 0 0 {name=MPB[1:0]
W=17
L=7
nf=1
mult=1
ad=4.93
pd=34.58
as=4.93
ps=34.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 820 -30 820 -80 {lab=avdd}
N 820 0 840 0 {lab=avdd}
N 840 0 840 -80 {lab=avdd}
T {Gm2 tail: the same 18 units,
matched to the Gm1 tail} 1170 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 0 0 0 {name=MT2[17:0]
W=17
L=7
nf=1
mult=1
ad=4.93
pd=34.58
as=4.93
ps=34.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 1120 -30 1120 -80 {lab=avdd}
N 1120 0 1140 0 {lab=avdd}
N 1140 0 1140 -80 {lab=avdd}
N 520 0 650 0 {lab=pb}
N 650 0 780 0 {lab=pb}
N 650 0 650 60 {lab=pb}
N 820 30 820 60 {lab=pb}
N 650 60 820 60 {lab=pb}
N 820 60 1040 60 {lab=pb}
N 1040 60 1040 0 {lab=pb}
N 1040 0 1080 0 {lab=pb}
N 650 60 650 100 {lab=pb}
C {iopin.sym} 650 100 0 1 {name=p9 lab=pb}
N 480 30 480 140 {lab=t1}
N 380 140 480 140 {lab=t1}
N 480 140 580 140 {lab=t1}
C {lab_wire.sym} 480 100 0 0 {name=l16 sig_type=std_logic lab=t1}
N 380 140 380 200 {lab=t1}
N 580 140 580 200 {lab=t1}
N 1120 30 1120 140 {lab=t2}
N 1020 140 1120 140 {lab=t2}
N 1120 140 1220 140 {lab=t2}
C {lab_wire.sym} 1120 100 0 0 {name=l17 sig_type=std_logic lab=t2}
N 1020 140 1020 200 {lab=t2}
N 1220 140 1220 200 {lab=t2}
T {4 x 22.9 k in parallel, 5.7 k a side:
sets about 60 % of each Gm, 1.41 wide
for area (match) and a small head error} 650 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 380 230 2 1 {name=R1P[3:0]
L=98
model=res_high_po_1p41
spiceprefix=X
mult=1
}
C {lab_pin.sym} 360 230 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 580 230 2 0 {name=R1N[3:0]
L=98
model=res_high_po_1p41
spiceprefix=X
mult=1
}
C {lab_pin.sym} 600 230 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1020 230 2 1 {name=R2P[3:0]
L=98
model=res_high_po_1p41
spiceprefix=X
mult=1
}
C {lab_pin.sym} 1000 230 0 0 {name=l5 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1220 230 2 0 {name=R2N[3:0]
L=98
model=res_high_po_1p41
spiceprefix=X
mult=1
}
C {lab_pin.sym} 1240 230 0 1 {name=l6 sig_type=std_logic lab=vss}
N 380 260 380 290 {lab=s1p}
N 380 290 380 370 {lab=s1p}
C {lab_wire.sym} 380 340 0 0 {name=l18 sig_type=std_logic lab=s1p}
N 580 260 580 290 {lab=s1n}
N 580 290 580 370 {lab=s1n}
C {lab_wire.sym} 580 340 0 0 {name=l19 sig_type=std_logic lab=s1n}
N 1020 260 1020 290 {lab=s2p}
N 1020 290 1020 370 {lab=s2p}
C {lab_wire.sym} 1020 340 0 0 {name=l20 sig_type=std_logic lab=s2p}
N 1220 260 1220 290 {lab=s2n}
N 1220 290 1220 370 {lab=s2n}
C {lab_wire.sym} 1220 340 0 0 {name=l21 sig_type=std_logic lab=s2n}
C {iopin.sym} 260 400 0 1 {name=p3 lab=inp}
N 260 400 340 400 {lab=inp}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 400 0 0 {name=M1P[15:0]
W=40
L=1.6
nf=1
mult=1
ad=11.6
pd=80.58
as=11.6
ps=80.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 380 400 420 400 {lab=t1}
N 420 400 420 140 {lab=t1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 400 0 1 {name=M1N[15:0]
W=40
L=1.6
nf=1
mult=1
ad=11.6
pd=80.58
as=11.6
ps=80.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 580 400 540 400 {lab=t1}
N 540 400 540 140 {lab=t1}
N 620 400 700 400 {lab=inn}
C {iopin.sym} 700 400 0 0 {name=p4 lab=inn}
T {input pairs: 16 fingers of 40/1.6,
1024 um2 a side for flicker noise, weak inversion.
Each n-well sits on its own tail, so
without body effect Gm holds against avdd.
Gm2 drains cross: M2P to sumn, M2N to sump} 630 420 0 0 0.2 0.2 {}
C {iopin.sym} 900 400 0 1 {name=p5 lab=fbp}
N 900 400 980 400 {lab=fbp}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 400 0 0 {name=M2P[15:0]
W=40
L=1.6
nf=1
mult=1
ad=11.6
pd=80.58
as=11.6
ps=80.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 1020 400 1060 400 {lab=t2}
N 1060 400 1060 140 {lab=t2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1240 400 0 1 {name=M2N[15:0]
W=40
L=1.6
nf=1
mult=1
ad=11.6
pd=80.58
as=11.6
ps=80.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 1220 400 1180 400 {lab=t2}
N 1180 400 1180 140 {lab=t2}
N 1260 400 1340 400 {lab=fbn}
C {iopin.sym} 1340 400 0 0 {name=p6 lab=fbn}
N 580 430 580 520 {lab=sumn}
N 1020 430 1020 520 {lab=sumn}
N 580 520 1020 520 {lab=sumn}
N 1020 520 1500 520 {lab=sumn}
C {iopin.sym} 1500 520 0 0 {name=p8 lab=sumn}
N 380 430 380 580 {lab=sump}
N 1220 430 1220 580 {lab=sump}
N 380 580 1220 580 {lab=sump}
N 1220 580 1500 580 {lab=sump}
C {iopin.sym} 1500 580 0 0 {name=p7 lab=sump}
C {iopin.sym} 300 700 0 1 {name=p2 lab=vss}
