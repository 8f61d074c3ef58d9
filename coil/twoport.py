"""S parameters of a two-port subcircuit from an ngspice .ac run."""

import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import numpy as np

from .model import CoilError

Z0 = 50.0
TIMEOUT = 120


class SimulationError(CoilError):
    pass


def waves(voltage, current, z0=Z0):
    """Incident and reflected waves at a port, with current flowing into it."""
    a = (voltage + z0 * current) / 2
    b = (voltage - z0 * current) / 2
    return a, b


def s_from_ports(voltages, currents, z0=Z0):
    """S from two excitations.

    voltages and currents have shape (excitation, port, frequency). S is
    solved as B A^-1, so the termination need not be exactly matched.
    """
    a, b = waves(np.asarray(voltages), np.asarray(currents), z0)
    # columns are excitations: A[f, port, excitation]
    a = np.moveaxis(a, -1, 0).swapaxes(1, 2)
    b = np.moveaxis(b, -1, 0).swapaxes(1, 2)
    return b @ np.linalg.inv(a)


def subcircuit_name(path):
    """Name of the one three-pin .subckt in a file."""
    names = []
    for line in Path(path).read_text(errors="replace").splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            pins = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            names.append((words[1] if len(words) > 1 else "", len(pins)))
    if len(names) != 1:
        raise SimulationError(f"{path}: expected exactly one .subckt, found {len(names)}")
    name, pins = names[0]
    if pins != 3:
        raise SimulationError(f"{path}: .subckt {name} has {pins} pins, expected 3 (p n gnd)")
    return name


# Two-port with 50 ohm ports after "An Analysis of Inductor Structure of MMIC
# used in Mobile Communication" (master's thesis, 1995), Section III.2.3. The
# thesis drives port 1 with 2 V so that the incident wave is 1 V. We form both
# waves from the port voltage and current instead, so neither the source level
# nor the exact terminations enter S. Both excitations sit in one deck as two
# copies of the device.
def deck(subcircuit_file, name, start, stop, points, z0=Z0):
    lines = [
        "* coil two-port, 50 ohm ports",
        f'.include "{Path(subcircuit_file).resolve()}"',
        "",
    ]
    for run, driven in (("fwd", 1), ("rev", 2)):
        for port in (1, 2):
            if port == driven:
                lines.append(f"V{run}{port}src {run}{port}src 0 dc 0 ac 2")
            else:
                lines.append(f"V{run}{port}src {run}{port}src 0 dc 0")
            lines.append(f"R{run}{port} {run}{port}src {run}{port}out {z0:g}")
            lines.append(f"V{run}{port}i {run}{port}out {run}{port} 0")
        lines.append(f"X{run} {run}1 {run}2 0 {name}")
        lines.append("")
    vectors = " ".join(
        f"v({run}{port}) i(v{run}{port}i)" for run in ("fwd", "rev") for port in (1, 2)
    )
    lines += [
        f".ac lin {points} {start:.12g} {stop:.12g}",
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        "run",
        f"write result.raw {vectors}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_raw(path):
    """Vectors of an ascii ngspice raw file with one complex plot."""
    text = Path(path).read_text()
    header, _, values = text.partition("Values:\n")
    count = int(re.search(r"No\. Variables:\s*(\d+)", header).group(1))
    names = re.findall(r"^\t\d+\t(\S+)\t", header, flags=re.MULTILINE)
    if len(names) != count:
        raise SimulationError(f"{path}: raw header lists {len(names)} of {count} variables")
    numbers = []
    for token in values.split():
        if "," in token:
            real, imag = token.split(",")
            numbers.append(complex(float(real), float(imag)))
    data = np.array(numbers).reshape(-1, count)
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def simulate(subcircuit_file, start=0.1e9, stop=10e9, points=100, z0=Z0, name=None):
    """Frequency and S of a subcircuit with pins (p n gnd)."""
    subcircuit_file = Path(subcircuit_file)
    if not subcircuit_file.is_file():
        raise SimulationError(f"{subcircuit_file}: no such file")
    if not (0 < start < stop):
        raise SimulationError(f"sweep needs 0 < start < stop, got {start:g} and {stop:g} Hz")
    if points < 3:
        raise SimulationError(f"sweep needs at least 3 points, got {points}")
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SimulationError("ngspice is not on PATH")
    name = name or subcircuit_name(subcircuit_file)

    with tempfile.TemporaryDirectory(prefix="coil-") as folder:
        folder = Path(folder)
        (folder / "twoport.cir").write_text(deck(subcircuit_file, name, start, stop, points, z0))
        (folder / ".spiceinit").write_text("set num_threads=1\n")
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        try:
            result = subprocess.run(
                [ngspice, "-b", "twoport.cir"],
                cwd=folder, env=environment, capture_output=True, text=True, timeout=TIMEOUT,
            )
        except subprocess.TimeoutExpired:
            raise SimulationError(f"ngspice took longer than {TIMEOUT} s on {subcircuit_file}") from None
        raw = folder / "result.raw"
        log = [line.strip() for line in (result.stdout + result.stderr).splitlines() if line.strip()]
        errors = [index for index, line in enumerate(log) if "error" in line.lower()]
        if result.returncode != 0 or errors or not raw.is_file():
            # ngspice spreads one error over a few lines
            if errors:
                detail = " ".join(log[errors[0]:errors[0] + 3])
            else:
                detail = log[-1] if log else f"exit code {result.returncode}"
            raise SimulationError(f"ngspice failed on {subcircuit_file}: {detail}")
        vectors = read_raw(raw)

    frequency = vectors["frequency"].real
    voltages = [[vectors[f"v({run}{port})"] for port in (1, 2)] for run in ("fwd", "rev")]
    currents = [[vectors[f"i(v{run}{port}i)"] for port in (1, 2)] for run in ("fwd", "rev")]
    if len(frequency) != points:
        raise SimulationError(f"ngspice returned {len(frequency)} of {points} frequency points")
    return frequency, s_from_ports(voltages, currents, z0)
