# Oravo

Oravo is a 2.2 to 2.6 GHz LC voltage-controlled oscillator on IHP SG13G2, built as hard IP for the clock PLL of a processor. It shares a 1.2 V rail with switching logic, so the figure we watch most is supply pushing. A complementary cross-coupled pair drives a tank made of a lumped coil model, an accumulation varactor array, a fixed MIM capacitor and a 3-bit switched MIM bank. Two AC-coupled self-biased buffers turn the tank voltage into a differential CMOS clock.

```
 vdd ────┬───────────────────────────────┬───────────────┐
 ibias ──┤ bias: reference, RC filter,   │               │
 en ─────┤ tail segments, enable switch, │               │
 band ───┤ vbp                           │               │
         └──────┬──────────┬─────────────┘               │
              ptail       vbp                            │
         ┌──────┴──────────┴──────┐                      │
 vtune ──┤ core: PMOS pair (AC),  ├─ tp ──┬── coil ──┬── tn
 band ───┤ NMOS pair, varactors,  │       │   (pi)   │
         │ fixed MIM, 3-bit bank  │     buffer     buffer
         └──────────┬─────────────┘       │          │
 vss ───────────────┴─────────────────── outp       outn
```

## Results

Every transistor row is judged on the drawn core's extracted netlist (our own, written by `layout/extract.py` from the GDS), with the bias block and the buffers as schematics and the coil model and wire loads outside the core. The extracted (E) and model (M) figures come from the `signoff run` of each configuration that `.ci/run` made on a clean clone of commit db6e8ff, whose run tree records that commit, and each is the worst over its runs at that corner. Every amplitude, frequency and duty cycle is the mean over the last 40 cycles of its run, and the supply current the mean over its last 40 ns, each accepted only when it moved by at most 1 mV, 200 ppm, 0.2 points or 0.5 % from the window before. The schematic figures of the release before the core was drawn, with their commits, are in `doc/layout_cost.rst`.

The fast corner (ff, 1.26 V, 110 C) cannot be simulated, because the PDK's svaricap model gives a NaN capacitance above about 52.5 C and every run with the varactor stops at its first time point. Its rows are listed in `signoff/pending`, and fast_50c (ff, 1.26 V, 50 C, bcs) stands in. The 110 C column is an estimate on a copy of the extracted core whose varactor substrate pins are tied to their wells, from `make crossings` (startup, tune and bufloop) and `make hot110` (push, clock, model and pnoise), both on commit 5446410 (`doc/crossings.rst`). The sign-off verdict is SIGNOFF OPEN for both configurations.

| Row | Limit | tt | slow | fast_50c | fast 110 C estimate |
|---|---|---|---|---|---|
| startup_amplitude (ns) | at most 200 | 64.6 | 70.6 | 61.9 | 63.6 |
| startup_frequency (ns) | at most 200 | 10.4 | 22.2 | 30.9 | 28.5 |
| cover_low (GHz) | at most 2.2 | 2.101 | 2.050 | 2.152 | 2.156 |
| cover_high (GHz) | at least 2.6 | 2.688 | 2.651 | 2.725 | 2.725 |
| cover_gaps (MHz) | at most 0 | 0 | 0 | 0 | 0 |
| amplitude (V peak) | at least 0.6 | 0.685 | 0.662 | 0.674 | 0.659 |
| pushing (MHz/V) | at most 80, stretch 30 | 13.4 | 12.3 | 13.2 | 11.9 |
| supply_current (mA) | at most 8, tt only | 3.21 | | | |
| clock_typical (% of vdd) | at least 90, tt only | 103.9 | | | |
| clock (% of vdd) | at least 90 | 103.9 | 106.1 | 102.4 | 101.9 |
| clock_settle (ns) | at most 200 | 11.6 | 26.3 | 6.3 | 5.9 |
| duty_mismatch (%) | 47 to 53, 16 samples at tt | 50.16 to 51.11 | | | |
| buffer_stability (deg) | at least 60 | 76.9 | 77.0 | 78.1 | 78.6 |
| phase_noise (dBc/Hz), estimate from .noise and Leeson's equation, M and E | at most -105, stretch -115 | -119.7 | -121.0 | -117.3 | -117.2 |
| model_frequency (%), M against E | at most 1 | 0.188 | 0.230 | 0.161 | 0.154 |
| tail_headroom (V), own row | at least 0.15 | 0.273 | 0.172 | 0.387 | 0.391 |
| tail_headroom_slow (V), own row | at least 0.15, slow only | | 0.172 | | |

The phase-noise figure is the worst of bands 0, 3 and 7, and takes its signal amplitude from the model. The 110 C model and phase-noise figures come from model runs of 150 ns, before the model's runs were lengthened to 300 ns (`doc/failures.rst`), and were not run again. The buffer's loop runs on the buffer schematic alone, which holds no varactor, so its fast column is a real 110 C run.

Band 7, every bank unit on, has the least amplitude everywhere and the least tail headroom at slow. In this release the bias block makes the tail current rise with temperature and in fast process (an rppd across the reference diode takes part of ibias) and makes vbp rise with temperature (an rsil part in its resistor), and the enable switch is six times wider. Band 7's settled amplitude in the 110 C estimate went from 0.597 to 0.659 V, at ff, 1.14 V and 110 C from 0.584 to 0.647 V, and the tail headroom at slow from 0.155 to 0.172 V (commit 28fdb59 against 5446410, `doc/crossings.rst`). Every row is met at every crossing of process, supply, temperature and passives, with the least amplitude 0.640 V at slow with passives bcs.

The drawn core alone is judged by `signoff/oravo_core.toml`, whose row core_amplitude (at least 0.6 V in bands 0 and 7) runs the core_tank bench: the extracted core loaded by the coil model, the straps outside the core and both buffers, with its tail fed by the bias block. It gave 0.764 and 0.709 V at tt, 0.793 and 0.690 V at slow and 0.716 and 0.696 V at fast_50c (bands 0 and 7). The core passes signoff's drc, lvs and pex, and our own LU.b and wide-metal spacing script (`make rules`). The extraction adds 131 fF to ground on tp and 127 fF on tn, over the 100 fF budget, and 60 fF between them.

At tt in band 3 with vtune at 0.6 V, the clock bench gives 2.372 GHz with a differential tank amplitude of 0.731 V peak, and the whole IP draws 3.21 mA enabled and 63.9 uA disabled. The datasheet, `doc/datasheet.rst`, gives the figures by band and corner, start-up and the state of the outputs, the phase-noise method and the model, with plots drawn by `make plots` from the CI run tree of commit 5446410 (`doc/plots.rst`), whose transistor waveforms the later commits do not change.

### Planted faults

Each is a patch that signoff applies to a copy, and each was caught in that CI run and in the one of 5446410.

| Fault | Slip | Caught by |
|---|---|---|
| `tests/faults/narrow_vbp_resistor.patch` | the rppd part of the vbp resistor drawn 1 um wide instead of 2 um | tail_headroom_slow (0.117 V in band 7) |
| `tests/faults/inverted_band2_switch.patch` | the band-2 tail segment's switch gate on band2 instead of band2_n | tail_headroom_slow (0.119 V in band 0) |
| `tests/faults/short_outer_bank_capacitor.patch` | an outer bank capacitor shorted in the layout | lvs (signoff/oravo_core.toml) |

The band-2 switch fault also moves the model. The model bench on a copy of commit 2d2f088 with the patch applied, at the slow corner, gave a tail current of 2.76 mA in band 0 (2.26 mA without the fault) and 2.56 mA in band 7 (3.06 mA), a fitted pair limit imax of 5.96 and 5.64 mA (5.16 and 6.41 mA), and a model amplitude of 0.839 and 0.566 V (0.740 and 0.652 V). That run was not repeated on commit 5446410.

### Time

That `.ci/run` took 25 minutes on 8 cores, with about 153 minutes of simulation summed over its runs against a budget of 220 CPU minutes. The same check on commit 5446410, alone on the machine, took 21 minutes and 136 minutes. The run times below are from each run folder's first and last file times in the run of db6e8ff, so they count waiting for a core as well as computing:

| Bench | Runs | CPU minutes | Longest run (min) |
|---|---|---|---|
| tune | 4 corners, 16 transients each | 48.0 | 16.0 |
| push | 32 | 26.9 | 1.2 |
| clock | 4 corners and 16 mismatch samples | 20.2 | 2.6 |
| core_tank | 8 | 18.2 | 3.1 |
| model | 4 | 15.5 | 5.3 |
| planted faults | 2 + 2 startup runs, and one layout rebuild with lvs | 11.3 | 2.9 |
| startup | 8 | 6.5 | 1.1 |
| pnoise | 4 | 6.4 | 2.2 |
| bufloop | 4 | under 0.1 | |

The fast-corner runs stop at their first time point, so they take almost nothing. The tune, startup, core_tank and clock decks run 275 ns so that the amplitude settles, which lengthened the tune bench most. `make` itself (the clock bench at tt without samples) takes about 3 minutes on one core.

Open items are listed in `signoff/pending`, which CI prints: the fast-corner rows and the core's capacitance budget. Design failures met so far are in `doc/failures.rst`, the design review table with the test that covers each finding is in `doc/design_review.rst`, and the hot corner estimate, the crossings and the tables of tank loss and tail headroom by element are in `doc/crossings.rst`.

The coil is not drawn. It is a five-element pi model (series L and R, feedback capacitance, two unequal shunt capacitances) owned by the Python package in `coil/`, and the core is sized against that model. The core is drawn (`layout/`), and every row is judged on its extracted netlist, with bias and buffers as schematics.

## Ports

| Port | Direction | Range | Notes |
|---|---|---|---|
| vdd | supply | 1.14 to 1.26 V | shared with switching logic |
| vss | ground | 0 V | also the substrate |
| ibias | input | 100 uA sunk by the bench | present whenever vdd is |
| en | input | CMOS | high runs the oscillator, low stops the tail and holds both outputs low |
| band0, band1, band2 | input | CMOS | binary band code, 7 is the lowest band |
| vtune | input | 0.2 to 1.0 V | varactor wells |
| outp, outn | output | CMOS | 20 fF per side |

## Tools

The project needs the `signoff` command, which is the project's sign-off. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`. The other tools are ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), xschem, Magic 8.3, KLayout 0.30, OpenVAF (for the Verilog-A model), GNU make and Python 3.11 with the pinned packages of `requirements.txt` (numpy, scipy, scikit-rf, klayout, matplotlib, pytest and their dependencies). Every package named there is served by the registry, so no substitute was needed.

## Use

`make` netlists the schematics, draws and extracts the core, and runs the main job, the clock bench at the typical corner without mismatch samples. It prints the tank frequency (f_ghz), its amplitude (amp_vpk), the supply current (idd_ma) and the output clock's swing, settle time and duty cycle.

`make test` compiles the Verilog-A model, runs the Python tests, the own layout rule script on the core (`make rules`) and then `signoff run` on every configuration in `signoff/`, and writes the commit and any tracked file that differs from it into each run tree (`build/signoff/NAME/commit.txt`), which `make plots` records. `.ci/run` installs what is missing and calls `make test`, then prints `signoff/pending`.

Other targets:

| Target | Does |
|---|---|
| `make layout` | builds `build/gds/core.gds` from `layout/core.tcl` and writes the core's extracted netlist, printing the layout budget figures |
| `make rules` | checks LU.b and the wide-metal spacing rules on the core (`layout/rules.py`) |
| `make doc/core_layout.png` | draws the layout picture |
| `make model` | compiles `model/oravo_vco.va` with OpenVAF into `build/model/oravo_vco.osdi` |
| `make hot110` | runs the benches once at the fast corner (110 C) on a copy with the varactor well diode bypassed, outside CI (`doc/crossings.rst`); `BENCHES="model pnoise"` picks benches |
| `make crossings` | runs each block's shortest bench (startup, tune, bufloop, bias) once at every crossing of process, supply, temperature and passives in `benches/crossings.toml`, the 110 C ones in the copy that `make hot110` uses, outside CI, into `build/crossings/` with the commit it ran (`doc/crossings.rst`) |
| `make plots` | runs the model's tuning curves at tt, slow and fast_50c into `build/plots/`, draws the datasheet plots in `doc/` from the run tree `RUN` (default `build/signoff/oravo`) and records in `doc/plots.rst` what each was drawn from, outside CI |
| `make blocks` | runs the block benches (bias, varactor C-V, tank capacitance, tank loss by element, tail headroom by element) at tt, slow and fast_50c |
| `make coil`, `make check-coil` | rewrites `spice/coil.spice` from the coil model, or fails if the committed file differs |

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols: core, bias, buffer |
| spice/ | hand-written top level, the generated coil subcircuit, estimated wire loads outside the core |
| layout/ | the Magic script that draws the core, its KLayout steps, the extraction script, the picture script and the own rule script |
| benches/ | ngspice decks, their shared fixture, the post-processing of cycle figures, the command benches for the buffer loop, the model, the phase-noise estimate and the tank loss, the 110 C copy and the crossings configuration with their scripts |
| model/ | the Verilog-A model of the oscillator |
| coil/ | the coil package: pi model, two-port simulation through 50 ohm ports, S to Y, fit, Touchstone reader |
| signoff/ | sign-off configuration, the copy of the locked limits, the pending list |
| doc/ | datasheet and its plots with their script and record, tank capacitance budget, cost of the layout, design review table, design failures, hot corner estimate and crossings |
| tests/ | pytest tests; cases/ holds inputs written here, faults/ the planted faults that signoff applies to a copy |
