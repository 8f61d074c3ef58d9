#!/usr/bin/env python3
"""Phase margin of the buffer's self-bias loop, by Tian's double injection in ngspice."""

import math
import os
import subprocess
import sys

import numpy as np

CELL = "buffer"
PROBED = "bufloop_dut"
RETURN_NODE = "bufloop_ret"

# The tank seen from the buffer input, at its common mode
SOURCE_OHM = 200.0
TANK_CM_V = 0.55

FREQ_START = 1e3
FREQ_STOP = 1e11
POINTS_PER_DECADE = 50

RESISTOR_MODELS = ("rppd", "rhigh")
CAPACITOR_MODELS = ("cap_cmim",)


class BenchError(Exception):
    pass


# Netlist

def join_continuations(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:].strip()
        elif line.strip():
            lines.append(line.strip())
    return lines


def extract_subckt(text, name):
    """Return (ports, body lines) of .subckt name."""
    lines = join_continuations(text)
    for start, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            ports = [w for w in words[2:] if "=" not in w]
            for stop in range(start + 1, len(lines)):
                head = lines[stop].split()[0].lower()
                if head == ".ends":
                    return ports, lines[start + 1:stop]
                if head == ".subckt":
                    break
            raise BenchError(f"subcircuit {name} has no .ends")
    raise BenchError(f"netlist holds no subcircuit {name}")


def device(line):
    """Split an instance line into (name, nodes, model); model is None for primitives."""
    words = line.split()
    kind = words[0][0].lower()
    positional = [w for w in words if "=" not in w]
    if kind == "x":
        if len(positional) < 3:
            raise BenchError(f"cannot read instance: {line}")
        return words[0], positional[1:-1], positional[-1].lower()
    if kind in "rclvi":
        if len(positional) < 3:
            raise BenchError(f"cannot read instance: {line}")
        return words[0], positional[1:3], None
    if kind == "m":
        return words[0], positional[1:5], positional[5].lower() if len(positional) > 5 else None
    if kind in "ef":
        return words[0], positional[1:5] if kind == "e" else positional[1:3], None
    if kind == "g":
        return words[0], positional[1:5], None
    if kind == ".":
        return None
    return words[0], positional[1:], None


def terminals(name, nodes, model):
    """The two resistive or capacitive terminals, or None for other devices."""
    kind = name[0].lower()
    if kind == "x" and model in RESISTOR_MODELS + CAPACITOR_MODELS and len(nodes) >= 2:
        return nodes[:2]
    if kind in "rc":
        return nodes[:2]
    return None


def is_resistor(name, model):
    return name[0].lower() == "r" or (name[0].lower() == "x" and model in RESISTOR_MODELS)


def is_capacitor(name, model):
    return name[0].lower() == "c" or (name[0].lower() == "x" and model in CAPACITOR_MODELS)


def probe_buffer(netlist_text):
    """Copy the buffer with its feedback resistor's gate end brought out to a port.

    The coupling capacitor is the one on the first port (the tank input), and its
    other end is the gate. The feedback resistor is the one resistor on the gate.
    Returns the probed subcircuit text and the gate net name.
    """
    ports, body = extract_subckt(netlist_text, CELL)
    if len(ports) < 5:
        raise BenchError(f"{CELL} has ports {ports}, expected in out en vdd vss")
    tank = ports[0].lower()

    devices = []
    for line in body:
        parsed = device(line)
        if parsed:
            devices.append((line, *parsed))

    gates = set()
    for line, name, nodes, model in devices:
        ends = terminals(name, nodes, model)
        if ends and is_capacitor(name, model) and tank in (n.lower() for n in ends):
            gates.update(n for n in ends if n.lower() != tank)
    if not gates:
        raise BenchError(f"no coupling capacitor on {ports[0]} in {CELL}")

    gate_names = {g.lower() for g in gates}
    feedback = []
    for index, (line, name, nodes, model) in enumerate(devices):
        ends = terminals(name, nodes, model)
        if ends and is_resistor(name, model):
            hits = [k for k, n in enumerate(ends) if n.lower() in gate_names]
            if len(hits) == 1:
                feedback.append((index, hits[0]))
    if len(feedback) != 1:
        raise BenchError(f"expected one feedback resistor on the gate of {CELL}, found {len(feedback)}")

    used = {n.lower() for _, _, nodes, _ in devices for n in nodes} | {p.lower() for p in ports}
    if RETURN_NODE in used:
        raise BenchError(f"net {RETURN_NODE} already exists in {CELL}")

    index, end = feedback[0]
    line, name, nodes, model = devices[index]
    gate = nodes[end]
    if gate.lower() in {p.lower() for p in ports}:
        raise BenchError(f"gate net {gate} is a port of {CELL}")

    # rewrite the resistor's gate terminal, keeping everything else verbatim
    words = line.split()
    positional = [k for k, w in enumerate(words) if "=" not in w]
    words[positional[1 + end]] = RETURN_NODE
    rewritten = " ".join(words)

    out = [f".subckt {PROBED} {' '.join(ports)} {gate} {RETURN_NODE}"]
    for k, (original, *_rest) in enumerate(devices):
        out.append(rewritten if k == index else original)
    for original in body:
        if original.split()[0].startswith("."):
            out.insert(1, original)
    out.append(f".ends {PROBED}")
    return "\n".join(out) + "\n", gate


# Loop gain

def loop_gain(voltage_forward, voltage_return, probe_current):
    """Middlebrook's combination of the two injections.

    Run 1 injects 1 V in series (forward minus return), run 2 injects 1 A into the
    forward node, and probe_current is the current from forward to return in run 2.
    """
    tv = -voltage_return / voltage_forward
    ti = probe_current / (1 - probe_current)
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(freq, gain):
    """Lowest phase margin over the unity crossings, and that crossing's frequency."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if len(freq) < 2 or not np.all(np.isfinite(gain)):
        raise BenchError("loop gain is empty or not finite")
    if gain[0].real <= 0:
        raise BenchError(f"loop gain at {freq[0]:.3g} Hz is {gain[0]:.3g}, not negative feedback")

    magnitude = np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    logf = np.log10(freq)

    best = None
    for k in np.where((magnitude[:-1] >= 0) & (magnitude[1:] < 0))[0]:
        share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
        crossing = logf[k] + share * (logf[k + 1] - logf[k])
        margin = 180 + phase[k] + share * (phase[k + 1] - phase[k])
        if best is None or margin < best[0]:
            best = (margin, 10 ** crossing)
    if best is None:
        raise BenchError("loop gain never crosses unity")
    return best


# Simulation

def deck(header, netlist, probed, vdd, cload):
    return f"""bufloop: buffer self-bias loop broken at the feedback resistor
.include {header}
.include {netlist}
{probed}
vsupply vdd 0 {vdd}
venable en 0 {vdd}
vtank tank 0 {TANK_CM_V}
rtank tank in {SOURCE_OHM}
xdut in out en vdd 0 fwd ret {PROBED}
cload out 0 {cload}
vprobe fwd ret dc 0 ac 1
iprobe 0 fwd dc 0 ac 0
.control
save v(fwd) v(ret) v(out) vprobe#branch
set wr_singlescale
set wr_vecnames
op
wrdata bias.txt v(fwd) v(ret) v(out)
ac dec {POINTS_PER_DECADE} {FREQ_START} {FREQ_STOP}
wrdata voltage.txt real(v(fwd)) imag(v(fwd)) real(v(ret)) imag(v(ret))
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec {POINTS_PER_DECADE} {FREQ_START} {FREQ_STOP}
wrdata current.txt real(vprobe#branch) imag(vprobe#branch)
quit
.endc
.end
"""


def spiceinit(settings=()):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    osdi = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", *settings]
    for model in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"):
        path = os.path.join(osdi, model + ".osdi")
        if not os.path.exists(path):
            raise BenchError(f"missing {path}")
        lines.append(f"osdi {path}")
    return "\n".join(lines) + "\n"


def read_table(path, columns):
    if not os.path.exists(path):
        raise BenchError(f"ngspice wrote no {os.path.basename(path)}")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != columns or not np.all(np.isfinite(data)):
        raise BenchError(f"{os.path.basename(path)} is malformed")
    return data


def simulate(folder, header, netlist, vdd, cload):
    with open(netlist) as handle:
        probed, gate = probe_buffer(handle.read())
    os.makedirs(folder, exist_ok=True)
    for name in ("bias.txt", "voltage.txt", "current.txt"):
        if os.path.exists(os.path.join(folder, name)):
            os.remove(os.path.join(folder, name))
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(spiceinit())
    with open(os.path.join(folder, "bufloop.sp"), "w") as handle:
        handle.write(deck(header, netlist, probed, vdd, cload))

    result = subprocess.run(["ngspice", "-b", "bufloop.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=600)
    with open(os.path.join(folder, "bufloop.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    errors = [l for l in (result.stdout + result.stderr).splitlines()
              if l.lower().startswith("error") or "fatal" in l.lower()]
    if result.returncode or errors:
        raise BenchError(f"ngspice failed ({result.returncode}): {' | '.join(errors[:3])}")

    bias = read_table(os.path.join(folder, "bias.txt"), 4)
    voltage = read_table(os.path.join(folder, "voltage.txt"), 5)
    current = read_table(os.path.join(folder, "current.txt"), 3)
    if voltage.shape[0] != current.shape[0] or not np.allclose(voltage[:, 0], current[:, 0]):
        raise BenchError("the two injections have different frequency points")

    gain = loop_gain(voltage[:, 1] + 1j * voltage[:, 2],
                     voltage[:, 3] + 1j * voltage[:, 4],
                     current[:, 1] + 1j * current[:, 2])
    return voltage[:, 0], gain, bias[0, 1]


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        cload = float(os.environ["SIGNOFF_CLOAD"])
    except (KeyError, ValueError) as error:
        print(f"bufloop: missing or bad environment {error}", file=sys.stderr)
        return 2

    try:
        freq, gain, gate_bias = simulate(folder, header, netlist, vdd, cload)

        # a failed operating point leaves the gate at a rail
        if not 0.15 * vdd < gate_bias < 0.85 * vdd:
            raise BenchError(f"gate biased at {gate_bias:.3f} V, not near the trip point")
        margin, crossing = phase_margin(freq, gain)
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"bufloop: {error}", file=sys.stderr)
        return 1

    print(f"pm_deg = {margin:.2f}")
    print(f"ugf_mhz = {crossing / 1e6:.2f}")
    print(f"dc_loop_gain_db = {20 * math.log10(abs(gain[0])):.2f}")
    print(f"gate_bias_v = {gate_bias:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
