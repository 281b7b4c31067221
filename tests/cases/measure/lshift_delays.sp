* lshift measurement: outputs that follow the input after known, unequal delays
* bench: lshift
* expect: bit_rise_ns = 3 +- 0.01
* expect: bit_fall_ns = 7 +- 0.01
* expect: bitb_fall_ns = 4 +- 0.01
* expect: bitb_rise_ns = 5 +- 0.01
* expect: clk_rise_ns = 2 +- 0.01
* expect: clk_fall_ns = 9 +- 0.01
* expect: bit_swing = 2.5 +- 0.001
* expect: clk_swing = 3.3 +- 0.001
.param vdd=3.3 dvdd=1.8 vref_v=2.5
.csparam vmid_in={dvdd/2} vmid_bit={vref_v/2} vmid_clk={vdd/2}
.csparam swing_bit={0.98*vref_v} swing_clk={0.98*vdd}
Vin in 0 pwl(0n 0 10000n 0 10001n 1.8 60000n 1.8 60001n 0 110000n 0 110001n 1.8 160000n 1.8 160001n 0)
Vbit bit 0 pwl(0n 0 10003n 0 10004n 2.5 60007n 2.5 60008n 0 110003n 0 110004n 2.5 160007n 2.5 160008n 0)
Vbitb bitb 0 pwl(0n 2.5 10004n 2.5 10005n 0 60005n 0 60006n 2.5 110004n 2.5 110005n 0 160005n 0 160006n 2.5)
Vclk clk 0 pwl(0n 0 10002n 0 10003n 3.3 60009n 3.3 60010n 0 110002n 0 110003n 3.3 160009n 3.3 160010n 0)
Vclkb clkb 0 0
