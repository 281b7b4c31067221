* por measurement: detectors at known levels, a clean release and 100 nA from vref into an unpowered avdd
* bench: por
* expect: avdd_rise_v = 2.88 +- 0.001
* expect: avdd_fall_v = 2.85 +- 0.001
* expect: dvdd_rise_v = 1.45 +- 0.002
* expect: dvdd_fall_v = 1.3 +- 0.002
* expect: vref_rise_v = 2.2 +- 0.003
* expect: delay_us = 50.005 +- 1.1
* expect: release_us = 60.923 +- 0.05
* expect: dip_resets = 0 +- 0
* expect: idd_ua = 1.032 +- 0.001
* expect: iref_ua = 0.968 +- 0.001
* expect: iref_avdd0_ua = 1.1 +- 0.001
* expect: backfeed_na = 100 +- 0.5
.param vdd=3.3 dvdd=1.8 vref_v=2.5
Vavdd avdds 0 pwl(0 0 100u 0 1100u {vdd} 1300u {vdd} 1310u 0 1500u 0 1510u {vdd}
+ 1800u {vdd} 3300u 2.6 3400u 2.6 4900u {vdd})
Vdvdd dvdds 0 pwl(0 0 10u {dvdd} 5100u {dvdd} 5150u 1.55 5200u 1.55 5250u {dvdd}
+ 5400u {dvdd} 6400u 1.0 6500u 1.0 7500u {dvdd})
Vvref vrefs 0 pwl(0 0 10u {vref_v} 7700u {vref_v} 7800u 0 7900u 0 9400u {vref_v})
Ravdd avdds avdd 10
Rdvdd dvdds dvdd 10
Rvref vrefs vref 10

* detectors with 30 mV (avdd) and 150 mV (dvdd) of hysteresis, as thresholds that change between the ramps
.subckt fakepor avdd dvdd vref vss
Boka ok_a vss V = (v(avdd) > (time < 3350u ? 2.85 : 2.88)) * 1.8
Bokd ok_d vss V = (v(dvdd) > (time < 6450u ? 1.3 : 1.45)) * 1.8
Bokv ok_v vss V = (v(vref) > 2.2) * 1.8
Rload avdd vss 3.3MEG
Rref vref vss 2.5MEG
Rback vref avdd 25MEG
.ends
Xpor avdd dvdd vref 0 fakepor
Vrst rst_n 0 pwl(0 0 1150u 0 1150.01u 1.8 1310u 1.8 1310.01u 0 1570u 0 1570.01u 1.8 2770u 1.8 2770.01u 0
+ 4050u 0 4050.01u 1.8 7750u 1.8 7750.01u 0)
