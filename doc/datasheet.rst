Oravo 2.4 GHz LC VCO
====================

Oravo is a 2.2 to 2.6 GHz LC voltage-controlled oscillator on IHP SG13G2,
delivered as hard IP for the clock PLL of a processor. It runs from the same
1.2 V rail as the logic around it, so it is built to hold its frequency when
that rail moves. The output is a differential CMOS clock for a phase detector
placed next to it, and the first stage of the PLL's feedback divider sits
beside the oscillator and gives that clock divided by two on its own pins. A
band search picks the band code against a 50 MHz reference before the PLL's
loop closes.

Design
------

The core is a complementary cross-coupled pair. An NMOS pair (80u/0.13u)
crosses directly, so the tank's common mode sits at its gate-source voltage
and not at the supply. A PMOS pair of the same size crosses through two
21 um cap_cmim capacitors, with its gates biased from vbp through rppd
resistors, which leaves the stack enough headroom at 1.14 V and -20 C. The
PMOS pair's n-well sits on ptail. The pairs are fed by a PMOS tail from the
bias block.

The tank holds the coil, ten accumulation varactors (sg13_hv_svaricap) with
their wells on vtune, two fixed cap_cmim capacitors, and a 3-bit binary bank
of cap_cmim pairs switched by sg13_lv NMOS devices. The coil is not drawn in
this release. The core brings tp and tn to its top edge for it, and the top
level (spice/oravo.spice) connects the coil's five-element pi model there
(2 nH, 3.02 ohm, 20 fF across, 70 fF on tp and 90 fF on tn, Q of 10 at
2.4 GHz). Every block is sized against that model, including its feedback
capacitance and its unequal shunt capacitances. The band code selects the
bank and, with it, the tail current. Band 0 has the bank off and the highest
frequency, and band 7 has every unit on, the lowest frequency and the
largest tail current.

The bias block mirrors ibias into the tail through an rppd and cap_cmim
filter with a corner near 5 MHz. The filter capacitor is returned to vdd, so
the tail's source-gate voltage does not follow supply steps. The tail is
built from long-channel segments, 21 units always on and 1, 2 and 5 units
switched by the band bits, giving about 2.4 mA in band 0 and 3.3 mA in band 7
at tt. A PMOS switch in series with the tail drain enables the oscillator, so
the tail gate and its filter never move with en. The switch is wide (4320 um)
because every millivolt it drops comes off the tail's headroom at slow.

The tail current is not a fixed multiple of ibias. An rppd of about 14 kohm
across the reference diode's source-gate voltage takes part of ibias. That
voltage falls when the die is hot and in fast process, so the
reference keeps more of ibias there, and the tail current in band 7 runs
from 3.14 mA at slow to 3.70 mA at ff and 110 C with ptail held at 0.9 V
(bias bench in the crossings run, doc/crossings.rst). The pairs spend
more of each cycle in triode when hot, and the extra current
holds the amplitude there without costing headroom when cold. In the same
way vbp is set by an rppd in series with an rsil resistor, whose positive
temperature coefficient lowers vbp when cold, where the tail needs headroom,
and raises it when hot, where the PMOS pair needs it to stay out of triode.
Because the current now depends on the rppd's spread as well as on ibias,
the tail runs about 10 % lower with passives bcs at slow, where the tank has
the most amplitude to spare.

Each tank node drives an AC-coupled inverter that is self-biased at its trip
point through an rhigh feedback resistor, followed by an output inverter sized
for 20 fF. While en is low the first inverter is pulled up and the output is
held low.

The first divider stage, div2, is a static CMOS master-slave divide-by-two
(34 transistors). Each latch is a clocked inverter, an inverter and a clocked
keeper. An inverter on each clock pin makes the internal clock phases, so
each pin sees under 6 fF. The master is open while outp is low and the slave
while outp is high, and the master reads the slave's clocked node, so the
state toggles on every rising edge of outp. The whole IP uses it twice: the
first instance takes outp and outn and drives the div2p and div2n pins, and
the second takes div2p and div2n and drives an internal div4 pair, loaded by
an estimated standard-cell clock pin and its wire (5 fF a side), which the
band search counts.

The dividers' reset, divreset, is made from en: two inverters charge a
0.42 pF cap_cmim through an rppd of about 258 kohm, and an NMOS on the
inverse of en discharges it within a nanosecond when en falls, so that a
short en-low pulse restarts the dividers with the oscillator. Three
inverters, the first with 0.5 um channels, square the ramp into rst. rst
holds both dividers' outputs low through their output NOR gates. The latches
keep running, so at release each output takes its latch's state at no
particular phase of the clock and its first period may be short. div2 and
divreset are schematics in this release, so their figures are marked S.

The core is drawn (150 x 180 um, common-centroid pairs, symmetric tank) and
every transistor figure below is taken on its extracted netlist, with the
bias block and the buffers as schematics.

.. image:: core_layout.png
   :width: 45%

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Range
     - Notes
   * - vdd
     - supply
     - 1.14 to 1.26 V
     - shared with switching logic
   * - vss
     - ground
     - 0 V
     - also the substrate
   * - ibias
     - input
     - 100 uA, sunk by the integrator
     - must be present whenever vdd is, enabled or not
   * - en
     - input
     - CMOS
     - high runs the oscillator, low stops the tail and holds outp and outn
       low. Must be held low while vdd comes up and rise at least 80 ns
       after vdd and ibias reach their levels (power-up run below)
   * - band0, band1, band2
     - input
     - CMOS
     - binary band code, 0 is the highest band and 7 the lowest, used
       while auto is low
   * - vtune
     - input
     - 0.2 to 1.0 V
     - varactor wells, no DC current, frequency rises with vtune
   * - outp, outn
     - output
     - CMOS
     - differential clock, 20 fF per side, plus the first divider's input
       (under 6 fF) and its 2 fF wire
   * - div2p, div2n
     - output
     - CMOS
     - outp divided by two and its complement, 10 fF per side; both low
       while en is low and until the dividers' reset releases, 40 to 120 ns
       after en rises
   * - ref
     - input
     - CMOS, 50 MHz
     - band search reference, present whenever auto is high
   * - auto
     - input
     - CMOS
     - high selects the band search, low passes band0 to band2 to the core
   * - target[7:0]
     - input
     - CMOS
     - expected count, 4N for a PLL ratio of N (192 for 2.4 GHz), held
       still during a search
   * - done
     - output
     - CMOS
     - the search has ended, low while en or auto is low
   * - miss
     - output
     - CMOS
     - rises with done when the target is out of range or not reached

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - supply vdd
     - 1.14 to 1.26 V
   * - temperature
     - -20 to 110 C
   * - bias current ibias
     - 100 uA
   * - tuning voltage vtune
     - 0.2 to 1.0 V, driven through 1 kohm with 10 pF to vss in every testbench
   * - load on outp and outn
     - 20 fF each
   * - coil
     - 2 nH differential, Q of 10, five-element pi as above

Where the figures come from
---------------------------

Every figure on this page is marked with its source:

* E, the extracted layout. The core is simulated from our own netlist with
  parasitics (``layout/extract.py``, from the drawn GDS), with the bias block,
  both buffers, the dividers and their reset as schematics, the coil model
  and the wire loads outside the core. These are transistor-level ngspice
  runs. The clock and search benches run the whole IP, the search bench
  with the band search's RTL in ngspice's d_cosim. The benches that read only the
  tank (startup, tune, push, core_tank and the transistor runs of the model
  and phase-noise benches) run the oscillator and its buffers without the
  dividers (``oravo_osc`` in ``spice/oravo.spice``), with the first
  divider's input at its 6 fF limit and its 2 fF wire on outp and outn,
  because the dividers' 79 transistors doubled each of those runs.
* S, the schematic. Every block as drawn in xschem, with estimated wire
  loads in place of the layout.
* M, the Verilog-A model (``model/oravo_vco.va``), whose parameters come from
  block runs at the same corner.

Unless stated otherwise, every figure comes from the ``signoff run`` of
each configuration that ``.ci/run`` made on a clean clone of commit b491e0a,
whose run tree records that commit (README, Results). Every figure of the
benches that were there before the band search is the same as in the CI
run of dfa6224. The buffer's loop and
the divider bench are marked S because those benches run schematics alone.
The plots are drawn by ``make plots`` from the CI run tree of commit
dfa6224, with the model's tuning curves run on that commit.
doc/plots.rst records what each was drawn from. The figures of the earlier releases, with their commits, are in
doc/layout_cost.rst and doc/failures.rst.

The specification's fast corner is ff, 1.26 V and 110 C. It is not
simulated, because the installed PDK's sg13_hv_svaricap model gives its well
diode a junction potential that goes through zero near 52.5 C, so every run
that holds a varactor stops at its first time point. In its place we sign off
fast_50c (ff, 1.26 V, 50 C, passives bcs), and we give a 110 C estimate
from a copy of the extracted netlist in which each varactor's substrate is
tied to its well (``make hot110``, doc/crossings.rst). The copy loses only
the well junction's capacitance on vtune.

Results at each corner
----------------------

Each figure is the worst over the runs at that corner, against the
specification's limit. Own rows of ours are marked so. Every amplitude,
frequency and duty cycle is read over the last 40 cycles of its run, and the
supply current over its last 40 ns, and only once its settling check has
passed: against the 40 cycles (or 40 ns) before, the amplitude may have moved
by at most 1 mV, the frequency by 200 ppm, the duty cycle by 0.2 points and
the current by 0.5 %. The
110 C estimate comes from the 110 C copy on commit 5446410, the start-up,
tuning and buffer rows from ``make crossings`` and the others from
``make hot110`` with ``BENCHES="push clock model pnoise"`` (doc/crossings.rst).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Source
     - tt
     - slow
     - fast (110 C)
     - fast_50c
     - 110 C estimate
   * - start-up, amplitude within 10 % (ns after en)
     - at most 200
     - E
     - 64.1
     - 70.2
     - not simulated
     - 61.9
     - 63.6
   * - start-up, frequency within 0.5 % (ns after en)
     - at most 200
     - E
     - 10.4
     - 22.2
     - not simulated
     - 30.9
     - 28.5
   * - lowest frequency reached (GHz)
     - at most 2.2
     - E
     - 2.101
     - 2.050
     - not simulated
     - 2.152
     - 2.156
   * - highest frequency reached (GHz)
     - at least 2.6
     - E
     - 2.688
     - 2.651
     - not simulated
     - 2.725
     - 2.725
   * - gaps between bands in 2.2 to 2.6 GHz (MHz)
     - 0
     - E
     - 0
     - 0
     - not simulated
     - 0
     - 0
   * - differential tank amplitude, least, settled (V peak)
     - at least 0.6
     - E
     - 0.685
     - 0.662
     - not simulated
     - 0.674
     - 0.659
   * - supply pushing, largest (MHz/V)
     - at most 80, stretch 30
     - E
     - 13.3
     - 12.2
     - not simulated
     - 13.1
     - 11.9
   * - supply current, enabled (mA)
     - at most 8 at tt
     - E
     - 3.53
     - 3.24
     - not simulated
     - 3.85
     - 3.68
   * - output swing (% of vdd)
     - at least 90
     - E
     - 103.6
     - 103.5
     - not simulated
     - 102.3
     - 101.9
   * - clock valid after en (ns)
     - at most 200
     - E
     - 11.6
     - 26.6
     - not simulated
     - 7.6
     - 5.9
   * - duty cycle, 16 mismatch samples (%)
     - 47 to 53, tt
     - E
     - 49.35 to 51.01
     -
     -
     -
     -
   * - buffer self-bias loop phase margin (deg)
     - at least 60
     - S
     - 76.9
     - 77.0
     - 78.6
     - 78.1
     -
   * - phase noise at 1 MHz, estimate (dBc/Hz)
     - at most -105, stretch -115
     - M and E
     - -119.7
     - -121.0
     - not simulated
     - -117.3
     - -117.2
   * - model frequency against transistors (%)
     - at most 1
     - M and E
     - 0.188
     - 0.229
     - not simulated
     - 0.161
     - 0.154
   * - tail headroom, least source-drain voltage (V), own row
     - at least 0.15
     - E
     - 0.272
     - 0.172
     - not simulated
     - 0.387
     - 0.391
   * - core alone, amplitude in bands 0 and 7 (V peak)
     - at least 0.6
     - E
     - 0.764, 0.709
     - 0.793, 0.690
     - not simulated
     - 0.716, 0.696
     -

The buffer's loop is simulated on the buffer schematic alone, which holds no
varactor, so it runs at 110 C as well. The supply current is held to its
limit at tt only. The other two columns are printed by the same bench. The
phase noise is an estimate from .noise and Leeson's equation, with the
signal amplitude from the model, and the model row compares the model with
the extracted transistors, so both are marked M and E.

Enable, start-up and supply current
-----------------------------------

The bias block runs whenever vdd and ibias are present. Its filter
capacitor is returned to vdd, so a fast supply ramp lifts the tail's gate
with vdd, and only the reference current pulls it down again. vbp is
mirrored from the same gate and follows it. The tail's gate filter
therefore takes about 100 ns to charge after power-up, so en must be held
low while vdd comes up and rise at least 80 ns after vdd and ibias are
present. That is the least wait with which start-up and the dividers' reset
still hold at slow (power-up run below). While en is low the tail's
series switch is open, each buffer's first inverter is pulled up and both
outputs are held low. Most of the current drawn while disabled is the vbp
generator's (four mirror units, each carrying about a sixth of the
reference current, into its resistor, about 60 uA).

When en rises the tail current flows at once. The coil's unequal shunt
capacitances turn the common-mode step into a differential one, so the
oscillation starts without a kick. Note that both outputs go high together
as soon as en rises. While disabled, each first inverter's output is pulled
up to vdd, and its feedback resistor holds its input there too. At enable
that input must discharge to the inverter's trip point through the feedback
resistor before the inverter follows the tank, and until then both outputs
stay high. A divider that counts rising edges can
take that first step for an edge. We therefore treat the clock as valid from
the clock settle time in the table below, after which every cycle of both
outputs swings over 90 % of vdd with a duty cycle within 50 +- 3 %. The
dividers beside the oscillator are held in reset until 54.7 to 86.4 ns after
en, which covers the clock's start when en rises after that wait (First
divider and its reset).

.. list-table::
   :header-rows: 1

   * - Figure (source E)
     - tt
     - slow
     - fast_50c
   * - supply current, enabled, band 3 (mA)
     - 3.53
     - 3.24
     - 3.85
   * - supply current, disabled (uA)
     - 63.9
     - 61.8
     - 68.8
   * - outp and outn while disabled, highest (mV)
     - 0.0001
     - 0.0000
     - 0.0014
   * - both outputs high together after en (ns)
     - 7.9
     - 16.6
     - 4.8
   * - clock valid after en, worst of three clock points (ns)
     - 11.6
     - 26.6
     - 7.6
   * - frequency within 0.5 % after en, bands 0 and 7 (ns)
     - 9.2, 10.4
     - 15.3, 22.2
     - 29.4, 30.9
   * - amplitude within 10 % after en, bands 0 and 7 (ns)
     - 43.2, 64.1
     - 41.0, 70.2
     - 45.5, 61.9

The currents exclude the 100 uA that ibias brings in. The enabled current is
taken over the last 40 ns of a 275 ns run in band 3 at vtune 0.6 V, and the
disabled current over 2 to 9.5 ns of the same run, before en rises at 10 ns
(clock bench). Both include the two dividers and their reset, about 0.32 mA
of the enabled current at tt. The tail current grows with the band code, from about 2.4 mA
in band 0 to 3.3 mA in band 7 at tt.

.. image:: startup.png

.. image:: clock.png

The wait of 80 ns comes from one run of the whole IP at slow (core
extracted, the other leaves as schematics) on commit ded3689. vdd and ibias
ramp from 0 in 1 ns, the band pins follow vdd (band 7), vtune is 0.2 V
through 1 kohm with 10 pF, outp and outn carry 20 fF and div2p and div2n
10 fF, and en rises 0 to 100 ns after vdd and ibias reach their levels, in
steps of 5 or 10 ns. The deck is the clock bench's whole IP with these
sources, measured as the startup and clock benches measure, and is not kept
as a bench. In that run the tail's source-gate voltage reaches 90 % of its
final 0.50 V 101 ns after the ramp. Every bench of the project starts with
the supply at its level and en low, so there the bias has settled before en
rises.

.. list-table::
   :header-rows: 1

   * - en after vdd and ibias (ns)
     - amplitude within 10 % after en (ns)
     - frequency within 0.5 % after en (ns)
     - clock valid after en (ns)
     - reset release after en (ns)
     - divider edges before the clock is valid
   * - 0
     - 212.3
     - 164.4
     - 171.2
     - 85.8
     - 21
   * - 10
     - 202.2
     - 153.4
     - 160.7
     - 86.4
     - 23
   * - 20
     - 192.4
     - 144.5
     - 151.3
     - 86.4
     - 21
   * - 75
     - 134.4
     - 85.5
     - 92.3
     - 86.4
     - 21
   * - 80
     - 128.3
     - 79.5
     - 86.3
     - 86.4
     - 0
   * - 90
     - 114.3
     - 64.5
     - 71.3
     - 86.4
     - 0
   * - 100
     - 98.2
     - 46.4
     - 52.7
     - 86.4
     - 0

With en rising together with a fast supply ramp, start-up misses the 200 ns
limit at slow, and the dividers' reset, which times its release from en
alone, releases long before the late clock is valid, so the dividers give
edges before it. Start-up meets 200 ns from a delay of 20 ns, and the
dividers stay quiet from 80 ns. At 80 ns the clock is valid only 0.1 ns
before the reset releases, so that delay leaves no margin at slow, and at
90 ns the margin is 15 ns. Earlier runs with en rising with the supply,
which were not repeated for this page, gave divider edges before the clock
was valid at tt and at ff, 1.26 V, 110 C as well. The delayed en was run at
slow only.

Tuning
------

The frequency rises with vtune in every band. Each band covers 4 to 7 % of
its centre frequency, and neighbouring bands overlap by 1.7 to 3.8 % of
their frequency, so the range from 2.2 to 2.6 GHz is covered at every corner
simulated with no gap. The tuning gain falls from band 0 to band 7 because the varactor is a
smaller share of the tank there. The table gives each band's frequency at
vtune 0.2 and 1.0 V and the mean tuning gain between them (tune bench,
source E). The tune bench runs in eight pairs: pair p runs band p at
vtune 0.2 V and band p + 1 at 1.0 V (band 0 after band 7), so each band's
low end comes from its own pair and its high end from the pair before.

.. list-table::
   :header-rows: 1

   * - Band
     - tt (GHz)
     - tt gain (MHz/V)
     - slow (GHz)
     - slow gain (MHz/V)
     - fast_50c (GHz)
     - fast_50c gain (MHz/V)
   * - 0
     - 2.524 to 2.688
     - 205
     - 2.498 to 2.651
     - 192
     - 2.545 to 2.725
     - 225
   * - 1
     - 2.449 to 2.599
     - 188
     - 2.417 to 2.556
     - 174
     - 2.477 to 2.643
     - 207
   * - 2
     - 2.377 to 2.514
     - 172
     - 2.340 to 2.467
     - 158
     - 2.410 to 2.563
     - 191
   * - 3
     - 2.315 to 2.442
     - 159
     - 2.274 to 2.390
     - 146
     - 2.353 to 2.495
     - 177
   * - 4
     - 2.254 to 2.370
     - 146
     - 2.210 to 2.316
     - 133
     - 2.295 to 2.427
     - 164
   * - 5
     - 2.200 to 2.308
     - 136
     - 2.153 to 2.251
     - 123
     - 2.245 to 2.367
     - 153
   * - 6
     - 2.148 to 2.249
     - 126
     - 2.098 to 2.189
     - 114
     - 2.196 to 2.310
     - 143
   * - 7
     - 2.101 to 2.196
     - 118
     - 2.050 to 2.135
     - 106
     - 2.152 to 2.260
     - 135

The gain is not constant across a band: the model's curves fall towards
vtune 0.2 V, where the varactors approach their largest capacitance. On
commit 5446410 the model's curves, drawn with 150 ns model runs, passed
within 0.24 % of every transistor point at the ends of each band. This
release has no tuning plot. On dfa6224 the curves bench, whose model runs
are now 300 ns and must pass the frequency settling check, stopped at tt
(band 2, vtune 0.6 V) and at slow (band 3, vtune 0.95 V) on the settling
check. In the tt run the model's frequency steps by about 0.2 % after
220 ns at the 2 ps time step, which a 1 ps step does not do
(doc/failures.rst, doc/plots.rst). The plot
script removes a picture that it cannot draw from the run it names.

The differential tank amplitude stays between 0.66 and 0.83 V peak over every
band and tuning end at tt, slow and fast_50c (tune bench, source E). Each
figure is the mean peak over the last 40 cycles of a 275 ns run, accepted
once it has moved by at most 1 mV from the 40 cycles before. It is smallest
in band 7 at vtune 0.2 V, 0.662 V at slow with a drift of -0.67 mV. Band 7
is where the tank loses most, and the tail current that rises with
temperature keeps it above 0.63 V at every crossing and at 0.659 V in the
110 C estimate (doc/crossings.rst).

Supply pushing
--------------

The frequency falls slightly as vdd rises. The NMOS pair sets the tank's
common mode, the tail's filter capacitor is returned to vdd and vbp is
referred to vss, so a supply step lands across the tail and moves the tank
little. The table gives the magnitude of the change between 1.14 and 1.26 V
at vtune 0.6 V, from the settled frequency at each supply (push bench,
source E). The largest, 13.4 MHz/V in band 0 at tt, is within the 30 MHz/V
stretch goal. The 110 C estimate is at most 11.9 MHz/V.

.. list-table::
   :header-rows: 1

   * - Band
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - tt (MHz/V)
     - 13.4
     - 12.6
     - 11.5
     - 10.6
     - 10.6
     - 9.6
     - 8.6
     - 7.8
   * - slow (MHz/V)
     - 12.3
     - 10.5
     - 8.5
     - 7.2
     - 6.7
     - 5.8
     - 5.1
     - 3.2
   * - fast_50c (MHz/V)
     - 13.2
     - 12.8
     - 12.2
     - 11.7
     - 11.7
     - 11.2
     - 10.6
     - 10.1

.. image:: pushing.png

Output clock and duty cycle
---------------------------

Each output swings from rail to rail into 20 fF. The buffers are
self-biased at their own trip point, so the duty cycle stays close to 50 %
without trimming. The clock bench runs band 3 at vtune 0.6 V, band 0 at
vtune 1.0 V (the fastest clock) and band 7 at vtune 0.2 V (the slowest).

.. list-table::
   :header-rows: 1

   * - Figure (source E)
     - tt
     - slow
     - fast_50c
   * - duty cycle, nominal, over outp and outn and the three points (%)
     - 50.16 to 50.69
     - 49.04 to 49.52
     - 50.65 to 51.03
   * - duty cycle, 16 mismatch samples, band 0 at vtune 1.0 V (%)
     - 49.35 to 51.01
     - 
     - 
   * - swing, least (% of vdd)
     - 103.6
     - 103.5
     - 102.3

The mismatch samples run with the kit's mismatch models and fixed seeds, at
tt only, and only at the point that bounds the duty cycle. The swing can
exceed vdd by a few percent because the output overshoots both rails
slightly on each edge.

First divider and its reset
---------------------------

div2p and div2n give the oscillator's clock divided by two. They are low
while en is low, and they stay low after en rises until the dividers' reset
releases, 54.7 to 86.4 ns after en over the corners (table below), well after
the clock is valid (at most 26.6 ns). The first rise of each output after the
release follows the reset, at no particular phase of the clock, so its first
period may be short; from its second rise on, every period is exactly two
periods of outp. When en falls the reset asserts within 0.9 ns and holds both
outputs low again, so a short en-low pulse restarts the dividers with the
oscillator. The plot shows both starts at tt in band 0 at vtune 1.0 V: from
rest, and after en has been low for 20 ns (clock bench, source E for the
oscillator and S for the dividers).

.. image:: divider.png

The divider bench drives both dividers through a copy of the buffer from a
0.33 V sinusoid through 50 ohm on each side, so the clock has the buffer's
real edges, with en rising at 10 ns: 3.2 GHz (17 % above the fastest clock,
band 0 at vtune 1.0 V and fast_50c) for the division count, with en falling
at 200 ns for the assert delay, then 2.4 GHz for the duty cycle, the current
and the input capacitance. It holds no varactor, so its fast column is a
real 110 C run. Source S.

.. list-table::
   :header-rows: 1

   * - Figure (source S), own rows
     - Limit
     - tt
     - slow
     - fast_50c
     - fast (110 C)
   * - reset release after en rises (ns)
     - 40 to 120
     - 68.6
     - 86.4
     - 54.7
     - 56.0
   * - reset assert after en falls (ns)
     - at most 5
     - 0.64
     - 0.83
     - 0.51
     - 0.54
   * - output periods that are not two (four) input periods, 3.2 GHz
     - 0
     - 0
     - 0
     - 0
     - 0
   * - output periods counted at 3.2 GHz, div2p and div4p
     - at least 40
     - 191, 95
     - 163, 80
     - 213, 106
     - 211, 105
   * - duty cycle, farthest from 50 % of div2p, div2n, div4p, div4n, 2.4 GHz (%)
     - 47 to 53
     - 51.82
     - 52.68
     - 51.07
     - 50.99
   * - supply current of both dividers, 2.4 GHz (mA)
     - at most 0.5
     - 0.270
     - 0.249
     - 0.295
     - 0.300
   * - input capacitance on outp or outn, larger (fF)
     - at most 6
     - 5.38
     - 5.16
     - 5.64
     - 5.63

In the whole IP the clock bench gives:

.. list-table::
   :header-rows: 1

   * - Figure (source E, dividers S)
     - Limit
     - tt
     - slow
     - fast_50c
   * - divider edges before the clock is valid, after both rises of en (own row)
     - 0
     - 0
     - 0
     - 0
   * - div2p starts after en, from rest (ns)
     -
     - 68.7
     - 86.9
     - 54.8
   * - duty cycle of div2p and div2n, nominal, band 3 at vtune 0.6 V (%)
     -
     - 49.18, 50.50
     - 50.23, 49.25
     - 49.16, 51.32
   * - duty cycle of div2p and div2n, 16 mismatch samples, band 0 at vtune 1.0 V (%), own row
     - 47 to 53, tt
     - 48.00 to 52.12
     -
     -

The dividers draw their current from vdd, and it is part of the supply
current in the table above (0.32 mA more than the oscillator's
3.21 mA at tt in the CI run of commit db6e8ff, before the dividers). While en is low the dividers' clocks
stop low and both dividers draw leakage only: the disabled current is
63.9 uA at tt, as in the release before. The div4 pair inside the
IP carries outp divided by four for the band search (next section).
Its duty cycle is the widest of the four outputs in the divider bench
(div4p at slow), because div2p comes one inverter after div2n.

Band search
-----------

The band search picks the band code before the PLL's loop closes. It is a
small synchronous block (``rtl/oravo_search.sv`` with ``phase_counter.sv``
and ``sync2.sv``), built into sg13g2 standard cells by the PDK's stock
OpenROAD flow, and it sits between the band pins and the analog top level.
With auto low it passes band0 to band2 to the core and bias through a
multiplexer that needs no clock, which is how every other bench on this page
runs. With auto high it counts the clock against the 50 MHz reference and
drives the code itself.

A search starts when en rises with auto high, or when auto rises while en is
high. en clears the whole block at once and its release is taken on ref
through two flops, so the first steps below count from the second ref edge
after en. Holding en low while vdd comes up, as the en pin requires, also
clears the band search.

.. list-table::
   :header-rows: 1

   * - Step
     - ref cycles
     - What happens
   * - wait
     - 8
     - the oscillator starts (at most 71 ns) and the dividers' reset releases
       (at most 120 ns at every corner and crossing)
   * - trial, for bits 2, 1 and 0
     - 11 each
     - the trial code is set, 2 cycles for the tank, 8 cycles of counting,
       1 cycle to read; the bit is kept if the count is at least the target
   * - fourth count
     - 11
     - only when nothing reached the target: code 0 has no count yet
   * - end
     - 1
     - the nearer of code b and b + 1 is taken (a tie keeps b), done rises

The count is the number of div2 rising edges in the 8-cycle window, so it is
the clock frequency times 80 ns (192 at 2.4 GHz, 12.5 MHz a count). Two
counters make it, one on each div4 phase, and each opens and closes its
window through its own two-flop synchroniser. The ref domain adds them one
cycle after the window has closed, when neither moves any more, so the sum
is within one count of the truth and can be odd. With a single synchroniser
the sum would always be even, 25 MHz a step, which band 7 at slow cannot
afford. A search that ends on code b has seen f(b) at or above the target
and f(b + 1) below it, and ends on whichever count is nearer. It takes 44
ref cycles with three counts and 55 with four, which happens whenever no
trial code reaches the target (for example 2.6 GHz at every corner), and it
then ends on band 0 or 1. vtune must be held
still during the search, as the PLL does with its loop open. Our benches
hold it at 0.6 V.

miss rises with done when the target lies outside 176 to 208 (2.2 to
2.6 GHz, the range the bands cover at every corner), or when the final count
is more than 8 counts (100 MHz) from the target.

Its ports are in the table of ports above.

What the block does when something goes wrong:

.. list-table::
   :header-rows: 1

   * - Case
     - Behaviour
   * - ref absent
     - nothing advances. The code stays at its reset value, 4, and done
       stays low, so a PLL controller must time out on done.
   * - auto falls during a search
     - band0 to band2 drive the code at once through the multiplexer. The
       search stops and done and miss go low two ref edges later, through
       auto's synchroniser, and the next rise of auto starts a new search.
   * - en falls during a search
     - everything is cleared at once (done and miss low, code 4 with auto
       high), and the next rise of en starts again.
   * - oscillator dead
     - every count is 0, so the search takes four counts, ends on band 0
       after 55 cycles and raises done with miss.

The logic bench runs the RTL in Icarus (``benches/logic_tb.sv``). With every
input known and en low, no output is unknown or floating, before en rises
or after (reset_unknown 0). The self-check runs a whole search for each
target from 164 to 220 (2.05 to 2.75 GHz in 12.5 MHz steps) against the
band ranges of the tuning table above at tt, slow and fast_50c, with the
middle of each range standing in for the band's frequency at vtune 0.6 V,
three phases of div4 against ref and div4n's rise at 45, 50 and 55 % of the
div4 period, 1,539 searches in all. For each target it takes every code
and miss that the search could give with each count at the floor or the
ceiling of the true value, and counts a failure when the block ends
elsewhere (logic_failures 0). The four error cases above all behave as
described (case_failures 0), and the longest search takes 55 ref cycles
(search_cycles_max, limit 60), at target 208. Note that with div4n skewed
against the exact complement, the two counters can round the same way, so
for those runs the check allows each counter its own floor or ceiling.

The search bench runs the whole IP (extracted core, bias, buffers,
dividers and their reset as schematics) with the RTL in ngspice's d_cosim
through bridges with 10 to 30 ps edges, target 192, vtune at 0.6 V through
1 kohm and 10 pF, and the code driven onto band0 to band2 through 1 kohm.
After done it steps vtune to 0.2 V and then 1.0 V and reads the settled
frequency at each. It runs with an 8 ps time step and ngspice's default
trapezoidal method and tolerances, where the other whole-IP benches take
4 ps, gear and reltol=1e-4, to keep the 1.1 us run to about six CPU
minutes. With gear and reltol=1e-4 at 8 ps the run at tt took over twice as
long. Source E.

.. list-table::
   :header-rows: 1

   * - Corner
     - en to done (ns)
     - band
     - range (GHz)
     - search_reach (MHz)
   * - tt
     - 875.1
     - 2
     - 2.377 to 2.514
     - 23.2
   * - slow
     - 875.1
     - 2
     - 2.340 to 2.467
     - 60.1
   * - fast_50c
     - 875.1
     - 3
     - 2.353 to 2.495
     - 47.0

done comes on the 44th ref edge after en at every corner, because the
search runs on ref alone. At tt the count of band 3 (about 2.372 GHz at
0.6 V, 190 counts) and that of band 2 (about 195 counts) lie almost equally
far from 192, so the choice between them turns on one count. The same deck
with a 4 ps step, run on the work tree before the step was raised, ended on
band 3 (reach 44.0 MHz). Either band holds
2.4 GHz with more than 20 MHz to spare. The ranges agree with the tune
bench's to within 1 MHz.

The searchmodel bench runs the same RTL in d_cosim against the Verilog-A
model at the corner, with every band's parameters from block runs at that
corner as the model bench takes them, and ideal digital dividers on the
model's tank. All 17 targets from 2.2 to 2.6 GHz in 25 MHz steps (176 to
208) run in one transient, with auto taken low between searches. For each
target it runs the model in the chosen band at vtune 0.2 and 1.0 V and
checks that the target lies between the two. Every search raised done
without miss, and every target lay inside its chosen band's range at tt,
slow and fast_50c (search_misses 0). Four counts were needed 4, 5 and 2
times, for the targets that no trial code reached, each of which ended on
band 0 or band 1. Source M.

The stock flow places and routes the block in 763 cells (64 flip-flops,
10,197 um2 of cells at 37 % utilisation) with no routing or antenna
violation. Each div4 phase is timed as its own 1.43 ns clock (a 2.8 GHz
tank) and ref at 20 ns, asynchronous to each other, with a 5 % derate. The
worst setup slack at the slow library (1.08 V, 125 C) is 0.165 ns, on the
counters, and the worst hold slack at the fast library (1.32 V, -40 C) is
0.122 ns. The counters are split into two 4-bit halves whose carry starts
at a flop, because a plain 8-bit counter missed setup by 46 ps
(doc/failures.rst).

Phase noise
-----------

ngspice has no periodic noise analysis, and its devices are silent in a
transient run, so the phase noise is an estimate from .noise and Leeson's
equation (pnoise bench). For each band the bench takes:

* the loaded Q, QL = (w0/2) (dB/dw) / G, from an .ac of the whole IP's tank
  at bias. B is the tank's susceptance with the pairs working, and G its loss
  conductance from a copy of the netlist in which each pair's gates are held
  at their DC level, so the pairs give no gain at RF but keep their bias and
  their output conductance.
* the noise factor F = S / (4 k T G), where S is the short-circuit noise
  current density between tp and tn from .noise with the core at bias, at the
  model's frequency. It is run with ngspice's default solver, because KLU
  breaks .noise.
* the signal power Psig = A^2 G / 2, with the differential amplitude A from
  the Verilog-A model at the same corner.

Leeson's equation without a flicker corner then gives the single-sideband
noise at 1 MHz offset,
L = 10 log10( (2 F k T / Psig) (1 + (f0 / (2 QL df))^2) ).
For example, band 3 at tt has f0 = 2.367 GHz, QL = 5.39, G = 6.11 mS,
F = 3.36 and A = 0.692 V, so Psig = 1.47 mW and L = -120.4 dBc/Hz.

.. list-table::
   :header-rows: 1

   * - Band (source M and E)
     - tt (dBc/Hz)
     - slow (dBc/Hz)
     - fast_50c (dBc/Hz)
     - 110 C estimate (dBc/Hz)
   * - 0
     - -119.7
     - -121.0
     - -117.3
     - -117.2
   * - 3
     - -120.4
     - -121.5
     - -118.4
     - -118.2
   * - 7
     - -121.3
     - -122.3
     - -119.6
     - -119.3

QL is 4.9 to 5.8 at tt and F is 3.2 to 3.6 (3.9 to 4.8 at fast_50c). The
poly resistors on the tank (the PMOS gate resistors and the bank feeds) make
noise in the .noise run, and the bench fails if any of them is silent. Their
share of S is 0.3 to 1.1 %. The estimate leaves out the large-signal loss of
the pairs in triode, the noise that the switching pairs fold in from the tail
and from 2 f0, and flicker noise, so the real figure will be worse. The
margin to the -105 dBc/Hz limit is 12.3 dB at its smallest (12.2 dB in the
110 C estimate).

Behavioural model
-----------------

``model/oravo_vco.va`` is a Verilog-A module (pins tp, tn, vtune, band0,
band1, band2 and vdd), compiled by OpenVAF in the build (``make model``). It
holds:

* the coil's five-element pi, fitted by the coil package to a two-port run
  of the coil with the straps outside the core,
* a fixed differential capacitance for each band code, with the pairs',
  loss and common-mode parameters of that code. Each band pin is read as a
  smooth level, (1 + tanh((v - vdd/2)/25 mV))/2, and the eight codes'
  values are blended by those levels, so a pin held at vss or vdd picks
  one code exactly and a code can change during a run (the searchmodel
  bench),
* the varactor array as a charge on each side, whose capacitance follows
  cvmin + (cvmax - cvmin) (1 + tanh((v - vvar0)/vvarslope)) / 2 over the
  gate-to-well voltage v,
* the pairs as a differential current -imax tanh(gm v / imax), with a
  parallel loss gloss,
* a common-mode term that pulls the tank's common mode to
  vcm0 + kcm (vdd - vdd0), which moves the varactors' bias, and so the
  frequency, with the supply.

It uses ddt only. The model bench takes every parameter from block runs at
the corner it runs (the coil's two-port run, one varactor unit swept over
its gate-to-well voltage, the core with its bias block and buffers at bias,
and the same circuit driven by a differential sine at the predicted
amplitude), writes them with the run that gave each one beside the compiled
model in its run folder, and prints them in its log. It then runs the model
and the whole IP as transistors at bands 0, 3 and 7, vtune 0.6 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band
     - Model (GHz)
     - Transistors (GHz)
     - Error (%)
     - Model amplitude (V)
     - Transistor amplitude (V)
   * - tt
     - 0, 3, 7
     - 2.6002, 2.3671, 2.1396
     - 2.5976, 2.3716, 2.1428
     - +0.10, -0.19, -0.15
     - 0.725, 0.692, 0.674
     - 0.764, 0.731, 0.709
   * - slow
     - 0, 3, 7
     - 2.5645, 2.3181, 2.0810
     - 2.5647, 2.3235, 2.0848
     - -0.01, -0.23, -0.18
     - 0.738, 0.685, 0.650
     - 0.793, 0.736, 0.690
   * - fast_50c
     - 0, 3, 7
     - 2.6320, 2.4146, 2.1986
     - 2.6285, 2.4185, 2.2011
     - +0.14, -0.16, -0.12
     - 0.692, 0.676, 0.672
     - 0.716, 0.700, 0.696

The frequency agrees within 0.23 % at every corner simulated, and within
0.16 % in the 110 C estimate (model runs of 150 ns there). The model's amplitude reads 3.3 to 6.9 % low,
which makes the phase-noise estimate 0.3 to 0.6 dB pessimistic. When the band capacitance is taken from the small-signal
.ac alone, the error grows to 0.6 %, which is why the bench drives the core
at the oscillation amplitude. The imax that fits the driven core is about
2.9 to 3.3 times the tail current, because the complementary pair's conductance
falls more slowly with amplitude than a tail-limited tanh would, so imax is
an effective value and not the tail current.

Layout
------

The core is 150 x 180 um (27020 um2) and is mirrored about a vertical axis,
with tp on the left and tn on the right. From the top down it holds the PMOS
pair on its ptail plate, the coupling capacitors and gate resistors, the
varactor row, the band drivers, the bank with the fixed capacitors, and the
NMOS pair on the vss plate. Each pair is split into four groups in the order
ABBA with a dummy finger at each end. tp and tn leave at the top edge on two
straps of TopMetal1 and TopMetal2 for the coil, and substrate ties run round
the core and along the axis beside the bank switches.

The core passes the PDK's DRC without its density and antenna rules, which
were not run, and LVS (signoff drc and lvs, the KLayout deck for LVS because
of the varactor), and our own check of LU.b and the wide-metal spacing
rules. The extraction adds 131 fF to ground on tp and
127 fF on tn, and 60 fF between them. Each strap inside the core is 0.040 to
0.042 ohm, and the ptail and vss paths together 0.38 ohm (layout/README.rst).

.. image:: core_layout.png
   :width: 60%

Open items
----------

The rows and parts still open are listed in ``signoff/pending``, which CI
prints. In this release they are:

* every row at the fast corner (110 C), for the PDK's varactor model, with
  fast_50c and the 110 C estimate in its place;
* the core's added capacitance, 131 fF against a layout budget of 100 fF a
  node, after three layout attempts;
* the CPU time of the whole check, over the plan's 220 minutes since the
  band search's benches were added (doc/failures.rst);
* the drawn bias, buffer, div2 and divreset, which are schematics in this
  release.
