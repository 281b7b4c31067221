Model of errors and noise
=========================

The calibration leaves a residual offset that the transistor runs can only sample at a few bridge
offsets. The model fills the gaps. It takes the amplifier's gain and offset, the DAC's 1024 levels,
the comparator's threshold and the noise at each decision from short block testbenches at the
corner and mismatch seed that the sign-off gives it, then runs the search of ``rtl/search.sv`` in
numpy over a dense sweep of bridge offsets. The worst residual of that sweep is the figure
``model.residual_uv``.

Equations
---------

All quantities below are referred to the bridge input, in volts. For a bridge offset ``x`` and a
trial code ``c`` the comparator sees

    Vout = G * (x + Vos - L(c)),

where ``G`` is the closed-loop gain, ``Vos`` the amplifier's own offset and ``L(c)`` the correction
of code ``c`` with the half-LSB leg off. It says 1 when

    x + Vos - L(c) + n > T + H * (1/2 - p),

with ``T`` the comparator's offset divided by ``G``, ``H`` its hysteresis divided by ``G``, ``p``
the decision before (1 or 0) and ``n`` a Gaussian sample of the noise at the decision, drawn anew
for every decision from a generator seeded with the sign-off's seed. The search starts from code
512, keeps the trial bit while the comparator says 1, sets the next lower bit as the new trial and,
after bit 0, adds the half-LSB leg ``h``. The first decision's ``p`` is the decision on code 512,
because the comparator already runs on the MSB trial while the search is held in reset. The
residual is

    r(x) = x + Vos - L(c_final) - h.

The figure ``p_exceed`` is the probability that one calibration leaves more than 150 uV. At a
decision whose noiseless left side exceeds its right side by ``d``, the comparator says 1 with
probability ``Phi(d / sigma)``, where ``sigma`` is the rms noise at the decision. The model follows
both outcomes of every decision down to the 1024 final codes, multiplies the probabilities along
each path and sums those of the codes whose residual exceeds 150 uV. A user's bridge has one fixed
offset, so the figure is the largest of these sums over the sweep.

The DAC's levels come from superposition. With ``D0`` the level of code 0 and ``d_k`` the step of
control ``k`` switched on alone,

    L(c) = s * (D0 + sum of d_k over the legs and bits that code c switches on),

and ``h = s * d_21``. ``s`` is the DAC's scale at the input as the loop sees it (about 1/G).

Parameters and their testbenches
--------------------------------

Each testbench is a deck that the model writes into the run's folder with the corner's header and
netlist, and runs with ngspice on one thread, one at a time. The DAC's switch controls swing from 0
to vref and the comparator's clock and enable from 0 to avdd, as the level shifters drive them. Both
levels are set in one place (``SHIFT_HIGH`` and ``COMPARATOR_HIGH`` in ``model/blocks.py``).

=====================  ===============================================  ==================================
parameter              testbench                                        figure
=====================  ===============================================  ==================================
``D0``, ``d_k``        dac with fbnet as its load, inside an ideal      ``dnl_lsb``, ``inl_lsb``,
                       differential loop (the outputs move until the    ``superposition_error_uv``
                       taps match). 23 operating points: all controls
                       off, then each of the 15 legs, 6 bits and the
                       half leg alone. Eight whole codes check the
                       superposition
``G``, ``s``, ``Vos``  the amplifier with the DAC and the bench load    ``gain``, ``dac_scale`` (s*G),
                       (100k across, 20 pF a side, the comparator       ``dac_lsb_uv``, ``held_level_uv``,
                       powered down), at codes 512 and 768, each at     ``vos_uv``
                       two bridge offsets 1 mV apart about the code's
                       nominal zero
output impedance       .ac of the same testbench with a test current    ``zout_ohm``
                       between the outputs, fitted per side as R0 in
                       series with L parallel to Rol by least squares
                       on the relative error, 10 Hz to 10 MHz
``T``, ``H``           the comparator clocked at 10 kHz, its inputs     ``cmp_offset_uv``,
                       driven through the fitted impedance into the     ``cmp_hysteresis_uv``,
                       bench load, by a stepped search and then a       ``cmp_kickback_uv``
                       ramp up and down
noise                  .noise of the amplifier's output, 10 Hz to       ``noise_uv_rms``,
                       10 MHz, and of the comparator's preamp output    ``noise_cfia_uv_rms``,
                       over its own bandwidth divided by its gain       ``noise_cmp_uv_rms``
=====================  ===============================================  ==================================

Gain and offset
  At each code the two bridge offsets give the gain and the offset ``z`` at which the output
  crosses zero. The loop's own shortfall scales the signal and the DAC's correction alike, so it
  cancels in ``z``. ``s`` is the move of ``z`` from code 512 to code 768 divided by the move of the
  DAC's level between them. Code 512 with the half leg off is not zero but +24.4 uV at the input
  (DR16), so the offset read there is ``z(512)`` and the amplifier's own offset is
  ``Vos = L(512) - z(512)``.

Comparator
  The clock falls (the latch decides) 50 us after each rising edge, as in the calibration, and the
  input level moves only at rising edges. A binary search of 10 decisions with steps from 3 mV down
  to 12 uV at the output first finds the threshold. The level then steps 0.3 mV below it and ramps
  up and back down in steps of 75 uV. The thresholds going up (after 0s) and going down (after 1s)
  are halfway between the last decision of one kind and the first of the other. Their mean is the
  offset and their difference the hysteresis. Kickback is the largest move of the inputs against
  the source after a decision, which the thresholds already include.

Noise
  The amplifier's output noise is integrated over the band that the sampling comparator sees, up
  to 10 MHz where the load has long rolled it off, and down to 10 Hz. Noise below the calibration's
  own rate acts on all ten decisions alike, and drawing it anew at each decision is an estimate of
  its effect. The bridge's 2.5 kohm sources are included. The comparator's preamp noise is taken in
  its reset phase and divided by its gain. The figure is an estimate from .noise, since the
  transient runs are noiseless.

Numerical care
  The default reltol of ngspice moves the comparator's decisions by up to 3.5 mV at its inputs
  (35 uV at the bridge) and a reltol of 1e-4 by 0.2 mV, so the comparator testbench runs at 1e-5.
  The amplifier's operating point needs a supply ramp, so a first deck ramps the supplies at code
  512 and its node voltages seed the second deck as nodesets. There Newton can stop several mV
  short of a point at the output, so each point is solved three times from the one before, and
  the last two must agree within 2 uV. Started from the held code's nodesets, Newton can also
  settle on a false point after a code change, which the two codes' gains expose. The points are
  then solved again, each from a supply ramp of its own, which takes about three times longer. A
  run fails, and the model exits non-zero, when ngspice
  fails or reports an aborted analysis, when a figure is missing, garbled or not a number, when
  the gains at the two codes differ by more than 0.2 %, when the output impedance's fit misses
  the reading by more than 10 % rms or leaves R0, L or Rol out of range, or when the comparator's
  decisions do not cross the threshold once each way.

Running it
----------

``make model`` runs the model at tt without mismatch and prints every parameter. The sign-off runs
it as the command bench ``model`` at every corner, and with 16 fixed seeds for the row
``residual_model``. The model writes the residual against bridge offset to
``build/model/residual_CORNER.csv`` (``_sampleN`` for a sample), with and without the noise. A wider
sweep is asked for with ``signoff sim signoff/sirtrim.toml model --corner tt --samples 0 --at
span_mv=25``, which reaches the command as ``SIGNOFF_SPAN_MV`` (or ``--span-mv`` on the command
itself), and ``--no-noise`` on the command leaves the noise out.

``tests/test_model.py`` checks the model's own functions on inputs with known answers: an ideal DAC
and comparator leave at most half an LSB, a comparator offset of +2 mV at the output moves every
threshold by +20 uV (and -2 mV by -20 uV), a leg 3 LSB too heavy leaves a gap of 4 LSB and a
residual of 3.5 LSB at code 576 alone, while a leg 3 LSB too light only overlaps and keeps half an
LSB, the search follows ``rtl/search.sv`` on codes worked by hand, the readings of the amplifier
and comparator testbenches return known gains, offsets and thresholds, the impedance fit recovers a
known network to 0.01 % (2 % with 1 % noise on the reading) and refuses zeros, NaN and short
readings, ``p_exceed`` gives the noiseless outcome with the noise off, ``Phi(-d / sigma)`` for a
single decision near its threshold and agrees with a seeded Monte Carlo of the search within four
standard errors, and a testbench whose output is missing, garbled or aborted makes the model exit non-zero.

Agreement with the transistors
------------------------------

The ``agree`` command bench runs the same testbenches with the noise off, finds the code whose bin
holds +13 mV and the bin's edges by bisection on the noiseless model, and places the bridge offset
in the bin's middle (``edge`` 0), or 10 uV inside its lower (-1) or upper (+1) edge. It then runs
one calibration of the whole IP on transistors at that offset, with the circuit of the calib
testbench (same supplies, clock, bridge and load) and reltol 1e-4. It prints both codes, both
signed residuals, ``delta_uv`` (the magnitude of their difference) and ``code_error`` (the
transistors' code less the model's).

Results
-------

The figures below come from the run "sign-off", the ``signoff run`` of ``signoff/sirtrim.toml``
that ``.ci/run`` made in a clean clone: the model bench at the three corners without mismatch
(row ``model_nominal``) and with the sign-off's 16 fixed seeds (row ``residual_model``), and the
agree bench at each corner's three edges. The CPU time includes every ngspice run.

=========================  ========  ========  ========
figure, nominal            tt        ss        ff
=========================  ========  ========  ========
residual_uv                54.4      51.1      65.5
residual_noiseless_uv      24.8      24.8      24.8
gain                       99.948    99.943    99.933
dac_lsb_uv                 48.808    48.808    48.807
dnl_lsb                    0.073     0.058     0.090
inl_lsb                    0.043     0.034     0.052
superposition_error_uv     0.038     0.039     0.030
held_level_uv              24.09     24.16     24.01
cmp_offset_uv              0.26      0.26      0.26
cmp_kickback_uv            0.47      0.37      0.54
noise_uv_rms               10.05     8.27      11.75
zout_ohm                   33.6      43.6      38.0
cpu_s                      63.6      61.6      58.7
=========================  ========  ========  ========

=========================  ================  ================  ================
over the 16 samples        tt                ss                ff
=========================  ================  ================  ================
residual_uv                53.9 to 76.9      47.3 to 71.2      60.4 to 75.7
vos_uv                     -613 to 1160      -633 to 1083      -631 to 1224
cmp_offset_uv              -17.1 to 12.5     -19.2 to 13.5     -16.6 to 13.0
dnl_lsb, largest           0.102             0.087             0.119
cpu_s                      54 to 249         55 to 283         54 to 83
=========================  ================  ================  ================

The worst residual is half an LSB plus about four standard deviations of the noise, as expected
from 8001 offsets. ``p_exceed`` came after that run. In the CI run "drawn-amplifier", with the output
stage at its later current and the amplifier drawn, it reads 5.9e-36 at tt, 6.8e-52 at ss and
4.8e-27 at ff without mismatch, and at most 1.5e-20 over the 48 sample runs (ff, sample 16). To exceed 150 uV the search must
take a wrong decision 125 uV or more from its threshold, which is 11 to 15 standard deviations of
the noise. Without mismatch the amplifier and the comparator are symmetric, so their
offsets read well under a microvolt. The comparator's hysteresis is below the resolution of its
ramp at every corner. Two of the 48 sample runs (tt sample 14 and ss sample 11) needed the
amplifier's points solved again from ramps, which took them to 4 to 5 CPU minutes. The others took
54 to 83 CPU seconds, a little above the minute that a model run is meant to take, on a machine
running eight simulations at once.

Agreement at every corner, nominal. The model's bin of code 777 runs from about 12.959 to
13.008 mV at each corner, and the transistors' calibration lands in it at every edge.

======  ========================  ==========  ==========  ==========
corner  delta (uV), edges         code at -1  code at 0   code at +1
        -1, 0, +1                 (model,     (model,     (model,
                                  trans.)     trans.)     trans.)
======  ========================  ==========  ==========  ==========
tt      0.1054, 0.1055, 0.1055    777, 777    777, 777    777, 777
ss      0.0690, 0.0692, 0.0694    777, 777    777, 777    777, 777
ff      0.0863, 0.0865, 0.0866    777, 777    777, 777    777, 777
======  ========================  ==========  ==========  ==========

Each agree run took about 6 CPU minutes, five of them in the calibration at reltol 1e-4. With the
calibration on ngspice's KLU solver, the CI run "klu" took 119 s an agree run, 95 s of it in the
calibration, with the same codes and deltas within 0.0001 uV of those above. agree runs
without mismatch only, as its rows ask, so the model's thresholds were not compared with the
transistors' at a mismatch sample.

The planted fault ``tests/faults/dac_leg_short.patch`` (leg 7 of the p-side thermometer at 12 units
of 16) is caught by the sign-off, which applies it to a copy and reruns ``model_nominal`` at each
corner. Checked by hand at tt before, the model read a DNL of 10.5 LSB and a worst residual of
537.9 uV with the fault in place.
