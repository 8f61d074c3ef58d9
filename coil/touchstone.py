"""Two-port Touchstone files, checked before scikit-rf reads them."""

import warnings
from pathlib import Path

import numpy as np

from .model import CoilError

ROW = 9
NOISE_ROW = 5


class TouchstoneError(CoilError):
    pass


def read_s2p(path):
    """Frequency (Hz), S of shape (points, 2, 2) and the real port impedance."""
    path = Path(path)
    if not path.is_file():
        raise TouchstoneError(f"{path}: no such file")
    if path.suffix.lower() != ".s2p":
        raise TouchstoneError(f"{path}: not a two-port Touchstone file (expected .s2p, got '{path.suffix}')")
    frequency = check_rows(path, path.read_bytes().decode("utf-8", errors="replace"))

    import skrf

    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            network = skrf.Network(str(path))
    except Exception as error:
        raise TouchstoneError(f"{path}: scikit-rf cannot read it ({error})") from None
    if network.nports != 2:
        raise TouchstoneError(f"{path}: holds {network.nports} ports, expected 2")
    if len(network.f) != len(frequency) or not np.allclose(network.f, frequency * network.frequency.multiplier, rtol=1e-9):
        raise TouchstoneError(
            f"{path}: scikit-rf read {len(network.f)} frequency points, the file holds {len(frequency)}"
        )
    z0 = network.z0
    if np.any(z0.imag != 0) or np.any(z0.real <= 0) or not np.all(z0 == z0.flat[0]):
        raise TouchstoneError(f"{path}: port impedances must be equal, real and positive")
    return network.f, network.s, float(z0.flat[0].real)


def check_rows(path, text):
    """Frequencies of the network rows, in the file's unit.

    scikit-rf accepts a file with a row left out, and reports a row cut
    short only as a failed reshape, so every row is checked here first.
    """
    version2 = False
    in_data = True
    declared = {}
    rows = []
    flat = []
    noise = False

    for number, line in enumerate(text.splitlines(), start=1):
        line = line.split("!", 1)[0].strip()
        if not line or line.startswith("#"):
            continue

        # Touchstone 2 keywords
        if line.startswith("["):
            keyword, _, value = line[1:].partition("]")
            keyword = keyword.strip().lower()
            value = value.strip()
            if keyword == "version":
                version2 = True
                in_data = False
            elif keyword == "network data":
                in_data = True
            elif keyword in ("noise data", "end"):
                in_data = False
            elif keyword in ("number of ports", "number of frequencies"):
                try:
                    declared[keyword] = int(value)
                except ValueError:
                    raise TouchstoneError(f"{path}, line {number}: bad [{keyword}] '{value}'") from None
            elif keyword == "matrix format" and value.lower() != "full":
                raise TouchstoneError(f"{path}, line {number}: only a full matrix is supported, got '{value}'")
            continue
        if not in_data:
            continue

        values = []
        for token in line.split():
            try:
                values.append(float(token))
            except ValueError:
                raise TouchstoneError(f"{path}, line {number}: {token[:40]!r} is not a number") from None

        if version2:
            flat.extend((number, value) for value in values)
            continue

        # Touchstone 1: one line a frequency, then optional noise rows
        if not noise and len(values) == NOISE_ROW and rows and values[0] <= rows[-1][1]:
            noise = True
        expected = NOISE_ROW if noise else ROW
        if len(values) != expected:
            kind = "noise row" if noise else "two-port row"
            raise TouchstoneError(
                f"{path}, line {number}: {len(values)} numbers, a {kind} needs {expected} (truncated or garbled)"
            )
        if not noise:
            rows.append((number, values[0]))

    if version2:
        if declared.get("number of ports", 2) != 2:
            raise TouchstoneError(f"{path}: holds {declared['number of ports']} ports, expected 2")
        if len(flat) % ROW:
            line = flat[-1][0] if flat else 0
            raise TouchstoneError(f"{path}, line {line}: network data ends inside a row (truncated)")
        rows = [(flat[index][0], flat[index][1]) for index in range(0, len(flat), ROW)]
        expected = declared.get("number of frequencies")
        if expected is not None and expected != len(rows):
            raise TouchstoneError(f"{path}: declares {expected} frequencies, holds {len(rows)}")

    if not rows:
        raise TouchstoneError(f"{path}: no network data")
    frequency = np.array([value for _, value in rows])
    for (line, value), previous in zip(rows[1:], frequency):
        if value <= previous:
            raise TouchstoneError(f"{path}, line {line}: frequency {value:g} does not increase")
    if frequency[0] <= 0:
        raise TouchstoneError(f"{path}, line {rows[0][0]}: frequency must be positive")

    gaps = grid_gaps(frequency)
    if gaps:
        line, value = rows[gaps[0]]
        raise TouchstoneError(
            f"{path}, line {line}: {len(gaps)} gap(s) in the sweep, first after {value:g} (missing rows)"
        )
    return frequency


def grid_gaps(frequency, tolerance=0.01):
    """Indices of rows after which a linear or log sweep skips points."""
    if len(frequency) < 4:
        return []
    for steps in (np.diff(frequency), np.diff(np.log(frequency))):
        unit = np.median(steps)
        ratio = steps / unit
        whole = np.round(ratio)
        if np.any(whole < 1) or np.any(np.abs(ratio - whole) > tolerance):
            continue
        gaps = np.flatnonzero(whole > 1)
        # a sweep that changes step in segments is not a gap
        if len(gaps) <= len(steps) // 4:
            return list(gaps)
    return []
