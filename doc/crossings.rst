Hot corner estimate and crossings
=================================

CI signs the oscillator off at tt, slow and fast_50c. The runs on this page
cover what those corners leave out: the specification's fast corner at 110 C,
and the crossings of the specification's ranges of process, supply,
temperature and passives. They are run once, outside CI. The core is simulated
from its extracted netlist (our own, from the drawn layout), and bias and
buffer from their schematics, with the coil model and the estimated wire loads
outside the core. No figure comes from the model. All runs were made on
2026-12-25. The 110 C estimate, the startup runs and the tune runs at 110 C
are from commit d413d23, which gave the band-2 tail segment five devices.
The other runs are from commit 98efc46, before that change, which raises the
tail current in bands 4 to 7 by about 3.6% and changes nothing else.

The 110 C copy
--------------

The installed PDK models the svaricap's well-to-substrate diode with vj = 0.1 V
and no TLEVC, so ngspice takes the junction potential through zero near
52.5 C. Above that, every run that holds a varactor stops at its first time
point. ``benches/hot110.sh`` therefore works on a copy of the netlists, in
which ``benches/hot110.patch`` ties each varactor's substrate pin to its well
pin (vtune) in the core's schematic and extracted netlists. The copy loses only
the well's junction capacitance on vtune, which the benches decouple with 10 pF
anyway. The script stops if any varactor is left on vss. Every figure from the
copy is an estimate and is marked so below. The bias and buffer netlists are
not patched, so their figures from the copy are the product's own.

At 50 C, where both can run, the copy and the product agree. The startup bench
at ff, 1.14 V and 50 C gives 0.643 V and 2.204 GHz in band 7 on both.

110 C estimate
--------------

``make hot110`` runs every bench with rows once at the fast corner (ff,
1.26 V, 110 C, passives bcs)::

   signoff sim signoff/oravo.toml startup tune push clock bufloop --corner fast --samples 0 -j 3

in the copy under ``build/hot``. It took 18 minutes on three cores.

Every row is met. The least amplitude is 0.611 V, in band 7 at vtune_min.
On commit 98efc46, with four devices in the band-2 tail segment, the same
run gave 0.595 V there, 5 mV short, and band 6 reached 0.599 V, which is why
the segment was changed (doc/failures.rst).

.. list-table::
   :header-rows: 1

   * - Row
     - Bench
     - Worst figure
     - At
     - Limit
     - Result
   * - startup_amplitude
     - startup
     - 68.8 ns
     - band 7
     - at most 200 ns
     - met
   * - startup_frequency
     - startup
     - 23.4 ns
     - band 0
     - at most 200 ns
     - met
   * - tail_headroom
     - startup
     - 0.422 V
     - band 7
     - at least 0.15 V
     - met
   * - cover_low
     - tune
     - 2.157 GHz
     - band 7, vtune_min
     - at most 2.2 GHz
     - met
   * - cover_high
     - tune
     - 2.729 GHz
     - band 0, vtune_max
     - at least 2.6 GHz
     - met
   * - cover_gaps
     - tune
     - 0 MHz
     -
     - at most 0 MHz
     - met
   * - amplitude
     - tune
     - 0.611 V
     - band 7, vtune_min
     - at least 0.6 V
     - met
   * - pushing
     - push
     - 10.5 MHz/V
     - band 0
     - at most 80 MHz/V (stretch 30)
     - met
   * - clock
     - clock
     - 101.7 %
     - band 7, vtune_min
     - at least 90 % of vdd
     - met
   * - clock_settle
     - clock
     - 5.3 ns
     -
     - at most 200 ns
     - met
   * - buffer_stability
     - bufloop
     - 78.6 deg
     -
     - at least 60 deg
     - met

Pushing falls from 10.5 MHz/V in band 0 to 7.7 MHz/V in band 7. The push bench
gives 0.619 V in band 7 at vtune_mid and vdd_min. The clock bench draws
3.42 mA with a nominal duty cycle of 50.9 %, but supply_current and
clock_typical are rows of the typical corner alone, and duty_mismatch was not
run because ``--samples 0`` leaves its samples out.

Crossings
---------

Each block's shortest bench was run once at every crossing: startup for the
core and the whole IP, bufloop for the buffer and the bias bench for the bias
cell. Because startup has no amplitude row, tune was run beside it. The
crossings that are not corners of the sign-off configuration were added as
``[[corner]]`` entries, with the parameters of the locked corners, to a
scratch copy of it (``build/crossings/oravo.toml``, not kept). The two
crossings at 110 C ran in the 110 C copy, and each has a stand-in at 50 C on
the product netlist.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
     - Netlist
   * - slow
     - ss
     - 1.14
     - -20
     - wcs
     - product
   * - fast_cold
     - ff
     - 1.14
     - -20
     - bcs
     - product
   * - fast_low_supply
     - ff
     - 1.14
     - 110
     - bcs
     - 110 C copy (estimate)
   * - fast_50c_low_supply
     - ff
     - 1.14
     - 50
     - bcs
     - product
   * - slow_passives_bcs
     - ss
     - 1.14
     - -20
     - bcs
     - product
   * - fast_passives_wcs
     - ff
     - 1.26
     - 110
     - wcs
     - 110 C copy (estimate)
   * - fast_passives_wcs_50c
     - ff
     - 1.26
     - 50
     - wcs
     - product

The runs on the product netlist were made with one command::

   signoff sim build/crossings/oravo.toml startup bufloop bias tune \
     --corner slow,fast_cold,fast_50c_low_supply,slow_passives_bcs,fast_passives_wcs_50c \
     --samples 0 -j 3

and those in the copy with another::

   HOT_COPY=build/crossings/hot HOT_CONFIG=build/crossings/oravo.toml \
     CORNER=fast_low_supply,fast_passives_wcs BENCHES="startup bufloop bias tune" \
     benches/hot110.sh

The first took 32 minutes and the second 17, each on three cores. After the
band-2 segment was changed, tune and startup were run again in the copy at
both 110 C crossings (``BENCHES="startup tune"``, 16 minutes) and startup on
the product netlist at the other five (6 minutes)::

   signoff sim build/crossings/oravo.toml startup \
     --corner slow,fast_cold,fast_50c_low_supply,slow_passives_bcs,fast_passives_wcs_50c \
     --samples 0 -j 3

The amplitude row still misses at both crossings at 110 C, by less than 4 mV.
At fast_low_supply band 7 at vtune_min reaches 0.597 V (0.581 V before the
change), and at fast_passives_wcs 0.598 V (0.581 V before). Band 6 is at
0.601 and 0.607 V. These two cases stay in signoff/pending. A sixth device,
or a wider fifth, would cost tail headroom at slow, where band 7 keeps
0.155 V against the 0.15 V row, and at slow_passives_bcs, where it keeps
0.154 V. Every row is met at the other five crossings.

.. list-table:: tune (limits: cover_low at most 2.2 GHz, cover_high at least 2.6 GHz, no gap, amplitude at least 0.6 V)
   :header-rows: 1

   * - Crossing
     - Lowest (GHz)
     - Highest (GHz)
     - Gap (MHz)
     - Amplitude, least (V)
     - Result
   * - slow
     - 2.050
     - 2.651
     - 0
     - 0.660
     - met
   * - fast_cold
     - 2.147
     - 2.723
     - 0
     - 0.669
     - met
   * - fast_low_supply (estimate)
     - 2.158
     - 2.731
     - 0
     - 0.597
     - amplitude missed by 3.4 mV
   * - fast_50c_low_supply
     - 2.154
     - 2.728
     - 0
     - 0.629
     - met
   * - slow_passives_bcs
     - 2.169
     - 2.738
     - 0
     - 0.708
     - met
   * - fast_passives_wcs (estimate)
     - 2.040
     - 2.640
     - 0
     - 0.598
     - amplitude missed by 1.7 mV
   * - fast_passives_wcs_50c
     - 2.037
     - 2.638
     - 0
     - 0.629
     - met

.. list-table:: startup (limits: settling at most 200 ns, tail at least 0.15 V)
   :header-rows: 1

   * - Crossing
     - Band
     - Amplitude settle (ns)
     - Frequency settle (ns)
     - Tail VSD, least (V)
     - Frequency (GHz)
     - Amplitude (V)
   * - slow
     - 0
     - 41.8
     - 15.3
     - 0.172
     - 2.566
     - 0.792
   * - slow
     - 7
     - 70.3
     - 24.8
     - 0.155
     - 2.085
     - 0.690
   * - fast_cold
     - 0
     - 40.9
     - 6.1
     - 0.287
     - 2.622
     - 0.722
   * - fast_cold
     - 7
     - 56.4
     - 7.6
     - 0.256
     - 2.198
     - 0.699
   * - fast_low_supply (estimate)
     - 0
     - 46.3
     - 6.0
     - 0.345
     - 2.638
     - 0.643
   * - fast_low_supply (estimate)
     - 7
     - 64.7
     - 7.5
     - 0.311
     - 2.207
     - 0.607
   * - fast_50c_low_supply
     - 0
     - 43.0
     - 6.0
     - 0.314
     - 2.632
     - 0.686
   * - fast_50c_low_supply
     - 7
     - 59.9
     - 7.1
     - 0.282
     - 2.203
     - 0.657
   * - slow_passives_bcs
     - 0
     - 35.3
     - 11.4
     - 0.180
     - 2.645
     - 0.795
   * - slow_passives_bcs
     - 7
     - 53.2
     - 15.7
     - 0.154
     - 2.211
     - 0.746
   * - fast_passives_wcs (estimate)
     - 0
     - 57.1
     - 21.4
     - 0.439
     - 2.557
     - 0.668
   * - fast_passives_wcs (estimate)
     - 7
     - 82.9
     - 7.3
     - 0.416
     - 2.082
     - 0.598
   * - fast_passives_wcs_50c
     - 0
     - 54.1
     - 25.8
     - 0.410
     - 2.551
     - 0.708
   * - fast_passives_wcs_50c
     - 7
     - 77.3
     - 7.3
     - 0.388
     - 2.079
     - 0.648

.. list-table:: bufloop (limit: phase margin at least 60 deg)
   :header-rows: 1

   * - Crossing
     - Phase margin (deg)
     - Unity gain (MHz)
   * - slow
     - 77.0
     - 130
   * - fast_cold
     - 77.0
     - 253
   * - fast_low_supply
     - 77.9
     - 327
   * - fast_50c_low_supply
     - 77.4
     - 292
   * - slow_passives_bcs
     - 79.3
     - 207
   * - fast_passives_wcs
     - 81.1
     - 214
   * - fast_passives_wcs_50c
     - 80.4
     - 194

The bias bench has no rows, and its figures below are from commit 98efc46, with four devices in the band-2 segment. Its tail margin is VSD minus VDSAT of the tail in
band 7 with ptail held at 0.9 V, and again at the top of the ptail window
(0.97 V).

.. list-table:: bias
   :header-rows: 1

   * - Crossing
     - Tail, band 0 (mA)
     - Tail, band 7 (mA)
     - Margin, band 7 (V)
     - Margin at 0.97 V (V)
     - vbp (V)
     - Settle to 1 % (ns)
   * - slow
     - 2.25
     - 2.99
     - 0.100
     - 0.034
     - 0.166
     - 122
   * - fast_cold
     - 2.30
     - 3.06
     - 0.106
     - 0.038
     - 0.139
     - 112
   * - fast_low_supply
     - 2.36
     - 3.14
     - 0.059
     - -0.009
     - 0.140
     - 118
   * - fast_50c_low_supply
     - 2.33
     - 3.11
     - 0.080
     - 0.012
     - 0.139
     - 116
   * - slow_passives_bcs
     - 2.25
     - 2.99
     - 0.100
     - 0.034
     - 0.137
     - 108
   * - fast_passives_wcs
     - 2.43
     - 3.23
     - 0.178
     - 0.110
     - 0.172
     - 140
   * - fast_passives_wcs_50c
     - 2.41
     - 3.21
     - 0.199
     - 0.131
     - 0.171
     - 138

At 110 C and 1.14 V the tail leaves saturation by 9 mV when ptail is forced to
0.97 V. In the whole IP at the same crossing ptail sits lower, and startup
gives the tail 0.311 V, so no row is touched.

Not run
-------

The following were not run at the crossings: clock, push and the mismatch
samples of duty_mismatch. Neither were ss at 110 C and ff at -20 C with 1.26 V,
which the specification's list of crossings does not name. The fast corner
itself was run only on the 110 C copy, so its rows stay pending until a PDK
release with a corrected varactor model is installed.
