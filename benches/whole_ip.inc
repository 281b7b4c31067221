* sirtrim whole-IP fixture: bridge, clock, load and pin loads
* The bench drives avdd, dvdd, vref and hold, and sets bridge_offset_mv and t_step.

.param vref_v=2.5 arm=5k
.param delta={bridge_offset_mv*1e-3/vref_v}

* bridge: four 5k arms from vref, unbalanced by delta
* The 5 mV step sits in the lower arms, opposite on each side, so the
* differential input moves by exactly 5 mV and the common mode stays put.
Rbtp vref inp {arm*(1-delta)}
Rbbp inp sp {arm*(1+delta)}
Rbtn vref inn {arm*(1+delta)}
Rbbn inn sn {arm*(1-delta)}
Vsp sp 0 pwl(0 0 {t_step} 0 {t_step+1u} 5m)
Vsn sn 0 pwl(0 0 {t_step} 0 {t_step+1u} -5m)

* microcontroller clock, 10 kHz, through its pin driver
Vclk clks 0 pulse(0 {dvdd} 40u 5n 5n 50u 100u)
Rclk clks clk 200

* load: 100k differential, 20 pF a side
Rload outp outn 100k
Cloadp outp 0 20p
Cloadn outn 0 20p

Xip avdd dvdd 0 vref inp inn outp outn clk hold done code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 sirtrim

* microcontroller inputs on done and code
Cdone done 0 5f
Ccode0 code0 0 5f
Ccode1 code1 0 5f
Ccode2 code2 0 5f
Ccode3 code3 0 5f
Ccode4 code4 0 5f
Ccode5 code5 0 5f
Ccode6 code6 0 5f
Ccode7 code7 0 5f
Ccode8 code8 0 5f
Ccode9 code9 0 5f
