"""Writes the Touchstone cases of the coil tests."""

import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))

from coil.extract import y_to_s  # noqa: E402
from coil.model import NOMINAL  # noqa: E402

FREQUENCY = np.linspace(0.5e9, 10e9, 20)
SOURCE = "S of the nominal coil pi (L 2 nH, R 3.02 ohm, Cfb 20 fF, C1 70 fF, C2 90 fF), 0.5 to 10 GHz"


def rows():
    s = y_to_s(NOMINAL.y_parameters(FREQUENCY))
    lines = []
    for frequency, matrix in zip(FREQUENCY, s):
        # Touchstone 1 two-port order is S11 S21 S12 S22
        entries = (matrix[0, 0], matrix[1, 0], matrix[0, 1], matrix[1, 1])
        numbers = [f"{frequency / 1e9:.6f}"] + [f"{part:.12e}" for value in entries for part in (value.real, value.imag)]
        lines.append(" ".join(numbers))
    return lines


def write(name, how, body, header="# GHz S RI R 50"):
    text = f"! {how}\n! Written by tests/cases/make_cases.py.\n{header}\n" + "\n".join(body) + "\n"
    (HERE / name).write_text(text)


def main():
    data = rows()

    write("coil_nominal.s2p", f"{SOURCE}.", data)

    cut = data[-1].split()
    write("coil_truncated.s2p", f"{SOURCE}, with the last row cut after its fifth number.",
          data[:-1] + [" ".join(cut[:5])])

    garbled = data[7].split()
    garbled[3] = garbled[3].replace("e", "x", 1)
    write("coil_garbled.s2p", f"{SOURCE}, with the third number of the eighth row garbled.",
          data[:7] + [" ".join(garbled)] + data[8:])

    write("coil_missing_row.s2p", f"{SOURCE}, with the twelfth row left out.", data[:11] + data[12:])

    # noise rows only exercise the reader, their values mean nothing
    noise = ["1.0 1.5 0.30 45.0 0.50", "5.0 2.0 0.35 90.0 0.60", "10.0 2.5 0.40 135.0 0.70"]
    write("coil_noise.s2p", f"{SOURCE}, followed by placeholder noise rows.", data + noise)

    version2 = ["[Version] 2.0", "# GHz S RI R 50", "[Number of Ports] 2", "[Two-Port Data Order] 21_12",
                f"[Number of Frequencies] {len(data)}", "[Reference] 50 50", "[Network Data]"]
    write("coil_v2.s2p", f"{SOURCE}, in Touchstone 2.", data + ["[End]"], header="\n".join(version2))
    write("coil_v2_short.s2p", f"{SOURCE}, in Touchstone 2, declaring {len(data)} frequencies with the last row left out.",
          data[:-1] + ["[End]"], header="\n".join(version2))

    s11 = y_to_s(NOMINAL.y_parameters(FREQUENCY))[:, 0, 0]
    oneport = [f"{frequency / 1e9:.6f} {value.real:.12e} {value.imag:.12e}" for frequency, value in zip(FREQUENCY, s11)]
    write("coil_oneport.s1p", "S11 of the nominal coil pi with port 2 in 50 ohm, 0.5 to 10 GHz.", oneport)


if __name__ == "__main__":
    main()
