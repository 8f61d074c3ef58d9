Hot corner estimate and crossings
=================================

CI signs the oscillator off at tt, slow and fast_50c. The runs on this page
cover what those corners leave out: the specification's fast corner at 110 C,
and the crossings of the specification's ranges of process, supply,
temperature and passives. They are run outside CI. The core is simulated from
its extracted netlist (our own, from the drawn layout), and bias and buffer
from their schematics, with the coil model and the estimated wire loads
outside the core. Only the 110 C model and phase-noise rows come from the
model. Every run on this page was made on 2026-12-25 on commit 5446410, in a
clean clone of it, the commit whose CI run gives the README's results.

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
in band 7 at ff, 1.14 V and 50 C gives 0.6824 V and 2.2023 GHz on both (the
copy run by ``HOT_COPY=build/hot_check HOT_CONFIG=benches/crossings.toml
CORNER=fast_50c_low_supply BENCHES=startup bash benches/hot110.sh --at
band=7``, the product in the crossings run below).

Running them
------------

``make crossings`` runs each block's shortest bench once at every crossing:
startup for the core and the whole IP, tune beside it for the amplitude row
(startup has none), bufloop for the buffer and the bias bench for the bias
cell. The crossings that are not corners of the sign-off configuration are
``[[corner]]`` entries of ``benches/crossings.toml``, which includes
``signoff/oravo.toml`` for every row and bench, and which CI does not run.
The crossings at 110 C and the fast corner itself (the 110 C estimate) run in
the 110 C copy, and each 110 C crossing has a stand-in at 50 C on the product
netlist. ``benches/crossings.sh`` writes the commit and any tracked file that
differs from it to ``build/crossings/commit.txt``. Its last run recorded
commit 5446410 with no tracked file changed, and took 39 minutes on five
cores while other runs shared the machine.

The rows that the crossings do not run (push, clock, model and pnoise) were
run at the fast corner in the copy by ``make hot110`` with
``BENCHES="push clock model pnoise" JOBS=2``, which took 16 minutes.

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
   * - fast (110 C estimate)
     - ff
     - 1.26
     - 110
     - bcs
     - 110 C copy (estimate)

Every row is met at every crossing and in the 110 C estimate. The least
amplitude is 0.640 V, in band 7 at vtune_min at slow_passives_bcs, where the
tail current is lowest (2.83 mA in band 7 with ptail at 0.9 V), and the least
tail headroom is 0.172 V, in band 7 at slow.

.. list-table:: tune (limits: cover_low at most 2.2 GHz, cover_high at least 2.6 GHz, no gap, amplitude at least 0.6 V)
   :header-rows: 1

   * - Crossing
     - Lowest (GHz)
     - Highest (GHz)
     - Gap (MHz)
     - Amplitude, least (V)
     - Its drift (mV)
     - Result
   * - slow
     - 2.050
     - 2.651
     - 0
     - 0.662
     - -0.67
     - met
   * - fast_cold
     - 2.146
     - 2.725
     - 0
     - 0.666
     - -0.32
     - met
   * - fast_low_supply (estimate)
     - 2.157
     - 2.727
     - 0
     - 0.647
     - -0.43
     - met
   * - fast_50c_low_supply
     - 2.153
     - 2.727
     - 0
     - 0.660
     - -0.37
     - met
   * - slow_passives_bcs
     - 2.168
     - 2.742
     - 0
     - 0.640
     - -0.40
     - met
   * - fast_passives_wcs (estimate)
     - 2.039
     - 2.633
     - 0
     - 0.685
     - -0.82
     - met
   * - fast_passives_wcs_50c
     - 2.035
     - 2.632
     - 0
     - 0.700
     - -0.72
     - met
   * - fast (estimate)
     - 2.156
     - 2.725
     - 0
     - 0.659
     - -0.47
     - met

Each amplitude is the mean peak over the last 40 cycles of a 275 ns run, and
its drift is the change from the 40 cycles before. A drift over 1 mV fails
the run.

.. list-table:: startup, vtune 0.6 V (limits: settling at most 200 ns, tail at least 0.15 V)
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
     - 41.0
     - 15.3
     - 0.186
     - 2.565
     - 0.793
   * - slow
     - 7
     - 70.6
     - 22.2
     - 0.172
     - 2.085
     - 0.690
   * - fast_cold
     - 0
     - 40.8
     - 7.5
     - 0.305
     - 2.622
     - 0.716
   * - fast_cold
     - 7
     - 57.1
     - 7.8
     - 0.276
     - 2.198
     - 0.692
   * - fast_low_supply (estimate)
     - 0
     - 41.6
     - 16.8
     - 0.315
     - 2.634
     - 0.695
   * - fast_low_supply (estimate)
     - 7
     - 58.6
     - 7.6
     - 0.280
     - 2.205
     - 0.667
   * - fast_50c_low_supply
     - 0
     - 41.0
     - 17.7
     - 0.310
     - 2.630
     - 0.707
   * - fast_50c_low_supply
     - 7
     - 57.3
     - 7.7
     - 0.278
     - 2.202
     - 0.682
   * - slow_passives_bcs
     - 0
     - 44.4
     - 11.9
     - 0.237
     - 2.645
     - 0.735
   * - slow_passives_bcs
     - 7
     - 67.6
     - 14.7
     - 0.211
     - 2.210
     - 0.672
   * - fast_passives_wcs (estimate)
     - 0
     - 48.3
     - 28.7
     - 0.373
     - 2.550
     - 0.757
   * - fast_passives_wcs (estimate)
     - 7
     - 68.8
     - 7.9
     - 0.348
     - 2.078
     - 0.703
   * - fast_passives_wcs_50c
     - 0
     - 47.3
     - 31.1
     - 0.370
     - 2.545
     - 0.768
   * - fast_passives_wcs_50c
     - 7
     - 67.0
     - 24.9
     - 0.347
     - 2.076
     - 0.719
   * - fast (estimate)
     - 0
     - 46.5
     - 28.2
     - 0.428
     - 2.633
     - 0.703
   * - fast (estimate)
     - 7
     - 63.6
     - 28.5
     - 0.391
     - 2.204
     - 0.680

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
   * - fast
     - 78.6
     - 346

The bias bench has no rows. Its tail margin is VSD minus VDSAT of the tail in
band 7 with ptail held at 0.9 V, and again at the top of the ptail window
(0.97 V). The settle time runs from en to the tail current within 1 % of its
final value.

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
     - 2.28
     - 3.14
     - 0.114
     - 0.045
     - 0.155
     - 126
   * - fast_cold
     - 2.34
     - 3.22
     - 0.114
     - 0.045
     - 0.126
     - 124
   * - fast_low_supply
     - 2.61
     - 3.59
     - 0.065
     - -0.004
     - 0.163
     - 126
   * - fast_50c_low_supply
     - 2.47
     - 3.41
     - 0.088
     - 0.018
     - 0.144
     - 120
   * - slow_passives_bcs
     - 2.06
     - 2.83
     - 0.117
     - 0.048
     - 0.112
     - 120
   * - fast_passives_wcs
     - 2.84
     - 3.92
     - 0.183
     - 0.113
     - 0.220
     - 141
   * - fast_passives_wcs_50c
     - 2.73
     - 3.77
     - 0.205
     - 0.136
     - 0.197
     - 138
   * - fast
     - 2.68
     - 3.70
     - 0.185
     - 0.115
     - 0.165
     - 131

At 110 C and 1.14 V the tail leaves saturation by 4 mV when ptail is forced to
0.97 V. In the whole IP at that crossing ptail sits lower, and startup gives
the tail 0.280 V, so no row is touched.

110 C estimate
--------------

The fast corner (ff, 1.26 V, 110 C, passives bcs) on the 110 C copy, from the
two runs above. Every row is met.

.. list-table::
   :header-rows: 1

   * - Row
     - Bench
     - Worst figure
     - At
     - Limit
   * - startup_amplitude
     - startup
     - 63.6 ns
     - band 7
     - at most 200 ns
   * - startup_frequency
     - startup
     - 28.5 ns
     - band 7
     - at most 200 ns
   * - tail_headroom
     - startup
     - 0.391 V
     - band 7
     - at least 0.15 V
   * - cover_low
     - tune
     - 2.156 GHz
     - band 7, vtune_min
     - at most 2.2 GHz
   * - cover_high
     - tune
     - 2.725 GHz
     - band 0, vtune_max
     - at least 2.6 GHz
   * - cover_gaps
     - tune
     - 0 MHz
     -
     - at most 0 MHz
   * - amplitude
     - tune
     - 0.659 V (drift -0.47 mV)
     - band 7, vtune_min
     - at least 0.6 V
   * - pushing
     - push
     - 11.9 MHz/V
     - band 0
     - at most 80 MHz/V (stretch 30)
   * - clock
     - clock
     - 101.9 %
     - band 7, vtune_min
     - at least 90 % of vdd
   * - clock_settle
     - clock
     - 5.9 ns
     -
     - at most 200 ns
   * - buffer_stability
     - bufloop
     - 78.6 deg
     -
     - at least 60 deg
   * - phase_noise (estimate from .noise and Leeson's equation)
     - pnoise
     - -117.2 dBc/Hz
     - band 0
     - at most -105 dBc/Hz (stretch -115)
   * - model_frequency
     - model
     - 0.154 %
     - band 0
     - at most 1 %

Pushing falls from 11.9 MHz/V in band 0 to 9.7 MHz/V in band 7. The clock
bench draws 3.68 mA with a nominal duty cycle of 50.6 to 50.9 %, but
supply_current and clock_typical are rows of the typical corner alone, and
duty_mismatch was not run because ``--samples 0`` leaves its samples out. The
buffer's loop holds no varactor, so its 78.6 deg is a real 110 C run. The
model and phase-noise rows come from model runs of 150 ns, as the model bench
ran them on commit 5446410. The model runs now stop at 300 ns because its
band 3 frequency was still moving at 150 ns (doc/failures.rst), and this
estimate was not run again since.

Band 7 against the aim
----------------------

Band 7 carries the least amplitude and, at slow, the least tail headroom. The
aim of this release was at least 0.63 V in band 7 at both 110 C crossings and
in the 110 C estimate, and at least 0.165 V of tail headroom at slow and at
slow_passives_bcs, without losing any row. Both are met. The amplitude is band
7 at vtune_min from the tune bench, settled, and the headroom is the startup
bench's tail_vsd_min_v in band 7 at vtune 0.6 V. The earlier figures are from
commit 28fdb59, read settled. The amplitude at tt, slow and fast_50c comes
from 500 ns runs of the tune point, and at the 110 C points and at
slow_passives_bcs from the startup bench at vtune 0.2 V in scratch copies.
The headroom comes from the CI run of 2d2f088 and those scratch copies
(doc/failures.rst).

.. list-table::
   :header-rows: 1

   * - Corner
     - Amplitude, 28fdb59 (V)
     - Amplitude, 5446410 (V)
     - Headroom, 28fdb59 (V)
     - Headroom, 5446410 (V)
   * - tt
     - 0.665
     - 0.685
     - 0.269
     - 0.273
   * - slow
     - 0.660
     - 0.662
     - 0.155
     - 0.172
   * - slow_passives_bcs
     - 0.717
     - 0.640
     - 0.154
     - 0.211
   * - fast_50c
     - 0.647
     - 0.674
     - 0.392
     - 0.387
   * - fast (110 C estimate)
     - 0.597
     - 0.659
     - 0.422
     - 0.391
   * - fast_low_supply (estimate)
     - 0.584
     - 0.647
     - 0.311
     - 0.280
   * - fast_passives_wcs (estimate)
     - not read settled
     - 0.685
     - 0.416
     - 0.348

The trade was broken in the bias block. An rppd across the reference diode's
source-gate voltage takes part of ibias, so the tail current rises where that
voltage falls (hot, fast process), and vbp takes an rsil part, so it falls
when cold and rises when hot. The enable switch is six times wider and drops
3 mV instead of 15 to 18 mV at slow. slow_passives_bcs gives up amplitude for
this, because the rppd takes 10 % more current there and the tail runs 10 %
lower, but its tank has the most amplitude to spare.

Tank loss by element
--------------------

The loss bench (``benches/loss.py``) splits the small-signal loss of the tank
among its elements in bands 0 and 7, with vtune at 0.6 V. It works at the
core's own bias point, with each pair's gate held at its DC level as in the
phase-noise bench, so the pairs count only with their output conductance. A
test current goes into tp and out of tn, and a 0 V source in series with every
terminal of every lossy element gives the current into it. The real power that
an element takes, over half the squared differential voltage, is its part of
the parallel conductance across the tank. These parts add up to the whole
tank's conductance, which the bench also measures at once, and the two agree
to the six digits printed. Each band is taken at the frequency where it
oscillates, from a transient of the whole IP from enable.

The figures leave out the pairs' loss in triode near the peaks and the
varactors' loss across their C-V swing. With the gates held, the PMOS gates no
longer load the coupling capacitors, so those read as lossless and the gate
resistors read a little high. The coil model and the wire resistors have no
temperature coefficient, so the coil's loss at 110 C differs from tt only
through the frequency. The runs were::

   signoff sim signoff/oravo.toml loss --corner tt,slow --samples 0 -j 1
   HOT_COPY=build/hot_loss BENCHES=loss CORNER=fast JOBS=1 bash benches/hot110.sh

Each corner took about 2 minutes on one core. The 110 C column is an estimate
from the 110 C copy.

.. list-table:: Band 0 (2.633, 2.598, 2.565 GHz; 0.703, 0.764, 0.793 V)
   :header-rows: 1

   * - Element
     - 110 C estimate (mS)
     - Share (%)
     - tt (mS)
     - Share (%)
     - slow (mS)
     - Share (%)
   * - Coil pi model
     - 2.726
     - 52.1
     - 2.800
     - 54.8
     - 2.871
     - 57.8
   * - Straps outside the core
     - 0.507
     - 9.7
     - 0.521
     - 10.2
     - 0.535
     - 10.8
   * - Bank, units off
     - 0.158
     - 3.0
     - 0.151
     - 3.0
     - 0.144
     - 2.9
   * - Varactors
     - 0.128
     - 2.5
     - 0.149
     - 2.9
     - 0.150
     - 3.0
   * - NMOS pair
     - 0.499
     - 9.5
     - 0.405
     - 7.9
     - 0.324
     - 6.5
   * - PMOS pair, coupling capacitors and gate resistors
     - 1.041
     - 19.9
     - 0.898
     - 17.6
     - 0.780
     - 15.7
   * - Buffer inputs
     - 0.079
     - 1.5
     - 0.079
     - 1.5
     - 0.054
     - 1.1
   * - Feeds and straps inside the core
     - 0.097
     - 1.8
     - 0.101
     - 2.0
     - 0.103
     - 2.1
   * - Fixed capacitors, bias block and the rest
     - 0.002
     - 0.03
     - 0.002
     - 0.04
     - 0.002
     - 0.05
   * - Whole tank
     - 5.237
     - 100
     - 5.106
     - 100
     - 4.965
     - 100

.. list-table:: Band 7 (2.204, 2.143, 2.085 GHz; 0.680, 0.709, 0.690 V)
   :header-rows: 1

   * - Element
     - 110 C estimate (mS)
     - Share (%)
     - tt (mS)
     - Share (%)
     - slow (mS)
     - Share (%)
   * - Coil pi model
     - 3.873
     - 53.6
     - 4.091
     - 56.6
     - 4.318
     - 59.2
   * - Straps outside the core
     - 0.734
     - 10.2
     - 0.778
     - 10.8
     - 0.823
     - 11.3
   * - Bank, units on
     - 0.305
     - 4.2
     - 0.319
     - 4.4
     - 0.390
     - 5.3
   * - Varactors
     - 0.093
     - 1.3
     - 0.104
     - 1.4
     - 0.101
     - 1.4
   * - NMOS pair
     - 0.590
     - 8.2
     - 0.478
     - 6.6
     - 0.384
     - 5.3
   * - PMOS pair, coupling capacitors and gate resistors
     - 1.405
     - 19.4
     - 1.213
     - 16.8
     - 1.041
     - 14.3
   * - Buffer inputs
     - 0.069
     - 0.9
     - 0.069
     - 1.0
     - 0.052
     - 0.7
   * - Feeds and straps inside the core
     - 0.159
     - 2.2
     - 0.174
     - 2.4
     - 0.187
     - 2.6
   * - Fixed capacitors, bias block and the rest
     - 0.001
     - 0.02
     - 0.001
     - 0.02
     - 0.001
     - 0.02
   * - Whole tank
     - 7.228
     - 100
     - 7.226
     - 100
     - 7.296
     - 100

The coil and its outside straps take most of the loss in both bands. In band 7
the bank's part is the seven switches (0.30 to 0.39 mS), and in band 0 it is
the feed resistors of the off units. Of the PMOS pair's part, the gate
resistors take 0.04 to 0.05 mS and the devices the rest. Inside the core the
bank unit leads (Rbank), the tank straps and the varactor feeds take about a
third each in band 7, while the ptail and vss paths carry no differential
current. The pairs' output conductance rises with temperature, the PMOS
devices from 1.00 mS at slow to 1.36 mS at 110 C in band 7 and the NMOS pair
from 0.38 to 0.59 mS. The coil's part falls by about as much, because the
band runs 6 % higher at the fast corner. The whole tank at 110 C is within 1 %
of slow, so the small-signal loss does not explain why the amplitude falls
when hot. What does is large-signal: the pairs spend more of each cycle in
triode, and at the least-headroom instant at slow the conducting PMOS device
has only about 0.1 V from source to drain (below). That is why the fix went
into the tail current and vbp and not into the tank.

Tail headroom by element
------------------------

The headroom bench (``benches/headroom.sp``, read by ``benches/headroom.py``)
runs the whole IP from enable as the startup bench does, in bands 0 and 7 with
vtune at 0.6 V, and splits vdd into six pieces. From the top they are the
tail's VSD, the enable switch (tdrain to ptail), the ptail path inside the
core (Rpath_ptail), the PMOS pair (ptail at the pair's sources to the tank
common mode), the NMOS pair (the tank common mode to the pair's sources) and
the vss path (Rpath_vss). The bench reads them at the tail's least VSD after
the run has settled, which is the instant that tail_headroom reads, at the
least VSD within the last 40 cycles, and as means over the settled cycles. At
every instant they add up to vdd to within 1e-12 mV. The run was::

   signoff sim benches/crossings.toml headroom --corner slow,slow_passives_bcs --samples 0 -j 1

and took about 2 minutes a corner on one core.

.. list-table:: At the tail's least VSD (mV)
   :header-rows: 1

   * - Piece
     - slow, band 0
     - slow, band 7
     - slow_passives_bcs, band 0
     - slow_passives_bcs, band 7
   * - Tail VSD
     - 186.2
     - 172.2
     - 237.1
     - 211.0
   * - Enable switch
     - 2.1
     - 2.6
     - 2.2
     - 2.7
   * - Rpath_ptail
     - 0.5
     - 0.6
     - 0.4
     - 0.6
   * - PMOS pair
     - 482.1
     - 475.9
     - 445.4
     - 445.4
   * - NMOS pair
     - 468.5
     - 487.8
     - 454.3
     - 479.5
   * - Rpath_vss
     - 0.6
     - 0.8
     - 0.5
     - 0.7

.. list-table:: At the tail's least VSD in the last 40 cycles (mV)
   :header-rows: 1

   * - Piece
     - slow, band 0
     - slow, band 7
     - slow_passives_bcs, band 0
     - slow_passives_bcs, band 7
   * - Tail VSD
     - 236.8
     - 202.3
     - 275.5
     - 237.8
   * - Enable switch
     - 2.2
     - 2.7
     - 2.3
     - 2.8
   * - Rpath_ptail
     - 0.4
     - 0.6
     - 0.4
     - 0.5
   * - PMOS pair
     - 446.7
     - 442.1
     - 414.2
     - 413.8
   * - NMOS pair
     - 453.3
     - 491.5
     - 447.1
     - 484.4
   * - Rpath_vss
     - 0.5
     - 0.8
     - 0.5
     - 0.7

.. list-table:: Means over the settled cycles (mV)
   :header-rows: 1

   * - Piece
     - slow, band 0
     - slow, band 7
     - slow_passives_bcs, band 0
     - slow_passives_bcs, band 7
   * - Tail VSD
     - 232.3
     - 198.8
     - 273.7
     - 236.6
   * - Enable switch
     - 2.3
     - 2.7
     - 2.4
     - 2.8
   * - Rpath_ptail
     - 0.4
     - 0.6
     - 0.4
     - 0.6
   * - PMOS pair
     - 412.2
     - 403.9
     - 376.0
     - 371.8
   * - NMOS pair
     - 492.3
     - 533.4
     - 487.2
     - 527.7
   * - Rpath_vss
     - 0.4
     - 0.6
     - 0.4
     - 0.6

The least VSD falls on the first settled cycle, while the amplitude is still
falling back from its start-up overshoot (0.743 V against 0.681 V in the last
cycles in band 7 at slow). Over the last 40 cycles the tail keeps 202 mV in
band 7 at slow, and nearly all of the difference is in the PMOS piece. At the
least instant the conducting PMOS device has 105 mV from source to drain and
the conducting NMOS device 117 mV, so both pairs are deep in triode at the
peaks. The enable switch takes 2.6 mV and the two paths inside the core
1.4 mV together. On commit 28fdb59 the enable switch took 15 mV at the same
instant.

Divider and its reset at the crossings
--------------------------------------

``make crossings BENCHES=divider JOBS=4`` ran the divider bench (both div2
instances and divreset from their schematics, driven through a copy of the
buffer) at every crossing, on 2026-12-26 in a clean clone of commit dfa6224
with no tracked file changed (``build/crossings/commit.txt``), in 513 s. The
110 C crossings ran in the 110 C copy, whose patch touches only the core's
netlists, so their divider figures are the product's own. The release delay
stays within 40 to 120 ns at every crossing: shortest at fast_cold, longest
at slow, and the passives move it most (slow_passives_bcs 59.6 ns against
86.4 ns at slow).

.. list-table::
   :header-rows: 1

   * - Crossing
     - reset release (ns)
     - reset assert (ns)
     - division errors, 3.2 GHz
     - duty cycle, farthest (%)
     - current (mA)
     - input capacitance (fF)
   * - slow
     - 86.4
     - 0.83
     - 0
     - 52.68
     - 0.249
     - 5.16
   * - fast_cold
     - 54.7
     - 0.58
     - 0
     - 51.34
     - 0.261
     - 5.58
   * - fast_50c_low_supply
     - 54.8
     - 0.61
     - 0
     - 51.26
     - 0.264
     - 5.57
   * - slow_passives_bcs
     - 59.6
     - 0.85
     - 0
     - 52.68
     - 0.249
     - 5.16
   * - fast_passives_wcs_50c
     - 79.5
     - 0.50
     - 0
     - 51.07
     - 0.295
     - 5.64
   * - fast (110 C)
     - 56.0
     - 0.54
     - 0
     - 50.99
     - 0.300
     - 5.63
   * - fast_low_supply (110 C)
     - 55.9
     - 0.63
     - 0
     - 51.13
     - 0.268
     - 5.57
   * - fast_passives_wcs (110 C)
     - 81.4
     - 0.53
     - 0
     - 50.99
     - 0.300
     - 5.63

Not run
-------

The following were not run at the crossings: clock, push and the mismatch
samples of duty_mismatch and div2_duty_mismatch. Apart from the divider bench,
every figure on this page comes from commit 5446410, before the dividers
were added, and was not run again. Neither were ss at 110 C and ff at -20 C with 1.26 V,
which the specification's list of crossings does not name. The fast corner
itself was run only on the 110 C copy, so its rows stay pending until a PDK
release with a corrected varactor model is installed. The loss bench was not
run at fast_50c or at the crossings, and the headroom bench only at slow and
slow_passives_bcs.
