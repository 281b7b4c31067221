* bias start-up measurement: cmp carries no current
* bench: bias_start
* expect: refused
.param vdd=3.3
.param t_slow={2.77 / vdd * 1m}
.csparam t_stop={2.77 / vdd * 1m + 450u}
.csparam t_fin277={2.77 / vdd * 1m + 150u} t_end277={2.77 / vdd * 1m + 200u}
.csparam t_fin36={2.77 / vdd * 1m + 400u}
Vfast fasts 0 pwl(0 0 10u {vdd})
Vslow slows 0 pwl(0 0 {t_slow} 2.77 {t_slow + 200u} 2.77 {t_slow + 250u} 3.6)
Ifast_gm 0 ngm_f pwl(0 2.000u)
Vgm_f ngm_f 0 0
Islow_gm 0 ngm_s pwl(0 2e-06 1049.3939u 2e-06 1089.3939u 2e-06)
Vgm_s ngm_s 0 0
Ifast_fc 0 nfc_f pwl(0 2.500u)
Vfc_f nfc_f 0 0
Islow_fc 0 nfc_s pwl(0 2.5e-06 1049.3939u 2.5e-06 1089.3939u 2.5e-06)
Vfc_s nfc_s 0 0
Ifast_out 0 nout_f pwl(0 3.000u)
Vout_f nout_f 0 0
Islow_out 0 nout_s pwl(0 3e-06 1049.3939u 3e-06 1089.3939u 3e-06)
Vout_s nout_s 0 0
Ifast_cm 0 ncm_f pwl(0 1.000u)
Vcm_f ncm_f 0 0
Islow_cm 0 ncm_s pwl(0 1e-06 1049.3939u 1e-06 1089.3939u 1e-06)
Vcm_s ncm_s 0 0
Ifast_cmp 0 ncmp_f pwl(0 0)
Vcmp_f ncmp_f 0 0
Islow_cmp 0 ncmp_s pwl(0 0)
Vcmp_s ncmp_s 0 0
