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

With the output common mode high, the feedback taps turn Gm2 off, which removes its tail current
from both summing nodes and holds the amplifier at the upper rail. Small spill devices beside each
pair now carry the tail into both summing nodes equally when the pair is cut off. At ss, -40 C and
avdd 2.9 V a kick to the rail still latches (a kick test of the amplifier alone), and the
calib bench at ss ends with the code at 1023 and a gain of 0.54 at +20 mV, and with the code at 0
and the output at a rail at -20 mV (second sign-off run). At these offsets the search's first trials
rail the outputs. The spill devices are too weak at the cold corner. This is open, and the residual
and function rows stay pending at ss.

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
supply orders tried on the por alone. How the startup row reads that case is open until its bench
exists.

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

Mismatch sample 4 latched at avdd 2.96 V
----------------------------------------

With mismatch sample 4 at tt and avdd at 2.96 V, both outputs sit at the upper rail from power-up
(2.92 V, taps at 2.08 V) and stay there while avdd is 2.96 V, so the search runs to code 1023 at a
bridge offset of 0.6 mV, and to an end code with the amplifier at a rail at -20 and +20 mV
(calib-supply-step, tt, sample 4). At 3.3 V the same sample calibrates at 0.6 mV (calib with four
samples, tt) and at +20 mV, but latches at -20 mV (calib-late-vref, tt, sample 4). Where it
calibrates it reads a gain of 107 V/V. The cause is not isolated. The clipping recovery that the
architecture asks of the amplifier should cover the latch, and it is open there.

Beyond the span at ss
---------------------

At ss (-40 C) and bridge offsets of -30 and +30 mV, calib ends at codes 0 and 1023 with done high,
so span_low and span_high are met, but the amplifier is latched at a rail (gain 0.07 and 0.03 V/V,
calib at ss with bridge_offset_mv at -30 and 30). It is the latch of the amplifier at the upper
rail above, and the code comes out right only because every decision goes one way. These two rows
cannot tell the two cases apart.
