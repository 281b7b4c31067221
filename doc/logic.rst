Calibration search
==================

The search (``rtl/search.sv``) is the only logic in sirtrim. It runs from dvdd on the 10 kHz
calibration clock and sets the 10-bit trim code by a binary search, one bit a period, from the MSB
down. Its reset state already applies the MSB trial (code 512) with the comparator enabled, so the
amplifier settles on that trial while the IP is still in reset. After bit 0 it raises done and the
half-LSB leg, powers the comparator down and holds the code until the next reset.

Ports
-----

=========== ========= =====================================================================
port        direction use
=========== ========= =====================================================================
clk         input     calibration clock, 10 kHz
rst_n       input     power-on reset from the por, active low, asynchronous
hold        input     holds the search in reset while high, asynchronous
cmp         input     comparator decision, 1 while the output is still positive
therm[14:0] output    thermometer legs of the DAC, from code[9:6]
bin[5:0]    output    binary bits of the DAC, code[5:0]
half        output    half-LSB leg, high with done
en          output    comparator enable, low once done
done        output    calibration complete
code[9:0]   output    trim code
=========== ========= =====================================================================

Timing
------

rst_n and hold are combined into one asynchronous reset of a two-flop synchroniser, which resets
the search registers. The comparator latches on each falling edge of clk, half a period after the
DAC has moved, and the search acts on the following rising edge. When cmp is 1 the trial bit is
kept, otherwise it is cleared, and the next lower bit becomes the new trial. As an example, with a
drive that ends at code 700 (1010111100), the code reads 512, 768, 640, 704, 672, 688, 696, 700,
702, 701 and finally 700 after the ten decisions.

======================================== ===================================
event                                    rising edges after release of reset
======================================== ===================================
synchroniser releases the search         2
bit 9 decided, bit 8 applied as trial    3
bit 0 decided, done, half and en change  12
======================================== ===================================

So done rises on the 12th rising edge after rst_n rises, or after hold falls with rst_n high, 11 to
12 periods (1.1 to 1.2 ms) later. A release within the flops' recovery window of an edge can take
one edge more.

Testbench
---------

``tb/search_tb.sv`` wraps the search in a behavioural model of the loop. On every falling edge with
en high, the model comparator returns whether G·(Vin + Vos) exceeds the DAC level that therm, bin
and half ask for, with G = 100, Vos = 0.7 mV, vref = 2.5 V and the level
vref·(2D − 1023 + h)/1024, where D counts 64 for each thermometer leg plus bin. cmp follows 1 us
after the edge. Once en is low, the model comparator gives random bits, so a search that still
listened to it would move the code.

Each calibration is checked period by period from its reset to three periods after done:

- the code against the expected trial, which is the bits already decided plus the next trial bit,
- therm and bin against the code,
- done and half high and en low from the 12th period on, and the reverse before it,
- the reset state (code 512, done low, en high) as soon as rst_n or hold is asserted.

The expected final code is counted independently of the search, as the number of DAC thresholds
below the drive. The cases are the middle of every one of the 1024 bins, a drive 1 uV (at the output) either side
of 33 thresholds, two drives beyond the span (codes 0 and 1023) and one more after an
interruption in the last period before done. Calibrations start alternately by rst_n and by hold, and 147 of
them follow a search cut short by a restart after 3 to 11 periods. A code that is never reached
counts as a failure. The testbench prints ``failures`` and ``cases``.

``tb/reset_test.sv`` runs five copies of the search with every flop unknown and cmp unknown. rst_n
is asserted with the clock stopped low, with it stopped high and with it running, rst_n is held low
from time zero (as under the co-simulation in ngspice) in one copy, and hold is asserted with the
clock running in another. Every output is checked for x and z once reset is asserted, after two
more periods in reset, and, where the clock runs, in every period of a full search after release. The test prints
``unknown_outputs``, the number of checks that found an output unknown. The case
``tests/cases/logic/search_half_unknown.sv``, a small search whose half output has no reset, shows
that the test fails: ``tests/logic.py`` runs it and expects unknown outputs, with half named.

``tb/logic.sh`` (``make logic``, the logic bench) compiles and runs both in Icarus. It prints only
the figure lines and exits non-zero when a compile or a run fails, or when a figure is missing.

The planted fault ``tests/faults/search_done_early.patch`` ends the search on the trial of bit 1.
Applied by hand to a copy of the project, the logic bench reads 4882 failures.

Flow
----

``flow/run.sh`` (``make flow``, the flow bench) places and routes the search with the stock
OpenROAD-flow-scripts on sky130hd from ``flow/config.mk`` and ``flow/search.sdc``, runs KLayout's
DRC on the final GDS, and keeps its work in ``$SIGNOFF_DIR/orfs`` (``build/flow/orfs`` under make).
Timing is repaired and reported at two corners together, with a hold margin of 0.1 ns:

====== ====================================== ======================================
corner Liberty                                condition
====== ====================================== ======================================
slow   sky130_fd_sc_hd__ss_n40C_1v60          ss, −40 °C, 1.60 V
fast   sky130_fd_sc_hd__ff_n40C_1v95          ff, −40 °C, 1.95 V
====== ====================================== ======================================

Of the two ss views at 1.60 V, the one at −40 °C is the slower for this netlist. Timed alone against
a 10 ns clock without wires, its worst slack is 7.89 ns, against 8.02 ns at 100 °C (OpenSTA on the
routed netlist).

The constraints are:

================ ============================================================================
item             constraint
================ ============================================================================
clk              100 us period, 0.1 ns uncertainty
derate           0.95 early, 1.05 late, at both corners
cmp              from the falling edge of clk, 1 us maximum, 0 minimum
rst_n, hold      false paths, since they only clear the reset synchroniser
outputs          20 us maximum and 0 minimum after the rising edge, 20 fF load
inputs           driven by sky130_fd_sc_hd__buf_2
================ ============================================================================

cmp is timed from the falling edge because that is when the comparator latches. The comparator's
delay runs from the falling edge of clk at the search to cmp crossing dvdd/2, through the level
shifters that clock and enable it and into 20 fF. The ``cmp_delay`` bench steps the overdrive at the
comparator's inputs from 10 mV down to 0.1 mV, with the sign alternating so that cmp changes at
every decision (``signoff sim signoff/sirtrim.toml cmp_delay --corner ss``). It prints 5.2 ns at tt,
7.1 ns at ss and 4.3 ns at ff, and the slowest decision is always the one at -0.1 mV. The bench
runs at a reltol of 1e-5, like the model's comparator testbench. At ngspice's default of 1e-3 the
latch resolves 0.1 mV at random, and at ss it once decided it wrong (design failures, "A comparator
decision at 0.1 mV after the level shifter changed"). The budget of 1 us leaves room for a decision
on a far smaller overdrive and still costs nothing against the 50 us half period.

After the flow, ``flow/reports.py`` reads the reports and prints the figures:

- ``violations``, the sum of the detailed router's last violation count, the antenna checker's net
  and pin violations (``5_2_route.log``) and the items of KLayout's DRC database
  (``6_drc.lyrdb``),
- ``setup_slack_ns`` and ``hold_slack_ns``, the least slack in the final report's
  ``report_checks -path_delay max`` and ``min`` sections (``6_finish.rpt``), which cover both
  corners and include recovery and removal.

A report that is missing, cut short or has a path without its corner stops the bench. The reader's
tests in ``tests/logic.py`` use report excerpts in ``tests/cases/flow/`` with known answers.

The flow bench then runs the same testbench on the final netlist (``6_final.v``) with the kit's
functional cell models at unit delay, and prints its failures as ``netlist_failures``.

``make search-png`` draws the routed block from the flow's GDS with ``flow/png.py``.

.. image:: search_layout.png

Results
-------

======================== ============ ===================== ==========================================
figure                   limit        result                run
======================== ============ ===================== ==========================================
logic.failures           0            0                     logic bench
logic.cases              ≥ 1024       1093                  logic bench
logic.unknown_outputs    0            0                     logic bench
flow.violations          0            0                     flow bench
flow.setup_slack_ns      ≥ 0          48997.44 (slow)       flow bench
flow.hold_slack_ns       ≥ 0          0.11 (fast)           flow bench
flow.netlist_failures    0            0                     flow bench
======================== ============ ===================== ==========================================

The figures are those of the run "sign-off", the ``signoff run`` that ``.ci/run`` made in a clean
clone, where the logic bench took a few seconds and the flow bench 6.3 minutes, most of it in
detailed routing. ``signoff sim signoff/sirtrim.toml logic`` and ``flow`` give the same figures. The least setup slack is the cmp path, and the least hold slack is between the
two synchroniser flops at the fast corner, where the flow repaired hold to its 0.1 ns margin.
The routed block is 76.1 um square and holds 39 flops, with 2213 um² of cells (43 % of the core),
42 of them buffers that the flow added in its timing repair.

The sign-off applies the planted fault to a copy and reruns the logic bench, which catches it.
Not run: the gate-level testbench with the flow's delays (the netlist run is functional at unit
delay) and the comparator delay at tt and ff.
