# Oravo

Oravo is a 2.2 to 2.6 GHz LC voltage-controlled oscillator on IHP SG13G2, built as hard IP for the clock PLL of a processor. It shares a 1.2 V rail with switching logic, so the figure we watch most is supply pushing. A complementary cross-coupled pair drives a tank made of a lumped coil model, an accumulation varactor array, a fixed MIM capacitor and a 3-bit switched MIM bank. Two AC-coupled self-biased buffers turn the tank voltage into a differential CMOS clock. Beside them sits the first stage of the PLL's feedback divider: a static CMOS divide-by-two that drives the div2p and div2n pins, a second one that divides again into an internal div4 pair, and a delayed reset that holds both with their outputs low until 40 to 120 ns after en rises. A band search in synthesised logic counts the clock against a 50 MHz reference and picks the band code before the PLL's loop closes; with its auto pin low the band pins set the code as before.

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

 outp, outn ──► div2 ──► div2p, div2n (pins) ──► div2 ──► div4p, div4n ──┐
                 ▲                                ▲                      │
 en ──► divreset ┴─────────── rst ────────────────┘                      │
 ref (50 MHz) ──────────────────────────────────────────────────► search ┤
 en, auto, band[2:0], target[7:0] ──────────────────────────────►        ├──► band code to bias and core
                                                                         └──► done, miss
```

## Results

Every transistor row is judged on the drawn core's extracted netlist (our own, written by `layout/extract.py` from the GDS), with the bias block, the buffers, the dividers and their reset as schematics and the coil model and wire loads outside the core. The clock and search benches run the whole IP, the search bench with the band search's RTL in ngspice's d_cosim. The benches that read only the tank (startup, tune, push, core_tank, and the transistor runs of the model and phase-noise benches) run the oscillator and its buffers alone (`oravo_osc` in `spice/oravo.spice`) with the first divider's input at its 6 fF limit and its 2 fF wire on outp and outn, because the dividers' 79 transistors doubled each of those runs; a test keeps `oravo_osc` equal to the oscillator part of `oravo`. The extracted (E) and model (M) figures come from the `signoff run` of each configuration that `.ci/run` made on a clean clone of commit b491e0a, whose run tree records that commit, and each is the worst over its runs at that corner. Every figure of the benches that were there before the band search is the same as in the CI run of dfa6224, the release before. Every amplitude, frequency and duty cycle is the mean over the last 40 cycles of its run, and the supply current the mean over its last 40 ns, each accepted only when it moved by at most 1 mV, 200 ppm, 0.2 points or 0.5 % from the window before. The schematic figures of the release before the core was drawn, with their commits, are in `doc/layout_cost.rst`.

The fast corner (ff, 1.26 V, 110 C) cannot be simulated, because the PDK's svaricap model gives a NaN capacitance above about 52.5 C and every run with the varactor stops at its first time point. Its rows are listed in `signoff/pending`, and fast_50c (ff, 1.26 V, 50 C, bcs) stands in. The 110 C column is an estimate on a copy of the extracted core whose varactor substrate pins are tied to their wells, from `make crossings` (startup, tune and bufloop) and `make hot110` (push, clock, model and pnoise), both on commit 5446410 (`doc/crossings.rst`). The sign-off verdict is SIGNOFF OPEN for both configurations.

| Row | Limit | tt | slow | fast_50c | fast 110 C estimate |
|---|---|---|---|---|---|
| startup_amplitude (ns) | at most 200 | 64.1 | 70.2 | 61.9 | 63.6 |
| startup_frequency (ns) | at most 200 | 10.4 | 22.2 | 30.9 | 28.5 |
| cover_low (GHz) | at most 2.2 | 2.101 | 2.050 | 2.152 | 2.156 |
| cover_high (GHz) | at least 2.6 | 2.688 | 2.651 | 2.725 | 2.725 |
| cover_gaps (MHz) | at most 0 | 0 | 0 | 0 | 0 |
| amplitude (V peak) | at least 0.6 | 0.685 | 0.662 | 0.674 | 0.659 |
| pushing (MHz/V) | at most 80, stretch 30 | 13.3 | 12.2 | 13.1 | 11.9 |
| supply_current (mA), both dividers included | at most 8, tt only | 3.53 | | | |
| clock_typical (% of vdd) | at least 90, tt only | 103.6 | | | |
| clock (% of vdd) | at least 90 | 103.6 | 103.5 | 102.3 | 101.9 |
| clock_settle (ns) | at most 200 | 11.6 | 26.6 | 7.6 | 5.9 |
| duty_mismatch (%) | 47 to 53, 16 samples at tt | 49.35 to 51.01 | | | |
| buffer_stability (deg) | at least 60 | 76.9 | 77.0 | 78.1 | 78.6 |
| phase_noise (dBc/Hz), estimate from .noise and Leeson's equation, M and E | at most -105, stretch -115 | -119.7 | -121.0 | -117.3 | -117.2 |
| model_frequency (%), M against E | at most 1 | 0.188 | 0.229 | 0.161 | 0.154 |
| tail_headroom (V), own row | at least 0.15 | 0.272 | 0.172 | 0.387 | 0.391 |
| tail_headroom_slow (V), own row | at least 0.15, slow only | | 0.172 | | |

The 110 C estimate of the clock rows and supply current was made before the dividers were added and was not run again. The dividers' own rows, on the schematics of div2 and divreset, are below. The divider bench holds no varactor, so its fast column is a real 110 C run; the clock bench holds the oscillator, so its fast corner is not simulated.

| Own row | Bench | Limit | tt | slow | fast_50c | fast (110 C) |
|---|---|---|---|---|---|---|
| div_early_edges (edges before the clock is valid, after both rises of en) | clock | 0 | 0 | 0 | 0 | not simulated |
| div2_duty_mismatch (%), div2p and div2n | clock | 47 to 53, 16 samples at tt | 48.00 to 52.12 | | | |
| div_errors (periods at 3.2 GHz not two or four input periods) | divider | 0 | 0 | 0 | 0 | 0 |
| div_duty (%), farthest of the four outputs from 50 % | divider | 47 to 53 | 51.82 | 52.68 | 51.07 | 50.99 |
| div_current (mA), both dividers at 2.4 GHz | divider | at most 0.5 | 0.270 | 0.249 | 0.295 | 0.300 |
| div_input_load (fF) | divider | at most 6 | 5.38 | 5.16 | 5.64 | 5.63 |
| reset_release (ns after en rises) | divider | 40 to 120 | 68.6 | 86.4 | 54.7 | 56.0 |
| reset_assert (ns after en falls) | divider | at most 5 | 0.64 | 0.83 | 0.51 | 0.54 |

The band search's own rows follow. The logic and flow benches have no corner of their own (the logic bench's table holds tt, slow and fast_50c, the flow times the slow and fast libraries), and the search bench runs the whole IP with the core extracted and the RTL in ngspice's d_cosim, so its fast corner is not simulated. The searchmodel bench takes the model's parameters from block runs that hold the varactor, so its fast corner is not simulated either.

| Own row | Bench | Limit | tt | slow | fast_50c |
|---|---|---|---|---|---|
| reset_unknown (unknown or floating outputs after reset) | logic | 0 | 0 | | |
| logic_failures (targets 164 to 220 at three corners, three div4 phases, three div4n skews) | logic | 0 | 0 | | |
| logic_case_failures (ref absent, auto or en falling mid-search, dead oscillator) | logic | 0 | 0 | | |
| search_cycles_max (ref cycles from en to done) | logic | at most 60 | 55 | | |
| search_misses (targets 2.2 to 2.6 GHz outside the chosen band, model) | searchmodel | 0 | 0 | 0 | 0 |
| search_time (ns from en to done, target 192) | search | at most 1200 | 875.1 | 875.1 | 875.1 |
| search_reach (MHz inside the chosen band) | search | at least 0 | 23.2 (band 2) | 60.1 (band 2) | 47.0 (band 3) |
| search_miss | search | 0 | 0 | 0 | 0 |
| flow_violations (routing DRC and antenna) | flow | 0 | 0 | | |
| flow_setup_slack (ns, slow library, 5 % derate) | flow | at least 0 | 0.165 | | |
| flow_hold_slack (ns, fast library, 5 % derate) | flow | at least 0 | 0.122 | | |

The search bench steps vtune to 0.2 and then 1.0 V after done and reads the settled frequency at each, and its ranges agree with the tune bench's to within 1 MHz. It runs at an 8 ps time step with ngspice's default trapezoidal method and tolerances, where the other whole-IP benches take 4 ps with gear and reltol=1e-4 (`doc/failures.rst`). The datasheet's section on the band search gives the sequence, its ports, what it does in each error case and the flow's figures.

div2p starts 68.7 ns after en at tt, 86.9 ns at slow and 54.8 ns at fast_50c in the clock bench, after 20 ns of en low it starts again after the same delay, and both outputs stay low until then. The first rise of each divider output after the reset releases follows the reset, at no particular phase of the clock, so its first period may be short; the divider bench counts periods from each output's second rise. While en is low the IP draws 63.9 uA at tt, as before the dividers. The datasheet's section on the first divider gives the timing plot and the nominal duty cycles.

The phase-noise figure is the worst of bands 0, 3 and 7, and takes its signal amplitude from the model. The 110 C model and phase-noise figures come from model runs of 150 ns, before the model's runs were lengthened to 300 ns (`doc/failures.rst`), and were not run again. The buffer's loop runs on the buffer schematic alone, which holds no varactor, so its fast column is a real 110 C run.

Band 7, every bank unit on, has the least amplitude everywhere and the least tail headroom at slow. In this release the bias block makes the tail current rise with temperature and in fast process (an rppd across the reference diode takes part of ibias) and makes vbp rise with temperature (an rsil part in its resistor), and the enable switch is six times wider. Band 7's settled amplitude in the 110 C estimate went from 0.597 to 0.659 V, at ff, 1.14 V and 110 C from 0.584 to 0.647 V, and the tail headroom at slow from 0.155 to 0.172 V (commit 28fdb59 against 5446410, `doc/crossings.rst`). Every row is met at every crossing of process, supply, temperature and passives, with the least amplitude 0.640 V at slow with passives bcs.

The drawn core alone is judged by `signoff/oravo_core.toml`, whose row core_amplitude (at least 0.6 V in bands 0 and 7) runs the core_tank bench: the extracted core loaded by the coil model, the straps outside the core and both buffers, with its tail fed by the bias block. It gave 0.764 and 0.709 V at tt, 0.793 and 0.690 V at slow and 0.716 and 0.696 V at fast_50c (bands 0 and 7). The core passes signoff's drc, lvs and pex, and our own LU.b and wide-metal spacing script (`make rules`). The extraction adds 131 fF to ground on tp and 127 fF on tn, over the 100 fF budget, and 60 fF between them.

At tt in band 3 with vtune at 0.6 V, the clock bench gives 2.372 GHz with a differential tank amplitude of 0.731 V peak, and the whole IP draws 3.53 mA enabled, of which about 0.32 mA goes to the dividers, and 63.9 uA disabled. The datasheet, `doc/datasheet.rst`, gives the figures by band and corner, start-up and the state of the outputs, the phase-noise method and the model, with plots drawn by `make plots` from the CI run tree of commit dfa6224 (`doc/plots.rst`). The tuning plot is missing in this release: the model's curve runs at tt and slow failed their frequency settling check. In the tt run the model's frequency depends on the time step by about 0.2 %; the cause is open (`doc/failures.rst`).

### Planted faults

Each is a patch that signoff applies to a copy, and each was caught in that CI run. The circuit and layout faults were also caught in the run of 5446410.

| Fault | Slip | Caught by |
|---|---|---|
| `tests/faults/narrow_vbp_resistor.patch` | the rppd part of the vbp resistor drawn 1 um wide instead of 2 um | tail_headroom_slow (0.117 V in band 7) |
| `tests/faults/inverted_band2_switch.patch` | the band-2 tail segment's switch gate on band2 instead of band2_n | tail_headroom_slow (0.119 V in band 0) |
| `tests/faults/short_outer_bank_capacitor.patch` | an outer bank capacitor shorted in the layout | lvs (signoff/oravo_core.toml) |
| `tests/faults/early_count_read.patch` | the band search reads each count on the ref edge that closes the window, while both synchronisers still pass div4 edges | logic_failures (540 targets) |

The band-2 switch fault also moves the model. The model bench on a copy of commit 2d2f088 with the patch applied, at the slow corner, gave a tail current of 2.76 mA in band 0 (2.26 mA without the fault) and 2.56 mA in band 7 (3.06 mA), a fitted pair limit imax of 5.96 and 5.64 mA (5.16 and 6.41 mA), and a model amplitude of 0.839 and 0.566 V (0.740 and 0.652 V). That run was not repeated on commit 5446410.

### Time

That `.ci/run` took 42 minutes (42:17) on 8 cores and 261 CPU minutes (user and system time of the whole job, with the Python tests, the build and the stock flow), against the plan's budget of 220 CPU minutes and about 30 minutes. The band search's benches added about 50 CPU minutes to the 219 of the release before, and the overrun is listed in `signoff/pending` with the ways tried to make room (`doc/failures.rst`). The run times below are from each run folder's first and last file times in that run, so they count waiting for a core as well as computing:

| Bench | Runs | CPU minutes | Longest run (min) |
|---|---|---|---|
| tune | 4 corners, 8 pairs each | 58.7 | 2.6 (fast_50c, pair 2) |
| clock | 4 corners and 16 mismatch samples, whole IP with both dividers | 55.7 | 8.6 (fast_50c) |
| push | 32 | 32.2 | 1.4 |
| searchmodel | 4 | 26.7 | 9.2 (fast_50c) |
| model | 4 | 19.5 | 6.6 |
| search | 4, whole IP with the logic | 18.0 | 6.1 (fast_50c) |
| startup | 8, and 4 for the planted faults | 12.0 | 1.2 |
| divider | 4 | 11.1 | 2.8 |
| core_tank | 8 | 9.2 | 1.6 |
| pnoise | 4 | 8.6 | 3.0 |
| logic | 4, and 4 for the planted logic fault | 0.5 | 0.1 |
| flow, bufloop | 4 each | under 0.1 | |

The stock flow itself runs in the build (`make flow`, before `signoff run`) and took 3 minutes of wall time and 5.3 CPU minutes with two threads when it was run alone on the work tree of that commit. The Python tests take 3 minutes. The longest single run is the searchmodel bench's at fast_50c (9.2 minutes), whose block runs for the model's parameters in all eight bands take most of it. signoff starts runs in the order of the benches in the configuration, and in that run the search bench's runs started 30 minutes in and ended the check. Listing the band search's benches first was tried in the CI run of commit 5f134e4 and gave 43:46 and 281 CPU minutes, so the order was put back. The CI run of commit 2232f36, in the order of b491e0a and with the same figures, then took 45:00 and 279 CPU minutes, every bench a few percent slower than in the run of b491e0a, so the spread between runs on this machine is as large as what the order changed. The fast-corner runs stop at their first time point, so they take almost nothing. The dividers and their reset add 79 transistors to the oscillator's 59 transistors and 10 varactors, and a whole-IP run takes about twice as long with them, which is why the benches that read only the tank run `oravo_osc`. `make` itself (the clock bench at tt without samples, whole IP) takes about 9 minutes on one core: the clock bench's tt run took 8.6 minutes in the CI run of 8b4ed44, where it shared the machine with other runs.

Open items are listed in `signoff/pending`, which CI prints: the fast-corner rows, the core's capacitance budget, the CPU time of the whole check, and the drawn bias, buffer and divider leaves, which come in a later release. Design failures met so far are in `doc/failures.rst`, the design review table with the test that covers each finding is in `doc/design_review.rst`, and the hot corner estimate, the crossings and the tables of tank loss and tail headroom by element are in `doc/crossings.rst`.

The coil is not drawn. It is a five-element pi model (series L and R, feedback capacitance, two unequal shunt capacitances) owned by the Python package in `coil/`, and the core is sized against that model. The core is drawn (`layout/`), and every row is judged on its extracted netlist, with bias, buffers, dividers and the dividers' reset as schematics.

## Ports

| Port | Direction | Range | Notes |
|---|---|---|---|
| vdd | supply | 1.14 to 1.26 V | shared with switching logic |
| vss | ground | 0 V | also the substrate |
| ibias | input | 100 uA sunk by the bench | present whenever vdd is |
| en | input | CMOS | high runs the oscillator, low stops the tail and holds both outputs low. Held low while vdd comes up, and raised at least 80 ns after vdd and ibias reach their levels (power-up run at slow on commit ded3689, datasheet's section on enable) |
| band0, band1, band2 | input | CMOS | binary band code, 7 is the lowest band, used while auto is low |
| vtune | input | 0.2 to 1.0 V | varactor wells |
| outp, outn | output | CMOS | 20 fF per side, plus the first divider's input (under 6 fF, divider bench) and its 2 fF wire |
| div2p, div2n | output | CMOS | outp divided by two and its complement, 10 fF per side; both low while en is low and until the reset releases, 40 to 120 ns after en rises |
| ref | input | CMOS, 50 MHz | band search reference, present whenever auto is high |
| auto | input | CMOS | high: the band search sets the code when en rises (or auto rises with en high); low: band0 to band2 set it |
| target[7:0] | input | CMOS | expected count, 4N for a PLL ratio of N (192 for 2.4 GHz) |
| done, miss | output | CMOS | the search has ended, and with miss the target was out of range or not reached; low while en or auto is low |

## Tools

The project needs the `signoff` command, which is the project's sign-off. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`. The other tools are ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), xschem, Magic 8.3, KLayout 0.30, OpenVAF (for the Verilog-A model), Icarus Verilog 13 (the logic bench, and ngspice's d_cosim through its ivlng library), Yosys with its built-in slang front end, the PDK's stock OpenROAD flow under `$FLOW_HOME` with OpenROAD and OpenSTA, GNU make and Python 3.11 with the pinned packages of `requirements.txt` (numpy, scipy, scikit-rf, klayout, matplotlib, pytest and their dependencies). Every package named there is served by the registry, so no substitute was needed.

## Use

`make` netlists the schematics, draws and extracts the core, and runs the main job, the clock bench at the typical corner without mismatch samples. It prints the tank frequency (f_ghz), its amplitude (amp_vpk), the supply current (idd_ma) and the output clock's swing, settle time and duty cycle.

`make test` compiles the Verilog-A model and the band search for d_cosim, runs the stock flow on the band search (`make flow`), runs the Python tests, the own layout rule script on the core (`make rules`) and then `signoff run` on every configuration in `signoff/`, and writes the commit and any tracked file that differs from it into each run tree (`build/signoff/NAME/commit.txt`), which `make plots` records. `.ci/run` installs what is missing and calls `make test`, then prints `signoff/pending`.

Other targets:

| Target | Does |
|---|---|
| `make layout` | builds `build/gds/core.gds` from `layout/core.tcl` and writes the core's extracted netlist, printing the layout budget figures |
| `make rules` | checks LU.b and the wide-metal spacing rules on the core (`layout/rules.py`) |
| `make doc/core_layout.png` | draws the layout picture |
| `make model` | compiles `model/oravo_vco.va` with OpenVAF into `build/model/oravo_vco.osdi` |
| `make logic` | compiles the band search's Icarus testbench into `build/logic/`, which the logic bench runs and refuses when it is older than its sources |
| `make cosim` | compiles the band search with its d_cosim wrapper for the search and searchmodel benches |
| `make flow` | runs the stock OpenROAD flow on the band search into `build/flow/` and prints its violations and slacks (`flow/run.sh`) |
| `make hot110` | runs the benches once at the fast corner (110 C) on a copy with the varactor well diode bypassed, outside CI (`doc/crossings.rst`); `BENCHES="model pnoise"` picks benches |
| `make crossings` | runs each block's shortest bench (startup, tune, bufloop, bias, divider) once at every crossing of process, supply, temperature and passives in `benches/crossings.toml`, the 110 C ones in the copy that `make hot110` uses, outside CI, into `build/crossings/` with the commit it ran (`doc/crossings.rst`) |
| `make plots` | runs the model's tuning curves at tt, slow and fast_50c into `build/plots/`, draws the datasheet plots in `doc/` from the run tree `RUN` (default `build/signoff/oravo`) and records in `doc/plots.rst` what each was drawn from, outside CI |
| `make blocks` | runs the block benches (bias, varactor C-V, tank capacitance, tank loss by element, tail headroom by element) at tt, slow and fast_50c |
| `make coil`, `make check-coil` | rewrites `spice/coil.spice` from the coil model, or fails if the committed file differs |

## Layout of the repository

| Folder | Contents |
|---|---|
| rtl/ | the band search in SystemVerilog: oravo_search (sequence and choice), phase_counter (one div4 phase's counter), sync2 |
| flow/ | the stock OpenROAD flow's configuration, constraints and the script that runs it and times the result at one library at a time |
| xschem/ | leaf schematics and symbols: core, bias, buffer, div2 (divide-by-two), divreset (the dividers' delayed reset) |
| spice/ | hand-written top level, the generated coil subcircuit, estimated wire loads outside the core |
| layout/ | the Magic script that draws the core, its KLayout steps, the extraction script, the picture script and the own rule script |
| benches/ | ngspice decks, their shared fixture, the post-processing of cycle figures, the command benches for the buffer loop, the model, the phase-noise estimate, the tank loss, the band search's logic testbench, the model's search and the flow's figures, the d_cosim wrapper, the 110 C copy and the crossings configuration with their scripts |
| model/ | the Verilog-A model of the oscillator |
| coil/ | the coil package: pi model, two-port simulation through 50 ohm ports, S to Y, fit, Touchstone reader |
| signoff/ | sign-off configuration, the copy of the locked limits, the pending list |
| doc/ | datasheet and its plots with their script and record, tank capacitance budget, cost of the layout, design review table, design failures, hot corner estimate and crossings |
| tests/ | pytest tests; cases/ holds inputs written here, faults/ the planted faults that signoff applies to a copy |
