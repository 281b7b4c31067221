sirtrim cfia input-referred noise at 1 kHz
.include $ROOT/spice/cfia.spice

.param vdd=3.3 dvdd=1.8
.param vref_v=2.5

* supplies
Vavdd avdd 0 {vdd}
Vvref vref 0 {vref_v}

* bridge at balance, 2.5k Thevenin a side, kept noiseless so that only the
* amplifier is counted
Vmid mid 0 {vref_v/2}
Vin bp mid dc 0 ac 1
Rsp bp inp 2.5k noise=0
Rsn mid inn 2.5k noise=0

* amplifier
Xamp avdd 0 vref inp inn outp outn fbp fbn i_cmp cfia

* dvdd for the comparator's output stage
Vdvdd dvdd 0 {dvdd}

* comparator, trim DAC at mid-code and load
.include $ROOT/benches/cfia_fixture.spice

.control
* Gmin and source stepping fail on this circuit with the Sparse solver, so the
* operating point comes from a supply ramp instead (100 us ramp, 300 us run).
optran 1 0 0 0.5u 300u 100u
op
noise v(outp,outn) vin lin 1 1k 1k
setplot noise1
let vn_1k_nv = -1
let vn_1k_nv = inoise_spectrum * 1e9
if vn_1k_nv <= 0 | vn_1k_nv > 1000
  echo "error: input noise out of range"
  quit 1
end
echo "vn_1k_nv = $&vn_1k_nv"

* density against frequency for the datasheet
noise v(outp,outn) vin dec 10 10 100k
setplot previous
wrdata noise_density.txt inoise_spectrum
.endc
.end
