v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {outstage: class-A Miller output stage} 80 -460 0 0 0.4 0.4 {}
C {iopin.sym} 120 -300 0 1 {name=p1 lab=avdd}
C {iopin.sym} 620 330 0 1 {name=p2 lab=vss}
C {ipin.sym} 340 -140 0 1 {name=p3 lab=xp}
C {ipin.sym} 860 -140 0 0 {name=p4 lab=xn}
C {opin.sym} 80 0 0 1 {name=p5 lab=outp}
C {opin.sym} 1120 0 0 0 {name=p6 lab=outn}
C {ipin.sym} 500 -200 1 0 {name=p7 lab=bias}
C {ipin.sym} 680 210 0 1 {name=p8 lab=sg}
N 120 -300 200 -300 {lab=avdd}
N 200 -300 620 -300 {lab=avdd}
N 620 -300 1000 -300 {lab=avdd}
T {limiter and sink references} 440 -400 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -240 0 0 {name=MLD
W=4
L=2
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
C {lab_pin.sym} 620 -240 0 1 {name=l1 sig_type=std_logic lab=avdd}
T {plim diode, sets the
limit of both drivers} 760 -270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -100 0 0 {name=MBL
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
C {lab_pin.sym} 620 -100 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -70 0 1 {name=l3 sig_type=std_logic lab=vss}
T {copy of MB, current
into the limit diode} 600 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 480 -100 0 0 {name=MB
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
C {lab_pin.sym} 500 -100 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 -70 0 1 {name=l5 sig_type=std_logic lab=vss}
T {i_out diode, 3 uA: reference
for fixed sinks and limiter} 380 -40 0 0 0.15 0.15 {}
N 580 -240 580 -190 {lab=plim}
N 580 -190 620 -190 {lab=plim}
N 620 -270 620 -300 {lab=avdd}
N 620 -210 620 -190 {lab=plim}
N 620 -190 620 -130 {lab=plim}
N 620 -190 960 -190 {lab=plim}
N 960 -190 960 -240 {lab=plim}
N 240 -240 580 -240 {lab=plim}
N 500 -200 500 -160 {lab=bias}
N 500 -160 500 -130 {lab=bias}
N 460 -100 460 -160 {lab=bias}
N 460 -160 500 -160 {lab=bias}
N 500 -160 540 -160 {lab=bias}
N 540 -160 540 -100 {lab=bias}
N 540 -100 580 -100 {lab=bias}
N 540 -100 540 140 {lab=bias}
N 360 140 540 140 {lab=bias}
N 540 140 840 140 {lab=bias}
T {driver p} 0 -400 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 220 -240 0 1 {name=MLP[9:0]
W=14
L=2
nf=1
mult=1
ad=4.06
pd=28.58
as=4.06
ps=28.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 200 -240 0 0 {name=l6 sig_type=std_logic lab=avdd}
T {ten 14/2 fingers: limits the driver
to 2.5x its quiescent current, so the outputs
clip evenly about vcm} -60 -270 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 220 -140 0 1 {name=MDP[3:0]
W=14
L=2
nf=1
mult=1
ad=4.06
pd=28.58
as=4.06
ps=28.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 200 -140 0 0 {name=l7 sig_type=std_logic lab=avdd}
T {PMOS driver, four 14/2 fingers,
39 uA at tt,
28 uA at ss against the
load's 20 uA peak} -60 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 -100 0 0 {name=CCP model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X
}
C {sky130_fd_pr/res_high_po_0p69.sym} 280 -30 2 0 {name=RZP
L=20.12
model=res_high_po_0p69
spiceprefix=X
mult=1
}
C {lab_pin.sym} 300 -30 0 1 {name=l8 sig_type=std_logic lab=vss}
T {CCP, RZP: Miller capacitor
and its zero resistor} -60 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 220 80 0 1 {name=MSPC[9:0]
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
C {lab_pin.sym} 200 80 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 110 0 0 {name=l10 sig_type=std_logic lab=vss}
T {common-mode part of the sink,
30 uA at balance, 120 uA in overload} -60 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 340 80 0 1 {name=MSPF[3:0]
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
C {lab_pin.sym} 320 80 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 110 0 0 {name=l12 sig_type=std_logic lab=vss}
T {fixed part
of the sink, 12 uA} 380 80 0 0 0.15 0.15 {}
N 200 -300 200 -270 {lab=avdd}
N 200 -210 200 -170 {lab=dp}
N 200 -110 200 0 {lab=outp}
N 200 0 200 50 {lab=outp}
N 80 0 200 0 {lab=outp}
N 200 0 280 0 {lab=outp}
N 280 0 320 0 {lab=outp}
N 320 0 320 50 {lab=outp}
N 240 -140 280 -140 {lab=xp}
N 280 -140 340 -140 {lab=xp}
N 280 -140 280 -130 {lab=xp}
N 280 -70 280 -60 {lab=zp}
N 240 80 240 180 {lab=sg}
N 360 80 360 140 {lab=bias}
T {common-mode sink reference} 460 160 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 260 0 0 {name=MSG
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
C {lab_pin.sym} 620 260 0 1 {name=l14 sig_type=std_logic lab=vss}
T {diode for the cmfb
sink current (cmo)} 760 240 0 0 0.15 0.15 {}
N 240 180 580 180 {lab=sg}
N 580 180 960 180 {lab=sg}
N 580 180 580 210 {lab=sg}
N 580 210 580 260 {lab=sg}
N 580 210 620 210 {lab=sg}
N 620 210 620 230 {lab=sg}
N 620 210 680 210 {lab=sg}
N 620 290 620 330 {lab=vss}
T {driver n} 1040 -400 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 980 -240 0 0 {name=MLN[9:0]
W=14
L=2
nf=1
mult=1
ad=4.06
pd=28.58
as=4.06
ps=28.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1000 -240 0 1 {name=l15 sig_type=std_logic lab=avdd}
T {as MLP} 1160 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 980 -140 0 0 {name=MDN[3:0]
W=14
L=2
nf=1
mult=1
ad=4.06
pd=28.58
as=4.06
ps=28.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1000 -140 0 1 {name=l16 sig_type=std_logic lab=avdd}
T {as MDP} 1160 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 -100 0 0 {name=CCN model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X
}
C {sky130_fd_pr/res_high_po_0p69.sym} 920 -30 2 1 {name=RZN
L=20.12
model=res_high_po_0p69
spiceprefix=X
mult=1
}
C {lab_pin.sym} 900 -30 0 0 {name=l17 sig_type=std_logic lab=vss}
T {as CCP, RZP} 1160 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 980 80 0 0 {name=MSNC[9:0]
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
C {lab_pin.sym} 1000 80 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 110 0 1 {name=l19 sig_type=std_logic lab=vss}
T {as MSPC} 1160 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 860 80 0 0 {name=MSNF[3:0]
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
C {lab_pin.sym} 880 80 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 110 0 1 {name=l21 sig_type=std_logic lab=vss}
T {as MSPF} 740 80 0 0 0.15 0.15 {}
N 1000 -300 1000 -270 {lab=avdd}
N 1000 -210 1000 -170 {lab=dn}
N 1000 -110 1000 0 {lab=outn}
N 1000 0 1000 50 {lab=outn}
N 1000 0 1120 0 {lab=outn}
N 920 0 1000 0 {lab=outn}
N 880 0 920 0 {lab=outn}
N 880 0 880 50 {lab=outn}
N 920 -140 960 -140 {lab=xn}
N 860 -140 920 -140 {lab=xn}
N 920 -140 920 -130 {lab=xn}
N 920 -70 920 -60 {lab=zn}
N 960 80 960 180 {lab=sg}
N 840 80 840 140 {lab=bias}
C {lab_wire.sym} 620 -190 0 0 {name=lw1 sig_type=std_logic lab=plim}
C {lab_wire.sym} 200 -190 0 0 {name=lw2 sig_type=std_logic lab=dp}
C {lab_wire.sym} 1000 -190 0 0 {name=lw3 sig_type=std_logic lab=dn}
C {lab_wire.sym} 280 -60 0 0 {name=lw4 sig_type=std_logic lab=zp}
C {lab_wire.sym} 920 -60 0 0 {name=lw5 sig_type=std_logic lab=zn}
