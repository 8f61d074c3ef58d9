import math
import re
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
STEP = 4e-12


def search_file(path, f_low=2.38e9, f_high=2.51e9, f_mid=2.44e9, done_ns=893.0, code=2, miss=False,
                step_low_ns=920.0, step_high_ns=1020.0, end_ns=1120.0, code_after=None, chirp=0.0):
    """The search bench's waveforms: en at 10 ns, done, the band code, vtune stepping low then high."""
    time = numpy.arange(800e-9, end_ns * 1e-9, STEP)
    time = numpy.concatenate(([0.0, 9.9e-9, 10.1e-9], time))
    frequency = numpy.where(time < step_low_ns * 1e-9, f_mid, numpy.where(time < step_high_ns * 1e-9, f_low, f_high))
    # a frequency that creeps by chirp over each segment's last cycles
    frequency = frequency * (1 + chirp * (time - step_low_ns * 1e-9) / 100e-9)
    phase = 2 * math.pi * numpy.cumsum(frequency * numpy.gradient(time))
    vdiff = 0.7 * numpy.sin(phase)
    en = numpy.where(time > 10e-9, VDD, 0.0)
    done = numpy.where(time > done_ns * 1e-9, VDD, 0.0)
    vtune = numpy.where(time < step_low_ns * 1e-9, 0.6, numpy.where(time < step_high_ns * 1e-9, 0.2, 1.0))
    columns = {"time": time, "v(xdut.tp)": 0.5 + vdiff / 2, "v(xdut.tn)": 0.5 - vdiff / 2, "v(en)": en,
               "v(done)": done, "v(miss)": numpy.full_like(time, VDD if miss else 0.0), "v(vtune)": vtune}
    for bit in range(3):
        level = numpy.full_like(time, VDD if code >> bit & 1 else 0.0)
        if code_after is not None:
            level[time > (end_ns - 10) * 1e-9] = VDD if code_after >> bit & 1 else 0.0
        columns[f"v(code{bit})"] = level
    names = list(columns)
    rows = numpy.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.12e}" for v in row) for row in rows) + "\n")


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def run(folder, capsys):
    measure.run_search(folder, VDD, 0.2, 0.6, 1.0)
    return figures(capsys.readouterr().out)


def test_known_search(tmp_path, capsys):
    search_file(tmp_path / "search.dat")
    result = run(tmp_path, capsys)
    assert result["search_time_ns"] == pytest.approx(883.0, abs=0.1)
    assert result["search_band"] == 2
    assert result["search_miss"] == 0
    assert result["f_vtune_low_ghz"] == pytest.approx(2.38, rel=1e-5)
    assert result["f_vtune_high_ghz"] == pytest.approx(2.51, rel=1e-5)
    # 2.4 GHz is 20 MHz above the low end and 110 MHz below the high end
    assert result["search_reach_mhz"] == pytest.approx(20.0, abs=0.1)


@pytest.mark.parametrize("f_low, f_high, reach", [(2.30e9, 2.41e9, 10.0), (2.41e9, 2.52e9, -10.0), (2.42e9, 2.39e9, None)])
def test_reach_from_either_end_and_its_sign(tmp_path, capsys, f_low, f_high, reach):
    search_file(tmp_path / "search.dat", f_low=f_low, f_high=f_high)
    if reach is None:
        with pytest.raises(measure.MeasureError, match="not above"):
            run(tmp_path, capsys)
        return
    assert run(tmp_path, capsys)["search_reach_mhz"] == pytest.approx(reach, abs=0.1)


@pytest.mark.parametrize("code", [1, 4, 6])
def test_band_code_bits_in_order(tmp_path, capsys, code):
    search_file(tmp_path / "search.dat", code=code, miss=True)
    result = run(tmp_path, capsys)
    assert result["search_band"] == code
    assert result["search_miss"] == 1


def test_done_after_vtune_leaves_mid_range_fails(tmp_path, capsys):
    search_file(tmp_path / "search.dat", done_ns=930.0)
    with pytest.raises(measure.MeasureError, match="after vtune left"):
        run(tmp_path, capsys)


def test_done_that_never_rises_fails(tmp_path, capsys):
    search_file(tmp_path / "search.dat", done_ns=5000.0)
    with pytest.raises(measure.MeasureError, match="done rises 0 times"):
        run(tmp_path, capsys)


def test_code_that_moves_after_done_fails(tmp_path, capsys):
    search_file(tmp_path / "search.dat", code_after=3)
    with pytest.raises(measure.MeasureError, match="changed after done"):
        run(tmp_path, capsys)


def test_frequency_still_moving_fails(tmp_path, capsys):
    search_file(tmp_path / "search.dat", chirp=0.01)
    with pytest.raises(measure.MeasureError, match="has not settled"):
        run(tmp_path, capsys)


def test_missing_run_and_column_fail(tmp_path, capsys):
    with pytest.raises(measure.MeasureError):
        run(tmp_path, capsys)
    search_file(tmp_path / "search.dat")
    text = (tmp_path / "search.dat").read_text().replace("v(done)", "v(dome)")
    (tmp_path / "search.dat").write_text(text)
    with pytest.raises(measure.MeasureError, match="v\\(done\\)"):
        run(tmp_path, capsys)


def test_deck_target_pins_spell_the_post_target():
    deck = (ROOT / "benches" / "search.sp").read_text().replace("\n+", " ")
    line = next(line for line in deck.splitlines() if line.startswith("aread "))
    nodes = line.split("[")[1].split("]")[0].split()
    bits = nodes[6:14]
    assert set(bits) <= {"high", "low"}
    assert int("".join("1" if bit == "high" else "0" for bit in bits), 2) == measure.SEARCH_TARGET
