Design failures
===============

Each failure met on the way, with its cause and fix. Figures name the run that showed them.

Operating point of the CFIA
---------------------------

On ngspice's Sparse solver the DC operating point of the amplifier does not converge. Both gmin and
source stepping fail, and ngspice's fallback to a transient operating point settled in a
half-started state with the outputs near a rail. The cause is the high-impedance summing nodes of
the folded cascode together with the self-biased bias cell, which leave the Newton iteration with
several nearby solutions. The ac, noise, loop and thd benches therefore take their operating point
from a 100 us supply ramp (``optran``), and the calib bench starts from zero supplies, as the real
power-up does. KLU converges directly and gives the same node voltages, but KLU breaks ``.noise``,
so the benches stay on Sparse.

Amplifier latched at the upper rail
-----------------------------------

With the output common mode high, the feedback taps turned Gm2 off, which removed its tail current
from both summing nodes and held the amplifier at the upper rail. The first cut added small spill
devices beside each pair that carried the tail into both summing nodes when the pair was cut off. At
ss, -40 C and +-20 mV the calib bench still ended with the code at 1023 (gain 0.54) or 0, because the
search's first trials railed one output while the class-A sink alone held the other near 1.2 V, and a
common-mode loop acting only on the folded branches had no grip on pinned first-stage outputs.

The output stage now limits each driver to 2.5 times its quiescent current, and part of its sinks is
controlled by a second common-mode path in cmfb, so the outputs clip evenly about vcm and the taps
stay there. In the recover bench Gm2 keeps at least 99.4 % of its current through the overload at
every corner, over four mismatch samples and at avdd 2.77 V. The spill devices were removed: they
took 3 % of each tail and shifted the gain with the common mode of the taps (99.31 at ff in the ac
bench, 99.89 without them).

A weak sink path let both drivers sit at their limit
----------------------------------------------------

The first sink path could pull at most 1.7 times the quiescent current while two drivers at their
limit push 2.5 times. At ss in the recover bench the amplifier then started up with both first-stage
outputs low, both drivers at the limit, the output common mode at 2.8 V and Gm2 off. The sink path
now uses an unequal pair (1:3) whose mirror reaches 3 times the quiescent current.

Impact ionisation in the PMOS cascodes at ss and -40 C
------------------------------------------------------

The differential loop gain at ss was 50 against 1800 at tt (loop bench). The PMOS cascodes of the
folded stage drew 7 nA of substrate current (impact ionisation, strongest when cold) from their drains
into an n-well at avdd. That current bypasses the cascode and loads the high-impedance first-stage
output. Their n-wells are now tied to their own sources, so the current returns inside the cascode, and
the loop gain at ss is 1450.

Cascode bias after the body tie
-------------------------------

With the cascodes' body effect gone their source sat 0.2 V lower, and at ff the PMOS cascode fell into
triode (0.075 V across it, loop gain 132). Its gate bias is now a replica of the cascode at the same
current density under a 300 kohm drop, which keeps 0.24 to 0.93 V across it and 0.3 V or more across
the current sources above it at every corner and at avdd 2.77 V.

Common-mode range of the folded stage against mismatch
------------------------------------------------------

One of four mismatch samples in the ac bench (tt, sample 4) started up with both first-stage outputs
low: the folded stage's common-mode current source was at the end of its range (1.84 of 2 uA)
because the bias branches of the sinks, the tails and the top sources had drifted apart by about 1 uA.
The common-mode source is now three units wide (0 to 6 uA about a 2.5 uA quiescent value) with less
fixed top current, and the bias cell's output mirrors, the gm_core tail reference and the sinks'
degeneration resistors were enlarged, so that the spread is 0.22 uA over 16 samples (op bench).

Common-mode loop stability against the wider range
--------------------------------------------------

Tripling the common-mode source tripled the gain of the common-mode path through the folded stage,
and with 1.15 pF Miller capacitors the common-mode phase margin fell to 21 to 34 degrees (loop bench).
Degenerating the common-mode pair restored 53 degrees but gave the path too little authority: at ss,
sample 4, the recover bench then ended in a half-latched state, one driver at its limit and the output
common mode 136 mV high, and took 64 us to recover. The Miller capacitors are now 2.05 pF (32 by 32 um),
the pair is not degenerated and the sense network has 32 by 32 um lead capacitors. The common-mode
margin is 66 to 92 degrees.

Gain set by tail currents that did not match
--------------------------------------------

The first cut's transconductors were degenerated by 2 um2 resistors (about 1.5 kohm against 1/gm of
7.9 kohm), so each Gm followed its own tail, and the tails matched to about 0.8 %. Over eight mismatch
samples the closed-loop gain spread from 98.0 to 107.1 at tt (ac bench). The degeneration is now 5.7
kohm a side of 1.41 um wide resistors, which set 60 % of each Gm, and each tail is 18 units of 119 um2.
Over the same eight samples the gain spreads from 99.57 to 100.45 at the three corners.

Offset moved by the supply
--------------------------

The supply bench found the amplifier's own offset moving by up to 60 uV between avdd 3.6 and 2.77 V
over four mismatch samples. The offset was mostly current mismatch in the folded stage divided by Gm,
and Gm followed avdd. Attempts, in the order made (supply bench, four samples, tt, ss and ff):

1. The sinks' degeneration resistors (27 um2, the largest term) became eight 223 um2 units a side,
   which cut the offsets from about 2.5 mV to 0.6 mV and the move with them.
2. The input pairs' n-wells were tied to their tails, because the slope factor of a pair with its
   well at avdd changed by about 6 % over the range.
3. The bias cell's outputs were cascoded.
4. The bias cell's constant-gm core was cascoded. It held the current to 0.6 % at tt and ff but
   moved it by 9 % at ss and 2.77 V, where the cascodes run out of headroom, so it was taken out.
5. Longer devices in the core gained nothing.
6. The amplifier's redesign (18-unit tails, degeneration of 5.7 kOhm a side) left 28.3 uV at ss on
   the schematic and 22.5 uV at ss, sample 4, with gm_core extracted (sign-off run).

What is left follows the tail current, which still moves about 6 % over the range: about 3.5 % in
the constant-gm core's NMOS branch and about 2.8 % from channel-length modulation in the tails,
whose drains follow avdd. The core's PMOS branch moves about 1.8 %, so fed from it the tails would
move about 4.6 % by the sum, and the offset by about 17 uV if it scales with the current (an
estimate, not run). The row is listed as open with its figure.

With the five amplifier blocks extracted and the output stage at 1.4 times its current, the worst
move is 25.6 uV (ss, sample 4) in the CI run "drawn-amplifier", against 22.4 uV in a sign-off of the
new output stage with only gm_core, fbnet and cmfb drawn. No attempt was made on it in this round.

With every block extracted the worst move is 33.4 uV (tt, sample 2) in the CI run "trim-drawn".
The four samples are new draws there, since the extracted netlists of the trim path, dummies
included, replaced its schematics and shift every later random draw: the amplifier's own offset
over the samples went from -0.51 to +0.86 mV before to -0.60 to +1.60 mV. No attempt was made on it
in this round either.

Wrong decisions at ff
---------------------

Two calib runs at ff ended with one wrong decision: -20 mV at code 256 where 104 is right (a scratch
run with a stand-in power-on reset), and -9.7 mV at code 303 where 313 is right (the first sign-off
run). In the second case bit 4 was cleared while the output stood about 39 mV positive. Both ran
the comparator's earlier sizing, whose preamp had 100 um2 input devices and 150 kOhm loads (gain
about 12). The preamp now has 400 um2 a side and 300 kOhm loads (gain about 25) on an 8 uA tail,
and with it every ff run converges (second sign-off run, worst residual 20.3 uV at ff). A 39 mV
error is far more than the earlier sizing's offset explains, so the cause is not isolated. It
should be watched when the corners are closed.

Comparator memory between decisions
-----------------------------------

The comparator's very first cut drove the SR latch straight from its regenerative latch. The SR
latch's state then loaded the regenerative nodes, and on its own bench the comparator showed about
0.5 mV of negative hysteresis and flipped on alternate clocks. Two avdd inverters a side now buffer
the latch before the SR latch.

Power-on reset trip too low
---------------------------

The first por had pull-ups with grounded gates on its detector nodes and drew 5.2 uA against the 2
uA budget. Mirrored down to about 10 nA, the pull-ups then let its NMOS detectors trip in weak
inversion, at avdd 1.74 V at tt and 1.16 V at ff, where the amplifier cannot work yet (the por
alone, swept). The por now mirrors its pull-ups from the avdd divider's own current (one sixteenth
of it) and uses long, narrow NMOS detectors, which trip near strong inversion. Its DC trips are 2.31
V, 2.65 V and 2.00 V on avdd at tt, ss and ff (the por alone, swept). On a slow avdd ramp it
therefore releases rst_n before avdd reaches 2.997 V (144 us before at tt on a 1 ms ramp, the por
alone), while the delay from the trip stays 49 to 76 us over the three corners and the ramps and
supply orders tried on the por alone. This por has been replaced by the one in the next note.

Power-on reset released at avdd near 1 V
----------------------------------------

The por now compares a tap of avdd with vref/2, so its trip follows a resistor ratio (2.87 to 2.90
V over the three corners and four mismatch samples, the por bench). Its first cut released rst_n
while avdd passed about 0.9 to 1.1 V on a 1 ms ramp, for 48 us at ss and 24 us at ff (the por
alone, dvdd and vref present). At that avdd nothing in the por is driven. The timer charged through
its resistor while clear was not driven high, and ready rose with avdd. A PMOS switch that charges
the timer only while clear is driven low removed the case at ss. At ff every detector still read
good near 0.8 V, because their pull-ups are mirrored from a bias that is not running yet and the
detector nodes leak low, so clear fell and the timer charged anyway. The dvdd-side stage that makes
hold is therefore a NAND of ready and the avdd divider's lower tap, and hold stays high on dvdd
alone until avdd is above about 2 V. With both changes rst_n stays below 40 mV until the release at
every corner (the por alone, 1 ms ramp). On a 10 us ramp the comparator still reads good for about
a microsecond near 1.9 V while its bias starts, which charges the timer by a few millivolts before
clear returns.

Power-on reset delay at the slow-hot crossing
---------------------------------------------

With a 4.56 MOhm timer resistor the por released rst_n 84 us after avdd became valid at ss, 85 C
(the por alone, 10 us ramp), beyond the 80 us that the calibration sequence allows. The resistor is
now 4.24 MOhm. Over the three corners, the slow-hot and fast-cold crossings at 3.0 and 3.6 V and four
mismatch samples, the delay from the avdd detector to rst_n is then 40.3 to 77.4 us, and rst_n rises
at most 78.5 us after avdd is valid (the por alone).
The same runs showed the dvdd trip at 1.47 V at ss, -40 C and avdd 3.6 V, because the pull-up current
grows with avdd, so the dvdd divider now trips 2% lower (at most 1.47 V over mismatch there). The
por draws 2.16 uA at ff, -40 C and 3.6 V against its 2 uA budget, which is still open.

Search reset at time zero under d_cosim
---------------------------------------

d_cosim sets every input to 0 before the Verilog processes start. With rst_n already low, Icarus saw
no negative edge, and the search's flops stayed unknown until the first clock edge. When rst_n was
released before any clock edge, the search never ran. The reset now passes through an
``always_comb`` assignment, which runs once at time zero and turns the low level into an event.
It synthesises to a wire.

Trim moved by the supply at large bridge offsets
------------------------------------------------

A trim made at avdd 2.96 V and read at 3.6 V moves by 171 uV at bridge offsets of -20 and +20 mV,
and the residual reaches 150.7 uV (calib-supply-step, tt, nominal). At 0.6 mV it moves by 5 uV.
The move follows the bridge offset because the gain to the bridge falls with avdd (100.39 V/V at
2.96 V and 99.52 V/V at 3.6 V, the same testbench with avdd held at 2.96 V), while the DAC's
correction stays put. 0.87% of 20 mV is 174 uV. The architecture allows 15 uV for the whole supply
move, so the gain must hold within about 0.07% from the falling trip to 3.6 V. This is open in the
amplifier. Note that a supply bench with the DAC at a fixed code and no bridge signal cannot see
this term. It needs a bridge offset of 20 mV with its matching code as well.

These runs used the first cut of the amplifier. After the redesign the gain at 3.6 V is 99.93 to
99.96 V/V and the nominal move at +-20 mV is 3.5 uV at most (calib-supply-step at tt, ss and ff,
recorded runs).

Mismatch sample 4 latched at avdd 2.96 V
----------------------------------------

With mismatch sample 4 at tt and avdd at 2.96 V, both outputs sit at the upper rail from power-up
(2.92 V, taps at 2.08 V) and stay there while avdd is 2.96 V, so the search runs to code 1023 at a
bridge offset of 0.6 mV, and to an end code with the amplifier at a rail at -20 and +20 mV
(calib-supply-step, tt, sample 4). At 3.3 V the same sample calibrates at 0.6 mV (calib with four
samples, tt) and at +20 mV, but latches at -20 mV (calib-late-vref, tt, sample 4). Where it
calibrates it reads a gain of 107 V/V. This was the first cut's latch at the upper rail with its
gain spread, both described above. With the redesigned amplifier every sample calibrates at 2.96 V
and through the 10 ms reference at tt, with gains of 99.97 to 100.08 V/V (recorded runs).

Beyond the span at ss
---------------------

At ss (-40 C) and bridge offsets of -30 and +30 mV, calib ends at codes 0 and 1023 with done high,
so span_low and span_high are met, but the amplifier is latched at a rail (gain 0.07 and 0.03 V/V,
calib at ss with bridge_offset_mv at -30 and 30). It is the latch of the amplifier at the upper
rail above, and the code comes out right only because every decision goes one way. These two rows
cannot tell the two cases apart, so a span_gain row now also asks for the gain to the 5 mV step after
such a calibration (99.92 to 99.95 V/V at the three corners, sign-off run).

Layout of gm_core drew no contacts
----------------------------------

The first run of the layout script wrote metal but no via, tap or well ring, and Magic still
exited cleanly. The script had switched Magic to ``units microns``, while the kit's contact and
well procs (``sky130::via1_draw``, ``mcon_draw``, ``mvnwell_draw``) convert the box from internal
units themselves. Every box then read as far below the minimum, and each proc printed a warning and
drew nothing. The script now keeps Magic's default units, checks the size of every contact box
before it calls the kit's proc, and exits with an error, so ``make layout`` fails.

The kit's device generators draw at the origin
----------------------------------------------

Called directly in the top cell, ``sky130::sky130_fd_pr__pfet_g5v0d10v5_draw`` and the resistor's
draw proc put every device at (0, 0) whatever the box. Each unit is therefore made once as a cell
of its own through ``magic::gencell_create``, and the script places instances of it.

P-diffusion too far from a well tap
-----------------------------------

With a tap ring only around each island of the input pairs, Magic's full rules found 48 places
where p-diffusion lies 15 um or more from an n-tap (LU.3). The fingers are 40 um tall and an island
is 51 um wide, so the middle of the inner units is out of reach from the ring. A tap column now
splits every island in the middle, strapped to the island's tail like the ring, and the rule holds.

Noise row of gm_core held on the schematic
------------------------------------------

With fcsum and bias listed as cells of the analog configuration of gm_core, signoff simulated the
extracted gm_core but reported the noise row as met on the schematic only (42.2 nV/rtHz at ff), and
failed it, because those two cells have no layout. They are only the testbench's load and bias there.
They now enter that configuration as their schematics' netlists (``[spice] include``), and they are
signed off in the models configuration, where gm_core is also simulated as extracted.

Current from dvdd into an unpowered avdd
----------------------------------------

With dvdd up and avdd held at 0, the IP pushes 14.5, 7.2 and 148 uA out of the avdd pin at tt, ss
and ff (startup bench, 10 us ramp, read before avdd rises). One level shifter alone with its input
high gives 14.7 uA at tt: its input NMOS, driven at its source, charges a node whose PMOS drain is
then forward-biased into an n-well at avdd = 0. vref had a second path. With avdd at 0 the level
shifters' outputs sit at 0, so the DAC's PMOS switches to vref are on, and both ladders drive outp
and outn through R2 into the output drivers' p+ drains (about 10 uA at tt, design review DR17).

Both paths are now closed. The level shifter's input pair is driven at its gates only, by in and by
its inverse from a small inverter on dvdd. That inverter uses 1.8 V devices, which switch firmly at
1.62 V at ss and -40 C, 0.5 um long because at 0.15 um its pfet leaked 35 nA at ff. The output
inverters have a supply port of their own (vo). The 22 shifters that drive the DAC's switch gates run
them from vref, so with avdd at 0 every switch gate sits at vref and every leg returns to vss. The
clk and en shifters keep avdd, since they feed the comparator.

The DAC's NMOS switches were meant to be widened for the lower gate drive, but they stay at 2 um.
Driven from vref (2.5 V) their on-resistance is 0.86 to 0.95 of the PMOS one at the three corners,
which is closer than the 0.69 to 0.88 that they had at avdd from 2.77 to 3.6 V (the switches alone
at a 10 mV drop). A 200 ohm difference on a 3.2 Mohm thermometer leg moves a level by about 0.01
LSB, so a wider switch would gain nothing and lose some of the match.

The backfeed testbench now covers the case with a row of the project's own (avdd pin current at most
1 uA). It holds avdd at 0 through its source, with dvdd and vref at the corner's values, hold low and
the clock running, and averages the pin currents from 300 to 500 us. The vref current is the IP's
pin alone, with the bridge's arms taken out.

Run: ``signoff sim signoff/sirtrim.toml backfeed --corner C`` at tt, ss and ff, before and after the fix.

======  ===============  ==============  ==============  ==============
corner  avdd before      avdd after      vref after      dvdd after
======  ===============  ==============  ==============  ==============
tt      14.39 uA out     0.65 nA out     3.63 uA         0.54 uA
ss      7.24 uA out      0.52 nA out     3.34 uA         0.45 uA
ff      148.9 uA out     0.77 nA out     4.05 uA         0.65 uA
======  ===============  ==============  ==============  ==============

Before the fix vref gave 12.0, 10.4 and 14.1 uA at tt, ss and ff. The startup testbench, which
first showed the fault, now reads 8 to 10 nA out of avdd before avdd rises, in its cases with dvdd
and vref ahead at the three corners.

A bench that printed nothing instead of refusing
------------------------------------------------

With outn missing from the deck, the supply bench's checks referred to measures that had failed, so
ngspice skipped the ``if`` with an error, printed no figure and exited 0 (measurement test
``supply_no_outn``). The sign-off fails a missing figure, so nothing passed, but the bench did not
refuse the input itself. Its measures now start from values that fail the checks. calib, calib_hold
and calib_supply_step had the same pattern and were changed the same way before their cases ran.

Comparator decisions moved by the simulator's tolerance
-------------------------------------------------------

The first comparator testbench of the model ramped its inputs in 0.2 mV steps at the default reltol
and the decisions flipped back and forth over 7 mV at the inputs, 70 uV at the bridge. At reltol
1e-4 they still flipped over 0.4 mV, and at 1e-5 they change once, cleanly. The comparator
testbench now runs at 1e-5, and the model's agree bench runs its transistor calibration at 1e-4
(0.2 mV at the comparator, 2 uV at the bridge). The calib testbench itself runs at the default.

Operating points of the amplifier short of the solution
-------------------------------------------------------

The model's amplifier testbench first read 7 of 16 mismatch samples at tt with gains of 91.8 to
106 between two bridge offsets 1 mV apart, and its nominal run read 96.7 at 3 mV. Newton had
stopped several mV short at the output while its steps were already below reltol, and a second
solve from that point moved on to the solution. Each point is now solved three times, each from the
one before, at reltol 1e-5 with nodesets from a supply-ramp operating point, the last two must agree
within 2 uV, and the gains at the two codes must agree within 0.2 %. The repeats cost about 20 s of
the model's CPU time.

A false operating point after a code change
-------------------------------------------

With the repeated solves, 1 of 16 mismatch samples at tt (sample 14) still read a gain of -69.5
at code 768. All three solves of its second point agreed on an output 169 mV below the solution,
so Newton, started from the held code's nodesets, had settled on a false point that the repeats
could not leave. Solved from a supply ramp of its own and without nodesets, the same point reads
0.1623 V and the gain 99.53. The model now checks the two codes' gains after the fast solves and,
when they disagree, solves every point again from its own ramp. That run took 179 CPU seconds in
place of about 60. Run: ``signoff sim signoff/sirtrim.toml model --corner tt --samples 16``, then the
model's command alone on sample 14's header and netlist.

A comparator decision at 0.1 mV after the level shifter changed
----------------------------------------------------------------

The comparator delay bench was written while the level shifter still had its old ports, and after
the two were merged it still wired the shifters for clk and en with six nodes where there are now
seven. With the shifters' output supply on avdd, as in the core, the bench gives 4.7 ns at tt with
every decision right. At ss its decisions at 10 mV and 1 mV take 4.9 to 6.3 ns, but its decision at
+0.1 mV at the comparator's inputs, which follows a decision at -1 mV, comes out low, so the bench
prints no figure. Before the redraw, the same decisions were all right at ss (6.1 ns). 0.1 mV at the
comparator is 1 uV at the bridge, far under the model's resolution and under the 10 uV by which the
agree_code row places its offsets inside a bin's edges, which holds at ss.

The cause was the bench's accuracy, not a memory of the previous decision or the level shifter's
clock edge. At ss the +0.1 mV decision also came out wrong after a +1 mV decision, and so did the
-0.1 mV decision after it, while after three decisions at -1 mV both were right. Before each wrong
decision pa and pb stood 3.4 mV apart with the right sign, and the latch still regenerated the
other way. The bench ran at ngspice's default reltol of 1e-3, which is too coarse for that
regeneration. At 1e-3 the same runs also decided wrong at 20 uV at tt, so the redrawn level shifter
had only changed the time steps. At 1e-4 and at 1e-5 every decision was right at tt, ss and ff,
down to 5 uV on each input right after a decision at 1 V the other way (the amplifier's clipped
output). Any hysteresis is thus under 20 uV between the inputs, well below the model's 75 uV ramp
steps, so the model carries none. The bench now runs at a reltol of 1e-5, like the model's
comparator testbench, and prints 5.2 ns at tt, 7.1 ns at ss and 4.3 ns at ff. Run: ``signoff sim
signoff/sirtrim.toml cmp_delay --corner ss`` and ``--corner tt``.

Time reversal in the co-simulation at a 4 us step
-------------------------------------------------

To shorten CI, the calibration benches were moved to ngspice's KLU solver, which gave the same code,
residual and gain as the Sparse solver on calib at tt, +0.6 mV, in 0.73 of the CPU time (156 against
215 s user time, calib run by hand with ngspice's rusage, the run "solver-profile"). A 4 us
maximum step on top of it also kept those figures, and the codes at ss for -9.7, 0.6 and 11.3 mV.
At ss, +-20 mV with four mismatch samples, 7 of 10 calibrations then printed "time reversal in
Icarus Shim VPI": a few ns after a clock edge at 540 or 840 us ngspice rejected a step that the
search's co-simulation had already been run to, and d_cosim cannot take Icarus back. The printed
figures were still the 1 us ones (code 921, 11.682 uV at +20 mV), but a run with an error in its
log is not a result. The fix is to keep the 1 us step with KLU: the same ten runs had no error, and
their worst residual over mismatch, 28.06185 uV at -20 mV, sample 4, is the one that the same ten
calibrations gave on Sparse in the CI run "klu-baseline".
Run: ``signoff sim signoff/sirtrim.toml calib --corner ss --samples 4 --at bridge_offset_mv=-20,20``,
once at each step.

The search not loaded under a path with capitals
------------------------------------------------

agree wrote its calibration deck with the compiled search named by an absolute path, and ngspice
lowercases the path in a d_cosim model line. In a clone under a folder whose name has capitals,
ngspice printed "Unable to open input file" with the lowercased path, kept on simulating with the
search's outputs at zero, done never rose, and agree gave no figure at any corner. agree now copies
the search into its run folder and names it there by its lowercase file name, as the sign-off's own
decks do. The test ``tests/search_path.py`` runs three clock periods of the search from a folder
reached through a link whose path has capitals, and fails when code 0100000000 is not reached. With
the copy taken out of agree it fails as it should. A live run of a missing search can also hang
ngspice and Icarus on each other (both threads waiting, seen once), so the failed load is checked on
a recorded log.

THD at ss set by the output stage's current
-------------------------------------------

With fbnet and cmfb drawn, THD at ss read -71.59 dB and missed the stretch row (``signoff sim
signoff/sirtrim.toml thd --corner ss``). The third harmonic dominated, 80 degrees from the
fundamental, so it came from inside the loop. Three runs on that deck found the cause: without the
100k load it read -98.7 dB, at 500 Hz -76.4 dB (about the loop gain's 6 dB), and at half the swing
-84.2 dB (a cubic). Each class-A driver carried 20.9 uA at ss (28.2 at tt, 35.7 at ff), and the
load and the feedback network take 20 uA at the peak, so the driver swung nearly to zero. The
high-R corner lowers the 3 uA reference, which sets both the drivers' current and, through the
transconductors' degeneration, the loop's bandwidth, which is why the low-R crossing did so much
better. The output stage now runs at 1.4 times its current: ten common-mode sink units and four
fixed ones a side, and the drivers and limiters 1.4 times as wide, so the limit stays 2.5 times the
quiescent current. THD at ss is -81.30 dB, tt -89.87 dB and ff -95.92 dB, with both phase margins
above 82 degrees (``signoff sim signoff/sirtrim.toml thd --corner C`` and ``loop``). A sink alone
1.4 times as strong, with the drivers as they were, gave -32 dB at ss, because the drivers' gates
then ran out of room below fcsum's cascodes.

A MIM capacitor larger than the generator allows
------------------------------------------------

Asked for a 32 by 32 um MIM capacitor, the kit's generator printed "Capacitor width must be <= 30.0"
and drew a 30 um one, which LVS would have caught as a smaller value. cmfb's script calls the kit's
draw procedure for the capacitor directly in a cell of its own, which draws the full 32 um.

Thick-oxide layer too narrow on a tap ring
------------------------------------------

The kit's guard ring is 0.17 um of tap, and on the side of cmfb's pair ring with no device beside it
the thick-oxide layer came out 0.54 um wide. KLayout's deck failed it (hvi.1, 0.6 um), while Magic's
DRC passed it. The ring's tap is widened to 0.3 um before the kit's procedure draws it.

Metal1 notch at a diode's gate tie
----------------------------------

Both DRC decks found a metal1 space of 0.05 um where a strap's via met the gate tie of cmfb's diode
MLC. The tie now runs the full height of the strap.

Loop bench without the fixture's cells
--------------------------------------

The first run of cmfb's configuration stopped on an unknown subcircuit, since the loop bench takes
the comparator and the DAC from its fixture. Every block configuration that runs the loop bench
includes their schematics' netlists too.

A floating well in fcsum's first layout
---------------------------------------

LVS of fcsum's first layout found a net with 14 PMOS bodies and nothing else. The top row's dummies
had their left strips on the avdd band below the row and their right strips and the well's straps
on the band across it, and a dummy's two strips are separate nodes, so nothing joined the two bands.
Each dummy's left strip now lands on both bands.

MIM spacing in outstage's first layout
--------------------------------------

outstage's first layout failed both MIM rules (capm.2b_a and capm.11): its avdd strap on metal3 ran
0.5 um from a capacitor's bottom plate and 0.7 um from the capacitor layer, and the via stack to xp
and xn about 0.5 um from the bottom plate, where the rules ask for 1.2 and 1.34 um. The strap now
starts 1.5 um above the plate, and the via stack moved out on a longer metal4 stub.

Metal1 notch at a resistor bank's guard ring
--------------------------------------------

Where the vss strap of outstage's resistor guard ring met the dummy bars' head links, the metal1
left a gap under 0.14 um (met1.2). One 0.3 um metal1 column along the whole guard side closes it.

Included parts signed off as configurations
-------------------------------------------

``make test`` signed off every TOML file in ``signoff/`` but the locked limits, so the first CI
run with the shared corners (``analog.toml``) and layout keys (``drawn.toml``) ran them as
configurations of their own: ERROR for the layout keys, which name no kind, and FAIL for the corners,
which have no rows. The Makefile now leaves out both parts by name.

Schematics with one wide device where the layout draws fingers
--------------------------------------------------------------

Once the amplifier was drawn, its extracted netlist drew 2 to 5 uA more than its schematic, although
a capacitance-only extraction moves no DC current. The schematics held one device where the layouts
draw fingers (outstage's limiters as one 140 um PMOS, drawn as ten 14 um fingers) and one long
resistor where they draw bars in series (each of fcsum's 200 k units as one 423.5 um resistor, drawn
as seven 60.5 um bars). The kit's MOS models are not linear in width, and each resistor bar carries
its own head resistance and end length. Every drawn block's schematic now gives its devices as the
layout draws them: a vector instance of fingers, and a vector instance of bars chained through bus
labels. Netgen still matches each new schematic with the old one, since it merges parallel fingers
and series bars, so only the simulation changed. The document "Recorded runs" compares the two
columns again.

A model fault that the drawn DAC could not carry
------------------------------------------------

The model fault used to join leg 7's switch to its string four units up. In the drawn DAC a leg is a
chain of 16 units whose free end at unit 12 lies on the heads across the row from the switches, so
the slip would have needed a wire across the whole array. The fault now takes the slip to the other
end: unit 12's upper head goes to fbp and the last four units hang from fbp. The leg is still 12
units of 16, LVS matches, and the model reads 538 uV at tt (DNL 10.5 LSB).

A DAC bench check that passed on a missing vector
-------------------------------------------------

The first DNL bench set the code weights by a slice assignment that ngspice refused, and the sign
check after it tested a vector that did not exist, which an ``if`` takes as false without a word.
Every checked figure is now preset to a failing value and the weights are set one element at a time,
so a refused assignment fails the run.

DNL read before the taps settled
--------------------------------

Read 2.5 us after each control step, the DNL bench gave 0.073 LSB at tt where the settled value is
0.070. The taps settle with a time constant of about 0.4 us into fbnet and Gm2's gates, so each
level is now read 4.5 us into its 5 us slot.

Latch-up distance in the bias's NMOS row
----------------------------------------

The middles of the bias's 40 um NMOS fingers were 21 um from the row's tap ring, past the 15 um of
rule LU.2. Contacted tap strips now stand between the units, at a pitch of 10.6 um in place of 9.6,
and stop 0.5 um short of the ring so that their local interconnect keeps its space. A bare tap
diffusion without contacts did not count as a tap in Magic's check.

Por trips moved by the detector's output load
---------------------------------------------

The first drawn por put every NMOS in one island and every PMOS in another, which left about 60 fF on
the avdd detector's output o1. Near the trip the detector drives that node with tens of nA, so it
slewed late, and at tt the avdd hysteresis grew from 29 to 53 mV and the dvdd hysteresis from 52 to
80 mV. With the extracted capacitors taken out the trips came back to the schematic's, which showed
the cause. Shorter risers and reordered bands moved the rising trip by only 9 mV. Each detector's NMOS
and PMOS now sit side by side, o1 carries 16.5 fF, and the trips at tt are 2.890 V rising and 2.854 V
falling against the schematic's 2.886 and 2.857 V.

MIM spacing at the por's timer
------------------------------

The timer's metal3 tab sat 0.7 um from a capacitor, under the 1.34 um that Magic asks and the 1.2 um
of KLayout's deck. The four caps moved down 1.5 um.

Por current at the fast cold crossing
-------------------------------------

At ff, -40 C and 3.6 V the por drew 2.16 uA against the project's 2 uA (the crossings' record). The
current went to the divider (0.70 uA), the four-PMOS reference chain (0.68 uA) and the branches
mirrored from it (about 0.75 uA). Six PMOS in the chain gave 1.69 uA, but the weaker pull-ups moved
the dvdd trip by -44 mV and the vref trip by -98 mV. Widening the three pull-ups from 0.5 to 0.75 um
with the longer chain gives 1.75 uA as extracted, with every trip within 10 mV of before.

Offset from the comparator's asymmetric wiring
----------------------------------------------

The first comparator layout packed one riser for each net and its wires into rows as they came,
which gave 1.31 mV of systematic offset at tt. The clock coupled 0.97 fF into one latch node and
3.74 fF into the other, and other nets were unbalanced likewise. Each half's nets now rise in both
channels and every row's wiring mirrors about the clock and the latch tail. The offset at tt is
-0.09 mV and the worst of four samples fell from 2.29 to 1.91 mV. The latch nodes carry about 85 fF
each in place of 40.

Latch-up distance after the comparator's rows grew
--------------------------------------------------

The symmetric wiring made the comparator's rows taller, and with tap rings around the wiring bands
some diffusion lay more than 15 um from a tap (LU.2, LU.3). The rings now close around the devices
alone and are tied up from their bands.

N-well spacing in the level shifter
-----------------------------------

The level shifter's avdd and vo n-wells were 1.67 um apart, under the 2.0 um of rule nwell.8. The vo
well moved out by 0.5 um.

A comparison that ngspice took as a redirection
-----------------------------------------------

In the first threshold bench, ``let decided[k] = out_level > half_dvdd`` wrote a file named
half_dvdd and stored the level, since ``>`` redirects the output of a control command. The bench
uses ``gt``, and every condition joined with ``&`` or ``|`` in an ``if`` is in parentheses, without
which only the first term was tested.

Por release at the slow, hot crossings
--------------------------------------

With the por drawn, its release comes 85.7 us after the last supply is valid at ss, 85 C and 3.0 V,
and 84.0 us at 3.6 V, against the project's 80 us (the run "crossings-trim"). Its schematic gave
79.3 us there, and the schematic before this round 78.0 us. The extracted timer carries its own
wiring and the MIM double count of its four capacitors (938 fF beside 20 pF). The delay is an RC
timer whose spread over the crossings is 43.5 to 82.3 us, against a window of 40 to about 78 us, so
shortening it would move the miss to the fast, cold crossings. No attempt was made, and the case is
listed in the document "Crossings".

Comparator loads given as one resistor each
-------------------------------------------

The comparator was drawn with each 300 k load as six 106 um bars in series, while its schematic
still held one 636 um resistor each, which LVS accepts since Netgen merges series bars. A review of
the drawn blocks against their extracted netlists found it after the CI run "trim-drawn". The
schematic now gives RA and RB bar by bar, and its threshold on the schematic reads as before to the
digits recorded. The extracted comparator, and so every figure of the sign-off, did not change.
