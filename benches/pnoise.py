#!/usr/bin/env python3
"""Phase noise at 1 MHz offset, an estimate from .noise and Leeson's equation."""

import math
import os
import subprocess
import sys

import numpy as np

import bufloop
import vcomodel
from bufloop import device, extract_subckt, join_continuations

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = os.path.join(ROOT, "spice", "oravo.spice")

BANDS = (0, 3, 7)
OFFSET_HZ = 1e6
BOLTZMANN = 1.380649e-23

SWEEP_START = 1.6e9
SWEEP_STOP = 3.4e9
SWEEP_POINTS = 901

PAIRS = ("XMN1", "XMN2", "XMP1", "XMP2")
TANK_RESISTOR_MODEL = "rppd"

# The varactor's well diode in the installed kit goes singular above this
VARACTOR_MAX_C = 52.4

SUMMARY = (
    "l1m_dbc is an estimate from .noise and Leeson's equation without a flicker corner, "
    "because ngspice has no periodic noise analysis and its devices are silent in transient",
    "G is the tank's loss at bias with the pairs' gates held at DC, so it holds the coil, "
    "straps, varactors, bank, poly resistors, buffer inputs and the pairs' output conductance",
    "G leaves out the large-signal loss (pairs in triode, varactors across their C-V) and "
    "the pairs' gate-side loading, so QL reads high",
    "F comes from the core held at bias, so it leaves out the noise that the pairs' switching "
    "folds in from the tail and from 2 f0",
    "QL is taken at the tank's small-signal resonance, F and Leeson's f0 at the model's frequency",
)


class BenchError(Exception):
    pass


# Leeson

def signal_power(amp_vpk, conductance):
    """Power that a differential amplitude of amp_vpk dissipates in the tank's loss."""
    return amp_vpk ** 2 * conductance / 2


def noise_factor(density, conductance, temp_k):
    return density / (4 * BOLTZMANN * temp_k * conductance)


def leeson_dbc(f0, q_loaded, factor, psig_w, temp_k, offset=OFFSET_HZ):
    """Leeson's estimate of single-sideband phase noise in dBc/Hz, without a flicker corner."""
    if min(f0, q_loaded, factor, psig_w, temp_k, offset) <= 0:
        raise BenchError("Leeson's equation needs positive f0, QL, F, Psig, T and offset")
    spread = (f0 / (2 * q_loaded * offset)) ** 2
    return 10 * math.log10(2 * factor * BOLTZMANN * temp_k / psig_w * (1 + spread))


def worst_band(figures):
    """The band with the highest phase-noise estimate, and that estimate."""
    if not figures:
        raise BenchError("no band was measured")
    band = max(figures, key=lambda code: figures[code])
    return band, figures[band]


# Tank

def resonance(freq, susceptance):
    """Frequency where B rises through zero, and dB/dw there."""
    freq = np.asarray(freq, dtype=float)
    susceptance = np.asarray(susceptance, dtype=float)
    if len(freq) < 5 or len(freq) != len(susceptance):
        raise BenchError("the tank sweep is too short")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(susceptance))):
        raise BenchError("the tank sweep holds values that are not finite")
    if np.any(np.diff(freq) <= 0):
        raise BenchError("the tank sweep's frequencies do not rise")

    rising = np.where((susceptance[:-1] < 0) & (susceptance[1:] >= 0))[0]
    if len(rising) != 1:
        raise BenchError(f"the susceptance rises through zero {len(rising)} times "
                         f"between {freq[0] / 1e9:.2f} and {freq[-1] / 1e9:.2f} GHz, not once")

    # quadratic over the points nearest the crossing
    k = rising[0]
    window = slice(max(k - 3, 0), min(k + 5, len(freq)))
    omega = 2 * np.pi * freq[window]
    centre = 2 * np.pi * freq[k]
    a, b, c = np.polyfit(omega - centre, susceptance[window], 2)
    roots = np.roots([a, b, c]) if abs(a) > 0 else np.array([-c / b])
    roots = roots[np.isreal(roots)].real
    span = 2 * np.pi * (freq[k + 1] - freq[k])
    roots = roots[(roots >= -span * 1e-6) & (roots <= span * (1 + 1e-6))]
    if len(roots) != 1:
        raise BenchError("cannot place the zero of the susceptance")
    slope = 2 * a * roots[0] + b
    if slope <= 0:
        raise BenchError("the susceptance does not rise at resonance")
    return (centre + roots[0]) / (2 * np.pi), slope


def loaded_q(f0, slope, conductance):
    if conductance <= 0:
        raise BenchError(f"tank loss conductance {conductance:.4g} S is not positive")
    return math.pi * f0 * slope / conductance


def read_admittance(path):
    """Frequency and Y from a wrdata table of real(y) and imag(y)."""
    if not os.path.exists(path):
        raise BenchError(f"ngspice wrote no {os.path.basename(path)}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{os.path.basename(path)} is garbled: {error}") from None
    if data.shape[0] < 5 or data.shape[1] != 3 or not np.all(np.isfinite(data)):
        raise BenchError(f"{os.path.basename(path)} is malformed")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


# Noise

def parse_noise(text, f0):
    """Device totals of the noise1 plot (A/rtHz) and the total density (A^2/Hz).

    ngspice lists each device's total and its parts (NAME_thermal, NAME_idid ...),
    so a name whose leading part is another listed name is a part and is dropped.
    """
    values = []
    for line in text.splitlines():
        if not line.strip():
            continue
        if " = " not in line:
            raise BenchError(f"unreadable noise line: {line.strip()[:80]}")
        name, value = line.rsplit(" = ", 1)
        try:
            values.append((name.strip(), float(value)))
        except ValueError:
            raise BenchError(f"unreadable noise value: {line.strip()[:80]}") from None

    bad = [name for name, value in values if not math.isfinite(value) or value < 0]
    if bad:
        raise BenchError(f"negative or non-finite noise from {', '.join(bad[:4])}")

    table = dict(values)
    for name in ("frequency", "onoise_spectrum"):
        if name not in table:
            raise BenchError(f"noise output has no {name}")
    if abs(table["frequency"] / f0 - 1) > 1e-6:
        raise BenchError(f"noise output is at {table['frequency']:.6g} Hz, not {f0:.6g} Hz")

    names = {name for name, _ in values if name.startswith("onoise_") and name != "onoise_spectrum"}

    def is_part(name):
        cut = len(name)
        while True:
            cut = name.rfind("_", 0, cut)
            if cut <= len("onoise"):
                return False
            if name[:cut] in names:
                return True

    totals = {name[len("onoise_"):]: table[name] for name in names if not is_part(name)}
    density = table["onoise_spectrum"] ** 2
    summed = sum(value ** 2 for value in totals.values())
    if density <= 0 or abs(summed / density - 1) > 1e-3:
        raise BenchError(f"device noise adds to {summed:.4g} A^2/Hz, the total is {density:.4g}")
    return totals, density


def read_noise(path, f0):
    if not os.path.exists(path):
        raise BenchError(f"ngspice wrote no {os.path.basename(path)}")
    with open(path) as handle:
        return parse_noise(handle.read(), f0)


def resistor_share(totals, density, instance, resistors):
    """Share of the density that the listed resistors of the core instance make."""
    if not resistors:
        raise BenchError("the core holds no poly resistor on the tank")
    found = {}
    for name, value in totals.items():
        path = name.lower().split(".")
        if len(path) > 2 and path[1] == instance and path[2] in resistors:
            found[path[2]] = found.get(path[2], 0.0) + value ** 2
    missing = sorted(set(resistors) - set(found))
    if missing:
        raise BenchError(f"no noise listed for {', '.join(missing[:4])}")
    silent = sorted(name for name, value in found.items() if value <= 0)
    if silent:
        raise BenchError(f"poly resistors make no noise: {', '.join(silent[:4])}")
    return sum(found.values()) / density


# Netlists

def tank_resistors(netlist_text):
    """Lower-case names of the rppd instances in the core."""
    _, body = extract_subckt(netlist_text, "core")
    names = []
    for line in body:
        parsed = device(line)
        if parsed and parsed[2] == TANK_RESISTOR_MODEL:
            names.append(parsed[0].lower())
    return names


def core_lines(netlist_text):
    """Each joined line of a netlist, its words, and whether it lies inside the core subcircuit."""
    inside = False
    for line in join_continuations(netlist_text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "core"
        elif head == ".ends":
            inside = False
        yield line, words, inside


def frozen_core(netlist_text):
    """The netlist with each pair's gate held at its DC level through 1 H and 1 uF.

    The bias point is unchanged, while at RF the pairs keep their output
    conductance and drain capacitance but give no gain.
    """
    out = []
    moved = set()
    for line, words, inside in core_lines(netlist_text):
        if inside and words[0].upper() in PAIRS:
            name = words[0].lower()
            gate = words[2]
            words[2] = f"frozen_{name}"
            out.append(" ".join(words))
            out.append(f"lfrozen_{name} frozen_{name} {gate} 1")
            out.append(f"cfrozen_{name} frozen_{name} vss 1u")
            moved.add(words[0].upper())
            continue
        out.append(line)
    if moved != set(PAIRS):
        raise BenchError(f"core lacks pair devices {', '.join(sorted(set(PAIRS) - moved))}")
    return "\n".join(out) + "\n"


def top_level(band, vdd, vtune, ibias, cload):
    """The oscillator's top level (oravo_osc) laid flat, so that tp and tn are top-level nets, with the
    first divider's input load (8 fF a side with its wire) as in benches/fixture.spice."""
    with open(TOP) as handle:
        text = handle.read()
    includes = []
    for line in join_continuations(text):
        words = line.split()
        if words[0].lower() == ".include":
            includes.append(".include " + os.path.join(os.path.dirname(TOP), words[1].strip("\"'")))
    ports, body = extract_subckt(text, "oravo_osc")
    instances = [device(line) for line in body]
    core = [parsed[0].lower() for parsed in instances if parsed and parsed[2] == "core"]
    if len(core) != 1:
        raise BenchError("the top level must hold one core")
    expected = {"vdd", "vss", "ibias", "en", "band0", "band1", "band2", "vtune", "outp", "outn"}
    if {p.lower() for p in ports} != expected:
        raise BenchError(f"oravo_osc has ports {ports}")

    bits = [vdd * ((band >> k) & 1) for k in range(3)]
    bench = f"""vground vss 0 0
vsup vdd 0 {vdd}
iref ibias 0 {ibias}
rref ibias 0 1meg
cref ibias 0 1p
ven enable 0 {vdd}
ren enable en 100
vb0 bit0 0 {bits[0]}
vb1 bit1 0 {bits[1]}
vb2 bit2 0 {bits[2]}
rb0 bit0 band0 1k
rb1 bit1 band1 1k
rb2 bit2 band2 1k
vvt tune 0 {vtune}
rvt tune vtune 1k
cvt vtune 0 10p
cp outp 0 {cload}
cn outn 0 {cload}
cdivp outp 0 8f
cdivn outn 0 8f
"""
    return "\n".join(includes + body) + "\n" + bench, core[0]


def admittance_deck(header, netlist, top, table):
    return f"""pnoise: differential admittance of the tank at bias
.include {header}
.include {netlist}
{top}
iport tn tp dc 0 ac 1
.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
op
wrdata {table}_op.txt v(tp) v(tn) i(vsup)
ac lin {SWEEP_POINTS} {SWEEP_START} {SWEEP_STOP}
let y = 1/(v(tp) - v(tn))
wrdata {table}.txt real(y) imag(y)
quit
.endc
.end
"""


def noise_deck(header, netlist, top, f0):
    # noise needs an input source, and this one reaches nothing
    return f"""pnoise: short-circuit noise current between tp and tn at bias
.include {header}
.include {netlist}
{top}
vshort tp tn 0
hsense sense 0 vshort 1
vinput input 0 dc 0 ac 1
rinput input 0 1k
.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
op
wrdata noise_op.txt v(tp) v(tn) i(vsup)
noise v(sense) vinput lin 1 {f0:.9e} {f0:.9e} 1
setplot noise1
print all > noise.txt
quit
.endc
.end
"""


# Simulation

def run_deck(folder, name, text, outputs):
    for output in outputs:
        if os.path.exists(os.path.join(folder, output)):
            os.remove(os.path.join(folder, output))
    with open(os.path.join(folder, name + ".sp"), "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder,
                            capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(log)
    errors = [line for line in log.splitlines()
              if line.lower().startswith("error") or "fatal" in line.lower()
              or "aborted" in line.lower()]
    if result.returncode or errors:
        raise BenchError(f"ngspice failed in {name} ({result.returncode}): {' | '.join(errors[:3])}")


def bias_point(path):
    """Tank nodes and supply current from an op table."""
    if not os.path.exists(path):
        raise BenchError(f"ngspice wrote no {os.path.basename(path)}")
    with open(path) as handle:
        lines = handle.read().split("\n")
    names = lines[0].split()
    try:
        row = [float(word) for word in lines[1].split()]
        tp, tn, supply = (row[names.index(name)] for name in ("v(tp)", "v(tn)", "i(vsup)"))
    except (IndexError, ValueError):
        raise BenchError(f"{os.path.basename(path)} is malformed") from None
    if not all(math.isfinite(value) for value in (tp, tn, supply)):
        raise BenchError(f"{os.path.basename(path)} holds values that are not finite")
    if abs(tp - tn) > 1e-3:
        raise BenchError(f"bias point is not symmetric (tp {tp:.4f} V, tn {tn:.4f} V)")
    if -supply < 0.5e-3:
        raise BenchError(f"supply current {-supply * 1e3:.3f} mA, the tail is not running")
    return tp, -supply


def model_points(folder, header, netlist, vtune, vdd):
    """Differential amplitude and frequency of each band from the Verilog-A model at this corner."""
    try:
        points, _ = vcomodel.model_points(folder, header, netlist, BANDS, vtune, vdd)
    except vcomodel.ModelError as error:
        raise BenchError(f"the model failed: {error}") from None
    result = {}
    for band in BANDS:
        amp, freq = points[band]["amp_vpk"], points[band]["f_ghz"] * 1e9
        if not (math.isfinite(amp) and math.isfinite(freq) and amp > 0 and freq > 0):
            raise BenchError(f"the model gives amplitude {amp} V and frequency {freq} Hz in band {band}")
        result[band] = (amp, freq, points[band]["amp_drift_mv"])
    return result


def measure_band(folder, header, netlist, corner, band, amp, f_model):
    """Every figure of one band code, with the model's amplitude and frequency there."""
    top, core = top_level(band, corner["vdd"], corner["vtune"], corner["ibias"], corner["cload"])
    with open(netlist) as handle:
        cells = handle.read()
    resistors = tank_resistors(cells)
    band_folder = os.path.join(folder, f"band{band}")
    os.makedirs(band_folder, exist_ok=True)
    with open(os.path.join(band_folder, ".spiceinit"), "w") as handle:
        handle.write(bufloop.spiceinit(["set numdgt=10"]))
    frozen = os.path.join(band_folder, "frozen.spice")
    with open(frozen, "w") as handle:
        handle.write("* core pairs without gain, written by benches/pnoise.py\n" + frozen_core(cells))

    # tank at bias: susceptance with the pairs, loss without their gain
    run_deck(band_folder, "tank", admittance_deck(header, netlist, top, "tank"),
             ["tank.txt", "tank_op.txt"])
    run_deck(band_folder, "loss", admittance_deck(header, frozen, top, "loss"),
             ["loss.txt", "loss_op.txt"])
    _, supply = bias_point(os.path.join(band_folder, "tank_op.txt"))
    _, supply_frozen = bias_point(os.path.join(band_folder, "loss_op.txt"))
    if abs(supply_frozen / supply - 1) > 1e-3:
        raise BenchError("the copy without gain moved the bias point")

    freq, admittance = read_admittance(os.path.join(band_folder, "tank.txt"))
    loss_freq, loss = read_admittance(os.path.join(band_folder, "loss.txt"))
    f_tank, slope = resonance(freq, admittance.imag)
    conductance = float(np.interp(f_tank, loss_freq, loss.real))
    q_loaded = loaded_q(f_tank, slope, conductance)

    # short-circuit noise at the oscillation frequency
    run_deck(band_folder, "noise", noise_deck(header, netlist, top, f_model),
             ["noise.txt", "noise_op.txt"])
    bias_point(os.path.join(band_folder, "noise_op.txt"))
    totals, density = read_noise(os.path.join(band_folder, "noise.txt"), f_model)
    share = resistor_share(totals, density, core, resistors)

    temp_k = corner["temp"] + 273.15
    factor = noise_factor(density, conductance, temp_k)
    psig = signal_power(amp, conductance)
    return {
        "f0_ghz": f_model / 1e9,
        "f_tank_ghz": f_tank / 1e9,
        "ql": q_loaded,
        "g_ms": conductance * 1e3,
        "noise_factor": factor,
        "res_share_pct": share * 100,
        "psig_mw": psig * 1e3,
        "amp_vpk": amp,
        "l1m_dbc": leeson_dbc(f_model, q_loaded, factor, psig, temp_k),
    }


def corner_environment():
    """Run folder, header, netlist and corner figures from signoff's environment."""
    corner = {
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "vtune": float(os.environ["SIGNOFF_VTUNE_MID"]),
        "ibias": float(os.environ["SIGNOFF_IBIAS"]),
        "cload": float(os.environ["SIGNOFF_CLOAD"]),
    }
    return os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], corner


def main():
    try:
        folder, header, netlist, corner = corner_environment()
    except (KeyError, ValueError) as error:
        print(f"pnoise: missing or bad environment {error}", file=sys.stderr)
        return 2

    for line in SUMMARY:
        print(f"pnoise: {line}")
    figures = {}
    try:
        model = model_points(os.path.join(folder, "model"), header, netlist, corner["vtune"], corner["vdd"])
        for band in BANDS:
            result = measure_band(folder, header, netlist, corner, band, *model[band][:2])
            result["amp_drift_mv"] = model[band][2]
            for name, value in result.items():
                print(f"band{band}_{name} = {value:.4f}")
            figures[band] = result["l1m_dbc"]
        band, worst = worst_band(figures)
    except (BenchError, bufloop.BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"pnoise: {error}", file=sys.stderr)
        if corner["temp"] > VARACTOR_MAX_C:
            print(f"pnoise: at {corner['temp']:g} C the kit's sg13_hv_svaricap cannot be simulated "
                  "(its well diode dsubw has vj = 0.1 V and no TLEVC, so the junction potential "
                  "goes through zero near 52.5 C); this corner gives no estimate", file=sys.stderr)
        return 1

    print(f"l1m_band = {band}")
    print(f"l1m_dbc = {worst:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
