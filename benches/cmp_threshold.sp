* sirtrim comparator alone: its threshold by a stepped search, driven as the amplifier drives it
.param vdd=3.3 dvdd=1.8 vref_v=2.5
.csparam half_dvdd={dvdd/2}

Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* bias cell as in the cfia, its other outputs into avdd
Xbias avdd 0 avdd avdd avdd avdd i_cmp bias

* clk and en through level shifters on avdd, as in the core; clk falls first at 60 us
Vclk clk 0 pulse({dvdd} 0 60u 5n 5n 50u 100u)
Ven en 0 {dvdd}
Xlsclk dvdd avdd avdd 0 clk clk_a clkb_a lshift
Xlsen dvdd avdd avdd 0 en en_a enb_a lshift

* Stepped search, period k from the fall at 60 + 100k us. In the 1 us after each rising edge the
* level moves by delta, down after a 1 and up after a 0 or as direction forces: ten halving steps
* from 6 mV, then down by 0.6 mV, twelve steps of 0.1 mV up and twelve down.
Bdelta delta 0 v = floor((time - 60u) / 100u) < 10 ? 6m * pow(0.5, floor((time - 60u) / 100u))
+ : floor((time - 60u) / 100u) < 11 ? 0.6m : 0.1m
Bdirection direction 0 v = floor((time - 60u) / 100u) < 10 ? 0 : floor((time - 60u) / 100u) < 11 ? -1
+ : floor((time - 60u) / 100u) < 23 ? 1 : -1
Vwindow window 0 pulse(0 1 110u 10n 10n 1u 100u)
Bstep 0 level i = 1m * v(delta) * v(window) * (v(direction) + (1 - abs(v(direction)))
+ * (1 - 2 * (v(out) > {dvdd/2})))
Clevel level 0 1n
Rlevel level 0 1e15

* The amplifier as a source behind its closed-loop output impedance, per side R0 in series with
* L parallel to Rol. The values are fit_output_impedance's (model/blocks.py) at tt with the five
* amplifier blocks extracted, as written into the comparator deck of the model's run (make model).
Vcm cm 0 {vref_v/2}
Esp srcp cm level 0 0.5
Esn srcn cm level 0 -0.5
Rzp srcp zp 11.89
Lzp zp outp 19.64m
Rlp zp outp 6364
Rzn srcn zn 11.89
Lzn zn outn 19.64m
Rln zn outn 6364

* bench load
Rload outp outn 100k
Cloadp outp 0 20p
Cloadn outn 0 20p

Xcmp avdd dvdd 0 outp outn clk_a en_a i_cmp out comparator

* search input and its route
Cout out 0 20f

* The default reltol moves decisions by millivolts at the inputs, so it is tightened as in the
* model's comparator bench.
.options reltol=1e-5

.control
save out outp outn level
tran 0.2u 3560u 0 1u

* Decision k is latched at the fall at 60 + 100k us and read 0.5 us before the next rise. The
* input it saw is read 1 us before the fall.
let difference = v(outp) - v(outn)
let decisions = 35
let inputs = vector(35)
let decided = vector(35)
let k = 0
while k < decisions
  let t_fall = 60u + k * 100u
  let t_input = t_fall - 1u
  let t_read = t_fall + 49.5u
  let input = 1e3
  let out_level = -1
  meas tran input find difference at=t_input
  meas tran out_level find v(out) at=t_read
  if (input > 1) | (out_level < -0.5)
    echo "cmp_threshold: decision $&k could not be read"
    quit 1
  end
  if (out_level > 0.4 * half_dvdd) & (out_level < 1.6 * half_dvdd)
    echo "cmp_threshold: output neither high nor low at decision $&k"
    quit 1
  end
  let inputs[k] = input
  let decided[k] = out_level gt half_dvdd
  let k = k + 1
end

* thresholds halfway between the last decision of one kind and the first of the other, on the
* ramp up (decisions 11 to 23) and down (23 to 34); each must flip exactly once
let rising = 1e3
let k = 12
if decided[11] = 1
  echo "cmp_threshold: the ramp up starts above the threshold"
  quit 1
end
while k <= 23
  if (decided[k] = 1) & (rising > 1)
    let rising = (inputs[k - 1] + inputs[k]) / 2
  end
  if (decided[k] = 0) & (rising < 1)
    echo "cmp_threshold: decisions flip back along the ramp up"
    quit 1
  end
  let k = k + 1
end
let falling = 1e3
let k = 24
if decided[23] = 0
  echo "cmp_threshold: the ramp down starts below the threshold"
  quit 1
end
while k < decisions
  if (decided[k] = 0) & (falling > 1)
    let falling = (inputs[k - 1] + inputs[k]) / 2
  end
  if (decided[k] = 1) & (falling < 1)
    echo "cmp_threshold: decisions flip back along the ramp down"
    quit 1
  end
  let k = k + 1
end
if (rising > 1) | (falling > 1)
  echo "cmp_threshold: a ramp does not cross the threshold"
  quit 1
end

* kickback: the largest move of the inputs away from the source's level while the latch decides,
* on the ramps
let deviation = difference - v(level)
let kick = 0
let k = 11
while k < decisions
  let t_fall = 60u + k * 100u
  let t_before = t_fall - 0.1u
  let t_end = t_fall + 49u
  let before = 1e3
  let highest = 1e3
  let lowest = 1e3
  meas tran before find deviation at=t_before
  meas tran highest max deviation from=t_fall to=t_end
  meas tran lowest min deviation from=t_fall to=t_end
  if (before > 1) | (highest > 1) | (lowest > 1)
    echo "cmp_threshold: no kickback reading at decision $&k"
    quit 1
  end
  if highest - before > kick
    let kick = highest - before
  end
  if before - lowest > kick
    let kick = before - lowest
  end
  let k = k + 1
end

let rising_mv = rising * 1e3
let falling_mv = falling * 1e3
let offset_mv = (rising + falling) / 2 * 1e3
let hysteresis_mv = (rising - falling) * 1e3
let kick_mv = kick * 1e3
let threshold_mv = abs(rising) * 1e3
if abs(falling) > abs(rising)
  let threshold_mv = abs(falling) * 1e3
end
print threshold_mv offset_mv hysteresis_mv rising_mv falling_mv kick_mv
.endc
.end
