* sirtrim level shifter alone: delay from in to out and outb into one DAC leg's switch gates
.param vdd=3.3 dvdd=1.8 vref_v=2.5
.csparam vmid_in={dvdd/2} vmid_out={vref_v/2} swing_out={0.98*vref_v}

Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vvref vref 0 {vref_v}

* a trim bit from the search, through the output buffer of its flop
Vbit bit 0 pulse(0 {dvdd} 10u 1n 1n 50u 100u)
Xbuffer bit 0 0 dvdd dvdd in sky130_fd_sc_hd__buf_2

Xshift dvdd avdd vref 0 in out outb lshift

* One thermometer leg as dac.sch draws it: out drives ladder n's switch pair, outb ladder p's.
* Each pair's drains meet at the leg, whose 16 units (3.2 MOhm) run to the ladder near vref/2.
Vladder ladder 0 {vref_v/2}
XMntp legn out vref vref sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
+ nrd='0.29 / 6' nrs='0.29 / 6' sa=0 sb=0 sd=0
XMntn legn out 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd='0.29 / 2' nrs='0.29 / 2' sa=0 sb=0 sd=0
Rlegn legn ladder 3.2Meg
XMptp legp outb vref vref sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
+ nrd='0.29 / 6' nrs='0.29 / 6' sa=0 sb=0 sd=0
XMptn legp outb 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd='0.29 / 2' nrs='0.29 / 2' sa=0 sb=0 sd=0
Rlegp legp ladder 3.2Meg

.control
save in out outb
tran 1n 200u 0 1n

* second period, from each midpoint of in to the next midpoint of the output
let t_in_rise = -1
let t_in_fall = -1
meas tran t_in_rise when v(in)=$&vmid_in rise=1 from=100u
meas tran t_in_fall when v(in)=$&vmid_in fall=1 from=100u
if (t_in_rise < 100u) | (t_in_fall < 100u)
  echo "lshift_delay: the input did not switch"
  quit 1
end
let t_out_rise = -1
let t_out_fall = -1
let t_outb_rise = -1
let t_outb_fall = -1
meas tran t_out_rise when v(out)=$&vmid_out rise=1 from=t_in_rise
meas tran t_outb_fall when v(outb)=$&vmid_out fall=1 from=t_in_rise
meas tran t_out_fall when v(out)=$&vmid_out fall=1 from=t_in_fall
meas tran t_outb_rise when v(outb)=$&vmid_out rise=1 from=t_in_fall
let out_rise_ns = (t_out_rise - t_in_rise) * 1e9
let outb_fall_ns = (t_outb_fall - t_in_rise) * 1e9
let out_fall_ns = (t_out_fall - t_in_fall) * 1e9
let outb_rise_ns = (t_outb_rise - t_in_fall) * 1e9

* each edge must come within the half period in which its input edge falls
let half_ns = 50e3
if (out_rise_ns < 0) | (outb_fall_ns < 0) | (out_fall_ns < 0) | (outb_rise_ns < 0)
  echo "lshift_delay: an output did not follow the input"
  quit 1
end
if (out_rise_ns > half_ns) | (outb_fall_ns > half_ns) | (out_fall_ns > half_ns) | (outb_rise_ns > half_ns)
  echo "lshift_delay: an output followed the input only after its next edge"
  quit 1
end

* full levels in the middle of each half period
let out_high = -1
let out_low = 10
let outb_high = -1
let outb_low = 10
meas tran out_high find v(out) at=135u
meas tran outb_low find v(outb) at=135u
meas tran out_low find v(out) at=185u
meas tran outb_high find v(outb) at=185u
if (out_high - out_low < swing_out) | (outb_high - outb_low < swing_out)
  echo "lshift_delay: an output did not reach its rails"
  quit 1
end

let delay_ns = out_rise_ns
if out_fall_ns > delay_ns
  let delay_ns = out_fall_ns
end
if outb_rise_ns > delay_ns
  let delay_ns = outb_rise_ns
end
if outb_fall_ns > delay_ns
  let delay_ns = outb_fall_ns
end
print delay_ns out_rise_ns out_fall_ns outb_rise_ns outb_fall_ns
.endc
.end
