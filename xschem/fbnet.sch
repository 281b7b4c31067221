v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fbnet: R2 R1 R2 between the outputs} 120 -540 0 0 0.5 0.5 {}
C {iopin.sym} 240 -420 0 1 {name=p1 lab=outp}
C {iopin.sym} 240 240 0 1 {name=p2 lab=outn}
C {iopin.sym} 240 -180 0 1 {name=p3 lab=fbp}
C {iopin.sym} 240 -20 0 1 {name=p4 lab=fbn}
C {iopin.sym} 240 320 0 1 {name=p5 lab=vss}
T {feedback resistors R2} 480 -440 0 0 0.3 0.3 {}
T {four 200 k units a side, two in series
of two in parallel: R2 = R, equal to the
DAC ladder's output resistance, with half
the mismatch of a single unit} 480 -405 0 0 0.2 0.2 {}
N 240 -420 400 -420 {lab=outp}
N 400 -420 400 -400 {lab=outp}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 -370 2 0 {name=R2PA[1:0]
L=423.5
model=res_high_po_0p69
spiceprefix=X
mult=1
}
C {lab_pin.sym} 420 -370 0 1 {name=l1 sig_type=std_logic lab=vss}
N 400 -340 400 -320 {lab=r2p_mid}
C {lab_wire.sym} 400 -330 0 0 {name=l6 sig_type=std_logic lab=r2p_mid}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 -290 2 0 {name=R2PB[1:0]
L=423.5
model=res_high_po_0p69
spiceprefix=X
mult=1
}
C {lab_pin.sym} 420 -290 0 1 {name=l2 sig_type=std_logic lab=vss}
N 400 -260 400 -180 {lab=fbp}
N 240 -180 400 -180 {lab=fbp}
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
N 400 -20 400 30 {lab=fbn}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 60 0 1 {name=R2NB[1:0]
L=423.5
model=res_high_po_0p69
spiceprefix=X
mult=1
}
C {lab_pin.sym} 420 60 0 1 {name=l4 sig_type=std_logic lab=vss}
N 400 90 400 110 {lab=r2n_mid}
C {lab_wire.sym} 400 100 0 0 {name=l7 sig_type=std_logic lab=r2n_mid}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 140 0 1 {name=R2NA[1:0]
L=423.5
model=res_high_po_0p69
spiceprefix=X
mult=1
}
C {lab_pin.sym} 420 140 0 1 {name=l5 sig_type=std_logic lab=vss}
N 400 170 400 240 {lab=outn}
N 240 240 400 240 {lab=outn}
