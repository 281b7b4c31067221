* sirtrim cfia overload recovery: a +-45 mV trial during power-up, then back into range
.include $ROOT/spice/cfia.spice

.param vdd=3.3 dvdd=1.8
.param vref_v=2.5 arm=5k
.param supply_v=0
.param dir=1
.param vdd_corner={vdd}
.param avdd_v={supply_v > 0 ? supply_v : vdd_corner}
.param delta={dir*20e-3/vref_v}
.param t_back=400u

* trial code 0 or 1023 puts 45 mV at the input; the return code leaves 5 mV,
* so the output settles to 0.5 V and 1% of that (5 mV) counts as recovered
.func bit(c, j) {floor(c/pow(2, j)) - 2*floor(c/pow(2, j+1))}
.func therm(c, k) {floor(c/64) > k ? 1 : 0}
.param trial={dir > 0 ? 0 : 1023}
.param back={dir > 0 ? 819 : 204}

* supplies: dvdd and vref first, avdd from 0 in 100 us
Vdvdd dvdd 0 pwl(0 0 10u {dvdd})
Vvref vref 0 pwl(0 0 10u {vref_v})
Vavdd avdd 0 pwl(0 0 20u 0 120u {avdd_v})

* bridge: four 5k arms from vref, +-20 mV offset
Rbtp vref inp {arm*(1-delta)}
Rbbp inp 0 {arm*(1+delta)}
Rbtn vref inn {arm*(1+delta)}
Rbbn inn 0 {arm*(1-delta)}

* amplifier
Xamp avdd 0 vref inp inn outp outn fbp fbn i_cmp cfia

* comparator on the outputs, disabled
Vcmpclk cmpclk 0 0
Vcmpen cmpen 0 0
Xcmp avdd dvdd 0 outp outn cmpclk cmpen i_cmp cmpout comparator
Ccmpout cmpout 0 5f

* trim code from the search's pins, 10 ns edges at t_back
.param te={t_back+10n}
Vt0 t0 0 pwl(0 {dvdd*therm(trial,0)} {t_back} {dvdd*therm(trial,0)} {te} {dvdd*therm(back,0)})
Vt1 t1 0 pwl(0 {dvdd*therm(trial,1)} {t_back} {dvdd*therm(trial,1)} {te} {dvdd*therm(back,1)})
Vt2 t2 0 pwl(0 {dvdd*therm(trial,2)} {t_back} {dvdd*therm(trial,2)} {te} {dvdd*therm(back,2)})
Vt3 t3 0 pwl(0 {dvdd*therm(trial,3)} {t_back} {dvdd*therm(trial,3)} {te} {dvdd*therm(back,3)})
Vt4 t4 0 pwl(0 {dvdd*therm(trial,4)} {t_back} {dvdd*therm(trial,4)} {te} {dvdd*therm(back,4)})
Vt5 t5 0 pwl(0 {dvdd*therm(trial,5)} {t_back} {dvdd*therm(trial,5)} {te} {dvdd*therm(back,5)})
Vt6 t6 0 pwl(0 {dvdd*therm(trial,6)} {t_back} {dvdd*therm(trial,6)} {te} {dvdd*therm(back,6)})
Vt7 t7 0 pwl(0 {dvdd*therm(trial,7)} {t_back} {dvdd*therm(trial,7)} {te} {dvdd*therm(back,7)})
Vt8 t8 0 pwl(0 {dvdd*therm(trial,8)} {t_back} {dvdd*therm(trial,8)} {te} {dvdd*therm(back,8)})
Vt9 t9 0 pwl(0 {dvdd*therm(trial,9)} {t_back} {dvdd*therm(trial,9)} {te} {dvdd*therm(back,9)})
Vt10 t10 0 pwl(0 {dvdd*therm(trial,10)} {t_back} {dvdd*therm(trial,10)} {te} {dvdd*therm(back,10)})
Vt11 t11 0 pwl(0 {dvdd*therm(trial,11)} {t_back} {dvdd*therm(trial,11)} {te} {dvdd*therm(back,11)})
Vt12 t12 0 pwl(0 {dvdd*therm(trial,12)} {t_back} {dvdd*therm(trial,12)} {te} {dvdd*therm(back,12)})
Vt13 t13 0 pwl(0 {dvdd*therm(trial,13)} {t_back} {dvdd*therm(trial,13)} {te} {dvdd*therm(back,13)})
Vt14 t14 0 pwl(0 {dvdd*therm(trial,14)} {t_back} {dvdd*therm(trial,14)} {te} {dvdd*therm(back,14)})
Vb0 b0 0 pwl(0 {dvdd*bit(trial,0)} {t_back} {dvdd*bit(trial,0)} {te} {dvdd*bit(back,0)})
Vb1 b1 0 pwl(0 {dvdd*bit(trial,1)} {t_back} {dvdd*bit(trial,1)} {te} {dvdd*bit(back,1)})
Vb2 b2 0 pwl(0 {dvdd*bit(trial,2)} {t_back} {dvdd*bit(trial,2)} {te} {dvdd*bit(back,2)})
Vb3 b3 0 pwl(0 {dvdd*bit(trial,3)} {t_back} {dvdd*bit(trial,3)} {te} {dvdd*bit(back,3)})
Vb4 b4 0 pwl(0 {dvdd*bit(trial,4)} {t_back} {dvdd*bit(trial,4)} {te} {dvdd*bit(back,4)})
Vb5 b5 0 pwl(0 {dvdd*bit(trial,5)} {t_back} {dvdd*bit(trial,5)} {te} {dvdd*bit(back,5)})
Vhalf half 0 0

* level shifters and trim DAC on the taps
Xls0 dvdd avdd vref 0 t0 c0 cb0 lshift
Xls1 dvdd avdd vref 0 t1 c1 cb1 lshift
Xls2 dvdd avdd vref 0 t2 c2 cb2 lshift
Xls3 dvdd avdd vref 0 t3 c3 cb3 lshift
Xls4 dvdd avdd vref 0 t4 c4 cb4 lshift
Xls5 dvdd avdd vref 0 t5 c5 cb5 lshift
Xls6 dvdd avdd vref 0 t6 c6 cb6 lshift
Xls7 dvdd avdd vref 0 t7 c7 cb7 lshift
Xls8 dvdd avdd vref 0 t8 c8 cb8 lshift
Xls9 dvdd avdd vref 0 t9 c9 cb9 lshift
Xls10 dvdd avdd vref 0 t10 c10 cb10 lshift
Xls11 dvdd avdd vref 0 t11 c11 cb11 lshift
Xls12 dvdd avdd vref 0 t12 c12 cb12 lshift
Xls13 dvdd avdd vref 0 t13 c13 cb13 lshift
Xls14 dvdd avdd vref 0 t14 c14 cb14 lshift
Xls15 dvdd avdd vref 0 b0 c15 cb15 lshift
Xls16 dvdd avdd vref 0 b1 c16 cb16 lshift
Xls17 dvdd avdd vref 0 b2 c17 cb17 lshift
Xls18 dvdd avdd vref 0 b3 c18 cb18 lshift
Xls19 dvdd avdd vref 0 b4 c19 cb19 lshift
Xls20 dvdd avdd vref 0 b5 c20 cb20 lshift
Xls21 dvdd avdd vref 0 half c21 cb21 lshift
Xdac avdd vref 0 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21
+ cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 cb9 cb10 cb11 cb12 cb13 cb14 cb15 cb16 cb17 cb18 cb19 cb20 cb21
+ fbp fbn dac

* parameters for the measures
Vdir pdir 0 {dir}
Vback pback 0 {t_back}

* load: 100k differential, 20 pF a side
Rload outp outn 100k
Cloadp outp 0 20p
Cloadn outn 0 20p

* KLU in place of the default Sparse solver, to shorten CI: every recover row's worst figure the
* same to its printed digits in the CI run "klu" as on Sparse in "klu-baseline" (32.5936 us).
.options klu

.control
save outp outn pdir pback xamp.xgm.t2 xamp.xgm.s2p xamp.xgm.s2n
tran 0.1u 500u 0 0.5u
let dir = v(pdir)[0]
let t_back = v(pback)[0]
let vout = v(outp) - v(outn)
let vcm = (v(outp) + v(outn)) / 2
let gm2_pair = 2 * v(xamp.xgm.t2) - v(xamp.xgm.s2p) - v(xamp.xgm.s2n)
meas tran vout_trial avg vout from=300u to=400u
meas tran vcm_trial avg vcm from=300u to=400u
meas tran vout_back avg vout from=490u to=500u
meas tran pair_back avg gm2_pair from=490u to=500u
meas tran pair_min min gm2_pair from=200u to=500u
let settle_err = abs(vout - vout_back) - 5m
meas tran t_settled when settle_err=0 cross=last
* the trial must clip the output on its own side, and the return code must leave it linear
if dir * vout_trial < 1 | dir * vout_back <= 0 | dir * vout_back > 1.2 | t_settled < 400u
  echo "recover: no overload or no recovery (vout_trial $&vout_trial, vout_back $&vout_back)"
  quit 1
end
let recover_us = (t_settled - t_back) * 1e6
let gm2_tail_ratio = pair_min / pair_back
print vout_trial vcm_trial vout_back
print recover_us gm2_tail_ratio
.endc
.end
