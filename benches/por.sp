* sirtrim power-on reset alone: trips, dvdd dip and delay
.param vdd=3.3 dvdd=1.8 vref_v=2.5

* supplies through their source impedance
* dvdd and vref come first and avdd follows in 10 us, then each supply in turn
* ramps slowly down past its trip and back while the other two stay up.
Vavdd avdds 0 pwl(0 0 100u 0 110u {vdd} 400u {vdd} 1900u 2.6 2000u 2.6 3500u {vdd})
Vdvdd dvdds 0 pwl(0 0 10u {dvdd} 3700u {dvdd} 3750u 1.55 3800u 1.55 3850u {dvdd}
+ 4000u {dvdd} 5000u 1.0 5100u 1.0 6100u {dvdd})
Vvref vrefs 0 pwl(0 0 10u {vref_v} 6300u {vref_v} 7300u 1.5 7400u 1.5 8400u {vref_v})
Ravdd avdds avdd 10
Rdvdd dvdds dvdd 10
Rvref vrefs vref 10

Xpor avdd dvdd vref 0 rst_n por

* search reset synchroniser input and its route
Crst rst_n 0 20f

.control
save avdd dvdd vref rst_n xpor.ok_a xpor.ok_d xpor.ok_v vavdd#branch vvref#branch
tran 0.5u 8600u 0 1u

* first power-up, avdd last
let t_avdd = -1
let t_release = -1
meas tran t_avdd when v(avdd)=2.997 rise=1
meas tran t_release when v(rst_n)=0.9 rise=1
meas tran rst_early max v(rst_n) from=0 to=100u
meas tran idd avg i(vavdd) from=300u to=390u
meas tran iref avg i(vvref) from=300u to=390u
meas tran iref_avdd0 avg i(vvref) from=50u to=95u
meas tran iback avg i(vavdd) from=50u to=95u

* trips on the slow ramps
let t_afall = -1
let t_arise = -1
let t_drise = -1
let t_dfall = -1
let t_vrise = -1
let t_return = -1
meas tran t_afall when v(xpor.ok_a)=1.4 fall=1 td=400u
meas tran t_arise when v(xpor.ok_a)=1.4 rise=1 td=2000u
meas tran t_return when v(rst_n)=0.9 rise=1 td=2000u
meas tran t_dfall when v(xpor.ok_d)=1.4 fall=1 td=4000u
meas tran t_drise when v(xpor.ok_d)=1.4 rise=1 td=5100u
meas tran t_vrise when v(xpor.ok_v)=1.4 rise=1 td=7400u

* dvdd dip to 1.55 V
meas tran rst_dip min v(rst_n) from=3700u to=3950u

if t_avdd < 0 | t_release < 0 | t_return < 0 | t_afall < 0 | t_arise < 0 | t_drise < 0 | t_dfall < 0 | t_vrise < 0
  echo "por: a supply, a detector or rst_n never crossed its level"
  quit 1
end
if rst_early > 0.5
  echo "por: rst_n rose while avdd was still 0"
  quit 1
end
meas tran avdd_rise_v find v(avdd) at=t_arise
meas tran avdd_fall_v find v(avdd) at=t_afall
meas tran dvdd_rise_v find v(dvdd) at=t_drise
meas tran dvdd_fall_v find v(dvdd) at=t_dfall
meas tran vref_rise_v find v(vref) at=t_vrise
let delay_us = (t_return - t_arise) * 1e6
let release_us = (t_release - t_avdd) * 1e6
let idd_ua = -idd * 1e6
let iref_ua = -iref * 1e6
let iref_avdd0_ua = -iref_avdd0 * 1e6
let backfeed_na = abs(iback) * 1e9
let dip_resets = rst_dip lt 0.9
print avdd_rise_v avdd_fall_v dvdd_rise_v dvdd_fall_v vref_rise_v
print delay_us release_us dip_resets
print idd_ua iref_ua iref_avdd0_ua backfeed_na
.endc
.end
