Crossings
=========

The sign-off corners pair slow devices with cold and low supply and fast devices with hot and high
supply. The specification's ranges also allow the crossings below, which ``make crossings`` runs once
outside CI on each block's shortest bench and on calib at bridge offsets of -20 and +20 mV. The
corners are defined in ``crossings/crossings.toml``, which reads the drawn blocks' layout keys from
the same file as the sign-off, so gm_core, fcsum, outstage, cmfb and fbnet are simulated as
extracted and the rest from the schematics, all nominal (no mismatch samples). Every table below
comes from one run of ``make crossings`` (the run "crossings-drawn"), made once the five blocks
were drawn and the output stage's current raised. dvdd is 1.62 V with avdd at 3.0 V and 1.95 V
with avdd at 3.6 V.

=============  =======  =====  ====  ==========
corner         process  avdd   temp  R and C
=============  =======  =====  ====  ==========
ss_hot_3v0     ss       3.0 V  85 C  high
ss_hot_3v6     ss       3.6 V  85 C  high
ff_cold_3v0    ff       3.0 V  -40   low
ff_cold_3v6    ff       3.6 V  -40   low
ff_hot_3v0     ff       3.0 V  85 C  low
ss_cold_rclow  ss       3.0 V  -40   low
=============  =======  =====  ====  ==========

Power-on reset and amplifier
----------------------------

The por, ac, loop, thd, noise, gm_noise and supply benches, one run each.

=============  =========  =========  =======  =====  =====  ======  =====  =====  ======  =====  ========  ======
corner         avdd trip  dvdd trip  release  delay  por    bw      PM dm  PM cm  THD     noise  gm_noise  supply
                                                     idd                                                   move
=============  =========  =========  =======  =====  =====  ======  =====  =====  ======  =====  ========  ======
(unit)         V          V          us       us     uA     kHz     deg    deg    dB      nV     nV        uV
ss_hot_3v0     2.880      1.164      78.0     77.3   1.02   36.19   88.0   92.3   -93.6   47.9   46.7      0.09
ss_hot_3v6     2.883      1.224      78.4     77.2   1.31   36.80   88.0   93.6   -91.0   47.6   46.6      0.09
ff_cold_3v0    2.877      1.339      41.4     40.4   1.55   61.86   87.0   84.1   -88.7   35.3   34.6      0.04
ff_cold_3v6    2.879      1.391      41.1     41.2   2.16   63.39   86.9   87.2   -89.1   35.0   34.3      0.04
ff_hot_3v0     2.881      1.118      45.8     46.4   1.25   61.55   87.1   86.9   -95.2   43.2   42.2      0.09
ss_cold_rclow  2.877      1.392      40.2     40.3   1.29   62.13   87.0   84.1   -92.0   35.1   34.4      0.05
=============  =========  =========  =======  =====  =====  ======  =====  =====  ======  =====  ========  ======

Every row of the specification holds at every crossing, and THD stays below the -75 dB of the
thd_design row by 13.7 dB or more. The noise comes closest, at 47.9 nV/rtHz against 50 at
ss_hot_3v0, because the slow devices' transconductance falls when hot while the resistors' thermal
noise rises. The supply move is the nominal amplifier's, without the mismatch that sets the
supply_move row.

Two of the power-on reset's own rows sit at their edges. Its delay is 40.3 us at ss_cold_rclow
against the 40 us that bias and cmfb start-up need, and its release is 78.4 us at ss_hot_3v6 against
80 us. The por draws 2.16 uA at ff_cold_3v6 against the 2 uA of its por_current row, which holds at
the three sign-off corners. This case misses the row and is listed here rather than mended, since
the row is the plan's budget for the block and the whole IP's supply current is far inside the
specification's 240 uA.

Overload recovery and calibration
---------------------------------

recover at both trial directions and calib at -20 and +20 mV, one run each.

=============  ============  =========  =============  =============  =========  ===========  ==========
corner         recovery      Gm2 tail   residual at    residual at    gain       codes        current
               (us)          (least)    -20 mV (uV)    +20 mV (uV)    (V/V)                   (uA)
=============  ============  =========  =============  =============  =========  ===========  ==========
ss_hot_3v0     28.5          0.999      9.6            9.8            99.92      101, 921     171.1
ss_hot_3v6     27.8          0.999      12.7           12.9           99.95      101, 921     162.4
ff_cold_3v0    19.2          0.997      10.0           10.2           99.97      101, 921     161.3
ff_cold_3v6    17.4          0.998      12.9           13.0           99.97      101, 921     148.6
ff_hot_3v0     16.8          0.997      8.6            8.8            99.91      101, 921     222.7
ss_cold_rclow  18.7          0.996      8.9            9.1            99.95      101, 921     169.7
=============  ============  =========  =============  =============  =========  ===========  ==========

The calibration ends at the nominal codes with the gain within 0.09 % of 100 at every crossing. The
current is avdd's and dvdd's after calibration, at -20 mV. The supply current row is judged at tt
alone (163.9 uA there in the CI run "drawn-amplifier"), and the fast, hot crossing at 3.0 V draws the most, 222.7 uA, still inside
240 uA.

Level shifter and supply order
------------------------------

Run: the lshift and backfeed benches, one run each.

=============  =============  ==============  ============  ==============  ===========  ===========
corner         DAC bit        DAC bit         clk           clk             avdd pin     vref pin
               rise, fall     swing (V)       rise, fall    swing (V)       (nA)         (uA)
               (ns)                           (ns)
=============  =============  ==============  ============  ==============  ===========  ===========
ss_hot_3v0     0.6, 2.1       2.5             0.8, 2.5      3.0             0.77         3.12
ss_hot_3v6     0.5, 1.5       2.5             0.6, 1.9      3.6             0.77         3.12
ff_cold_3v0    0.5, 1.6       2.5             0.6, 1.8      3.0             0.52         4.27
ff_cold_3v6    0.4, 1.1       2.5             0.5, 1.4      3.6             0.52         4.27
ff_hot_3v0     0.5, 1.6       2.5             0.6, 2.0      3.0             0.77         4.02
ss_cold_rclow  0.6, 1.9       2.5             0.7, 2.2      3.0             0.51         4.43
=============  =============  ==============  ============  ==============  ===========  ===========

Every level shifter switches with full swing within 2.5 ns, and with avdd held at 0 the avdd pin
carries under 1 nA, against the 1 uA of the backfeed row.
