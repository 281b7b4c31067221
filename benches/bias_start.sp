* sirtrim bias alone: start-up on a fast ramp and on a slow ramp held at 2.77 V, then the move to 3.6 V
.param vdd=3.3

* Two copies of the bias, one a supply. The fast one ramps to the corner's vdd in 10 us. The slow one
* rises at vdd per ms, holds at 2.77 V, then steps up to 3.6 V.
.param t_slow={2.77 / vdd * 1m}
.csparam t_stop={2.77 / vdd * 1m + 450u}
.csparam t_fin277={2.77 / vdd * 1m + 150u} t_end277={2.77 / vdd * 1m + 200u}
.csparam t_fin36={2.77 / vdd * 1m + 400u}

Vfast fasts 0 pwl(0 0 10u {vdd})
Vslow slows 0 pwl(0 0 {t_slow} 2.77 {t_slow + 200u} 2.77 {t_slow + 250u} 3.6)
Rfast fasts avdd_f 10
Rslow slows avdd_s 10

Xfast avdd_f 0 gm_f fc_f out_f cm_f cmp_f bias
Xslow avdd_s 0 gm_s fc_s out_s cm_s cmp_s bias

* each output into its consumer's mirror diode, through an ammeter
.subckt loads avdd gm fc out cm cmp
* gm_core MPB[1:0]
XPgm[1] gm gm avdd avdd sky130_fd_pr__pfet_g5v0d10v5 L=7 W=17 nf=1 ad=4.93 as=4.93 pd=34.58 ps=34.58 nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
XPgm[0] gm gm avdd avdd sky130_fd_pr__pfet_g5v0d10v5 L=7 W=17 nf=1 ad=4.93 as=4.93 pd=34.58 ps=34.58 nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
* fcsum MR
XNfc fc fc 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=10 W=25 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
* outstage MB
XNout out out 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
* cmfb MB
XNcm cm cm 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
* comparator MB0
XPcmp cmp cmp avdd avdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
.ends
Xload_f avdd_f gmd_f fcd_f outd_f cmd_f cmpd_f loads
Xload_s avdd_s gmd_s fcd_s outd_s cmd_s cmpd_s loads
Vgm_f gmd_f gm_f 0
Vfc_f fc_f fcd_f 0
Vout_f out_f outd_f 0
Vcm_f cm_f cmd_f 0
Vcmp_f cmpd_f cmp_f 0
Vgm_s gmd_s gm_s 0
Vfc_s fc_s fcd_s 0
Vout_s out_s outd_s 0
Vcm_s cm_s cmd_s 0
Vcmp_s cmpd_s cmp_s 0

.control
save fasts slows vgm_f#branch vfc_f#branch vout_f#branch vcm_f#branch vcmp_f#branch
+ vgm_s#branch vfc_s#branch vout_s#branch vcm_s#branch vcmp_s#branch
tran 0.1u $&t_stop 0 0.1u

* time at which each supply reaches 2.77 V
let t277_f = -1
let t277_s = -1
meas tran t277_f when v(fasts)=2.77 rise=1
meas tran t277_s when v(slows)=2.77 rise=1
if t277_f < 0 | t277_s < 0
  echo "bias_start: a supply never reached 2.77 V"
  quit 1
end

* Final values come from the window ahead of each step. A current that still moves there, or
* that never flows, has no final value, so the deck refuses it.
let win0_f = t_fin36
let win1_f = t_stop
let from_f = t277_f
let win0_s = t_fin277
let win1_s = t_end277
let from_s = t277_s
let settle_us = 0
let move_pct = 0
foreach out gm fc out cm cmp
  foreach ramp f s
    let i_now = i(v{$out}_{$ramp})
    let win0 = win0_{$ramp}
    let win1 = win1_{$ramp}
    let t_from = from_{$ramp}
    let fin = -1
    let low = -1
    let high = -1
    meas tran fin avg i_now from=$&win0 to=$&win1
    meas tran low min i_now from=$&win0 to=$&win1
    meas tran high max i_now from=$&win0 to=$&win1
    if fin < 10n
      echo "bias_start: no current from output $out on ramp $ramp"
      quit 1
    end
    if (high - low) > 0.002 * fin
      echo "bias_start: output $out still moves at the end of ramp $ramp"
      quit 1
    end
    let late = (abs(i_now - fin) gt 0.01 * fin) * (time ge t_from) * (time le win1) * time
    let t_last = vecmax(late)
    let settle = 0
    if t_last > t_from
      let settle = (t_last - t_from) * 1e6
    end
    echo "bias_start: output $out ramp $ramp final $&fin A settles $&settle us"
    if settle > settle_us
      let settle_us = settle
    end
    let fin_{$ramp} = fin
  end
  let fin36 = -1
  meas tran fin36 avg i(v{$out}_s) from=$&t_fin36 to=$&t_stop
  if fin36 < 10n
    echo "bias_start: no current from output $out at 3.6 V"
    quit 1
  end
  let move = (fin36 - fin_s) / fin_s * 100
  echo "bias_start: output $out moves $&move % from 2.77 to 3.6 V"
  if abs(move) > abs(move_pct)
    let move_pct = move
  end
end
print settle_us move_pct
.endc
.end
