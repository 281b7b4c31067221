v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 1 {name=p1 lab=avdd}
C {iopin.sym} -400 20 0 1 {name=p2 lab=dvdd}
C {iopin.sym} -400 40 0 1 {name=p3 lab=vref}
C {iopin.sym} -400 60 0 1 {name=p4 lab=vss}
T {supply dividers} -80 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 60 0 0 {name=RA1[85:0]
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 0 30 0 0 {name=l1 sig_type=std_logic lab=avdd,ra1[84:0]}
C {lab_pin.sym} -20 60 0 0 {name=l2 sig_type=std_logic lab=vss}
T {86 units: atap is 66/152 of avdd,
so vref/2 at avdd 2.885 V} 30 35 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 160 0 0 {name=RA2[5:0]
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} -20 160 0 0 {name=l3 sig_type=std_logic lab=vss}
T {6 units: ltap is 60/152 of avdd} 30 150 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 260 0 0 {name=RA3[59:0]
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} -20 260 0 0 {name=l4 sig_type=std_logic lab=vss}
T {60 units, 153 in all (6.2 M):
0.53 uA at 3.3 V. Units of
0.35 x 40 um throughout} 30 235 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 360 0 0 {name=RAH
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} -20 360 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 390 0 0 {name=l6 sig_type=std_logic lab=vss}
T {one unit in series once avdd
is good: 29 mV hysteresis} 30 400 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 360 0 0 {name=MH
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
C {lab_pin.sym} 280 390 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 360 0 1 {name=l8 sig_type=std_logic lab=vss}
T {shorts RAH while avdd
is bad, 2 k on} 290 300 0 0 0.12 0.12 {}
N 0 310 0 330 {lab=hb}
N 0 310 280 310 {lab=hb}
N 280 310 280 330 {lab=hb}
N 0 110 -80 110 {lab=atap}
N -80 110 -80 660 {lab=atap}
N 0 210 -60 210 {lab=ltap}
N -60 210 -60 640 {lab=ltap}
N 240 360 240 720 {lab=bad_a}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 60 0 0 {name=RV1[61:0]
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 500 30 0 0 {name=l9 sig_type=std_logic lab=vref,rv1[60:0]}
C {lab_pin.sym} 480 60 0 0 {name=l10 sig_type=std_logic lab=vss}
T {62 units each, equal halves:
rtap is vref/2, 0.5 uA from vref} 530 35 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 160 0 0 {name=RV2[61:0]
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 480 160 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 190 0 0 {name=l12 sig_type=std_logic lab=rv2[60:0],vss}
T {as RV1, a pair for the ratio} 530 150 0 0 0.12 0.12 {}
N 500 110 420 110 {lab=rtap}
N 420 110 420 680 {lab=rtap}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 60 0 0 {name=RD1[19:0]
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 1000 30 0 0 {name=l13 sig_type=std_logic lab=dvdd,rd1[18:0]}
C {lab_pin.sym} 980 60 0 0 {name=l14 sig_type=std_logic lab=vss}
T {20 units, 84 in all (3.4 M):
0.53 uA from dvdd} 1030 35 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 160 0 0 {name=RD2[54:0]
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 980 160 0 0 {name=l15 sig_type=std_logic lab=vss}
T {55 units: dtap is 55/75 of dvdd
while bad: rising trip 1.26 V at tt} 1030 135 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 260 0 0 {name=RDH[8:0]
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 980 260 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 290 0 0 {name=l17 sig_type=std_logic lab=rdh[7:0],vss}
T {9 units in series once dvdd
is good: 50 mV hysteresis} 1030 300 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 260 0 0 {name=MHD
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
C {lab_pin.sym} 1320 290 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 260 0 1 {name=l19 sig_type=std_logic lab=vss}
T {shorts RDH while
dvdd is bad} 1330 300 0 0 0.12 0.12 {}
N 1000 110 920 110 {lab=dtap}
N 920 110 920 700 {lab=dtap}
N 1000 210 1320 210 {lab=hd}
N 1320 210 1320 230 {lab=hd}
N 1280 260 1280 740 {lab=bad_d}
T {bias} 1560 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 330 0 0 {name=MU[6:1]
W=0.42
L=20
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
C {lab_pin.sym} 1620 300 0 1 {name=l20 sig_type=std_logic lab=s[5:1],avdd}
C {lab_pin.sym} 1620 360 0 1 {name=l21 sig_type=std_logic lab=nb,s[5:1]}
C {lab_pin.sym} 1580 330 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 330 0 1 {name=l25 sig_type=std_logic lab=avdd}
T {gate at vss, six in series
(MU[6] on nb): 0.26 uA at tt,
flowing from any avdd. Four drew
2.16 uA in all at ff, -40 C, 3.6 V} 1640 260 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 450 0 0 {name=MB5
W=2
L=8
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
C {lab_pin.sym} 1620 480 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 450 0 1 {name=l27 sig_type=std_logic lab=vss}
T {reference diode} 1640 490 0 0 0.12 0.12 {}
N 1620 390 1620 420 {lab=nb}
N 1580 390 1620 390 {lab=nb}
N 1580 390 1580 450 {lab=nb}
N 1620 390 1860 390 {lab=nb}
N 1860 390 1860 450 {lab=nb}
N 1860 450 1880 450 {lab=nb}
N 1860 450 1860 620 {lab=nb}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 450 0 0 {name=MB6
W=0.5
L=8
nf=1
mult=1
ad=0.15
pd=1.58
as=0.15
ps=1.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1920 480 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 450 0 1 {name=l29 sig_type=std_logic lab=vss}
T {a quarter of the
reference into pb} 1980 440 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 330 0 0 {name=MB7
W=1
L=8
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
C {lab_pin.sym} 1920 300 0 1 {name=l30 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1920 330 0 1 {name=l31 sig_type=std_logic lab=avdd}
T {pull-up diode} 1980 320 0 0 0.12 0.12 {}
N 1920 360 1920 390 {lab=pb}
N 1920 390 1920 420 {lab=pb}
N 1880 330 1880 390 {lab=pb}
N 1880 390 1920 390 {lab=pb}
N 1920 390 1960 390 {lab=pb}
N 1960 390 1960 600 {lab=pb}
T {avdd comparator against vref} 2160 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 300 0 0 {name=M2[1:0]
W=2
L=4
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
C {lab_pin.sym} 2320 300 0 1 {name=l32 sig_type=std_logic lab=vss}
T {vref/2 side, two 2/4 fingers
about a shared source, 16 um2
against offset} 2120 240 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2600 300 0 1 {name=M1[1:0]
W=2
L=4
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
C {lab_pin.sym} 2580 300 0 0 {name=l33 sig_type=std_logic lab=vss}
T {atap side, as M2} 2600 345 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2340 200 0 1 {name=M3
W=1
L=4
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
C {lab_pin.sym} 2320 170 0 0 {name=l34 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2320 200 0 0 {name=l35 sig_type=std_logic lab=avdd}
T {mirror diode, long
for matching} 2200 100 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2560 200 0 0 {name=M4
W=1
L=4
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
C {lab_pin.sym} 2580 170 0 1 {name=l36 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2580 200 0 1 {name=l37 sig_type=std_logic lab=avdd}
T {mirror output: o1 is high
(bad) while atap < rtap} 2480 100 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2430 420 0 0 {name=MT
W=0.5
L=8
nf=1
mult=1
ad=0.15
pd=1.58
as=0.15
ps=1.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2450 450 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2450 420 0 1 {name=l39 sig_type=std_logic lab=vss}
T {tail, a quarter of
the reference} 2470 460 0 0 0.12 0.12 {}
N 2320 230 2320 250 {lab=m}
N 2320 250 2320 270 {lab=m}
N 2320 250 2450 250 {lab=m}
N 2450 250 2450 200 {lab=m}
N 2360 200 2450 200 {lab=m}
N 2450 200 2540 200 {lab=m}
N 2580 230 2580 250 {lab=o1}
N 2580 250 2580 270 {lab=o1}
N 2580 250 2680 250 {lab=o1}
N 2680 250 2780 250 {lab=o1}
N 2320 330 2320 360 {lab=cs}
N 2320 360 2450 360 {lab=cs}
N 2580 330 2580 360 {lab=cs}
N 2580 360 2450 360 {lab=cs}
N 2450 360 2450 390 {lab=cs}
N 1860 620 2410 620 {lab=nb}
N 2410 620 2410 420 {lab=nb}
N 2280 300 2260 300 {lab=rtap}
N 2260 300 2260 400 {lab=rtap}
N 2260 400 2260 680 {lab=rtap}
N 420 680 2260 680 {lab=rtap}
N 2260 680 3880 680 {lab=rtap}
N -80 660 2640 660 {lab=atap}
N 2640 660 2640 400 {lab=atap}
N 2640 400 2640 300 {lab=atap}
N 2640 300 2620 300 {lab=atap}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 200 0 0 {name=IA1
W=0.42
L=2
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
C {lab_pin.sym} 2820 170 0 1 {name=l43 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2820 200 0 1 {name=l44 sig_type=std_logic lab=avdd}
T {L 2 against crowbar
current near the trip} 2760 100 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 300 0 0 {name=IA2
W=0.42
L=2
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
C {lab_pin.sym} 2820 330 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 300 0 1 {name=l46 sig_type=std_logic lab=vss}
T {as IA1} 2840 345 0 0 0.12 0.12 {}
N 2780 200 2780 250 {lab=o1}
N 2780 250 2780 300 {lab=o1}
N 2820 230 2820 250 {lab=ok_a}
N 2820 250 2820 270 {lab=ok_a}
N 2820 250 2900 250 {lab=ok_a}
N 2900 250 2980 250 {lab=ok_a}
N 2900 250 2900 780 {lab=ok_a}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 200 0 0 {name=IA3
W=0.42
L=1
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
C {lab_pin.sym} 3020 170 0 1 {name=l47 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 3020 200 0 1 {name=l48 sig_type=std_logic lab=avdd}
T {drives the hysteresis
switch MH} 3100 160 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 300 0 0 {name=IA4
W=0.42
L=1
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
C {lab_pin.sym} 3020 330 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 300 0 1 {name=l50 sig_type=std_logic lab=vss}
T {as IA3} 3100 300 0 0 0.12 0.12 {}
N 2980 200 2980 250 {lab=ok_a}
N 2980 250 2980 300 {lab=ok_a}
N 3020 230 3020 250 {lab=bad_a}
N 3020 250 3020 270 {lab=bad_a}
N 3020 250 3080 250 {lab=bad_a}
N 3080 250 3080 720 {lab=bad_a}
N 240 720 3080 720 {lab=bad_a}
T {threshold detectors: avdd alive, vref present, dvdd} 3340 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3400 200 0 0 {name=MLU
W=0.75
L=8
nf=1
mult=1
ad=0.22
pd=2.08
as=0.22
ps=2.08
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 3420 170 0 1 {name=l51 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 3420 200 0 1 {name=l52 sig_type=std_logic lab=avdd}
T {pull-up, three quarters
of the pb branch} 3440 110 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3400 300 0 0 {name=ML
W=0.42
L=8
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
C {lab_pin.sym} 3420 330 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3420 300 0 1 {name=l54 sig_type=std_logic lab=vss}
T {avdd above about 2.1 V
at tt: below that the
comparator is not trusted} 3430 350 0 0 0.12 0.12 {}
N 3420 230 3420 250 {lab=bl}
N 3420 250 3420 270 {lab=bl}
N 3420 250 3580 250 {lab=bl}
N 3360 600 3360 200 {lab=pb}
N 3360 200 3380 200 {lab=pb}
N 3380 300 3380 640 {lab=ltap}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3600 200 0 0 {name=IL1
W=0.42
L=2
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
C {lab_pin.sym} 3620 170 0 1 {name=l55 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 3620 200 0 1 {name=l56 sig_type=std_logic lab=avdd}
T {L 2 against crowbar} 3640 110 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3600 300 0 0 {name=IL2
W=0.42
L=2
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
C {lab_pin.sym} 3620 330 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3620 300 0 1 {name=l58 sig_type=std_logic lab=vss}
T {as IL1} 3640 345 0 0 0.12 0.12 {}
N 3580 200 3580 250 {lab=bl}
N 3580 250 3580 300 {lab=bl}
N 3620 230 3620 250 {lab=ok_l}
N 3620 250 3620 270 {lab=ok_l}
N 3620 250 3720 250 {lab=ok_l}
N 3720 250 3720 800 {lab=ok_l}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3900 200 0 0 {name=MVU
W=0.75
L=8
nf=1
mult=1
ad=0.22
pd=2.08
as=0.22
ps=2.08
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 3920 170 0 1 {name=l59 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 3920 200 0 1 {name=l60 sig_type=std_logic lab=avdd}
T {pull-up, as MLU} 3940 110 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3900 300 0 0 {name=MV
W=0.42
L=20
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
C {lab_pin.sym} 3920 330 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3920 300 0 1 {name=l62 sig_type=std_logic lab=vss}
T {L 20 so vref/2 trips
it near vref 2.0 V} 3930 350 0 0 0.12 0.12 {}
N 3920 230 3920 250 {lab=bv}
N 3920 250 3920 270 {lab=bv}
N 3920 250 4080 250 {lab=bv}
N 3860 600 3860 200 {lab=pb}
N 3860 200 3880 200 {lab=pb}
N 3880 300 3880 680 {lab=rtap}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4100 200 0 0 {name=IV1
W=0.42
L=2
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
C {lab_pin.sym} 4120 170 0 1 {name=l63 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 4120 200 0 1 {name=l64 sig_type=std_logic lab=avdd}
T {L 2 against crowbar} 4140 110 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4100 300 0 0 {name=IV2
W=0.42
L=2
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
C {lab_pin.sym} 4120 330 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4120 300 0 1 {name=l66 sig_type=std_logic lab=vss}
T {as IV1} 4140 345 0 0 0.12 0.12 {}
N 4080 200 4080 250 {lab=bv}
N 4080 250 4080 300 {lab=bv}
N 4120 230 4120 250 {lab=ok_v}
N 4120 250 4120 270 {lab=ok_v}
N 4120 250 4220 250 {lab=ok_v}
N 4220 250 4220 820 {lab=ok_v}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4400 200 0 0 {name=MDU
W=0.75
L=8
nf=1
mult=1
ad=0.22
pd=2.08
as=0.22
ps=2.08
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 4420 170 0 1 {name=l67 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 4420 200 0 1 {name=l68 sig_type=std_logic lab=avdd}
T {pull-up, as MLU} 4440 110 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4400 300 0 0 {name=MD
W=0.42
L=8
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
C {lab_pin.sym} 4420 330 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4420 300 0 1 {name=l70 sig_type=std_logic lab=vss}
T {trips near 0.93 V,
1.27 V of dvdd at tt} 4460 470 0 0 0.12 0.12 {}
N 4420 230 4420 250 {lab=bd}
N 4420 250 4420 270 {lab=bd}
N 4420 250 4580 250 {lab=bd}
N 4360 600 4360 200 {lab=pb}
N 4360 200 4380 200 {lab=pb}
N 4380 300 4380 400 {lab=dtap}
N 4380 400 4380 700 {lab=dtap}
N 920 700 4380 700 {lab=dtap}
N 1960 600 3360 600 {lab=pb}
N 3360 600 3860 600 {lab=pb}
N 3860 600 4360 600 {lab=pb}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4600 200 0 0 {name=ID1
W=0.42
L=2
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
C {lab_pin.sym} 4620 170 0 1 {name=l72 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 4620 200 0 1 {name=l73 sig_type=std_logic lab=avdd}
T {L 2 against crowbar} 4640 110 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4600 300 0 0 {name=ID2
W=0.42
L=2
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
C {lab_pin.sym} 4620 330 0 1 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4620 300 0 1 {name=l75 sig_type=std_logic lab=vss}
T {as ID1} 4640 345 0 0 0.12 0.12 {}
N 4580 200 4580 250 {lab=bd}
N 4580 250 4580 300 {lab=bd}
N 4620 230 4620 250 {lab=ok_d}
N 4620 250 4620 270 {lab=ok_d}
N 4620 250 4700 250 {lab=ok_d}
N 4700 250 4780 250 {lab=ok_d}
N 4700 250 4700 840 {lab=ok_d}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4800 200 0 0 {name=ID3
W=0.42
L=1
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
C {lab_pin.sym} 4820 170 0 1 {name=l76 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 4820 200 0 1 {name=l77 sig_type=std_logic lab=avdd}
T {drives the hysteresis
switch MHD} 4900 160 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4800 300 0 0 {name=ID4
W=0.42
L=1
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
C {lab_pin.sym} 4820 330 0 1 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4820 300 0 1 {name=l79 sig_type=std_logic lab=vss}
T {as ID3} 4900 300 0 0 0.12 0.12 {}
N 4780 200 4780 250 {lab=ok_d}
N 4780 250 4780 300 {lab=ok_d}
N 4820 230 4820 250 {lab=bad_d}
N 4820 250 4820 270 {lab=bad_d}
N 4820 250 4880 250 {lab=bad_d}
N 4880 250 4880 740 {lab=bad_d}
N 1280 740 4880 740 {lab=bad_d}
T {all good} 5060 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5100 200 0 0 {name=MG1
W=0.42
L=1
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
C {lab_pin.sym} 5120 170 0 1 {name=l80 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 5120 200 0 1 {name=l81 sig_type=std_logic lab=avdd}
T {nand4 pull-up, one a
detector: clear is high
while any is bad} 5020 60 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5250 200 0 0 {name=MG2
W=0.42
L=1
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
C {lab_pin.sym} 5270 170 0 1 {name=l82 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 5270 200 0 1 {name=l83 sig_type=std_logic lab=avdd}
T {as MG1} 5290 130 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5400 200 0 0 {name=MG3
W=0.42
L=1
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
C {lab_pin.sym} 5420 170 0 1 {name=l84 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 5420 200 0 1 {name=l85 sig_type=std_logic lab=avdd}
T {as MG1} 5440 130 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5550 200 0 0 {name=MG4
W=0.42
L=1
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
C {lab_pin.sym} 5570 170 0 1 {name=l86 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 5570 200 0 1 {name=l87 sig_type=std_logic lab=avdd}
T {as MG1} 5590 130 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5700 320 0 0 {name=MG5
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
C {lab_pin.sym} 5720 320 0 1 {name=l88 sig_type=std_logic lab=vss}
T {series pull-down, wide
so four in a stack still
beat one pull-up} 5760 330 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5700 410 0 0 {name=MG6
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
C {lab_pin.sym} 5720 410 0 1 {name=l89 sig_type=std_logic lab=vss}
T {as MG5} 5760 420 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5700 500 0 0 {name=MG7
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
C {lab_pin.sym} 5720 500 0 1 {name=l90 sig_type=std_logic lab=vss}
T {as MG5} 5760 510 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5700 590 0 0 {name=MG8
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
C {lab_pin.sym} 5720 590 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5720 620 0 1 {name=l92 sig_type=std_logic lab=vss}
T {as MG5} 5760 580 0 0 0.12 0.12 {}
N 5120 230 5120 260 {lab=clear}
N 5270 230 5270 260 {lab=clear}
N 5420 230 5420 260 {lab=clear}
N 5570 230 5570 260 {lab=clear}
N 5120 260 5270 260 {lab=clear}
N 5270 260 5420 260 {lab=clear}
N 5420 260 5570 260 {lab=clear}
N 5570 260 5720 260 {lab=clear}
N 5720 260 5720 290 {lab=clear}
N 5720 260 5800 260 {lab=clear}
N 5800 260 5920 260 {lab=clear}
N 5720 350 5720 380 {lab=g1}
N 5720 440 5720 470 {lab=g2}
N 5720 530 5720 560 {lab=g3}
N 2900 780 5060 780 {lab=ok_a}
N 5060 780 5060 320 {lab=ok_a}
N 5060 320 5060 200 {lab=ok_a}
N 5060 200 5080 200 {lab=ok_a}
N 5060 320 5680 320 {lab=ok_a}
N 3720 800 5210 800 {lab=ok_l}
N 5210 800 5210 410 {lab=ok_l}
N 5210 410 5210 200 {lab=ok_l}
N 5210 200 5230 200 {lab=ok_l}
N 5210 410 5680 410 {lab=ok_l}
N 4220 820 5360 820 {lab=ok_v}
N 5360 820 5360 500 {lab=ok_v}
N 5360 500 5360 200 {lab=ok_v}
N 5360 200 5380 200 {lab=ok_v}
N 5360 500 5680 500 {lab=ok_v}
N 4700 840 5510 840 {lab=ok_d}
N 5510 840 5510 590 {lab=ok_d}
N 5510 590 5510 200 {lab=ok_d}
N 5510 200 5530 200 {lab=ok_d}
N 5510 590 5680 590 {lab=ok_d}
T {delay} 5960 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6000 200 0 0 {name=MS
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
C {lab_pin.sym} 6020 170 0 1 {name=l94 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 6020 200 0 1 {name=l95 sig_type=std_logic lab=avdd}
T {charges the timer only while clear
is low; off at low avdd, where
clear is not driven} 6060 90 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 6020 300 0 0 {name=RC[89:0]
L=100
model=res_high_po_0p69
spiceprefix=X
mult=1
}
C {lab_pin.sym} 6000 300 0 0 {name=l96 sig_type=std_logic lab=vss}
T {90 units of 0.69 x 100 um, 4.24 M:
with 20 pF, release 46 to 70 us
after the last detector} 6050 290 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6000 440 0 0 {name=MC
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
C {lab_pin.sym} 6020 470 0 1 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6020 440 0 1 {name=l98 sig_type=std_logic lab=vss}
T {restarts the delay on any bad detector} 5900 500 0 0 0.12 0.12 {}
N 5920 260 5920 200 {lab=clear}
N 5920 200 5980 200 {lab=clear}
N 5920 260 5920 440 {lab=clear}
N 5920 440 5980 440 {lab=clear}
N 6020 380 6020 410 {lab=timer}
N 6020 380 6120 380 {lab=timer}
N 6120 380 6120 410 {lab=timer}
N 6120 380 6580 380 {lab=timer}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6120 440 0 0 {name=C[4:1] model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X
}
C {lab_pin.sym} 6120 470 0 0 {name=l99 sig_type=std_logic lab=vss}
T {C[4:1]: four 5 pF units, 20 pF} 6140 500 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6600 330 0 0 {name=MP3
W=1.2
L=4
nf=1
mult=1
ad=0.35
pd=2.98
as=0.35
ps=2.98
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 6620 300 0 1 {name=l103 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 6620 330 0 1 {name=l104 sig_type=std_logic lab=avdd}
T {three times wider than MN3:
trip near avdd/2} 6560 220 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6600 430 0 0 {name=MN3
W=0.42
L=4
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
C {lab_pin.sym} 6620 460 0 1 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6620 430 0 1 {name=l106 sig_type=std_logic lab=vss}
T {long for low crowbar current
while the timer ramps} 6560 480 0 0 0.12 0.12 {}
N 6580 330 6580 380 {lab=timer}
N 6580 380 6580 430 {lab=timer}
N 6620 360 6620 380 {lab=late}
N 6620 380 6620 400 {lab=late}
N 6620 380 6780 380 {lab=late}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6800 330 0 0 {name=MP4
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
C {lab_pin.sym} 6820 300 0 1 {name=l107 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 6820 330 0 1 {name=l108 sig_type=std_logic lab=avdd}
T {weak, so ready stays
low while avdd ramps} 6780 220 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6800 430 0 0 {name=MN4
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
C {lab_pin.sym} 6820 460 0 1 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6820 430 0 1 {name=l110 sig_type=std_logic lab=vss}
T {strong, for the same} 6780 480 0 0 0.12 0.12 {}
N 6780 330 6780 380 {lab=late}
N 6780 380 6780 430 {lab=late}
N 6820 360 6820 380 {lab=ready}
N 6820 380 6820 400 {lab=ready}
N 6820 380 6980 380 {lab=ready}
T {reset on dvdd} 7000 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7020 300 0 0 {name=MP5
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
C {lab_pin.sym} 7040 270 0 1 {name=l111 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} 7040 300 0 1 {name=l112 sig_type=std_logic lab=dvdd}
T {hold is high unless ready
is high and avdd is up} 6980 170 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7200 300 0 1 {name=MP5B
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
C {lab_pin.sym} 7180 270 0 0 {name=l113 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} 7180 300 0 0 {name=l114 sig_type=std_logic lab=dvdd}
T {pulls hold up on dvdd alone
while ltap is low} 7180 110 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 7020 420 0 0 {name=MN5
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
C {lab_pin.sym} 7040 420 0 1 {name=l115 sig_type=std_logic lab=vss}
T {ready input} 7060 440 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 7020 510 0 0 {name=MN5B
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
C {lab_pin.sym} 7040 540 0 1 {name=l116 sig_type=std_logic lab=vss}
C {lab_pin.sym} 7040 510 0 1 {name=l117 sig_type=std_logic lab=vss}
T {off below about 2 V of avdd,
where ready is not driven} 7060 560 0 0 0.12 0.12 {}
N 6980 380 6980 300 {lab=ready}
N 6980 300 7000 300 {lab=ready}
N 6980 380 6980 420 {lab=ready}
N 6980 420 7000 420 {lab=ready}
N 7040 330 7040 350 {lab=hold}
N 7040 350 7040 390 {lab=hold}
N 7040 350 7180 350 {lab=hold}
N 7180 350 7180 330 {lab=hold}
N 7180 350 7290 350 {lab=hold}
N 7290 350 7380 350 {lab=hold}
N 7040 450 7040 480 {lab=n5}
N 3380 640 6960 640 {lab=ltap}
N -60 640 3380 640 {lab=ltap}
N 6960 640 7260 640 {lab=ltap}
N 6960 640 6960 560 {lab=ltap}
N 6960 560 6960 510 {lab=ltap}
N 6960 510 7000 510 {lab=ltap}
N 7260 640 7260 300 {lab=ltap}
N 7260 300 7220 300 {lab=ltap}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7400 300 0 0 {name=MP6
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
C {lab_pin.sym} 7420 270 0 1 {name=l120 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} 7420 300 0 1 {name=l121 sig_type=std_logic lab=dvdd}
T {output driver} 7440 230 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 7400 420 0 0 {name=MN6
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
C {lab_pin.sym} 7420 450 0 1 {name=l122 sig_type=std_logic lab=vss}
C {lab_pin.sym} 7420 420 0 1 {name=l123 sig_type=std_logic lab=vss}
T {output driver} 7440 470 0 0 0.12 0.12 {}
N 7380 300 7380 350 {lab=hold}
N 7380 350 7380 420 {lab=hold}
N 7420 330 7420 360 {lab=rst_n}
N 7420 360 7420 390 {lab=rst_n}
N 7420 360 7500 360 {lab=rst_n}
N 7500 360 7580 360 {lab=rst_n}
C {iopin.sym} 7580 360 0 0 {name=p5 lab=rst_n}
C {lab_wire.sym} 2640 400 0 0 {name=lw1 sig_type=std_logic lab=atap}
C {lab_wire.sym} 3380 640 0 0 {name=lw2 sig_type=std_logic lab=ltap}
C {lab_wire.sym} 2260 400 0 0 {name=lw3 sig_type=std_logic lab=rtap}
C {lab_wire.sym} 4380 400 0 0 {name=lw4 sig_type=std_logic lab=dtap}
C {lab_wire.sym} 0 310 0 0 {name=lw5 sig_type=std_logic lab=hb}
C {lab_wire.sym} 1000 210 0 0 {name=lw6 sig_type=std_logic lab=hd}
C {lab_wire.sym} 1860 450 0 0 {name=lw7 sig_type=std_logic lab=nb}
C {lab_wire.sym} 1960 390 0 0 {name=lw8 sig_type=std_logic lab=pb}
C {lab_wire.sym} 2450 250 0 0 {name=lw9 sig_type=std_logic lab=m}
C {lab_wire.sym} 2450 360 0 0 {name=lw10 sig_type=std_logic lab=cs}
C {lab_wire.sym} 2680 250 0 0 {name=lw11 sig_type=std_logic lab=o1}
C {lab_wire.sym} 2900 250 0 0 {name=lw12 sig_type=std_logic lab=ok_a}
C {lab_wire.sym} 3080 250 0 0 {name=lw13 sig_type=std_logic lab=bad_a}
C {lab_wire.sym} 3420 250 0 0 {name=lw14 sig_type=std_logic lab=bl}
C {lab_wire.sym} 3720 250 0 0 {name=lw15 sig_type=std_logic lab=ok_l}
C {lab_wire.sym} 3920 250 0 0 {name=lw16 sig_type=std_logic lab=bv}
C {lab_wire.sym} 4220 250 0 0 {name=lw17 sig_type=std_logic lab=ok_v}
C {lab_wire.sym} 4420 250 0 0 {name=lw18 sig_type=std_logic lab=bd}
C {lab_wire.sym} 4700 250 0 0 {name=lw19 sig_type=std_logic lab=ok_d}
C {lab_wire.sym} 4880 250 0 0 {name=lw20 sig_type=std_logic lab=bad_d}
C {lab_wire.sym} 5920 260 0 0 {name=lw21 sig_type=std_logic lab=clear}
C {lab_wire.sym} 6580 380 0 0 {name=lw22 sig_type=std_logic lab=timer}
C {lab_wire.sym} 6780 380 0 0 {name=lw23 sig_type=std_logic lab=late}
C {lab_wire.sym} 6980 380 0 0 {name=lw24 sig_type=std_logic lab=ready}
C {lab_wire.sym} 7290 350 0 0 {name=lw25 sig_type=std_logic lab=hold}
C {lab_pin.sym} 0 90 0 0 {name=l301 sig_type=std_logic lab=ra1[84:0],atap}
C {lab_pin.sym} 0 130 0 0 {name=l302 sig_type=std_logic lab=atap,ra2[4:0]}
C {lab_pin.sym} 0 190 0 0 {name=l303 sig_type=std_logic lab=ra2[4:0],ltap}
C {lab_pin.sym} 0 230 0 0 {name=l304 sig_type=std_logic lab=ltap,ra3[58:0]}
C {lab_pin.sym} 0 290 0 0 {name=l305 sig_type=std_logic lab=ra3[58:0],hb}
C {lab_pin.sym} 500 90 0 0 {name=l306 sig_type=std_logic lab=rv1[60:0],rtap}
C {lab_pin.sym} 500 130 0 0 {name=l307 sig_type=std_logic lab=rtap,rv2[60:0]}
C {lab_pin.sym} 1000 90 0 0 {name=l308 sig_type=std_logic lab=rd1[18:0],dtap}
C {lab_pin.sym} 1000 130 0 0 {name=l309 sig_type=std_logic lab=dtap,rd2[53:0]}
C {lab_pin.sym} 1000 190 0 0 {name=l310 sig_type=std_logic lab=rd2[53:0],hd}
C {lab_pin.sym} 1000 230 0 0 {name=l311 sig_type=std_logic lab=hd,rdh[7:0]}
C {lab_pin.sym} 6020 270 0 0 {name=l312 sig_type=std_logic lab=tr,rc[88:0]}
C {lab_pin.sym} 6020 330 0 0 {name=l313 sig_type=std_logic lab=rc[88:0],timer}
C {lab_pin.sym} 6020 230 0 0 {name=l314 sig_type=std_logic lab=tr}
