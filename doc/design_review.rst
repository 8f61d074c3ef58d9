Design review
=============

The plan was reviewed by reading, before any circuit was drawn, against the
specification and its locked limits. Nothing was simulated in the review, so
each finding below names the bench or run that now covers it. A second set of
cases (R1 to R3) came from a later reading of the plan and was checked against
the first-cut schematic. A third set (L1 to L8) came from a reading of the
first cut's netlists and waveforms and of the plan's layout, hot corner and
simulation time sections, and is repaired in the drawn-core release. L9 is
answered in the datasheet, and L10 came from reading the tune and startup
benches' figures side by side on the extracted core. S1 to S4 came from a
reading of the plan's band search and first divider section, and P1 to P7
from a reading of its section on drawing the bias, buffers and divider. The
first divider, its reset and the band search are built. The drawn leaves
are not built yet, so the rows that wait for them say so and stay in
signoff/pending. Figures quoted here are from the schematic, at the
corner named, in the run named in the README's results table unless stated.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - DR1
     - A directly cross-coupled PMOS pair cannot meet headroom, loop gain and
       the tuning budget together at ss, -20 C and 1.14 V.
     - serious
     - The PMOS pair is cross-coupled through cap_cmim, with rppd gate
       resistors to vbp, and its n-well on ptail.
     - startup bench prints the tail's least source-drain voltage
       (tail_vsd_min_v, row tail_headroom) and the push bench prints it at
       both supplies; bias bench prints the tail's VSD and saturation margin;
       tank bench prints the pairs' capacitance.
   * - DR2
     - The capacitance table did not add up, and band 7 at the fast corner
       missed 2.2 GHz.
     - serious
     - The table was rebuilt from simulated capacitances (doc/capacitance.rst)
       before the bank was sized.
     - tank bench by band at tt, slow and fast; rows cover_low, cover_high.
   * - DR3
     - One tail current cannot keep every band between 0.6 V and the
       headroom ceiling.
     - serious
     - The band bits switch binary tail segments, 2.4 mA in band 0 to 3.2 mA
       in band 7.
     - rows amplitude and pushing in every band; push bench prints the tail's
       VSD.
   * - DR4
     - Enabling by switching the tail gate costs a large gate step and a slow
       recovery.
     - serious
     - A PMOS switch in series with the tail drain; the tail gate and CF never
       move with en.
     - rows startup_amplitude and startup_frequency in bands 0 and 7; bias
       bench prints the tail current's settling after en.
   * - DR5
     - The simulation budget counted half the runs.
     - serious
     - Each band of the push row is its own run; tune and push runs end at
       150 ns; one slow-corner transient of the whole IP was timed. The tune
       runs now end at 275 ns, where the amplitude has settled (L10).
     - the whole signoff run in CI, with its time in the README.
   * - DR6
     - Start-up was run only in band 3.
     - serious
     - The start-up rows run bands 0 and 7.
     - rows startup_amplitude and startup_frequency.
   * - DR7
     - The varactor span was overestimated.
     - minor
     - The review's estimate was itself low. The cv bench measured a
       large-signal ratio near 1.39, so the array was cut from 21 to 10 units
       and a fixed cap_cmim pair took the rest of the capacitance.
     - cv bench (large-signal C-V) and row cover_gaps at every corner.
   * - DR8
     - A minimum-length tail loses current to DIBL.
     - minor
     - The tail is 0.5 um long, in moderate to weak inversion. At 1 um its
       gate area made the mirror pole too slow, and the tail stayed in triode
       for about 100 ns after start-up (doc/failures.rst).
     - bias bench prints the tail current against the mirror ratio and its
       change between vdd_min and vdd_max.
   * - DR9
     - A balance capacitor on tp would remove the only differential seed at
       enable.
     - minor
     - No balance capacitor. The coil's unequal shunt capacitances start the
       oscillator.
     - start-up rows at the typical corner, no mismatch and no kick.
   * - DR10
     - duty_mismatch was read as running at all corners.
     - not a fault
     - No change. The clock bench still prints the duty cycle at every corner.
     - row duty_mismatch (16 samples at tt); row clock at every corner.
   * - R1
     - The headroom budget was static. At the tank's peaks ptail must sit
       above the high tank node, so the tail loses saturation at the slow
       corner.
     - serious
     - The case held. The first cut left the tail 0.07 V at tt. Both pairs
       were widened to 80 um, the mirror units shortened to 0.5 um so the
       tail settles faster after enable, vbp lowered to about 0.16 V at slow,
       and ptail decoupled. The tail now keeps at least 0.16 V at slow.
     - own row tail_headroom (startup.tail_vsd_min_v at least 0.15 V in
       bands 0 and 7, every corner).
   * - R2
     - Capacitance-only extraction leaves out the strap resistance in series
       with the coil, which lowers the tank's Q.
     - serious
     - Until the core is drawn, spice/wires.spice puts 0.3 ohm in series with
       each coil port. The layout is not built yet, so the rule that its
       extracted netlist carries the straps' resistance is listed in
       signoff/pending.
     - every whole-IP row runs with the strap resistance.
   * - R3
     - The clock was judged only in band 3, well below the fastest clock.
     - serious
     - The clock bench runs band 3 at vtune_mid, band 0 at vtune_max and
       band 7 at vtune_min, and prints the worst swing, settle time and duty
       cycle. Its mismatch samples run all three points.
     - rows clock, clock_typical, clock_settle and duty_mismatch.
   * - L1
     - Pushing was measured while the frequency still drifted: at tt in band
       0 it rose by 1.3 and 1.6 MHz between 100 and 150 ns, against a
       difference of 1.9 MHz between the supplies.
     - serious
     - The push bench fits f_final + a exp(-(t - t0)/tau) to every cycle from
       40 ns after enable, compares the two fitted final values, and prints
       the drift, tau and the distance of the last 40 cycles from the final
       value beside each. At tt in band 0 the fit gives 14.84 MHz/V with
       drifts of 5.6 and 7.4 MHz over the window (tau 44 and 41 ns), where
       the last-window method gave 15.54 MHz/V (schematic, the signoff run
       of ebb9f37 in the README's results). At slow in bands 5 to 7 the
       frequency overshoots by about 0.2 MHz and creeps back, which one
       exponential cannot fit inside the window. There the bench takes the
       mean of the last 40 cycles and prints fitted_low or fitted_high as 0
       with the drift over the window. Those bands push by 3 to 6 MHz/V.
     - row pushing (push.fitted_*, push.drift_*_mhz and push.tau_*_ns
       printed per supply); tests/test_measure.py drives the fit with a
       signal of known answer and a slow drift, a flat signal, and a linear
       ramp that no exponential fits, whose last-window difference is exact.
   * - L2
     - The fast corner at 110 C was never simulated, because of the kit's
       svaricap well diode.
     - serious
     - The fast rows stay in signoff/pending with the kit's reason and
       fast_50c stands in. ``make hot110`` runs every bench once at the fast
       corner on a copy whose varactor substrate pins are tied to their
       wells, and doc/crossings.rst records the figures as a 110 C estimate.
       On the drawn core the estimate first gave 0.595 V in band 7 at
       vtune_min, 5 mV short. The band-2 tail segment went from four to five
       devices, which lifts bands 4 to 7 only, and the estimate gave
       0.611 V, which was 0.597 V once read settled (L10). The bias block
       now raises the tail current and vbp when hot, and the estimate gives
       0.659 V, with 0.647 V at ff, 1.14 V and 110 C (doc/failures.rst).
     - make hot110 and make crossings, doc/crossings.rst
   * - L3
     - Strap resistance and capacitance inside the core could use up the
       amplitude margin in band 7.
     - serious
     - The straps run on TopMetal1 and TopMetal2 at 0.040 ohm (tp) and
       0.042 ohm (tn) from the port to the far end, with the taps down to
       each pair's drain bus (0.117 to 0.127 ohm) printed apart. Extraction
       adds 131 fF to ground on tp, over the 100 fF budget (signoff/pending),
       and 60 fF between tp and tn. CT1 and CT2 were cut from 15.5 to 13 um
       to re-centre the range. On the extracted core, with the band-2 tail
       segment widened for 110 C (L2), the tune bench gave 0.683 V at tt,
       0.681 V at slow and 0.661 V at fast_50c in band 7 at vtune_min, the
       least of every band and tuning end, against 0.684, 0.678 and 0.666 V
       on the schematic before the core was drawn, all read at 150 ns before
       the amplitude settled (L10). With the bias block of commit 5446410
       the settled figures are 0.685, 0.662 and 0.674 V (README's results).
     - layout/extract.py prints each strap's resistance and the capacitance
       added per tank node; rows amplitude and core_amplitude on the
       extracted core.
   * - L4
     - A capacitance-only extraction cannot see the DC drop on ptail and vss,
       where tail_headroom has 13 mV of margin at slow.
     - serious
     - The extracted netlist carries the ptail and vss paths from the pins
       to the 44 source columns, 0.191 and 0.192 ohm, with at least 220 cuts
       at every via level. tail_headroom on the extracted core was 0.165 V at
       slow before the band-2 tail segment was widened (L2) and 0.155 V
       after it. The wider enable switch and a vbp that falls when cold
       (doc/failures.rst) give 0.172 V at slow and 0.273 V at tt (README's
       results). The schematic gave 0.163 V at slow before the core was
       drawn.
     - row tail_headroom on the extracted core; layout/extract.py prints the
       path resistance and the cuts per via level.
   * - L5
     - A ring of ties alone leaves the bank switches on the axis more than
       20 um from a tie (LU.b).
     - serious
     - A ptap strip runs along the axis on each side of the bank switches and
       band drivers, as well as the ring. layout/rules.py finds every N+ area
       of the core within 20 um of a tie (22 areas, 41 ties), and the kit's
       DRC deck passes.
     - drc on the core; ``make rules`` (layout/rules.py, LU.b and wide-metal
       spacing) on the core, with its own cases in tests/test_rules.py.
   * - L6
     - CI time is the CPU total over 8 cores, so the budget is 220 CPU
       minutes, with the faults and the extraction's slowdown counted.
     - serious
     - The mismatch samples run only band 0 at vtune_max, the one clock
       point that bounds the duty cycle (the deck runs it alone when the
       probe device shows a mismatch draw). Both planted circuit faults aim
       at tail_headroom_slow, which the short startup bench prints at the
       slow corner. The clean-clone CI run of commit 0fd19fb took 18.7
       minutes on 8 cores and 127 CPU minutes, faults and extraction
       included. With the model and pnoise benches and the second circuit
       fault, the clean-clone CI run of commit 2d2f088 took 25 minutes and
       about 161 CPU minutes of simulation, with other runs on the machine
       for part of it. Before that budget was relied on, the two slow-corner
       startup runs (bands 0 and 7) were timed on the extracted core, 153 CPU
       seconds against 149 s on the schematic, run one after the other.
     - CI time and bench times in the README.
   * - L7
     - A core bench without its next stages could pass core_amplitude while
       the whole IP fails.
     - minor
     - The core_tank bench loads the core with the coil model, the straps
       outside the core and both buffers, and feeds its tail from the bias
       block at ibias.
     - row core_amplitude (signoff/oravo_core.toml), bands 0 and 7.
   * - L8
     - ``make`` ran the clock bench with its 16 mismatch samples, over 6
       minutes, to print one frequency and current.
     - minor
     - ``make`` runs the clock bench at tt with ``--samples 0``. It took
       2 min 45 s on one core (the bench's three points in series).
     - README's first command.
   * - L9
     - Both outputs rise together for about 5 ns after enable at tt, before
       the first edges, and a divider downstream can count that as an edge.
     - minor
     - No change in the circuit. The clock bench prints how long both
       outputs stay high together after en (both_high_ns: 7.1 ns at tt,
       17.9 ns at slow, 4.0 ns at fast_50c) and when the clock becomes valid
       (settle_ns: 11.9, 28.7 and 5.6 ns), in the clean-clone CI run of
       commit 2d2f088. The datasheet gives both, explains the cause and
       asks for the divider to be held in reset for 50 ns after en.
     - clock bench figures both_high_ns and settle_ns (row clock_settle);
       doc/datasheet.rst, Enable, start-up and supply current.
   * - L10
     - The amplitude row read the tune bench 150 ns after the start, before
       the amplitude had settled. Band 7 at vtune_min read 0.683 V at tt
       against 0.665 V settled (extracted core), and at 110 C the settled 0.597 V missed the
       0.6 V row that the tables showed as met.
     - serious
     - measure.py refuses an amplitude whose mean peak over the last 40
       cycles moved by more than 1 mV from the 40 cycles before, and prints
       the drift beside every amplitude. The tune, startup and core_tank
       decks, band 3 of the clock bench and the model bench's transistor
       runs stop at 275 ns, and the push bench prints no amplitude. The hot
       amplitude was then raised in the bias block (doc/failures.rst).
     - row amplitude (tune.amp_vpk beside amp_drift_mv) at tt, slow and
       fast_50c, and core_amplitude, in the README's CI run; the 110 C
       runs of ``make crossings`` (doc/crossings.rst); the settling cases in
       tests/test_measure.py.
   * - S1
     - With one window synchroniser for both counters the window opens and
       closes on div4 rising edges, so the count is always even. At
       2.3875 GHz the ideal 191 reads 190 or 192, 25 MHz a step, and band 3
       at slow can then take targets 11 MHz beyond its reach.
     - serious
     - A synchroniser for each counted edge, each timed as its own 1.43 ns
       clock, and the two counts added in the ref domain after both stop.
     - rtl/phase_counter.sv: one counter on each div4 phase, each with its
       own sync2 on the window. The logic bench (row logic_failures) checks
       every target from 164 to 220 against the set of codes that each
       count's floor or ceiling can give, so an even-only count that ends
       elsewhere fails it, with three phases of div4 and div4n skewed to 45,
       50 and 55 %. search_reach (search bench, whole IP) at tt, slow and
       fast_50c; setup slack at the slow library with each phase as its own
       1.43 ns clock (flow bench, row flow_setup_slack).
   * - S2
     - A search that ends on band 0 needs four counts, about 1.24 us with a
       read-out of two ref cycles, against 1.2 us. The transistor bench's
       target of 192 ends after three counts and would pass.
     - medium
     - The count is read one ref cycle after the window closes, so a step is
       11 ref cycles and the worst case 1,100 ns.
     - search_cycles_max in the logic bench over every target, 55 ref
       cycles for target 208 (four counts) and 44 with three; the logic
       fault (early_count_read.patch) reads the count on the edge that closes
       the window and is caught by logic_failures. search_time (search
       bench, target 192) at tt, slow and fast_50c.
   * - S3
     - miss let unreachable targets through, for example 213 at slow, which
       ends on band 0 within 8 counts though band 0 reaches only 2.651 GHz.
     - medium
     - miss also rises for a target outside 176 to 208.
     - The logic bench expects miss exactly outside 176 to 208 for targets
       from 164 to 220 at tt, slow and fast_50c (row logic_failures), and
       the searchmodel bench finds every target from 176 to 208 inside its
       chosen band on the model (row search_misses).
   * - S4
     - For up to 17.9 ns after en at slow both buffer outputs are high
       together, which opens both latches of a master-slave divider, and the
       clock is valid only 28.7 ns after en. A divider bench driven from a
       source never sees it.
     - medium
     - One delayed reset (xschem/divreset.sch) holds both dividers with
       their outputs low until 40 to 120 ns after en rises.
     - clock bench figure div_early_edges (row div_early_edges) at every
       corner, counted after both rises of en; the divider bench's
       reset_release_ns (row reset_release) at every corner, and once at
       the crossings by ``make crossings``.
   * - P1
     - Once the bias is drawn, both planted circuit faults patch only
       xschem/bias.sch, and the extraction that the benches simulate no
       longer carries them, so neither is caught.
     - serious
     - Each circuit fault makes the same slip in the bias schematic and its
       layout script, and its build redraws the bias.
     - Comes with the drawn leaves, which are not built yet
       (signoff/pending): signoff's faults check on the drawn release.
   * - P2
     - A clean clone took 29 minutes for about 150 CPU minutes, because the
       build, the tune bench's single run of 16 transients (16 minutes) and
       the configurations ran one after another.
     - medium
     - The tune bench runs in eight pairs of two transients, as the locked
       rows now ask, so no run holds more than two of them. The dividers
       added 79 transistors to every whole-IP run and doubled it, so the
       benches that read only the tank run the oscillator and buffers alone
       (oravo_osc in spice/oravo.spice) with the first divider's input load,
       and only the clock bench runs the whole IP with both dividers.
     - the tune bench in pairs (rows cover_low, cover_high, cover_gaps,
       amplitude); tests/test_top.py keeps oravo_osc equal to the
       oscillator part of oravo; the CI time and the longest run in the
       README.
   * - P3
     - The tail path budget of 0.3 ohm cannot hold with pins on Metal2 or
       Metal5 and 40 cuts a level, about 9 ohm a cut from Via1 to Via4.
     - medium
     - At most 1 ohm, with at least 80 cuts at each via level that the
       whole tail current crosses.
     - Comes with the drawn bias (signoff/pending): the layout step's path
       resistance and cuts, and tail_headroom on the drawn whole IP.
   * - P4
     - An RC alone discharges as slowly as it charges, so with en low for
       20 ns the reset never asserts and the oscillator restarts cold under
       dividers that are still running.
     - medium
     - An NMOS on the inverse of en discharges the reset's capacitor, so the
       reset asserts within about a nanosecond of en falling.
     - clock bench: en low for 20 ns and high again in bands 0 and 7,
       div_early_edges after both rises (row div_early_edges) and
       div_restart; divider bench reset_assert_ns (row reset_assert).
   * - P5
     - Rounding the reference to 4 whole mirror units lowers RPT to about
       10.5 kohm and takes band 7 from 0.640 to about 0.58 V at slow with
       passives bcs.
     - medium
     - 5 units with RPT about 17 kohm, and the crossings run on the changed
       bias schematic before it is drawn.
     - Comes with the drawn bias (signoff/pending): ``make crossings`` on
       the changed bias; amplitude rows.
   * - P6
     - A delayed reset of 40 ns at the fast end needs about 600 um2 of rppd
       and cap_cmim, the whole of a divider, and two dividers would have two
       resets. The buffer's 4 fF a side in the wire file is wire, not
       buffer.
     - minor
     - The reset is a leaf of its own, shared by both dividers
       (xschem/divreset.sch: a 16.6 um square cap_cmim, 276 um2, and an
       rppd 0.5 um wide with l = 17.2 um and b = 27 bends, about 258 kohm;
       the drawn leaf will give its area), and the
       4 fF wire estimate stays beside the buffer's extraction.
     - The reset leaf in the divider bench (row reset_release); its own
       configuration and the buffer's extracted capacitance come with the
       drawn leaves (signoff/pending).
   * - P7
     - The 110 C model and phase-noise figures of the results came from
       model runs of 150 ns and were not run again after the runs became
       300 ns long.
     - minor
     - The 110 C copy's model and phase-noise benches run again on the
       landing commit of the drawn leaves.
     - Comes with the drawn leaves' 110 C runs (signoff/pending); until
       then the README says which run its 110 C figures came from.
   * - U1
     - At slow, en rising just after a 1 ns supply ramp: amplitude settled
       212 ns after en, 21 early divider edges.
     - medium
     - CF stays on vdd for pushing. en rises 80 ns after vdd and ibias.
     - Datasheet's power-up run.
