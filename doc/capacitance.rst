Tank capacitance
================

The oscillation frequency is set by the 2 nH coil and the differential
capacitance across tp and tn. That capacitance comes from the coil's own pi
model, the two cross-coupled pairs with the PMOS coupling capacitors, the
varactor array (21 sg13_hv_svaricap units, w=3.74u l=0.8u Nx=10), the 3-bit
cap_cmim bank (seven units, each two 14 um x 14 um plates with an sg13_lv
switch between them), and the buffer inputs with their wiring. This page gives
the budget as measured on the core schematic at the tt, slow and fast corners,
and checks it against the band limits of the specification.

All figures below are from the schematic netlist of the core. None is from an
extracted layout or from the model.

How it is measured
------------------

Two testbenches make every figure. Both run under ``signoff sim`` on a
configuration of kind models that lists the core cell, one corner at a time.

The **tank bench** (``benches/tank.sp``) holds the core at its bias point.
A bench current source feeds 2.2 mA into ptail, vbp sits at 0.3 V, and a 1 H
inductor across tp and tn holds the symmetric DC point while it is open at
2.4 GHz. A differential AC current goes into tp and out of tn, so
Y = 1/v(tp,tn) and C = Im(Y)/w at 2.4 GHz. The bench steps the band code from 0
to 7 at vtune 0.2, 0.6 and 1.0 V (``cdiff_b3_v0p6_pf`` and so on). Beside the
core it carries three replicas at exactly the core's DC bias: one varactor
unit, one bank unit switched on and one switched off. The pairs' capacitance is
band 0 less 21 varactor units and seven units off. It comes out the same at all
three vtune points to five digits, which shows that the varactor is removed
cleanly. The bank LSB is taken from the band codes (band 1 less band 0, band 2
less band 0 over two, and so on). The replica's on minus off is compared with
it in ``cbank_replica_err_pct``, so a replica that no longer matches the core's
bank unit shows up at once.

The **cv bench** (``benches/cv.sp``) drives one kit svaricap unit directly,
with the same size and pin use as the core's units. The gates are driven
differentially through 1 ohm a side around a common mode of 0.5 V, with the
well on vtune. The small-signal value comes from an AC point at 2.4 GHz. The
large-signal value comes from a transient with 0.35 V peak a side (0.7 V
differential) at 2.4 GHz. We take the fundamentals of the differential voltage
and current over four whole cycles after three cycles of settling, and
C_eff = Im(I1/V1)/w. With a 100 fF capacitor in place of the varactor, this
extraction returns 100.03 fF.

The coil row is Cfb + C1 C2/(C1 + C2) from ``spice/coil.spice``, and the buffer
and wiring row is an estimate. Neither is simulated.

Budget
------

Differential capacitance in pF at 2.4 GHz, small-signal. Each column comes from
the runs at its own corner.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - slow
     - fast
     - Source
   * - coil, Cfb + C1 C2/(C1 + C2)
     - 0.059
     - 0.059
     - 0.059
     - coil model, computed
   * - both pairs with coupling capacitors
     - 0.207
     - 0.206
     - 0.206
     - tank bench, ``cpairs_v0p6_pf``, schematic
   * - buffer inputs, wiring
     - 0.08
     - 0.08
     - 0.08
     - estimate
   * - bank switched off, seven units
     - 0.103
     - 0.104
     - 0.104
     - tank bench, ``cbank_off7_pf``, schematic
   * - varactor at its smallest (vtune 1.0 V)
     - 1.268
     - 1.302
     - 1.228
     - tank bench, ``carray_ss_v1p0_pf``, schematic
   * - total, band 0, highest frequency
     - 1.717 (2.72 GHz)
     - 1.751 (2.69 GHz)
     - 1.677 (2.75 GHz)
     - tank bench, ``cdiff_b0_v1p0_pf`` plus coil and estimate
   * - bank, 7 LSB of on minus off
     - 0.933
     - 1.035
     - 0.830
     - tank bench, ``cbank_7lsb_pf``, schematic
   * - varactor span over vtune
     - 0.500
     - 0.456
     - 0.524
     - tank bench, ``carray_ss_v0p2_pf`` less ``carray_ss_v1p0_pf``
   * - total, band 7, lowest frequency
     - 3.150 (2.01 GHz)
     - 3.242 (1.98 GHz)
     - 3.031 (2.04 GHz)
     - tank bench, ``cdiff_b7_v0p2_pf`` plus coil and estimate

Each frequency is 1/(2 pi sqrt(L C)) with L = 2 nH and the total above. The
rows of the core add up to the core's own band 0 and band 7 figures, because
the pairs' row is found by subtraction.

Note that the varactor row depends more on the tank's common mode than on the
process. The common mode at 2.2 mA is 0.56 V at tt, 0.64 V at slow and 0.46 V
at fast (``vcm_v``), and a higher common mode moves each unit towards
accumulation. That is why the varactor is largest at slow although the kit
gives it a thicker oxide there.

Frequency targets
-----------------

Band 0 at vtune 1.0 V must reach 2.6 GHz, and band 7 at vtune 0.2 V must reach
2.2 GHz, at every corner. From the table, band 0 reaches 2.72, 2.69 and
2.75 GHz, which is 3.4% above the target at slow. Band 7 reaches 2.01, 1.98
and 2.04 GHz, which leaves about 0.2 GHz to spare at the low end.

These are small-signal estimates. In oscillation the varactor's capacitance is
its large-signal value, which the cv bench gives at a common mode of 0.5 V. At
vtune 1.0 V the array's large-signal value is about 0.014 pF above its
small-signal one, so band 0 runs about 0.4% lower (near 2.68 GHz at slow). At
vtune 0.2 V it is about 0.012 pF below, so band 7 runs about 0.2% higher. The
transistor-level tune bench is the judge of coverage.

Each band covers the following range, small-signal, vtune 0.2 to 1.0 V
(GHz).

.. list-table::
   :header-rows: 1

   * - Band
     - tt
     - slow
     - fast
   * - 0
     - 2.39 to 2.72
     - 2.40 to 2.69
     - 2.40 to 2.75
   * - 1
     - 2.32 to 2.62
     - 2.32 to 2.58
     - 2.34 to 2.66
   * - 2
     - 2.26 to 2.53
     - 2.25 to 2.49
     - 2.28 to 2.57
   * - 3
     - 2.20 to 2.45
     - 2.19 to 2.40
     - 2.23 to 2.50
   * - 4
     - 2.15 to 2.37
     - 2.13 to 2.33
     - 2.18 to 2.43
   * - 5
     - 2.10 to 2.31
     - 2.07 to 2.25
     - 2.13 to 2.36
   * - 6
     - 2.05 to 2.24
     - 2.02 to 2.19
     - 2.09 to 2.30
   * - 7
     - 2.01 to 2.19
     - 1.98 to 2.13
     - 2.04 to 2.25

Varactor
--------

The array's large-signal C-V, cv bench, schematic, common mode 0.5 V,
0.7 V differential peak (pF, 21 units).

.. list-table::
   :header-rows: 1

   * - vtune (V)
     - tt
     - slow
     - fast
   * - 0.2
     - 1.735
     - 1.708
     - 1.755
   * - 0.4
     - 1.643
     - 1.620
     - 1.659
   * - 0.6
     - 1.517
     - 1.496
     - 1.533
   * - 0.8
     - 1.374
     - 1.355
     - 1.392
   * - 1.0
     - 1.244
     - 1.229
     - 1.262

One unit is 82.6 fF at vtune 0.2 V and 59.3 fF at 1.0 V at tt. The
large-signal ratio Cmax/Cmin over vtune is 1.39 at every corner (``cv_ratio_ls``
1.395, 1.389 and 1.391), against 1.42 small-signal. It is not the 1.17 to 1.20
that the plan assumed. The ratio barely moves across the operating window. At
tt it is 1.41 at a common mode of 0.45 V, 1.36 at 0.6 V, 1.40 at 0.65 V
differential peak and 1.38 at 0.85 V (``cv_ratio_ls_cm0p45`` and so on). The
large-signal span of the array is 0.491, 0.478 and 0.493 pF.

Bank
----

Per unit, tank bench, schematic, vtune 0.6 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - on (fF)
     - 148.0
     - 162.6
     - 133.4
   * - off (fF)
     - 14.8
     - 14.8
     - 14.8
   * - LSB, on minus off (fF)
     - 133.2
     - 147.8
     - 118.5
   * - Q on, 2.4 GHz
     - 40
     - 34
     - 40
   * - series R on (ohm)
     - 11.1
     - 11.9
     - 12.3
   * - Q off, 2.4 GHz
     - 5.7
     - 6.1
     - 5.3
   * - parallel R, seven units off (kohm)
     - 3.6
     - 3.9
     - 3.4
   * - parallel R, seven units on (kohm)
     - 2.6
     - 2.0
     - 2.9

The LSB is the same for every bit to five digits, so each band step adds
exactly one LSB. The off state has a low Q because the rppd bias resistors on
the switch nodes load the plates. Seven units off put about 3.6 kohm across the
tank in band 0, beside the coil's own parallel resistance (wL)^2/R of about
380 ohm at 2.7 GHz. Seven units on put 2.0 to 2.9 kohm across it in band 7,
beside about 210 ohm at 2.0 GHz.

Overlap
-------

The overlap ratio is the varactor array's large-signal span over one bank LSB.
Because every band step is one LSB, it is the same in each of the eight bands:
3.7 at tt, 3.2 at slow and 4.2 at fast. The plan asks for at least 1.1, so the
overlap is met with a wide margin. The margin also means that the array is
about three times larger than coverage needs, which raises Kvco and with it the
pushing from any common-mode movement.

Limits of these runs
--------------------

The kit's svaricap has a well-to-substrate diode (dsubw) whose junction
capacitance becomes NaN above about 0.25 V of reverse bias at 110 C. The fast
corner then gives NaN in AC when vtune is fed through a resistor, and a transient
stops with a timestep too small. The tank bench therefore drives vtune straight
from its source, and the cv bench ties the unit's substrate pin to its driven
well. Neither change touches the differential measurement.

The tank bench sets its operating point with a nodeset on tp, tn and ptail.
Without it, one band code at tt fell back to a transient operating point that
latched the pair. ``op_asym_mv`` prints the largest DC difference of tp and tn
over the bench's operating points and must stay near zero.

The bank replica in the tank bench must keep the sizes of the core's bank unit.
``cbank_replica_err_pct`` shows a mismatch as soon as it appears.
