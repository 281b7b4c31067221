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
