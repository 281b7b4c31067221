* backfeed measurement: 2.5 uA pushed out of avdd once the clock has run, 5 uA into the vref pin beside the bridge, 1 uA from dvdd
* bench: backfeed
* expect: i_avdd_ua = -2.5 +- 0.001
* expect: i_avdd_abs_ua = 2.5 +- 0.001
* expect: i_vref_ua = 5 +- 0.001
* expect: i_dvdd_ua = 1 +- 0.001
Vdvdd dvdd 0 pwl(0 0 10u 1.8)
Vvref vref 0 pwl(0 0 10u 2.5)
Vavdd avdd 0 0

* the IP: a 400k path from 1 V into avdd that turns on at 250 us, and loads on vref and dvdd
Vpush push 0 pwl(0 0 250u 0 251u 1)
Rpush push avdd 400k
Rref vref 0 500k
Rdig dvdd 0 1.8meg

* bridge arms from vref
Rbtp vref inp 5k
Rbbp inp 0 5k
Rbtn vref inn 5k
Rbbn inn 0 5k
