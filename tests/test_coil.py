import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

from coil.extract import fit_pi, s_to_y, split_pi, y_to_s
from coil.model import NOMINAL, CoilError, PiCoil
from coil.touchstone import TouchstoneError, grid_gaps, read_s2p
from coil.twoport import s_from_ports, simulate, waves

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
KNOWN = PiCoil(L=1.5e-9, R=2.0, Cfb=15e-15, C1=40e-15, C2=110e-15)


def extract(coil, tmp_path, **sweep):
    subcircuit = tmp_path / "dut.spice"
    subcircuit.write_text(coil.subcircuit())
    frequency, s = simulate(subcircuit, **sweep)
    return fit_pi(frequency, s)


def assert_elements(fitted, expected, tolerance):
    for name in ("L", "R", "Cfb", "C1", "C2"):
        got, want = getattr(fitted, name), getattr(expected, name)
        assert abs(got / want - 1) < tolerance, f"{name}: {got:.4g} against {want:.4g}"


def random_s(seed, points=7):
    rng = np.random.default_rng(seed)
    return 0.4 * (rng.standard_normal((points, 2, 2)) + 1j * rng.standard_normal((points, 2, 2)))


# known pi through ngspice

def test_known_pi_recovered(tmp_path):
    fitted, error = extract(KNOWN, tmp_path)
    assert_elements(fitted, KNOWN, 0.02)
    assert error < 1e-6


@pytest.mark.parametrize("c1, c2", [(120e-15, 35e-15), (35e-15, 120e-15)])
def test_unequal_shunts_on_their_ports(tmp_path, c1, c2):
    coil = PiCoil(L=2.5e-9, R=4.0, Cfb=25e-15, C1=c1, C2=c2)
    fitted, _ = extract(coil, tmp_path, start=1e9, stop=8e9, points=40)
    assert_elements(fitted, coil, 0.02)


def test_nominal_subcircuit_extracts_to_nominal():
    frequency, s = simulate(ROOT / "spice" / "coil.spice")
    fitted, _ = fit_pi(frequency, s)
    assert_elements(fitted, NOMINAL, 1e-6)


def test_simulated_s_matches_model(tmp_path):
    subcircuit = tmp_path / "dut.spice"
    subcircuit.write_text(KNOWN.subcircuit())
    frequency, s = simulate(subcircuit, start=2e9, stop=3e9, points=5)
    np.testing.assert_allclose(frequency, np.linspace(2e9, 3e9, 5))
    np.testing.assert_allclose(s, y_to_s(KNOWN.y_parameters(frequency)), rtol=1e-9, atol=1e-12)


# waves and S

@pytest.mark.parametrize("load, s11", [(50.0, 0.0), (100.0, 1 / 3), (25.0, -1 / 3), (1e15, 1.0), (1e-15, -1.0)])
def test_waves_of_a_load(load, s11):
    # 2 V behind 50 ohm into the load
    current = 2.0 / (50.0 + load)
    a, b = waves(current * load, current)
    assert a == pytest.approx(1.0, abs=1e-9)
    assert b / a == pytest.approx(s11, abs=1e-9)


def test_s_of_a_thru():
    # port 1 driven, then port 2; currents flow into the ports
    voltages = np.array([[[1.0], [1.0]], [[1.0], [1.0]]])
    currents = np.array([[[0.02], [-0.02]], [[-0.02], [0.02]]])
    np.testing.assert_allclose(s_from_ports(voltages, currents)[0], [[0, 1], [1, 0]], atol=1e-12)


def test_s_from_unmatched_excitations():
    # any two independent excitations give the same S
    s = random_s(seed=7, points=4)
    a = random_s(seed=8, points=4) + np.eye(2)
    b = s @ a
    voltages = np.moveaxis(a + b, 0, -1).swapaxes(0, 1)
    currents = np.moveaxis((a - b) / 50.0, 0, -1).swapaxes(0, 1)
    np.testing.assert_allclose(s_from_ports(voltages, currents), s, rtol=1e-9, atol=1e-12)


def test_matched_load_through_ngspice(tmp_path):
    # 50 ohm on p and 100 ohm on n, with nothing between them
    subcircuit = tmp_path / "loads.spice"
    subcircuit.write_text(".subckt loads p n gnd\nRp p gnd 50\nRn n gnd 100\n.ends loads\n")
    _, s = simulate(subcircuit, start=1e9, stop=2e9, points=3)
    np.testing.assert_allclose(s[:, 0, 0], 0, atol=1e-12)
    np.testing.assert_allclose(s[:, 1, 1], 1 / 3, atol=1e-12)
    np.testing.assert_allclose(s[:, 0, 1], 0, atol=1e-12)
    np.testing.assert_allclose(s[:, 1, 0], 0, atol=1e-12)


# S to Y

@pytest.mark.parametrize("z0", [50.0, 1.0, 75.0])
def test_s_to_y_matches_scikit_rf(z0):
    s = random_s(seed=3)
    np.testing.assert_allclose(s_to_y(s, z0), skrf.network.s2y(s, z0), rtol=1e-9, atol=0)
    y = s_to_y(s, z0)
    np.testing.assert_allclose(y_to_s(y, z0), skrf.network.y2s(y, z0), rtol=1e-9, atol=0)


def test_s_to_y_matches_scikit_rf_on_ngspice_data():
    _, s = simulate(ROOT / "spice" / "coil.spice", points=20)
    np.testing.assert_allclose(s_to_y(s), skrf.network.s2y(s, 50.0), rtol=1e-9, atol=0)


def test_s_to_y_matches_closed_form():
    # entries of the thesis' Section II.3 for Z0 = 1, with S12 != S21
    s = random_s(seed=5)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = (1 + s11) * (1 + s22) - s12 * s21
    y = s_to_y(s, 1.0)
    np.testing.assert_allclose(y[:, 0, 0], ((1 - s11) * (1 + s22) + s12 * s21) / delta, rtol=1e-9)
    np.testing.assert_allclose(y[:, 0, 1], -2 * s12 / delta, rtol=1e-9)
    np.testing.assert_allclose(y[:, 1, 0], -2 * s21 / delta, rtol=1e-9)
    np.testing.assert_allclose(y[:, 1, 1], ((1 + s11) * (1 - s22) + s12 * s21) / delta, rtol=1e-9)


def test_pi_split():
    frequency = np.array([1e9, 2.4e9])
    ya, yb, yc = split_pi(KNOWN.y_parameters(frequency))
    expected = KNOWN.admittances(frequency)
    for got, want in zip((ya, yb, yc), expected):
        np.testing.assert_allclose(got, want, rtol=1e-12)


def test_fit_of_model_data():
    frequency = np.linspace(0.5e9, 6e9, 30)
    fitted, error = fit_pi(frequency, y_to_s(KNOWN.y_parameters(frequency)))
    assert_elements(fitted, KNOWN, 1e-9)
    assert error < 1e-9


def test_fit_of_noisy_data():
    frequency = np.linspace(0.5e9, 10e9, 60)
    rng = np.random.default_rng(11)
    s = y_to_s(KNOWN.y_parameters(frequency))
    s = s + 2e-5 * (rng.standard_normal(s.shape) + 1j * rng.standard_normal(s.shape))
    fitted, _ = fit_pi(frequency, s)
    assert_elements(fitted, KNOWN, 0.02)


def test_fit_rejects_a_non_coil():
    # a plain 50 ohm series resistor has no inductance to fit
    frequency = np.linspace(1e9, 5e9, 10)
    s = np.broadcast_to(np.array([[1 / 3, 2 / 3], [2 / 3, 1 / 3]]), (10, 2, 2))
    with pytest.raises(CoilError):
        fit_pi(frequency, s)


# Touchstone

@pytest.mark.parametrize("name", ["coil_nominal.s2p", "coil_v2.s2p", "coil_noise.s2p"])
def test_touchstone_fit(name):
    frequency, s, z0 = read_s2p(CASES / name)
    assert len(frequency) == 20 and frequency[-1] == 10e9 and z0 == 50.0
    fitted, _ = fit_pi(frequency, s, z0)
    assert_elements(fitted, NOMINAL, 1e-6)


@pytest.mark.parametrize("name, message", [
    ("coil_truncated.s2p", r"line 23: 5 numbers, a two-port row needs 9"),
    ("coil_garbled.s2p", r"line 11: '7\.470052221016x-01' is not a number"),
    ("coil_missing_row.s2p", r"gap\(s\) in the sweep, first after 5\.5"),
    ("coil_v2_short.s2p", r"declares 20 frequencies, holds 19"),
    ("coil_oneport.s1p", r"not a two-port Touchstone file"),
    ("coil_absent.s2p", r"no such file"),
])
def test_bad_touchstone_fails(name, message):
    with pytest.raises(TouchstoneError, match=message) as caught:
        read_s2p(CASES / name)
    assert name in str(caught.value)


def test_grid_gaps():
    linear = np.linspace(1e9, 10e9, 10)
    logarithmic = np.geomspace(1e8, 1e10, 21)
    segments = np.concatenate([np.linspace(0.1e9, 0.9e9, 9), np.linspace(1e9, 10e9, 10)])
    assert grid_gaps(linear) == [] and grid_gaps(logarithmic) == [] and grid_gaps(segments) == []
    assert grid_gaps(np.delete(linear, 4)) == [3]
    assert grid_gaps(np.delete(logarithmic, 10)) == [9]


# model and writer

def test_writer_matches_committed_file():
    assert (ROOT / "spice" / "coil.spice").read_bytes() == NOMINAL.subcircuit().encode()


def test_subcircuit_elements():
    lines = NOMINAL.subcircuit().splitlines()
    assert lines[0].startswith("* Generated by `python3 -m coil write spice/coil.spice`")
    assert [line for line in lines if not line.startswith("*")] == [
        ".subckt coil p n gnd",
        "Lser p mid 2n",
        "Rser mid n 3.02",
        "Cfb p n 20f",
        "C1 p gnd 70f",
        "C2 n gnd 90f",
        ".ends coil",
    ]


@pytest.mark.parametrize("field", ["L", "R", "Cfb", "C1", "C2"])
def test_model_rejects_non_positive(field):
    values = dict(L=2e-9, R=3.0, Cfb=20e-15, C1=70e-15, C2=90e-15)
    values[field] = 0.0
    with pytest.raises(CoilError, match=field):
        PiCoil(**values)


# command line

def run(*arguments, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "coil", *arguments], cwd=cwd, capture_output=True, text=True)


def test_cli_write_and_check(tmp_path):
    copy = tmp_path / "coil.spice"
    assert run("write", str(copy)).returncode == 0
    assert copy.read_bytes() == (ROOT / "spice" / "coil.spice").read_bytes()
    assert run("check", str(copy)).returncode == 0

    for edited in (copy.read_text().replace("70f", "90f"), copy.read_text().replace("\n", "\r\n")):
        copy.write_bytes(edited.encode())
        result = run("check", str(copy))
        assert result.returncode == 1
        assert "differs" in result.stderr


def test_cli_extract():
    result = run("extract", "--points", "20")
    assert result.returncode == 0, result.stderr
    assert "L       2.0000 nH" in result.stdout and "C2     90.0000 fF" in result.stdout


@pytest.mark.parametrize("arguments, message", [
    (["frobnicate"], "invalid choice"),
    ([], "required"),
    (["fit", "tests/cases/coil_truncated.s2p"], "5 numbers"),
    (["fit", "tests/cases/coil_absent.s2p"], "no such file"),
    (["extract", "tests/cases/coil_absent.spice"], "no such file"),
    (["extract", "--start=-1e9"], "not positive"),
    (["extract", "--points", "2"], "too few"),
    (["extract", "--stop", "0"], "not positive"),
    (["check", "tests/cases/coil_absent.spice"], "no such file"),
])
def test_cli_bad_input(arguments, message):
    result = run(*arguments)
    assert result.returncode == 2
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1 and message in result.stderr
    assert "Traceback" not in result.stderr
