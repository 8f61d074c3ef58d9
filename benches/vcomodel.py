"""Parameters of the Verilog-A VCO model from block runs at one corner, and runs of the model."""

import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy
from scipy.optimize import least_squares

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from coil.extract import fit_pi  # noqa: E402
from coil.model import CoilError  # noqa: E402
from coil.twoport import simulate as simulate_twoport  # noqa: E402

VA_SOURCE = ROOT / "model" / "oravo_vco.va"
OSDI = ROOT / "build" / "model" / "oravo_vco.osdi"
FIXTURE = ROOT / "benches" / "fixture.spice"
COIL = ROOT / "spice" / "coil.spice"
WIRES = ROOT / "spice" / "wires.spice"
MODULE = "oravo_vco"
VARACTOR = "sg13_hv_svaricap"
KIT_MODELS = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")
BANDS = range(8)
BAND_PARAMETERS = ("gm", "imax", "gloss", "vcm0", "gcm", "kcm")

# coil fit
COIL_START, COIL_STOP, COIL_POINTS = 1.0e9, 4.0e9, 31

# small-signal tank and common mode
AC_START, AC_STOP, AC_POINTS = 1.8e9, 3.2e9, 15
GUESS_FREQUENCY = 2.4e9
CM_FREQUENCY = 1e6
ASYMMETRY_LIMIT = 1e-3

# varactor C-V, gate to well
SWEEP_LOW, SWEEP_HIGH, SWEEP_POINTS = -1.2, 1.0, 45
SWEEP_FREQUENCY = 2.4e9

# large-signal drive of the tank, differential peak volts
DRIVE_AMPLITUDES = (0.02, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05)
DRIVE_RAMP, DRIVE_HOLD = 1e-9, 25e-9
DRIVE_WINDOW, STEPS_PER_PERIOD = 4, 100

# model and transistor transients
KICK_CURRENT, KICK_WIDTH = 0.5e-3, 100e-12
# In band 3 the model's frequency still steps by about 4 MHz between 100 and
# 150 ns after its kick, and is flat from 200 ns.
MODEL_STOP, MODEL_STEP = 300e-9, 2e-12
TRANSISTOR_STOP, TRANSISTOR_STEP = 275e-9, 4e-12

# The kit's svaricap well diode loses its junction potential above this, and a
# failure there is explained rather than only reported.
VARACTOR_TEMP_LIMIT = 52.4


class ModelError(Exception):
    pass


# Files and ngspice

def header_params(header):
    """The .param and .temp values of a signoff header."""
    path = Path(header)
    if not path.is_file():
        raise ModelError(f"{path}: no such header")
    values = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".temp" and len(words) == 2:
            words = [".param", f"temp={words[1]}"]
        if words[0].lower() == ".param":
            for item in words[1:]:
                name, _, text = item.partition("=")
                try:
                    values[name.lower()] = float(text)
                except ValueError:
                    raise ModelError(f"{path}: cannot read {item}") from None
    for name in ("vdd", "vdd_min", "vdd_max", "vtune_min", "vtune_max", "vtune_mid", "ibias", "cload", "temp"):
        if name not in values:
            raise ModelError(f"{path}: no {name}")
    return values


def spiceinit(extra=()):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise ModelError("PDK_ROOT is not set")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    for name in KIT_MODELS:
        path = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi" / f"{name}.osdi"
        if not path.is_file():
            raise ModelError(f"missing {path}")
        lines.append(f"osdi {path}")
    lines += [f"osdi {path}" for path in extra]
    return "\n".join(lines) + "\n"


def run_spice(folder, name, text, extra_osdi=()):
    """Run one deck in folder; its log is name.log. Returns the log text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(extra_osdi))
    (folder / f"{name}.sp").write_text(text)
    if shutil.which("ngspice") is None:
        raise ModelError("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                            text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line.strip() for line in log.splitlines()
              if re.match(r"\s*error", line, re.IGNORECASE) or "fatal" in line.lower()
              or "timestep too small" in line.lower() or "aborted" in line.lower()]
    if result.returncode or errors:
        detail = " | ".join(errors[:3]) or f"exit code {result.returncode}"
        raise ModelError(f"{name}: ngspice failed: {detail}")
    return log


RESULT = re.compile(r"^result (\S+) (\S+)\s*$")


def read_results(log, names, source="log"):
    """Values echoed as 'result NAME VALUE'; every name in names must appear once."""
    found = {}
    for line in log.splitlines():
        match = RESULT.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        if name in found:
            raise ModelError(f"{source}: {name} appears twice")
        try:
            value = float(text)
        except ValueError:
            raise ModelError(f"{source}: {name} is not a number: {text}") from None
        if not math.isfinite(value):
            raise ModelError(f"{source}: {name} is {text}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"{source}: no result for {', '.join(missing[:4])}")
    return found


def read_table(path, names, rows=2):
    """Columns of a wrdata file, which must hold the named columns and at least rows rows."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines:
        raise ModelError(f"{path}: empty")
    header = lines[0].split()
    data = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise ModelError(f"{path}:{number}: {len(fields)} fields, the header has {len(header)}")
        try:
            data.append([float(text) for text in fields])
        except ValueError:
            raise ModelError(f"{path}:{number}: not a number: {line.strip()}") from None
    if len(data) < rows:
        raise ModelError(f"{path}: {len(data)} rows, expected at least {rows}")
    data = numpy.array(data)
    if not numpy.all(numpy.isfinite(data)):
        raise ModelError(f"{path}: holds a value that is not finite")
    table = {name: data[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name not in table]
    if missing:
        raise ModelError(f"{path}: no column {', '.join(missing)}")
    return table


def joined_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def varactor_units(netlist, cell="core"):
    """Count and common parameters of the varactor units in the cell."""
    inside, units = False, []
    for line in joined_lines(Path(netlist).read_text()):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x"):
            positional = [word for word in words if "=" not in word]
            if positional[-1].lower() == VARACTOR:
                units.append(" ".join(sorted(word for word in words if "=" in word)))
    if not units:
        raise ModelError(f"{netlist}: no {VARACTOR} in {cell}")
    if len(set(units)) != 1:
        raise ModelError(f"{netlist}: the varactor units of {cell} differ: {sorted(set(units))}")
    return len(units), units[0]


def varactor_substrate(netlist, cell="core"):
    """Where the core ties its varactors' substrate pin: the well (vtune) or ground."""
    inside, ties = False, set()
    for line in joined_lines(Path(netlist).read_text()):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
            ports = [word.lower() for word in words[2:] if "=" not in word]
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x"):
            positional = [word.lower() for word in words if "=" not in word]
            if positional[-1] == VARACTOR:
                well, substrate = positional[2], positional[4]
                if substrate == well:
                    ties.add("well")
                elif substrate in ("vss", "0") and "vss" in ports:
                    ties.add("ground")
                else:
                    raise ModelError(f"{netlist}: a varactor of {cell} has its substrate on {substrate}")
    if len(ties) != 1:
        raise ModelError(f"{netlist}: the varactors of {cell} tie their substrate to {sorted(ties) or 'nothing'}")
    return ties.pop()


# Fits and describing functions

PHASES = numpy.linspace(0, 2 * math.pi, 512, endpoint=False)


def tanh_cv(v, cmin, cmax, v0, slope):
    return cmin + (cmax - cmin) * (1 + numpy.tanh((v - v0) / slope)) / 2


def varactor_charge(v, cmin, cmax, v0, slope):
    x = (v - v0) / slope
    lncosh = numpy.abs(x) + numpy.log1p(numpy.exp(-2 * numpy.abs(x))) - math.log(2)
    return cmin * v + (cmax - cmin) / 2 * (v + slope * lncosh)


def fit_tanh_cv(voltage, capacitance):
    """cmin, cmax, v0 and slope of the tanh C-V, and the rms error relative to the mean."""
    voltage = numpy.asarray(voltage, dtype=float)
    capacitance = numpy.asarray(capacitance, dtype=float)
    if len(voltage) < 5 or len(voltage) != len(capacitance):
        raise ModelError("the C-V fit needs at least five points")
    scale = numpy.mean(numpy.abs(capacitance))
    if not scale > 0:
        raise ModelError("the C-V is zero")
    low, high = float(capacitance.min()), float(capacitance.max())
    middle = (low + high) / 2
    v0 = float(numpy.interp(middle, numpy.sort(capacitance), voltage[numpy.argsort(capacitance)]))
    span = float(voltage.max() - voltage.min())

    def residual(p):
        return (tanh_cv(voltage, p[0] * scale, p[1] * scale, p[2], p[3]) - capacitance) / scale

    start = [low / scale, high / scale, v0, span / 10]
    result = least_squares(residual, start, bounds=([0, 0, -2 * span, 1e-3], [10, 10, 2 * span, span]))
    cmin, cmax, v0, slope = result.x
    cmin, cmax = cmin * scale, cmax * scale
    if not (cmax > cmin >= 0):
        raise ModelError(f"the C-V does not rise: cmin {cmin:.3g}, cmax {cmax:.3g}")
    error = float(numpy.sqrt(numpy.mean(result.fun ** 2)))
    return (float(cmin), float(cmax), float(v0), float(slope)), error


def varactor_capacitance(cv, vcm, vtune, amplitude):
    """Differential capacitance of the two sides at a differential peak amplitude, from the charge model."""
    half = amplitude / 2
    if half < 1e-6:
        return float(tanh_cv(vcm - vtune, *cv)) / 2
    charge = varactor_charge(vcm - vtune + half * numpy.sin(PHASES), *cv)
    side = 2 * numpy.mean(charge * numpy.sin(PHASES)) / half
    return float(side) / 2


def tanh_conductance(gm, imax, amplitude):
    """Describing function of i = imax tanh(gm v / imax) at a peak amplitude."""
    amplitude = numpy.atleast_1d(numpy.asarray(amplitude, dtype=float))
    current = imax * numpy.tanh(gm * numpy.outer(amplitude, numpy.sin(PHASES)) / imax)
    return 2 * numpy.mean(current * numpy.sin(PHASES), axis=1) / amplitude


def fit_pairs(amplitude, conductance, itail):
    """gm, imax and gloss of G(A) = gloss - N(A), and the rms error relative to gm.

    The pairs' negative conductance and the linear loss share G(A); the tanh shape
    separates them, with the current limit started at the tail current."""
    amplitude = numpy.asarray(amplitude, dtype=float)
    conductance = numpy.asarray(conductance, dtype=float)
    if len(amplitude) < 4 or len(amplitude) != len(conductance):
        raise ModelError("the pair fit needs at least four amplitudes")
    order = numpy.argsort(amplitude)
    amplitude, conductance = amplitude[order], conductance[order]
    if conductance[0] >= 0:
        raise ModelError(f"the core has no negative conductance at {amplitude[0]:.3g} V ({conductance[0]:.3g} S)")
    scale = abs(conductance[0])

    def residual(p):
        gm, imax, gloss = p[0] * scale, p[1] * itail, p[2] * scale
        return (gloss - tanh_conductance(gm, imax, amplitude) - conductance) / scale

    result = least_squares(residual, [1.2, 1.0, 0.2], bounds=([1e-3, 0.05, 0], [100, 10, 100]))
    gm, imax, gloss = result.x[0] * scale, result.x[1] * itail, result.x[2] * scale
    error = float(numpy.sqrt(numpy.mean(result.fun ** 2)))
    return (float(gm), float(imax), float(gloss)), error


def fundamental(time, voltage, current, frequency, periods, end=None):
    """Complex fundamental of voltage and current over whole periods up to end (default the last sample)."""
    time = numpy.asarray(time, dtype=float)
    period = 1 / frequency
    end = time[-1] if end is None else end
    start = end - periods * period
    if start < time[0] - 1e-3 * period or end > time[-1] + 1e-3 * period:
        raise ModelError(f"the run from {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns does not hold "
                         f"{periods} periods up to {end * 1e9:.3f} ns")
    grid = start + numpy.arange(256 * periods) * period / 256
    phase = 2 * math.pi * frequency * grid
    result = []
    for wave in (voltage, current):
        samples = numpy.interp(grid, time, wave)
        result.append(2 * numpy.mean(samples * numpy.exp(-1j * phase)))
    return result[0], result[1]


def coil_admittance(coil, frequency):
    """Differential admittance of the pi across its two ports."""
    ya, yb, yc = coil.admittances(frequency)
    return ya + yb * yc / (yb + yc)


def resonance(coil, capacitance, start=1.0e9, stop=5.0e9):
    """Frequency where the pi and a differential capacitance resonate."""
    def imag(f):
        return float(numpy.imag(coil_admittance(coil, f)) + 2 * math.pi * f * capacitance)

    if imag(start) * imag(stop) > 0:
        raise ModelError(f"{capacitance * 1e12:.3f} pF does not resonate with the coil between {start / 1e9:g} and {stop / 1e9:g} GHz")
    for _ in range(80):
        middle = (start + stop) / 2
        if imag(start) * imag(middle) <= 0:
            stop = middle
        else:
            start = middle
    return (start + stop) / 2


def crossing(x, y):
    """First x where y goes from negative to non-negative, linearly interpolated."""
    for k in range(len(x) - 1):
        if y[k] < 0 <= y[k + 1]:
            return float(x[k] + (x[k + 1] - x[k]) * -y[k] / (y[k + 1] - y[k]))
    raise ModelError("the tank's conductance never turns positive over the drive amplitudes")


def frequency_error(model, transistor):
    """Per-band error in percent and the one of largest magnitude."""
    if set(model) != set(transistor) or not transistor:
        raise ModelError("model and transistor runs cover different bands")
    errors = {band: 100 * (model[band] / transistor[band] - 1) for band in transistor}
    worst = max(errors, key=lambda band: abs(errors[band]))
    return errors, abs(errors[worst])


# Parameters

@dataclass
class Parameters:
    values: dict = field(default_factory=dict)
    sources: dict = field(default_factory=dict)

    def set(self, name, value, source):
        if not math.isfinite(value):
            raise ModelError(f"{name} from {source} is not finite")
        self.values[name] = float(value)
        self.sources[name] = source

    def card(self, name, bands, capacitance=""):
        """The .model card NAME with the values of the given band codes.

        Codes left out keep the model's defaults, so a run must hold its band pins
        on a code given here. capacitance "ss_" takes the small-signal band capacitance."""
        keys = [f"cband_{capacitance}"] + [f"{key}_" for key in BAND_PARAMETERS]
        missing = [band for band in bands if any(f"{key}b{band}" not in self.values for key in keys)]
        if missing:
            raise ModelError(f"no parameters for band {', '.join(map(str, missing))}")
        names = ["lcoil", "rcoil", "cfb", "c1", "c2", "cvmin", "cvmax", "vvar0", "vvarslope", "vdd0"]
        lines = [f".model {name} {MODULE}", "+ " + " ".join(f"{key}={self.values[key]:.8g}" for key in names)]
        for band in bands:
            settings = {f"{key}_b{band}": self.values[f"{key}_b{band}"] for key in BAND_PARAMETERS}
            settings[f"cband_b{band}"] = self.values[f"cband_{capacitance}b{band}"]
            lines.append("+ " + " ".join(f"{key}={value:.8g}" for key, value in settings.items()))
        return "\n".join(lines)

    def lines(self):
        return [f"{name} = {value:.6g}  from {self.sources[name]}" for name, value in self.values.items()]


def check_osdi(folder):
    """Copy the compiled model into the run folder, refusing a missing or stale one."""
    if not OSDI.is_file():
        raise ModelError(f"{OSDI.relative_to(ROOT)} is missing, run `make model`")
    if OSDI.stat().st_mtime < VA_SOURCE.stat().st_mtime:
        raise ModelError(f"{OSDI.relative_to(ROOT)} is older than {VA_SOURCE.relative_to(ROOT)}, run `make model`")
    target = Path(folder) / OSDI.name
    shutil.copy2(OSDI, target)
    return target


# Block runs

def coil_block(folder, parameters):
    """Fit the pi to the coil as the core sees it, through the straps of the top level."""
    wrapper = Path(folder) / "coil_path.spice"
    wrapper.write_text(
        "* coil.spice behind the straps of wires.spice, connected as in oravo.spice\n"
        f'.include "{COIL}"\n'
        f'.include "{WIRES}"\n'
        ".subckt coil_path p n gnd\n"
        "xwires p n pc nc gnd gnd gnd wires\n"
        "xcoil pc nc gnd coil\n"
        ".ends coil_path\n")
    try:
        frequency, s = simulate_twoport(wrapper, start=COIL_START, stop=COIL_STOP, points=COIL_POINTS)
        coil, error = fit_pi(frequency, s)
    except CoilError as problem:
        raise ModelError(f"coil fit: {problem}") from None
    source = f"coil two-port run of coil_path.spice, fit_pi (rms error {error:.1e})"
    for name, value in (("lcoil", coil.L), ("rcoil", coil.R), ("cfb", coil.Cfb), ("c1", coil.C1), ("c2", coil.C2)):
        parameters.set(name, value, source)
    return coil


def varactor_block(folder, header, netlist, vtune, parameters):
    count, settings = varactor_units(netlist)
    substrate = "well" if varactor_substrate(netlist) == "well" else "0"
    voltages = numpy.linspace(SWEEP_LOW, SWEEP_HIGH, SWEEP_POINTS)

    # ngspice reads a list with negative numbers as a sum, so each point is written out
    steps = []
    for index, voltage in enumerate(voltages):
        steps += [f"alter vgate dc = {vtune + voltage:.6f}",
                  f"ac lin 1 {SWEEP_FREQUENCY} {SWEEP_FREQUENCY}",
                  "let c = imag((i(vgn) - i(vgp))/2)/w",
                  f'echo "result cv{index} $&c"', "destroy"]
    text = f"""oravo model block: one varactor unit of the core against gate-to-well voltage
.include {header}
.include {netlist}
vgate gate 0 dc 0
vgp gp gate dc 0 ac 0.5
vgn gn gate dc 0 ac 0.5 180
vwell well 0 {vtune}
xvar gn well gp {substrate} {VARACTOR} {settings}
.control
let w = 2*pi*{SWEEP_FREQUENCY}
{chr(10).join(steps)}
.endc
.end
"""
    log = run_spice(folder, "varactor", text)
    names = [f"cv{k}" for k in range(SWEEP_POINTS)]
    results = read_results(log, names, "varactor.log")
    vgw = voltages
    unit = numpy.array([results[f"cv{k}"] for k in range(SWEEP_POINTS)])

    # a unit's differential capacitance is half of one side's, and the sides add over the units
    side = 2 * count * unit
    cv, error = fit_tanh_cv(vgw, side)
    numpy.savetxt(Path(folder) / "varactor_cv.txt", numpy.column_stack([vgw, side]), comments="",
                  header="# written by benches/vcomodel.py from varactor.log\nvgw_v c_side_f")
    source = f"varactor.sp, one unit as placed in the core times {count} units, tanh fit (rms error {100 * error:.2f}%)"
    for name, value in zip(("cvmin", "cvmax", "vvar0", "vvarslope"), cv):
        parameters.set(name, value, source)
    return cv


def bias_circuit(supply, band, vtune):
    bits = [supply * ((band >> k) & 1) for k in range(3)]
    return f"""vsup vdd 0 {supply}
iref ibias 0 {{ibias}}
rref ibias 0 1meg
cref ibias 0 1p
ven en 0 {supply}
vb0 bit0 0 {bits[0]}
vb1 bit1 0 {bits[1]}
vb2 bit2 0 {bits[2]}
rb0 bit0 band0 1k
rb1 bit1 band1 1k
rb2 bit2 band2 1k
vvt tune 0 {vtune}
rvt tune vtune 1k
cvt vtune 0 10p
xbias ibias en band0 band1 band2 ptailb vbp vdd 0 bias
vtail ptailb ptail 0
xcore tp tn vtune band0 band1 band2 ptail vbp vdd 0 core
xbufp tp outp en vdd 0 buffer
xbufn tn outn en vdd 0 buffer
cp outp 0 {{cload}}
cn outn 0 {{cload}}
"""


def supply_alters(supply, band):
    lines = [f"alter vsup dc = {supply}", f"alter ven dc = {supply}"]
    lines += [f"alter vb{k} dc = {supply * ((band >> k) & 1)}" for k in range(3)]
    return "\n".join(lines)


def tank_block(folder, header, netlist, supply, vdd_min, vdd_max, vtune, bands):
    """Small-signal tank, operating point and common mode of the biased core, each band code."""
    control = []
    for band in bands:
        control += [supply_alters(supply, band), "op",
                    f'let vcm = (v(tp) + v(tn))/2', f'let asym = abs(v(tp) - v(tn))', 'let itail = i(vtail)',
                    f'echo "result vcm_b{band} $&vcm"', f'echo "result asym_b{band} $&asym"',
                    f'echo "result itail_b{band} $&itail"', "destroy",
                    "alter @iport[acmag] = 1", "alter @icmp[acmag] = 0", "alter @icmn[acmag] = 0",
                    f"ac lin {AC_POINTS} {AC_START} {AC_STOP}",
                    "let ydiff = 1/(v(tp) - v(tn))", "let yre = real(ydiff)", "let yim = imag(ydiff)",
                    f"wrdata ac_b{band}.txt yre yim", "destroy",
                    "alter @iport[acmag] = 0", "alter @icmp[acmag] = 0.5", "alter @icmn[acmag] = 0.5",
                    f"ac lin 1 {CM_FREQUENCY} {CM_FREQUENCY}",
                    "let gcm = real(1/((v(tp) + v(tn))/2))",
                    f'echo "result gcm_b{band} $&gcm"', "destroy"]
        for tag, level in (("low", vdd_min), ("high", vdd_max)):
            control += [supply_alters(level, band), "op", "let vcm = (v(tp) + v(tn))/2",
                        f'echo "result vcm_{tag}_b{band} $&vcm"', "destroy"]
    text = f"""oravo model block: core at its bias with buffers, coil held open by a large inductor
.include {header}
.include {netlist}
{bias_circuit(supply, bands[0], vtune)}
lhold tp tn 1
iport tn tp dc 0 ac 0
icmp 0 tp dc 0 ac 0
icmn 0 tn dc 0 ac 0
.nodeset v(tp)=0.55 v(tn)=0.55
.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
{chr(10).join(control)}
.endc
.end
"""
    log = run_spice(folder, "tank", text)
    names = [f"{kind}_b{band}" for band in bands for kind in ("vcm", "asym", "itail", "gcm", "vcm_low", "vcm_high")]
    results = read_results(log, names, "tank.log")
    tables = {band: read_table(Path(folder) / f"ac_b{band}.txt", ("frequency", "yre", "yim"), AC_POINTS)
              for band in bands}
    return results, tables


def drive_block(folder, header, netlist, supply, vtune, band, frequency):
    """Fundamental admittance and common mode of the biased core driven at each amplitude.

    One run steps the amplitude up and holds each level, because the PMOS gates
    and the bias filters settle over tens of nanoseconds after each step."""
    period = 1 / frequency
    step = period / STEPS_PER_PERIOD
    envelope, ends, now = ["0 0"], [], 0.0
    for amplitude in DRIVE_AMPLITUDES:
        now += DRIVE_RAMP
        envelope.append(f"{now:.6g} {amplitude}")
        now += DRIVE_HOLD
        envelope.append(f"{now:.6g} {amplitude}")
        ends.append(now)
    text = f"""oravo model block: core at its bias with buffers, tank driven by a differential sinusoid
.include {header}
.include {netlist}
{bias_circuit(supply, band, vtune)}
venvelope envelope 0 pwl({' '.join(envelope)})
bsp sp cm v = v(envelope)/2*sin(2*pi*{frequency}*time)
bsn sn cm v = -v(envelope)/2*sin(2*pi*{frequency}*time)
vsensep sp tp 0
vsensen sn tn 0
ccm cm 0 1p
.nodeset v(cm)=0.55
.options method=gear reltol=1e-4
.save v(tp) v(tn) v(cm) i(vsensep) i(vsensen)
.control
set wr_singlescale
set wr_vecnames
tran {step:.6g} {now:.6g} 0 {step:.6g}
let vd = v(tp) - v(tn)
let id = (i(vsensep) - i(vsensen))/2
let vc = v(cm)
wrdata drive_b{band}.dat vd id vc
.endc
.end
"""
    run_spice(folder, f"drive_b{band}", text)
    table = read_table(Path(folder) / f"drive_b{band}.dat", ("time", "vd", "id", "vc"))
    rows = []
    for end in ends:
        v1, i1 = fundamental(table["time"], table["vd"], table["id"], frequency, DRIVE_WINDOW, end)
        inside = (table["time"] >= end - DRIVE_WINDOW * period) & (table["time"] <= end)
        y = i1 / v1
        rows.append((abs(v1), y.real, y.imag / (2 * math.pi * frequency), float(numpy.mean(table["vc"][inside]))))
    return numpy.array(rows)


def extract(folder, header, netlist, bands, vdd=None, vtune=None):
    """Every model parameter for the given band codes, from block runs in folder."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    settings = header_params(header)
    try:
        return extract_blocks(folder, header, netlist, bands, settings, vdd, vtune)
    except ModelError as error:
        if settings["temp"] > VARACTOR_TEMP_LIMIT:
            raise ModelError(f"{error}. At {settings['temp']:g} C this is expected: the kit's sg13_hv_svaricap "
                             f"well diode (dsubw, vj 0.1 V without TLEVC) loses its junction potential above "
                             f"about 52.5 C, so runs with a varactor stop at their first point") from None
        raise


def extract_blocks(folder, header, netlist, bands, settings, vdd, vtune):
    vdd = settings["vdd"] if vdd is None else vdd
    vtune = settings["vtune_mid"] if vtune is None else vtune
    parameters = Parameters()

    coil = coil_block(folder, parameters)
    cv = varactor_block(folder, header, netlist, vtune, parameters)
    results, tables = tank_block(folder, header, netlist, vdd, settings["vdd_min"], settings["vdd_max"], vtune, list(bands))
    parameters.set("vdd0", vdd, "the supply of tank.sp")

    for band in bands:
        if results[f"asym_b{band}"] > ASYMMETRY_LIMIT:
            raise ModelError(f"tank.sp: the operating point of band {band} is not symmetric "
                             f"({results[f'asym_b{band}'] * 1e3:.1f} mV), the pair has latched")
        table = tables[band]
        omega = 2 * math.pi * table["frequency"]
        capacitance = table["yim"] / omega
        vcm = results[f"vcm_b{band}"]
        ss_var = varactor_capacitance(cv, vcm, vtune, 0)

        # oscillation frequency from the small-signal tank and the pi, then the drive at it
        guess = resonance(coil, float(numpy.interp(GUESS_FREQUENCY, table["frequency"], capacitance)))
        core_ss = float(numpy.interp(guess, table["frequency"], capacitance))
        f_drive = resonance(coil, core_ss)
        conductance_ss = float(numpy.interp(f_drive, table["frequency"], table["yre"]))
        drive = drive_block(folder, header, netlist, vdd, vtune, band, f_drive)
        amplitude, conductance, capacitance_ls, common = drive.T

        # The drive ran at the small-signal resonance. The .ac's slopes carry the
        # core's G and C to the large-signal resonance, which is near 1% higher.
        f_osc = f_drive
        for _ in range(4):
            shift_c = numpy.interp(f_osc, table["frequency"], capacitance) - core_ss
            shift_g = numpy.interp(f_osc, table["frequency"], table["yre"]) - conductance_ss
            a_osc = crossing(amplitude, conductance + shift_g + float(numpy.real(coil_admittance(coil, f_osc))))
            f_osc = resonance(coil, float(numpy.interp(a_osc, amplitude, capacitance_ls + shift_c)))
        conductance = conductance + shift_g
        capacitance_ls = capacitance_ls + shift_c

        # oscillation amplitude where the core's large-signal conductance balances the coil's loss
        coil_loss = float(numpy.real(coil_admittance(coil, f_osc)))
        a_osc = crossing(amplitude, conductance + coil_loss)
        core_ls = float(numpy.interp(a_osc, amplitude, capacitance_ls))
        vcm_ls = float(numpy.interp(a_osc, amplitude, common))
        ls_var = varactor_capacitance(cv, vcm_ls, vtune, a_osc)
        itail = results[f"itail_b{band}"]
        if not itail > 0:
            raise ModelError(f"tank.sp: the bias block gives {itail * 1e3:.3f} mA to the tail in band {band}")
        (gm, imax, gloss), fit_error = fit_pairs(amplitude, conductance, itail)

        numpy.savetxt(folder / f"drive_b{band}.txt", drive, comments="",
                      header=f"# written by benches/vcomodel.py from drive_b{band}.dat\namp_vpk g_s c_f vcm_v")
        drive_source = f"drive_b{band}.sp at {f_drive / 1e9:.4f} GHz, moved to {f_osc / 1e9:.4f} GHz"
        parameters.set(f"cband_b{band}", core_ls - ls_var,
                       f"{drive_source}, core {core_ls * 1e12:.4f} pF at {a_osc:.3f} V less the varactor model's {ls_var * 1e12:.4f} pF")
        parameters.set(f"cband_ss_b{band}", core_ss - ss_var,
                       f"tank.sp .ac, core {core_ss * 1e12:.4f} pF less the varactor model's {ss_var * 1e12:.4f} pF, compared only")
        parameters.set(f"gm_b{band}", gm, f"{drive_source}, tanh fit of G(A) (rms error {100 * fit_error:.1f}% of G at the smallest drive)")
        parameters.set(f"imax_b{band}", imax, f"{drive_source}, tanh fit of G(A), tail current {itail * 1e3:.3f} mA from tank.sp")
        parameters.set(f"gloss_b{band}", gloss, f"{drive_source}, tanh fit of G(A), small-signal G {conductance_ss * 1e3:.3f} mS in tank.sp")
        parameters.set(f"vcm0_b{band}", vcm_ls, f"{drive_source}, mean common mode at {a_osc:.3f} V (operating point {vcm:.4f} V)")
        parameters.set(f"gcm_b{band}", results[f"gcm_b{band}"], f"tank.sp .ac at {CM_FREQUENCY / 1e6:g} MHz, common-mode current")
        slope = (results[f"vcm_high_b{band}"] - results[f"vcm_low_b{band}"]) / (settings["vdd_max"] - settings["vdd_min"])
        parameters.set(f"kcm_b{band}", slope, "tank.sp operating points at vdd_min and vdd_max")
    return parameters


# Model runs

def band_pins(band, high="vdd", low="0"):
    """Nodes for the model's band0, band1 and band2 pins at one band code."""
    return " ".join(high if (band >> bit) & 1 else low for bit in range(3))


def model_run(folder, parameters, band, vtune, vdd, name=None, capacitance=""):
    """Frequency and amplitude of the model at one band code, vtune and supply."""
    folder = Path(folder)
    osdi = check_osdi(folder)
    name = name or f"model_b{band}"
    text = f"""oravo model run: band {band}, vtune {vtune} V, vdd {vdd} V, kick into tp
{parameters.card(f"vco_b{band}", [band], capacitance)}
nvco tp tn vtune {band_pins(band)} vdd vco_b{band}
vsup vdd 0 {vdd}
vvt tune 0 {vtune}
rvt tune vtune 1k
cvt vtune 0 10p
ikick 0 tp pwl(0 0 10p {KICK_CURRENT} {KICK_WIDTH} {KICK_CURRENT} {KICK_WIDTH + 10e-12} 0)
.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
tran {MODEL_STEP} {MODEL_STOP} 0 {MODEL_STEP}
wrdata {name}.dat v(tp) v(tn)
.endc
.end
"""
    run_spice(folder, name, text, extra_osdi=(osdi,))
    return tank_figures(folder / f"{name}.dat", "v(tp)", "v(tn)")


def tank_figures(path, positive, negative):
    try:
        data = measure.read_wrdata(path)
        time = measure.column(data, "time", path)
        vdiff = measure.column(data, positive, path) - measure.column(data, negative, path)
        return measure.steady_tank(time, vdiff)[3]
    except measure.MeasureError as error:
        raise ModelError(f"{path}: {error}") from None


def transistor_run(folder, header, netlist, band, vtune):
    name = f"transistor_b{band}"
    text = f"""oravo model bench: oscillator and buffers as transistors, band {band}, en at 10 ns
.include {header}
.include {netlist}
.param supply={{vdd}} vt={vtune} band={band}
.include {FIXTURE}
.save v(xdut.tp) v(xdut.tn)
.control
set wr_singlescale
set wr_vecnames
tran {TRANSISTOR_STEP} {TRANSISTOR_STOP} 0 {TRANSISTOR_STEP}
wrdata {name}.dat v(xdut.tp) v(xdut.tn)
.endc
.end
"""
    run_spice(folder, name, text)
    return tank_figures(Path(folder) / f"{name}.dat", "v(xdut.tp)", "v(xdut.tn)")


def write_parameters(folder, parameters):
    path = Path(folder) / "model_parameters.txt"
    path.write_text("# oravo_vco parameters, written by benches/vcomodel.py from the block runs in this folder\n"
                    + "\n".join(parameters.lines()) + "\n")
    return path


def model_points(folder, header, netlist, bands, vtune, vdd):
    """Amplitude and frequency of the model at each band code, at one vtune and supply, at the corner of header.

    Every parameter is extracted in folder from block runs at that corner, once for all the bands."""
    parameters = extract(folder, header, netlist, list(bands), vdd=vdd)
    write_parameters(folder, parameters)
    points = {}
    for band in bands:
        figures = model_run(folder, parameters, band, vtune, vdd)
        points[band] = {"f_ghz": figures["f_ghz"], "amp_vpk": figures["amp_vpk"], "amp_drift_mv": figures["amp_drift_mv"]}
    return points, dict(parameters.values)


def model_point(folder, header, netlist, band, vtune, vdd):
    """The same at one band code."""
    points, values = model_points(folder, header, netlist, [band], vtune, vdd)
    return {**points[band], "parameters": values}
