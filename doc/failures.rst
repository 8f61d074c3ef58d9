Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. Runs
are ``signoff sim signoff/oravo.toml BENCH --corner CORNER`` on the schematic
unless stated.

Tail out of saturation at the tank's peaks
------------------------------------------

The first cut (PMOS pair 40 um, NMOS pair 60 um, vbp 0.3 V) left the tail
only 0.065 to 0.083 V of source-drain voltage at tt (startup bench, bands 0
and 7). The PMOS that drives the high tank node must have ptail above that
node, so ptail rides at the tank's common mode plus half the differential
amplitude plus the PMOS drop, and vbp lifts the whole stack. We lowered vbp to
0.2 V and widened both pairs to 80 um, which lowers the PMOS drop and the
common mode. The tail then kept 0.22 to 0.24 V at tt, but only 0.10 to 0.12 V
at the slow corner, against the 0.15 V row.

Most of that slow-corner shortfall was start-up settling, not the steady
state. When the oscillation builds, tdrain falls by about 0.15 V and the
tail's Cgd pulls pgate down. With 1 um units the mirror pole (1/gm of MREF
against CF and about 80 pF of tail gate) took about 100 ns to recover, so the
tail carried extra current and sat in triode well after the amplitude had
settled. The step on ptail at enable also lifted vbp to about 0.4 V, and the
unit mirror into RV needed a similar time to bring it back. In band 7 the
least VSD rose from 0.10 V at 100 ns to 0.16 V at 450 ns.

We cut the mirror units to 20u/0.5u, which keeps the ratios and reduces the
gate area to a quarter. MV now drives four units into a 2 um wide RV, so vbp
has a quarter of the source impedance. RV was shortened to 19 um, which puts
vbp near 0.16 V at the slow corner, and a 30 um cap_cmim (CP) decouples ptail
to vss. The tail now keeps 0.163 to 0.167 V at the slow corner and 0.28 V at
tt, with band 7 at 0.69 V peak at both corners (startup bench).

PMOS pair in triode with vbp too low
------------------------------------

With vbp at 0.1 V the tail kept 0.24 V, but the amplitude in band 7 fell from
0.63 to 0.49 V at tt (startup bench). Near the zero crossings both PMOS were in
triode and shunted the tank. vbp of 0.2 V was kept as the compromise.

Lossy bank switches
-------------------

With 20 um switches the bank unit's on-state Q was about 13 and band 7 reached
only 0.58 V at tt (startup bench). Seven units on put roughly 0.6 kohm across
a tank of about 190 ohm. The switches were widened to 60 um (on-state Q near
40, tank bench), which raised band 7 to 0.68 V before the pairs were widened.

Varactor array three times too large
------------------------------------

The first tank had 21 varactor units. The cv bench measured a large-signal
ratio of 1.39, so the span covered 3.2 to 4.2 bank LSBs where 1.1 is enough,
and Kvco (hence pushing) was higher than needed. The array was cut to 10 units
and a pair of fixed cap_cmim capacitors (15.5 um, opposite orientations) took
the removed capacitance.

Bank feed resistors loading the tank
------------------------------------

The 10 kohm rppd feeds of the bank's switch nodes gave the off unit a Q of
5 to 6 and put 3.6 kohm across the tank in band 0 (tank bench). They were
lengthened to about 16 kohm, which still settles in about 5 ns.

Tail gate filter corner
-----------------------

With 1 um mirror units the tail gate low-pass sat near 2.9 MHz, because the
tail had about 61 pF of gate and 1/gm of the reference (about 600 ohm) set most
of the pole. The 0.5 um units cut the gate to a quarter and moved the corner
to 7 MHz. RF was then lengthened to about 470 ohm, which puts it at 5.0 MHz at
tt and 4.9 MHz at slow (an .ac of the bias cell alone, from ibias to the tail
gate).

Duty cycle offset in the output buffer
--------------------------------------

With the output stage at 4.4u PMOS against 2u NMOS, the clock bench gave a
duty cycle of 51.1% in band 3, 50.9% in band 0 and 51.2% in band 7 at tt, on
both outputs alike, so the coil's unequal shunt capacitances were not the
cause. The same buffer driven by a pure sine gave 49.9%. The tank node is not
a sine: the NMOS pair flattens its low side, and in band 3 at tt it sits
above its own mean for 54% of a cycle. The AC-coupled first stage biases
itself at that mean, so its output is low for more than half a cycle. Driving
the buffer alone with the recorded tank waveform gave 51.1% at 4.4u, 50.6% at
4u and 50.0% at 3.6u. At 3.6u the slow corner fell to 48.1%, so we took 4u,
which lowers the second stage's trip point by about as much as the first
stage is off. The clock bench now gives 50.1 to 50.7% at tt, 49.2 to 49.5% at
slow and 50.6 to 51.0% at fast_50c over its three points (``signoff sim
signoff/oravo.toml clock --corner CORNER --samples 0``, schematic).

Drawn core over its capacitance budget (open)
---------------------------------------------

The first drawn core added 131 fF to ground on tp and 127 fF on tn, against a
budget of 100 fF, and 60 fF between the two. On the extracted core the
range fell by about 6%. A scratch copy of the tune deck that runs only the
range ends (band 0 at vtune_max, band 7 at vtune_min) gave 2.493 GHz at slow and 2.079 GHz at fast_50c, against 2.656 and
2.139 GHz on the schematic, so cover_high missed. In band 7 at tt the
core_tank bench read 0.642 V against 0.704 V on the schematic, mostly
because the coil's Q is lower at the lower frequency.

Three changes to the layout were tried against the capacitance: an inner
strap finger 2.6 um narrower (129.8 fF, with the strap at 0.045 ohm), the
NMOS drain buses on Metal3 alone (130.8 fF) and rail straps cut to the width
of their rails (132.0 fF). Removing the axis tie strips, only to measure
them, gave 129.8 fF. The capacitance sits in the pairs, the varactor row and
the straps that the 0.05 ohm budget keeps wide, so we used the fixed
capacitors as the trim instead. With CT1 and CT2 at 13 um (15.5 um before)
the same runs gave 2.651 GHz at slow and 2.153 GHz at fast_50c, which keeps
about 2% of margin at each end. Wider bank and varactor feeds recovered
0.003 V of the band 7 amplitude. The capacitance budget stays in
signoff/pending.

Band 7 amplitude at 110 C
-------------------------

The 110 C estimate on the drawn core (``make hot110``) gave 0.595 V in band 7
at vtune_min, 5 mV under the amplitude row, and 0.581 V at ff, 1.14 V and
110 C. The tail current does not change with temperature, but the bank
switches' on-resistance grows, and bands 4 to 7 have the most switches on.
More tail current in every band would cost headroom at the slow corner, where
the tail kept 0.165 V against the 0.15 V row. The band-2 segment therefore
went from four to five 160 um devices, which adds about 3.6% of tail current
in bands 4 to 7 only. On a scratch copy of the 110 C netlist, band 7 at
vtune_min then reached 0.611 V at 1.26 V and 0.597 V at 1.14 V, and the
startup bench at slow kept 0.155 V of tail headroom in band 7. A four and a
half unit segment (180 um devices) gave 0.603 V, 0.589 V and 0.160 V.

Amplitude read before it settled
--------------------------------

The amplitude row read the tune bench's mean peak over the last 40 cycles of
a 150 ns run. The tail's bias is then still recovering from its step at
enable, with a time constant of about 45 ns at tt and slow and 38 ns at
fast_50c, and the amplitude falls while it recovers. On the extracted core of
commit 28fdb59, band 7 at vtune_min read 0.683 V at tt, 0.681 V at slow and
0.661 V at fast_50c after 150 ns, against 0.665, 0.660 and 0.647 V from
500 ns runs of the same point. Even the 250 ns startup bench read about 2 mV
high. No bench compared its last cycles with the ones before, so the error
showed only when the tune and startup figures were set side by side, and the
110 C estimate of 0.611 V was really 0.597 V.

measure.py now refuses an amplitude whose mean per-cycle peak over the last
40 cycles differs by more than 1 mV from that of the 40 cycles before, and
prints the difference beside every amplitude (amp_drift_mv, and
amp_bB_END_drift_mv for each tune point). While the bias recovers, a figure
lies about twice its drift from the final value, so an accepted figure is
within about 2.5 mV of it. The tune, startup and core_tank decks, the band 3
point of the clock bench and the model bench's transistor runs now stop at
275 ns, where band 7 at slow drifts by 0.6 to 0.7 mV. At 250 ns it drifted
by 1.2 mV and failed. The push bench still stops at 150 ns because it needs
only the frequency, and it no longer prints an amplitude.

Other steady-state figures read without a settling check
--------------------------------------------------------

Once the amplitude was checked, the frequency, duty cycle and supply current
were still read from the last cycles or the last 40 ns of a run without a
check that they had stopped moving. In the CI run of commit 5446410 the
transistor runs were settled (their mean frequency moved by at most 56 ppm
between the last two 40-cycle windows, the duty cycle by at most 0.02
points), but the model's band 3 run was not. About 120 ns after its kick its
frequency steps down by about 4 MHz and settles only from 200 ns, so the
150 ns run read it mid-step (-332 ppm at tt, and -845 ppm for the run with
the small-signal band capacitance at fast_50c). measure.py now refuses a
frequency that moved by more than 200 ppm, a duty cycle that moved by more
than 0.2 points and a supply current that moved by more than 0.5 % between
the last two windows, and prints each drift beside its figure. The model runs
now stop at 300 ns, where their drift is under 0.3 ppm, and the clock bench
takes its currents from the waveform in the post rather than from a
measure in the deck. The model's frequency error at tt went from 0.176 to
0.188 % with the longer run.

Band 7 amplitude at 110 C, second round
---------------------------------------

Read settled, band 7 at vtune_min gave 0.597 V at ff, 1.26 V and 110 C and
0.584 V at ff, 1.14 V and 110 C with passives bcs (110 C copy), while the
tail kept 0.155 V at slow. The amplitudes and headroom in this section come
from the startup bench in scratch copies of commit 28fdb59 with the bias
netlist edited, the amplitude at vtune 0.2 V and the headroom at 0.6 V, in
bands 0 and 7. The voltages, drops and filter poles of the bias cell come
from DC and .ac runs of the bias cell alone with ptail held at 0.9 V, at the
same corners. With the bench's ibias moved by -5% at slow and +10% at 110 C, each
percent of tail current cost 3.5 mV of headroom at slow and gave 0.8% of
amplitude at 110 C. The tail current was a fixed 24 to 32 times ibias at
every corner, so more amplitude when hot meant less headroom when cold. The
loss bench later showed why the amplitude falls when hot: the small-signal
loss of the tank in band 7 is within 1% of slow at 110 C, and the loss comes
from the pairs spending more of each cycle in triode (doc/crossings.rst).

First attempt, a tail current that rises when hot. An rppd of about
14 kohm (RPT) across the reference's VSG takes part of ibias. VSG falls by
about 0.6 mV/K, and by 0.17 V from ss at -20 C to ff at 110 C, so the
reference keeps more current when hot and in fast process. MREF went from 28
to 19 fingers to restore the ratio, and the enable switch from 720 to
2160 um, which took its drop at slow from 17.6 to 6 mV. Band 7 reached
0.644 V in the 110 C estimate and 0.631 V at ff, 1.14 V and 110 C, and the
tail kept 0.166 V at slow. The margins stayed small because of the
resistor's 10% spread. At slow with passives bcs, RPT takes 10% more
current, so the tail current fell 10% and band 7 fell from 0.717 to 0.643 V.
A stronger coefficient would have moved the amplitude floor from the hot
corners to that one. The reference's 1/gm also rose with its lower current,
which moved the tail filter's pole from 5.0 to 4.2 MHz and the amplitude's
settling in band 7 at slow from 74 to 86 ns.

Second attempt. The enable switch went to 4320 um (3 mV at slow) and RF from
3.4 to 1.8 um, which put the pole back at 4.8 to 5.0 MHz. The tail kept
0.171 V at slow, but the hot amplitude did not move (0.642 V). Moving RV by
10% either way showed the other handle: each 10% of vbp gives 2.4% of
amplitude at 110 C and costs 10 mV of headroom at slow.

Third attempt, kept. RV was split into 10 um of rppd and 80 um of rsil,
whose +3100 ppm/K makes vbp about 7% lower at -20 C and 5% higher at 110 C
than RV alone. With MREF at 95 um the tail kept 0.178 V at slow, but band 7
reached only 0.637 V at ff, 1.14 V and 110 C. At 93.1 um (19 fingers of
4.9 um) band 7 gave 0.661 V at ff, 1.26 V, 0.648 V at ff, 1.14 V and 0.686 V
at ff, 1.26 V with passives wcs, all at 110 C, and 0.664 V at slow, while
the tail kept 0.171 V at slow and 0.210 V at slow with passives bcs, where
band 7 gave 0.641 V. The settled figures of the kept design, from recorded
runs, are in doc/crossings.rst and the README.

Push settling fit at the slow corner
------------------------------------

The first settling fit in the push bench failed every slow-corner run in
bands 5 to 7 with a time constant of hundreds of microseconds (schematic,
the signoff run of ebb9f37). There the frequency rises by about 0.2 MHz in
the first 40 ns after the window opens and then creeps back by about as much,
so no single exponential fits it. The bench now takes the mean of the last
40 cycles in that case and prints fitted_low or fitted_high as 0 beside the
drift over the window. Those bands push by 3 to 6 MHz/V, far from the 30 MHz/V
stretch goal.

Kit varactor model at high temperature (open)
---------------------------------------------

Every fast-corner run of a whole-IP bench stops at the first time point with
"timestep too small" on the varactor's well diode. The kit's sg13_hv_svaricap
well-to-substrate diode (dsubw, vj = 0.1 V) gives a NaN capacitance from about
55 C up with the well at 0.6 V (an .ac of one unit at ff, 27 to 110 C). The
fast corner is at 110 C, so no circuit change of ours can reach it while the
varactor is the kit's svaricap. The fast-corner rows are listed in
signoff/pending with this reason.

Tank loss for the phase-noise estimate
--------------------------------------

The first pnoise bench took the tank's loss conductance from an .ac with the
tail off (en low), so that the pairs' negative conductance would not cancel
it. Without the tail the tank's common mode falls to about 0.10 V, which
moves the varactors and the pairs' capacitance. In band 3 at tt the tank then
resonated at 2.460 GHz instead of 2.343 GHz, and it lost the pairs' output
conductance, which is real loss at bias (4.5 mS and QL 7.5, against 6.07 mS
and 5.43 with the tail on). The bench now runs a copy of the netlist in which
each pair's gates are held at their own DC level through 1 H and 1 uF, so the
bias point stays (the bench checks the supply current) and the pairs give no
gain at RF.

Delayed reset centred in its window
-----------------------------------

The first divreset, with a 16 um square MIM capacitor, released 51.2 ns after
en at fast_50c and 80.9 ns at slow (divider bench), inside 40 to 120 ns but
with less margin at the fast end than at the slow one. The capacitor went to
16.6 um square, which gives 54.7 ns at fast_50c and 86.4 ns at slow.

Divider too slow, too heavy or with its outputs running in reset
----------------------------------------------------------------

Four cuts of div2 failed before the one kept (divider bench and a shorter
copy of it, one corner at a time, 3.2 GHz input at slow):

- A transmission-gate latch pair with local clock buffers and a release flop
  (about 65 transistors) divided correctly, but the clock bench at tt took
  11.7 minutes instead of about 3, because the PSP transistors of both
  instances outnumbered the rest of the IP, and div_early_edges was 21: its
  outputs followed the latches during reset.
- Clocked-inverter latches with the pins on the clock devices and the reset in
  the master's stack (36 transistors) put 6.2 fF on clkn at tt, and with the
  slave's PMOS cut to fit under 6 fF it divided by five to six at slow.
- The same latches behind a clock inverter on each pin still failed at slow:
  the master's output node drove the slave stage and the output NORs, so it
  took 310 ps to fall, and a second inverter in the loop added 170 ps more.
- With the loop reduced to clocked inverter, inverter, clocked inverter, and
  the output NORs taken off it, the division held at slow with 0.9 um and
  1.8 um clock inverters, but both outputs stayed high for 53 to 55 % at
  2.4 GHz because the slave's clocked node rose more slowly than it fell.

The cut that went into CI (34 transistors, commit 4df23da) gives the slave's
PMOS stack three times the NMOS width and 2.2 um PMOS in the output NORs. The
divider bench gave 0 errors at 3.2 GHz and a duty cycle within 49.4 to 52.2 %
at tt, slow, fast_50c and fast (110 C), but in the clock bench's 16 mismatch
samples at tt div2n stayed high for 50.8 to 53.2 % of its period (row
div2_duty_mismatch, 53 % at most), while div2p gave 49.1 to 51.6 %. In the
whole IP outp and outn do not cross at quite the same instant, because the
coil's shunt capacitances differ, and each transition of the slave is timed
by a different pin: its clocked node rises on clkp and falls on clkn. The
output NORs' PMOS went to 2 um, which moves both outputs down by about one
point: 48.0 to 52.1 % over the same samples, and 47.9 to 52.7 % at 2.4 GHz in
the divider bench over every corner. The div4 outputs keep the widest spread
(52.7 and 47.9 % at slow), because div2p comes one inverter after div2n.
A slave with two clocked stages, one from each master node, would time both
outputs alike. Its first cut (38 transistors) loaded the master's clocked
node with the second stage and failed at 3.2 GHz at slow (shorter copy of
the divider bench), so it was not taken further in this release.

Clock bench sample flag written to a file
-----------------------------------------

The clock bench's control block tested its sample number with ``>``, which
ngspice reads as output redirection: it wrote a file named ``1e-12`` into the
run folder and kept the bare difference as the flag. That is zero only in the
nominal run, so the runs took the right branch (a two-line ngspice deck shows
both), but by chance. The test is now ``gt``.

Model curves that move with the time step (open)
------------------------------------------------

``make plots`` on the CI run tree of dfa6224 drew every plot but the tuning
curves: the curves bench stopped at tt on band 2 at vtune 0.6 V and at slow
on band 3 at vtune 0.95 V, because the model's frequency moved by 398 and
480 ppm over the last 40 cycles of the 300 ns run, more than the 200 ppm
that the settling check allows. In the tt run the frequency holds at
2.4392 GHz to 2.4391 GHz until about 220 ns and then steps down to
2.4340 GHz. The same deck with a 1 ps step settles at 2.43708 GHz by 65 ns
and holds there to 400 ns, and with the trapezoidal method at 2 ps it settles
at 2.43250 GHz. So at the 2 ps step the model's frequency depends on the
integration by about 0.2 %, which is a fifth of the model_frequency limit
(1 %). The model bench in CI passed its settling checks at its three points
and was not changed. Cause not found yet; the next step is to rerun the
model bench and the curves with a 1 ps step and compare.

Band search counter too slow for div4
-------------------------------------

The first cut of ``rtl/phase_counter.sv`` was a plain 8-bit counter on each
div4 phase. The stock flow placed and routed it, but at the slow library
(1.08 V, 125 C) with the 5 % derate its worst setup slack was -0.046 ns, from
count[1] to count[7]: clock to output, four gates of carry and the setup
time do not fit in the 1.43 ns of a 2.8 GHz tank divided by four. The counter
is now two 4-bit halves. A flag registered one cycle early, equal to
(low == 15) at every edge, carries into the upper half, so that carry starts
at a flop. A random Icarus run of 200,000 cycles against the plain counter
found no difference, and the flow bench gives +0.165 ns of setup slack at
slow and +0.122 ns of hold slack at fast.

Whole check over its CPU budget (open)
--------------------------------------

The band search adds four benches, and the check no longer fits the plan's
220 CPU minutes, which the release before already used (219). In single runs
at tt, slow and fast_50c the searchmodel bench took 26.6 CPU minutes, of which
the block runs that give the model its parameters for all eight bands take 7
of the 9 minutes at each corner, the search bench 17.5, the flow 5.3 and the
logic bench under 1. The search bench runs about 1.1 us of the whole IP with
the dividers at each corner. Three ways of making room were tried:

* The search bench at an 8 ps time step in place of 4 ps. It cuts its CPU
  time by 40 % and reads the tank 0.08 % (1.9 MHz) low at tt in a 300 ns
  run, and its band ranges agree with the tune bench's to within 1 MHz, so
  it was kept. The deck keeps its own sources and so runs with ngspice's
  default trapezoidal method and tolerances. Taking the shared bench sources
  (gear, reltol=1e-4) more than doubled its run at tt, so that was not kept.
* The tune bench at 8 ps. Its band ends at tt came out 0.3 to 0.4 % low
  (cover_high 2.677 against 2.688 GHz), so it was not kept. The d_cosim
  events in the search bench force short steps often enough that its error
  stays small, which a free-running tank does not have.
* ``.options klu`` in the bench sources. The startup bench at tt took the
  same CPU time and gave the same figures, so it was not kept.

The CI run of commit b491e0a took 261 CPU minutes in all, and that of 2232f36, with the same figures, 279. The overrun is
listed in signoff/pending (cpu_budget), and the README gives each bench's
share.

Band search image given by its absolute path
--------------------------------------------

When the searchmodel bench was changed to run the image that ``make cosim``
builds, it gave d_cosim that image by its absolute path. In the CI run of
commit 5f134e4 ngspice then warned that the co-simulator had no inputs and no
outputs (``mismatched XSPICE/co-simulator input counts: 16/0``), the search
never ran, and every target counted as a miss (search_misses 17 at tt, slow
and fast_50c). The run stayed SIGNOFF OPEN because the row's pending entry
for the fast corner covers the whole row, and the miss was found by reading
each corner's figure. The bench now copies the image into its run folder
and passes its plain name, as the search bench's deck gets it from signoff,
and it fails when ngspice prints that warning.
