v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: constant-gm reference with start-up and cascoded current outputs} 0 -540 0 0 0.5 0.5 {}
T {start-up} 40 -440 0 0 0.3 0.3 {}
T {six 1/20 in series pull su
up weakly, MK0 (20/1) pulls
it down once nb is up, and
until then MK1 (2/1) drives
pb into nb} -330 -220 0 0 0.2 0.2 {}
C {iopin.sym} 40 -340 0 1 {name=p1 lab=avdd}
N 40 -340 120 -340 {lab=avdd}
N 120 -340 150 -340 {lab=avdd}
N 150 -340 150 -200 {lab=avdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -200 0 0 {name=MS[5:0]
W=1
L=20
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
N 120 -200 150 -200 {lab=avdd}
C {lab_pin.sym} 120 -230 0 1 {name=l1 sig_type=std_logic lab=su[4:0],avdd}
C {lab_pin.sym} 120 -170 0 1 {name=l2 sig_type=std_logic lab=su,su[4:0]}
T {series stack, MS[5] on su} 160 -180 0 0 0.2 0.2 {}
N 80 -200 80 200 {lab=vss}
N 40 200 80 200 {lab=vss}
C {iopin.sym} 40 200 0 1 {name=p2 lab=vss}
N 120 180 120 230 {lab=su}
N 120 180 240 180 {lab=su}
C {lab_wire.sym} 200 180 0 0 {name=l6 sig_type=std_logic lab=su}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 140 260 0 1 {name=MK0
W=20
L=1
nf=1
mult=1
ad=5.8
pd=40.58
as=5.8
ps=40.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 120 260 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 290 0 0 {name=l8 sig_type=std_logic lab=vss}
N 160 260 160 410 {lab=nb}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 180 0 0 {name=MK1
W=2
L=1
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
C {lab_pin.sym} 280 180 0 1 {name=l9 sig_type=std_logic lab=vss}
N 280 150 280 -300 {lab=pb}
N 280 210 280 410 {lab=nb}
T {reference core} 420 -440 0 0 0.3 0.3 {}
T {8/16 PMOS mirror, 40/8 NMOS with MN2 four units
over RB, which sets the unit current. Long devices
so the output mirrors copy it exactly} 420 -400 0 0 0.2 0.2 {}
N 280 -300 480 -300 {lab=pb}
N 480 -300 680 -300 {lab=pb}
N 680 -300 1080 -300 {lab=pb}
N 1080 -300 1280 -300 {lab=pb}
N 1280 -300 1480 -300 {lab=pb}
N 1480 -300 1680 -300 {lab=pb}
C {lab_wire.sym} 380 -300 0 0 {name=l10 sig_type=std_logic lab=pb}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 460 -240 0 1 {name=MPA[1:0]
W=8
L=16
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
C {lab_pin.sym} 440 -270 0 0 {name=l11 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 440 -240 0 0 {name=l12 sig_type=std_logic lab=avdd}
N 480 -240 480 -300 {lab=pb}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 660 -240 0 1 {name=MPB[1:0]
W=8
L=16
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
C {lab_pin.sym} 640 -270 0 0 {name=l13 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 640 -240 0 0 {name=l14 sig_type=std_logic lab=avdd}
N 680 -240 680 -300 {lab=pb}
N 640 -210 640 -190 {lab=pb}
N 640 -190 680 -190 {lab=pb}
N 680 -190 680 -240 {lab=pb}
N 640 -190 640 -100 {lab=pb}
N 640 -100 640 230 {lab=pb}
N 440 -210 440 10 {lab=nb}
N 440 10 440 210 {lab=nb}
N 440 210 440 230 {lab=nb}
C {lab_wire.sym} 440 -60 0 0 {name=l16 sig_type=std_logic lab=nb}
N 440 210 480 210 {lab=nb}
N 480 210 480 260 {lab=nb}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 460 260 0 1 {name=MN1
W=40
L=8
nf=1
mult=1
ad=11.6
pd=80.58
as=11.6
ps=80.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 440 260 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 290 0 0 {name=l19 sig_type=std_logic lab=vss}
N 480 260 480 410 {lab=nb}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 260 0 1 {name=MN2[3:0]
W=40
L=8
nf=1
mult=1
ad=11.6
pd=80.58
as=11.6
ps=80.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 640 260 0 0 {name=l20 sig_type=std_logic lab=vss}
N 680 260 680 410 {lab=nb}
N 640 290 640 320 {lab=nr}
C {lab_wire.sym} 640 310 0 0 {name=l21 sig_type=std_logic lab=nr}
C {sky130_fd_pr/res_high_po_0p69.sym} 640 350 2 1 {name=RB
L=115.66
model=res_high_po_0p69
spiceprefix=X
mult=1
}
C {lab_pin.sym} 620 350 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 380 0 0 {name=l23 sig_type=std_logic lab=vss}
N 160 410 280 410 {lab=nb}
N 280 410 480 410 {lab=nb}
N 480 410 680 410 {lab=nb}
N 680 410 880 410 {lab=nb}
N 880 410 1080 410 {lab=nb}
N 1080 410 1280 410 {lab=nb}
C {lab_wire.sym} 780 410 0 0 {name=l24 sig_type=std_logic lab=nb}
T {cascode bias} 780 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 860 -100 0 1 {name=MCPB
W=2
L=16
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
C {lab_pin.sym} 840 -130 0 0 {name=l25 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 840 -100 0 0 {name=l26 sig_type=std_logic lab=avdd}
N 840 -70 840 -50 {lab=vcp}
N 840 -50 880 -50 {lab=vcp}
N 880 -50 880 -100 {lab=vcp}
N 880 -100 880 -170 {lab=vcp}
N 840 -50 840 230 {lab=vcp}
C {lab_wire.sym} 840 100 0 0 {name=l27 sig_type=std_logic lab=vcp}
T {vcp: MCPN (40/8, one
unit from nb) into a
weak 2/16 diode, so
the mirrors keep
about 0.4 V} 660 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 860 260 0 1 {name=MCPN
W=40
L=8
nf=1
mult=1
ad=11.6
pd=80.58
as=11.6
ps=80.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 840 260 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 290 0 0 {name=l29 sig_type=std_logic lab=vss}
N 880 260 880 410 {lab=nb}
N 880 -170 1000 -170 {lab=vcp}
N 1000 -170 1200 -170 {lab=vcp}
N 1200 -170 1400 -170 {lab=vcp}
T {outputs} 1040 -440 0 0 0.3 0.3 {}
T {units 8/16 and 40/8 as in the core, four times the
first cut's area for match, each with a cascode} 1040 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1060 -240 0 1 {name=MFC[4:0]
W=8
L=16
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
C {lab_pin.sym} 1040 -270 0 0 {name=l30 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1040 -240 0 0 {name=l31 sig_type=std_logic lab=avdd}
N 1080 -240 1080 -300 {lab=pb}
T {i_fc: 5 units} 1095 -235 0 0 0.2 0.2 {}
N 1040 -210 1040 -130 {lab=fcm}
C {lab_wire.sym} 1040 -190 0 0 {name=l32 sig_type=std_logic lab=fcm}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1020 -100 0 0 {name=MFCC
W=40
L=2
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
C {lab_pin.sym} 1040 -100 0 1 {name=l33 sig_type=std_logic lab=avdd}
N 1000 -100 1000 -170 {lab=vcp}
N 1040 -70 1040 -40 {lab=i_fc}
N 1040 -40 1080 -40 {lab=i_fc}
C {iopin.sym} 1080 -40 0 0 {name=p4 lab=i_fc}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 -240 0 1 {name=MOUT[5:0]
W=8
L=16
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
C {lab_pin.sym} 1240 -270 0 0 {name=l34 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1240 -240 0 0 {name=l35 sig_type=std_logic lab=avdd}
N 1280 -240 1280 -300 {lab=pb}
T {i_out: 6 units} 1295 -235 0 0 0.2 0.2 {}
N 1240 -210 1240 -130 {lab=outm}
C {lab_wire.sym} 1240 -190 0 0 {name=l36 sig_type=std_logic lab=outm}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1220 -100 0 0 {name=MOUTC
W=40
L=2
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
C {lab_pin.sym} 1240 -100 0 1 {name=l37 sig_type=std_logic lab=avdd}
N 1200 -100 1200 -170 {lab=vcp}
N 1240 -70 1240 -40 {lab=i_out}
N 1240 -40 1280 -40 {lab=i_out}
C {iopin.sym} 1280 -40 0 0 {name=p5 lab=i_out}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1460 -240 0 1 {name=MCM[1:0]
W=8
L=16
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
C {lab_pin.sym} 1440 -270 0 0 {name=l38 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1440 -240 0 0 {name=l39 sig_type=std_logic lab=avdd}
N 1480 -240 1480 -300 {lab=pb}
T {i_cm: 2 units} 1495 -235 0 0 0.2 0.2 {}
N 1440 -210 1440 -130 {lab=cmm}
C {lab_wire.sym} 1440 -190 0 0 {name=l40 sig_type=std_logic lab=cmm}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1420 -100 0 0 {name=MCMC
W=20
L=2
nf=1
mult=1
ad=5.8
pd=40.58
as=5.8
ps=40.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1440 -100 0 1 {name=l41 sig_type=std_logic lab=avdd}
N 1400 -100 1400 -170 {lab=vcp}
N 1440 -70 1440 -40 {lab=i_cm}
N 1440 -40 1480 -40 {lab=i_cm}
C {iopin.sym} 1480 -40 0 0 {name=p6 lab=i_cm}
T {cascodes 40/2 (MCMC 20/2)
on vcp hold the currents
against avdd} 1460 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1060 120 0 1 {name=MGMC
W=40
L=2
nf=1
mult=1
ad=11.6
pd=80.58
as=11.6
ps=80.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1040 120 0 0 {name=l42 sig_type=std_logic lab=vss}
N 1080 120 1080 190 {lab=vcn}
N 1040 90 1040 50 {lab=i_gm}
N 1040 50 1080 50 {lab=i_gm}
C {iopin.sym} 1080 50 0 0 {name=p3 lab=i_gm}
N 1040 150 1040 230 {lab=gmm}
C {lab_wire.sym} 1040 210 0 0 {name=l43 sig_type=std_logic lab=gmm}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1060 260 0 1 {name=MGM[1:0]
W=40
L=8
nf=1
mult=1
ad=11.6
pd=80.58
as=11.6
ps=80.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1040 260 0 0 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 290 0 0 {name=l45 sig_type=std_logic lab=vss}
N 1080 260 1080 410 {lab=nb}
T {i_gm: 2 units,
the gm_core tails} 1095 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 120 0 1 {name=MCMPC
W=40
L=2
nf=1
mult=1
ad=11.6
pd=80.58
as=11.6
ps=80.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1240 120 0 0 {name=l46 sig_type=std_logic lab=vss}
N 1280 120 1280 190 {lab=vcn}
N 1240 90 1240 50 {lab=i_cmp}
N 1240 50 1280 50 {lab=i_cmp}
C {iopin.sym} 1280 50 0 0 {name=p7 lab=i_cmp}
N 1240 150 1240 230 {lab=cmpm}
C {lab_wire.sym} 1240 210 0 0 {name=l47 sig_type=std_logic lab=cmpm}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 260 0 1 {name=MCMP[1:0]
W=40
L=8
nf=1
mult=1
ad=11.6
pd=80.58
as=11.6
ps=80.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1240 260 0 0 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 290 0 0 {name=l49 sig_type=std_logic lab=vss}
N 1280 260 1280 410 {lab=nb}
T {i_cmp: 2 units} 1295 300 0 0 0.2 0.2 {}
T {cascodes 40/2 on vcn} 1300 130 0 0 0.2 0.2 {}
N 1600 190 1280 190 {lab=vcn}
N 1280 190 1080 190 {lab=vcn}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1660 -240 0 1 {name=MCNP
W=8
L=16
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
C {lab_pin.sym} 1640 -270 0 0 {name=l50 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1640 -240 0 0 {name=l51 sig_type=std_logic lab=avdd}
N 1680 -240 1680 -300 {lab=pb}
T {vcn: MCNP (8/16, one unit
from pb) into a 2/16 diode} 1700 -235 0 0 0.2 0.2 {}
N 1640 -210 1640 70 {lab=vcn}
N 1640 70 1640 90 {lab=vcn}
C {lab_wire.sym} 1640 0 0 0 {name=l52 sig_type=std_logic lab=vcn}
N 1600 120 1600 70 {lab=vcn}
N 1600 70 1640 70 {lab=vcn}
N 1600 120 1600 190 {lab=vcn}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1620 120 0 0 {name=MCNB
W=2
L=16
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
C {lab_pin.sym} 1640 120 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1640 150 0 1 {name=l54 sig_type=std_logic lab=vss}
