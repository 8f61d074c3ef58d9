#!/usr/bin/env python3
"""Tank loss by element at the core's bias, small-signal, in bands 0 and 7."""

import math
import os
import re
import subprocess
import sys

import numpy as np

import bufloop
import pnoise
import vcomodel
from bufloop import device
from pnoise import BenchError

BANDS = (0, 7)

# Elements in print order, each with its parts
ELEMENTS = {
    "coil": ("coil_pi", "straps_outside"),
    "bank": ("bank_switches", "bank_feeds", "bank_caps", "bank_drivers"),
    "varactors": ("varactors",),
    "nmos_pair": ("nmos_pair",),
    "pmos_pair": ("pmos_devices", "coupling_caps", "gate_resistors"),
    "buffers": ("buffers",),
    "wiring": ("wiring_straps", "wiring_taps", "wiring_feeds", "wiring_bank", "wiring_paths"),
    "fixed_caps": ("fixed_caps",),
    "bias": ("bias",),
}
CORE_ELEMENTS = ("bank", "varactors", "nmos_pair", "pmos_pair", "wiring", "fixed_caps")

TOP_PARTS = {"xcoil": "coil_pi", "xwires": "straps_outside", "xbufp": "buffers", "xbufn": "buffers",
             "xbias": "bias"}
CORE_PARTS = (
    ("xmn", "nmos_pair"),
    ("xmp", "pmos_devices"),
    ("xcc", "coupling_caps"),
    ("xrg", "gate_resistors"),
    ("xv", "varactors"),
    ("xms", "bank_switches"),
    ("xra", "bank_feeds"),
    ("xrb", "bank_feeds"),
    ("xca", "bank_caps"),
    ("xcb", "bank_caps"),
    ("xmd", "bank_drivers"),
    ("xct", "fixed_caps"),
    ("rstrap_", "wiring_straps"),
    ("rtap_", "wiring_taps"),
    ("rfeed_", "wiring_feeds"),
    ("rbank_", "wiring_bank"),
    ("rpath_", "wiring_paths"),
)
ELEMENT_OF = {part: element for element, parts in ELEMENTS.items() for part in parts}

# The frozen copy must give the same loss as the sensed one, to within this
SENSE_TOLERANCE = 5e-3

SUMMARY = (
    "f_ghz and amp_vpk come from a transient of the whole IP from enable, and every loss is taken at f_ghz",
    "small-signal at the core's bias, with the pairs' gates held at their DC level, so the pairs "
    "count with their output conductance and give no gain",
    "each element's conductance is the real power that it takes from a differential test current "
    "into the whole tank, over |v(tp) - v(tn)|^2 / 2, so the elements add up to the whole tank's loss",
    "left out: the pairs' large-signal loss in triode, the varactors' loss across their C-V swing, "
    "and the pairs' gate side, which has no loss of its own in the kit's quasi-static model but "
    "loads the coupling capacitors and gate resistors",
    "rest is the whole tank less every listed element (bench sources and the band and vtune feeds)",
)


# Grouping

def core_part(name):
    """The part that a device of the core belongs to, or None for an ideal L or C."""
    name = name.lower()
    for prefix, part in CORE_PARTS:
        if name.startswith(prefix):
            return part
    if name[0] in "cl":
        return None
    raise BenchError(f"core device {name} belongs to no element")


# Netlists

def sense_line(line, part, sensors):
    """The instance with a 0 V source in series with each terminal.

    Each source runs from the old net into a new one, so its branch current is
    the current into that terminal. sensors gets (part, instance) for each.
    """
    parsed = device(line)
    if not parsed:
        raise BenchError(f"cannot sense {line}")
    name, nodes, _ = parsed
    words = line.split()
    positional = [k for k, word in enumerate(words) if "=" not in word]
    added = []
    for slot in positional[1:1 + len(nodes)]:
        index = len(sensors)
        added.append(f"vsense{index} {words[slot]} sense{index} 0")
        words[slot] = f"sense{index}"
        sensors.append((part, name.lower()))
    return [" ".join(words)] + added


def check_names(text):
    for word in text.split():
        if re.fullmatch(r"v?sense\d+", word.lower()):
            raise BenchError(f"the netlist already holds {word}")


def sensed_core(netlist_text, sensors):
    """The netlist with every lossy device of the core sensed."""
    check_names(netlist_text)
    out = []
    found = set()
    for line, words, inside in pnoise.core_lines(netlist_text):
        if inside and not words[0].startswith("."):
            part = core_part(words[0])
            if part:
                out.extend(sense_line(line, part, sensors))
                found.add(ELEMENT_OF[part])
                continue
        out.append(line)
    missing = [element for element in CORE_ELEMENTS if element not in found]
    if missing:
        raise BenchError(f"the core holds no {', '.join(missing)}; this bench reads the extracted core")
    return "\n".join(out) + "\n"


def sensed_top(top_text, sensors):
    """The flat top level with the coil, the outside straps, the buffers and the bias block sensed."""
    check_names(top_text)
    out = []
    found = set()
    for line in top_text.splitlines():
        words = line.split()
        name = words[0].lower() if words else ""
        if name in TOP_PARTS:
            out.extend(sense_line(line, TOP_PARTS[name], sensors))
            found.add(name)
            continue
        out.append(line)
    missing = sorted(set(TOP_PARTS) - found)
    if missing:
        raise BenchError(f"the top level holds no {', '.join(missing)}")
    return "\n".join(out) + "\n"


def saved_vectors(sensors, core):
    """ngspice names of each sensor's node and branch, top level or inside the core."""
    names = []
    for index, (part, _) in enumerate(sensors):
        inner = part not in TOP_PARTS.values()
        node = f"{core}.sense{index}" if inner else f"sense{index}"
        source = f"v.{core}.vsense{index}" if inner else f"vsense{index}"
        names.append(f"v({node}) i({source})")
    return names


def sensed_deck(header, netlist, top, freq, sensors, core):
    saves = "\n".join(f"save tp tn {chunk}" if k == 0 else f"save {chunk}"
                      for k, chunk in enumerate(chunks(saved_vectors(sensors, core), 20)))
    return f"""loss: power of each element of the tank at bias
.include {header}
.include {netlist}
{top}
iport tn tp dc 0 ac 1
.options method=gear reltol=1e-4
.control
set numdgt=10
set wr_singlescale
set wr_vecnames
op
wrdata sensed_op.txt v(tp) v(tn) i(vsup)
{saves}
ac lin 1 {freq:.9e} {freq:.9e}
print all > sensed.txt
quit
.endc
.end
"""


def chunks(items, size):
    return [" ".join(items[k:k + size]) for k in range(0, len(items), size)]


# Power

def parse_print(text):
    """Complex values of a one-point print all, by name."""
    values = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        if " = " not in line:
            raise BenchError(f"unreadable line: {line.strip()[:80]}")
        name, value = line.rsplit(" = ", 1)
        parts = value.split(",")
        try:
            number = complex(float(parts[0]), float(parts[1]) if len(parts) > 1 else 0.0)
        except (ValueError, IndexError):
            raise BenchError(f"unreadable value: {line.strip()[:80]}") from None
        if len(parts) > 2 or not (math.isfinite(number.real) and math.isfinite(number.imag)):
            raise BenchError(f"unreadable value: {line.strip()[:80]}")
        values[name.strip().lower()] = number
    return values


def part_conductances(values, sensors):
    """Each part's conductance across tp and tn (S), the whole tank's, and the frequency."""
    for name in ("frequency", "tp", "tn"):
        if name not in values:
            raise BenchError(f"the print holds no {name}")
    voltages, currents = {}, {}
    for name, value in values.items():
        last = name.rsplit(".", 1)[-1]
        match = re.fullmatch(r"sense(\d+)", last)
        if match:
            voltages[int(match.group(1))] = value
        match = re.fullmatch(r"vsense(\d+)#branch", last)
        if match:
            currents[int(match.group(1))] = value
    missing = [k for k in range(len(sensors)) if k not in voltages or k not in currents]
    if missing:
        raise BenchError(f"the print lacks {len(missing)} of {len(sensors)} sensors, "
                         f"the first for {sensors[missing[0]][1]}")

    vdiff = values["tp"] - values["tn"]
    if abs(vdiff) == 0:
        raise BenchError("the tank has no differential voltage")
    scale = abs(vdiff) ** 2
    parts = {}
    for index, (part, _) in enumerate(sensors):
        power = (voltages[index] * currents[index].conjugate()).real
        parts[part] = parts.get(part, 0.0) + power / scale
    # with 1 A into the tank, Y = 1 / vdiff
    total = (1 / vdiff).real
    return parts, total, values["frequency"].real


def table(parts, total):
    """Every element and part in S, the listed sum and the rest."""
    if total <= 0:
        raise BenchError(f"the tank's loss is {total * 1e3:.4g} mS, not positive")
    absent = [part for part in ELEMENT_OF if part not in parts]
    if absent:
        raise BenchError(f"no figure for {', '.join(absent)}")
    result = {}
    for element, names in ELEMENTS.items():
        result[element] = sum(parts[part] for part in names)
        if len(names) > 1:
            result.update((part, parts[part]) for part in names)
    result["listed"] = sum(result[element] for element in ELEMENTS)
    result["rest"] = total - result["listed"]
    result["total"] = total
    return result


# Bench

def measure_band(folder, header, netlist, corner, band):
    top, core = pnoise.top_level(band, corner["vdd"], corner["vtune"], corner["ibias"], corner["cload"])
    with open(netlist) as handle:
        cells = handle.read()
    band_folder = os.path.join(folder, f"band{band}")
    os.makedirs(band_folder, exist_ok=True)
    with open(os.path.join(band_folder, ".spiceinit"), "w") as handle:
        handle.write(bufloop.spiceinit(["set numdgt=10"]))

    # oscillation from enable, whole IP
    try:
        oscillation = vcomodel.transistor_run(os.path.join(band_folder, "transient"), header, netlist, band,
                                              corner["vtune"])
    except vcomodel.ModelError as error:
        raise BenchError(f"the transient failed: {error}") from None
    f_osc = oscillation["f_ghz"] * 1e9

    # small-signal resonance with the pairs running
    pnoise.run_deck(band_folder, "tank", pnoise.admittance_deck(header, netlist, top, "tank"),
                    ["tank.txt", "tank_op.txt"])
    freq, admittance = pnoise.read_admittance(os.path.join(band_folder, "tank.txt"))
    f_tank, slope = pnoise.resonance(freq, admittance.imag)
    _, supply = pnoise.bias_point(os.path.join(band_folder, "tank_op.txt"))

    # whole tank at once, pairs frozen
    frozen_text = pnoise.frozen_core(cells)
    frozen = os.path.join(band_folder, "frozen.spice")
    with open(frozen, "w") as handle:
        handle.write("* core pairs without gain, written by benches/loss.py\n" + frozen_text)
    pnoise.run_deck(band_folder, "loss", pnoise.admittance_deck(header, frozen, top, "loss"),
                    ["loss.txt", "loss_op.txt"])
    _, supply_frozen = pnoise.bias_point(os.path.join(band_folder, "loss_op.txt"))
    loss_freq, loss = pnoise.read_admittance(os.path.join(band_folder, "loss.txt"))
    if not loss_freq[0] < f_osc < loss_freq[-1]:
        raise BenchError(f"the band oscillates at {f_osc / 1e9:.4f} GHz, outside the sweep")
    whole = float(np.interp(f_osc, loss_freq, loss.real))
    whole_at_resonance = float(np.interp(f_tank, loss_freq, loss.real))

    # every element, same copy with its terminals sensed
    sensors = []
    sensed = os.path.join(band_folder, "sensed.spice")
    with open(sensed, "w") as handle:
        handle.write("* frozen core with sensed terminals, written by benches/loss.py\n"
                     + sensed_core(frozen_text, sensors))
    sensed_top_text = sensed_top(top, sensors)
    pnoise.run_deck(band_folder, "sensed", sensed_deck(header, sensed, sensed_top_text, f_osc, sensors, core),
                    ["sensed.txt", "sensed_op.txt"])
    _, supply_sensed = pnoise.bias_point(os.path.join(band_folder, "sensed_op.txt"))
    for other in (supply_frozen, supply_sensed):
        if abs(other / supply - 1) > 1e-3:
            raise BenchError("a copy of the core moved the bias point")
    path = os.path.join(band_folder, "sensed.txt")
    if not os.path.exists(path):
        raise BenchError("ngspice wrote no sensed.txt")
    with open(path) as handle:
        parts, total, f_sensed = part_conductances(parse_print(handle.read()), sensors)
    if abs(f_sensed / f_osc - 1) > 1e-6:
        raise BenchError(f"the sensed run is at {f_sensed:.6g} Hz, not {f_osc:.6g} Hz")
    if abs(total / whole - 1) > SENSE_TOLERANCE:
        raise BenchError(f"the sensed copy gives {total * 1e3:.4f} mS, the frozen one {whole * 1e3:.4f} mS")

    result = table(parts, total)
    figures = {"f_ghz": f_osc / 1e9, "amp_vpk": oscillation["amp_vpk"], "f_tank_ghz": f_tank / 1e9,
               "supply_ma": supply * 1e3, "ql": pnoise.loaded_q(f_tank, slope, whole_at_resonance),
               "rp_ohm": 1 / total, "g_frozen_ms": whole * 1e3}
    for name, value in result.items():
        figures[f"g_{name}_ms"] = value * 1e3
        if name != "total":
            figures[f"{name}_pct"] = 100 * value / total
    return figures


def main():
    try:
        folder, header, netlist, corner = pnoise.corner_environment()
    except (KeyError, ValueError) as error:
        print(f"loss: missing or bad environment {error}", file=sys.stderr)
        return 2

    for line in SUMMARY:
        print(f"loss: {line}")
    try:
        for band in BANDS:
            for name, value in measure_band(folder, header, netlist, corner, band).items():
                if not math.isfinite(value):
                    raise BenchError(f"band{band}_{name} is not finite")
                print(f"band{band}_{name} = {value:.6g}")
    except (BenchError, bufloop.BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"loss: {error}", file=sys.stderr)
        if corner["temp"] > pnoise.VARACTOR_MAX_C:
            print(f"loss: at {corner['temp']:g} C the kit's sg13_hv_svaricap runs only in the copy "
                  "made by benches/hot110.sh", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
