import math
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import plots  # noqa: E402

STEP = 2e-12


def write_wave(path, amplitude, frequency=2.4e9, end=80e-9, step=STEP):
    time = numpy.arange(0, end, step)
    vdiff = amplitude * numpy.sin(2 * math.pi * frequency * time) + 1e-6
    lines = ["time v(xdut.tp) v(xdut.tn)"]
    lines += [f"{t:.12e} {0.5 + v / 2:.12e} {0.5 - v / 2:.12e}" for t, v in zip(time, vdiff)]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def push_tree(tree, corner, pushing):
    for band, value in enumerate(pushing):
        folder = plots.run_folder(tree, "push", corner, band)
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"f_low_ghz = 2.4\nkvdd_mhz_per_v = {value}\namp_low_vpk = 0.7\n")


# envelope

@pytest.mark.parametrize("amplitude", [0.7, 0.35])
def test_envelope_of_known_sine(tmp_path, amplitude):
    folder = tmp_path / "startup"
    write_wave(folder / "startup.dat", amplitude)
    time, peak, final = plots.startup_envelope(folder)
    assert final == pytest.approx(amplitude, rel=2e-3)
    assert numpy.all(numpy.abs(peak - amplitude) < 2e-3 * amplitude)
    assert numpy.diff(time).mean() == pytest.approx(1 / 2.4e9, rel=1e-4)


def test_envelope_without_oscillation_fails(tmp_path):
    folder = tmp_path / "startup"
    write_wave(folder / "startup.dat", 0.0)
    with pytest.raises(plots.PlotError, match="startup.dat"):
        plots.startup_envelope(folder)


# waveform files

def test_missing_wave_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such file"):
        plots.startup_envelope(tmp_path)


def test_garbled_wave_fails(tmp_path):
    write_wave(tmp_path / "startup.dat", 0.7, end=2e-9)
    text = (tmp_path / "startup.dat").read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    (tmp_path / "startup.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(measure.MeasureError, match="not a number"):
        plots.startup_envelope(tmp_path)


def test_stopped_wave_fails(tmp_path):
    (tmp_path / "startup.dat").write_text(" time v(xdut.tp) v(xdut.tn)\n 0 0.1 0.1\n")
    with pytest.raises(measure.MeasureError, match="fewer than two data rows"):
        plots.startup_envelope(tmp_path)


# printed figures and values.csv

def test_push_figures_in_band_order(tmp_path):
    pushing = [14.8, 3.1, 27.5, 9.9, 40.2, 1.7, 22.0, 12.6]
    push_tree(tmp_path, "tt", pushing)
    push_tree(tmp_path, "slow", pushing[::-1])
    assert plots.push_figures(tmp_path, "tt") == pushing
    assert plots.push_figures(tmp_path, "slow") == pushing[::-1]


def test_missing_push_log_fails(tmp_path):
    push_tree(tmp_path, "tt", [10.0] * 8)
    (plots.run_folder(tmp_path, "push", "tt", 5) / "post.log").unlink()
    with pytest.raises(plots.PlotError, match="tt_band_5/post.log: no such file"):
        plots.push_figures(tmp_path, "tt")


@pytest.mark.parametrize("text, message", [
    ("kvdd_mhz_per_v = 12.5\nmeasure push: only 3 cycles\n", "not a figure"),
    ("kvdd_mhz_per_v = twelve\n", "not a number"),
    ("kvdd_mhz_per_v = nan\n", "not finite"),
    ("kvdd_mhz_per_v = 1\nkvdd_mhz_per_v = 2\n", "printed twice"),
    ("", "holds no figure"),
])
def test_garbled_figures_fail(tmp_path, text, message):
    (tmp_path / "post.log").write_text(text)
    with pytest.raises(plots.PlotError, match=message):
        plots.read_figures(tmp_path / "post.log")


def test_absent_figure_fails(tmp_path):
    (tmp_path / "post.log").write_text("f_low_ghz = 2.4\n")
    with pytest.raises(plots.PlotError, match="no figure kvdd_mhz_per_v"):
        plots.lookup(plots.read_figures(tmp_path / "post.log"), "kvdd_mhz_per_v", tmp_path / "post.log")


def test_cell_netlists(tmp_path):
    cells = ("* The cells of bench startup\n* core, extracted by the project\n* core\n.subckt core a b\n.ends\n"
             "* bias\n* buffer\n* div2\n* divreset\n")
    for name in ("tt", "slow"):
        (tmp_path / name).mkdir()
        (tmp_path / name / "cells.spice").write_text(cells)
    assert plots.cell_netlists(tmp_path / "tt") == {"core": "extracted by the project", "bias": "schematic", "buffer": "schematic",
                                                    "div2": "schematic", "divreset": "schematic"}
    assert (plots.netlist_note([tmp_path / "tt", tmp_path / "slow"])
            == "core extracted by the project; bias, buffer, div2 and divreset schematic")
    assert (plots.netlist_note([tmp_path / "tt"], plots.OSCILLATOR_CELLS)
            == "core extracted by the project; bias and buffer schematic")
    # a run of the oscillator alone has no section for the dividers
    (tmp_path / "osc").mkdir()
    (tmp_path / "osc" / "cells.spice").write_text(cells.replace("* div2\n* divreset\n", ""))
    assert plots.netlist_note([tmp_path / "osc"], plots.OSCILLATOR_CELLS) == "core extracted by the project; bias and buffer schematic"
    with pytest.raises(plots.PlotError, match="no section for cell div2"):
        plots.netlist_note([tmp_path / "osc"])
    (tmp_path / "slow" / "cells.spice").write_text(cells.replace("* core, extracted by the project\n", ""))
    with pytest.raises(plots.PlotError, match="different netlists"):
        plots.netlist_note([tmp_path / "tt", tmp_path / "slow"])
    (tmp_path / "slow" / "cells.spice").write_text(cells.replace("* bias\n", ""))
    with pytest.raises(plots.PlotError, match="no section for cell bias"):
        plots.cell_netlists(tmp_path / "slow")


# model curves

def test_curves_read_sorted(tmp_path):
    path = tmp_path / "curves.csv"
    rows = ["band,vtune_v,f_ghz,amp_vpk"]
    for band in range(8):
        rows += [f"{band},1.0,{2.5 - 0.05 * band},0.7", f"{band},0.2,{2.4 - 0.05 * band},0.7"]
    path.write_text("\n".join(rows) + "\n")
    curves = plots.read_curves(path)
    vtune, frequency = curves[3]
    assert list(vtune) == [0.2, 1.0]
    assert list(frequency) == pytest.approx([2.25, 2.35])


@pytest.mark.parametrize("text, message", [
    (None, "no such file"),
    ("band,vtune,f,amp\n0,0.2,2.4,0.7\n", "header"),
    ("band,vtune_v,f_ghz,amp_vpk\n0,0.2,2.4,0.7\n0,1.0,2.5,0.7\n", "fewer than two points for band 1"),
    ("band,vtune_v,f_ghz,amp_vpk\n0,0.2,x,0.7\n", "not a number"),
])
def test_bad_curves_fail(tmp_path, text, message):
    path = tmp_path / "curves.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(plots.PlotError, match=message):
        plots.read_curves(path)


# the 110 C corner

def test_hot_corner_note(tmp_path):
    pairs = plots.BANDS
    assert "not in this run tree" in plots.hot_note(tmp_path, "tune", pairs, "pair")
    folder = plots.run_folder(tmp_path, "tune", "fast", 0, "pair")
    folder.mkdir(parents=True)
    (folder / "tune_min.dat").write_text(" time v(xdut.tp)\n 0 0.1\n")
    assert "stopped at its first time point" in plots.hot_note(tmp_path, "tune", pairs, "pair")
    (folder / "tune_max.dat").write_text(" time v(xdut.tp)\n 0 0.1\n 1.07e-08 0.3\n")
    assert "stopped by 10.7 ns" in plots.hot_note(tmp_path, "tune", pairs, "pair")
    other = plots.run_folder(tmp_path, "tune", "fast", 5, "pair")
    other.mkdir(parents=True)
    write_wave(other / "tune_min.dat", 0.7, end=30e-9)
    assert "could not be read" in plots.hot_note(tmp_path, "tune", pairs, "pair")


# tune pairs

def tune_tree(tree, corner="tt"):
    """Pair p prints band p at vtune_min and band p + 1 at vtune_max, each frequency unique to its band and end."""
    for pair in plots.BANDS:
        upper = (pair + 1) % 8
        folder = plots.run_folder(tree, "tune", corner, pair, "pair")
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"f_b{pair}_min_ghz = {2.0 + pair / 10:.6g}\n"
                                         f"f_b{upper}_max_ghz = {2.05 + upper / 10:.6g}\nf_min_ghz = 2.1\n")
        (folder / "run.sp").write_text(".param vtune_min = 0.2\n.param vtune_max = 1\n")


def test_tune_points_take_each_band_end_from_its_pair(tmp_path):
    tune_tree(tmp_path)
    ends, points = plots.tune_points(tmp_path, "tt")
    assert ends == [0.2, 1.0]
    for band in plots.BANDS:
        assert points[band] == pytest.approx([2.0 + band / 10, 2.05 + band / 10])


def test_tune_points_fail_on_a_missing_pair_or_figure(tmp_path):
    tune_tree(tmp_path)
    (plots.run_folder(tmp_path, "tune", "tt", 6, "pair") / "post.log").write_text("f_b6_min_ghz = 2.6\n")
    with pytest.raises(plots.PlotError, match="no figure f_b7_max_ghz"):
        plots.tune_points(tmp_path, "tt")
    (plots.run_folder(tmp_path, "tune", "tt", 6, "pair") / "post.log").unlink()
    with pytest.raises(plots.PlotError, match="tt_pair_6/post.log: no such file"):
        plots.tune_points(tmp_path, "tt")


# record

def test_empty_tree_fails_and_is_recorded(tmp_path):
    out = tmp_path / "doc"
    assert plots.main([str(tmp_path / "tree"), "--curves", str(tmp_path / "curves"), "--out", str(out)]) == 1
    record = (out / "plots.rst").read_text()
    assert record.startswith(".. Written by doc/plots.py")
    for name in ("startup.png", "pushing.png", "clock.png", "divider.png", "tuning.png"):
        assert f"* - {name}\n     - failed:" in record
    assert "records no git commit" in record
    assert not list(out.glob("*.png"))


def test_one_plot_made_while_the_others_fail(tmp_path):
    tree, out = tmp_path / "tree", tmp_path / "doc"
    for corner in plots.CORNERS + ("fast",):
        for band in plots.START_BANDS:
            folder = plots.run_folder(tree, "startup", corner, band)
            write_wave(folder / "startup.dat", 0.7, end=40e-9, step=10e-12)
            (folder / "cells.spice").write_text("* core, extracted by the project\n* bias\n* buffer\n* div2\n* divreset\n")
    (out).mkdir()
    (out / "pushing.png").write_bytes(b"stale")

    assert plots.main([str(tree), "--curves", str(tmp_path / "curves"), "--out", str(out)]) == 1
    record = (out / "plots.rst").read_text()
    assert "* - startup.png\n     - made" in record
    assert "spec/startup/{tt,slow,fast_50c,fast}_band_{0,7}" in record
    assert "* - pushing.png\n     - failed:" in record
    assert "earlier picture was removed" in record
    assert (out / "startup.png").stat().st_size > 1000
    assert not (out / "pushing.png").exists()


@pytest.mark.parametrize("changed", [[], [" M xschem/bias.sch"]])
def test_recorded_commit_is_written(tmp_path, changed):
    tree, out = tmp_path / "tree", tmp_path / "doc"
    tree.mkdir()
    (tree / "commit.txt").write_text("\n".join(["0123456789abcdef0123456789abcdef01234567"] + changed) + "\n")
    plots.main([str(tree), "--curves", str(tmp_path / "curves"), "--out", str(out)])
    record = (out / "plots.rst").read_text()
    assert "records git commit 0123456" in record
    if changed:
        assert "tracked files changed: xschem/bias.sch." in record
    else:
        assert "with no tracked file changed" in record


@pytest.mark.parametrize("text", ["", "not a commit\n"])
def test_garbled_commit_record_fails(tmp_path, text):
    (tmp_path / "commit.txt").write_text(text)
    with pytest.raises(plots.PlotError):
        plots.recorded_commit(tmp_path)
