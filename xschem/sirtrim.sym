v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path sirtrim.sym]]/../spice/sirtrim.spice])"
}
V {}
S {}
E {}
B 4 -120 -40 120 300 {}
T {@symname} -40 305 0 0 0.3 0.3 {}
T {@name} 120 -60 0 0 0.2 0.2 {}
T {bridge front end, gain 100, offset trim} -115 -34 0 0 0.12 0.12 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=avdd dir=inout}
L 4 -140 0 -120 0 {}
T {avdd} -115 -6 0 0 0.15 0.15 {}
B 5 -142.5 37.5 -137.5 42.5 {name=dvdd dir=inout}
L 4 -140 40 -120 40 {}
T {dvdd} -115 34 0 0 0.15 0.15 {}
B 5 -142.5 77.5 -137.5 82.5 {name=vss dir=inout}
L 4 -140 80 -120 80 {}
T {vss} -115 74 0 0 0.15 0.15 {}
B 5 -142.5 117.5 -137.5 122.5 {name=vref dir=inout}
L 4 -140 120 -120 120 {}
T {vref} -115 114 0 0 0.15 0.15 {}
B 5 -142.5 157.5 -137.5 162.5 {name=inp dir=in}
L 4 -140 160 -120 160 {}
T {inp} -115 154 0 0 0.15 0.15 {}
B 5 -142.5 197.5 -137.5 202.5 {name=inn dir=in}
L 4 -140 200 -120 200 {}
T {inn} -115 194 0 0 0.15 0.15 {}
B 5 137.5 -2.5 142.5 2.5 {name=outp dir=out}
L 4 140 0 120 0 {}
T {outp} 115 -6 0 1 0.15 0.15 {}
B 5 137.5 17.5 142.5 22.5 {name=outn dir=out}
L 4 140 20 120 20 {}
T {outn} 115 14 0 1 0.15 0.15 {}
B 5 -142.5 237.5 -137.5 242.5 {name=clk dir=in}
L 4 -140 240 -120 240 {}
T {clk} -115 234 0 0 0.15 0.15 {}
B 5 -142.5 277.5 -137.5 282.5 {name=hold dir=in}
L 4 -140 280 -120 280 {}
T {hold} -115 274 0 0 0.15 0.15 {}
B 5 137.5 37.5 142.5 42.5 {name=done dir=out}
L 4 140 40 120 40 {}
T {done} 115 34 0 1 0.15 0.15 {}
B 5 137.5 57.5 142.5 62.5 {name=code0 dir=out}
L 4 140 60 120 60 {}
T {code0} 115 54 0 1 0.15 0.15 {}
B 5 137.5 77.5 142.5 82.5 {name=code1 dir=out}
L 4 140 80 120 80 {}
T {code1} 115 74 0 1 0.15 0.15 {}
B 5 137.5 97.5 142.5 102.5 {name=code2 dir=out}
L 4 140 100 120 100 {}
T {code2} 115 94 0 1 0.15 0.15 {}
B 5 137.5 117.5 142.5 122.5 {name=code3 dir=out}
L 4 140 120 120 120 {}
T {code3} 115 114 0 1 0.15 0.15 {}
B 5 137.5 137.5 142.5 142.5 {name=code4 dir=out}
L 4 140 140 120 140 {}
T {code4} 115 134 0 1 0.15 0.15 {}
B 5 137.5 157.5 142.5 162.5 {name=code5 dir=out}
L 4 140 160 120 160 {}
T {code5} 115 154 0 1 0.15 0.15 {}
B 5 137.5 177.5 142.5 182.5 {name=code6 dir=out}
L 4 140 180 120 180 {}
T {code6} 115 174 0 1 0.15 0.15 {}
B 5 137.5 197.5 142.5 202.5 {name=code7 dir=out}
L 4 140 200 120 200 {}
T {code7} 115 194 0 1 0.15 0.15 {}
B 5 137.5 217.5 142.5 222.5 {name=code8 dir=out}
L 4 140 220 120 220 {}
T {code8} 115 214 0 1 0.15 0.15 {}
B 5 137.5 237.5 142.5 242.5 {name=code9 dir=out}
L 4 140 240 120 240 {}
T {code9} 115 234 0 1 0.15 0.15 {}
