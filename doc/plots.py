"""Datasheet plots from a signoff run tree, with a record of what each was drawn from."""

import argparse
import csv
import hashlib
import io
import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402

CORNERS = ("tt", "slow", "fast_50c")
HOT = "fast"
SOURCES = {
    "startup.png": "per-cycle peak of v(xdut.tp) - v(xdut.tn) from startup.dat, enable at 10 ns",
    "pushing.png": "kvdd_mhz_per_v from post.log",
    "clock.png": "v(outp) and v(outn) from clock_b3_mid.dat (band 3, vtune_mid), vdd from run.sp",
    "divider.png": "v(en), v(xdut.divrst), v(outp) and v(div2p) from clock_b0_max.dat (band 0, vtune_max, en low "
    "for 20 ns), vdd from run.sp",
    "tuning.png": "model curves.csv (f_ghz against vtune_v), transistor f_bN_min_ghz and f_bN_max_ghz "
    "from the post.log of the tune pairs that ran band N, vtune_min and vtune_max from run.sp",
}
COLORS = {"tt": "tab:blue", "slow": "tab:orange", "fast_50c": "tab:green", HOT: "tab:red"}
BANDS = tuple(range(8))
START_BANDS = (0, 7)
ENABLE = 10e-9
PUSH_LIMIT = 80.0
COVER_GHZ = (2.2, 2.6)
SIZE = (8, 5)
DPI = 100
CURVES_HEADER = ["band", "vtune_v", "f_ghz", "amp_vpk"]
CELLS = tomllib.loads((ROOT / "signoff" / "oravo.toml").read_text())["library"]["cells"]
# Cells of oravo that oravo_osc leaves out (spice/oravo.spice): the startup, tune
# and push benches run oravo_osc (benches/fixture.spice), the clock bench oravo.
DIVIDER_CELLS = ("div2", "divreset")
OSCILLATOR_CELLS = [cell for cell in CELLS if cell not in DIVIDER_CELLS]


class PlotError(Exception):
    pass


@dataclass
class Result:
    name: str
    sources: list = field(default_factory=list)
    notes: list = field(default_factory=list)
    error: str = ""


# Reading

def read_figures(path):
    """Figures printed as "name = number" in a post.log or run.log."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("note:"):
            continue
        match = re.fullmatch(r"([A-Za-z_][\w.]*)\s*=\s*(\S+)", text)
        if not match:
            raise PlotError(f"{path}:{number}: not a figure: {text}")
        name, value = match.groups()
        try:
            value = float(value)
        except ValueError:
            raise PlotError(f"{path}:{number}: {name} is not a number: {value}") from None
        if not math.isfinite(value):
            raise PlotError(f"{path}:{number}: {name} is not finite")
        if name in figures:
            raise PlotError(f"{path}:{number}: {name} printed twice")
        figures[name] = value
    if not figures:
        raise PlotError(f"{path}: holds no figure")
    return figures


def lookup(values, name, path, kind="figure"):
    if name not in values:
        raise PlotError(f"{path}: no {kind} {name}")
    return values[name]


def deck_parameters(path):
    """Numeric .param lines of a run deck, as signoff wrote them for the corner."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    parameters = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)\s*", line.strip())
        if match:
            parameters[match.group(1)] = float(match.group(2))
    return parameters


def read_curves(path):
    """Model tuning curves as {band: (vtune, f_ghz)}, each sorted by vtune."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file (the curves bench writes it, run by make plots)")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or [name.strip() for name in rows[0]] != CURVES_HEADER:
        raise PlotError(f"{path}: header is not {','.join(CURVES_HEADER)}")
    points = {}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(CURVES_HEADER):
            raise PlotError(f"{path}:{number}: {len(row)} fields, the header has {len(CURVES_HEADER)}")
        try:
            band, vtune, frequency = int(row[0]), float(row[1]), float(row[2])
            float(row[3])
        except ValueError:
            raise PlotError(f"{path}:{number}: not a number: {','.join(row)}") from None
        if not (math.isfinite(vtune) and math.isfinite(frequency)):
            raise PlotError(f"{path}:{number}: holds a value that is not finite")
        points.setdefault(band, []).append((vtune, frequency))
    missing = [band for band in BANDS if len(points.get(band, [])) < 2]
    if missing:
        raise PlotError(f"{path}: fewer than two points for band {', '.join(map(str, missing))}")
    curves = {}
    for band, pairs in points.items():
        pairs.sort()
        curves[band] = (numpy.array([p[0] for p in pairs]), numpy.array([p[1] for p in pairs]))
    return curves


def envelope(time, vdiff):
    """Start time and peak of each whole cycle."""
    starts, _, _, peak = measure.cycles(time, vdiff)
    return starts, peak


def tank_voltage(path):
    data = measure.read_wrdata(path)
    time = measure.column(data, "time", path)
    return time, measure.column(data, "v(xdut.tp)", path) - measure.column(data, "v(xdut.tn)", path)


def startup_envelope(folder):
    path = Path(folder) / "startup.dat"
    time, vdiff = tank_voltage(path)
    try:
        starts, peak = envelope(time, vdiff)
        return starts - ENABLE, peak, measure.final(peak)
    except measure.MeasureError as error:
        raise PlotError(f"{path}: {error}") from None


def push_figures(tree, corner):
    """Pushing in MHz/V by band code, from each push run's post.log."""
    result = []
    for band in BANDS:
        path = run_folder(tree, "push", corner, band) / "post.log"
        result.append(lookup(read_figures(path), "kvdd_mhz_per_v", path))
    return result


def run_folder(tree, bench, corner, band=None, key="band"):
    name = corner if band is None else f"{corner}_{key}_{band}"
    return Path(tree) / "spec" / bench / name


def curves_path(curves_root, corner):
    return Path(curves_root) / f"curves.{corner}" / "spec" / "curves" / corner / "curves.csv"


def hot_note(tree, bench, bands=(None,), key="band"):
    """Why the 110 C corner is absent, from its run folders."""
    folders = [run_folder(tree, bench, HOT, band, key) for band in bands]
    if not any(folder.is_dir() for folder in folders):
        return "fast (110 C) is not in this run tree"
    ends = [last_time(wave) for folder in folders for wave in folder.glob("*.dat")]
    if ends and None not in ends and max(ends) < ENABLE + 10e-9:
        stop = f"by {max(ends) * 1e9:.1f} ns, with enable at 10 ns" if max(ends) > 0 else "at its first time point"
        return f"fast (110 C) not shown: every run stopped {stop} (kit varactor model above about 52.5 C)"
    return "fast (110 C) not shown: its runs could not be read"


def last_time(path):
    """Time of the last row of a wrdata file, 0 for a header alone, None when unreadable."""
    lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        return 0.0
    try:
        return float(lines[-1].split()[0])
    except ValueError:
        return None


def cell_netlists(folder, cells=None):
    """Netlist of each of `cells` (default every library cell) in a run, from the section headers of its
    cells.spice. signoff writes a section only for the cells that the run's netlist uses."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    kinds = {}
    for cell in CELLS if cells is None else cells:
        for line in lines:
            match = re.fullmatch(rf"\* {cell}(?:, (.+))?", line.strip())
            if match:
                kinds[cell] = match.group(1) or "schematic"
                break
        else:
            raise PlotError(f"{path}: no section for cell {cell}")
    return kinds


def netlist_note(folders, cells=None):
    """One line on the netlists of `cells` (default every library cell) behind a set of transistor runs,
    which must all agree."""
    found = {tuple(cell_netlists(folder, cells).items()) for folder in folders}
    if len(found) != 1:
        raise PlotError(f"the runs in {', '.join(map(str, folders))} used different netlists")
    groups = {}
    for cell, kind in found.pop():
        groups.setdefault(kind, []).append(cell)
    return "; ".join(f"{spoken_list(cells)} {kind}" for kind, cells in groups.items())


def spoken_list(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def folder_pattern(bench, corners, bands=None, key="band"):
    """Run folders in brace form, for the record."""
    names = "{" + ",".join(corners) + "}" if len(corners) > 1 else corners[0]
    if bands is not None:
        names += f"_{key}_{{{bands[0]}..{bands[-1]}}}" if len(bands) > 2 else f"_{key}_{{" + ",".join(map(str, bands)) + "}"
    return f"spec/{bench}/{names}"


# Drawing

def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 10, "axes.grid": True, "grid.alpha": 0.3})
    return plt


def save(plt, fig, png, notes=(), right=1.0):
    from PIL import Image, PngImagePlugin

    fig.tight_layout(rect=(0, 0.032 * len(notes), right, 1))
    if notes:
        fig.text(0.01, 0.01, "\n".join(notes), fontsize=8, color="0.3", va="bottom")
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=DPI)
    plt.close(fig)

    # a 256-colour palette keeps dense waveforms well under 100 kB and looks the same
    image = Image.open(buffer).convert("RGB").quantize(colors=256, method=Image.Quantize.MEDIANCUT)
    info = PngImagePlugin.PngInfo()
    info.add_text("Software", "doc/plots.py")
    image.save(png, optimize=True, pnginfo=info)


def plot_startup(tree, png):
    result = Result("startup.png")
    traces, errors = {}, []
    for corner in CORNERS + (HOT,):
        for band in START_BANDS:
            try:
                traces[corner, band] = startup_envelope(run_folder(tree, "startup", corner, band))
            except (PlotError, measure.MeasureError) as error:
                if corner != HOT:
                    errors.append(str(error))
    if errors:
        raise PlotError("; ".join(errors))
    if not all((HOT, band) in traces for band in START_BANDS):
        traces = {key: trace for key, trace in traces.items() if key[0] != HOT}
        result.notes.append(hot_note(tree, "startup", START_BANDS))
    corners = list(dict.fromkeys(corner for corner, _ in traces))
    result.notes.insert(0, "transistor runs with " + netlist_note([run_folder(tree, "startup", *key) for key in traces], OSCILLATOR_CELLS))
    result.sources = [folder_pattern("startup", corners, START_BANDS)]

    plt = pyplot()
    fig, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for axis, band in zip(axes, START_BANDS):
        for (corner, trace_band), (time, peak, final) in traces.items():
            if trace_band != band:
                continue
            color = COLORS[corner]
            axis.axhspan(0.9 * final, 1.1 * final, color=color, alpha=0.08, lw=0)
            for bound in (0.9 * final, 1.1 * final):
                axis.axhline(bound, color=color, ls=":", lw=0.8)
            axis.plot(time * 1e9, peak, color=color, lw=1.2, label=f"{corner}, final {final:.3f} V")
        axis.set_xlim(0, None)
        axis.set_xlabel("time from enable (ns)")
        axis.text(0.97, 0.04, f"band {band}", transform=axis.transAxes, ha="right", va="bottom")
        axis.legend(loc="lower right", bbox_to_anchor=(1, 0.1), fontsize=8, title="dotted: final value \u00b110 %", title_fontsize=8)
    axes[0].set_ylabel("peak of v(tp) \u2212 v(tn) per cycle (V)")
    save(plt, fig, png, result.notes)
    return result


def plot_pushing(tree, png):
    result = Result("pushing.png")
    series, errors = {}, []
    for corner in CORNERS + (HOT,):
        try:
            series[corner] = push_figures(tree, corner)
        except PlotError as error:
            if corner != HOT:
                errors.append(str(error))
            continue
    if errors:
        raise PlotError("; ".join(errors))
    folders = [run_folder(tree, "push", corner, band) for corner in series for band in BANDS]
    result.notes.append("transistor runs with " + netlist_note(folders, OSCILLATOR_CELLS))
    result.sources = [folder_pattern("push", list(series), BANDS)]
    deck = run_folder(tree, "push", CORNERS[0], BANDS[0]) / "run.sp"
    supplies = [lookup(deck_parameters(deck), name, deck, ".param") for name in ("vdd_min", "vdd_max")]
    if HOT not in series:
        result.notes.append(hot_note(tree, "push", BANDS))

    plt = pyplot()
    fig, axis = plt.subplots(figsize=SIZE)
    for corner, pushing in series.items():
        axis.plot(BANDS, pushing, "o-", color=COLORS[corner], label=corner)
    axis.axhline(PUSH_LIMIT, color="tab:red", ls="--", lw=1.2, label=f"limit {PUSH_LIMIT:.0f} MHz/V")
    axis.set_ylim(0, PUSH_LIMIT * 1.1)
    axis.set_xticks(BANDS)
    axis.set_xlabel("band code")
    axis.set_ylabel(f"pushing, {supplies[0]:g} to {supplies[1]:g} V (MHz/V)")
    axis.legend(loc="center right", fontsize=9)
    save(plt, fig, png, result.notes)
    return result


def plot_clock(tree, png, settled_cycles=5):
    folder = run_folder(tree, "clock", "tt")
    path = folder / "clock_b3_mid.dat"
    result = Result(
        "clock.png",
        notes=[
            "band 3 at vtune_mid, transistor run with " + netlist_note([folder]),
            "settled: every later cycle of both outputs swings over 90 % of vdd with duty within 50 \u00b1 3 %",
        ],
    )
    vdd = lookup(deck_parameters(folder / "run.sp"), "vdd", folder / "run.sp", ".param")
    data = measure.read_wrdata(path)
    time = measure.column(data, "time", path)
    sides = {side: measure.column(data, f"v({side})", path) for side in ("outp", "outn")}
    try:
        settle = max(measure.clock_settle(time, value, vdd, ENABLE) for value in sides.values())
    except measure.MeasureError as error:
        raise PlotError(f"{path}: {error}") from None
    settled = settle < time[-1] - ENABLE
    rises = measure.crossings(time, sides["outp"], vdd / 2)
    if len(rises) < settled_cycles + 1:
        raise PlotError(f"{path}: fewer than {settled_cycles} whole clock cycles")
    result.sources.append(folder_pattern("clock", ["tt"]))

    plt = pyplot()
    fig, (first, last) = plt.subplots(1, 2, figsize=SIZE, sharey=True, gridspec_kw={"width_ratios": (3, 1)})
    windows = ((first, -1e-9, settle + 5e-9), (last, rises[-1 - settled_cycles] - ENABLE, rises[-1] - ENABLE))
    for axis, begin, end in windows:
        inside = (time - ENABLE >= begin) & (time - ENABLE <= end)
        for side, value in sides.items():
            axis.plot((time[inside] - ENABLE) * 1e9, value[inside], lw=1, label=side)
        axis.set_xlim(begin * 1e9, end * 1e9)
        axis.set_xlabel("time from enable (ns)")
    if settled:
        first.axvline(settle * 1e9, color="0.4", ls=":", lw=1.2)
    label = f" settled at {settle * 1e9:.1f} ns" if settled else " not settled by the end of the run"
    first.text(settle * 1e9 if settled else 0, 0.5 * vdd, label, color="0.3", fontsize=8, bbox={"fc": "white", "ec": "none", "alpha": 0.9})
    first.set_ylabel("output voltage (V)")
    first.legend(loc="lower right", fontsize=9)
    last.text(0.5, 1.02, "last cycles of the run", transform=last.transAxes, ha="center", va="bottom", fontsize=8)
    save(plt, fig, png, result.notes)
    return result


def plot_divider(tree, png, lead=5e-9, tail=8e-9):
    """en, the dividers' reset, one clock output and div2p after both rises of en."""
    folder = run_folder(tree, "clock", "tt")
    path = folder / "clock_b0_max.dat"
    vdd = lookup(deck_parameters(folder / "run.sp"), "vdd", folder / "run.sp", ".param")
    data = measure.read_wrdata(path)
    time = measure.column(data, "time", path)
    traces = {name: measure.column(data, f"v({net})", path)
              for name, net in (("en", "en"), ("reset", "xdut.divrst"), ("outp", "outp"), ("div2p", "div2p"))}
    try:
        windows = measure.enable_windows(time, traces["en"], vdd, 2, path)
        valid = []
        for rise, stop in windows:
            inside = (time > rise - 1e-9) & (time <= stop)
            valid.append(rise + max(measure.clock_settle(time[inside], measure.column(data, f"v({side})", path)[inside], vdd, rise)
                                    for side in ("outp", "outn")))
        early, starts = measure.divider_start(time, data, path, vdd, windows, valid)
    except measure.MeasureError as error:
        raise PlotError(f"{path}: {error}") from None
    result = Result("divider.png", notes=[
        "band 0 at vtune_max, tt, transistor run with " + netlist_note([folder]),
        f"dotted: clock valid (both outputs settled); {early} divider edges before it",
    ])
    result.sources.append(folder_pattern("clock", ["tt"]))

    plt = pyplot()
    fig, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    pitch = 1.4 * vdd
    for axis, (rise, stop), ready, start, title in zip(axes, windows, valid, starts, ("from rest", "after 20 ns of en low")):
        begin = rise - lead if title == "from rest" else stop_before(windows, rise) - lead
        end = rise + start + tail
        inside = (time >= begin) & (time <= end)
        for row, (name, value) in enumerate(traces.items()):
            offset = (len(traces) - 1 - row) * pitch
            axis.plot((time[inside] - rise) * 1e9, value[inside] + offset, lw=1)
            axis.text((begin - rise) * 1e9, offset + 1.05 * vdd, name, fontsize=8, va="bottom")
        axis.axvline((ready - rise) * 1e9, color="0.4", ls=":", lw=1.2)
        axis.axvline(start * 1e9, color="0.4", ls="--", lw=1)
        axis.set_xlim((begin - rise) * 1e9, (end - rise) * 1e9)
        axis.set_xlabel("time from en rising (ns)")
        axis.set_title(f"{title}: div2p starts {start * 1e9:.1f} ns after en", fontsize=9)
    axes[0].set_yticks([])
    save(plt, fig, png, result.notes)
    return result


def stop_before(windows, rise):
    """The fall of en that ends the stretch before this rise."""
    return max(stop for start, stop in windows if start < rise)


def end_check(panels):
    """Largest difference of the model's curve from the transistor points at the band ends."""
    worst = (0.0, None, None, None)
    for corner, (curves, ends, points) in panels.items():
        for band in BANDS:
            vtune, frequency = curves[band]
            for end, measured in zip(ends, points[band]):
                if not min(vtune) - 1e-3 <= end <= max(vtune) + 1e-3:
                    raise PlotError(f"the {corner} model curve of band {band} does not reach vtune = {end:g} V")
                modelled = float(numpy.interp(end, vtune, frequency))
                error = 100 * (modelled - measured) / measured
                if abs(error) > abs(worst[0]):
                    worst = (error, corner, band, end)
    error, corner, band, end = worst
    if corner is None:
        return "model and transistor band ends agree exactly"
    return (f"model against transistor band ends: largest difference {error:+.2f} % "
            f"({corner}, band {band}, vtune {end:g} V)")


def tune_points(tree, corner):
    """Transistor frequencies of every band at both ends of vtune, and those ends, from the tune pairs.

    Pair p runs band p at vtune_min and band p + 1 (0 after 7) at vtune_max."""
    figures = {}
    for pair in BANDS:
        path = run_folder(tree, "tune", corner, pair, "pair") / "post.log"
        figures[pair] = (read_figures(path), path)
    points = {}
    for band in BANDS:
        lower, upper = figures[band], figures[(band - 1) % len(BANDS)]
        points[band] = [lookup(lower[0], f"f_b{band}_min_ghz", lower[1]), lookup(upper[0], f"f_b{band}_max_ghz", upper[1])]
    deck = run_folder(tree, "tune", corner, BANDS[0], "pair") / "run.sp"
    parameters = deck_parameters(deck)
    ends = [lookup(parameters, name, deck, ".param") for name in ("vtune_min", "vtune_max")]
    return ends, points


def plot_tuning(tree, curves_root, png):
    result = Result("tuning.png", notes=["lines: Verilog-A model, shaded: 2.2 to 2.6 GHz"])
    panels, errors = {}, []
    for corner in CORNERS:
        try:
            curves = read_curves(curves_path(curves_root, corner))
            ends, points = tune_points(tree, corner)
        except PlotError as error:
            errors.append(str(error))
            continue
        panels[corner] = (curves, ends, points)
    if errors:
        raise PlotError("; ".join(errors))
    folders = [run_folder(tree, "tune", corner, pair, "pair") for corner in CORNERS for pair in BANDS]
    result.notes.append("markers: transistor runs with " + netlist_note(folders, OSCILLATOR_CELLS))
    result.notes.append(end_check(panels))
    result.sources = [f"{curves_root}/curves.CORNER/spec/curves/CORNER/curves.csv", folder_pattern("tune", CORNERS, BANDS, "pair")]
    try:
        tune_points(tree, HOT)
        result.notes.append(f"fast (110 C) not shown: the model curves are run at {', '.join(CORNERS)} alone")
    except PlotError:
        result.notes.append(hot_note(tree, "tune", BANDS, "pair"))

    plt = pyplot()
    fig, axes = plt.subplots(1, len(CORNERS), figsize=SIZE, sharey=True)
    palette = plt.get_cmap("viridis")
    for axis, (corner, (curves, ends, points)) in zip(axes, panels.items()):
        axis.axhspan(*COVER_GHZ, color="0.85", lw=0)
        for band in BANDS:
            color = palette(band / (len(BANDS) - 1))
            vtune, frequency = curves[band]
            axis.plot(vtune, frequency, color=color, lw=1.2, label=f"band {band}")
            axis.plot(ends, points[band], "o", color=color, mfc="none", ms=5)
        axis.set_xlabel("vtune (V)")
        axis.text(0.04, 0.97, corner, transform=axis.transAxes, ha="left", va="top", bbox={"fc": "white", "ec": "none", "alpha": 0.8})
    axes[0].set_ylabel("frequency (GHz)")
    handles, labels = axes[0].get_legend_handles_labels()
    marker = axes[0].plot([], [], "o", color="0.3", mfc="none", ms=5)[0]
    fig.legend(handles + [marker], labels + ["transistors"], loc="center right", fontsize=8)
    save(plt, fig, png, result.notes, right=0.86)
    return result


# Record

def recorded_commit(tree):
    """The git commit that the run tree records, and the tracked files that differed from it.

    make test writes commit.txt beside report.json: the commit on its first line, then
    one line of git status for each tracked file that differed. None when there is none."""
    path = Path(tree) / "commit.txt"
    if not path.is_file():
        return None
    lines = path.read_text().splitlines()
    commit = lines[0].strip() if lines else ""
    if not commit or any(char not in "0123456789abcdef" for char in commit):
        raise PlotError(f"{path}: the first line is not a git commit")
    return commit, [line[3:].strip() for line in lines[1:] if line.strip()]


def input_check(tree):
    """How the inputs hashed in report.json compare with the working tree, when there is one."""
    report = Path(tree) / "report.json"
    if not report.is_file():
        return "The run tree has no report.json, so its inputs could not be compared with the working tree."
    try:
        inputs = json.loads(report.read_text()).get("inputs", {})
    except json.JSONDecodeError:
        return "The run tree's report.json could not be read, so its inputs were not compared."
    changed = []
    for name, digest in inputs.items():
        path = ROOT / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(name)
    if not changed:
        return f"All {len(inputs)} inputs hashed in its report.json match the working tree."
    return f"Of the {len(inputs)} inputs hashed in its report.json, these differ from the working tree: {', '.join(changed)}."


def head_commit():
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return None


def write_record(path, tree, curves_root, results):
    commit = recorded_commit(tree)
    head = head_commit()
    lines = [
        f".. Written by doc/plots.py from {tree}. Edits are lost when it runs again.",
        "",
        "Datasheet plots",
        "===============",
        "",
        f"The plots were drawn from the signoff run tree ``{tree}`` at the corners {', '.join(CORNERS)}, "
        f"and the model curves from ``{curves_root}``. Run folders below are relative to the run tree.",
        "",
    ]
    if commit:
        sha, changed = commit
        lines.append(f"The run tree records git commit {sha[:7]}, "
                     + (f"with these tracked files changed: {', '.join(changed)}." if changed else "with no tracked file changed."))
    else:
        lines.append("The run tree records no git commit.")
    if head:
        lines.append(f"The checkout was at {head} when the plots were drawn, which need not be the commit that was simulated.")
    lines += [input_check(tree), "", ".. list-table::", "   :header-rows: 1", "", "   * - Plot", "     - Result", "     - Drawn from"]
    for result in results:
        status = f"failed: {result.error}" if result.error else "made"
        if result.notes and not result.error:
            status += " (" + "; ".join(result.notes) + ")"
        drawn = SOURCES[result.name] + (" in " + ", ".join(result.sources) if result.sources else "")
        lines += [f"   * - {result.name}", f"     - {status}", f"     - {drawn}"]
    Path(path).write_text("\n".join(lines) + "\n")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="plots", description=__doc__)
    parser.add_argument("tree", nargs="?", default="build/signoff/oravo", help="signoff run tree")
    parser.add_argument("--curves", default="build/plots", help="folder of the curves.CORNER runs")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for the pictures and plots.rst")
    options = parser.parse_args(arguments)
    tree, out = Path(options.tree), Path(options.out)
    out.mkdir(parents=True, exist_ok=True)

    jobs = (
        ("startup.png", lambda png: plot_startup(tree, png)),
        ("pushing.png", lambda png: plot_pushing(tree, png)),
        ("clock.png", lambda png: plot_clock(tree, png)),
        ("divider.png", lambda png: plot_divider(tree, png)),
        ("tuning.png", lambda png: plot_tuning(tree, options.curves, png)),
    )
    results = []
    for name, job in jobs:
        png = out / name
        try:
            result = job(png)
            print(f"wrote {png}")
        except (PlotError, measure.MeasureError) as error:
            result = Result(name, error=str(error))
        except Exception as error:
            # any other fault fails this plot alone, so the others are still drawn
            result = Result(name, error=f"{type(error).__name__}: {error}")
        if result.error:
            # a picture left from an earlier tree would contradict the record
            if png.exists():
                png.unlink()
                result.error += " (the earlier picture was removed)"
            print(f"plots: {name} failed: {result.error}", file=sys.stderr)
        results.append(result)

    write_record(out / "plots.rst", options.tree, options.curves, results)
    print(f"wrote {out / 'plots.rst'}")
    return 1 if any(result.error for result in results) else 0


if __name__ == "__main__":
    sys.exit(main())
