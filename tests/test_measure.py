import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import measure  # noqa: E402

STEP = 2e-12


def write(path, columns):
    names = list(columns)
    rows = numpy.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def tank_wave(frequency, amplitude, end, rise_ns=None, chirp=0.0, enable=10e-9, chirp_tau_ns=10.0):
    """Differential tank voltage that grows after enable with a known time constant."""
    time = numpy.arange(0, end, STEP)
    after = numpy.clip(time - enable, 0, None)
    envelope = numpy.where(time > enable, 1.0, 0.0)
    if rise_ns:
        envelope = envelope * (1 - numpy.exp(-after / (rise_ns * 1e-9)))
    # frequency settles from (1 + chirp) f to f with time constant chirp_tau_ns
    tau = chirp_tau_ns * 1e-9
    phase = 2 * math.pi * frequency * (after + chirp * tau * (1 - numpy.exp(-after / tau)))
    vdiff = amplitude * envelope * numpy.sin(phase) + 1e-6
    return time, 0.5 + vdiff / 2, 0.5 - vdiff / 2


def test_known_sine_frequency_and_amplitude(tmp_path):
    time, tp, tn = tank_wave(2.4e9, 0.7, 60e-9)
    write(tmp_path / "t.dat", {"time": time, "v(xdut.tp)": tp, "v(xdut.tn)": tn})
    figures, _ = measure.tank(tmp_path / "t.dat", 10e-9)
    assert figures["f_ghz"] == pytest.approx(2.4, rel=1e-5)
    assert figures["amp_vpk"] == pytest.approx(0.7, rel=2e-3)


def test_half_frequency_is_not_mistaken(tmp_path):
    time, tp, tn = tank_wave(1.2e9, 0.7, 100e-9)
    write(tmp_path / "t.dat", {"time": time, "v(xdut.tp)": tp, "v(xdut.tn)": tn})
    figures, _ = measure.tank(tmp_path / "t.dat", 10e-9)
    assert figures["f_ghz"] == pytest.approx(1.2, rel=1e-5)


def test_amplitude_settle_time_matches_envelope(tmp_path):
    # 1 - exp(-t/tau) reaches 90% at tau ln 10; the last cycle outside ends up to one period later
    tau_ns = 10.0
    time, tp, tn = tank_wave(2.4e9, 0.7, 150e-9, rise_ns=tau_ns)
    write(tmp_path / "t.dat", {"time": time, "v(xdut.tp)": tp, "v(xdut.tn)": tn})
    figures, _ = measure.tank(tmp_path / "t.dat", 10e-9)
    expected = tau_ns * math.log(10)
    assert expected - 0.5 < figures["amp_settle_ns"] < expected + 1 / 2.4 + 0.5


def test_frequency_settle_time_follows_chirp(tmp_path):
    # 2% high at enable, decaying with 10 ns: within 0.5% after about 10 ns ln 4
    time, tp, tn = tank_wave(2.4e9, 0.7, 150e-9, chirp=0.02)
    write(tmp_path / "t.dat", {"time": time, "v(xdut.tp)": tp, "v(xdut.tn)": tn})
    figures, _ = measure.tank(tmp_path / "t.dat", 10e-9)
    assert 10 * math.log(4) - 1.0 < figures["freq_settle_ns"] < 10 * math.log(4) + 1.5


def test_unsettled_end_gets_the_whole_run():
    time, tp, tn = tank_wave(2.4e9, 0.7, 60e-9, rise_ns=30.0)
    _, ends, _, peak = measure.cycles(time, tp - tn)
    settle = measure.settle_time(ends, peak, measure.final(peak), 0.10, 10e-9, time[-1])
    assert settle == pytest.approx(50e-9, abs=1e-11)


# Settled amplitude

def enveloped_wave(frequency, envelope, end, enable=10e-9):
    """Differential tank voltage whose peak follows envelope(time after enable)."""
    time = numpy.arange(0, end, STEP)
    after = numpy.clip(time - enable, 0, None)
    vdiff = numpy.where(time > enable, envelope(after), 0.0) * numpy.sin(2 * math.pi * frequency * after) + 1e-6
    return time, 0.5 + vdiff / 2, 0.5 - vdiff / 2


def window_means(frequency, envelope, end, enable=10e-9):
    """Mean envelope over the last 40 whole cycles, and over the 40 before them."""
    period = 1 / frequency
    last = enable + math.floor((end - enable) / period - 1e-6) * period
    middle, first = last - 40 * period, last - 80 * period
    late = numpy.linspace(middle, last, 4001) - enable
    early = numpy.linspace(first, middle, 4001) - enable
    return float(numpy.mean(envelope(late))), float(numpy.mean(envelope(early)))


def decaying(after):
    """0.65 V, 10% high at enable, recovering with the tail's 45 ns."""
    return 0.65 * (1 + 0.1 * numpy.exp(-after / 45e-9))


def growing(after):
    return 0.65 * (1 - 0.1 * numpy.exp(-after / 45e-9))


def test_settled_sine_gives_its_amplitude_and_no_drift(tmp_path):
    time, tp, tn = enveloped_wave(2.1e9, lambda after: 0.65 + 0 * after, 100e-9)
    write(tmp_path / "t.dat", {"time": time, "v(xdut.tp)": tp, "v(xdut.tn)": tn})
    figures, _ = measure.tank(tmp_path / "t.dat", 10e-9)
    assert figures["amp_vpk"] == pytest.approx(0.65, rel=1e-3)
    assert figures["amp_drift_mv"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("envelope, sign", [(decaying, "-"), (growing, "+")])
def test_amplitude_still_moving_at_the_end_fails(tmp_path, envelope, sign):
    # at 150 ns, as the tune deck once stopped, about 3 mV is left to settle
    time, tp, tn = enveloped_wave(2.1e9, envelope, 150e-9)
    write(tmp_path / "t.dat", {"time": time, "v(xdut.tp)": tp, "v(xdut.tn)": tn})
    late, early = window_means(2.1e9, envelope, 150e-9)
    expected = late - early
    assert abs(expected) > 1.5e-3
    with pytest.raises(measure.MeasureError, match=rf"t.dat: the amplitude has not settled: its mean peak moved \{sign}"):
        measure.tank(tmp_path / "t.dat", 10e-9)
    _, _, _, peak = measure.cycles(time, tp - tn)
    assert measure.amplitude_drift(peak) == pytest.approx(expected, rel=0.05)


@pytest.mark.parametrize("envelope", [decaying, growing])
def test_amplitude_given_time_passes_near_its_final_value(tmp_path, envelope):
    # the same recovery run to 200 ns: 0.6 mV of drift, with about twice that left to settle
    time, tp, tn = enveloped_wave(2.1e9, envelope, 200e-9)
    write(tmp_path / "t.dat", {"time": time, "v(xdut.tp)": tp, "v(xdut.tn)": tn})
    figures, _ = measure.tank(tmp_path / "t.dat", 10e-9)
    late, early = window_means(2.1e9, envelope, 200e-9)
    assert 0.4e-3 < abs(late - early) < measure.AMP_DRIFT_BOUND
    assert figures["amp_drift_mv"] == pytest.approx((late - early) * 1e3, rel=0.05)
    assert figures["amp_vpk"] == pytest.approx(late, abs=0.1e-3)
    assert 0.8e-3 < abs(figures["amp_vpk"] - 0.65) < 2.5e-3


def test_settled_amplitude_with_ripple_passes(tmp_path):
    # 5 mV of ripple at 530 MHz on a settled 0.65 V, about 9 ripple periods in 40 cycles
    def rippled(after):
        return 0.65 + 5e-3 * numpy.sin(2 * math.pi * 530e6 * after)

    time, tp, tn = enveloped_wave(2.4e9, rippled, 150e-9)
    write(tmp_path / "t.dat", {"time": time, "v(xdut.tp)": tp, "v(xdut.tn)": tn})
    figures, _ = measure.tank(tmp_path / "t.dat", 10e-9)
    assert figures["amp_vpk"] == pytest.approx(0.65, abs=1e-3)
    assert abs(figures["amp_drift_mv"]) < 0.5


def test_settling_check_needs_two_windows():
    with pytest.raises(measure.MeasureError, match="settling check needs 80"):
        measure.settled_amplitude(numpy.full(79, 0.65))
    amplitude, drift = measure.settled_amplitude(numpy.full(80, 0.65))
    assert amplitude == pytest.approx(0.65) and drift == pytest.approx(0.0)


@pytest.mark.parametrize("step", [0.9e-3, -0.9e-3, 1.1e-3, -1.1e-3])
def test_settling_bound_holds_either_sign(step):
    peak = numpy.concatenate([numpy.full(40, 0.65), numpy.full(40, 0.65 + step)])
    if abs(step) < measure.AMP_DRIFT_BOUND:
        assert measure.settled_amplitude(peak) == pytest.approx((0.65 + step, step))
    else:
        with pytest.raises(measure.MeasureError, match="not settled"):
            measure.settled_amplitude(peak)


def tune_files(folder, points, end=120e-9):
    """Both points of one tune pair, each (frequency, amplitude), with a small decay of 5 mV at enable."""
    for name, (frequency, amplitude) in points.items():

        def envelope(after, amplitude=amplitude):
            return amplitude + 5e-3 * numpy.exp(-after / 20e-9)

        time, tp, tn = enveloped_wave(frequency, envelope, end)
        write(folder / f"tune_{name}.dat", {"time": time, "v(xdut.tp)": tp, "v(xdut.tn)": tn})


@pytest.mark.parametrize("least", ["min", "max"])
def test_tune_reports_the_lesser_amplitude_with_its_drift(tmp_path, capsys, least):
    points = {"min": (2.3e9, 0.70), "max": (2.35e9, 0.76)}
    points[least] = (points[least][0], 0.62)
    tune_files(tmp_path, points)
    measure.run_tune(tmp_path, 3, 10e-9)
    figures = figures_of(capsys.readouterr().out)
    assert figures["amp_vpk"] == pytest.approx(0.62, abs=0.5e-3)
    band = 3 if least == "min" else 4
    assert figures["amp_drift_mv"] == figures[f"amp_b{band}_{least}_drift_mv"]
    assert -1.0 < figures["amp_drift_mv"] < -0.01


def test_tune_names_each_end_by_its_band(tmp_path, capsys):
    tune_files(tmp_path, {"min": (2.3e9, 0.70), "max": (2.35e9, 0.76)})
    measure.run_tune(tmp_path, 3, 10e-9)
    figures = figures_of(capsys.readouterr().out)
    assert figures["f_min_ghz"] == pytest.approx(2.3, rel=1e-4)
    assert figures["f_max_ghz"] == pytest.approx(2.35, rel=1e-4)
    assert figures["f_b3_min_ghz"] == figures["f_min_ghz"]
    assert figures["f_b4_max_ghz"] == figures["f_max_ghz"]
    assert figures["uncovered_mhz"] == 0


@pytest.mark.parametrize("lower, upper, gap", [
    (2.40e9, 2.35e9, 50.0),    # band p's lowest above the next code's highest
    (2.35e9, 2.40e9, 0.0),     # overlap
    (2.65e9, 2.62e9, 0.0),     # gap above the range
    (2.25e9, 2.15e9, 50.0),    # gap that straddles 2.2 GHz counts only inside the range
    (2.62e9, 2.55e9, 50.0),    # and the same at 2.6 GHz
])
def test_tune_gap_between_the_pair(tmp_path, capsys, lower, upper, gap):
    tune_files(tmp_path, {"min": (lower, 0.70), "max": (upper, 0.76)})
    measure.run_tune(tmp_path, 2, 10e-9)
    assert figures_of(capsys.readouterr().out)["uncovered_mhz"] == pytest.approx(gap, abs=0.05)


def test_pair_seven_holds_the_range_ends_and_no_gap(tmp_path, capsys):
    tune_files(tmp_path, {"min": (2.1e9, 0.66), "max": (2.7e9, 0.80)})
    measure.run_tune(tmp_path, 7, 10e-9)
    figures = figures_of(capsys.readouterr().out)
    assert figures["f_min_ghz"] == pytest.approx(2.1, rel=1e-4)
    assert figures["f_max_ghz"] == pytest.approx(2.7, rel=1e-4)
    assert "f_b7_min_ghz" in figures and "f_b0_max_ghz" in figures
    assert "uncovered_mhz" not in figures


@pytest.mark.parametrize("text", ["8", "-1", "2.5", "pair", ""])
def test_tune_refuses_a_pair_that_is_no_band_code(text):
    with pytest.raises(measure.MeasureError, match="pair"):
        measure.band_pair(text)


def test_tune_reads_the_pair_from_signoff(tmp_path, monkeypatch, capsys):
    tune_files(tmp_path, {"min": (2.3e9, 0.70), "max": (2.35e9, 0.76)})
    monkeypatch.setenv("SIGNOFF_PAIR", "5")
    assert measure.main(["tune", "--folder", str(tmp_path)]) == 0
    assert "f_b6_max_ghz" in figures_of(capsys.readouterr().out)
    monkeypatch.delenv("SIGNOFF_PAIR")
    assert measure.main(["tune", "--folder", str(tmp_path)]) == 1
    assert "SIGNOFF_PAIR is not set" in capsys.readouterr().err


def test_tune_fails_on_one_unsettled_point(tmp_path, capsys):
    tune_files(tmp_path, {"min": (2.2e9, 0.66), "max": (2.3e9, 0.72)})
    time, tp, tn = enveloped_wave(2.2e9, decaying, 120e-9)
    write(tmp_path / "tune_min.dat", {"time": time, "v(xdut.tp)": tp, "v(xdut.tn)": tn})
    with pytest.raises(measure.MeasureError, match="tune_min.dat: the amplitude has not settled"):
        measure.run_tune(tmp_path, 7, 10e-9)
    assert "amp_vpk" not in figures_of(capsys.readouterr().out)


def test_tune_fails_on_a_missing_or_garbled_point(tmp_path):
    tune_files(tmp_path, {"min": (2.2e9, 0.66), "max": (2.6e9, 0.72)})
    text = (tmp_path / "tune_max.dat").read_text().splitlines()
    (tmp_path / "tune_max.dat").unlink()
    with pytest.raises(measure.MeasureError, match="tune_max.dat: no such file"):
        measure.run_tune(tmp_path, 0, 10e-9)
    text[5000] = text[5000].replace("e", "x", 1)
    (tmp_path / "tune_max.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(measure.MeasureError, match="tune_max.dat:5001: not a number"):
        measure.run_tune(tmp_path, 0, 10e-9)


def test_no_oscillation_fails(tmp_path):
    time = numpy.arange(0, 50e-9, STEP)
    write(tmp_path / "t.dat", {"time": time, "v(xdut.tp)": 0.5 + 0 * time, "v(xdut.tn)": 0.5 + 0 * time})
    with pytest.raises(measure.MeasureError, match="no oscillation"):
        measure.tank(tmp_path / "t.dat", 10e-9)


def test_duty_of_known_clock_and_its_complement():
    time = numpy.arange(0, 40e-9, 1e-12)
    period = 1 / 2.5e9
    clock = numpy.where((time % period) < 0.4 * period, 1.2, 0.0)
    _, _, duty = measure.duty_cycles(time, clock, 0.6)
    assert numpy.mean(duty) == pytest.approx(0.4, abs=0.005)
    _, _, duty = measure.duty_cycles(time, 1.2 - clock, 0.6)
    assert numpy.mean(duty) == pytest.approx(0.6, abs=0.005)


IBIAS = 100e-6


@pytest.mark.parametrize("ranges", [[(2.1e9, 2.3e9), (2.35e9, 2.7e9)], [(2.35e9, 2.7e9), (2.3e9, 2.1e9)]])
def test_uncovered_gap_in_either_order(ranges):
    assert measure.uncovered(ranges, 2.2e9, 2.6e9) == pytest.approx(50e6)


def test_overlapping_bands_leave_nothing_uncovered():
    assert measure.uncovered([(2.1e9, 2.45e9), (2.4e9, 2.7e9)], 2.2e9, 2.6e9) == pytest.approx(0.0)
    assert measure.uncovered([(2.25e9, 2.7e9)], 2.2e9, 2.6e9) == pytest.approx(50e6)


def test_garbled_number_fails(tmp_path):
    (tmp_path / "g.dat").write_text("time v(xdut.tp)\n0 0.5\n1e-12 0.5x\n2e-12 0.5\n")
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.read_wrdata(tmp_path / "g.dat")


def test_truncated_row_fails(tmp_path):
    (tmp_path / "g.dat").write_text("time v(xdut.tp)\n0 0.5\n1e-12 0.5\n2e-12\n")
    with pytest.raises(measure.MeasureError, match="fields"):
        measure.read_wrdata(tmp_path / "g.dat")


def test_missing_file_and_column_fail(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such file"):
        measure.read_wrdata(tmp_path / "absent.dat")
    (tmp_path / "g.dat").write_text("time v(a)\n0 0.5\n1e-12 0.5\n2e-12 0.5\n")
    with pytest.raises(measure.MeasureError, match="no column"):
        measure.column(measure.read_wrdata(tmp_path / "g.dat"), "v(xdut.tp)")


def test_command_line_fails_on_missing_run(tmp_path, capsys):
    assert measure.main(["startup", "--folder", str(tmp_path)]) == 1
    assert "no such file" in capsys.readouterr().err


def test_core_tank_amplitude(tmp_path, capsys):
    time, tp, tn = tank_wave(2.3e9, 0.65, 160e-9, rise_ns=15)
    write(tmp_path / "core_tank.dat", {"time": time, "v(xdut.tp)": tp, "v(xdut.tn)": tn})
    assert measure.main(["core_tank", "--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["amp_vpk"]) == pytest.approx(0.65, rel=0.01)
    assert float(printed["f_ghz"]) == pytest.approx(2.3, rel=1e-3)


def push_files(folder, drifts, finals, tau_ns=45.0, end=150e-9):
    for name, drift, frequency in zip(("low", "high"), drifts, finals):
        time, tp, tn = tank_wave(frequency, 0.7, end, chirp=drift / frequency, chirp_tau_ns=tau_ns)
        vdd = numpy.full(time.size, 1.2)
        write(folder / f"push_{name}.dat", {"time": time, "v(xdut.tp)": tp, "v(xdut.tn)": tn,
                                           "v(vdd)": vdd, "v(xdut.xbias.tdrain)": vdd - 0.3})


def figures_of(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_push_fits_a_slow_drift(tmp_path, capsys):
    # both supplies still rising when the run ends, by different amounts; the
    # last-window difference reads about 8% low, the fitted finals give 2 MHz
    push_files(tmp_path, (-8e6, -11e6), (2.4e9, 2.402e9))
    measure.run_push(tmp_path, 10e-9, 1.14, 1.26)
    figures = figures_of(capsys.readouterr().out)
    assert figures["kvdd_mhz_per_v"] == pytest.approx(2.0 / 0.12, rel=0.02)
    assert figures["fitted_low"] == 1 and figures["fitted_high"] == 1
    assert figures["tau_low_ns"] == pytest.approx(45.0, rel=0.05)
    assert figures["drift_high_mhz"] == pytest.approx(11.0 * (math.exp(-40 / 45) - math.exp(-140 / 45)), rel=0.05)
    assert figures["left_low_mhz"] > 0.3


def test_push_without_drift(tmp_path, capsys):
    push_files(tmp_path, (0.0, 0.0), (2.4e9, 2.402e9))
    measure.run_push(tmp_path, 10e-9, 1.14, 1.26)
    figures = figures_of(capsys.readouterr().out)
    assert figures["kvdd_mhz_per_v"] == pytest.approx(2.0 / 0.12, rel=0.01)


def test_push_prints_no_amplitude(tmp_path, capsys):
    # its runs stop before the amplitude settles, which must not stop the pushing figure
    push_files(tmp_path, (0.0, 0.0), (2.4e9, 2.402e9))
    for name in ("low", "high"):
        data = measure.read_wrdata(tmp_path / f"push_{name}.dat")
        time, tp, tn = enveloped_wave(2.4e9 if name == "low" else 2.402e9, decaying, 150e-9)
        data["v(xdut.tp)"], data["v(xdut.tn)"] = tp, tn
        write(tmp_path / f"push_{name}.dat", data)
    measure.run_push(tmp_path, 10e-9, 1.14, 1.26)
    figures = figures_of(capsys.readouterr().out)
    assert figures["kvdd_mhz_per_v"] == pytest.approx(2.0 / 0.12, rel=0.01)
    assert not [name for name in figures if name.startswith("amp")]


def ramp_files(folder, slopes, starts, end=150e-9, enable=10e-9):
    """Frequencies that still ramp linearly when the run ends, as no exponential can fit."""
    for name, slope, frequency in zip(("low", "high"), slopes, starts):
        time = numpy.arange(0, end, STEP)
        after = numpy.clip(time - enable, 0, None)
        phase = 2 * math.pi * (frequency * after + slope * after**2 / 2)
        vdiff = 0.7 * numpy.where(time > enable, 1.0, 0.0) * numpy.sin(phase) + 1e-6
        vdd = numpy.full(time.size, 1.2)
        write(folder / f"push_{name}.dat", {"time": time, "v(xdut.tp)": 0.5 + vdiff / 2, "v(xdut.tn)": 0.5 - vdiff / 2,
                                           "v(vdd)": vdd, "v(xdut.xbias.tdrain)": vdd - 0.3})


def test_push_ramp_falls_back_to_the_last_cycles(tmp_path, capsys):
    # 2 MHz apart and both falling by 3 kHz/ns: the last-window difference is exact
    # and the printed drift is the ramp over the fitted window
    slope = -3e12
    ramp_files(tmp_path, (slope, slope), (2.4e9, 2.402e9))
    measure.run_push(tmp_path, 10e-9, 1.14, 1.26)
    figures = figures_of(capsys.readouterr().out)
    assert figures["fitted_low"] == 0 and figures["fitted_high"] == 0
    assert figures["kvdd_mhz_per_v"] == pytest.approx(2.0 / 0.12, rel=0.01)
    assert figures["tau_low_ns"] == 0
    # first and last 40-cycle means lie about 100 ns - 17 ns apart
    assert figures["drift_low_mhz"] == pytest.approx(-3e-3 * 83, rel=0.1)




def test_outputs_that_never_separate_fail():
    time = numpy.arange(0, 20e-9, 1e-12)
    high = numpy.where(time > 10e-9, 1.2, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.together_high(time, high, high, 0.6, 10e-9)


# settling of frequency, duty cycle and supply current

@pytest.mark.parametrize("chirp", [0.02, -0.02])
def test_frequency_still_moving_fails(tmp_path, chirp):
    time, tp, tn = tank_wave(2.4e9, 0.7, 150e-9, chirp=chirp, chirp_tau_ns=40.0)
    write(tmp_path / "t.dat", {"time": time, "v(xdut.tp)": tp, "v(xdut.tn)": tn})
    sign = "-" if chirp > 0 else "+"
    with pytest.raises(measure.MeasureError, match=rf"t.dat: the frequency has not settled: its mean moved \{sign}"):
        measure.tank(tmp_path / "t.dat", 10e-9)


def test_frequency_drift_of_a_settling_chirp(tmp_path):
    time, tp, tn = tank_wave(2.4e9, 0.7, 200e-9, chirp=0.01, chirp_tau_ns=40.0)
    write(tmp_path / "t.dat", {"time": time, "v(xdut.tp)": tp, "v(xdut.tn)": tn})
    figures, _ = measure.tank(tmp_path / "t.dat", 10e-9)
    # windows of 40 cycles centred about 182 and 165 ns after enable
    centre = 200e-9 - 20 / 2.4e9 - 10e-9
    expected = 0.01 * (math.exp(-centre / 40e-9) - math.exp(-(centre - 40 / 2.4e9) / 40e-9)) * 1e6
    assert figures["freq_drift_ppm"] == pytest.approx(expected, rel=0.15)
    # the figure is the last window's mean, still above the final 2.4 GHz
    assert figures["f_ghz"] == pytest.approx(2.4 * (1 + 0.01 * math.exp(-centre / 40e-9)), rel=2e-5)


def test_supply_current_needs_two_whole_windows():
    time = numpy.arange(0, 70e-9, 1e-12)
    with pytest.raises(measure.MeasureError, match="no samples across"):
        measure.settled_current(time, numpy.full(time.size, 3e-3), time[-1])
    last, change = measure.settled_current(time, numpy.full(time.size, 3e-3), time[-1], span=30e-9)
    assert (last, change) == (pytest.approx(3e-3), pytest.approx(0, abs=1e-12))


# clock bench: outputs, supply current and the first divider

PULSE = (60e-9, 80e-9)
NOMINAL = {"b3_mid": None, "b0_max": PULSE, "b7_min": PULSE}


def supply(time, enabled=3.2e-3, disabled=60e-6, enable=10e-9, tail=0.0, tau=40e-9):
    """Bench columns of the clock's band 3 point: the supply's current (negative into
    the IP, as ngspice gives it) with the bias current, and the reference node."""
    after = numpy.clip(time - enable, 0, None)
    current = numpy.where(time > enable, enabled + tail * numpy.exp(-after / tau), disabled)
    return {"i(vsup)": -(current + IBIAS), "v(ibias)": numpy.full(time.size, 0.77)}


def clock_file(path, duty_p=0.5, duty_n=0.5, swing=1.2, period=1 / 2.4e9, end=150e-9, enable=10e-9, late_ns=0.0,
               pulse=None, release_ns=30.0, div_duty=(0.5, 0.5), runts=(), offset=0.0, together_ns=0.0, duty_drift=0.0,
               **current):
    """Outputs, tank, en and divider of one clock point.

    en rises at enable and, with pulse = (fall, rise), is low between the two. After
    each rise the outputs stay high together for together_ns, then toggle after late_ns,
    and the divider starts release_ns after the rise (one figure, or one a rise).
    runts are (start, end) stretches in which div2p is forced high."""
    time = numpy.arange(0, end, 1e-12)
    high = time > enable
    rise = numpy.full(time.size, enable)
    if pulse:
        high &= ~((time > pulse[0]) & (time <= pulse[1]))
        rise = numpy.where(time > pulse[1], pulse[1], enable)
    releases = release_ns if isinstance(release_ns, tuple) else (release_ns, release_ns)
    release = numpy.where(rise > enable, releases[1], releases[0]) * 1e-9

    phase = ((time - rise) % period) / period
    duty = duty_p + duty_drift * time / end
    on = high & (time > rise + max(late_ns, together_ns) * 1e-9)
    together = high & ~on & (time > rise) & (time <= rise + together_ns * 1e-9)
    outp = numpy.where(on & (phase < duty), swing, 0.0)
    outn = numpy.where(on & (((phase + 0.5) % 1) < duty_n), swing, 0.0)
    outp = numpy.where(together, swing, outp)
    outn = numpy.where(together, swing, outn)
    outp = numpy.where(time < enable, offset, outp)
    outn = numpy.where(time < enable, offset / 2, outn)

    started = high & (time > rise + release)
    divider_phase = ((time - rise - release) % (2 * period)) / (2 * period)
    div2p = numpy.where(started & (divider_phase < div_duty[0]), 1.2, 0.0)
    div2n = numpy.where(started & (((divider_phase + 0.5) % 1) < div_duty[1]), 1.2, 0.0)
    for begin, stop in runts:
        div2p = numpy.where((time > begin) & (time < stop), 1.2, div2p)

    vdiff = 0.7 * numpy.sin(2 * math.pi * time / period)
    write(path, {"time": time, "v(outp)": outp, "v(outn)": outn, "v(xdut.tp)": 0.5 + vdiff / 2,
                 "v(xdut.tn)": 0.5 - vdiff / 2, "v(en)": numpy.where(high, 1.2, 0.0), "v(div2p)": div2p,
                 "v(div2n)": div2n, **supply(time, enable=enable, **current)})


def clock_folder(folder, **points):
    """The three nominal points, each with the options given for it."""
    for point, pulse in NOMINAL.items():
        clock_file(folder / f"clock_{point}.dat", pulse=pulse, **points.get(point, {}))
    return measure.clock_points("")


@pytest.mark.parametrize("low, high", [(0.475, 0.51), (0.51, 0.475)])
def test_clock_reports_the_duty_furthest_from_half_in_either_order(tmp_path, capsys, low, high):
    points = clock_folder(tmp_path, b0_max={"duty_p": low, "duty_n": high})
    measure.run_clock(tmp_path, points, 1.2, IBIAS)
    figures = figures_of(capsys.readouterr().out)
    assert figures["duty_pct"] == pytest.approx(47.5, abs=0.2)
    assert figures["swing_pct"] == pytest.approx(100.0, abs=0.1)


def test_clock_swing_and_settle(tmp_path, capsys):
    points = clock_folder(tmp_path, b7_min={"swing": 1.0, "late_ns": 20.0})
    measure.run_clock(tmp_path, points, 1.2, IBIAS)
    figures = figures_of(capsys.readouterr().out)
    assert figures["swing_pct"] == pytest.approx(100 / 1.2, abs=0.1)
    # 83% swing never meets the 90% bar, so the clock has not settled after the
    # second rise of en, at 80 ns, by the end of the run at 150 ns
    assert figures["settle_ns"] == pytest.approx(70.0, abs=0.01)


@pytest.mark.parametrize("point", ["b3_mid", "b0_max"])
def test_clock_late_start_settle(tmp_path, capsys, point):
    points = clock_folder(tmp_path, **{point: {"late_ns": 20.0}})
    measure.run_clock(tmp_path, points, 1.2, IBIAS)
    assert 20.0 <= figures_of(capsys.readouterr().out)["settle_ns"] < 21.0


def test_divider_edges_before_the_clock_is_valid_after_either_rise_of_en(tmp_path, capsys):
    # the clock is valid 5 ns after each rise: two runts after the first, one after the second
    runts = ((11e-9, 12e-9), (13e-9, 14e-9), (81e-9, 82e-9))
    points = clock_folder(tmp_path, b7_min={"late_ns": 5.0, "runts": runts})
    measure.run_clock(tmp_path, points, 1.2, IBIAS)
    figures = figures_of(capsys.readouterr().out)
    assert figures["div_early_b7_min"] == 6
    assert figures["div_early_b0_max"] == 0
    assert figures["div_early_edges"] == 6


def test_divider_start_restart_and_level_while_held(tmp_path, capsys):
    points = clock_folder(tmp_path, b0_max={"release_ns": (42.0, 55.0)})
    measure.run_clock(tmp_path, points, 1.2, IBIAS)
    figures = figures_of(capsys.readouterr().out)
    assert figures["div_start_b0_max_ns"] == pytest.approx(42.0, abs=0.01)
    assert figures["div_restart_b0_max_ns"] == pytest.approx(55.0, abs=0.01)
    assert figures["div_off_b0_max_mv"] == 0
    assert "duty_b0_max_div2p_pct" not in figures


def test_divider_that_never_restarts_fails(tmp_path):
    points = clock_folder(tmp_path, b7_min={"release_ns": (30.0, 90.0)})
    with pytest.raises(measure.MeasureError, match="clock_b7_min.dat: div2p does not toggle after en rises at 80.00 ns"):
        measure.run_clock(tmp_path, points, 1.2, IBIAS)


@pytest.mark.parametrize("duties, worst", [((0.47, 0.52), 47.0), ((0.52, 0.47), 47.0), ((0.53, 0.49), 53.0)])
def test_divider_duty_furthest_from_half(tmp_path, capsys, duties, worst):
    points = clock_folder(tmp_path, b3_mid={"div_duty": duties})
    measure.run_clock(tmp_path, points, 1.2, IBIAS)
    figures = figures_of(capsys.readouterr().out)
    assert figures["div2_duty_pct"] == pytest.approx(worst, abs=0.05)
    assert figures["duty_b3_mid_div2p_pct"] == pytest.approx(100 * duties[0], abs=0.05)


def test_clock_fails_without_the_divider_or_the_en_pulse(tmp_path):
    points = clock_folder(tmp_path)
    clock_file(tmp_path / "clock_b0_max.dat")
    with pytest.raises(measure.MeasureError, match="clock_b0_max.dat: en rises 1 times, the bench gives it 2"):
        measure.run_clock(tmp_path, points, 1.2, IBIAS)
    data = measure.read_wrdata(tmp_path / "clock_b7_min.dat")
    del data["v(div2n)"]
    write(tmp_path / "clock_b0_max.dat", data)
    with pytest.raises(measure.MeasureError, match=r"no column v\(div2n\)"):
        measure.run_clock(tmp_path, points, 1.2, IBIAS)


def test_mismatch_sample_runs_only_the_duty_point(tmp_path, capsys, monkeypatch):
    clock_file(tmp_path / "clock_b0_max.dat", duty_p=0.47, div_duty=(0.51, 0.5))
    monkeypatch.setenv("SIGNOFF_SEED", "7")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_IBIAS", str(IBIAS))
    assert measure.main(["clock", "--folder", str(tmp_path)]) == 0
    figures = figures_of(capsys.readouterr().out)
    assert "duty_b3_mid_outp_pct" not in figures
    assert figures["duty_pct"] == pytest.approx(47.0, abs=0.2)
    assert figures["div2_duty_pct"] == pytest.approx(51.0, abs=0.05)
    assert figures["f_ghz"] == pytest.approx(2.4, rel=1e-3)


def test_nominal_clock_run_needs_all_three_points(tmp_path, capsys, monkeypatch):
    clock_file(tmp_path / "clock_b0_max.dat", pulse=PULSE)
    monkeypatch.setenv("SIGNOFF_SEED", "")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_IBIAS", str(IBIAS))
    assert measure.main(["clock", "--folder", str(tmp_path)]) == 1
    assert "clock_b3_mid.dat" in capsys.readouterr().err


@pytest.mark.parametrize("offset, together", [(0.03, 5.0), (0.0, 0.0)])
def test_outputs_while_disabled_and_after_enable(tmp_path, capsys, offset, together):
    options = {"offset": offset, "together_ns": together}
    points = clock_folder(tmp_path, **{point: options for point in NOMINAL})
    measure.run_clock(tmp_path, points, 1.2, IBIAS)
    figures = figures_of(capsys.readouterr().out)
    assert figures["out_off_mv"] == pytest.approx(offset * 1e3, abs=0.01)
    assert figures["both_high_ns"] == pytest.approx(together, abs=0.01)


@pytest.mark.parametrize("drift", [0.03, -0.03])
def test_duty_cycle_still_moving_fails(tmp_path, drift):
    points = clock_folder(tmp_path, b7_min={"duty_drift": drift})
    with pytest.raises(measure.MeasureError, match="clock_b7_min.dat: the duty cycle of outp has not settled"):
        measure.run_clock(tmp_path, points, 1.2, IBIAS)


def test_supply_currents_of_known_answer(tmp_path, capsys):
    points = clock_folder(tmp_path, b3_mid={"enabled": 3.2e-3, "disabled": 60e-6})
    measure.run_clock(tmp_path, points, 1.2, IBIAS)
    figures = figures_of(capsys.readouterr().out)
    assert figures["idd_ma"] == pytest.approx(3.2, rel=1e-4)
    # the bench's 1 Mohm on ibias at 0.77 V comes off the disabled current too
    assert figures["idd_off_ua"] == pytest.approx(60 - 0.77, rel=1e-4)
    assert figures["idd_change_ua"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("tail", [0.3e-3, -0.3e-3])
def test_supply_current_still_moving_fails(tmp_path, tail):
    points = clock_folder(tmp_path, b3_mid={"tail": tail, "tau": 60e-9})
    with pytest.raises(measure.MeasureError, match="the supply current has not settled"):
        measure.run_clock(tmp_path, points, 1.2, IBIAS)


def test_clock_without_its_supply_current_fails(tmp_path):
    points = clock_folder(tmp_path)
    data = measure.read_wrdata(tmp_path / "clock_b3_mid.dat")
    del data["i(vsup)"]
    write(tmp_path / "clock_b3_mid.dat", data)
    with pytest.raises(measure.MeasureError, match=r"no column i\(vsup\)"):
        measure.run_clock(tmp_path, points, 1.2, IBIAS)
