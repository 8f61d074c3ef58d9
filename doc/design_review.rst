Design review
=============

The plan was reviewed by reading, before any circuit was drawn, against the
specification and its locked limits. Nothing was simulated in the review, so
each finding below names the bench or run that now covers it. A second set of
cases (R1 to R3) came from a later reading of the plan and was checked against
the first-cut schematic. Figures quoted here are from the schematic, at the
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
       150 ns; one slow-corner transient of the whole IP was timed.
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
