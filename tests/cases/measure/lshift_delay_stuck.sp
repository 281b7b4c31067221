* lshift_delay measurement: outb stuck high while out follows, which must be refused
* bench: lshift_delay
* expect: refused
.param dvdd=1.8 vref_v=2.5
.csparam vmid_in={dvdd/2} vmid_out={vref_v/2} swing_out={0.98*vref_v}
Vin in 0 pwl(0n 0 10000n 0 10001n 1.8 60000n 1.8 60001n 0 110000n 0 110001n 1.8 160000n 1.8 160001n 0)
Vout out 0 pwl(0n 0 10003n 0 10004n 2.5 60007n 2.5 60008n 0 110003n 0 110004n 2.5 160007n 2.5 160008n 0)
Voutb outb 0 2.5
