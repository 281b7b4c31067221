* lshift_delay measurement: outputs that follow the input after known, unequal delays, outb's rise the longest
* bench: lshift_delay
* expect: delay_ns = 9 +- 0.01
* expect: out_rise_ns = 6 +- 0.01
* expect: out_fall_ns = 2 +- 0.01
* expect: outb_rise_ns = 9 +- 0.01
* expect: outb_fall_ns = 4 +- 0.01
.param dvdd=1.8 vref_v=2.5
.csparam vmid_in={dvdd/2} vmid_out={vref_v/2} swing_out={0.98*vref_v}
Vin in 0 pwl(0n 0 10000n 0 10001n 1.8 60000n 1.8 60001n 0 110000n 0 110001n 1.8 160000n 1.8 160001n 0)
Vout out 0 pwl(0n 0 10006n 0 10007n 2.5 60002n 2.5 60003n 0 110006n 0 110007n 2.5 160002n 2.5 160003n 0)
Voutb outb 0 pwl(0n 2.5 10004n 2.5 10005n 0 60009n 0 60010n 2.5 110004n 2.5 110005n 0 160009n 0 160010n 2.5)
