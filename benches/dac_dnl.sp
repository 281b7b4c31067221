* trim DAC: each control's level alone with fbnet as the load, then DNL and INL of all 1024 codes
.param vdd=3.3 vref_level=2.5

Vavdd avdd 0 {vdd}
Vvref vref 0 {vref_level}

* amplifier outputs held at vref/2, as the loop holds them; the taps then move by the DAC's
* correction referred to the input
Vcm cm 0 {vref_level/2}
Voutp outp cm 0
Voutn outn cm 0
Xfb outp outn fbp fbn 0 fbnet

* The level shifters' outputs swing from 0 to vref through 5 kOhm with 5 ns edges. Each 5 us
* slot holds one state: all controls off first, then control k alone in slot k + 1.
Vctl0 ctl0_in 0 pwl(0 0 5u 0 5.005u {vref_level} 10u {vref_level} 10.005u 0)
Rctl0 ctl0_in ctl0 5k
Vctlb0 ctlb0_in 0 pwl(0 {vref_level} 5u {vref_level} 5.005u 0 10u 0 10.005u {vref_level})
Rctlb0 ctlb0_in ctlb0 5k
Vctl1 ctl1_in 0 pwl(0 0 10u 0 10.005u {vref_level} 15u {vref_level} 15.005u 0)
Rctl1 ctl1_in ctl1 5k
Vctlb1 ctlb1_in 0 pwl(0 {vref_level} 10u {vref_level} 10.005u 0 15u 0 15.005u {vref_level})
Rctlb1 ctlb1_in ctlb1 5k
Vctl2 ctl2_in 0 pwl(0 0 15u 0 15.005u {vref_level} 20u {vref_level} 20.005u 0)
Rctl2 ctl2_in ctl2 5k
Vctlb2 ctlb2_in 0 pwl(0 {vref_level} 15u {vref_level} 15.005u 0 20u 0 20.005u {vref_level})
Rctlb2 ctlb2_in ctlb2 5k
Vctl3 ctl3_in 0 pwl(0 0 20u 0 20.005u {vref_level} 25u {vref_level} 25.005u 0)
Rctl3 ctl3_in ctl3 5k
Vctlb3 ctlb3_in 0 pwl(0 {vref_level} 20u {vref_level} 20.005u 0 25u 0 25.005u {vref_level})
Rctlb3 ctlb3_in ctlb3 5k
Vctl4 ctl4_in 0 pwl(0 0 25u 0 25.005u {vref_level} 30u {vref_level} 30.005u 0)
Rctl4 ctl4_in ctl4 5k
Vctlb4 ctlb4_in 0 pwl(0 {vref_level} 25u {vref_level} 25.005u 0 30u 0 30.005u {vref_level})
Rctlb4 ctlb4_in ctlb4 5k
Vctl5 ctl5_in 0 pwl(0 0 30u 0 30.005u {vref_level} 35u {vref_level} 35.005u 0)
Rctl5 ctl5_in ctl5 5k
Vctlb5 ctlb5_in 0 pwl(0 {vref_level} 30u {vref_level} 30.005u 0 35u 0 35.005u {vref_level})
Rctlb5 ctlb5_in ctlb5 5k
Vctl6 ctl6_in 0 pwl(0 0 35u 0 35.005u {vref_level} 40u {vref_level} 40.005u 0)
Rctl6 ctl6_in ctl6 5k
Vctlb6 ctlb6_in 0 pwl(0 {vref_level} 35u {vref_level} 35.005u 0 40u 0 40.005u {vref_level})
Rctlb6 ctlb6_in ctlb6 5k
Vctl7 ctl7_in 0 pwl(0 0 40u 0 40.005u {vref_level} 45u {vref_level} 45.005u 0)
Rctl7 ctl7_in ctl7 5k
Vctlb7 ctlb7_in 0 pwl(0 {vref_level} 40u {vref_level} 40.005u 0 45u 0 45.005u {vref_level})
Rctlb7 ctlb7_in ctlb7 5k
Vctl8 ctl8_in 0 pwl(0 0 45u 0 45.005u {vref_level} 50u {vref_level} 50.005u 0)
Rctl8 ctl8_in ctl8 5k
Vctlb8 ctlb8_in 0 pwl(0 {vref_level} 45u {vref_level} 45.005u 0 50u 0 50.005u {vref_level})
Rctlb8 ctlb8_in ctlb8 5k
Vctl9 ctl9_in 0 pwl(0 0 50u 0 50.005u {vref_level} 55u {vref_level} 55.005u 0)
Rctl9 ctl9_in ctl9 5k
Vctlb9 ctlb9_in 0 pwl(0 {vref_level} 50u {vref_level} 50.005u 0 55u 0 55.005u {vref_level})
Rctlb9 ctlb9_in ctlb9 5k
Vctl10 ctl10_in 0 pwl(0 0 55u 0 55.005u {vref_level} 60u {vref_level} 60.005u 0)
Rctl10 ctl10_in ctl10 5k
Vctlb10 ctlb10_in 0 pwl(0 {vref_level} 55u {vref_level} 55.005u 0 60u 0 60.005u {vref_level})
Rctlb10 ctlb10_in ctlb10 5k
Vctl11 ctl11_in 0 pwl(0 0 60u 0 60.005u {vref_level} 65u {vref_level} 65.005u 0)
Rctl11 ctl11_in ctl11 5k
Vctlb11 ctlb11_in 0 pwl(0 {vref_level} 60u {vref_level} 60.005u 0 65u 0 65.005u {vref_level})
Rctlb11 ctlb11_in ctlb11 5k
Vctl12 ctl12_in 0 pwl(0 0 65u 0 65.005u {vref_level} 70u {vref_level} 70.005u 0)
Rctl12 ctl12_in ctl12 5k
Vctlb12 ctlb12_in 0 pwl(0 {vref_level} 65u {vref_level} 65.005u 0 70u 0 70.005u {vref_level})
Rctlb12 ctlb12_in ctlb12 5k
Vctl13 ctl13_in 0 pwl(0 0 70u 0 70.005u {vref_level} 75u {vref_level} 75.005u 0)
Rctl13 ctl13_in ctl13 5k
Vctlb13 ctlb13_in 0 pwl(0 {vref_level} 70u {vref_level} 70.005u 0 75u 0 75.005u {vref_level})
Rctlb13 ctlb13_in ctlb13 5k
Vctl14 ctl14_in 0 pwl(0 0 75u 0 75.005u {vref_level} 80u {vref_level} 80.005u 0)
Rctl14 ctl14_in ctl14 5k
Vctlb14 ctlb14_in 0 pwl(0 {vref_level} 75u {vref_level} 75.005u 0 80u 0 80.005u {vref_level})
Rctlb14 ctlb14_in ctlb14 5k
Vctl15 ctl15_in 0 pwl(0 0 80u 0 80.005u {vref_level} 85u {vref_level} 85.005u 0)
Rctl15 ctl15_in ctl15 5k
Vctlb15 ctlb15_in 0 pwl(0 {vref_level} 80u {vref_level} 80.005u 0 85u 0 85.005u {vref_level})
Rctlb15 ctlb15_in ctlb15 5k
Vctl16 ctl16_in 0 pwl(0 0 85u 0 85.005u {vref_level} 90u {vref_level} 90.005u 0)
Rctl16 ctl16_in ctl16 5k
Vctlb16 ctlb16_in 0 pwl(0 {vref_level} 85u {vref_level} 85.005u 0 90u 0 90.005u {vref_level})
Rctlb16 ctlb16_in ctlb16 5k
Vctl17 ctl17_in 0 pwl(0 0 90u 0 90.005u {vref_level} 95u {vref_level} 95.005u 0)
Rctl17 ctl17_in ctl17 5k
Vctlb17 ctlb17_in 0 pwl(0 {vref_level} 90u {vref_level} 90.005u 0 95u 0 95.005u {vref_level})
Rctlb17 ctlb17_in ctlb17 5k
Vctl18 ctl18_in 0 pwl(0 0 95u 0 95.005u {vref_level} 100u {vref_level} 100.005u 0)
Rctl18 ctl18_in ctl18 5k
Vctlb18 ctlb18_in 0 pwl(0 {vref_level} 95u {vref_level} 95.005u 0 100u 0 100.005u {vref_level})
Rctlb18 ctlb18_in ctlb18 5k
Vctl19 ctl19_in 0 pwl(0 0 100u 0 100.005u {vref_level} 105u {vref_level} 105.005u 0)
Rctl19 ctl19_in ctl19 5k
Vctlb19 ctlb19_in 0 pwl(0 {vref_level} 100u {vref_level} 100.005u 0 105u 0 105.005u {vref_level})
Rctlb19 ctlb19_in ctlb19 5k
Vctl20 ctl20_in 0 pwl(0 0 105u 0 105.005u {vref_level} 110u {vref_level} 110.005u 0)
Rctl20 ctl20_in ctl20 5k
Vctlb20 ctlb20_in 0 pwl(0 {vref_level} 105u {vref_level} 105.005u 0 110u 0 110.005u {vref_level})
Rctlb20 ctlb20_in ctlb20 5k
Vctl21 ctl21_in 0 pwl(0 0 110u 0 110.005u {vref_level} 115u {vref_level} 115.005u 0)
Rctl21 ctl21_in ctl21 5k
Vctlb21 ctlb21_in 0 pwl(0 {vref_level} 110u {vref_level} 110.005u 0 115u 0 115.005u {vref_level})
Rctlb21 ctlb21_in ctlb21 5k

Xdac avdd vref 0 ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctl7 ctl8 ctl9 ctl10 ctl11 ctl12 ctl13 ctl14 ctl15 ctl16 ctl17 ctl18 ctl19 ctl20 ctl21
+ ctlb0 ctlb1 ctlb2 ctlb3 ctlb4 ctlb5 ctlb6 ctlb7 ctlb8 ctlb9 ctlb10 ctlb11 ctlb12 ctlb13 ctlb14 ctlb15 ctlb16 ctlb17 ctlb18 ctlb19 ctlb20 ctlb21 fbp fbn dac

.control
tran 50n 115u
let slot = 5u
let tap = v(fbp) - v(fbn)

* tap level at the end of each slot; a failed meas keeps its old value, so each starts from a
* sentinel that the checks below refuse
let level = vector(23)
let ok = 1
let s = 0
while s < 23
  let at = (s + 1) * slot - 0.5u
  let sample = -1e3
  meas tran sample find tap at=$&at
  if sample < -1e2
    let ok = 0
  end
  let level[s] = sample
  let s = s + 1
end
let reference = -1
meas tran reference find v(vref) at=1u
if ok = 0 | reference < 1
  echo "error: a tap level or vref is missing"
  quit 1
end

set tran_plot = $curplot
setplot new
let level = {$tran_plot}.level
let reference = {$tran_plot}.reference
let step = level[1,22] - level[0]

* every control must raise the taps, by roughly its weight
let ideal = 2 * reference / 1024 / 100
let weight = vector(22)
let k = 0
while k < 22
  let weight[k] = 64
  if k > 14
    let weight[k] = 2^(k - 15)
  end
  let k = k + 1
end
let weight[21] = 0.5
let ratio = 0
let ratio = step / (weight * ideal)
if vecmin(ratio) < 0.5 | vecmax(ratio) > 2
  echo "error: a control's step is off its weight by more than a factor of 2, or has the wrong sign"
  quit 1
end

* every code from the controls alone, the half-LSB leg off
let codes = vector(1024)
let therm = floor(codes / 64)
let code_level = level[0] + 0 * codes
let k = 0
while k < 15
  let code_level = code_level + step[k] * pos(therm - k)
  let k = k + 1
end
let k = 0
while k < 6
  let bit = floor(codes / 2^k) - 2 * floor(codes / 2^(k + 1))
  let code_level = code_level + step[15 + k] * bit
  let k = k + 1
end

* end-point LSB
let dnl_lsb = -1
let inl_lsb = -1
let lsb = (code_level[1023] - code_level[0]) / 1023
let dnl = (code_level[1,1023] - code_level[0,1022]) / lsb - 1
let inl = (code_level - code_level[0]) / lsb - codes
let dnl_lsb = vecmax(abs(dnl))
let inl_lsb = vecmax(abs(inl))
let lsb_uv = lsb * 1e6
let half_lsb = step[21] / lsb
if dnl_lsb < 0 | inl_lsb < 0
  echo "error: the levels of the codes could not be worked out"
  quit 1
end
echo "lsb_uv = $&lsb_uv"
echo "half_lsb = $&half_lsb"
echo "inl_lsb = $&inl_lsb"
echo "dnl_lsb = $&dnl_lsb"
.endc
.end
