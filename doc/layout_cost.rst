Cost of the layout
==================

The core was drawn once its schematic met every row at tt, slow and fast_50c.
This page sets the figures of the schematic before the layout beside those
of the extracted core, so that the layout's cost shows. Each figure is the
worst over its runs at that corner.

The schematic figures come from ``signoff run --only spec`` of commit
ebb9f37 on the schematics alone, with CT1 and CT2 at 15.5 um and four devices
in the band-2 tail segment. Its push figures were measured again from the
same waveforms by the current ``benches/measure.py``. The extracted figures
come from the clean-clone ``.ci/run`` of commit 0fd19fb, in which the core is
our own extracted netlist and the bias block and buffers are schematics. Two
changes came with the layout and sit in the extracted column too. CT1 and CT2
were cut to 13 um to bring the range back, and the band-2 tail segment got a
fifth device for the amplitude at 110 C (doc/failures.rst).

What the extraction adds
------------------------

``layout/extract.py`` prints the parasitics that the plan budgets. Ground here
means vss, ptail, vdd and vtune.

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - Drawn
   * - capacitance to ground on tp
     - at most 100 fF
     - 131.1 fF (vss 109.2, ptail 20.7, vdd 0.8, vtune 0.5)
   * - capacitance to ground on tn
     - at most 100 fF
     - 127.4 fF (vss 107.2, ptail 17.1, vdd 0.1, vtune 3.1)
   * - tp and tn mismatch
     - at most 5%
     - 2.8%
   * - capacitance between tp and tn
     -
     - 59.8 fF
   * - tp and tn straps, port to far end
     - at most 0.05 ohm
     - 0.040 and 0.042 ohm
   * - ptail and vss paths together
     - at most 1 ohm
     - 0.38 ohm, at least 220 cuts a via level

The capacitance misses its budget, and the miss stays in signoff/pending.
It costs about 6% of frequency in band 0 before the trim, and about 9% of
band 7's amplitude at tt in the core_tank bench (0.642 V against 0.704 V),
mostly because the coil's Q is lower at the lower frequency.

Rows
----

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt schematic
     - tt extracted
     - slow schematic
     - slow extracted
     - fast_50c schematic
     - fast_50c extracted
   * - startup_amplitude (ns)
     - at most 200
     - 64.0
     - 66.7
     - 65.9
     - 70.3
     - 61.2
     - 64.0
   * - startup_frequency (ns)
     - at most 200
     - 10.3
     - 10.2
     - 19.3
     - 24.8
     - 32.3
     - 28.4
   * - cover_low (GHz)
     - at most 2.2
     - 2.082
     - 2.101
     - 2.025
     - 2.051
     - 2.139
     - 2.152
   * - cover_high (GHz)
     - at least 2.6
     - 2.707
     - 2.688
     - 2.656
     - 2.651
     - 2.760
     - 2.726
   * - amplitude (V)
     - at least 0.6
     - 0.684
     - 0.683
     - 0.678
     - 0.681
     - 0.666
     - 0.661
   * - pushing (MHz/V)
     - at most 80
     - 14.8
     - 13.4
     - 14.9
     - 13.0
     - 14.2
     - 12.7
   * - clock (% of vdd)
     - at least 90
     - 103.9
     - 103.9
     - 106.1
     - 106.1
     - 102.4
     - 102.3
   * - clock_settle (ns)
     - at most 200
     - 11.7
     - 11.9
     - 28.6
     - 28.7
     - 5.2
     - 5.6
   * - tail_headroom (V)
     - at least 0.15
     - 0.276
     - 0.269
     - 0.163
     - 0.155
     - 0.396
     - 0.392
   * - supply_current (mA), tt only
     - at most 8
     - 3.13
     - 3.13
     -
     -
     -
     -
   * - duty_mismatch (%), 16 samples at tt
     - 47 to 53
     - 49.43 to 50.78
     - 49.59 to 50.93
     -
     -
     -
     -

After the trim the range sits 0.2% lower at the top (cover_high at slow) and
0.6% higher at the bottom (cover_low at fast_50c), because the parasitics are
fixed capacitance and narrow the tuning ratio. Pushing fell by about 10%. The
fifth device of the band-2 segment bought back band 7's amplitude and cost
10 mV of tail headroom at slow (0.165 V to 0.155 V on the extracted core). The
buffer is not drawn, so buffer_stability is the same in both columns (76.9 deg
at tt).

core_amplitude
--------------

The core_tank bench gives, in bands 0 and 7:

.. list-table::
   :header-rows: 1

   * - Corner
     - Schematic (V)
     - Extracted (V)
   * - tt
     - 0.773 and 0.704
     - 0.756 and 0.704
   * - slow
     - not run
     - 0.799 and 0.704
   * - fast_50c
     - not run
     - 0.699 and 0.680

The schematic figures at tt come from ``signoff sim signoff/oravo_core.toml
core_tank --corner tt`` before the core was drawn (CT1 and CT2 at 15.5 um, four
devices in the band-2 segment), and the extracted ones from the CI run above.
