"""Tail headroom by element, from the headroom bench's transients of bands 0 and 7."""

import argparse
import os
import sys
from pathlib import Path

import numpy

import measure
from measure import MeasureError, column

BANDS = (0, 7)

# Pieces from vdd down to vss, each the difference of two saved nodes
PIECES = (
    ("tail", "v(vdd)", "v(xdut.xbias.tdrain)"),
    ("enable", "v(xdut.xbias.tdrain)", "v(xdut.ptail)"),
    ("rpath_ptail", "v(xdut.ptail)", "v(xdut.xcore.ptail_sources)"),
    ("pmos", "v(xdut.xcore.ptail_sources)", "tank"),
    ("nmos", "tank", "v(xdut.xcore.vss_sources)"),
    ("rpath_vss", "v(xdut.xcore.vss_sources)", None),
)


def pieces(data, path):
    """Each piece of the stack as a waveform, with the tank at its common mode."""
    levels = {"tank": (column(data, "v(xdut.tp)", path) + column(data, "v(xdut.tn)", path)) / 2}
    result = {}
    for name, upper, lower in PIECES:
        high = levels[upper] if upper in levels else column(data, upper, path)
        low = 0.0 if lower is None else levels[lower] if lower in levels else column(data, lower, path)
        result[name] = high - low
    return result


def band_code(data, path, vdd):
    """The band code that the bench drove, read from its bit sources."""
    code = 0
    for bit in range(3):
        level = column(data, f"v(bit{bit})", path)
        if numpy.ptp(level) > 0.01 * vdd:
            raise MeasureError(f"{path}: bit{bit} moves during the run")
        share = level[0] / vdd
        if abs(share) < 0.01:
            continue
        if abs(share - 1) > 0.01:
            raise MeasureError(f"{path}: bit{bit} sits at {level[0]:.3f} V, neither 0 nor {vdd:.3f} V")
        code += 1 << bit
    return code


def least_instant(time, tail, after):
    """Index of the tail's least VSD at or after the settle time."""
    inside = numpy.nonzero(time >= after)[0]
    if inside.size == 0:
        raise MeasureError(f"no samples after {after * 1e9:.1f} ns")
    return int(inside[numpy.argmin(tail[inside])])


def cycle_means(time, vdiff, waves, after):
    """Time averages of each wave over the whole cycles of vdiff that start at or after the settle time."""
    edges = measure.crossings(time, vdiff)
    edges = edges[edges >= after]
    if len(edges) < 2:
        raise MeasureError(f"no whole cycle after {after * 1e9:.1f} ns")
    start, stop = edges[0], edges[-1]
    grid = numpy.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    means = {}
    for name, wave in waves.items():
        values = numpy.interp(grid, time, wave)
        means[name] = float(numpy.trapezoid(values, grid) / (stop - start))
    return means, len(edges) - 1


def emit_instant(prefix, data, path, waves, index, vdd):
    """Every piece at one sample, their sum against vdd and the conducting pair devices."""
    tp, tn = column(data, "v(xdut.tp)", path)[index], column(data, "v(xdut.tn)", path)[index]
    measure.emit(prefix + "time_ns", column(data, "time", path)[index] * 1e9)
    measure.emit(prefix + "vdiff_v", tp - tn)
    for name, _, _ in PIECES:
        measure.emit(f"{prefix}{name}_mv", waves[name][index] * 1e3)
    total = sum(waves[name][index] for name, _, _ in PIECES)
    measure.emit(prefix + "sum_error_mv", (total - vdd) * 1e3)

    # drain to source of the pair devices that conduct there
    sources = column(data, "v(xdut.xcore.ptail_sources)", path)[index]
    measure.emit(prefix + "pmos_high_side_mv", (sources - max(tp, tn)) * 1e3)
    measure.emit(prefix + "nmos_low_side_mv",
                 (min(tp, tn) - column(data, "v(xdut.xcore.vss_sources)", path)[index]) * 1e3)


def run_band(path, band, enable, vdd):
    figures, data = measure.tank(path, enable)
    if band_code(data, path, vdd) != band:
        raise MeasureError(f"{path}: the run is not band {band}")
    time = column(data, "time", path)
    after = enable + max(figures["amp_settle_ns"], figures["freq_settle_ns"]) * 1e-9
    waves = pieces(data, path)
    vdiff = column(data, "v(xdut.tp)", path) - column(data, "v(xdut.tn)", path)

    # the row's own figure, so that the instant below is the one it reads
    data["tail_vsd"] = waves["tail"]
    least = measure.settled_min(data, "tail_vsd", path, after)
    index = least_instant(time, waves["tail"], after)
    if waves["tail"][index] != least:
        raise MeasureError(f"{path}: the least tail VSD is not where the row reads it")

    # The least over the last cycles as well, because the amplitude can still
    # be falling back from a start-up overshoot when the row reads its least.
    edges = measure.crossings(time, vdiff)
    if len(edges) < measure.SETTLE_CYCLES + 1:
        raise MeasureError(f"{path}: only {len(edges) - 1} cycles")
    final = least_instant(time, waves["tail"], edges[-1 - measure.SETTLE_CYCLES])

    means, count = cycle_means(time, vdiff, waves, after)

    prefix = f"band{band}_"
    measure.emit(prefix + "f_ghz", figures["f_ghz"])
    measure.emit(prefix + "amp_vpk", figures["amp_vpk"])
    measure.emit(prefix + "settled_ns", (after - enable) * 1e9)
    measure.emit(prefix + "cycles", count)
    emit_instant(prefix + "least_", data, path, waves, index, vdd)
    emit_instant(prefix + "final_", data, path, waves, final, vdd)
    for name, _, _ in PIECES:
        measure.emit(f"{prefix}mean_{name}_mv", means[name] * 1e3)
    total = sum(means[name] for name, _, _ in PIECES)
    measure.emit(prefix + "mean_sum_error_mv", (total - vdd) * 1e3)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="headroom", description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--enable-ns", type=float, default=10.0)
    parser.add_argument("--vdd", type=float, default=None)
    options = parser.parse_args(arguments)
    folder = Path(options.folder)
    try:
        vdd = options.vdd if options.vdd is not None else float(measure.environment("SIGNOFF_VDD"))
        for band in BANDS:
            run_band(folder / f"headroom_band{band}.dat", band, options.enable_ns * 1e-9, vdd)
    except (MeasureError, ValueError) as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
