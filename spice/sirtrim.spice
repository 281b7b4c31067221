* sirtrim top level
.include sirtrim_core.spice

.subckt sirtrim avdd dvdd vss vref inp inn outp outn clk hold done code0 code1
+ code2 code3 code4 code5 code6 code7 code8 code9

Xcore avdd dvdd vss vref inp inn outp outn clk rst_n cmp therm0 therm1 therm2
+ therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12
+ therm13 therm14 bin0 bin1 bin2 bin3 bin4 bin5 half en sirtrim_core

* search, co-simulated in Icarus
* d_cosim takes the module's ports in declaration order, each vector MSB first.
Ain [clk rst_n hold cmp] [clk_d rst_n_d hold_d cmp_d] search_in
Asearch [clk_d rst_n_d hold_d cmp_d] [therm14_d therm13_d therm12_d therm11_d
+ therm10_d therm9_d therm8_d therm7_d therm6_d therm5_d therm4_d therm3_d
+ therm2_d therm1_d therm0_d bin5_d bin4_d bin3_d bin2_d bin1_d bin0_d half_d
+ en_d done_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d
+ code1_d code0_d] search_cosim
Aout [therm14_d therm13_d therm12_d therm11_d therm10_d therm9_d therm8_d
+ therm7_d therm6_d therm5_d therm4_d therm3_d therm2_d therm1_d therm0_d
+ bin5_d bin4_d bin3_d bin2_d bin1_d bin0_d half_d en_d done_d code9_d code8_d
+ code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [therm14_a therm13_a therm12_a therm11_a therm10_a therm9_a therm8_a
+ therm7_a therm6_a therm5_a therm4_a therm3_a therm2_a therm1_a therm0_a
+ bin5_a bin4_a bin3_a bin2_a bin1_a bin0_a half_a en_a done_a code9_a code8_a
+ code7_a code6_a code5_a code4_a code3_a code2_a code1_a code0_a] search_out

* output buffers
Xbuf_therm14 therm14_a vss vss dvdd dvdd therm14 sky130_fd_sc_hd__buf_2
Xbuf_therm13 therm13_a vss vss dvdd dvdd therm13 sky130_fd_sc_hd__buf_2
Xbuf_therm12 therm12_a vss vss dvdd dvdd therm12 sky130_fd_sc_hd__buf_2
Xbuf_therm11 therm11_a vss vss dvdd dvdd therm11 sky130_fd_sc_hd__buf_2
Xbuf_therm10 therm10_a vss vss dvdd dvdd therm10 sky130_fd_sc_hd__buf_2
Xbuf_therm9 therm9_a vss vss dvdd dvdd therm9 sky130_fd_sc_hd__buf_2
Xbuf_therm8 therm8_a vss vss dvdd dvdd therm8 sky130_fd_sc_hd__buf_2
Xbuf_therm7 therm7_a vss vss dvdd dvdd therm7 sky130_fd_sc_hd__buf_2
Xbuf_therm6 therm6_a vss vss dvdd dvdd therm6 sky130_fd_sc_hd__buf_2
Xbuf_therm5 therm5_a vss vss dvdd dvdd therm5 sky130_fd_sc_hd__buf_2
Xbuf_therm4 therm4_a vss vss dvdd dvdd therm4 sky130_fd_sc_hd__buf_2
Xbuf_therm3 therm3_a vss vss dvdd dvdd therm3 sky130_fd_sc_hd__buf_2
Xbuf_therm2 therm2_a vss vss dvdd dvdd therm2 sky130_fd_sc_hd__buf_2
Xbuf_therm1 therm1_a vss vss dvdd dvdd therm1 sky130_fd_sc_hd__buf_2
Xbuf_therm0 therm0_a vss vss dvdd dvdd therm0 sky130_fd_sc_hd__buf_2
Xbuf_bin5 bin5_a vss vss dvdd dvdd bin5 sky130_fd_sc_hd__buf_2
Xbuf_bin4 bin4_a vss vss dvdd dvdd bin4 sky130_fd_sc_hd__buf_2
Xbuf_bin3 bin3_a vss vss dvdd dvdd bin3 sky130_fd_sc_hd__buf_2
Xbuf_bin2 bin2_a vss vss dvdd dvdd bin2 sky130_fd_sc_hd__buf_2
Xbuf_bin1 bin1_a vss vss dvdd dvdd bin1 sky130_fd_sc_hd__buf_2
Xbuf_bin0 bin0_a vss vss dvdd dvdd bin0 sky130_fd_sc_hd__buf_2
Xbuf_half half_a vss vss dvdd dvdd half sky130_fd_sc_hd__buf_2
Xbuf_en en_a vss vss dvdd dvdd en sky130_fd_sc_hd__buf_2
Xbuf_done done_a vss vss dvdd dvdd done sky130_fd_sc_hd__buf_2
Xbuf_code9 code9_a vss vss dvdd dvdd code9 sky130_fd_sc_hd__buf_2
Xbuf_code8 code8_a vss vss dvdd dvdd code8 sky130_fd_sc_hd__buf_2
Xbuf_code7 code7_a vss vss dvdd dvdd code7 sky130_fd_sc_hd__buf_2
Xbuf_code6 code6_a vss vss dvdd dvdd code6 sky130_fd_sc_hd__buf_2
Xbuf_code5 code5_a vss vss dvdd dvdd code5 sky130_fd_sc_hd__buf_2
Xbuf_code4 code4_a vss vss dvdd dvdd code4 sky130_fd_sc_hd__buf_2
Xbuf_code3 code3_a vss vss dvdd dvdd code3 sky130_fd_sc_hd__buf_2
Xbuf_code2 code2_a vss vss dvdd dvdd code2 sky130_fd_sc_hd__buf_2
Xbuf_code1 code1_a vss vss dvdd dvdd code1 sky130_fd_sc_hd__buf_2
Xbuf_code0 code0_a vss vss dvdd dvdd code0 sky130_fd_sc_hd__buf_2

* models
* Equal adc_bridge thresholds keep clk out of the unknown state, because
* Verilog counts both 0 to x and x to 1 as a posedge.
.model search_cosim d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/search.vvp"]
.model search_in adc_bridge in_low={dvdd/2} in_high={dvdd/2}
+ rise_delay=1n fall_delay=1n
.model search_out dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2}
+ t_rise=1n t_fall=1n

.ends sirtrim
