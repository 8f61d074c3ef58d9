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

## Results

All figures are from the transistor schematics (core, bias and buffer netlisted from xschem, with the coil model and the estimated wire loads), none from an extracted layout or the model. They come from the `signoff run signoff/oravo.toml` that `.ci/run` made on a clean clone of commit eb4ca8a, whose circuits and benches are the ones described here, and each row is the worst value over its runs at that corner. The fast corner of the specification (ff, 1.26 V, 110 C) cannot be simulated, because the kit's svaricap model gives a NaN capacitance above about 55 C and every run with the varactor stops at its first time point. The project therefore adds a stand-in corner, fast_50c (ff, 1.26 V, 50 C, bcs), and lists the fast-corner rows in `signoff/pending`. The sign-off verdict is SIGNOFF OPEN.

| Row | Limit | tt | slow | fast (110 C) | fast_50c |
|---|---|---|---|---|---|
| startup_amplitude (ns) | at most 200 | 64.0 | 65.9 | no value | 61.2 |
| startup_frequency (ns) | at most 200 | 10.3 | 19.3 | no value | 32.3 |
| cover_low (GHz) | at most 2.2 | 2.082 | 2.025 | no value | 2.139 |
| cover_high (GHz) | at least 2.6 | 2.707 | 2.656 | no value | 2.760 |
| cover_gaps (MHz) | at most 0 | 0 | 0 | no value | 0 |
| amplitude (V peak) | at least 0.6 | 0.684 | 0.678 | no value | 0.666 |
| pushing (MHz/V) | at most 80, stretch 30 | 15.5 | 16.3 | no value | 15.1 |
| supply_current (mA) | at most 8, tt only | 3.13 | | | |
| clock_typical (% of vdd) | at least 90, tt only | 104.0 | | | |
| clock (% of vdd) | at least 90 | 104.0 | 106.3 | no value | 102.4 |
| clock_settle (ns) | at most 200 | 11.5 | 27.8 | no value | 4.9 |
| duty_mismatch (%) | 47 to 53, 16 samples at tt | 50.93 to 51.79 | | | |
| buffer_stability (deg) | at least 60 | 76.1 | 76.2 | 77.8 | 77.2 |
| tail_headroom (V), own row | at least 0.15 | 0.276 | 0.163 | no value | 0.396 |
| phase_noise, model_frequency | | not built | | | |

At tt in band 3 with vtune at 0.6 V, the clock bench gives 2.367 GHz with a differential tank amplitude of 0.736 V peak, and the whole IP draws 3.13 mA. The output duty cycle stays within 50.9% to 51.8% over the 16 mismatch samples, which run all three clock points (band 3 at mid tuning, band 0 at vtune_max, band 7 at vtune_min).

That `.ci/run` took about 17 minutes on 8 cores, of which the sign-off run took 16.5 minutes (about 128 CPU minutes). The tune deck, 16 transients in series, is the longest single run at about 11 minutes a corner. One slow-corner transient of the whole IP (the startup bench, 250 ns, band 7) took 73 s in that run, with other runs sharing the cores. The block benches behind the design review (bias, varactor C-V, tank capacitance) are run by `make blocks`, and their figures are in `doc/capacitance.rst`.

In the slow corner the first operating point of every whole-IP transient is reached only by ngspice's transient fallback, which signoff notes. In a scratch run the same deck converged directly when the kit's OSDI libraries were loaded in the kit's own order (psp103 before mosvar), so the order in signoff's `.spiceinit` appears to be the cause. The fallback converged in every run and no figure depends on it.

Open items are listed in `signoff/pending`, which CI prints: the fast-corner rows, the Verilog-A model and the phase-noise bench, the drawn and extracted core, the crossings runs and the planted faults. Design failures met so far are in `doc/failures.rst`, and the design review table with the test that covers each finding is in `doc/design_review.rst`.

## Tools

The project needs the `signoff` command, which is the project's sign-off. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`. The other tools are ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), xschem, Magic 8.3, KLayout 0.30, GNU make and Python 3.11 with the pinned packages of `requirements.txt` (numpy, scipy, scikit-rf, klayout, pytest and their dependencies). Every package named there is served by the registry, so no substitute was needed.

## Use

`make` netlists the schematics, draws and extracts the core, and runs the main job, the clock bench at the typical corner without mismatch samples. It prints the tank frequency (f_ghz), its amplitude (amp_vpk), the supply current (idd_ma) and the output clock's swing, settle time and duty cycle.

`make test` runs the Python tests, the own layout rule script on the core (`make rules`) and then `signoff run` on every configuration in `signoff/`. `.ci/run` installs what is missing and calls `make test`, then prints `signoff/pending`.

Other targets:

| Target | Does |
|---|---|
| `make layout` | builds `build/gds/core.gds` from `layout/core.tcl` and writes the core's extracted netlist, printing the layout budget figures |
| `make rules` | checks LU.b and the wide-metal spacing rules on the core (`layout/rules.py`) |
| `make doc/core_layout.png` | draws the layout picture |
| `make hot110` | runs every bench once at the fast corner (110 C) on a copy with the varactor well diode bypassed, outside CI (`doc/crossings.rst`) |
| `make blocks` | runs the block benches (bias, varactor C-V, tank capacitance) at tt, slow and fast_50c |
| `make coil`, `make check-coil` | rewrites `spice/coil.spice` from the coil model, or fails if the committed file differs |

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols: core, bias, buffer |
| spice/ | hand-written top level, the generated coil subcircuit, estimated wire loads outside the core |
| layout/ | the Magic script that draws the core, its KLayout steps, the extraction script, the picture script and the own rule script |
| benches/ | ngspice decks, their shared fixture, and the post-processing of cycle figures |
| coil/ | the coil package: pi model, two-port simulation through 50 ohm ports, S to Y, fit, Touchstone reader |
| signoff/ | sign-off configuration, the copy of the locked limits, the pending list |
| doc/ | tank capacitance budget, design review table, design failures, hot corner estimate and crossings, layout picture |
| tests/ | pytest tests; cases/ holds inputs written here, faults/ the planted faults that signoff applies to a copy |
