v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fbnet: R2 R1 R2 between the outputs} 120 -440 0 0 0.5 0.5 {}
C {iopin.sym} 240 -320 0 1 {name=p1 lab=outp}
C {iopin.sym} 240 140 0 1 {name=p2 lab=outn}
C {iopin.sym} 240 -180 0 1 {name=p3 lab=fbp}
C {iopin.sym} 240 -20 0 1 {name=p4 lab=fbn}
C {iopin.sym} 240 220 0 1 {name=p5 lab=vss}
T {feedback resistors R2} 480 -340 0 0 0.3 0.3 {}
T {one 200 k unit a side, R2 = R,
equal to the DAC ladder's output resistance} 480 -305 0 0 0.2 0.2 {}
N 240 -320 400 -320 {lab=outp}
N 400 -320 400 -300 {lab=outp}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 -270 2 0 {name=R2P
L=423.5
model=res_high_po_0p69
spiceprefix=X
mult=1
}
C {lab_pin.sym} 420 -270 0 1 {name=l1 sig_type=std_logic lab=vss}
N 400 -240 400 -180 {lab=fbp}
N 240 -180 400 -180 {lab=fbp}
N 400 -180 720 -180 {lab=fbp}
N 720 -180 720 -150 {lab=fbp}
C {capa.sym} 720 -120 0 0 {name=Cw_fbp
m=1
value=20f
}
C {lab_pin.sym} 720 -90 0 0 {name=l2 sig_type=std_logic lab=vss}
T {gain resistor R1} 480 -160 0 0 0.3 0.3 {}
T {R1 = R/49, 49 units in parallel
so that the ratio holds,
G = 1 + 2*49 + 1 = 100} 480 -125 0 0 0.2 0.2 {}
N 400 -180 400 -130 {lab=fbp}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 -100 2 0 {name=R1[48:0]
L=423.5
model=res_high_po_0p69
spiceprefix=X
mult=1
}
C {lab_pin.sym} 420 -100 0 1 {name=l3 sig_type=std_logic lab=vss}
N 400 -70 400 -20 {lab=fbn}
N 240 -20 400 -20 {lab=fbn}
N 400 -20 720 -20 {lab=fbn}
N 720 -20 720 10 {lab=fbn}
C {capa.sym} 720 40 0 0 {name=Cw_fbn
m=1
value=20f
}
C {lab_pin.sym} 720 70 0 0 {name=l4 sig_type=std_logic lab=vss}
T {tap wiring to
gm_core and dac} 770 -70 0 0 0.2 0.2 {}
N 400 -20 400 30 {lab=fbn}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 60 0 1 {name=R2N
L=423.5
model=res_high_po_0p69
spiceprefix=X
mult=1
}
C {lab_pin.sym} 420 60 0 1 {name=l5 sig_type=std_logic lab=vss}
N 400 90 400 140 {lab=outn}
N 240 140 400 140 {lab=outn}
