* sirtrim comparator: delay from the falling clock edge to cmp, clocked through the level shifters
.param vdd=3.3 dvdd=1.8 vref_v=2.5

Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* bias cell as in the cfia, its other outputs into avdd
Xbias avdd 0 avdd avdd avdd avdd i_cmp bias

* clk and en reach the comparator through level shifters, as in the core
Vclk clk 0 pulse(0 {dvdd} 0 5n 5n 50u 100u)
Ven en 0 {dvdd}
Xlsclk dvdd avdd avdd 0 clk clk_a clkb_a lshift
Xlsen dvdd avdd avdd 0 en en_a enb_a lshift

* inputs about vref/2, stepped on each rising edge and latched on the falling one.
* The sign alternates, so cmp changes on every decision, and the overdrive falls
* from 10 mV to 0.1 mV.
Vcm cm 0 {vref_v/2}
Vdiff dp cm pwl(0 10m 100u 10m 100.1u -10m 200u -10m 200.1u 1m 300u 1m 300.1u -1m
+ 400u -1m 400.1u 0.1m 500u 0.1m 500.1u -0.1m 600u -0.1m 600.1u 10m)
Ediffn dn cm dp cm -1
Xcmp avdd dvdd 0 dp dn clk_a en_a i_cmp cmp comparator

* search input and its route
Ccmp cmp 0 20f

* At the default reltol of 1e-3 the latch resolves 0.1 mV either way (wrong at ss), so the bench
* runs at 1e-5 like the model's comparator testbench.
.options reltol=1e-5

.control
save clk cmp clk_a dvdd
tran 20n 660u 0 20n

meas tran dvdd_v find v(dvdd) at=1u
let half_dvdd = dvdd_v / 2
let worst = -1
let decisions = 0
let t_rise = 0
let t_fall = 0
* decisions at 150 to 550 us; the one at 50 us starts from an unknown latch
foreach edge 1 2 3 4 5
  let t_clk = -1
  let t_cmp = -1
  let t_from = ($edge + 1) * 100u - 60u
  meas tran t_clk when v(clk)=half_dvdd fall=1 from=t_from
  if $edge % 2 = 1
    meas tran t_cmp when v(cmp)=half_dvdd fall=1 from=t_from
  else
    meas tran t_cmp when v(cmp)=half_dvdd rise=1 from=t_from
  end
  if t_clk > 0 and t_cmp > t_clk and t_cmp < t_clk + 40u
    let delay = t_cmp - t_clk
    let decisions = decisions + 1
    if delay > worst
      let worst = delay
    end
  end
end

* cmp must be right after each decision, read 40 us after the falling edge
let right = 0
foreach edge 0 1 2 3 4 5
  let t_read = $edge * 100u + 90u
  meas tran level find v(cmp) at=t_read
  if ($edge % 2 = 0 and level > half_dvdd) or ($edge % 2 = 1 and level < half_dvdd)
    let right = right + 1
  end
end

if decisions = 5 and right = 6
  let cmp_delay_ns = worst * 1e9
  print cmp_delay_ns
else
  echo "cmp_delay: $&decisions of 5 decisions timed, $&right of 6 right"
end
.endc
.end
