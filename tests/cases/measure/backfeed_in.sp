* backfeed measurement: 2 uA drawn into the avdd pin, nothing into vref or dvdd
* bench: backfeed
* expect: i_avdd_ua = 2 +- 0.001
* expect: i_avdd_abs_ua = 2 +- 0.001
* expect: i_vref_ua = 0 +- 0.001
* expect: i_dvdd_ua = 0 +- 0.001
Vdvdd dvdd 0 pwl(0 0 10u 1.8)
Vvref vref 0 pwl(0 0 10u 2.5)
Vavdd avdd 0 0

* the IP: avdd sinks into -0.8 V through 400k
Vsink sink 0 -0.8
Rsink avdd sink 400k

* bridge arms from vref
Rbtp vref inp 5k
Rbbp inp 0 5k
Rbtn vref inn 5k
Rbbn inn 0 5k
