# search: 10 kHz calibration clock, both corners derated by 5 %
set period 100000.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The comparator latches on the falling edge and cmp is captured on the next
# rising one. Its delay is about 7 ns at ss (cmp_delay bench). We allow 1 us, still
# far inside the half period, and about zero for hold.
set_input_delay -clock clk -clock_fall -max 1000.0 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports cmp]

# rst_n and hold only clear the reset synchroniser, whose two flops retime
# their release. Both may change while the clock is stopped.
set_input_delay -clock clk 0.0 [get_ports {rst_n hold}]
set_false_path -from [get_ports {rst_n hold}]

# outputs go to the level shifters and the microcontroller, settled well
# before the comparator latches half a period later
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]
