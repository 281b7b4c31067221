Crossings
=========

The sign-off corners pair slow devices with cold and low supply and fast devices with hot and high
supply. The specification's ranges also allow the crossings below, which ``make crossings`` runs once
outside CI on each block's shortest bench and on calib at bridge offsets of -20 and +20 mV. The
corners are defined in ``crossings/crossings.toml``, which reads the drawn blocks' layout keys from
the same file as the sign-off, so every analog block is simulated as extracted, all nominal (no
mismatch samples). Every table below comes from one run of ``make crossings`` (the run
"crossings-trim"), made in the clone of the CI run "trim-drawn" once all ten blocks were drawn. dvdd
is 1.62 V with avdd at 3.0 V and 1.95 V with avdd at 3.6 V.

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

The por, ac, loop, thd, noise, gm_noise and supply benches, one run each.

=============  =========  =========  =======  =====  =====  ======  =====  =====  ======  =====  ========  ======
corner         avdd trip  dvdd trip  release  delay  por    bw      PM dm  PM cm  THD     noise  gm_noise  supply
                                                     idd                                                   move
=============  =========  =========  =======  =====  =====  ======  =====  =====  ======  =====  ========  ======
(unit)         V          V          us       us     uA     kHz     deg    deg    dB      nV     nV        uV
ss_hot_3v0     2.891      1.150      85.7     81.7   0.90   36.20   88.0   92.2   -93.6   47.9   46.7      0.09
ss_hot_3v6     2.898      1.211      84.0     82.3   1.06   36.81   88.0   93.6   -91.0   47.6   46.6      0.10
ff_cold_3v0    2.885      1.329      44.9     43.5   1.30   61.89   86.9   84.1   -88.7   35.3   34.6      0.04
ff_cold_3v6    2.888      1.382      45.1     43.6   1.75   63.43   86.9   87.2   -89.1   35.0   34.3      0.04
ff_hot_3v0     2.889      1.108      51.4     49.6   1.08   61.59   87.0   86.8   -95.2   43.2   42.2      0.09
ss_cold_rclow  2.886      1.377      46.0     43.5   1.09   62.16   87.0   84.1   -92.0   35.1   34.4      0.05
=============  =========  =========  =======  =====  =====  ======  =====  =====  ======  =====  ========  ======

Every row of the specification holds at every crossing, and THD stays below the -75 dB of the
thd_design row by 13.7 dB or more. The noise comes closest, at 47.9 nV/rtHz against 50 at
ss_hot_3v0, because the slow devices' transconductance falls when hot while the resistors' thermal
noise rises. The supply move is the nominal amplifier's, without the mismatch that sets the
supply_move row.

The power-on reset misses one of its own rows here. Its release comes 85.7 us after avdd is valid
at ss_hot_3v0 and 84.0 us at ss_hot_3v6, against the 80 us of the por_release row, which holds at the
three sign-off corners (74.8 us at ss). Its delay is an RC timer whose spread over the crossings is
43.5 to 82.3 us, and the delay row needs at least 40 us, so a shorter timer would trade this miss
for one at ff_cold_3v0 and ss_cold_rclow. The drawn por adds about 6 us to the release at
ss_hot_3v0 (79.3 us on its schematic, a run made while it was drawn), part of it the MIM double
count on the timer's capacitors (Recorded runs, "Schematic against extracted"). The case is listed
here, not mended, since closing it needs a timer with less spread. The startup row, which allows
100 us from the last valid supply, was not run at the crossings. The por's current is 1.75 uA at
ff_cold_3v6, where it was 2.16 uA before the por was drawn (Design failures, "Por current at the
fast cold crossing").

Overload recovery and calibration
---------------------------------

recover at both trial directions and calib at -20 and +20 mV, one run each.

=============  ============  =========  =============  =============  =========  ===========  ==========
corner         recovery      Gm2 tail   residual at    residual at    gain       codes        current
               (us)          (least)    -20 mV (uV)    +20 mV (uV)    (V/V)                   (uA)
=============  ============  =========  =============  =============  =========  ===========  ==========
ss_hot_3v0     28.7          0.997      10.0           10.2           99.92      101, 921     170.9
ss_hot_3v6     27.9          0.998      13.1           13.3           99.95      101, 921     162.1
ff_cold_3v0    19.2          0.992      10.5           10.7           99.97      101, 921     161.0
ff_cold_3v6    17.4          0.995      13.4           13.5           99.97      101, 921     148.2
ff_hot_3v0     16.9          0.996      9.1            9.3            99.91      101, 921     222.5
ss_cold_rclow  18.8          0.991      9.5            9.7            99.95      101, 921     169.5
=============  ============  =========  =============  =============  =========  ===========  ==========

The calibration ends at the nominal codes with the gain within 0.09 % of 100 at every crossing. The
current is avdd's and dvdd's after calibration, at -20 mV. The supply current row is judged at tt
alone (163.7 uA there in the CI run "trim-drawn"), and the fast, hot crossing at 3.0 V draws the
most, 222.5 uA, still inside 240 uA.

Level shifter and supply order
------------------------------

Run: the lshift and backfeed benches, one run each.

=============  =============  ==============  ============  ==============  ===========  ===========
corner         DAC bit        DAC bit         clk           clk             avdd pin     vref pin
               rise, fall     swing (V)       rise, fall    swing (V)       (nA)         (uA)
               (ns)                           (ns)
=============  =============  ==============  ============  ==============  ===========  ===========
ss_hot_3v0     1.0, 5.9       2.5             1.1, 6.5      3.0             0.76         3.12
ss_hot_3v6     0.8, 4.0       2.5             0.8, 4.8      3.6             0.76         3.12
ff_cold_3v0    0.7, 4.4       2.5             0.8, 4.7      3.0             0.55         4.27
ff_cold_3v6    0.7, 2.9       2.5             0.7, 3.3      3.6             0.55         4.27
ff_hot_3v0     0.7, 4.6       2.5             0.9, 5.1      3.0             0.77         4.02
ss_cold_rclow  0.9, 5.6       2.5             1.0, 6.0      3.0             0.53         4.42
=============  =============  ==============  ============  ==============  ===========  ===========

Every level shifter switches with full swing within 6.5 ns, slower than its schematic's 2.5 ns with
the extracted cell's own capacitance, and with avdd held at 0 the avdd pin carries under 1 nA,
against the 1 uA of the backfeed row.
