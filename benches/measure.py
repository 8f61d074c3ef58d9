"""Cycle-by-cycle figures of the oscillator benches, read from ngspice wrdata files."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy
from scipy.optimize import curve_fit

SETTLE_CYCLES = 40

# Largest change of the mean per-cycle peak between the last two windows of
# SETTLE_CYCLES cycles that an amplitude figure may show. The tail's bias
# recovers from enable with 35 to 45 ns, so the figure still lies about twice
# its drift from the final value, under 2.5 mV at this bound.
AMP_DRIFT_BOUND = 1e-3

# The same for the other steady-state figures. Frequency and duty move with the
# bias too, and every transistor run settles to 60 ppm and 0.02 points or less,
# so these bounds keep an accepted figure within about 0.04 % and 0.4 points.
# The supply current averages over windows of 40 ns, not cycles.
FREQ_DRIFT_BOUND = 200e-6
DUTY_DRIFT_BOUND = 0.002
CURRENT_WINDOW = 40e-9
CURRENT_DRIFT_BOUND = 0.005

BAND_CODES = 8


class MeasureError(Exception):
    pass


def read_wrdata(path, events=False):
    """Columns of a file written with wr_singlescale and wr_vecnames set.

    A run with XSPICE event nodes writes several rows at one time point while
    its events settle. events=True keeps the last of them, where the analog
    solution has taken up every event; time must still never go back."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, the header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()}") from None
    data = numpy.array(rows)
    if not numpy.all(numpy.isfinite(data)):
        raise MeasureError(f"{path}: holds a value that is not finite")
    step = numpy.diff(data[:, 0])
    if numpy.any(step < 0) or (not events and numpy.any(step == 0)):
        raise MeasureError(f"{path}: time does not increase")
    if events:
        data = data[numpy.append(step > 0, True)]
    return {name: data[:, index] for index, name in enumerate(names)}


def column(data, name, path="data"):
    if name not in data:
        raise MeasureError(f"{path}: no column {name} (has {', '.join(data)})")
    return data[name]


def crossings(time, value, level=0.0, rising=True):
    """Times where value crosses level in one direction, linearly interpolated."""
    above = value > level
    if rising:
        index = numpy.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = numpy.nonzero(above[:-1] & ~above[1:])[0]
    first, second = value[index] - level, value[index + 1] - level
    return time[index] + (time[index + 1] - time[index]) * first / (first - second)


def cycles(time, value, level=0.0):
    """Start times of whole cycles between rising crossings, with each cycle's frequency and peak."""
    edges = crossings(time, value, level)
    if len(edges) < 2:
        raise MeasureError("fewer than two rising crossings: no oscillation")
    starts, ends = edges[:-1], edges[1:]
    frequency = 1.0 / (ends - starts)
    peak = numpy.empty(len(starts))
    for number, (start, end) in enumerate(zip(starts, ends)):
        inside = (time >= start) & (time <= end)
        piece = value[inside]
        peak[number] = (piece.max() - piece.min()) / 2 if piece.size else 0.0
    return starts, ends, frequency, peak


def final(values, count=SETTLE_CYCLES):
    if len(values) < count:
        raise MeasureError(f"only {len(values)} cycles, the final value needs {count}")
    return float(numpy.mean(values[-count:]))


def window_drift(values, count=SETTLE_CYCLES, what="value"):
    """Mean of the last count cycles' values less that of the count cycles before them."""
    if len(values) < 2 * count:
        raise MeasureError(f"only {len(values)} cycles, the {what}'s settling check needs {2 * count}")
    return float(numpy.mean(values[-count:]) - numpy.mean(values[-2 * count:-count]))


def amplitude_drift(peak, count=SETTLE_CYCLES):
    """Mean peak of the last count cycles less that of the count cycles before them."""
    return window_drift(peak, count, "amplitude")


def settled_amplitude(peak, bound=AMP_DRIFT_BOUND, count=SETTLE_CYCLES):
    """Final amplitude and its drift, refused while the amplitude still moves by more than bound."""
    drift = amplitude_drift(peak, count)
    if not abs(drift) <= bound:
        raise MeasureError(f"the amplitude has not settled: its mean peak moved {drift * 1e3:+.3f} mV "
                           f"over the last {count} cycles, more than {bound * 1e3:g} mV")
    return final(peak, count), drift


def frequency_drift(frequency, bound=FREQ_DRIFT_BOUND, count=SETTLE_CYCLES):
    """Relative drift of the mean frequency over the last count cycles, refused above bound."""
    drift = window_drift(frequency, count, "frequency") / final(frequency, count)
    if not abs(drift) <= bound:
        raise MeasureError(f"the frequency has not settled: its mean moved {drift * 1e6:+.1f} ppm "
                           f"over the last {count} cycles, more than {bound * 1e6:g} ppm")
    return drift


def steady_tank(time, vdiff, amplitude=True):
    """Cycles of the differential tank voltage, with its frequency and amplitude once both have settled.

    A run too short for its amplitude to settle passes amplitude=False and gets
    the frequency alone."""
    starts, ends, frequency, peak = cycles(time, vdiff)
    figures = {"f_ghz": mean_frequency(time, vdiff) * 1e-9, "freq_drift_ppm": frequency_drift(frequency) * 1e6}
    if amplitude:
        final_peak, drift = settled_amplitude(peak)
        figures.update(amp_vpk=final_peak, amp_drift_mv=drift * 1e3)
    return ends, frequency, peak, figures


def window_mean(time, value, start, stop):
    """Time average of a sampled waveform from start to stop."""
    inside = (time >= start) & (time <= stop)
    if numpy.count_nonzero(inside) < 2 or time[inside][0] > start + 0.05 * (stop - start) or time[inside][-1] < stop - 0.05 * (stop - start):
        raise MeasureError(f"no samples across {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    return float(numpy.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def settled_current(time, current, stop, span=CURRENT_WINDOW, bound=CURRENT_DRIFT_BOUND, floor=0.0):
    """Mean current over the span before stop and its change from the span before that.

    The change is refused above bound times the mean, or above floor where that is larger."""
    last = window_mean(time, current, stop - span, stop)
    before = window_mean(time, current, stop - 2 * span, stop - span)
    if not abs(last - before) <= max(bound * abs(last), floor):
        raise MeasureError(f"the supply current has not settled: it moved {(last - before) * 1e6:+.2f} uA "
                           f"between the last two {span * 1e9:g} ns windows before {stop * 1e9:g} ns")
    return last, last - before


def settle_time(ends, values, target, bound, start, stop):
    """Time from start after which every later cycle lies within bound (relative) of target.

    A run whose final window still breaks the bound has not settled, and gets the whole
    time from start to stop, so a limit shorter than the run fails."""
    outside = numpy.nonzero(numpy.abs(values - target) > bound * abs(target))[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] >= len(values) - SETTLE_CYCLES:
        print(f"note: not settled within {(stop - start) * 1e9:.1f} ns", file=sys.stderr)
        return float(stop - start)
    return max(0.0, float(ends[outside[-1]] - start))


def mean_frequency(time, value, count=SETTLE_CYCLES):
    """Frequency over the last count whole cycles."""
    edges = crossings(time, value)
    if len(edges) < count + 1:
        raise MeasureError(f"only {max(len(edges) - 1, 0)} cycles, the window needs {count}")
    return count / (edges[-1] - edges[-1 - count])


def duty_cycles(time, value, level):
    """Start, end and high fraction of each whole cycle of a clock."""
    rises = crossings(time, value, level, rising=True)
    falls = crossings(time, value, level, rising=False)
    starts, ends, duty = [], [], []
    for start, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < end)]
        if inside.size != 1:
            raise MeasureError(f"a cycle at {start * 1e9:.3f} ns has {inside.size} falling edges")
        starts.append(start)
        ends.append(end)
        duty.append((inside[0] - start) / (end - start))
    if not duty:
        raise MeasureError("the clock has no whole cycle")
    return numpy.array(starts), numpy.array(ends), numpy.array(duty)


def swings(time, value, starts, ends):
    result = numpy.empty(len(starts))
    for number, (start, end) in enumerate(zip(starts, ends)):
        piece = value[(time >= start) & (time <= end)]
        result[number] = piece.max() - piece.min() if piece.size else 0.0
    return result


def clock_settle(time, value, vdd, start, duty_bound=0.03, swing_share=0.9):
    """Time from start after which every cycle swings over swing_share of vdd with duty 50% +- duty_bound."""
    starts, ends, duty = duty_cycles(time, value, vdd / 2)
    if len(duty) < SETTLE_CYCLES:
        raise MeasureError(f"only {len(duty)} clock cycles, the final window needs {SETTLE_CYCLES}")
    swing = swings(time, value, starts, ends)
    bad = (numpy.abs(duty - 0.5) > duty_bound) | (swing < swing_share * vdd)
    # reuse the tank rule on a 0/1 figure; a clock that starts late has not settled before its first edge
    return max(settle_time(ends, 1.0 - bad, 1.0, 0.5, start, time[-1]), float(starts[0] - start))


def level_before(time, value, enable, guard=0.1e-9):
    """Highest value before the enable edge starts."""
    inside = time < enable - guard
    if not numpy.any(inside):
        raise MeasureError(f"no samples before {enable * 1e9:.2f} ns")
    return float(value[inside].max())


def together_high(time, first, second, level, start):
    """Length of the first stretch after start in which both signals are above level."""
    both = (time >= start) & (first > level) & (second > level)
    if not numpy.any(both):
        return 0.0
    begin = numpy.argmax(both)
    after = numpy.nonzero(~both[begin:])[0]
    if after.size == 0:
        raise MeasureError(f"both outputs stay above {level:.3g} V to the end of the run")
    return float(time[begin + after[0]] - time[begin])


def window(time, value, count=SETTLE_CYCLES, level=None):
    """The last count whole cycles of a signal, cut at its rising crossings."""
    edges = crossings(time, value, numpy.mean(value) if level is None else level)
    if len(edges) < count + 1:
        raise MeasureError(f"only {max(len(edges) - 1, 0)} cycles, the window needs {count}")
    inside = (time >= edges[-1 - count]) & (time <= edges[-1])
    return time[inside], value[inside]


def tank(path, enable):
    """Settle times, final frequency, settled amplitude and its drift of the differential tank voltage."""
    data = read_wrdata(path)
    time = column(data, "time", path)
    vdiff = column(data, "v(xdut.tp)", path) - column(data, "v(xdut.tn)", path)
    try:
        ends, frequency, peak, figures = steady_tank(time, vdiff)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    figures["freq_settle_ns"] = settle_time(ends, frequency, final(frequency), 0.005, enable, time[-1]) * 1e9
    figures["amp_settle_ns"] = settle_time(ends, peak, figures["amp_vpk"], 0.10, enable, time[-1]) * 1e9
    return figures, data


def uncovered(ranges, low, high):
    """Length of [low, high] that no (fmin, fmax) range covers."""
    pieces = sorted((max(min(a, b), low), min(max(a, b), high)) for a, b in ranges)
    covered, reach = 0.0, low
    for start, end in pieces:
        if end <= reach:
            continue
        covered += end - max(start, reach)
        reach = end
    return (high - low) - covered


def settled_min(data, name, path, after):
    time = column(data, "time", path)
    value = column(data, name, path)
    inside = time >= after
    if not numpy.any(inside):
        raise MeasureError(f"{path}: no samples after {after * 1e9:.1f} ns")
    return float(value[inside].min())


def emit(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def run_startup(folder, enable):
    path = folder / "startup.dat"
    figures, data = tank(path, enable)
    for name in ("amp_settle_ns", "freq_settle_ns", "f_ghz", "freq_drift_ppm", "amp_vpk", "amp_drift_mv"):
        emit(name, figures[name])
    after = enable + max(figures["amp_settle_ns"], figures["freq_settle_ns"]) * 1e-9
    vsd = column(data, "v(vdd)", path) - column(data, "v(xdut.xbias.tdrain)", path)
    data["tail_vsd"] = vsd
    emit("tail_vsd_min_v", settled_min(data, "tail_vsd", path, after))


def run_core_tank(folder, enable):
    figures, _ = tank(folder / "core_tank.dat", enable)
    for name in ("amp_settle_ns", "f_ghz", "freq_drift_ppm", "amp_vpk", "amp_drift_mv"):
        emit(name, figures[name])


def run_tune(folder, pair, enable, low=2.2e9, high=2.6e9):
    """One pair of the tune bench: band pair at the lower end of vtune and the next band code at the upper end.

    Band 0 follows band 7, so pair 7 holds the range's two ends and the gap it
    would print is not one between neighbouring bands."""
    upper = (pair + 1) % BAND_CODES
    frequencies, amplitudes = {}, []
    for end, band in (("min", pair), ("max", upper)):
        path = folder / f"tune_{end}.dat"
        figures, _ = tank(path, enable)
        emit(f"f_b{band}_{end}_ghz", figures["f_ghz"])
        emit(f"f_b{band}_{end}_drift_ppm", figures["freq_drift_ppm"])
        emit(f"amp_b{band}_{end}_vpk", figures["amp_vpk"])
        emit(f"amp_b{band}_{end}_drift_mv", figures["amp_drift_mv"])
        frequencies[end] = figures["f_ghz"] * 1e9
        amplitudes.append((figures["amp_vpk"], figures["amp_drift_mv"]))
    emit("f_min_ghz", frequencies["min"] * 1e-9)
    emit("f_max_ghz", frequencies["max"] * 1e-9)

    # band pair reaches up from its lowest frequency, the next code down from its highest
    if upper != 0:
        reached = [(frequencies["min"], high), (low, frequencies["max"])]
        emit("uncovered_mhz", uncovered(reached, low, high) * 1e-6)

    # the lesser amplitude, with the drift of the point that gave it
    least, drift = min(amplitudes)
    emit("amp_vpk", least)
    emit("amp_drift_mv", drift)


def band_pair(text):
    """The tune bench's pair number, a band code."""
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"pair {text!r} is not a number") from None
    if not value.is_integer() or not 0 <= value < BAND_CODES:
        raise MeasureError(f"pair {text} is not a band code from 0 to {BAND_CODES - 1}")
    return int(value)


def settled_frequency(starts, frequency, begin):
    """Final frequency from a fit of f + a exp(-t / tau) to the cycles after begin.

    Returns the final value, the drift over the window, the time constant (0 when
    not fitted) and whether the fit was used. When one exponential does not
    settle inside the window (at slow in the low bands the frequency overshoots
    and then creeps back), the final value is the mean of the last cycles and the
    drift is the change between the first and last cycles of the window."""
    inside = starts >= begin
    time, values = starts[inside], frequency[inside]
    if len(values) < 3 * SETTLE_CYCLES:
        raise MeasureError(f"only {len(values)} cycles after {begin * 1e9:.1f} ns, the fit needs {3 * SETTLE_CYCLES}")
    span = time[-1] - time[0]
    first, last = numpy.mean(values[:SETTLE_CYCLES]), numpy.mean(values[-SETTLE_CYCLES:])
    spread = numpy.std(values[-SETTLE_CYCLES:])

    # a flat run needs no fit
    if abs(last - first) < max(3 * spread / math.sqrt(SETTLE_CYCLES), 1e-6 * abs(last)):
        return float(last), float(last - first), 0.0, False

    def curve(t, f_final, step, tau):
        return f_final + step * numpy.exp(-(t - time[0]) / tau)

    try:
        (f_final, step, tau), _ = curve_fit(curve, time, values, p0=(last, first - last, span / 3), maxfev=2000)
    except RuntimeError:
        tau = math.inf
    except ValueError as error:
        raise MeasureError(f"the settling fit failed: {error}") from None
    if not 0 < tau < span:
        return float(last), float(last - first), 0.0, False
    drift = curve(time[-1], f_final, step, tau) - curve(time[0], f_final, step, tau)
    return float(f_final), float(drift), float(tau), True


def run_push(folder, enable, vdd_low, vdd_high, begin=40e-9):
    """Pushing from the settled frequencies at both supplies.

    The runs end before the amplitude has settled, so the bench prints no amplitude."""
    finals = {}
    for end in ("low", "high"):
        path = folder / f"push_{end}.dat"
        data = read_wrdata(path)
        time = column(data, "time", path)
        vdiff = column(data, "v(xdut.tp)", path) - column(data, "v(xdut.tn)", path)
        starts, _, frequency, _ = cycles(time, vdiff)
        f_final, drift, tau, fitted = settled_frequency(starts, frequency, enable + begin)
        finals[end] = f_final
        emit(f"f_{end}_ghz", f_final * 1e-9)
        emit(f"fitted_{end}", int(fitted))
        emit(f"drift_{end}_mhz", drift * 1e-6)
        emit(f"tau_{end}_ns", tau * 1e9)
        emit(f"left_{end}_mhz", (f_final - final(frequency)) * 1e-6)
        vsd = column(data, "v(vdd)", path) - column(data, "v(xdut.xbias.tdrain)", path)
        data["tail_vsd"] = vsd
        emit(f"tail_vsd_{end}_v", settled_min(data, "tail_vsd", path, enable + 100e-9))
    emit("kvdd_mhz_per_v", abs(finals["high"] - finals["low"]) / (vdd_high - vdd_low) * 1e-6)


DIVIDER_OUTPUTS = ("div2p", "div2n")


def clock_points(seed):
    """The clock bench's points, each with the number of times en rises in its run, as the deck runs them.

    A mismatch sample runs only the point that bounds the duty cycle. The nominal
    run takes en low for 20 ns in the fastest and slowest clocks, so they restart
    cold under running dividers."""
    return {"b0_max": 1} if seed.strip() else {"b3_mid": 1, "b0_max": 2, "b7_min": 2}


def enable_windows(time, en, vdd, count, path="data"):
    """(rise, stop) of each stretch of the run with en high: en rising through vdd/2, to its fall or the run's end."""
    rises = crossings(time, en, vdd / 2, rising=True)
    falls = crossings(time, en, vdd / 2, rising=False)
    if rises.size != count:
        raise MeasureError(f"{path}: en rises {rises.size} times, the bench gives it {count}")
    windows = []
    for rise in rises:
        later = falls[falls > rise]
        windows.append((float(rise), float(later[0]) if later.size else float(time[-1])))
    return windows


def edges_between(time, value, level, begin, end):
    """Number of crossings of level in either direction between begin and end."""
    both = numpy.concatenate([crossings(time, value, level, True), crossings(time, value, level, False)])
    return int(numpy.count_nonzero((both > begin) & (both < end)))


def divider_start(time, data, path, vdd, windows, valid):
    """Divider edges before the clock is valid, and the first div2p edge, after each rising edge of en.

    Held by its delayed reset, a divider must stay quiet until the clock is valid,
    and must then start: a divider that never toggles again after en rises is a failure."""
    outputs = {side: column(data, f"v({side})", path) for side in DIVIDER_OUTPUTS}
    early, starts = 0, []
    for (rise, stop), ready in zip(windows, valid):
        early += sum(edges_between(time, value, vdd / 2, rise, ready) for value in outputs.values())
        first = crossings(time, outputs["div2p"], vdd / 2)
        first = first[(first > rise) & (first < stop)]
        if first.size == 0:
            raise MeasureError(f"{path}: div2p does not toggle after en rises at {rise * 1e9:.2f} ns")
        starts.append(float(first[0] - rise))
    return early, starts


def settled_duty(time, value, vdd, path, side):
    """Mean duty cycle of the last SETTLE_CYCLES cycles, refused while it still moves, and those cycles."""
    cut_time, cut_value = window(time, value, count=2 * SETTLE_CYCLES + 2, level=vdd / 2)
    starts, ends, duty = duty_cycles(cut_time, cut_value, vdd / 2)
    drift = window_drift(duty, what="duty cycle")
    if not abs(drift) <= DUTY_DRIFT_BOUND:
        raise MeasureError(f"{path}: the duty cycle of {side} has not settled: it moved {drift * 100:+.3f} "
                           f"points over the last {SETTLE_CYCLES} cycles, more than {DUTY_DRIFT_BOUND * 100:g}")
    return final(duty), drift, cut_time, cut_value, starts, ends


def furthest_from_half(values):
    """The value furthest from 50, the lower one on a tie."""
    low, high = min(values), max(values)
    return low if 50 - low >= high - 50 else high


def run_clock(folder, points, vdd, ibias):
    # A mismatch sample's run stops before its amplitude settles, so only band 3 prints one.
    first_point = next(iter(points))
    path = folder / f"clock_{first_point}.dat"
    data = read_wrdata(path)
    time = column(data, "time", path)
    vdiff = column(data, "v(xdut.tp)", path) - column(data, "v(xdut.tn)", path)
    try:
        figures = steady_tank(time, vdiff, amplitude=first_point == "b3_mid")[3]
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    for name in ("f_ghz", "freq_drift_ppm", "amp_vpk", "amp_drift_mv"):
        if name in figures:
            emit(name, figures[name])
    enable = enable_windows(time, column(data, "v(en)", path), vdd, points[first_point], path)[0][0]

    # supply current enabled at the end of the run and disabled before en, less
    # the bench's bias current and, while disabled, its 1 Mohm on ibias
    if first_point == "b3_mid":
        supply = -column(data, "i(vsup)", path)
        enabled, change = settled_current(time, supply, time[-1])
        emit("idd_ma", (enabled - ibias) * 1e3)
        emit("idd_change_ua", change * 1e6)
        reference = window_mean(time, column(data, "v(ibias)", path), 2e-9, enable - 0.5e-9) / 1e6
        disabled, change = settled_current(time, supply, enable - 0.5e-9, span=(enable - 2.5e-9) / 2, floor=0.1e-6)
        emit("idd_off_ua", (disabled - ibias - reference) * 1e6)
        emit("idd_off_change_ua", change * 1e6)

    # outputs while disabled, and the stretch after enable before the first edges
    outp, outn = column(data, "v(outp)", path), column(data, "v(outn)", path)
    emit("out_off_mv", max(level_before(time, outp, enable), level_before(time, outn, enable)) * 1e3)
    emit("both_high_ns", together_high(time, outp, outn, vdd / 2, enable) * 1e9)

    swing_worst, settle_worst, duties, divider_duties, early_edges = math.inf, 0.0, [], [], 0
    for point, rises in points.items():
        path = folder / f"clock_{point}.dat"
        data = read_wrdata(path)
        time = column(data, "time", path)
        windows = enable_windows(time, column(data, "v(en)", path), vdd, rises, path)

        # the clock is valid once both outputs have settled after that rise of en
        valid = []
        for rise, stop in windows:
            inside = (time > rise - 1e-9) & (time <= stop)
            settle = max(clock_settle(time[inside], column(data, f"v({side})", path)[inside], vdd, rise)
                         for side in ("outp", "outn"))
            settle_worst = max(settle_worst, settle * 1e9)
            valid.append(rise + settle)

        for side in ("outp", "outn"):
            duty, drift, cut_time, cut_value, starts, ends = settled_duty(time, column(data, f"v({side})", path), vdd, path, side)
            last = slice(-SETTLE_CYCLES, None)
            swing = swings(cut_time, cut_value, starts[last], ends[last]).min() / vdd * 100
            emit(f"duty_{point}_{side}_pct", duty * 100)
            emit(f"duty_{point}_{side}_drift_pct", drift * 100)
            emit(f"swing_{point}_{side}_pct", swing)
            swing_worst = min(swing_worst, swing)
            duties.append(duty * 100)

        early, starts = divider_start(time, data, path, vdd, windows, valid)
        early_edges += early
        emit(f"div_early_{point}", early)
        emit(f"div_start_{point}_ns", starts[0] * 1e9)
        if len(windows) > 1:
            # held low through the en-low pulse, and started again after it
            rise, _ = windows[1]
            held = (time > rise - 5e-9) & (time < rise)
            emit(f"div_off_{point}_mv", max(column(data, f"v({side})", path)[held].max() for side in DIVIDER_OUTPUTS) * 1e3)
            emit(f"div_restart_{point}_ns", starts[1] * 1e9)
        else:
            # a run with one rise of en is long enough after the reset's release to read the divider's duty
            for side in DIVIDER_OUTPUTS:
                duty, drift = settled_duty(time, column(data, f"v({side})", path), vdd, path, side)[:2]
                emit(f"duty_{point}_{side}_pct", duty * 100)
                emit(f"duty_{point}_{side}_drift_pct", drift * 100)
                divider_duties.append(duty * 100)

    emit("swing_pct", swing_worst)
    emit("settle_ns", settle_worst)
    # The duty figure is the one furthest from 50%, so one row bounds both outputs at every point.
    emit("duty_pct", furthest_from_half(duties))
    emit("div_early_edges", early_edges)
    if not divider_duties:
        raise MeasureError("no run of this bench is long enough after the reset to read the divider's duty cycle")
    emit("div2_duty_pct", furthest_from_half(divider_duties))


# The search bench's target pins (192, 2.4 GHz) and the count's window: the
# count is the number of div2 rising edges in 8 cycles of the 50 MHz ref.
SEARCH_TARGET = 192
COUNT_WINDOW = 80e-9


def level_at(time, value, moment, path, name):
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"{path}: {name} is read at {moment * 1e9:.1f} ns, outside the run")
    return float(numpy.interp(moment, time, value))


def band_code(time, data, path, vdd, moment):
    """The band code on the core's pins at one moment, from each pin against vdd/2."""
    code = 0
    for bit in range(3):
        level = level_at(time, column(data, f"v(code{bit})", path), moment, path, f"code{bit}")
        if abs(level - vdd / 2) < 0.4 * vdd:
            raise MeasureError(f"{path}: code{bit} is at {level:.3f} V at {moment * 1e9:.1f} ns, not a logic level")
        code |= (level > vdd / 2) << bit
    return code


def tuned_frequency(time, vdiff, begin, end, path, what):
    """Settled frequency of the tank between two moments, from its last cycles there."""
    inside = (time >= begin) & (time <= end)
    _, _, frequency, _ = cycles(time[inside], vdiff[inside])
    try:
        drift = frequency_drift(frequency)
    except MeasureError as error:
        raise MeasureError(f"{path}: {what}: {error}") from None
    return final(frequency), drift


def run_search(folder, vdd, vtune_low, vtune_mid, vtune_high, target=SEARCH_TARGET):
    """Time from en to done, the band chosen, and the target's place in that band's range.

    vtune is held at mid range through the search and then stepped to its low
    end and its high end, and each frequency is read once it has settled there."""
    path = folder / "search.dat"
    data = read_wrdata(path, events=True)
    time = column(data, "time", path)
    windows = enable_windows(time, column(data, "v(en)", path), vdd, 1, path)
    enable = windows[0][0]

    done = crossings(time, column(data, "v(done)", path), vdd / 2)
    if done.size != 1:
        raise MeasureError(f"{path}: done rises {done.size} times, the search raises it once")
    # the tank's ripple on vtune crosses each level a few times around its step
    vtune = column(data, "v(vtune)", path)
    low_from = crossings(time, vtune, (vtune_mid + vtune_low) / 2, rising=False)
    high_from = crossings(time, vtune, (vtune_mid + vtune_high) / 2, rising=True)
    if low_from.size:
        high_from = high_from[high_from > low_from[0]]
    if not low_from.size or not high_from.size or numpy.ptp(low_from) > 1e-9 or numpy.ptp(high_from) > 1e-9:
        raise MeasureError(f"{path}: vtune does not step once to its low end and then once to its high end")
    if not done[0] < low_from[0]:
        raise MeasureError(f"{path}: done rose at {done[0] * 1e9:.1f} ns, after vtune left mid range "
                           f"at {low_from[0] * 1e9:.1f} ns")

    # the code must stay put once done has risen
    chosen = band_code(time, data, path, vdd, done[0] + 1e-9)
    if band_code(time, data, path, vdd, time[-1]) != chosen:
        raise MeasureError(f"{path}: the band code changed after done")
    miss = level_at(time, column(data, "v(miss)", path), time[-1], path, "miss") > vdd / 2

    # the low end's cycles stop where vtune starts to rise, within 20 mV of its low end
    near_low = (time < high_from[0]) & (vtune < vtune_low + 0.02)
    if not near_low.any():
        raise MeasureError(f"{path}: vtune never reaches its low end")
    low_until = time[near_low][-1]

    vdiff = column(data, "v(xdut.tp)", path) - column(data, "v(xdut.tn)", path)
    f_low, drift_low = tuned_frequency(time, vdiff, low_from[0], low_until, path, "vtune at its low end")
    f_high, drift_high = tuned_frequency(time, vdiff, high_from[0], time[-1], path, "vtune at its high end")
    if not f_low < f_high:
        raise MeasureError(f"{path}: the frequency at the high end of vtune ({f_high * 1e-9:.4f} GHz) is not "
                           f"above that at the low end ({f_low * 1e-9:.4f} GHz)")
    wanted = target / COUNT_WINDOW

    emit("search_time_ns", (done[0] - enable) * 1e9)
    emit("search_band", chosen)
    emit("search_miss", int(miss))
    emit("f_vtune_low_ghz", f_low * 1e-9)
    emit("f_vtune_low_drift_ppm", drift_low * 1e6)
    emit("f_vtune_high_ghz", f_high * 1e-9)
    emit("f_vtune_high_drift_ppm", drift_high * 1e6)
    emit("search_reach_mhz", min(wanted - f_low, f_high - wanted) * 1e-6)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="measure", description=__doc__)
    parser.add_argument("bench", choices=("startup", "core_tank", "tune", "push", "clock", "search"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--enable-ns", type=float, default=10.0)
    options = parser.parse_args(arguments)
    folder = Path(options.folder)
    enable = options.enable_ns * 1e-9
    try:
        if options.bench == "startup":
            run_startup(folder, enable)
        elif options.bench == "core_tank":
            run_core_tank(folder, enable)
        elif options.bench == "tune":
            run_tune(folder, band_pair(environment("SIGNOFF_PAIR")), enable)
        elif options.bench == "push":
            run_push(folder, enable, float(environment("SIGNOFF_VDD_MIN")), float(environment("SIGNOFF_VDD_MAX")))
        elif options.bench == "search":
            run_search(folder, float(environment("SIGNOFF_VDD")), float(environment("SIGNOFF_VTUNE_MIN")),
                       float(environment("SIGNOFF_VTUNE_MID")), float(environment("SIGNOFF_VTUNE_MAX")))
        else:
            run_clock(folder, clock_points(os.environ.get("SIGNOFF_SEED", "")), float(environment("SIGNOFF_VDD")),
                      float(environment("SIGNOFF_IBIAS")))
    except MeasureError as error:
        print(f"measure {options.bench}: {error}", file=sys.stderr)
        return 1
    return 0


def environment(name):
    value = os.environ.get(name)
    if value is None:
        raise MeasureError(f"{name} is not set")
    return value


if __name__ == "__main__":
    sys.exit(main())
