sirtrim: resistive-bridge front end with offset calibration
===========================================================

sirtrim amplifies a pressure or load-cell bridge by 100 for the ADC of a SKY130 microcontroller. At
power-up it measures its own output with the bridge connected, and a binary search sets a 10-bit
trim DAC in the amplifier's feedback network so that the bridge's offset and its own are cancelled
to within a few tens of microvolts. The output swing is then left for the signal. The analog part
runs from the 5 V devices at 3.0 to 3.6 V, and the search from the microcontroller's 1.8 V supply.

Features
--------

* Gain of 100 set by a resistor ratio, within 99 to 101 over corners and mismatch
* Offset calibration at power-up, or whenever hold falls, over a span of ±25 mV at the input
* Residual input offset after calibration under 150 µV at every corner, at the temperature and
  supply of the calibration
* Calibration complete within 1.5 ms of the supply reaching 3.0 V, with a 10 kHz clock
* THD better than −66 dB at 1.6 Vpp differential output and 1 kHz
* Bandwidth above 20 kHz, input noise under 50 nV/√Hz at 1 kHz
* Power-on reset on avdd, dvdd and vref, which may arrive in any order
* Trim code readable on ten dvdd-level pins, with done

Block diagram
-------------

::

   bridge ─ inp,inn ─► gm_core ─► fcsum ─► outstage ─┬──────────────► outp,outn ─► load
     ▲                 Gm1 Gm2      ▲ cmc      ▲ cmo  │
     │                  ▲ fbp,fbn   └──── cmfb ┴◄─────┤ (vcm = vref/2)
   vref                 └─ fbnet (R2 R1 R2) ◄──────────┤
     │                       ▲ R-2R output (R)         ▼
     └──────────────────────► dac ◄─ lshift ◄─ search (dvdd) ◄─ comparator
                                                  ▲ clk  ▲ rst_n, hold  ▲ clk, en
                                                          └─ por (avdd against vref)

A current-feedback instrumentation amplifier (CFIA) carries the signal. Gm1 senses the bridge and
Gm2 the feedback taps, and the loop forces the taps' difference to equal the input's. With R2 from
each output to its tap, R1 between the taps and the DAC's output resistance R on each tap, the
output is

.. math::

   V_{out} = G\,V_{in} - V_{dac}, \qquad
   G = \frac{G_{m1}}{G_{m2}}\left(1 + \frac{2R_2}{R_1} + \frac{R_2}{R}\right) = 100, \qquad
   V_{dac} = v_{ref}\,\frac{2D - 1023 + h}{1024}

with R2 = R = 200 kΩ and R1 = R/49. One code step moves the correction by 48.8 µV at the input,
and the span is ±24.98 mV at vref = 2.5 V. Because the bridge, the DAC and the output common mode
all take vref, the trim holds when vref drifts after calibration.

The symbol ``xschem/sirtrim.sym`` places the IP in an xschem schematic. It netlists as an instance
of the subcircuit ``sirtrim`` with an ``.include`` of ``spice/sirtrim.spice``. The leaf cells it
uses are netlisted by ``make cells`` into ``build/cells/``, and the search runs in ngspice through
d_cosim from ``build/rtl/search.vvp``.

.. image:: curves/symbol.png

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 10 18 60

   * - pin
     - direction
     - level
     - use
   * - avdd
     - supply
     - 3.0 to 3.6 V
     - every analog block, 5 V devices
   * - dvdd
     - supply
     - 1.62 to 1.95 V
     - search logic, level-shifter inputs, comparator and reset outputs
   * - vss
     - ground
     - 0
     - the one ground, which also taps the substrate
   * - vref
     - input
     - 2.5 V
     - bridge excitation, DAC reference, vcm = vref/2
   * - inp, inn
     - input
     - vref/2 ± 25 mV
     - bridge outputs
   * - outp, outn
     - output
     - vref/2 ± 0.8 V
     - into 100 kΩ differential and 20 pF a side
   * - clk
     - input
     - dvdd, 10 kHz
     - calibration clock
   * - hold
     - input
     - dvdd, active high
     - holds the search in reset; a calibration starts from its MSB trial when hold falls with the
       power-on reset released. Tie low to use the power-up calibration alone
   * - done
     - output
     - dvdd
     - high once calibration is complete
   * - code[9:0]
     - output
     - dvdd
     - the trim code

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - condition
     - min
     - typ
     - max
     - unit
   * - avdd
     - 3.0
     - 3.3
     - 3.6
     - V
   * - dvdd
     - 1.62
     - 1.8
     - 1.95
     - V
   * - vref
     -
     - 2.5
     -
     - V
   * - ambient temperature
     - −40
     - 27
     - 85
     - °C
   * - clk frequency
     -
     - 10
     -
     - kHz
   * - bridge arm resistance
     -
     - 5
     -
     - kΩ
   * - bridge offset, input-referred, for the residual row
     - −20
     -
     - 20
     - mV
   * - load, differential
     - 100
     -
     -
     - kΩ
   * - load capacitance a side
     -
     -
     - 20
     - pF

Electrical characteristics
--------------------------

Every figure below is simulated in ngspice on the kit's models at three corners: tt (3.3 V, 27 °C),
ss (3.0 V, −40 °C, high resistors and capacitors) and ff (3.6 V, 85 °C, low resistors and
capacitors), with dvdd at 1.8, 1.62 and 1.95 V. gm_core, fcsum, outstage, cmfb and fbnet are
simulated as extracted from their layouts (capacitance only), and bias, the DAC, the comparator, the
level shifters and the por from their schematics. min and max
are taken over the corners, the row's conditions (bridge offsets, ramps, directions) and, where the
row runs them, the fixed-seed mismatch samples. typ is the value at tt without mismatch, the mean
where the row runs several conditions. The rows marked model come from the Python model, whose
parameters come from block simulations at the same corner and sample.

The table is generated by ``make datasheet`` from the run named in `Runs behind this datasheet`_.

.. include:: datasheet_table.rst

Calibration sequence
--------------------

The search runs once after power-up, and again each time hold falls. The power-on reset releases
rst_n once avdd, dvdd and vref are all valid and its delay has outlasted the start-up of the bias
and the common-mode loop. Its avdd detector compares 0.435 of avdd with vref/2, so it fires near
2.88 V at every corner. The search's reset state already applies the MSB trial with the comparator
enabled, so the amplifier settles on it during reset.

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - step
     - time
   * - last supply valid (avdd 2.997 V, dvdd 1.6 V, vref 2.49 V)
     - 0
   * - rst_n rises
     - at most 80 µs
   * - the two-flop reset synchroniser releases the search, and the next rising edge of clk keeps or
       clears bit 9
     - 3 clock periods after rst_n
   * - on each falling edge the comparator decides, on each rising edge the search keeps or clears a
       bit and applies the next trial
     - 10 decisions
   * - done rises with the half-LSB leg, the comparator is powered down and the code is held
     - at most 1.5 ms

The comparator has half a clock period (50 µs) after each DAC step. A trial of up to 45 mV at the
input clips the outputs, and they clip evenly about vcm, so the amplifier is back within 40 µs of a
trial that asks for less. The search keeps a trial bit while the comparator says the output is
still positive.

Connecting a bridge
-------------------

Connect the bridge's excitation between vref and vss and its outputs to inp and inn. A bridge of
four 5 kΩ arms gives each input a 2.5 kΩ source, which the noise figure includes. The input common
mode is vref/2, like the output's and the DAC's, so the inputs need no level shift. Load each
output with the ADC's input, up to 20 pF a side and down to 100 kΩ differential.

Supply order and hold
---------------------

avdd, dvdd and vref may arrive in any order. The level shifters drive only gates from dvdd, and
their outputs that drive the DAC's switches run from vref, so with avdd at 0 no current flows into or
out of avdd from the other two supplies (the backfeed row). The trim is made at the supply and
reference of the moment and then held. It does not follow temperature. With mismatch the
amplifier's own offset drifts after calibration, and a trim made at one end of the temperature
range and read at the other can leave more than 150 µV. Where that matters, hold starts a fresh
calibration once the temperature has moved. The bridge must then be at rest, since the search
cancels whatever the bridge puts out at that moment. vref must therefore be within 0.2 % of its
final value when rst_n rises, which is at most 80 µs after the last supply is valid. A reference
that settles more slowly is covered by hold, which the microcontroller releases once vref has
settled, and which also starts a fresh calibration whenever the microcontroller wants one.

Reading the code
----------------

code[9:0] is valid while done is high. The correction that the trim applies, referred to the input,
is

.. math::

   V_{corr} = \frac{v_{ref}}{100}\cdot\frac{2D - 1023 + 1}{1024}

so the offset before trim, the bridge's and the amplifier's together, is about V_corr plus the
residual. At vref = 2.5 V, code 512 is a correction of +24.4 µV and each code step 48.8 µV. A code
of 0 or 1023 means the offset lies beyond the span, and the output then keeps the excess times 100.

The model
---------

``model/`` holds a Python model of the calibration's errors and noise. It reads like the equations
above: G, the amplifier's own offset, the DAC's 1024 levels with their DNL and INL, the comparator's
threshold (offset, kickback and hysteresis) divided by G, and the noise at each decision. It takes
every parameter from short block simulations that it runs at the corner and mismatch sample it is
given, runs the search exactly as the RTL does over bridge offsets from −20 to +20 mV, 5 µV apart,
with seeded noise at each decision, and reports the worst residual. ``make model`` prints it at tt
with its parameters. The sign-off runs it at every corner, nominal and with 16 mismatch samples, and
compares it with a calibration on transistors at the same corner (the agreement row).

Layout
------

Every analog block is drawn, each by a short Magic script in ``layout/`` with the kit's device
generators, and every figure above simulates the ten blocks as extracted (capacitance only). The
search runs as its RTL, in Icarus behind the kit's output buffers, in the benches of the whole IP.
Each block's schematic gives its devices finger by finger and bar by bar as the layout draws them,
so schematic and extracted figures differ by the drawn wiring and by the extraction's double count
of each MIM capacitor's plate capacitance (document "Recorded runs").

============ =============================================================================================
block        matching in the layout
============ =============================================================================================
gm_core      both pairs as unit fingers in one common-centroid array with dummies, the degeneration
             resistors interdigitated, the tails mirrored beside them
fcsum        two halves mirrored about the centre line, the 20 degenerated sinks in one common-centroid
             row with dummies, the top sources likewise, the cascodes beside them
outstage     two mirror-image halves, each Miller capacitor and its zero resistor on the centre line
             beside its driver, the sink units of both sides in one row with dummies
cmfb         the sense network and the vcm divider symmetric about the centre line, the error pair
             ordered M1 M2 M2 M1 between dummies
fbnet        59 unit resistors in one row with a dummy at each end, R2p and R2n four units each,
             interleaved so that R1, R2p and R2n share one centroid (the script checks it)
bias         every PMOS mirror unit in one interleaved row with dummies, the NMOS units likewise,
             RB beside MN2
dac          548 unit resistors in one row with a dummy at each end, each thermometer leg in two
             groups of eight mirrored about the centre so that all 30 legs share the array's centroid
             (the script checks it), each leg's switches under it
comparator   the input pair as a common-centroid quad with dummies, the load bars interleaved, the
             latch and its wiring mirrored about the centre line
lshift       the dvdd inverter, the avdd load and the output inverters each in an n-well of its own
por          the avdd and vref dividers as one interleaved bank with dummies (the script checks the
             centroids), the detector pair A B B A between dummies
============ =============================================================================================

Each block is DRC clean in the kit's KLayout deck and in Magic and matched by LVS, and each has a
configuration of its own with one row that only its layout moves: gm_core's noise, fbnet's gain
ratio, the loop's phase margins with fcsum, outstage or cmfb extracted, the bias's start-up, the
DAC's DNL, the comparator's threshold, the level shifter's delay and the por's avdd trip. The picture
shows them as placed for the assembly, fbnet, gm_core, fcsum, outstage, cmfb and bias above, the DAC,
the level shifter, the comparator and the por below (``make blocks-png``). The wiring between the
blocks is not drawn yet.

.. image:: blocks_layout.png

The search is placed and routed by the stock OpenROAD flow on sky130_fd_sc_hd.

.. image:: search_layout.png

Curves
------

Closed-loop gain against frequency at the three corners.

.. image:: curves/gain.png

Input-referred noise density against frequency (.noise, amplifier alone, 2.5 kΩ noiseless sources).

.. image:: curves/noise.png

Harmonics of the differential output at 1.6 Vpp and 1 kHz.

.. image:: curves/spectrum.png

A calibration at +20 mV at tt: the differential output and the trial code against time.

.. image:: curves/calibration.png

Residual offset against bridge offset at tt from the model, nominal and 16 mismatch samples, over
±25 mV, with the calibrations on transistors at their five offsets. The calib testbench prints the
residual's magnitude, so each is drawn at plus (filled) and minus (open) that value. Near ±25 mV the
samples whose own offset takes the total past the span leave the plot, which is why the residual
rows stop at ±20 mV.

.. image:: curves/residual.png

What is not met
---------------

Every row of the specification is met at the three corners. One row of the project's own is not.
The amplifier's own offset moves with avdd, by up to 33.4 uV (tt, mismatch sample 2) between 3.6 V
and 2.77 V against a design limit of 15 uV. A trim made at the bottom of the supply range and then
read at the top therefore carries up to about 34 uV more residual offset, which the residual rows
leave out because each calibration is read at the supply and temperature it was made at (Supply
order and hold). Six attempts at the tail currents' supply dependence did not close it, and the row
stays listed as unmet.

Some figures sit close to their limits or rest on estimates:

* The noise at the decision, which the model draws at each comparator decision, is an estimate
  from .noise, because ngspice's devices make no noise in a transient.
* At the crossings of the ranges that the three corners leave out (document "Crossings"), the
  noise reaches 47.9 nV/√Hz (ss, 85 °C), and the power-on reset releases 85.7 µs after the last
  supply is valid at ss and 85 °C, past the 80 µs that the design allows it.
* The operating points of the thd, ac, noise and loop testbenches converge only through ngspice's
  transient fallback.

Runs behind this datasheet
--------------------------

The table and the curves of gain, noise, spectrum and calibration come from the run
"trim-drawn", the ``signoff run`` of ``signoff/sirtrim.toml`` that ``.ci/run`` made in a clean
clone under a path with capitals, with every analog block extracted. The
residual curve comes from ``signoff sim signoff/sirtrim.toml model --corner tt --samples 16 --at
span_mv=25``, which ``make datasheet`` runs first, and its transistor points from the run
"trim-drawn". ``make datasheet`` writes ``doc/datasheet_table.rst`` and ``doc/curves/``.
