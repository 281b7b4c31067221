* sirtrim power-on reset alone: trips, dvdd dip and delay
.param vdd=3.3 dvdd=1.8 vref_v=2.5

* supplies through their source impedance
* dvdd and vref come first and avdd follows in 1 ms, drops to 0 and comes back
* in 10 us. Then each supply in turn ramps slowly down past its trip and back
* while the other two stay up, and vref is removed altogether.
Vavdd avdds 0 pwl(0 0 100u 0 1100u {vdd} 1300u {vdd} 1310u 0 1500u 0 1510u {vdd}
+ 1800u {vdd} 3300u 2.6 3400u 2.6 4900u {vdd})
Vdvdd dvdds 0 pwl(0 0 10u {dvdd} 5100u {dvdd} 5150u 1.55 5200u 1.55 5250u {dvdd}
+ 5400u {dvdd} 6400u 1.0 6500u 1.0 7500u {dvdd})
Vvref vrefs 0 pwl(0 0 10u {vref_v} 7700u {vref_v} 7800u 0 7900u 0 9400u {vref_v})
Ravdd avdds avdd 10
Rdvdd dvdds dvdd 10
Rvref vrefs vref 10

Xpor avdd dvdd vref 0 rst_n por

* search reset synchroniser input and its route
Crst rst_n 0 20f

.control
save avdd dvdd vref rst_n xpor.ok_a xpor.ok_d xpor.ok_v vavdd#branch vvref#branch
tran 0.5u 9600u 0 1u

* power-up on a slow avdd ramp, then release after a 10 us ramp
let t_low = -1
let t_avdd = -1
let t_release = -1
meas tran t_low when v(avdd)=2.8 rise=1
meas tran t_avdd when v(avdd)=2.997 rise=2
meas tran t_release when v(rst_n)=0.9 rise=1 td=1500u
meas tran idd avg i(vavdd) from=1200u to=1290u
meas tran iref avg i(vvref) from=1200u to=1290u
meas tran iref_avdd0 avg i(vvref) from=50u to=95u
meas tran iback avg i(vavdd) from=50u to=95u

* trips on the slow ramps
let t_afall = -1
let t_arise = -1
let t_return = -1
let t_dfall = -1
let t_drise = -1
let t_vrise = -1
meas tran t_afall when v(xpor.ok_a)=1.4 fall=1 td=1800u
meas tran t_arise when v(xpor.ok_a)=1.4 rise=1 td=3400u
meas tran t_return when v(rst_n)=0.9 rise=1 td=3400u
meas tran t_dfall when v(xpor.ok_d)=1.4 fall=1 td=5400u
meas tran t_drise when v(xpor.ok_d)=1.4 rise=1 td=6500u
meas tran t_vrise when v(xpor.ok_v)=1.4 rise=1 td=7900u

* dvdd dip to 1.55 V
meas tran rst_dip min v(rst_n) from=5100u to=5350u

if t_low < 0 | t_avdd < 0 | t_release < 0 | t_return < 0 | t_afall < 0 | t_arise < 0 | t_drise < 0 | t_dfall < 0 | t_vrise < 0
  echo "por: a supply, a detector or rst_n never crossed its level"
  quit 1
end

* rst_n must stay low below 2.8 V of avdd and while vref is missing
meas tran rst_early max v(rst_n) from=0 to=t_low
meas tran rst_novref max v(rst_n) from=7800u to=7900u
if rst_early > 0.3 | rst_novref > 0.3
  echo "por: rst_n rose with avdd below 2.8 V or with vref missing"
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
