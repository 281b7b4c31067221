* sirtrim level shifter alone: a DAC bit onto vref and the clock onto avdd
.param vdd=3.3 dvdd=1.8 vref_v=2.5
.csparam vmid_in={dvdd/2} vmid_bit={vref_v/2} vmid_clk={vdd/2}
.csparam swing_bit={0.98*vref_v} swing_clk={0.98*vdd}

Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vvref vref 0 {vref_v}

* search output, 1 ns edges, 10 kHz
Vin in 0 pulse(0 {dvdd} 10u 1n 1n 50u 100u)

* one shifter on a DAC bit, one on the comparator's clock
Xbit dvdd avdd vref 0 in bit bitb lshift
Xclk dvdd avdd avdd 0 in clk clkb lshift

* a leg's switch pair and its wire on each bit output, the comparator's clock input
Cbit bit 0 20f
Cbitb bitb 0 20f
Cclk clk 0 50f
Cclkb clkb 0 20f

.control
save in bit bitb clk clkb
tran 1n 200u 0 1n

* delays from the input's midpoint to each output's, rising and falling input
* A missing crossing leaves a negative or huge delay, which is refused below.
let t_in_rise = 0
let t_in_fall = 0
let t_bit_rise = -1
let t_bit_fall = -1
let t_bitb_rise = -1
let t_bitb_fall = -1
let t_clk_rise = -1
let t_clk_fall = -1
let bit_high = 0
let bit_low = 10
let bitb_high = 0
let bitb_low = 10
let clk_high = 0
let clk_low = 10
meas tran t_in_rise when v(in)=$&vmid_in rise=2
meas tran t_in_fall when v(in)=$&vmid_in fall=2
meas tran t_bit_rise when v(bit)=$&vmid_bit rise=2
meas tran t_bit_fall when v(bit)=$&vmid_bit fall=2
meas tran t_bitb_rise when v(bitb)=$&vmid_bit rise=2
meas tran t_bitb_fall when v(bitb)=$&vmid_bit fall=2
meas tran t_clk_rise when v(clk)=$&vmid_clk rise=2
meas tran t_clk_fall when v(clk)=$&vmid_clk fall=2
let bit_rise_ns = (t_bit_rise - t_in_rise) * 1e9
let bit_fall_ns = (t_bit_fall - t_in_fall) * 1e9
let bitb_fall_ns = (t_bitb_fall - t_in_rise) * 1e9
let bitb_rise_ns = (t_bitb_rise - t_in_fall) * 1e9
let clk_rise_ns = (t_clk_rise - t_in_rise) * 1e9
let clk_fall_ns = (t_clk_fall - t_in_fall) * 1e9

* full levels in the middle of each half period
meas tran bit_high find v(bit) at=135u
meas tran bit_low find v(bit) at=185u
meas tran clk_high find v(clk) at=135u
meas tran clk_low find v(clk) at=185u
meas tran bitb_low find v(bitb) at=135u
meas tran bitb_high find v(bitb) at=185u
let bit_swing = min(bit_high, bitb_high) - max(bit_low, bitb_low)
let clk_swing = clk_high - clk_low
if bit_rise_ns < 0 | bit_fall_ns < 0 | bitb_rise_ns < 0 | bitb_fall_ns < 0 | clk_rise_ns < 0 | clk_fall_ns < 0 | bit_rise_ns > 1e4 | bit_fall_ns > 1e4 | bitb_rise_ns > 1e4 | bitb_fall_ns > 1e4 | clk_rise_ns > 1e4 | clk_fall_ns > 1e4
  echo "lshift: an output did not follow the input within the half period"
  quit 1
end
if bit_swing < swing_bit | clk_swing < swing_clk
  echo "lshift: an output did not reach its rails"
  quit 1
end
print bit_rise_ns bit_fall_ns bitb_rise_ns bitb_fall_ns clk_rise_ns clk_fall_ns
print bit_swing clk_swing
.endc
.end
