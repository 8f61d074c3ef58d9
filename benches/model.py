#!/usr/bin/env python3
"""Verilog-A model against the transistors, or the model's tuning curves (`model.py curves`)."""

import os
import subprocess
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))

import vcomodel  # noqa: E402
from vcomodel import ModelError  # noqa: E402

COMPARED_BANDS = (0, 3, 7)
CURVE_POINTS = 17


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set")
    return value


def emit(name, value):
    if not numpy.isfinite(value):
        raise ModelError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def announce(parameters):
    for name, value in parameters.values.items():
        print(f"parameter {name} {value:.6g} from {parameters.sources[name]}")


def compare(folder, header, netlist):
    vdd = float(environment("SIGNOFF_VDD"))
    vtune = float(environment("SIGNOFF_VTUNE_MID"))
    vcomodel.check_osdi(folder)
    parameters = vcomodel.extract(folder, header, netlist, COMPARED_BANDS, vdd=vdd, vtune=vtune)
    vcomodel.write_parameters(folder, parameters)
    announce(parameters)

    model, small, transistor = {}, {}, {}
    for band in COMPARED_BANDS:
        model[band] = vcomodel.model_run(folder, parameters, band, vtune, vdd)
        small[band] = vcomodel.model_run(folder, parameters, band, vtune, vdd, f"model_ss_b{band}", "ss_")
        transistor[band] = vcomodel.transistor_run(folder, header, netlist, band, vtune)
    f_trans = {band: transistor[band]["f_ghz"] for band in COMPARED_BANDS}
    errors, worst = vcomodel.frequency_error({band: model[band]["f_ghz"] for band in model}, f_trans)
    errors_ss, worst_ss = vcomodel.frequency_error({band: small[band]["f_ghz"] for band in small}, f_trans)
    for band in COMPARED_BANDS:
        emit(f"f_model_b{band}_ghz", model[band]["f_ghz"])
        emit(f"f_trans_b{band}_ghz", transistor[band]["f_ghz"])
        emit(f"f_err_b{band}_pct", errors[band])
        emit(f"amp_model_b{band}_vpk", model[band]["amp_vpk"])
        emit(f"amp_trans_b{band}_vpk", transistor[band]["amp_vpk"])
        emit(f"f_model_b{band}_drift_ppm", model[band]["freq_drift_ppm"])
        emit(f"f_trans_b{band}_drift_ppm", transistor[band]["freq_drift_ppm"])
        emit(f"amp_model_b{band}_drift_mv", model[band]["amp_drift_mv"])
        emit(f"amp_trans_b{band}_drift_mv", transistor[band]["amp_drift_mv"])
        emit(f"amp_err_b{band}_pct", 100 * (model[band]["amp_vpk"] / transistor[band]["amp_vpk"] - 1))
        emit(f"f_model_ss_b{band}_ghz", small[band]["f_ghz"])
        emit(f"f_err_ss_b{band}_pct", errors_ss[band])

    # the band capacitance from the .ac alone, printed to show what the drive adds
    emit("f_err_ss_pct", worst_ss)
    emit("f_err_pct", worst)


def curves(folder, header, netlist):
    vdd = float(environment("SIGNOFF_VDD"))
    low = float(environment("SIGNOFF_VTUNE_MIN"))
    high = float(environment("SIGNOFF_VTUNE_MAX"))
    vcomodel.check_osdi(folder)
    parameters = vcomodel.extract(folder, header, netlist, list(vcomodel.BANDS), vdd=vdd)
    vcomodel.write_parameters(folder, parameters)
    announce(parameters)

    rows, frequencies, amplitudes = [], [], []
    for band in vcomodel.BANDS:
        for index, vtune in enumerate(numpy.linspace(low, high, CURVE_POINTS)):
            figures = vcomodel.model_run(folder, parameters, band, vtune, vdd, name=f"curve_b{band}_{index}")
            rows.append(f"{band},{vtune:.4f},{figures['f_ghz']:.6f},{figures['amp_vpk']:.5f}")
            frequencies.append(figures["f_ghz"])
            amplitudes.append(figures["amp_vpk"])
    path = Path(folder) / "curves.csv"
    path.write_text("band,vtune_v,f_ghz,amp_vpk\n" + "\n".join(rows) + "\n")
    emit("points", len(rows))
    emit("f_min_ghz", min(frequencies))
    emit("f_max_ghz", max(frequencies))
    emit("amp_min_vpk", min(amplitudes))


def main(arguments):
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        if arguments == ["curves"]:
            curves(folder, header, netlist)
        elif not arguments:
            compare(folder, header, netlist)
        else:
            raise ModelError(f"unknown arguments {' '.join(arguments)}, expected none or 'curves'")
    except (ModelError, OSError, subprocess.SubprocessError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
