* startup measurement: rst_n high as soon as dvdd rises, which must not pass
* bench: startup
* expect: refused
.param vdd=3.3 dvdd=1.8 vref_v=2.5 arm=5k
.param ramp_us=100 dvdd_delay_us=-100 vref_delay_us=-100
.param t_avdd=120
.param t_dvdd={t_avdd+dvdd_delay_us}
.param t_vref={t_avdd+vref_delay_us}
.param t_valid={max(t_avdd+ramp_us*2.997/vdd, max(t_dvdd+10*1.6/dvdd, t_vref+10*2.49/vref_v))}
.csparam tstop={(t_valid+150)*1e-6} t_ref0={(t_vref+15)*1e-6} t_ref1={(t_avdd-5)*1e-6}

Vavdd avdds 0 pwl(0 0 {t_avdd*1u} 0 {(t_avdd+ramp_us)*1u} {vdd})
Vdvdd dvdds 0 pwl(0 0 {t_dvdd*1u} 0 {(t_dvdd+10)*1u} {dvdd})
Vvref vrefs 0 pwl(0 0 {t_vref*1u} 0 {(t_vref+10)*1u} {vref_v})
Ravdd avdds avdd 10
Rdvdd dvdds dvdd 10
Rvref vrefs vref 10

* bridge: four 5k arms from vref with its own ammeter
Vbridge vref bridge 0
Rbtp bridge inp 5k
Rbbp inp 0 5k
Rbtn bridge inn 5k
Rbbn inn 0 5k

* IP stand-in: 1 uA from vref, 25 MOhm from vref to avdd, detector and bias from sources
.subckt fakepor vss
Voka ok_a vss pwl(0 0 207.2727u 0 207.2827u 1.8)
.ends
.subckt fakebias vss
Vnr nr vss pwl(0 0 120u 0 180u 0.5)
.ends
.subckt fakecfia vss
Xbias vss fakebias
.ends
.subckt fakecore vss
Xpor vss fakepor
Xcfia vss fakecfia
.ends
.subckt fakeip avdd vref vss
Rref vref vss 2.5MEG
Rback vref avdd 25MEG
Vrst rst_n vss pwl(0 0 20u 0 30u 1.8)
Xcore vss fakecore
.ends
Xip avdd vref 0 fakeip
Voutp outp 0 pwl(0 0 150u 0 250u 1.25)
Voutn outn 0 pwl(0 0 150u 0 250u 1.25)
