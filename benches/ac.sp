sirtrim cfia closed-loop differential gain and bandwidth
.include $ROOT/spice/cfia.spice

.param vdd=3.3 dvdd=1.8
.param vref_v=2.5

* supplies
Vavdd avdd 0 {vdd}
Vvref vref 0 {vref_v}

* bridge at balance, 2.5k Thevenin a side, 1 V differential ac
Vmid mid 0 {vref_v/2}
Vinp bp mid dc 0 ac 0.5
Vinn bn mid dc 0 ac 0.5 180
Rsp bp inp 2.5k
Rsn bn inn 2.5k

* amplifier
Xamp avdd 0 vref inp inn outp outn fbp fbn i_cmp cfia

* dvdd for the comparator's output stage
Vdvdd dvdd 0 {dvdd}

* comparator, trim DAC at mid-code and load
.include $ROOT/benches/cfia_fixture.spice

.control
save outp outn
* Gmin and source stepping fail on this circuit with the Sparse solver, so the
* operating point comes from a supply ramp instead (100 us ramp, 300 us run).
optran 1 0 0 0.5u 300u 100u
op
ac dec 20 10 10meg
let vdiff = mag(v(outp) - v(outn))
let gain = -1
let f3db = -1
meas ac gain find vdiff at=10
meas ac f3db when vdiff=gain/sqrt(2) fall=1
if gain < 0 | f3db < 0
  echo "error: gain or bandwidth measure failed"
  quit 1
end
let bw_khz = f3db / 1e3
echo "gain = $&gain"
echo "bw_khz = $&bw_khz"

* curve for the datasheet
wrdata ac_gain.txt vdiff
.endc
.end
