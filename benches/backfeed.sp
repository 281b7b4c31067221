* sirtrim backfeed: dvdd and vref present, clock running, avdd held at 0
.include $ROOT/spice/sirtrim.spice

.param vdd=3.3 dvdd=1.8 bridge_offset_mv=0.6
.param t_step=1

* supplies: dvdd and vref rise in 10 us, avdd stays at 0 through its source
Vdvdd dvdd 0 pwl(0 0 10u {dvdd})
Vvref vref 0 pwl(0 0 10u {vref_v})
Vavdd avdd 0 0

* hold tied low by the microcontroller
Rhold hold 0 200

.include $ROOT/benches/whole_ip.inc

.control
save avdd dvdd vref vavdd#branch vdvdd#branch vvref#branch @rbtp[i] @rbtn[i]
tran 0.2u 500u 0 1u

* pin currents into the IP, over two whole clock periods after five have run
let i_avdd = 1
let i_dvdd = 1
let i_vref = 1
let i_bridge_p = 1
let i_bridge_n = 1
meas tran i_avdd avg i(vavdd) from=300u to=500u
meas tran i_dvdd avg i(vdvdd) from=300u to=500u
meas tran i_vref avg i(vvref) from=300u to=500u
meas tran i_bridge_p avg @rbtp[i] from=300u to=500u
meas tran i_bridge_n avg @rbtn[i] from=300u to=500u
if abs(i_avdd) > 0.1 | abs(i_dvdd) > 0.1 | abs(i_vref) > 0.1 | abs(i_bridge_p) > 0.1 | abs(i_bridge_n) > 0.1
  echo "backfeed: a supply or bridge current was not measured"
  quit 1
end

* the bridge draws from vref beside the IP, so its arms are taken out
let i_avdd_ua = -i_avdd * 1e6
let i_avdd_abs_ua = abs(i_avdd_ua)
let i_dvdd_ua = -i_dvdd * 1e6
let i_vref_ua = -(i_vref + i_bridge_p + i_bridge_n) * 1e6
print i_avdd_ua i_avdd_abs_ua i_vref_ua i_dvdd_ua
.endc
.end
