* sirtrim cfia offset against avdd, from the por's falling trip to the top of the range
.include $ROOT/spice/cfia.spice

.param vdd=3.3 dvdd=1.8
.param vref_v=2.5
.param v_low=2.77 v_high=3.6

* supplies: avdd up to v_high, held, then down to v_low over 2 ms
Vavdd avdd 0 pwl(0 0 100u {v_high} 600u {v_high} 2.6m {v_low} 2.8m {v_low})
Vvref vref 0 {vref_v}
Vdvdd dvdd 0 {dvdd}

* bridge at balance, 2.5k Thevenin a side
Vmid mid 0 {vref_v/2}
Rsp mid inp 2.5k
Rsn mid inn 2.5k

* amplifier
Xamp avdd 0 vref inp inn outp outn fbp fbn i_cmp cfia

* comparator, trim DAC at mid-code and load
.include $ROOT/benches/cfia_fixture.spice

.control
save outp outn avdd
tran 1u 2.8m 0 2u
let vout = v(outp) - v(outn)
let vo_max = -10
let vo_min = 10
let vo_high = 10
let vo_low = 10
meas tran vo_max max vout from=600u to=2.6m
meas tran vo_min min vout from=600u to=2.6m
meas tran vo_high avg vout from=500u to=600u
meas tran vo_low avg vout from=2.65m to=2.8m
if vo_max < -9 | vo_min > 9 | abs(vo_high) > 1 | abs(vo_low) > 1
  echo "supply: output measure failed or out of its linear range"
  quit 1
end
* the gain of 100 refers the output to the input
let offset_uv = vo_high / 100 * 1e6
let offset_move_uv = (vo_max - vo_min) / 100 * 1e6
print offset_uv offset_move_uv
.endc
.end
