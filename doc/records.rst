Recorded runs
=============

Some runs take too long for CI or cover a case that has no row of its own. They are make targets
outside CI, and their results are kept here, failures included. Every figure comes from the
schematics with estimated wire loads, and each table names the run that made it by make target,
corner and samples. "Nominal" is the run without mismatch. Samples 1 to 4 are the sign-off's
fixed-seed mismatch draws, so sample 4 is the same draw in every table. The corner is tt unless
``RECORD_CORNER`` names another (for example ``make calib-supply-step RECORD_CORNER=ss``).

Late reference with hold
------------------------

``make calib-late-vref`` runs the calib_hold testbench with vref rising over 10 ms in place of
1 ms. dvdd and avdd are up first, vref ramps from 150 us to 10.15 ms, and the microcontroller
releases hold 100 us later (10.25 ms). The por releases rst_n during the ramp, at 8.7 to 8.9 ms
with vref near 2.15 V, so without hold the search would start on a reference about 14% low.
The target runs bridge offsets of -20 and +20 mV, nominal and with four samples.

Run: ``make calib-late-vref``, tt, nominal and samples 1 to 4.

===========  ========  ====  =================  =============  ==========
offset (mV)  run       code  hold to done (ms)  residual (uV)  gain (V/V)
===========  ========  ====  =================  =============  ==========
-20          nominal   102   1.19               21.9           99.90
-20          sample 1  127   1.19               5.6            100.92
-20          sample 2  122   1.19               15.4           98.65
-20          sample 3  129   1.19               4.4            99.35
-20          sample 4  0     1.19               rail           0.030
20           nominal   920   1.19               21.9           99.90
20           sample 1  956   1.19               8.2            101.63
20           sample 2  932   1.19               10.0           98.71
20           sample 3  944   1.19               8.9            99.61
20           sample 4  926   1.19               2.1            107.34
===========  ========  ====  =================  =============  ==========

The nominal residual is 21.9 uV at both offsets, the same as calib_hold with a 1 ms ramp and as
calib, so a slow reference costs nothing once hold covers it. Samples 1 to 3 stay within 15.4 uV.
Sample 4 fails at -20 mV: the amplifier stays at a rail and the search runs to code 0 (see the
design failures). At +20 mV the same sample calibrates but reads a gain of 107.3 V/V, and sample 2
reads 98.65 and 98.71 V/V, below the 99 V/V of the function rows. ss and ff were not run.

Supply step after calibration
-----------------------------

``make calib-supply-step`` calibrates with avdd at 2.96 V, just above the highest rising trip that
the por may have, then raises avdd to 3.6 V over 100 us and reads the residual again (the
calib_supply_step testbench). dvdd and vref are up first as in calib. The trim is held, so
whatever moves is the amplifier's own offset or a part of the correction that depends on avdd.
The architecture allows 15 uV for that move. The residual is read 110 to 210 us after done at
2.96 V, and again 150 to 250 us after the raise has ended at 3.6 V. The 5 mV bridge step comes last, and
both readings are divided by the gain that it gives at 3.6 V. The move is the signed difference of
the two readings, input-referred.

The testbench sets avdd itself and ignores the corner's vdd, while process, temperature and dvdd
follow the corner. It is a bench entry of the sign-off configuration with no row. That way
``signoff sim`` runs it with the corner's models and the fixed-seed samples, and a sign-off leaves
it out (it notes the bench as unused). A row would judge a case that the specification does not
name, and would add a calibration per corner and sample to CI, which the architecture keeps
outside it. A bench with no row gets no nominal run among its samples, so the target makes
two runs, one nominal and one with four samples, each at -20, 0.6 and +20 mV.

A run whose search ended at code 0 or 1023 failed to calibrate at 2.96 V. For those, the table
gives the residual at 3.6 V only where the amplifier works there (gain within 90 to 110 V/V), and
"rail" where it sits at a rail and the printed figure means nothing.

Run: ``make calib-supply-step``, tt, nominal and samples 1 to 4.

===========  ========  ====  ==============  =============  =========  ==========
offset (mV)  run       code  at 2.96 V (uV)  at 3.6 V (uV)  move (uV)  gain (V/V)
===========  ========  ====  ==============  =============  =========  ==========
-20          nominal   100   20.7            150.7          171.4      99.53
-20          sample 1  126   21.3            88.1           109.4      100.48
-20          sample 2  120   7.8             208.2          216.0      98.22
-20          sample 3  128   12.5            91.9           104.5      98.99
-20          sample 4  0     failed          rail           n/a        0.016
0.6          nominal   523   15.7            10.7           -5.0       99.54
0.6          sample 1  555   14.2            129.2          -115.0     100.79
0.6          sample 2  539   6.8             14.0           7.3        98.30
0.6          sample 3  549   11.3            51.6           -63.0      99.16
0.6          sample 4  1023  failed          rail           n/a        81.63
20           nominal   922   20.7            150.7          -171.4     99.52
20           sample 1  960   13.9            317.3          -331.2     101.15
20           sample 2  934   21.4            168.3          -189.7     98.27
20           sample 3  946   34.6            187.1          -221.7     99.23
20           sample 4  1023  failed          rail           n/a        0.019
===========  ========  ====  ==============  =============  =========  ==========

Run: ``make calib-supply-step RECORD_CORNER=ff``, ff, nominal and samples 1 to 4.

===========  ========  ====  ==============  =============  =========  ==========
offset (mV)  run       code  at 2.96 V (uV)  at 3.6 V (uV)  move (uV)  gain (V/V)
===========  ========  ====  ==============  =============  =========  ==========
-20          nominal   101   17.1            129.2          146.3      99.31
-20          sample 1  130   2.4             70.7           73.1       100.18
-20          sample 2  123   17.4            158.4          175.8      98.18
-20          sample 3  130   5.7             90.0           84.3       98.90
-20          sample 4  56    2.7             638.1          640.8      102.99
0.6          nominal   523   13.9            9.7            -4.3       99.33
0.6          sample 1  557   3.7             100.7          -97.0      100.45
0.6          sample 2  541   11.3            16.6           5.2        98.24
0.6          sample 3  551   4.5             56.4           -60.9      99.04
0.6          sample 4  500   27.9            212.1          184.1      102.69
20           nominal   921   16.8            129.4          -146.3     99.30
20           sample 1  960   6.2             253.6          -259.8     100.71
20           sample 2  935   38.4            117.5          -155.9     98.22
20           sample 3  948   0.4             197.8          -198.2     99.11
20           sample 4  918   15.9            227.4          -243.4     102.61
===========  ========  ====  ==============  =============  =========  ==========

Run: ``make calib-supply-step RECORD_CORNER=ss``, ss, nominal and samples 1 to 4.

===========  ========  ====  ==============  =============  =========  ==========
offset (mV)  run       code  at 2.96 V (uV)  at 3.6 V (uV)  move (uV)  gain (V/V)
===========  ========  ====  ==============  =============  =========  ==========
-20          nominal   0     failed          5086           n/a        99.04
-20          sample 1  0     failed          6069           n/a        99.91
-20          sample 2  0     failed          rail           n/a        192.43
-20          sample 3  126   17.3            128.2          145.5      98.29
-20          sample 4  0     failed          rail           n/a        0.017
0.6          nominal   523   16.6            10.2           -6.5       99.07
0.6          sample 1  552   8.1             145.9          -154.0     100.33
0.6          sample 2  537   0.7             13.6           14.3       97.50
0.6          sample 3  547   10.5            83.2           -72.7      98.52
0.6          sample 4  1023  failed          rail           n/a        33.28
20           nominal   1023  failed          5136           n/a        99.01
20           sample 1  1023  failed          rail           n/a        0.079
20           sample 2  1023  failed          rail           n/a        3.49
20           sample 3  1023  failed          4177           n/a        98.55
20           sample 4  1023  failed          rail           n/a        0.032
===========  ========  ====  ==============  =============  =========  ==========

At 0.6 mV the nominal move is small at every corner (-5.0, -4.3 and -6.5 uV at tt, ff and ss).
At -20 and +20 mV it is not. The nominal trim moves by 171 uV at tt and 146 uV at ff, and the
residual at 3.6 V reaches 150.7 uV at tt, above the specification's 150 uV. The move follows the
sign of the bridge offset because the gain to the bridge falls with avdd. The same testbench with
avdd left at 2.96 V (``signoff sim signoff/sirtrim.toml calib_supply_step --corner tt --at
bridge_offset_mv=-20,20 --at avdd_high=2.96``) reads 100.39 and 100.40 V/V, against 99.52 V/V
at 3.6 V. The DAC's correction does not follow that 0.87%, and 0.87% of 20 mV is 174 uV.

Over mismatch the amplifier's own offset moves as well, by -154 to +184 uV at 0.6 mV over the
samples that calibrate. Only sample 2 stays within the 15 uV of the architecture, and at 0.6 mV
only. The worst case that calibrates moves by 641 uV (ff, sample 4, -20 mV). Sample 4 does not
calibrate at 2.96 V at tt and ss. At ss (-40 C) the nominal case fails at both -20 and +20 mV, as
calib does at ss, and of the samples only sample 3 at -20 mV calibrates there.
