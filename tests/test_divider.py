import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import divider  # noqa: E402

STEP = 4e-12
VDD = 1.2
EDGE = 30e-12
ENABLE, RELEASE = 10e-9, 50e-9


def write(path, columns):
    names = list(columns)
    rows = numpy.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def pulses(time, rises, falls, edge=EDGE):
    """0 to VDD level, high from each rise to the next fall, with linear edges centred on the given times."""
    points, levels = [time[0] - 1.0], [0.0]
    for at, level in sorted([(at, VDD) for at in rises] + [(at, 0.0) for at in falls]):
        points += [at - edge / 2, at + edge / 2]
        levels += [levels[-1], level]
    points.append(time[-1] + 1.0)
    levels.append(levels[-1])
    return numpy.interp(time, points, levels)


def step(time, at, rising):
    return pulses(time, [at], []) if rising else pulses(time, [0.0], [at])


def clock(time, period, offset=0.13e-9):
    rises = numpy.arange(offset, time[-1], period)
    return rises, pulses(time, rises, rises + period / 2)


def divided(time, input_rises, ratio, duty=0.5, delay=60e-12, invert=False, start=RELEASE):
    """Output toggling at every ratio-th input edge after start, high for duty of its period."""
    first = numpy.nonzero(input_rises > start)[0][0]
    edges = input_rises[first::ratio] + delay
    period = ratio * (input_rises[1] - input_rises[0])
    if invert:
        edges = edges + period / 2
    return edges, edges + duty * period


def fast_file(path, disable=200e-9, assert_delay=2.5e-9, release=RELEASE, change=None):
    """3.2 GHz run; change(name, rises, falls) may alter an output's edges."""
    time = numpy.arange(0, disable + 8e-9, STEP)
    input_rises, clkp = clock(time, 1 / 3.2e9)
    columns = {"time": time, "v(en)": pulses(time, numpy.array([ENABLE]), numpy.array([disable])),
               "v(rst)": pulses(time, numpy.array([0.0, disable + assert_delay]), numpy.array([release])),
               "v(clkp)": clkp}
    for name, ratio in divider.OUTPUTS.items():
        rises, falls = divided(time, input_rises, ratio, invert=name.endswith("n"), start=release)
        keep = rises < disable
        rises, falls = rises[keep], falls[keep]
        if change:
            rises, falls = change(name, rises, falls)
        columns[f"v({name})"] = pulses(time, rises, falls)
    write(path, columns)


def nominal_file(path, duty=None, current=0.3e-3, drift=0.0, capacitance=(4e-15, 5e-15), end=250e-9):
    time = numpy.arange(0, end, STEP)
    period = 1 / 2.4e9
    input_rises, clkp = clock(time, period)
    clkn = pulses(time, input_rises + period / 2, input_rises + period)
    columns = {"time": time, "v(en)": step(time, ENABLE, True), "v(rst)": step(time, RELEASE, False),
               "v(clkp)": clkp, "v(clkn)": clkn}
    for name, ratio in divider.OUTPUTS.items():
        rises, falls = divided(time, input_rises, ratio, duty=(duty or {}).get(name, 0.5), invert=name.endswith("n"))
        columns[f"v({name})"] = pulses(time, rises, falls)

    # supply current with a large ripple at the input frequency, drawn from vdiv
    ripple = 1e-3 * numpy.sin(2 * numpy.pi * 2.4e9 * time)
    columns["i(vdiv)"] = -(current * (1 + drift * time / end) + ripple)
    columns["i(vsensep)"] = capacitance[0] * numpy.gradient(clkp, time)
    columns["i(vsensen)"] = capacitance[1] * numpy.gradient(clkn, time)
    write(path, columns)


def figures(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    status = divider.main()
    captured = capsys.readouterr()
    values = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return status, values, captured.err


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    folder = tmp_path_factory.mktemp("clean")
    fast_file(folder / "divider_fast.dat")
    nominal_file(folder / "divider_nominal.dat")
    return folder


def test_clean_divide_has_no_errors(clean, monkeypatch, capsys):
    status, values, error = figures(clean, monkeypatch, capsys)
    assert status == 0, error
    assert values["div_errors"] == 0
    # 149 ns from release to 1 ns before en falls: 238 div2 periods and 119 div4 periods, less a cut one
    assert values["div_div2p_periods"] == pytest.approx(238, abs=1)
    assert values["div_div4p_periods"] == pytest.approx(118, abs=1)


def test_reset_delays(clean, monkeypatch, capsys):
    values = figures(clean, monkeypatch, capsys)[1]
    assert values["reset_release_ns"] == pytest.approx(40.0, abs=0.01)
    assert values["reset_assert_ns"] == pytest.approx(2.5, abs=0.01)


def test_current_is_the_mean_over_whole_cycles(clean, monkeypatch, capsys):
    values = figures(clean, monkeypatch, capsys)[1]
    assert values["div_current_ma"] == pytest.approx(0.3, rel=1e-3)
    assert abs(values["div_current_change_ua"]) < 0.1


def test_capacitance_is_the_larger_pin(clean, monkeypatch, capsys):
    values = figures(clean, monkeypatch, capsys)[1]
    assert values["div_cin_clkp_ff"] == pytest.approx(4.0, rel=0.01)
    assert values["div_cin_clkn_ff"] == pytest.approx(5.0, rel=0.01)
    assert values["div_cin_ff"] == pytest.approx(5.0, rel=0.01)


def test_capacitance_other_order(tmp_path, clean, monkeypatch, capsys):
    (tmp_path / "divider_fast.dat").write_text((clean / "divider_fast.dat").read_text())
    nominal_file(tmp_path / "divider_nominal.dat", capacitance=(5.5e-15, 3e-15))
    values = figures(tmp_path, monkeypatch, capsys)[1]
    assert values["div_cin_ff"] == pytest.approx(5.5, rel=0.01)


def test_duty_of_clean_outputs(clean, monkeypatch, capsys):
    values = figures(clean, monkeypatch, capsys)[1]
    assert values["div_duty_pct"] == pytest.approx(50.0, abs=0.05)


@pytest.mark.parametrize("duty, worst", [
    ({"div2p": 0.47, "div4n": 0.52}, 47.0),
    ({"div2p": 0.52, "div4n": 0.47}, 47.0),
    ({"div2n": 0.48, "div4p": 0.53}, 53.0),
    ({"div2n": 0.53, "div4p": 0.48}, 53.0),
])
def test_duty_picks_the_worst(tmp_path, clean, monkeypatch, capsys, duty, worst):
    (tmp_path / "divider_fast.dat").write_text((clean / "divider_fast.dat").read_text())
    nominal_file(tmp_path / "divider_nominal.dat", duty=duty)
    status, values, error = figures(tmp_path, monkeypatch, capsys)
    assert status == 0, error
    assert values["div_duty_pct"] == pytest.approx(worst, abs=0.05)
    for name, share in duty.items():
        assert values[f"div_duty_{name}_pct"] == pytest.approx(share * 100, abs=0.05)


def drop_one(target):
    """Remove one output pulse of target, so one period spans twice the input edges."""
    def change(name, rises, falls):
        if name != target:
            return rises, falls
        return numpy.delete(rises, 60), numpy.delete(falls, 60)
    return change


def add_one(target):
    """Add a narrow pulse in one low phase of target, which splits one period in two."""
    def change(name, rises, falls):
        if name != target:
            return rises, falls
        middle = (falls[60] + rises[61]) / 2
        return numpy.sort(numpy.append(rises, middle)), numpy.sort(numpy.append(falls, middle + 0.05e-9))
    return change


@pytest.mark.parametrize("change, expected", [
    (drop_one("div2p"), 1),
    (drop_one("div4n"), 1),
    (add_one("div2n"), 2),
    (add_one("div4p"), 2),
])
def test_one_wrong_edge(tmp_path, clean, monkeypatch, capsys, change, expected):
    fast_file(tmp_path / "divider_fast.dat", change=change)
    (tmp_path / "divider_nominal.dat").write_text((clean / "divider_nominal.dat").read_text())
    status, values, error = figures(tmp_path, monkeypatch, capsys)
    assert status == 0, error
    assert values["div_errors"] == expected


def test_missing_file_fails(tmp_path, clean, monkeypatch, capsys):
    (tmp_path / "divider_fast.dat").write_text((clean / "divider_fast.dat").read_text())
    status, _, error = figures(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "divider_nominal.dat: no such file" in error


def test_garbled_line_fails(tmp_path, clean, monkeypatch, capsys):
    lines = (clean / "divider_fast.dat").read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    (tmp_path / "divider_fast.dat").write_text("\n".join(lines) + "\n")
    (tmp_path / "divider_nominal.dat").write_text((clean / "divider_nominal.dat").read_text())
    status, _, error = figures(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "not a number" in error


def test_too_few_periods_fails(tmp_path, clean, monkeypatch, capsys):
    # 39 div4 periods between release and the end of the count
    fast_file(tmp_path / "divider_fast.dat", release=150e-9, disable=150e-9 + 39.5 * 4 / 3.2e9 + divider.STOP_GUARD)
    (tmp_path / "divider_nominal.dat").write_text((clean / "divider_nominal.dat").read_text())
    status, values, error = figures(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "div_errors" not in values
    assert "div4p: only" in error


def test_unsettled_current_fails(tmp_path, clean, monkeypatch, capsys):
    (tmp_path / "divider_fast.dat").write_text((clean / "divider_fast.dat").read_text())
    nominal_file(tmp_path / "divider_nominal.dat", drift=0.1)
    status, values, error = figures(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "div_current_ma" not in values
    assert "has not settled" in error


def early_rise(target, after=0.3e-9):
    """A rise of target on rst itself, before its first clocked rise, as a latch left low gives."""
    def change(name, rises, falls):
        if name != target:
            return rises, falls
        rise = RELEASE + after
        return numpy.insert(rises, 0, rise), numpy.insert(falls, 0, (rise + rises[0]) / 2)
    return change


def test_rise_on_release_is_not_a_period(tmp_path, clean, monkeypatch, capsys):
    fast_file(tmp_path / "divider_fast.dat", change=early_rise("div4n"))
    (tmp_path / "divider_nominal.dat").write_text((clean / "divider_nominal.dat").read_text())
    status, values, error = figures(tmp_path, monkeypatch, capsys)
    assert status == 0, error
    assert values["div_errors"] == 0
    assert values["div_div4n_first_ns"] == pytest.approx(0.3, abs=0.01)


def test_wrong_period_after_an_early_rise_counts(tmp_path, clean, monkeypatch, capsys):
    def change(name, rises, falls):
        rises, falls = early_rise("div4n")(name, rises, falls)
        return drop_one("div4n")(name, rises, falls) if name == "div4n" else (rises, falls)
    fast_file(tmp_path / "divider_fast.dat", change=change)
    (tmp_path / "divider_nominal.dat").write_text((clean / "divider_nominal.dat").read_text())
    values = figures(tmp_path, monkeypatch, capsys)[1]
    assert values["div_errors"] == 1
