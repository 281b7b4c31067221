v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lshift: dvdd to avdd level shifter} 0 -420 0 0 0.5 0.5 {}
C {iopin.sym} 500 200 0 0 {name=p1 lab=dvdd}
C {iopin.sym} 240 -240 0 1 {name=p2 lab=avdd}
C {iopin.sym} 0 -280 0 1 {name=p3 lab=vo}
C {iopin.sym} 0 560 0 1 {name=p4 lab=vss}
C {iopin.sym} 600 330 0 0 {name=p5 lab=in}
C {iopin.sym} 980 -40 0 0 {name=p6 lab=out}
C {iopin.sym} -20 -40 0 1 {name=p7 lab=outb}
N 240 -240 660 -240 {lab=avdd}
N 0 -280 940 -280 {lab=vo}
N 0 560 940 560 {lab=vss}
T {cross-coupled load} 300 -340 0 0 0.3 0.3 {}
T {weak so the nfets win at ff 3.6 V} 300 -305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 -140 0 1 {name=MP2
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
N 300 -240 300 -170 {lab=avdd}
N 300 -140 280 -140 {lab=avdd}
N 280 -140 280 -240 {lab=avdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -140 0 0 {name=MP1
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
N 620 -240 620 -170 {lab=avdd}
N 620 -140 640 -140 {lab=avdd}
N 640 -140 640 -240 {lab=avdd}
N 340 -140 400 -140 {lab=nb}
N 400 -140 400 -80 {lab=nb}
N 400 -80 620 -80 {lab=nb}
N 580 -140 520 -140 {lab=na}
N 520 -140 520 -60 {lab=na}
N 300 -60 520 -60 {lab=na}
N 300 -110 300 -60 {lab=na}
N 300 -60 300 -40 {lab=na}
N 300 -40 300 0 {lab=na}
N 620 -110 620 -80 {lab=nb}
N 620 -80 620 -40 {lab=nb}
N 620 -40 620 0 {lab=nb}
C {lab_wire.sym} 260 -40 0 0 {name=l1 sig_type=std_logic lab=na}
C {lab_wire.sym} 660 -40 0 1 {name=l2 sig_type=std_logic lab=nb}
T {input pair} 380 -35 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 30 0 1 {name=MN2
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
model=nfet_g5v0d10v5
spiceprefix=X
}
N 300 30 280 30 {lab=vss}
N 280 30 280 560 {lab=vss}
N 300 60 300 560 {lab=vss}
N 340 30 340 330 {lab=inb}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 30 0 0 {name=MN1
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
model=nfet_g5v0d10v5
spiceprefix=X
}
T {driven at the gates,
so dvdd reaches no
junction in avdd's
n-well. Short and
wide to beat the
pfet at dvdd 1.62 V,
ss} 355 40 0 0 0.2 0.2 {}
N 620 60 620 560 {lab=vss}
N 620 30 640 30 {lab=vss}
N 640 30 640 560 {lab=vss}
N 460 330 520 330 {lab=in}
N 520 330 600 330 {lab=in}
N 520 330 520 30 {lab=in}
N 520 30 580 30 {lab=in}
T {input inverter} 410 445 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 260 0 1 {name=MPI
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 420 400 0 1 {name=MNI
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
model=nfet_01v8
spiceprefix=X
}
T {1.8 V devices on dvdd
alone, firm at 1.62 V,
ss, -40 C. L = 0.5 um
since at 0.15 um the pfet
leaks 35 nA at ff} 410 470 0 0 0.2 0.2 {}
N 380 200 400 200 {lab=dvdd}
N 400 200 500 200 {lab=dvdd}
N 400 230 400 200 {lab=dvdd}
N 400 260 380 260 {lab=dvdd}
N 380 260 380 200 {lab=dvdd}
N 440 260 460 260 {lab=in}
N 460 260 460 330 {lab=in}
N 460 330 460 400 {lab=in}
N 460 400 440 400 {lab=in}
N 400 290 400 330 {lab=inb}
N 400 330 400 370 {lab=inb}
N 400 330 340 330 {lab=inb}
C {lab_wire.sym} 370 330 0 0 {name=l3 sig_type=std_logic lab=inb}
N 400 430 400 560 {lab=vss}
N 400 400 380 400 {lab=vss}
N 380 400 380 560 {lab=vss}
T {output inverters} 760 -400 0 0 0.3 0.3 {}
T {drive tens of fF of switch gates.
vo is vref for the DAC, so with avdd
at 0 every switch gate sits at vref} 760 -365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 120 -110 0 1 {name=MP4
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
N 100 -280 100 -140 {lab=vo}
N 100 -110 80 -110 {lab=vo}
N 80 -110 80 -280 {lab=vo}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 30 0 1 {name=MN4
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
N 100 60 100 560 {lab=vss}
N 100 30 80 30 {lab=vss}
N 80 30 80 560 {lab=vss}
N 140 -110 180 -110 {lab=na}
N 180 -110 180 -40 {lab=na}
N 180 -40 180 30 {lab=na}
N 180 30 140 30 {lab=na}
N 300 -40 220 -40 {lab=na}
N 220 -40 180 -40 {lab=na}
N 100 -80 100 -40 {lab=outb}
N 100 -40 100 0 {lab=outb}
N 100 -40 -20 -40 {lab=outb}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 -110 0 0 {name=MP3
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
N 860 -280 860 -140 {lab=vo}
N 860 -110 880 -110 {lab=vo}
N 880 -110 880 -280 {lab=vo}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 30 0 0 {name=MN3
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
N 860 60 860 560 {lab=vss}
N 860 30 880 30 {lab=vss}
N 880 30 880 560 {lab=vss}
N 820 -110 780 -110 {lab=nb}
N 780 -110 780 -40 {lab=nb}
N 780 -40 780 30 {lab=nb}
N 780 30 820 30 {lab=nb}
N 620 -40 700 -40 {lab=nb}
N 700 -40 780 -40 {lab=nb}
N 860 -80 860 -40 {lab=out}
N 860 -40 860 0 {lab=out}
N 860 -40 980 -40 {lab=out}
