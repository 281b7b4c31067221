Crossings
=========

The sign-off corners pair slow devices with cold and low supply and fast devices with hot and high
supply. The specification's ranges also allow the crossings below, which ``make crossings`` runs once
outside CI on each block's shortest bench and on calib at bridge offsets of -20 and +20 mV. The
corners are defined in ``crossings/crossings.toml``. gm_core is simulated as extracted, the rest from
the schematics, all nominal (no mismatch samples). dvdd is 1.62 V with avdd at 3.0 V and 1.95 V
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

Run: ``make crossings``, the por, ac, loop, thd, noise, gm_noise and supply benches, one run each.

=============  =========  =========  =======  =====  =====  ======  =====  =====  ======  =====  ========  ======
corner         avdd trip  dvdd trip  release  delay  por    bw      PM dm  PM cm  THD     noise  gm_noise  supply
                                                     idd                                                   move
=============  =========  =========  =======  =====  =====  ======  =====  =====  ======  =====  ========  ======
(unit)         V          V          us       us     uA     kHz     deg    deg    dB      nV     nV        uV
ss_hot_3v0     2.880      1.164      78.0     77.3   1.02   35.96   87.5   83.4   -83.3   48.0   46.8      0.13
ss_hot_3v6     2.883      1.224      78.4     77.2   1.31   36.61   87.5   73.6   -81.2   47.7   46.7      0.13
ff_cold_3v0    2.878      1.339      41.4     40.4   1.55   62.58   86.2   83.7   -80.9   35.3   34.7      0.06
ff_cold_3v6    2.879      1.391      41.1     41.2   2.16   64.15   86.1   70.4   -80.7   35.0   34.4      0.06
ff_hot_3v0     2.881      1.118      45.8     46.4   1.25   62.30   86.4   72.8   -88.9   43.3   42.3      0.13
ss_cold_rclow  2.877      1.392      40.2     40.3   1.29   63.00   86.3   83.8   -83.3   35.2   34.5      0.07
=============  =========  =========  =======  =====  =====  ======  =====  =====  ======  =====  ========  ======

Every row of the specification holds at every crossing. The noise comes closest, at 48.0 nV/rtHz
against 50 at ss_hot_3v0, because the slow devices' transconductance falls when hot while the
resistors' thermal noise rises. The supply move is the nominal amplifier's, without the mismatch
that sets the supply_move row.

Two of the power-on reset's own rows sit at their edges. Its delay is 40.3 us at ss_cold_rclow
against the 40 us that bias and cmfb start-up need, and its release is 78.4 us at ss_hot_3v6 against
80 us. The por draws 2.16 uA at ff_cold_3v6 against the 2 uA of its por_current row, which holds at
the three sign-off corners (1.21 to 1.66 uA). This case misses the row and is listed here rather
than mended, since the row is the plan's budget for the block and the whole IP's supply current is
far inside the specification's 240 uA.

Overload recovery and calibration
---------------------------------

Run: ``make crossings``, recover at both trial directions and calib at -20 and +20 mV, one run each.

=============  ============  =========  =============  =============  =========  ===========
corner         recovery      Gm2 tail   residual at    residual at    gain       codes
               (us)          (least)    -20 mV (uV)    +20 mV (uV)    (V/V)
=============  ============  =========  =============  =============  =========  ===========
ss_hot_3v0     29.0          0.999      10.7           10.9           99.89      101, 921
ss_hot_3v6     27.6          0.999      14.2           14.4           99.93      101, 921
ff_cold_3v0    19.2          0.996      10.8           11.0           99.95      101, 921
ff_cold_3v6    18.6          0.998      13.9           14.0           99.96      101, 921
ff_hot_3v0     16.5          0.998      9.6            9.9            99.88      101, 921
ss_cold_rclow  18.4          0.995      9.8            10.0           99.93      101, 921
=============  ============  =========  =============  =============  =========  ===========

The calibration ends at the nominal codes with the gain within 0.13 % of 100 at every crossing.

Level shifter and supply order
------------------------------

The level shifter was redrawn after the runs above, with its input pair driven at the gates and its
output stage on a supply of its own, so its bench and the backfeed bench were run again at the
crossings. The tables above come from the earlier level shifter and were not run again.

Run: ``signoff sim crossings/crossings.toml lshift`` and ``backfeed``, one run each at every crossing.

=============  =============  ==============  ============  ==============  ===========  ===========
corner         DAC bit        DAC bit         clk           clk             avdd pin     vref pin
               rise, fall     swing (V)       rise, fall    swing (V)       (nA)         (uA)
               (ns)                           (ns)
=============  =============  ==============  ============  ==============  ===========  ===========
ss_hot_3v0     0.6, 2.1       2.5             0.8, 2.5      3.0             0.77         3.14
ss_hot_3v6     0.5, 1.5       2.5             0.6, 1.9      3.6             0.77         3.14
ff_cold_3v0    0.5, 1.6       2.5             0.6, 1.8      3.0             0.52         4.30
ff_cold_3v6    0.4, 1.1       2.5             0.5, 1.4      3.6             0.52         4.30
ff_hot_3v0     0.5, 1.6       2.5             0.6, 2.0      3.0             0.77         4.05
ss_cold_rclow  0.6, 1.9       2.5             0.7, 2.2      3.0             0.51         4.46
=============  =============  ==============  ============  ==============  ===========  ===========

Every level shifter switches with full swing within 2.5 ns, and with avdd held at 0 the avdd pin
carries under 1 nA, against the 1 uA of the backfeed row.
