sirtrim cfia differential and common-mode loop gain
.include $ROOT/spice/cfia.spice

.param vdd=3.3 dvdd=1.8
.param vref_v=2.5

* supplies
Vavdd avdd 0 {vdd}
Vvref vref 0 {vref_v}

* bridge at balance, 2.5k Thevenin a side
Vmid mid 0 {vref_v/2}
Rsp mid inp 2.5k
Rsn mid inn 2.5k

* amplifier blocks, as in cfia, with the loop opened at the output stage
Xbias avdd 0 i_gm i_fc i_out i_cm i_cmp bias
Xgm avdd 0 inp inn fbp fbn sump sumn i_gm gm_core
Xfc avdd 0 sump sumn xp xn cmc i_fc fcsum
Xout avdd 0 xp xn odp odn i_out cmo outstage
Xcm avdd 0 outp outn vref cmc i_cm cmo cmfb
Xfb outp outn fbp fbn 0 fbnet

* Tian's injection: a series voltage source and a shunt current source on
* each leg, driven differentially for the dm loop and in phase for the cm loop
Vdmp ap odp dc 0 ac 0
Vcmp outp ap dc 0 ac 0
Vdmn an odn dc 0 ac 0 180
Vcmn outn an dc 0 ac 0
Idmp 0 outp dc 0 ac 0
Icmp 0 outp dc 0 ac 0
Idmn 0 outn dc 0 ac 0 180
Icmn 0 outn dc 0 ac 0

* dvdd for the comparator's output stage
Vdvdd dvdd 0 {dvdd}

* comparator, trim DAC at mid-code and load
.include $ROOT/benches/cfia_fixture.spice

.control
save outp outn vdmp#branch vcmp#branch vdmn#branch vcmn#branch
* Gmin and source stepping fail on this circuit with the Sparse solver, so the
* operating point comes from a supply ramp instead (100 us ramp, 300 us run).
optran 1 0 0 0.5u 300u 100u
op

* dm voltage, dm current, cm voltage, cm current, all unit injections per leg
* The series sources have their positive side towards the load, and their
* branch current flows from the load back into the stage.
alter vdmp acmag=1
alter vdmn acmag=1
ac dec 20 10 100meg
let vx = (v(outp) - v(outn)) / 2
let ix = (i(vdmp) - i(vdmn)) / 2
set dmv = $curplot
alter vdmp acmag=0
alter vdmn acmag=0
alter idmp acmag=1
alter idmn acmag=1
ac dec 20 10 100meg
let vx = (v(outp) - v(outn)) / 2
let ix = (i(vdmp) - i(vdmn)) / 2
set dmi = $curplot
alter idmp acmag=0
alter idmn acmag=0
alter vcmp acmag=1
alter vcmn acmag=1
ac dec 20 10 100meg
let vx = (v(outp) + v(outn)) / 2
let ix = (i(vcmp) + i(vcmn)) / 2
set cmv = $curplot
alter vcmp acmag=0
alter vcmn acmag=0
alter icmp acmag=1
alter icmn acmag=1
ac dec 20 10 100meg
let vx = (v(outp) + v(outn)) / 2
let ix = (i(vcmp) + i(vcmn)) / 2
set cmi = $curplot

* Tian's return ratio, positive at low frequency for negative feedback
let tdm = -1 / (1 - 1 / (2 * ({$dmv}.ix * {$dmi}.vx - {$dmv}.vx * {$dmi}.ix) + {$dmv}.vx + {$dmi}.ix))
let tcm = -1 / (1 - 1 / (2 * ({$cmv}.ix * {$cmi}.vx - {$cmv}.vx * {$cmi}.ix) + {$cmv}.vx + {$cmi}.ix))
let tdm_mag = mag(tdm)
let tcm_mag = mag(tcm)
let tdm_ph = 180 / pi * cph(tdm)
let tcm_ph = 180 / pi * cph(tcm)
let tdm_dc = -1
let tcm_dc = -1
let fc_dm = -1
let fc_cm = -1
let ph_dm = 1000
let ph_cm = 1000
meas ac tdm_dc find tdm_mag at=10
meas ac tcm_dc find tcm_mag at=10
meas ac fc_dm when tdm_mag=1 fall=1
meas ac fc_cm when tcm_mag=1 fall=1
meas ac ph_dm find tdm_ph at=fc_dm
meas ac ph_cm find tcm_ph at=fc_cm
if fc_dm < 0 | fc_cm < 0 | ph_dm > 999 | ph_cm > 999
  echo "error: loop gain measure failed"
  quit 1
end
let pm_dm_deg = 180 + ph_dm
let pm_cm_deg = 180 + ph_cm
let fc_dm_khz = fc_dm / 1e3
let fc_cm_khz = fc_cm / 1e3
echo "pm_dm_deg = $&pm_dm_deg"
echo "pm_cm_deg = $&pm_cm_deg"
echo "fc_dm_khz = $&fc_dm_khz"
echo "fc_cm_khz = $&fc_cm_khz"
echo "t_dm_dc = $&tdm_dc"
echo "t_cm_dc = $&tcm_dc"
.endc
.end
