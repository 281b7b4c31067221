v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac: differential segmented R-2R, ladder p on ctlb and ladder n on ctl} -420 -340 0 0 0.5 0.5 {}
C {iopin.sym} 1980 960 0 1 {name=p1 lab=avdd}
C {iopin.sym} 40 -80 0 1 {name=p2 lab=vref}
C {iopin.sym} 40 240 0 1 {name=p3 lab=vss}
C {iopin.sym} -300 680 0 1 {name=p4 lab=ctl0}
C {iopin.sym} -300 700 0 1 {name=p5 lab=ctl1}
C {iopin.sym} -300 720 0 1 {name=p6 lab=ctl2}
C {iopin.sym} -300 740 0 1 {name=p7 lab=ctl3}
C {iopin.sym} -300 760 0 1 {name=p8 lab=ctl4}
C {iopin.sym} -300 780 0 1 {name=p9 lab=ctl5}
C {iopin.sym} -300 800 0 1 {name=p10 lab=ctl6}
C {iopin.sym} -300 820 0 1 {name=p11 lab=ctl7}
C {iopin.sym} -300 840 0 1 {name=p12 lab=ctl8}
C {iopin.sym} -300 860 0 1 {name=p13 lab=ctl9}
C {iopin.sym} -300 880 0 1 {name=p14 lab=ctl10}
C {iopin.sym} -300 900 0 1 {name=p15 lab=ctl11}
C {iopin.sym} -300 920 0 1 {name=p16 lab=ctl12}
C {iopin.sym} -300 940 0 1 {name=p17 lab=ctl13}
C {iopin.sym} -300 960 0 1 {name=p18 lab=ctl14}
C {iopin.sym} -300 980 0 1 {name=p19 lab=ctl15}
C {iopin.sym} -300 1000 0 1 {name=p20 lab=ctl16}
C {iopin.sym} -300 1020 0 1 {name=p21 lab=ctl17}
C {iopin.sym} -300 1040 0 1 {name=p22 lab=ctl18}
C {iopin.sym} -300 1060 0 1 {name=p23 lab=ctl19}
C {iopin.sym} -300 1080 0 1 {name=p24 lab=ctl20}
C {iopin.sym} -300 1100 0 1 {name=p25 lab=ctl21}
C {iopin.sym} -300 -120 0 1 {name=p26 lab=ctlb0}
C {iopin.sym} -300 -100 0 1 {name=p27 lab=ctlb1}
C {iopin.sym} -300 -80 0 1 {name=p28 lab=ctlb2}
C {iopin.sym} -300 -60 0 1 {name=p29 lab=ctlb3}
C {iopin.sym} -300 -40 0 1 {name=p30 lab=ctlb4}
C {iopin.sym} -300 -20 0 1 {name=p31 lab=ctlb5}
C {iopin.sym} -300 0 0 1 {name=p32 lab=ctlb6}
C {iopin.sym} -300 20 0 1 {name=p33 lab=ctlb7}
C {iopin.sym} -300 40 0 1 {name=p34 lab=ctlb8}
C {iopin.sym} -300 60 0 1 {name=p35 lab=ctlb9}
C {iopin.sym} -300 80 0 1 {name=p36 lab=ctlb10}
C {iopin.sym} -300 100 0 1 {name=p37 lab=ctlb11}
C {iopin.sym} -300 120 0 1 {name=p38 lab=ctlb12}
C {iopin.sym} -300 140 0 1 {name=p39 lab=ctlb13}
C {iopin.sym} -300 160 0 1 {name=p40 lab=ctlb14}
C {iopin.sym} -300 180 0 1 {name=p41 lab=ctlb15}
C {iopin.sym} -300 200 0 1 {name=p42 lab=ctlb16}
C {iopin.sym} -300 220 0 1 {name=p43 lab=ctlb17}
C {iopin.sym} -300 240 0 1 {name=p44 lab=ctlb18}
C {iopin.sym} -300 260 0 1 {name=p45 lab=ctlb19}
C {iopin.sym} -300 280 0 1 {name=p46 lab=ctlb20}
C {iopin.sym} -300 300 0 1 {name=p47 lab=ctlb21}
C {iopin.sym} 3100 10 0 0 {name=p48 lab=fbp}
C {iopin.sym} 3100 810 0 0 {name=p49 lab=fbn}
T {ladder p code} -420 -180 0 0 0.3 0.3 {}
T {ladder n code} -420 620 0 0 0.3 0.3 {}
T {left open, the termination of
ladder n is always on} -270 1092 0 0 0.2 0.2 {}

T {ladder p, thermometer legs} 80 -160 0 0 0.3 0.3 {}
N 40 -80 2150 -80 {lab=vref}
N 40 240 3000 240 {lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 0 0 0 {name=Mptp[14:0]
W=6
L=0.5
nf=1
mult=1
ad=1.74
pd=12.58
as=1.74
ps=12.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 160 0 0 {name=Mptn[14:0]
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
model=nfet_g5v0d10v5
spiceprefix=X
}
N 220 -30 220 -80 {lab=vref}
N 220 0 250 0 {lab=vref}
N 250 0 250 -80 {lab=vref}
N 220 190 220 240 {lab=vss}
N 220 160 250 160 {lab=vss}
N 250 160 250 240 {lab=vss}
N 180 0 160 0 {lab=ctlb[14..0]}
N 160 0 160 160 {lab=ctlb[14..0]}
N 160 160 180 160 {lab=ctlb[14..0]}
N 80 80 160 80 {lab=ctlb[14..0]}
C {lab_pin.sym} 80 80 0 0 {name=l1 sig_type=std_logic lab=ctlb[14..0]}
N 220 30 220 130 {lab=pl[14:0]}
N 220 80 340 80 {lab=pl[14:0]}
C {lab_pin.sym} 340 80 0 1 {name=l2 sig_type=std_logic lab=pl[14:0]}
T {6 um so that Ron (about 1 kOhm)
is 0.03% of a 16R leg} 330 -40 0 0 0.2 0.2 {}
T {2 um: driven from vref, Ron is 0.86
to 0.95 of the pfet's at the corners} 330 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 620 80 0 0 {name=Rpt[239:0]
L=423.5
model=res_high_po_0p69
spiceprefix=X
mult=1
}
N 620 50 620 10 {lab=fbp*15,pt[224:0]}
C {lab_pin.sym} 620 10 0 1 {name=l3 sig_type=std_logic lab=fbp*15,pt[224:0]}
N 620 110 620 150 {lab=pt[224:0],pl[14:0]}
C {lab_pin.sym} 620 150 0 1 {name=l4 sig_type=std_logic lab=pt[224:0],pl[14:0]}
N 600 80 580 80 {lab=vss}
N 580 80 580 240 {lab=vss}
T {16R leg, unit in series.
pt[i] joins Rpt[i] to Rpt[i+15], so leg k
is Rpt[k], Rpt[k+15] ... Rpt[k+225]} 640 175 0 0 0.2 0.2 {}
T {every unit is fbnet's, 0.69 x 423.5 um (200 k),
so that R2/Rdac stays one unit's ratio} 640 260 0 0 0.2 0.2 {}

T {ladder p, binary section} 880 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 0 0 0 {name=Mpbp[5:0]
W=6
L=0.5
nf=1
mult=1
ad=1.74
pd=12.58
as=1.74
ps=12.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 160 0 0 {name=Mpbn[5:0]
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
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1020 -30 1020 -80 {lab=vref}
N 1020 0 1050 0 {lab=vref}
N 1050 0 1050 -80 {lab=vref}
N 1020 190 1020 240 {lab=vss}
N 1020 160 1050 160 {lab=vss}
N 1050 160 1050 240 {lab=vss}
N 980 0 960 0 {lab=ctlb[20..15]}
N 960 0 960 160 {lab=ctlb[20..15]}
N 960 160 980 160 {lab=ctlb[20..15]}
N 880 80 960 80 {lab=ctlb[20..15]}
C {lab_pin.sym} 880 80 0 0 {name=l5 sig_type=std_logic lab=ctlb[20..15]}
N 1020 30 1020 130 {lab=pbs[5:0]}
N 1020 80 1140 80 {lab=pbs[5:0]}
C {lab_pin.sym} 1140 80 0 1 {name=l6 sig_type=std_logic lab=pbs[5:0]}
T {same switch as every leg} 1130 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1420 80 0 0 {name=Rpb[11:0]
L=423.5
model=res_high_po_0p69
spiceprefix=X
mult=1
}
N 1420 50 1420 10 {lab=pn[5:0],pbm[5:0]}
C {lab_pin.sym} 1420 10 0 1 {name=l7 sig_type=std_logic lab=pn[5:0],pbm[5:0]}
N 1420 110 1420 150 {lab=pbm[5:0],pbs[5:0]}
C {lab_pin.sym} 1420 150 0 1 {name=l8 sig_type=std_logic lab=pbm[5:0],pbs[5:0]}
N 1400 80 1380 80 {lab=vss}
N 1380 80 1380 240 {lab=vss}
T {2R leg, two units} 1440 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1700 80 0 0 {name=Rps[4:0]
L=423.5
model=res_high_po_0p69
spiceprefix=X
mult=1
}
N 1700 50 1700 10 {lab=pn[5:1]}
C {lab_pin.sym} 1700 10 0 1 {name=l9 sig_type=std_logic lab=pn[5:1]}
N 1700 110 1700 150 {lab=pn[4:0]}
C {lab_pin.sym} 1700 150 0 1 {name=l10 sig_type=std_logic lab=pn[4:0]}
N 1680 80 1660 80 {lab=vss}
N 1660 80 1660 240 {lab=vss}
T {series R of the ladder} 1720 175 0 0 0.2 0.2 {}

T {ladder p, termination} 1980 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 0 0 0 {name=Mptermp
W=6
L=0.5
nf=1
mult=1
ad=1.74
pd=12.58
as=1.74
ps=12.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 160 0 0 {name=Mptermn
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
model=nfet_g5v0d10v5
spiceprefix=X
}
N 2120 -30 2120 -80 {lab=vref}
N 2120 0 2150 0 {lab=vref}
N 2150 0 2150 -80 {lab=vref}
N 2120 190 2120 240 {lab=vss}
N 2120 160 2150 160 {lab=vss}
N 2150 160 2150 240 {lab=vss}
N 2080 0 2060 0 {lab=ctlb21}
N 2060 0 2060 160 {lab=ctlb21}
N 2060 160 2080 160 {lab=ctlb21}
N 1980 80 2060 80 {lab=ctlb21}
C {lab_pin.sym} 1980 80 0 0 {name=l11 sig_type=std_logic lab=ctlb21}
N 2120 30 2120 130 {lab=pts}
N 2120 80 2240 80 {lab=pts}
C {lab_pin.sym} 2240 80 0 1 {name=l12 sig_type=std_logic lab=pts}
T {termination doubles as
the half-LSB leg} 2230 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2420 80 0 0 {name=Rpterm[1:0]
L=423.5
model=res_high_po_0p69
spiceprefix=X
mult=1
}
N 2420 50 2420 10 {lab=pn[0],ptm}
C {lab_pin.sym} 2420 10 0 1 {name=l13 sig_type=std_logic lab=pn[0],ptm}
N 2420 110 2420 150 {lab=ptm,pts}
C {lab_pin.sym} 2420 150 0 1 {name=l14 sig_type=std_logic lab=ptm,pts}
N 2400 80 2380 80 {lab=vss}
N 2380 80 2380 240 {lab=vss}
T {2R termination, two units} 2440 175 0 0 0.2 0.2 {}

T {ladder p, binary slot to the output} 2600 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2720 80 0 0 {name=Rpx[14:0]
L=423.5
model=res_high_po_0p69
spiceprefix=X
mult=1
}
N 2720 50 2720 10 {lab=fbp,px[14:1]}
C {lab_pin.sym} 2720 10 0 1 {name=l15 sig_type=std_logic lab=fbp,px[14:1]}
N 2720 110 2720 150 {lab=px[14:1],pn[5]}
C {lab_pin.sym} 2720 150 0 1 {name=l16 sig_type=std_logic lab=px[14:1],pn[5]}
N 2700 80 2680 80 {lab=vss}
N 2680 80 2680 240 {lab=vss}
T {15R in series makes the binary
slot 16R like a thermometer leg} 2740 175 0 0 0.2 0.2 {}
N 3000 10 3100 10 {lab=fbp}

T {ladder n, thermometer legs} 80 640 0 0 0.3 0.3 {}
N 40 720 1050 720 {lab=vref}
C {lab_pin.sym} 40 720 0 0 {name=l17 sig_type=std_logic lab=vref}
N 40 1040 3000 1040 {lab=vss}
C {lab_pin.sym} 40 1040 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 800 0 0 {name=Mntp[14:0]
W=6
L=0.5
nf=1
mult=1
ad=1.74
pd=12.58
as=1.74
ps=12.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 960 0 0 {name=Mntn[14:0]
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
model=nfet_g5v0d10v5
spiceprefix=X
}
N 220 770 220 720 {lab=vref}
N 220 800 250 800 {lab=vref}
N 250 800 250 720 {lab=vref}
N 220 990 220 1040 {lab=vss}
N 220 960 250 960 {lab=vss}
N 250 960 250 1040 {lab=vss}
N 180 800 160 800 {lab=ctl[14..0]}
N 160 800 160 960 {lab=ctl[14..0]}
N 160 960 180 960 {lab=ctl[14..0]}
N 80 880 160 880 {lab=ctl[14..0]}
C {lab_pin.sym} 80 880 0 0 {name=l19 sig_type=std_logic lab=ctl[14..0]}
N 220 830 220 930 {lab=nl[14:0]}
N 220 880 340 880 {lab=nl[14:0]}
C {lab_pin.sym} 340 880 0 1 {name=l20 sig_type=std_logic lab=nl[14:0]}
T {6 um so that Ron (about 1 kOhm)
is 0.03% of a 16R leg} 330 760 0 0 0.2 0.2 {}
T {2 um: driven from vref, Ron is 0.86
to 0.95 of the pfet's at the corners} 330 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 620 880 0 0 {name=Rnt[239:0]
L=423.5
model=res_high_po_0p69
spiceprefix=X
mult=1
}
N 620 850 620 810 {lab=fbn*15,nt[224:0]}
C {lab_pin.sym} 620 810 0 1 {name=l21 sig_type=std_logic lab=fbn*15,nt[224:0]}
N 620 910 620 950 {lab=nt[224:0],nl[14:0]}
C {lab_pin.sym} 620 950 0 1 {name=l22 sig_type=std_logic lab=nt[224:0],nl[14:0]}
N 600 880 580 880 {lab=vss}
N 580 880 580 1040 {lab=vss}
T {16R leg, unit in series,
numbered as in ladder p} 640 975 0 0 0.2 0.2 {}
T {fbnet's unit, as in ladder p} 640 1060 0 0 0.2 0.2 {}

T {ladder n, binary section} 880 640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 800 0 0 {name=Mnbp[5:0]
W=6
L=0.5
nf=1
mult=1
ad=1.74
pd=12.58
as=1.74
ps=12.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 960 0 0 {name=Mnbn[5:0]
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
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1020 770 1020 720 {lab=vref}
N 1020 800 1050 800 {lab=vref}
N 1050 800 1050 720 {lab=vref}
N 1020 990 1020 1040 {lab=vss}
N 1020 960 1050 960 {lab=vss}
N 1050 960 1050 1040 {lab=vss}
N 980 800 960 800 {lab=ctl[20..15]}
N 960 800 960 960 {lab=ctl[20..15]}
N 960 960 980 960 {lab=ctl[20..15]}
N 880 880 960 880 {lab=ctl[20..15]}
C {lab_pin.sym} 880 880 0 0 {name=l23 sig_type=std_logic lab=ctl[20..15]}
N 1020 830 1020 930 {lab=nbs[5:0]}
N 1020 880 1140 880 {lab=nbs[5:0]}
C {lab_pin.sym} 1140 880 0 1 {name=l24 sig_type=std_logic lab=nbs[5:0]}
T {same switch as every leg} 1130 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1420 880 0 0 {name=Rnb[11:0]
L=423.5
model=res_high_po_0p69
spiceprefix=X
mult=1
}
N 1420 850 1420 810 {lab=nn[5:0],nbm[5:0]}
C {lab_pin.sym} 1420 810 0 1 {name=l25 sig_type=std_logic lab=nn[5:0],nbm[5:0]}
N 1420 910 1420 950 {lab=nbm[5:0],nbs[5:0]}
C {lab_pin.sym} 1420 950 0 1 {name=l26 sig_type=std_logic lab=nbm[5:0],nbs[5:0]}
N 1400 880 1380 880 {lab=vss}
N 1380 880 1380 1040 {lab=vss}
T {2R leg, two units} 1440 975 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1700 880 0 0 {name=Rns[4:0]
L=423.5
model=res_high_po_0p69
spiceprefix=X
mult=1
}
N 1700 850 1700 810 {lab=nn[5:1]}
C {lab_pin.sym} 1700 810 0 1 {name=l27 sig_type=std_logic lab=nn[5:1]}
N 1700 910 1700 950 {lab=nn[4:0]}
C {lab_pin.sym} 1700 950 0 1 {name=l28 sig_type=std_logic lab=nn[4:0]}
N 1680 880 1660 880 {lab=vss}
N 1660 880 1660 1040 {lab=vss}
T {series R of the ladder} 1720 975 0 0 0.2 0.2 {}

T {ladder n, termination} 1980 640 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 960 0 0 {name=Mntermn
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
model=nfet_g5v0d10v5
spiceprefix=X
}
N 2120 990 2120 1040 {lab=vss}
N 2120 960 2150 960 {lab=vss}
N 2150 960 2150 1040 {lab=vss}
N 1980 960 2080 960 {lab=avdd}
N 2120 930 2120 880 {lab=nts}
N 2120 880 2240 880 {lab=nts}
C {lab_pin.sym} 2240 880 0 1 {name=l29 sig_type=std_logic lab=nts}
T {always on, the other ladder's
termination switch. Its gate on
avdd moves Ron by under 0.3 kOhm,
0.08% of the 2R termination} 2230 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2420 880 0 0 {name=Rnterm[1:0]
L=423.5
model=res_high_po_0p69
spiceprefix=X
mult=1
}
N 2420 850 2420 810 {lab=nn[0],ntm}
C {lab_pin.sym} 2420 810 0 1 {name=l30 sig_type=std_logic lab=nn[0],ntm}
N 2420 910 2420 950 {lab=ntm,nts}
C {lab_pin.sym} 2420 950 0 1 {name=l31 sig_type=std_logic lab=ntm,nts}
N 2400 880 2380 880 {lab=vss}
N 2380 880 2380 1040 {lab=vss}
T {2R termination, two units} 2440 975 0 0 0.2 0.2 {}

T {ladder n, binary slot to the output} 2600 640 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2720 880 0 0 {name=Rnx[14:0]
L=423.5
model=res_high_po_0p69
spiceprefix=X
mult=1
}
N 2720 850 2720 810 {lab=fbn,nx[14:1]}
C {lab_pin.sym} 2720 810 0 1 {name=l32 sig_type=std_logic lab=fbn,nx[14:1]}
N 2720 910 2720 950 {lab=nx[14:1],nn[5]}
C {lab_pin.sym} 2720 950 0 1 {name=l33 sig_type=std_logic lab=nx[14:1],nn[5]}
N 2700 880 2680 880 {lab=vss}
N 2680 880 2680 1040 {lab=vss}
T {15R in series makes the binary
slot 16R like a thermometer leg} 2740 975 0 0 0.2 0.2 {}
N 3000 810 3100 810 {lab=fbn}
