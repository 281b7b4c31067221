Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and got only the
requirements and the plan. They worked concrete cases by hand from the kit's model cards and ran no
simulation. Seven faults held up, and the plan carries every fix below. No requirement was eased.

The last column names the run that covers each fault. Where that run does not exist yet it says
"not built yet". The figures come from the sign-off run that the README's results table cites.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - DR1
     - The por released rst_n up to 150 us after avdd reached 2.997 V, but the startup row allows
       100 us. On a 10 us ramp the figure is the por delay itself.
     - misses a row
     - Release at most 80 us after the last supply is valid, at every corner and both ramps. Bias
       and cmfb start-up finish within 40 us, so the delay still outlasts them.
     - startup row at ramp_us 10 and 1000, met at every corner (68.6 us worst, ss, 10 us ramp)
   * - DR2
     - A por trip window of 2.5 to 2.95 V cannot hold across corners. Centred at 2.72 V at tt it
       trips at 3.09 V at ss, above the 3.0 V supply, so no calibration runs at ss.
     - blocks the function
     - One-sided trip: at most 2.8 V at ss and -40 C, free to fall with the threshold elsewhere. The
       amplifier works from the trip voltage up.
     - calib at ss, residual and function met at every offset; the por's trip is now a ratio
       (DR10); startup row; the crossings, run outside CI
   * - DR3
     - Counted at its best case, the two-flop reset synchroniser let done come at 1.45 ms, 50 us
       from the 1.5 ms row.
     - degrades margin
     - The search's reset state applies the MSB trial with the comparator enabled, so the third
       edge after release already decides bit 9.
     - cal_time row, calib bench at five bridge offsets, met at tt, ss and ff (1.229, 1.220 and
       1.237 ms); logic_bench row (periods from release to done)
   * - DR4
     - A por that watched only avdd released with a late dvdd, so the flops started in random
       states and a random code was held. A late vref let the search decide against a dead bridge.
     - blocks the function
     - The por detects avdd, dvdd and vref, releases only when all three are valid, restarts on any
       drop and holds rst_n low on a valid dvdd.
     - startup_order row, met at every corner (67.5 us worst, ss)
   * - DR5
     - With vref up and avdd at 0, the p+ sources of the DAC's switches to vref forward-biased into
       n-wells on avdd and powered avdd to about 1.9 V.
     - degrades margin
     - The n-wells of the DAC's switches to vref are tied to vref. Their off level was avdd, and is
       vref since DR17.
     - startup_order row with vref ahead of avdd; the startup bench reads 10.4 to 14.0 uA from
       vref while avdd is still 0
   * - DR6
     - The agreement row allows 40 uV but a code is 48.8 uV. Near a search threshold a model 5 uV
       off picks the neighbouring code and reads 44 uV from the transistors.
     - misses a row
     - The model places the bridge offset in the middle of a code's bin near +13 mV, fits the
       amplifier's own offset, and lands its thresholds within 10 uV of the transistors'.
     - agreement row (edge 0) and agree_code row (edges -1 and +1), every corner
   * - DR7
     - With 400 um2 input devices and sinks the flicker noise reached 50 nV/rtHz at 27 C and 54 at
       85 C, against the 50 nV/rtHz row.
     - misses a row
     - Input devices of at least 1000 um2, NMOS sinks of at least 2000 um2 and degenerated, folded
       branch at most 8 uA a side.
     - noise row, noise bench met at tt, ss and ff (41.6, 38.9 and 43.1 nV/rtHz with gm_core
       extracted; its input devices are 1024 um2 each, the sinks 2500 um2 a side)

Second round
------------

The first cut was simulated at the three corners and with four fixed-seed mismatch samples, and a
second reading of the plan worked further cases through it by hand. The measured failures (DR8 to DR11)
and the cases found by reading (DR12 to DR15) changed the plan, and the fixes below are built. No
requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - DR8
     - At ss, -40 C and +-20 mV the first trials railed one output while the class-A sink held the
       other near 1.2 V. The output common mode rose to 2.09 V, the taps to 1.67 V, Gm2 was cut off
       and the search ran to code 1023 or 0.
     - blocks the function
     - Each driver is limited to 2.5 times its quiescent current and part of the sinks follows a second
       common-mode path, so the outputs clip evenly about vcm and Gm2 keeps its current.
     - recover rows (both directions, every corner, four samples, avdd 2.77 V); residual_mismatch
       and function_mismatch rows
   * - DR9
     - A mismatch sample at tt read a gain of 98.7. The transconductors followed their own tails
       through 2 um2 degeneration resistors.
     - misses a row
     - 5.7 kohm of 1.41 um wide degeneration a side, 18-unit tails of 119 um2 each, common-centroid
       gm_core.
     - function_mismatch row
   * - DR10
     - The por's avdd detector followed a threshold voltage (trips 2.31, 2.65 and 2.00 V at tt, ss and
       ff), so on a slow ramp the trim was made near 2.1 V at ff, where the tails starve, and a 5 %
       move of a 4.5 mV offset was kept as 225 uV at 3.6 V.
     - misses a row
     - The por compares 0.435 of avdd with vref/2: rising trip 2.80 to 2.95 V over the corners and
       four samples, about 30 mV of hysteresis.
     - por_avdd_trip and por_avdd_fall rows; supply_move row; calib-supply-step record
   * - DR11
     - With vref arriving last over 10 ms the trim ended at about 2.32 V of vref. The part of the
       correction that cancels the amplifier's own offset then grew by 2.5/2.32 and left about
       0.35 mV.
     - misses a row
     - A hold input joins rst_n in the search's reset synchroniser. vref must be within 0.2 % of its
       final value when rst_n rises, or hold must cover it.
     - hold_residual row (vref over 1 ms); calib-late-vref record (10 ms)
   * - DR12
     - A dvdd detector near 1.4 V at tt would trip near 1.61 V at ss and -40 C, and with hysteresis
       above the ss supply of 1.62 V, so rst_n would never rise.
     - blocks the function
     - One-sided dvdd trip at most 1.50 V at ss and -40 C including about 50 mV of hysteresis.
     - por_dvdd_trip and por_dvdd_dip rows; startup and startup_order rows
   * - DR13
     - A calibration with avdd held at 2.80 V does not run when the rising trip sits above 2.80 V.
     - misses a row
     - Calibrate at 2.96 V, above the highest rising trip, then raise avdd to 3.6 V; the supply move
       itself is a short bench from 2.77 to 3.6 V.
     - supply_move row; calib-supply-step record
   * - DR14
     - The two new residual terms were taken from a 36 uV margin, so the budget summed to 161.6 uV.
     - degrades margin
     - Supply move at most 15 uV, vref within 0.2 % (9 uV), 12 uV left for settling.
     - supply_move row; hold_residual row
   * - DR15
     - The revised runs came to 41 to 46 minutes of CI on 8 cores.
     - degrades margin
     - calib ends 100 us after its step, vref rises over 1 ms in calib_hold, and the 10 ms case, the
       2.96 V calibration and the crossings are make targets.
     - the time of the CI run in the README

Third round
-----------

Before the model and the flow were built, a reviewer who had no part in the plan read the
specification, the revised plan, the locked rows and the built circuit, and worked cases by hand.
Each finding was checked against the netlists and the project's records, and the plan carries every
fix. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - DR16
     - The CFIA fixture holds the DAC at code 512 with the half leg off, which is +24.4 uV at the
       input. An offset read there is half a code from the amplifier's own, so every model threshold
       moves by half a code. The agreement row cannot see it, since both residuals lie within about
       half a code of the comparator's offset, and the difference stays under about 24 uV even for
       a model a whole code off.
     - misses a row
     - The model adds the held code's level back and takes the DAC's scale from the CFIA at two
       codes. agree also calibrates 10 uV inside each threshold of the chosen bin and holds the
       transistors' code equal to the model's there.
     - agreement row; agree_code row at edges -1 and +1, every corner
   * - DR17
     - With avdd at 0 the level shifters' outputs sit at 0, so the DAC's PMOS switches to vref turn
       on and both ladders drive outp and outn through R2 into the output drivers' p+ drains in
       avdd's n-well, about 10 uA at tt. The level shifters' source-driven input also let dvdd into
       avdd (14.5, 7.2 and 148 uA at tt, ss and ff).
     - misses a row
     - The level shifters' inputs are driven at their gates only, and their output inverters that
       drive the DAC's switch gates run from vref, so with avdd at 0 every leg returns to vss. The
       plan widened the DAC's NMOS switches for the lower gate drive. They stay at 2 um, because
       driven from vref their on-resistance is 0.86 to 0.95 of the PMOS one, closer than at avdd
       (design failures, "Current from dvdd into an unpowered avdd").
     - backfeed row (avdd current, vref current printed), every corner
   * - DR18
     - cmp constrained half a period after the rising edge arrives exactly at the next rising edge,
       which captures it, so setup slack is about -1 ns at ss and 1.60 V.
     - misses a row
     - cmp is constrained from the falling edge, with the comparator's clock-to-output delay
       measured at ss plus margin as its maximum and about zero as its minimum.
     - flow_setup and flow_hold rows
   * - DR19
     - A gate-level run of the self-checking bench as a bench of its own races the flow for its
       netlist, because the sign-off runs benches side by side.
     - misses a row
     - The flow's command runs the testbench on its final netlist after routing and prints its
       failures as a figure of its own.
     - flow_netlist row
   * - DR20
     - The model fault was aimed at agree, where both sides simulate the same slipped netlist and
       the difference does not move. The slips offered were also too small for the nominal model
       row, and legs 0 and 14 switch outside the ±20 mV sweep.
     - misses a row (fault not caught)
     - The fault is aimed at the nominal model row, with a slip that fails with the noise off.
     - model_fault entry, aimed at model_nominal

Fourth round
------------

Once the specification stood, the plan gained the layouts of fbnet, fcsum, outstage and cmfb, each
with a configuration of its own, and the assembly after them. A reviewer who had no part in the
revision read the specification and the revised plan against the blocks' netlists and the sign-off's
manual, and worked cases by hand from the kit's model cards. The figures in the last column come
from the CI run "drawn-amplifier".

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - DR21
     - fbnet's row held the gain ratio 1 + 2·R2/R1 + R2/R to ±0.2 % against an ideal tap resistor.
       The kit's corners move R2 against it by +8.9 % at ss and -10.5 % at ff, which moves the
       ratio by about 0.1 %, and with R2p and R2n one unit each four mismatch samples would pass
       together about one run in three.
     - misses a row
     - The kit's unit resistor on each tap, so the corner shift cancels. R2p and R2n are each four
       units (two in series of two in parallel) interleaved about the row's centre, and the layout
       script stops unless R1, R2p and R2n share one centroid.
     - fbnet's ratio row, four samples at every corner: 99.946 to 100.05 (tt, ss and ff alike, since the tap resistors' corner shift cancels)
   * - DR22
     - fcsum's row was its input-referred noise. Alone it has no operating point, with gm_core it is
       the gm_noise bench again, and a capacitance-only extraction cannot move a 1 kHz noise figure.
     - misses a row
     - fcsum's configuration runs the loop bench with fcsum extracted and its neighbours from their
       schematics.
     - fcsum's loop rows, every corner: dm 86.9° and cm 87.1° at worst (ff)
   * - DR23
     - outstage's row (its clip levels alone) fails without cmfb, and cmfb's row needed an ideal
       amplifier around it and reads about zero by symmetry, so it cannot fail.
     - misses a row
     - Both configurations run the loop bench with that block extracted and the rest from
       schematics.
     - outstage's and cmfb's loop rows, every corner: outstage dm 87.1° and cm 83.5° at worst (ff); cmfb dm 86.9° and cm 81.6° at worst (ff)
   * - DR24
     - The crossings' configuration kept its own copy of gm_core's layout key, so it would have
       run newly drawn blocks as schematics without their wire loads, and a layout rule that starts
       by deleting the layout folder deletes the blocks built before it.
     - degrades margin
     - One file of layout keys, included by the sign-off and by the crossings, and a working folder
       for each block's Magic run.
     - ``make crossings`` on the drawn blocks (Crossings); this CI run from a clean clone
   * - DR25
     - The plan's assembly matched LVS against the top level, which holds the search as d_cosim
       elements that no layout can match.
     - blocks the function (the assembly's sign-off)
     - The assembly's LVS netlist will be sirtrim_core with the flow's final netlist in the kit's
       cells, and the assembled cell stays out of the models configuration's cells.
     - not built yet (the assembly is not drawn)

Fifth round
-----------

Once the amplifier was drawn, the plan gained the layouts of the DAC, the comparator, the bias, the
level shifter and the por, each with a configuration of its own, and the assembly's details. A
reviewer who had no part in the revision read the specification and the revised plan against the
blocks' netlists, the faults, the Makefile, the flow script, the design failures and the sign-off's
manual, and ran no simulation. DR32 comes from an operating point run at the same review. The
figures in the last column come from the CI run "trim-drawn" unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - DR26
     - The model fault patched the DAC's schematic alone. Once the DAC is drawn the model simulates
       the extracted DAC, so the slip never reaches it, or the extraction stops matching and the
       row fails for another cause. The comparator fault has the same trouble.
     - misses a row (fault not caught)
     - A fault in a drawn block patches its schematic and its layout script alike and is built by
       ``make cells layout``, so LVS matches and the extracted netlist carries the slip.
     - the faults of sirtrim's sign-off, both blocks drawn: model_nominal and function_typical
       missed as planted (3 of 3 faults caught); the model read 538 uV at tt on a copy built with
       the DAC's patch
   * - DR27
     - One level shifter cell abutted 24 times on shared rails would join vref to avdd through
       its vo rail and well, and all 24 on vref would leave the comparator's clock at 2.5 V.
     - blocks the function (assembly)
     - The level shifter keeps its dvdd, avdd and vo wells apart and carries its supplies across
       the cell, so the assembly abuts it in two groups with a break in the vo rail.
     - lshift's configuration (DRC, LVS, delay 5.4 ns at worst); the assembly's LVS once it is
       drawn
   * - DR28
     - The bias row's 1 ms ramp to the corner's vdd judged each current 40 us after 2.77 V
       against its value at the full supply, which a correct bias misses by 1.7 to 2.9 % since its
       currents still move with avdd.
     - misses a row (fails a good block)
     - The 1 ms ramp stops at 2.77 V and holds, each current is judged against its final value at
       that avdd, and the move to 3.6 V is printed.
     - bias's start-up row: 9.96 us at worst (ff); the move to 3.6 V 2.9 to 7.0 %
   * - DR29
     - The plan's reason for interleaving the DAC's two ladders was wrong: a gradient that moves
       both alike adds in a leg's differential weight.
     - wrong reason
     - Every thermometer leg's centroid at the array's centre, checked by the script for all 30
       legs, and each binary unit of one ladder mirrored by the other's.
     - the DAC script's centroid check; the DAC's DNL row, 0.116 LSB at worst over four samples
   * - DR30
     - A comparator bench that fits the amplifier's output impedance again on every run costs a
       CPU-minute a run.
     - degrades CI time
     - The comparator's threshold bench types in the model's fitted values.
     - the comparator's configuration took 36 s of simulation in CI; CI took 35.8 min in all (31.7 and 35.7 min in the runs "trim-final" and "trim-review")
   * - DR31
     - The routed search exists only inside a sign-off run, so an assembly built by ``make`` in a
       clean clone finds none, and its flat extraction would take CI past its time.
     - blocks the function (assembly); degrades CI time
     - The assembly's make rule depends on ``make flow``, and its calibrations and THD are a
       recorded target.
     - not built yet (the assembly is not drawn)
   * - DR32
     - The extracted amplifier drew 2 to 5 uA more than its schematic, although a
       capacitance-only extraction moves no DC current. The schematics held one wide device where
       the layouts draw fingers, and the kit's models are not linear in width.
     - degrades margin
     - Every drawn block's schematic gives its devices finger by finger and its resistors bar by
       bar, as the layout draws them.
     - the schematic-against-extracted table in "Recorded runs"
