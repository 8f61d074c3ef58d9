Tank capacitance
================

The oscillation frequency is set by the 2 nH coil and the differential
capacitance across tp and tn. That capacitance is made up of the following
parts:

* the coil's own pi model
* the NMOS and PMOS cross-coupled pairs (80u/0.13u each) with the 21 um
  coupling capacitors CC1 and CC2
* the fixed capacitors CT1 and CT2, two cap_cmim across tp and tn (15.5 um
  square on this page, 13 um since the core was drawn), turned opposite ways
  so that tp and tn each carry one bottom plate
* the varactor array of 10 sg13_hv_svaricap units (w=3.74u l=0.8u Nx=10)
* the 3-bit bank of seven units, each two 14 um x 14 um cap_cmim plates in
  series with a 60u/0.13u switch between them and 0.5u x 30u rppd feeds (about
  16 kohm) on the switch nodes
* the buffer inputs and the wiring

The fixed capacitors hold the high-Q part of the smallest capacitance. They
replaced 11 of the 21 varactor units of the first tank, because the array was
about three times larger than band overlap needs.

All figures on this page are from simulations of the core schematic, made
before the core was drawn, with CT1 and CT2 at 15.5 um. None is from an
extracted layout. The drawn core adds about 130 fF to ground on each tank node
and 60 fF between them (layout/README.rst), and CT1 and CT2 were cut to 13 um
to bring the range back (doc/failures.rst).

How it is measured
------------------

Two testbenches make every figure. ``make blocks`` runs each of them with
``signoff sim signoff/oravo.toml BENCH --corner CORNER``, one corner at a time.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - tt
     - tt
     - 1.20
     - 27
     - typical
   * - slow
     - ss
     - 1.14
     - -20
     - wcs
   * - fast_50c
     - ff
     - 1.26
     - 50
     - bcs

The fast corner of the specification is at 110 C and cannot be simulated. The
kit's svaricap well-to-substrate diode model gives a NaN capacitance above
about 55 C, so fast_50c stands in for it at the same process and supply.

The **tank bench** (``benches/tank.sp``) holds the core at a bench bias of
2.2 mA into ptail with vbp at 0.3 V. In the IP the bias cell sets 2.25 to 3.21
mA by band and corner, with vbp at 0.14 to 0.17 V (bias bench, schematic), so
the tank's common mode there is somewhat different. A 1 H inductor across tp
and tn holds the symmetric DC point and is open at 2.4 GHz. A differential AC
current goes into tp and out of tn, and C = Im(Y)/w with Y = 1/v(tp,tn). The
bench steps the band code from 0 to 7 at vtune 0.2, 0.6 and 1.0 V
(``cdiff_b3_v0p6_pf`` and so on). A nodeset on tp, tn and ptail keeps the
operating point symmetric, and ``op_asym_mv`` confirms it (below 1e-9 mV at
every corner).

Beside the core the tank bench carries replicas of one varactor unit and of
one bank unit on and off, each at the core's own DC bias. The bank LSB is taken
from the core's band codes, and ``cbank_replica_err_pct`` compares the
replica's on minus off with it. The fixed part (``cpairs_v0p6_pf``) is band 0
less 10 varactor units and seven bank units off. It therefore holds the pairs,
the coupling capacitors and CT1 and CT2 together. It comes out the same at all
three vtune points, which shows that the varactor is removed cleanly.

The **cv bench** (``benches/cv.sp``) drives one svaricap unit of the core's
size differentially through 1 ohm a side, around a common mode of 0.5 V, with
the well on vtune. Its substrate pin is tied to the well to keep the well diode
out of the transient, which does not touch the differential measurement. The
small-signal value is an AC point at 2.4 GHz. The large-signal value comes from
a transient with 0.35 V peak a side (0.7 V differential) at 2.4 GHz. We take
the fundamentals of the differential voltage and current over four cycles after
three cycles of settling, and C = Im(I1/V1)/w.

Budget
------

Differential capacitance in pF at 2.4 GHz, small-signal, schematic. Each column
is from the runs at its own corner.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - slow
     - fast_50c
     - Source
   * - coil, Cfb + C1 C2/(C1 + C2)
     - 0.059
     - 0.059
     - 0.059
     - ``spice/coil.spice``, computed
   * - pairs, coupling and fixed capacitors
     - 0.933
     - 1.005
     - 0.863
     - tank bench, ``cpairs_v0p6_pf``
   * - buffers and wiring
     - 0.03
     - 0.03
     - 0.03
     - estimate
   * - bank off, seven units
     - 0.103
     - 0.104
     - 0.103
     - tank bench, ``cbank_off7_pf``
   * - varactor at its smallest (vtune 1.0 V)
     - 0.604
     - 0.620
     - 0.592
     - tank bench, ``carray_ss_v1p0_pf``
   * - total, band 0
     - 1.730
     - 1.818
     - 1.648
     - tank bench, ``cdiff_b0_v1p0_pf``, plus coil and estimate
   * - bank, 7 LSB
     - 0.932
     - 1.034
     - 0.829
     - tank bench, ``cbank_7lsb_pf``
   * - varactor span, vtune 0.2 to 1.0 V
     - 0.238
     - 0.217
     - 0.260
     - tank bench, ``carray_ss_v0p2_pf`` less ``carray_ss_v1p0_pf``
   * - total, band 7
     - 2.900
     - 3.069
     - 2.737
     - tank bench, ``cdiff_b7_v0p2_pf``, plus coil and estimate

The rows add up to the totals because the fixed row is found by subtraction.

The buffer and wiring row is not simulated with the core. The two buffers
measured about 9 fF differential, and ``spice/wires.spice`` puts 12 fF of strap
and 4 fF of buffer wiring on each tank node, which is 8 fF differential. That
makes about 0.02 pF, which the table rounds up to 0.03 pF.

The varactor rows depend on the tank's common mode as well as on the process.
At 2.2 mA the common mode is 0.56 V at tt, 0.64 V at slow and 0.50 V at
fast_50c (tank bench, ``vcm_v``, schematic). A higher common mode moves each
unit towards accumulation, which is why the array at vtune 1.0 V is largest at
slow, although at a fixed common mode of 0.5 V the cv bench gives slow the
smallest units.

Frequency targets
-----------------

Band 0 at vtune 1.0 V must reach 2.6 GHz and band 7 at vtune 0.2 V must reach
2.2 GHz, at every corner. The frequencies below are small-signal
estimates, 1/(2 pi sqrt(L C)) with L = 2 nH and the totals of the budget (tank
bench plus coil and estimate, schematic).

.. list-table::
   :header-rows: 1

   * - Figure (GHz)
     - tt
     - slow
     - fast_50c
     - Target
   * - band 0, vtune 1.0 V
     - 2.71
     - 2.64
     - 2.77
     - at least 2.6
   * - band 7, vtune 0.2 V
     - 2.09
     - 2.03
     - 2.15
     - at most 2.2

The small-signal estimate meets both limits at every corner. The tight one is
band 0 at slow, 1.5% above its target. At fast_50c band 7 has 2.2% to spare.

In oscillation the varactor takes its large-signal value. At vtune 1.0 V the
cv bench gives the array about 0.007 pF more than small-signal, which lowers
band 0 by about 0.2% (2.63 GHz at slow). At vtune 0.2 V it gives about
0.006 pF less, so band 7 rises by about 0.1%. The transient tune bench is the
judge of coverage. In the sign-off run of the README's results table it
measured 2.082 to 2.707 GHz at tt, 2.025 to 2.656 GHz at slow and 2.139 to
2.760 GHz at fast_50c (schematic).

Varactor
--------

Large-signal C-V of one unit, cv bench, schematic, common mode 0.5 V, 0.7 V
differential peak (fF). The array is ten times these values.

.. list-table::
   :header-rows: 1

   * - vtune (V)
     - tt
     - slow
     - fast_50c
   * - 0.2
     - 82.6
     - 81.3
     - 84.6
   * - 0.4
     - 78.3
     - 77.1
     - 80.0
   * - 0.6
     - 72.2
     - 71.2
     - 73.6
   * - 0.8
     - 65.4
     - 64.5
     - 66.5
   * - 1.0
     - 59.3
     - 58.5
     - 60.0

The array of 10, cv bench, schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast_50c
   * - large-signal, vtune 0.2 V (pF)
     - 0.826
     - 0.813
     - 0.846
   * - large-signal, vtune 1.0 V (pF)
     - 0.593
     - 0.585
     - 0.600
   * - large-signal span (pF)
     - 0.234
     - 0.228
     - 0.246
   * - large-signal ratio, ``cv_ratio_ls``
     - 1.39
     - 1.39
     - 1.41
   * - small-signal ratio, ``cv_ratio_ss``
     - 1.42
     - 1.42
     - 1.44

The large-signal ratio barely moves across the operating window. At tt it is
1.41 at a common mode of 0.45 V, 1.36 at 0.6 V, 1.40 at 0.65 V differential
peak and 1.38 at 0.85 V (``cv_ratio_ls_cm0p45`` and so on).

Bank
----

One unit, tank bench, schematic, vtune 0.6 V. The LSB comes from the core's
band codes and the other rows from the replica.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast_50c
   * - on (fF)
     - 148.0
     - 162.6
     - 133.4
   * - off (fF)
     - 14.8
     - 14.8
     - 14.7
   * - LSB, from the band codes (fF)
     - 133.1
     - 147.7
     - 118.5
   * - Q on, 2.4 GHz
     - 40
     - 34
     - 46
   * - series R on (ohm)
     - 11.1
     - 11.9
     - 10.9
   * - Q off, 2.4 GHz
     - 8.6
     - 9.1
     - 7.7
   * - parallel R, seven units off (kohm)
     - 5.4
     - 5.9
     - 4.9
   * - parallel R, seven units on (kohm)
     - 2.6
     - 2.0
     - 3.2

The LSB is the same for every bit to five digits, so each band step adds
exactly one LSB. The replica's on minus off is within 0.001% of it
(``cbank_replica_err_pct``) at every corner.

The replica has the core's 0.5u x 30u feeds (about 16 kohm). The off-state Q
is set by those feeds, and the on-state rows by the switch.

Overlap
-------

The overlap ratio is the varactor array's large-signal span (cv bench) over one
bank LSB (tank bench), both at the same corner and from the schematic. Because
every band step is one LSB, it is the same in all eight bands. It is 1.76 at
tt, 1.54 at slow and 2.08 at fast_50c, against a target of at least 1.1. The
smallest margin is at slow, where the LSB is largest and the span smallest.
