v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmfb: output common-mode sense, vref/2 and the two error amplifiers} 100 -560 0 0 0.5 0.5 {}
C {iopin.sym} 480 -400 0 1 {name=p1 lab=avdd}
N 480 -400 1660 -400 {lab=avdd}
C {iopin.sym} 480 220 0 1 {name=p2 lab=vss}
N 480 220 1420 220 {lab=vss}
T {output sense} 100 -460 0 0 0.3 0.3 {}
C {iopin.sym} 140 -330 0 1 {name=p3 lab=outp}
N 140 -330 200 -330 {lab=outp}
N 200 -330 200 -230 {lab=outp}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 -300 2 0 {name=RSP0[3:0]
L=105.875
model=res_high_po_0p69
spiceprefix=X
mult=1
}
C {lab_pin.sym} 320 -300 0 1 {name=l1 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 -200 2 0 {name=RSP1[3:0]
L=105.875
model=res_high_po_0p69
spiceprefix=X
mult=1
}
C {lab_pin.sym} 320 -200 0 1 {name=l3 sig_type=std_logic lab=vss}
T {2 x 200 k a side: 400 k
hardly loads the outputs. Each
200 k is four 105.9 um bars} 350 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -200 0 0 {name=CSP model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
N 200 -170 200 -100 {lab=scm}
N 200 -100 300 -100 {lab=scm}
N 200 -100 200 -30 {lab=scm}
N 300 -100 560 -100 {lab=scm}
C {lab_wire.sym} 500 -100 0 0 {name=l4 sig_type=std_logic lab=scm}
T {MIM 32 x 32: lead across
the sense for the cm loop} 20 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 2 1 {name=CSN model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 0 0 1 {name=RSN1[3:0]
L=105.875
model=res_high_po_0p69
spiceprefix=X
mult=1
}
C {lab_pin.sym} 320 0 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 100 0 1 {name=RSN0[3:0]
L=105.875
model=res_high_po_0p69
spiceprefix=X
mult=1
}
C {lab_pin.sym} 320 100 0 1 {name=l8 sig_type=std_logic lab=vss}
N 200 30 200 130 {lab=outn}
N 140 130 200 130 {lab=outn}
C {iopin.sym} 140 130 0 1 {name=p4 lab=outn}
T {main error amplifier} 520 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 -340 2 1 {name=RLC[3:0]
L=105.875
model=res_high_po_0p69
spiceprefix=X
mult=1
}
C {lab_pin.sym} 580 -340 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 580 -240 0 0 {name=MLC
W=8
L=8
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
N 600 -240 620 -240 {lab=avdd}
N 620 -240 620 -400 {lab=avdd}
N 600 -210 600 -180 {lab=cmc}
N 600 -180 560 -180 {lab=cmc}
N 560 -180 560 -240 {lab=cmc}
N 600 -180 600 -150 {lab=cmc}
N 600 -150 600 -130 {lab=cmc}
N 480 -150 600 -150 {lab=cmc}
C {iopin.sym} 480 -150 0 1 {name=p6 lab=cmc}
T {8/8 diode and 200 k set cmc,
mirrored 1:3 by the folded
stage's MCTP (same geometry)} 340 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 -340 2 0 {name=RLR[3:0]
L=105.875
model=res_high_po_0p69
spiceprefix=X
mult=1
}
C {lab_pin.sym} 820 -340 0 1 {name=l11 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 820 -240 0 1 {name=MLR
W=8
L=8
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
N 800 -240 780 -240 {lab=avdd}
N 780 -240 780 -400 {lab=avdd}
N 800 -210 800 -180 {lab=dref}
N 800 -180 840 -180 {lab=dref}
N 840 -180 840 -240 {lab=dref}
N 800 -180 800 -130 {lab=dref}
C {lab_wire.sym} 800 -150 0 0 {name=l13 sig_type=std_logic lab=dref}
T {matching load
on the vcm side} 860 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 580 -100 0 0 {name=M1[1:0]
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 600 -100 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 820 -100 0 1 {name=M2[1:0]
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 800 -100 0 0 {name=l15 sig_type=std_logic lab=vss}
T {error pair, 20/2 a side in weak
inversion for gain, as two 10/2
units for the common centroid} 630 -70 0 0 0.2 0.2 {}
N 600 -70 600 -20 {lab=s}
N 800 -70 800 -20 {lab=s}
N 600 -20 700 -20 {lab=s}
N 700 -20 800 -20 {lab=s}
N 700 -20 700 110 {lab=s}
C {lab_wire.sym} 700 40 0 0 {name=l16 sig_type=std_logic lab=s}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 140 0 1 {name=MT[1:0]
W=4
L=8
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 700 170 700 220 {lab=vss}
N 700 140 680 140 {lab=vss}
N 680 140 680 220 {lab=vss}
T {2 uA tail} 520 150 0 0 0.2 0.2 {}
N 740 140 760 140 {lab=bias}
N 760 140 760 90 {lab=bias}
N 760 90 1200 90 {lab=bias}
T {vref/2} 960 -460 0 0 0.3 0.3 {}
C {iopin.sym} 980 -370 0 1 {name=p5 lab=vref}
N 980 -370 1050 -370 {lab=vref}
C {sky130_fd_pr/res_high_po_0p69.sym} 1050 -320 2 0 {name=RV0[3:0]
L=105.875
model=res_high_po_0p69
spiceprefix=X
mult=1
}
C {lab_pin.sym} 1070 -320 0 1 {name=l17 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1050 -220 2 0 {name=RV1[3:0]
L=105.875
model=res_high_po_0p69
spiceprefix=X
mult=1
}
C {lab_pin.sym} 1070 -220 0 1 {name=l19 sig_type=std_logic lab=vss}
T {four 200 k units:
vcm = vref/2} 1110 -300 0 0 0.2 0.2 {}
N 840 -100 1050 -100 {lab=vcm}
N 1050 -100 1260 -100 {lab=vcm}
C {lab_wire.sym} 960 -100 0 0 {name=l20 sig_type=std_logic lab=vcm}
C {sky130_fd_pr/res_high_po_0p69.sym} 1050 -50 2 0 {name=RV2[3:0]
L=105.875
model=res_high_po_0p69
spiceprefix=X
mult=1
}
C {lab_pin.sym} 1070 -50 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1050 30 2 0 {name=RV3[3:0]
L=105.875
model=res_high_po_0p69
spiceprefix=X
mult=1
}
C {lab_pin.sym} 1070 30 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1050 60 0 0 {name=l25 sig_type=std_logic lab=rv3[2:0],vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1220 140 0 1 {name=MB
W=4
L=8
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1200 110 1200 90 {lab=bias}
N 1200 90 1260 90 {lab=bias}
N 1260 90 1260 140 {lab=bias}
N 1240 140 1260 140 {lab=bias}
N 1260 140 1360 140 {lab=bias}
N 1200 90 1200 60 {lab=bias}
N 1140 60 1200 60 {lab=bias}
C {iopin.sym} 1140 60 0 1 {name=p7 lab=bias}
N 1200 170 1200 220 {lab=vss}
N 1200 140 1180 140 {lab=vss}
N 1180 140 1180 220 {lab=vss}
T {diode for i_cm} 1230 180 0 0 0.2 0.2 {}
T {overload sink amplifier} 1280 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 -100 0 0 {name=M4[2:0]
W=5
L=2
nf=1
mult=1
ad=1.45
pd=10.58
as=1.45
ps=10.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1300 -100 0 1 {name=l26 sig_type=std_logic lab=vss}
N 1300 -130 1300 -400 {lab=avdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1520 -100 0 1 {name=M3
W=5
L=2
nf=1
mult=1
ad=1.45
pd=10.58
as=1.45
ps=10.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1500 -100 0 0 {name=l27 sig_type=std_logic lab=vss}
N 1540 -100 1580 -100 {lab=scm}
C {lab_pin.sym} 1580 -100 0 1 {name=l28 sig_type=std_logic lab=scm}
T {unequal on purpose, 5/2 against three
5/2 fingers:
M3 takes a quarter of the tail at balance,
so the sinks idle low and open up when
the output common mode rises in overload} 1560 -60 0 0 0.2 0.2 {}
N 1300 -70 1300 -20 {lab=s2}
N 1500 -70 1500 -20 {lab=s2}
N 1300 -20 1400 -20 {lab=s2}
N 1400 -20 1500 -20 {lab=s2}
N 1400 -20 1400 110 {lab=s2}
C {lab_wire.sym} 1400 60 0 0 {name=l29 sig_type=std_logic lab=s2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1380 140 0 0 {name=MT2[3:0]
W=4
L=8
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1400 170 1400 220 {lab=vss}
N 1400 140 1420 140 {lab=vss}
N 1420 140 1420 220 {lab=vss}
T {4 uA tail} 1440 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1520 -240 0 1 {name=MLS
W=4
L=4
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
N 1500 -270 1500 -400 {lab=avdd}
N 1500 -240 1480 -240 {lab=avdd}
N 1480 -240 1480 -400 {lab=avdd}
N 1500 -210 1500 -180 {lab=ls}
N 1500 -180 1500 -130 {lab=ls}
N 1500 -180 1570 -180 {lab=ls}
N 1570 -180 1570 -240 {lab=ls}
N 1540 -240 1570 -240 {lab=ls}
N 1570 -240 1600 -240 {lab=ls}
C {lab_wire.sym} 1500 -150 0 0 {name=l30 sig_type=std_logic lab=ls}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1620 -240 0 0 {name=MLO[2:0]
W=4
L=4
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
N 1640 -270 1640 -400 {lab=avdd}
N 1640 -240 1660 -240 {lab=avdd}
N 1660 -240 1660 -400 {lab=avdd}
N 1640 -210 1640 -150 {lab=cmo}
N 1640 -150 1700 -150 {lab=cmo}
C {iopin.sym} 1700 -150 0 0 {name=p8 lab=cmo}
T {4/4 mirror 1:3 to the output
stage's common-mode sinks} 1680 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 -330 0 0 {name=lrsp00 sig_type=std_logic lab=outp,rsp0[2:0]}
C {lab_pin.sym} 300 -270 0 0 {name=lrsp01 sig_type=std_logic lab=rsp0[2:0],sp}
C {lab_pin.sym} 300 -230 0 0 {name=lrsp10 sig_type=std_logic lab=sp,rsp1[2:0]}
C {lab_pin.sym} 300 -170 0 0 {name=lrsp11 sig_type=std_logic lab=rsp1[2:0],scm}
C {lab_pin.sym} 300 -30 0 0 {name=lrsn10 sig_type=std_logic lab=scm,rsn1[2:0]}
C {lab_pin.sym} 300 30 0 0 {name=lrsn11 sig_type=std_logic lab=rsn1[2:0],sn}
C {lab_pin.sym} 300 70 0 0 {name=lrsn00 sig_type=std_logic lab=sn,rsn0[2:0]}
C {lab_pin.sym} 300 130 0 0 {name=lrsn01 sig_type=std_logic lab=rsn0[2:0],outn}
C {lab_pin.sym} 600 -370 0 0 {name=lrlc0 sig_type=std_logic lab=avdd,rlc[2:0]}
C {lab_pin.sym} 600 -310 0 0 {name=lrlc1 sig_type=std_logic lab=rlc[2:0],lc}
C {lab_pin.sym} 800 -370 0 0 {name=lrlr0 sig_type=std_logic lab=avdd,rlr[2:0]}
C {lab_pin.sym} 800 -310 0 0 {name=lrlr1 sig_type=std_logic lab=rlr[2:0],lr}
C {lab_pin.sym} 1050 -350 0 0 {name=lrv00 sig_type=std_logic lab=vref,rv0[2:0]}
C {lab_pin.sym} 1050 -290 0 0 {name=lrv01 sig_type=std_logic lab=rv0[2:0],v1}
C {lab_pin.sym} 1050 -250 0 0 {name=lrv10 sig_type=std_logic lab=v1,rv1[2:0]}
C {lab_pin.sym} 1050 -190 0 0 {name=lrv11 sig_type=std_logic lab=rv1[2:0],vcm}
C {lab_pin.sym} 1050 -80 0 0 {name=lrv20 sig_type=std_logic lab=vcm,rv2[2:0]}
C {lab_pin.sym} 1050 -20 0 0 {name=lrv21 sig_type=std_logic lab=rv2[2:0],v2}
C {lab_pin.sym} 1050 0 0 0 {name=lrv30 sig_type=std_logic lab=v2,rv3[2:0]}
C {lab_pin.sym} 600 -270 0 0 {name=llc sig_type=std_logic lab=lc}
C {lab_pin.sym} 800 -270 0 0 {name=llr sig_type=std_logic lab=lr}
