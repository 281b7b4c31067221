* gm_core input-referred noise at 1 kHz, loaded by the folded-cascode summing stage

.param vdd=3.3 dvdd=1.8
.param vref_v=2.5

* supplies
Vavdd avdd 0 {vdd}
Vvcm vcm 0 {vref_v/2}

* bridge at balance, 2.5k Thevenin a side, noiseless so that only the block is counted
Vin bp vcm dc 0 ac 1
Rsp bp inp 2.5k noise=0
Rsn vcm inn 2.5k noise=0

* the two transconductors, their bias and the summing stage that loads them
Xbias avdd 0 i_gm i_fc i_out i_cm i_cmp bias
Xgm avdd 0 inp inn fbp fbn sump sumn i_gm gm_core
Xfc avdd 0 sump sumn xp xn cmc i_fc fcsum
Rout i_out 0 100k noise=0
Rcm i_cm 0 100k noise=0
Rcmp avdd i_cmp 100k noise=0

* The amplifier's loop is replaced by a servo that holds xp and xn at their operating point through a
* 0.02 Hz filter, so the block runs open-loop at 1 kHz. It drives the feedback inputs in differential
* mode and cmc in common mode, with the signs of the amplifier's own loops.
.param x_target={vdd-1.35}
Rfd xd xdf 1G noise=0
Cfd xdf 0 8n
Efd xd 0 xp xn 1
Ecm xc 0 value={(v(xp) + v(xn))/2}
Rfc xc xcf 1G noise=0
Cfc xcf 0 8n
Efbp fbp vcm xdf 0 -0.005
Efbn fbn vcm xdf 0 0.005
Ecmc cmc 0 value={min(max(1.8 + 0.5*(v(xcf) - x_target), 0.3), vdd)}
Cxp xp 0 0.2p
Cxn xn 0 0.2p

.control
op
noise v(xp,xn) vin lin 1 1k 1k
setplot noise1
let vn_1k_nv = -1
let vn_1k_nv = inoise_spectrum * 1e9
if vn_1k_nv <= 0 | vn_1k_nv > 1000
  echo "error: input noise out of range"
  quit 1
end
echo "vn_1k_nv = $&vn_1k_nv"
.endc
.end
