Recorded runs
=============

Some runs take too long for CI or cover a case that has no row of its own. They are make targets
outside CI, and their results are kept here, failures included. The older tables come from the
schematics with estimated wire loads (gm_core's schematic, before its layout was drawn), and each
table names the run that made it by make target, corner and samples. "Nominal" is the run without mismatch. Samples 1 to 4 are the sign-off's
fixed-seed mismatch draws, so sample 4 is the same draw in every table. The corner is tt unless
``RECORD_CORNER`` names another (for example ``make calib-supply-step RECORD_CORNER=ss``).

Late reference with hold
------------------------

``make calib-late-vref`` runs the calib_hold testbench with vref rising over 10 ms in place of
1 ms. dvdd and avdd are up first, vref ramps from 150 us to 10.15 ms, and the microcontroller
releases hold 100 us later (10.25 ms). The por releases rst_n during the ramp, at 8.3 to 8.6 ms
with vref near 2.15 V, so without hold the search would start on a reference about 14 % low.
The target runs bridge offsets of -20 and +20 mV, nominal and with four samples.

Run: ``make calib-late-vref``, tt, nominal and samples 1 to 4.

===========  ========  ====  =================  =============  ==========
offset (mV)  run       code  hold to done (ms)  residual (uV)  gain (V/V)
===========  ========  ====  =================  =============  ==========
-20          nominal   101   1.19               12.3           99.95
-20          sample 1  131   1.19               18.7           100.00
-20          sample 2  91    1.19               6.2            100.05
-20          sample 3  104   1.19               5.7            100.04
-20          sample 4  116   1.19               3.5            99.98
20           nominal   921   1.19               12.5           99.95
20           sample 1  951   1.19               26.8           100.03
20           sample 2  911   1.19               11.8           100.03
20           sample 3  925   1.19               20.9           100.04
20           sample 4  936   1.19               25.2           99.99
===========  ========  ====  =================  =============  ==========

Every run calibrates, with at most 26.8 uV of residual, so a slow reference costs nothing once hold
covers it. ss and ff were not run.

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

Run: ``make calib-supply-step RECORD_CORNER=C`` at tt, ss and ff, nominal and samples 1 to 4.
The nominal columns give the one nominal run, the sample columns the least and greatest over the
four samples.

======  ===========  ============  ============  =============  ==============  ============
corner  offset (mV)  nominal at    nominal       nominal move   samples at      samples move
                     3.6 V (uV)    gain (V/V)    (uV)           3.6 V (uV)      (uV)
======  ===========  ============  ============  =============  ==============  ============
tt      -20          13.8          99.95         3.5            1.6 to 20.7     -11.0 to 9.0
tt      0.6          13.2          99.95         0.0            5.8 to 17.1     -13.6 to 4.9
tt      20           14.0          99.95         -3.5           11.2 to 32.7    -16.3 to 1.4
ss      -20          13.9          99.96         2.2            6.4 to 25.7     -9.8 to 7.0
ss      0.6          13.4          99.96         0.0            1.9 to 26.9     -10.5 to 4.0
ss      20           14.1          99.96         -2.2           2.5 to 33.0     -11.5 to 1.5
ff      -20          12.3          99.93         2.9            0.8 to 20.9     -10.7 to 7.2
ff      0.6          13.1          99.93         0.0            6.1 to 18.1     -12.9 to 3.9
ff      20           12.5          99.93         -2.9           11.7 to 38.5    -15.3 to 1.1
======  ===========  ============  ============  =============  ==============  ============

Every run calibrates at 2.96 V (codes 90 to 132, 513 to 554 and 910 to 952 over the samples), and
the residual at 3.6 V stays within 38.5 uV. The nominal move is at most 3.5 uV. Over mismatch the
amplifier's own offset moves by up to 16.3 uV (tt, +20 mV), just above the 15 uV that the
architecture allows for the whole supply move. It is the same term that the supply_move row
measures from 2.77 to 3.6 V, and that row is open.

The first cut of the amplifier failed here: its gain fell from 100.39 V/V at 2.96 V to 99.52 V/V at
3.6 V, which moved the trim by 171 uV at +-20 mV, and mismatch sample 4 and the ss corner did not
calibrate at 2.96 V at all. The design failures give the cause and the fix ("Amplifier latched at
the upper rail" and "Gain set by tail currents that did not match").

Level shifter alone
-------------------

The lshift testbench drives two level shifters from one 10 kHz input at dvdd with 1 ns edges. One
sits on a DAC bit, with its output inverters on vref and 20 fF on each output (a switch pair and its
wire). The other sits on the comparator's clock, with its output inverters on avdd and 50 fF on clk.
It prints the delay from the input's midpoint to each output's midpoint, for a rising and a falling
input, and the swing of each output. It refuses a run in which an output does not follow within the
half period or misses a rail by more than 2 %. The bench has no row. The corners bring the two cases
that the latch finds hardest: ss with dvdd at 1.62 V, where the input pair has the least drive, and
ff with avdd at 3.6 V, where the cross-coupled PMOS pull-ups are strongest. ss with avdd raised to
3.6 V combines both.

Run: ``make level-shifter``, which runs the bench at ss and ff, and at ss with ``--at vdd=3.6``.
Delays in ns, to the 0.1 ns that the time step resolves.

=================  ========  ========  =========  =========  ========  ========  ==============
case               bit rise  bit fall  bitb rise  bitb fall  clk rise  clk fall  swing bit, clk
=================  ========  ========  =========  =========  ========  ========  ==============
ss, dvdd 1.62 V    0.6       1.9       1.2        1.3        0.7       2.2       2.50, 3.00 V
ff, avdd 3.6 V     0.4       1.3       0.8        0.9        0.5       1.6       2.50, 3.60 V
ss, avdd 3.6 V     0.6       1.7       1.3        1.1        0.6       2.0       2.50, 3.60 V
=================  ========  ========  =========  =========  ========  ========  ==============

Every output switches within 2.2 ns and reaches both rails, so the shifter keeps its margin with the
input inverter in place of the source-driven input. tt was not run.

Numerical spread of the calibration
-----------------------------------

The calib testbench runs at ngspice's default reltol of 1e-3, and the model's notes warn that the
default moves the comparator's decisions in its own decks by tens of uV. ``make calib-reltol`` runs
the calibration at the five offsets of the residual row, at tt and ss, at 1e-3 and at 1e-4 (the
bench's ``solver_reltol`` parameter), nominal.

Run: the command of ``make calib-reltol``, one corner a command, in the clone of the CI run
"trim-drawn" (the run "reltol"), every block extracted.

======  ===========  ======  ==============  ==============  ============
corner  offset (mV)  code    residual at     residual at     difference
                             1e-3 (uV)       1e-4 (uV)       (uV)
======  ===========  ======  ==============  ==============  ============
tt      -20          101     11.56767        11.56773        0.00006
tt      -9.7         312     13.30897        13.30897        0.00000
tt      0.6          523     13.22400        13.22404        0.00004
tt      11.3         743     22.84026        22.84025        -0.00001
tt      20           921     11.75155        11.75161        0.00006
ss      -20          101     11.62617        11.62618        0.00001
ss      -9.7         312     13.26871        13.26872        0.00001
ss      0.6          523     13.44851        13.44851        0.00000
ss      11.3         743     23.04623        23.04625        0.00001
ss      20           921     11.76904        11.76906        0.00001
======  ===========  ======  ==============  ==============  ============

Both tolerances give the same code at every offset, and residuals that differ by at most 0.0001 uV,
so the residual rows carry no numerical spread. Why the decks of the model
move more was not looked into. ff was not run.

Schematic against extracted
---------------------------

Every block's figures with all ten blocks drawn, from their schematics (no wire loads) and as
extracted (capacitance only), nominal at each corner. Each schematic gives its devices finger by
finger and its resistors bar by bar as the layout draws them. The extracted column comes from the
CI run "trim-drawn": its sign-off of sirtrim for the amplifier's figures, the calibration, the
current and the por, and ``signoff sim signoff/dac.toml dac_dnl`` and ``signoff sim
signoff/comparator.toml cmp_threshold`` with ``--samples 0`` at each corner in its clone for the DNL
and the comparator. The schematic column comes from the same commands with ``--schematic``, in the
same clone (the run "schematic-trim"): ``signoff sim signoff/sirtrim.toml thd ac noise loop por``
and ``calib --at bridge_offset_mv=-20,0.6,20``. The current is avdd's and dvdd's after a
calibration at +0.6 mV, and the calibration time the longest of the three offsets. The comparator's
schematic was given its load resistors bar by bar after that run, and its column run again in the
working tree gave the same figures to the digits shown.

===========================  =========  =========  =========  =========  =========  =========
figure                       tt schem.  tt extr.   ss schem.  ss extr.   ff schem.  ff extr. 
===========================  =========  =========  =========  =========  =========  =========
THD (dB)                     -90.21     -89.73     -81.26     -80.80     -96.24     -95.69
bandwidth (kHz)              50.05      47.81      38.00      36.44      65.94      62.53
noise (nV/rtHz)              41.54      41.54      38.86      38.86      43.02      43.02
PM dm (deg)                  87.41      87.44      87.84      87.85      86.92      86.95
PM cm (deg)                  89.50      89.35      89.75      88.12      83.94      86.50
current (uA)                 163.7      163.7      126.2      126.2      211.8      211.8
residual -20 mV (uV)         11.1       11.6       11.2       11.6       10.8       11.3
code -20 mV                  101        101        101        101        101        101
residual 20 mV (uV)          11.3       11.8       11.4       11.8       11.1       11.5
code 20 mV                   921        921        921        921        921        921
calibration time (ms)        1.229      1.229      1.220      1.220      1.237      1.237
DAC DNL (LSB)                0.074      0.070      0.058      0.055      0.090      0.085
comparator threshold (mV)    0.04       0.09       0.04       0.01       0.04       0.09
comparator offset (mV)       0.04       -0.09      -0.04      0.01       0.04       -0.09
por avdd trip (V)            2.886      2.890      2.883      2.886      2.889      2.894
por release (us)             58.6       62.7       69.3       74.8       47.4       49.8
===========================  =========  =========  =========  =========  =========  =========

The current is now the same to 0.1 uA in both columns at every corner, where the extracted amplifier
drew 2 to 5 uA more before its schematics gave the devices finger by finger (Design failures,
"Schematics with one wide device where the layout draws fingers"). What is left is wiring. The
drawn wiring costs the bandwidth 4 to 5 % at every corner and THD about 0.5 dB, and moves the
common-mode margin at ff up by 2.6 deg. The extracted column includes about 90 fF between each
Miller capacitor's plates beside the 2.05 pF device: Magic extracts metal4 over the MIM layer as
over metal3, and the kit's model already holds that area, so it is counted twice. The double count
errs toward less bandwidth and more phase margin, every extracted bandwidth, margin and THD in these
documents carries it, and its share of the differences above was not separated. Noise does not move, as a capacitance-only extraction cannot move it at
1 kHz. The calibration lands on the same code at both offsets with residuals 0.4 to 0.5 uV apart.
The por's release is 2.4 to 5.5 us later as extracted. The same double count on its four timer
capacitors (938 fF beside 20 pF, 4.7 %) accounts for about 3.5 us of that at ss by the ratio of the
capacitances (an estimate, not run), and the avdd trip is 3 to 5 mV higher. The comparator's threshold and the DAC's DNL move by a few hundredths.
