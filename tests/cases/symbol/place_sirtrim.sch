v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sirtrim.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -140 0 0 0 {name=p_avdd sig_type=std_logic lab=avdd}
C {lab_pin.sym} -140 40 0 0 {name=p_dvdd sig_type=std_logic lab=dvdd}
C {lab_pin.sym} -140 80 0 0 {name=p_vss sig_type=std_logic lab=vss}
C {lab_pin.sym} -140 120 0 0 {name=p_vref sig_type=std_logic lab=vref}
C {lab_pin.sym} -140 160 0 0 {name=p_inp sig_type=std_logic lab=inp}
C {lab_pin.sym} -140 200 0 0 {name=p_inn sig_type=std_logic lab=inn}
C {lab_pin.sym} 140 0 0 1 {name=p_outp sig_type=std_logic lab=outp}
C {lab_pin.sym} 140 20 0 1 {name=p_outn sig_type=std_logic lab=outn}
C {lab_pin.sym} -140 240 0 0 {name=p_clk sig_type=std_logic lab=clk}
C {lab_pin.sym} -140 280 0 0 {name=p_hold sig_type=std_logic lab=hold}
C {lab_pin.sym} 140 40 0 1 {name=p_done sig_type=std_logic lab=done}
C {lab_pin.sym} 140 60 0 1 {name=p_code0 sig_type=std_logic lab=code0}
C {lab_pin.sym} 140 80 0 1 {name=p_code1 sig_type=std_logic lab=code1}
C {lab_pin.sym} 140 100 0 1 {name=p_code2 sig_type=std_logic lab=code2}
C {lab_pin.sym} 140 120 0 1 {name=p_code3 sig_type=std_logic lab=code3}
C {lab_pin.sym} 140 140 0 1 {name=p_code4 sig_type=std_logic lab=code4}
C {lab_pin.sym} 140 160 0 1 {name=p_code5 sig_type=std_logic lab=code5}
C {lab_pin.sym} 140 180 0 1 {name=p_code6 sig_type=std_logic lab=code6}
C {lab_pin.sym} 140 200 0 1 {name=p_code7 sig_type=std_logic lab=code7}
C {lab_pin.sym} 140 220 0 1 {name=p_code8 sig_type=std_logic lab=code8}
C {lab_pin.sym} 140 240 0 1 {name=p_code9 sig_type=std_logic lab=code9}
