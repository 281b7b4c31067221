sirtrim cfia THD at 1 kHz and 1.6 Vpp differential output
.include $ROOT/spice/cfia.spice

.param vdd=3.3 dvdd=1.8
.param vref_v=2.5
.param vout_pp=1.6
.param vin_pk={vout_pp/100/4}

* supplies
Vavdd avdd 0 {vdd}
Vvref vref 0 {vref_v}

* bridge, 2.5k Thevenin a side, driven in antiphase at 1 kHz
Vmid mid 0 {vref_v/2}
Vinp bp mid sin(0 {vin_pk} 1k)
Vinn bn mid sin(0 {-vin_pk} 1k)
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
set fourgridsize=2000
tran 0.5u 3m 1m 0.5u
let vdiff = v(outp) - v(outn)
let vpp = -1
meas tran vpp pp vdiff from=2m to=3m
fourier 1k vdiff
let thd_pct = -1
let thd_pct = thd11
if vpp < 0 | thd_pct <= 0
  echo "error: swing or THD measure failed"
  quit 1
end
let thd_db = 20 * log10(thd_pct / 100)
echo "vout_pp = $&vpp"
echo "thd_db = $&thd_db"

* waveform for the datasheet's spectrum
wrdata thd_wave.txt vdiff
.endc
.end
