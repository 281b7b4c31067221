* lshift measurement: the clock output stuck low, which must be refused
* bench: lshift
* expect: refused
.param vdd=3.3 dvdd=1.8 vref_v=2.5
.csparam vmid_in={dvdd/2} vmid_bit={vref_v/2} vmid_clk={vdd/2}
.csparam swing_bit={0.98*vref_v} swing_clk={0.98*vdd}
Vin in 0 pwl(0n 0 10000n 0 10001n 1.8 60000n 1.8 60001n 0 110000n 0 110001n 1.8 160000n 1.8 160001n 0)
Vbit bit 0 pwl(0n 0 10003n 0 10004n 2.5 60007n 2.5 60008n 0 110003n 0 110004n 2.5 160007n 2.5 160008n 0)
Vbitb bitb 0 pwl(0n 2.5 10004n 2.5 10005n 0 60005n 0 60006n 2.5 110004n 2.5 110005n 0 160005n 0 160006n 2.5)
Vclk clk 0 0
Vclkb clkb 0 3.3
