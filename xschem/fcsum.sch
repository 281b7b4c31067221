v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fcsum: folded-cascode summing stage} 140 -760 0 0 0.4 0.4 {}
C {iopin.sym} 140 -600 0 1 {name=p1 lab=avdd}
C {iopin.sym} 400 -160 0 1 {name=p2 lab=vss}
C {ipin.sym} 880 -60 0 0 {name=p3 lab=sump}
C {ipin.sym} 1720 -60 0 1 {name=p4 lab=sumn}
C {opin.sym} 800 -200 0 1 {name=p5 lab=xp}
C {opin.sym} 1800 -200 0 0 {name=p6 lab=xn}
C {ipin.sym} 1300 -490 1 0 {name=p7 lab=cmc}
C {ipin.sym} 400 -480 1 0 {name=p8 lab=bias}
N 140 -600 200 -600 {lab=avdd}
N 200 -600 600 -600 {lab=avdd}
N 600 -600 760 -600 {lab=avdd}
N 760 -600 1000 -600 {lab=avdd}
N 1000 -600 1600 -600 {lab=avdd}
N 1600 -600 1840 -600 {lab=avdd}
T {bias for the sinks, the top sources and the cascodes.
Every resistor is drawn as bars in series, one instance a bar} 140 -680 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 -510 2 1 {name=RPD[9:0]
L=63.53
model=res_high_po_0p69
spiceprefix=X
mult=1
}
C {lab_pin.sym} 180 -510 0 0 {name=l1 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 220 -420 0 1 {name=MPD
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 220 -320 0 1 {name=MND
W=25
L=10
nf=1
mult=1
ad=7.25
pd=50.58
as=7.25
ps=50.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 200 -320 0 0 {name=l2 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 -240 2 1 {name=RPD2[6:0]
L=60.5
model=res_high_po_0p69
spiceprefix=X
mult=1
}
C {lab_pin.sym} 180 -240 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 -210 0 0 {name=l4 sig_type=std_logic lab=rpd2[5:0],vss}
T {MPD, RPD (300k): replica of MPCP
at its current density, so tp sits
0.6 to 0.9 V below avdd at every corner.
MND, RPD2: sink unit} 20 -180 0 0 0.15 0.15 {}
N 200 -470 200 -450 {lab=pcs}
N 200 -470 160 -470 {lab=pcs}
N 160 -470 160 -420 {lab=pcs}
N 160 -420 200 -420 {lab=pcs}
N 200 -390 200 -370 {lab=pc}
N 200 -370 200 -350 {lab=pc}
N 240 -420 240 -370 {lab=pc}
N 240 -370 200 -370 {lab=pc}
N 200 -370 140 -370 {lab=pc}
C {lab_pin.sym} 140 -370 0 0 {name=l5 sig_type=std_logic lab=pc}
N 240 -320 360 -320 {lab=m}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 -420 2 0 {name=RC[6:0]
L=60.5
model=res_high_po_0p69
spiceprefix=X
mult=1
}
C {lab_pin.sym} 420 -420 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 380 -320 0 0 {name=MR
W=25
L=10
nf=1
mult=1
ad=7.25
pd=50.58
as=7.25
ps=50.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 400 -320 0 1 {name=l7 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 -240 2 0 {name=RR[6:0]
L=60.5
model=res_high_po_0p69
spiceprefix=X
mult=1
}
C {lab_pin.sym} 420 -240 0 1 {name=l8 sig_type=std_logic lab=vss}
T {RC, MR, RR: i_fc into the input
diode of the sink mirror, RC sets
the cascode gate (bias) above it.} 300 -120 0 0 0.15 0.15 {}
N 400 -370 400 -350 {lab=m}
N 360 -320 360 -370 {lab=m}
N 360 -370 400 -370 {lab=m}
N 400 -370 480 -370 {lab=m}
N 480 -370 480 -320 {lab=m}
N 480 -320 560 -320 {lab=m}
C {lab_wire.sym} 440 -370 0 0 {name=lw1 sig_type=std_logic lab=m}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 -540 2 0 {name=RPT[3:0]
L=52.8
model=res_high_po_0p69
spiceprefix=X
mult=1
}
C {lab_pin.sym} 620 -540 0 1 {name=l11 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 580 -440 0 0 {name=MPT[3:0]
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
C {lab_pin.sym} 600 -440 0 1 {name=l12 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 580 -320 0 0 {name=MNT[1:0]
W=16.5
L=10
nf=1
mult=1
ad=4.785
pd=33.58
as=4.785
ps=33.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 600 -320 0 1 {name=l13 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 -240 2 0 {name=RNT[5:0]
L=53.43
model=res_high_po_0p69
spiceprefix=X
mult=1
}
C {lab_pin.sym} 620 -240 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 -210 0 1 {name=l15 sig_type=std_logic lab=rnt[4:0],vss}
T {MPT, RPT: ptop diode
for the top sources.
MNT, RNT: sink copy
that feeds it, two 16.5/10
fingers (row height)} 560 -180 0 0 0.15 0.15 {}
N 560 -440 560 -390 {lab=ptop}
N 560 -390 600 -390 {lab=ptop}
N 600 -410 600 -390 {lab=ptop}
N 600 -390 600 -350 {lab=ptop}
N 600 -390 660 -390 {lab=ptop}
N 660 -390 660 -440 {lab=ptop}
N 660 -440 720 -440 {lab=ptop}
C {lab_wire.sym} 630 -390 0 0 {name=lw2 sig_type=std_logic lab=ptop}
T {side p} 760 -680 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 760 -540 2 0 {name=RTP[20:0]
L=60.5
model=res_high_po_0p69
spiceprefix=X
mult=1
}
C {lab_pin.sym} 780 -540 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 740 -440 0 0 {name=MTP[5:0]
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
C {lab_pin.sym} 760 -440 0 1 {name=l17 sig_type=std_logic lab=avdd}
T {fixed part of the top current,
200k (seven bars) and two 8/8
fingers a unit} 700 -660 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 -540 2 0 {name=RCTP[20:0]
L=60.5
model=res_high_po_0p69
spiceprefix=X
mult=1
}
C {lab_pin.sym} 1020 -540 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1020 -440 0 1 {name=MCTP[2:0]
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
C {lab_pin.sym} 1000 -440 0 0 {name=l19 sig_type=std_logic lab=avdd}
T {common-mode part, 0 to 6 uA:
three units cover the bias
mismatch of the fold} 1090 -590 0 0 0.15 0.15 {}
N 760 -410 760 -370 {lab=tp}
N 760 -370 940 -370 {lab=tp}
N 940 -370 1000 -370 {lab=tp}
N 1000 -410 1000 -370 {lab=tp}
N 1000 -370 1000 -330 {lab=tp}
N 940 -370 940 -300 {lab=tp}
N 940 -300 1000 -300 {lab=tp}
C {lab_wire.sym} 850 -370 0 0 {name=lw5 sig_type=std_logic lab=tp}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1020 -300 0 1 {name=MPCP[3:0]
W=8
L=2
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
T {PMOS cascode, four 8/2 fingers, bulk on tp keeps its
impact-ionisation current inside the
cascode at ss and -40 C} 1060 -290 0 0 0.15 0.15 {}
N 1000 -270 1000 -200 {lab=xp}
N 1000 -200 1000 -170 {lab=xp}
N 1000 -200 800 -200 {lab=xp}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1020 -140 0 1 {name=MCP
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
C {lab_pin.sym} 1000 -140 0 0 {name=l21 sig_type=std_logic lab=vss}
T {NMOS cascode} 1060 -130 0 0 0.15 0.15 {}
N 1000 -110 1000 -60 {lab=sump}
N 1000 -60 1000 -30 {lab=sump}
N 880 -60 1000 -60 {lab=sump}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1020 0 0 1 {name=MSP[9:0]
W=25
L=10
nf=1
mult=1
ad=7.25
pd=50.58
as=7.25
ps=50.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1000 0 0 0 {name=l22 sig_type=std_logic lab=vss}
T {NMOS sink, 2500 um2
a side for flicker noise} 800 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 100 2 0 {name=RDP[39:0]
L=64.58
model=res_high_po_0p69
spiceprefix=X
mult=1
}
C {lab_pin.sym} 1020 100 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 130 0 0 {name=l24 sig_type=std_logic lab=rdp[31:28],vss,rdp[27:24],vss,rdp[23:20],vss,rdp[19:16],vss,rdp[15:12],vss,rdp[11:8],vss,rdp[7:4],vss,rdp[3:0],vss}
T {19k degeneration, large area
so the two sides match: eight
units of five 64.6 um bars} 1060 110 0 0 0.15 0.15 {}
T {shared gates} 1240 -680 0 0 0.25 0.25 {}
N 1040 -440 1300 -440 {lab=cmc}
N 1300 -440 1560 -440 {lab=cmc}
N 1300 -490 1300 -440 {lab=cmc}
N 1040 -300 1300 -300 {lab=pc}
N 1300 -300 1560 -300 {lab=pc}
C {lab_pin.sym} 1300 -300 3 0 {name=l26 sig_type=std_logic lab=pc}
N 1040 -140 1300 -140 {lab=bias}
N 1300 -140 1560 -140 {lab=bias}
C {lab_pin.sym} 1300 -140 3 0 {name=l27 sig_type=std_logic lab=bias}
N 1040 0 1300 0 {lab=m}
N 1300 0 1560 0 {lab=m}
C {lab_pin.sym} 1300 0 3 0 {name=l28 sig_type=std_logic lab=m}
T {side n} 1680 -680 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1840 -540 2 1 {name=RTN[20:0]
L=60.5
model=res_high_po_0p69
spiceprefix=X
mult=1
}
C {lab_pin.sym} 1820 -540 0 0 {name=l29 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1860 -440 0 1 {name=MTN[5:0]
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
C {lab_pin.sym} 1840 -440 0 0 {name=l30 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1880 -440 0 1 {name=l31 sig_type=std_logic lab=ptop}
T {as MTP, RTP} 1900 -500 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1600 -540 2 1 {name=RCTN[20:0]
L=60.5
model=res_high_po_0p69
spiceprefix=X
mult=1
}
C {lab_pin.sym} 1580 -540 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1580 -440 0 0 {name=MCTN[2:0]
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
C {lab_pin.sym} 1600 -440 0 1 {name=l33 sig_type=std_logic lab=avdd}
T {as MCTP, RCTP} 1430 -590 0 0 0.15 0.15 {}
N 1840 -410 1840 -370 {lab=tn}
N 1840 -370 1660 -370 {lab=tn}
N 1660 -370 1600 -370 {lab=tn}
N 1600 -410 1600 -370 {lab=tn}
N 1600 -370 1600 -330 {lab=tn}
N 1660 -370 1660 -300 {lab=tn}
N 1660 -300 1600 -300 {lab=tn}
C {lab_wire.sym} 1710 -370 0 0 {name=lw9 sig_type=std_logic lab=tn}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1580 -300 0 0 {name=MPCN[3:0]
W=8
L=2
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
T {as MPCP} 1700 -290 0 0 0.15 0.15 {}
N 1600 -270 1600 -200 {lab=xn}
N 1600 -200 1600 -170 {lab=xn}
N 1600 -200 1800 -200 {lab=xn}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1580 -140 0 0 {name=MCN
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
C {lab_pin.sym} 1600 -140 0 1 {name=l35 sig_type=std_logic lab=vss}
T {as MCP} 1460 -130 0 0 0.15 0.15 {}
N 1600 -110 1600 -60 {lab=sumn}
N 1600 -60 1600 -30 {lab=sumn}
N 1600 -60 1720 -60 {lab=sumn}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1580 0 0 0 {name=MSN[9:0]
W=25
L=10
nf=1
mult=1
ad=7.25
pd=50.58
as=7.25
ps=50.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1600 0 0 1 {name=l36 sig_type=std_logic lab=vss}
T {as MSP} 1700 30 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1600 100 2 1 {name=RDN[39:0]
L=64.58
model=res_high_po_0p69
spiceprefix=X
mult=1
}
C {lab_pin.sym} 1580 100 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 130 0 1 {name=l38 sig_type=std_logic lab=rdn[31:28],vss,rdn[27:24],vss,rdn[23:20],vss,rdn[19:16],vss,rdn[15:12],vss,rdn[11:8],vss,rdn[7:4],vss,rdn[3:0],vss}
T {as RDP} 1460 110 0 0 0.15 0.15 {}
C {lab_pin.sym} 200 -540 0 0 {name=lrpdt sig_type=std_logic lab=avdd,rpd[8:0]}
C {lab_pin.sym} 200 -480 0 0 {name=lrpdb sig_type=std_logic lab=rpd[8:0],pcs}

C {lab_pin.sym} 200 -290 0 0 {name=lrpd2458 sig_type=std_logic lab=mpc}
C {lab_pin.sym} 200 -270 0 0 {name=lrpd2t sig_type=std_logic lab=mpc,rpd2[5:0]}
C {lab_pin.sym} 400 -450 0 0 {name=lrct sig_type=std_logic lab=bias,rc[5:0]}
C {lab_pin.sym} 400 -390 0 0 {name=lrcb sig_type=std_logic lab=rc[5:0],m}

C {lab_pin.sym} 400 -290 0 0 {name=lrr459 sig_type=std_logic lab=mr}
C {lab_pin.sym} 400 -270 0 0 {name=lrrt sig_type=std_logic lab=mr,rr[5:0]}
C {lab_pin.sym} 400 -210 0 0 {name=lrrb sig_type=std_logic lab=rr[5:0],vss}

C {lab_pin.sym} 600 -470 0 0 {name=lrpt461 sig_type=std_logic lab=pts}
C {lab_pin.sym} 600 -570 0 0 {name=lrptt sig_type=std_logic lab=avdd,rpt[2:0]}
C {lab_pin.sym} 600 -510 0 0 {name=lrptb sig_type=std_logic lab=rpt[2:0],pts}

C {lab_pin.sym} 600 -290 0 0 {name=lrnt464 sig_type=std_logic lab=mt}
C {lab_pin.sym} 600 -270 0 0 {name=lrntt sig_type=std_logic lab=mt,rnt[4:0]}

C {lab_pin.sym} 760 -470 0 0 {name=lrtp464 sig_type=std_logic lab=tsp[2:0],tsp[2:0]}
C {lab_pin.sym} 760 -570 0 0 {name=lrtpt sig_type=std_logic lab=avdd,rtp[17:12],avdd,rtp[11:6],avdd,rtp[5:0]}
C {lab_pin.sym} 760 -510 0 0 {name=lrtpb sig_type=std_logic lab=rtp[17:12],tsp[2],rtp[11:6],tsp[1],rtp[5:0],tsp[0]}

C {lab_pin.sym} 1000 -470 0 0 {name=lrctp465 sig_type=std_logic lab=tcp[2:0]}
C {lab_pin.sym} 1000 -570 0 0 {name=lrctpt sig_type=std_logic lab=avdd,rctp[17:12],avdd,rctp[11:6],avdd,rctp[5:0]}
C {lab_pin.sym} 1000 -510 0 0 {name=lrctpb sig_type=std_logic lab=rctp[17:12],tcp[2],rctp[11:6],tcp[1],rctp[5:0],tcp[0]}

C {lab_pin.sym} 1840 -470 0 0 {name=lrtn466 sig_type=std_logic lab=tsn[2:0],tsn[2:0]}
C {lab_pin.sym} 1840 -570 0 0 {name=lrtnt sig_type=std_logic lab=avdd,rtn[17:12],avdd,rtn[11:6],avdd,rtn[5:0]}
C {lab_pin.sym} 1840 -510 0 0 {name=lrtnb sig_type=std_logic lab=rtn[17:12],tsn[2],rtn[11:6],tsn[1],rtn[5:0],tsn[0]}

C {lab_pin.sym} 1600 -470 0 0 {name=lrctn467 sig_type=std_logic lab=tcn[2:0]}
C {lab_pin.sym} 1600 -570 0 0 {name=lrctnt sig_type=std_logic lab=avdd,rctn[17:12],avdd,rctn[11:6],avdd,rctn[5:0]}
C {lab_pin.sym} 1600 -510 0 0 {name=lrctnb sig_type=std_logic lab=rctn[17:12],tcn[2],rctn[11:6],tcn[1],rctn[5:0],tcn[0]}

C {lab_pin.sym} 1000 30 0 0 {name=lrdp469 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1000 70 0 0 {name=lrdpt sig_type=std_logic lab=dp,rdp[31:28],dp,rdp[27:24],dp,rdp[23:20],dp,rdp[19:16],dp,rdp[15:12],dp,rdp[11:8],dp,rdp[7:4],dp,rdp[3:0]}

C {lab_pin.sym} 1600 30 0 0 {name=lrdn470 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1600 70 0 0 {name=lrdnt sig_type=std_logic lab=dn,rdn[31:28],dn,rdn[27:24],dn,rdn[23:20],dn,rdn[19:16],dn,rdn[15:12],dn,rdn[11:8],dn,rdn[7:4],dn,rdn[3:0]}
C {lab_pin.sym} 200 -470 0 0 {name=lpcs sig_type=std_logic lab=pcs}
