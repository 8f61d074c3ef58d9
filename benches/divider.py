"""Division errors, duty cycle, supply current, input capacitance and reset delays of the divider bench."""

import os
import sys
from pathlib import Path

import numpy

from measure import (CURRENT_DRIFT_BOUND, SETTLE_CYCLES, MeasureError, column, crossings, emit, final,
                     furthest_from_half, read_wrdata, settled_current, settled_duty, swings, window_drift)

# outputs and their division ratio against the buffer clock
OUTPUTS = {"div2p": 2, "div2n": 2, "div4p": 4, "div4n": 4}

# The supply current is averaged over 96 input cycles, which is 40 ns at
# 2.4 GHz and a whole number of div4 periods.
CURRENT_CYCLES = 96

STOP_GUARD = 1e-9

# Largest change of the mean input capacitance between the last two windows of
# SETTLE_CYCLES rising edges.
CIN_DRIFT_BOUND = 0.1e-15


def first_after(edges, after, what):
    later = edges[edges > after]
    if later.size == 0:
        raise MeasureError(f"no {what} after {after * 1e9:.3f} ns")
    return float(later[0])


def reset_times(data, path, vdd):
    """en rising, rst falling after it, and en falling with rst rising after it when the run has one."""
    time = column(data, "time", path)
    en, rst = column(data, "v(en)", path), column(data, "v(rst)", path)
    rises = crossings(time, en, vdd / 2, rising=True)
    if rises.size == 0:
        raise MeasureError(f"{path}: en never rises through {vdd / 2:.3g} V")
    enable = float(rises[0])
    release = first_after(crossings(time, rst, vdd / 2, rising=False), enable, "rst falling edge after en rises")
    falls = crossings(time, en, vdd / 2, rising=False)
    falls = falls[falls > release]
    if falls.size == 0:
        return enable, release, None, None
    disable = float(falls[0])
    assert_time = first_after(crossings(time, rst, vdd / 2, rising=True), disable, "rst rising edge after en falls")
    return enable, release, disable, assert_time


def clock_settled(time, clock, vdd, after, before):
    """End of the last input cycle before `before` that swings less than 90% of vdd, or `after`."""
    edges = crossings(time, clock, vdd / 2)
    edges = edges[edges < before]
    if edges.size < 2:
        raise MeasureError("the input clock has fewer than two rising edges")
    swing = swings(time, clock, edges[:-1], edges[1:])
    short = numpy.nonzero(swing < 0.9 * vdd)[0]
    return max(after, float(edges[1:][short[-1]])) if short.size else after


def period_errors(input_edges, output_edges, ratio):
    """Output periods between rising edges, and how many of them hold other than ratio input edges."""
    if output_edges.size < SETTLE_CYCLES + 1:
        raise MeasureError(f"only {max(output_edges.size - 1, 0)} output periods, the count needs {SETTLE_CYCLES}")
    counts = numpy.array([numpy.count_nonzero((input_edges >= start) & (input_edges < end))
                          for start, end in zip(output_edges[:-1], output_edges[1:])])
    return counts.size, int(numpy.count_nonzero(counts != ratio))


def run_errors(folder, vdd):
    path = folder / "divider_fast.dat"
    data = read_wrdata(path)
    time = column(data, "time", path)
    enable, release, disable, assert_time = reset_times(data, path, vdd)
    if disable is None:
        raise MeasureError(f"{path}: en does not fall after rst releases")
    emit("reset_release_ns", (release - enable) * 1e9)
    emit("reset_assert_ns", (assert_time - disable) * 1e9)

    # Count from the later of the reset release and the input clock's last short
    # cycle. The buffers start to stop before en crosses half supply and rst
    # follows about half a nanosecond later, so the count ends 1 ns before en falls.
    # rst releases at no particular phase of the clock, so an output whose latch
    # was left low rises on rst itself and its first period is short: each
    # output's periods are counted from its second rise, and that first rise
    # is printed as div_{output}_first_ns after the release.
    clock = column(data, "v(clkp)", path)
    stop = disable - STOP_GUARD
    start = clock_settled(time, clock, vdd, release, stop)
    input_edges = crossings(time, clock, vdd / 2)
    total = 0
    for name, ratio in OUTPUTS.items():
        edges = crossings(time, column(data, f"v({name})", path), vdd / 2)
        edges = edges[(edges > start) & (edges < stop)]
        if edges.size == 0:
            raise MeasureError(f"{path}: {name} never rises after {start * 1e9:.3f} ns")
        emit(f"div_{name}_first_ns", (edges[0] - release) * 1e9)
        try:
            periods, errors = period_errors(input_edges, edges[1:], ratio)
        except MeasureError as error:
            raise MeasureError(f"{path}: {name}: {error}") from None
        emit(f"div_{name}_periods", periods)
        emit(f"div_{name}_errors", errors)
        total += errors
    emit("div_errors", total)


def run_duty(data, path, vdd):
    """Settled duty cycle of each output, and the one furthest from 50 % (as the clock bench takes div2p and div2n)."""
    time = column(data, "time", path)
    duties, drifts = {}, {}
    for name in OUTPUTS:
        duty, drift = settled_duty(time, column(data, f"v({name})", path), vdd, path, name)[:2]
        duties[name], drifts[name] = duty * 100, drift * 100
        emit(f"div_duty_{name}_pct", duties[name])
        emit(f"div_duty_{name}_drift_pct", drifts[name])
    worst = furthest_from_half(list(duties.values()))
    emit("div_duty_pct", worst)
    emit("div_duty_drift_pct", drifts[next(name for name in OUTPUTS if duties[name] == worst)])


def run_current(data, path, vdd, release):
    time = column(data, "time", path)
    edges = crossings(time, column(data, "v(clkp)", path), vdd / 2)
    if edges.size < 2 * CURRENT_CYCLES + 1:
        raise MeasureError(f"{path}: only {max(edges.size - 1, 0)} input cycles, the current needs {2 * CURRENT_CYCLES}")
    span = float(edges[-1] - edges[-1 - CURRENT_CYCLES])
    stop = float(edges[-1])
    if stop - 2 * span < release:
        raise MeasureError(f"{path}: the current's windows reach back to {(stop - 2 * span) * 1e9:.1f} ns, "
                           f"before rst releases at {release * 1e9:.1f} ns")
    supply = -column(data, "i(vdiv)", path)
    try:
        current, change = settled_current(time, supply, stop, span=span, bound=CURRENT_DRIFT_BOUND)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    emit("div_current_ma", current * 1e3)
    emit("div_current_change_ua", change * 1e6)


def integral(time, value, start, stop):
    inside = (time > start) & (time < stop)
    points = numpy.concatenate(([start], time[inside], [stop]))
    values = numpy.concatenate(([numpy.interp(start, time, value)], value[inside], [numpy.interp(stop, time, value)]))
    return float(numpy.trapezoid(values, points))


def edge_capacitance(time, voltage, current, vdd, after):
    """Charge over swing of each rising edge after `after`.

    Each edge is integrated from halfway through the low phase before it to
    halfway through the high phase after it."""
    rises = crossings(time, voltage, vdd / 2, rising=True)
    falls = crossings(time, voltage, vdd / 2, rising=False)
    result = []
    for rise in rises[rises > after]:
        earlier, later = falls[falls < rise], falls[falls > rise]
        if earlier.size == 0 or later.size == 0:
            continue
        start, stop = (earlier[-1] + rise) / 2, (rise + later[0]) / 2
        swing = numpy.interp(stop, time, voltage) - numpy.interp(start, time, voltage)
        if swing < 0.9 * vdd:
            raise MeasureError(f"the rising edge at {rise * 1e9:.3f} ns swings only {swing:.3f} V")
        result.append(integral(time, current, start, stop) / swing)
    return numpy.array(result)


def run_capacitance(data, path, vdd, release):
    time = column(data, "time", path)
    largest = None
    for pin in ("clkp", "clkn"):
        sense = "vsensep" if pin == "clkp" else "vsensen"
        try:
            values = edge_capacitance(time, column(data, f"v({pin})", path), column(data, f"i({sense})", path), vdd, release)
            drift = window_drift(values, what="input capacitance")
        except MeasureError as error:
            raise MeasureError(f"{path}: {pin}: {error}") from None
        if not abs(drift) <= CIN_DRIFT_BOUND:
            raise MeasureError(f"{path}: the input capacitance of {pin} has not settled: it moved "
                               f"{drift * 1e15:+.3f} fF over the last {SETTLE_CYCLES} edges, more than {CIN_DRIFT_BOUND * 1e15:g}")
        capacitance = final(values)
        emit(f"div_cin_{pin}_ff", capacitance * 1e15)
        emit(f"div_cin_{pin}_drift_ff", drift * 1e15)
        if largest is None or capacitance > largest[0]:
            largest = (capacitance, drift)
    emit("div_cin_ff", largest[0] * 1e15)
    emit("div_cin_drift_ff", largest[1] * 1e15)


def run_nominal(folder, vdd):
    path = folder / "divider_nominal.dat"
    data = read_wrdata(path)
    release = reset_times(data, path, vdd)[1]
    run_duty(data, path, vdd)
    run_current(data, path, vdd, release)
    run_capacitance(data, path, vdd, release)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = os.environ.get("SIGNOFF_VDD")
        if vdd is None:
            raise MeasureError("SIGNOFF_VDD is not set")
        run_errors(folder, float(vdd))
        run_nominal(folder, float(vdd))
    except MeasureError as error:
        print(f"divider: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
