import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import vcomodel  # noqa: E402
from vcomodel import ModelError, Parameters  # noqa: E402


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


# C-V and pair fits

def test_tanh_cv_fit_recovers_known_parameters():
    voltage = numpy.linspace(-1.2, 1.0, 45)
    known = (0.9e-12, 1.8e-12, -0.2, 0.55)
    (cmin, cmax, v0, slope), error = vcomodel.fit_tanh_cv(voltage, vcomodel.tanh_cv(voltage, *known))
    assert cmin == pytest.approx(known[0], rel=1e-3)
    assert cmax == pytest.approx(known[1], rel=1e-3)
    assert v0 == pytest.approx(known[2], abs=1e-3)
    assert slope == pytest.approx(known[3], rel=1e-3)
    assert error < 1e-4


def test_tanh_cv_fit_refuses_too_few_points_and_a_falling_curve():
    with pytest.raises(ModelError):
        vcomodel.fit_tanh_cv([0.0, 0.1, 0.2], [1e-12, 1.1e-12, 1.2e-12])
    voltage = numpy.linspace(-1, 1, 21)
    with pytest.raises(ModelError):
        vcomodel.fit_tanh_cv(voltage, vcomodel.tanh_cv(-voltage, 1e-12, 2e-12, 0, 0.3))


def test_varactor_charge_gives_the_tanh_capacitance():
    cv = (0.9e-12, 1.8e-12, -0.2, 0.55)
    voltage = numpy.linspace(-1.5, 1.5, 3001)
    slope = numpy.gradient(vcomodel.varactor_charge(voltage, *cv), voltage)
    assert numpy.allclose(slope[1:-1], vcomodel.tanh_cv(voltage, *cv)[1:-1], rtol=1e-4)
    # small drive gives half of one side's capacitance across the pair
    assert vcomodel.varactor_capacitance(cv, 0.5, 0.6, 1e-3) == pytest.approx(
        vcomodel.tanh_cv(-0.1, *cv) / 2, rel=1e-5)


def test_tanh_conductance_limits():
    assert vcomodel.tanh_conductance(20e-3, 3e-3, 1e-4)[0] == pytest.approx(20e-3, rel=1e-4)
    # hard limit: the fundamental of a square wave of imax
    assert vcomodel.tanh_conductance(10.0, 3e-3, 2.0)[0] == pytest.approx(4 * 3e-3 / (math.pi * 2.0), rel=1e-2)


def test_pair_fit_recovers_known_parameters():
    amplitude = numpy.array([0.02, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05])
    gm, imax, gloss = 16e-3, 6e-3, 7e-3
    conductance = gloss - vcomodel.tanh_conductance(gm, imax, amplitude)
    (fit_gm, fit_imax, fit_gloss), error = vcomodel.fit_pairs(amplitude, conductance, 3e-3)
    assert fit_gm == pytest.approx(gm, rel=1e-3)
    assert fit_imax == pytest.approx(imax, rel=1e-3)
    assert fit_gloss == pytest.approx(gloss, rel=1e-3)
    assert error < 1e-4


def test_pair_fit_refuses_a_core_without_negative_conductance():
    amplitude = numpy.array([0.02, 0.3, 0.6, 0.9])
    with pytest.raises(ModelError):
        vcomodel.fit_pairs(amplitude, numpy.full(4, 1e-3), 3e-3)


# Drive measurement

def test_fundamental_recovers_conductance_and_capacitance():
    frequency, g, c = 2.5e9, -4e-3, 1.8e-12
    time = numpy.arange(0, 20 / frequency, 1 / (frequency * 97))
    omega = 2 * math.pi * frequency
    voltage = 0.6 * numpy.sin(omega * time) + 0.05 * numpy.sin(3 * omega * time)
    current = 0.6 * (g * numpy.sin(omega * time) + omega * c * numpy.cos(omega * time))
    v1, i1 = vcomodel.fundamental(time, voltage, current, frequency, 4)
    y = i1 / v1
    assert abs(v1) == pytest.approx(0.6, rel=1e-3)
    assert y.real == pytest.approx(g, rel=1e-3)
    assert y.imag / omega == pytest.approx(c, rel=1e-3)


def test_fundamental_refuses_a_window_outside_the_run():
    time = numpy.linspace(0, 1e-9, 200)
    with pytest.raises(ModelError):
        vcomodel.fundamental(time, numpy.sin(time), numpy.cos(time), 2.4e9, 4)


def test_resonance_of_the_pi_with_a_capacitance():
    from coil.model import PiCoil
    coil = PiCoil(L=2e-9, R=1e-3, Cfb=20e-15, C1=70e-15, C2=90e-15)
    total = 1.5e-12 + 20e-15 + 70e-15 * 90e-15 / 160e-15
    assert vcomodel.resonance(coil, 1.5e-12) == pytest.approx(1 / (2 * math.pi * math.sqrt(2e-9 * total)), rel=1e-4)


def test_crossing_of_the_total_conductance():
    assert vcomodel.crossing([0.2, 0.4, 0.6], [-2.0, -1.0, 1.0]) == pytest.approx(0.5)
    with pytest.raises(ModelError):
        vcomodel.crossing([0.2, 0.4, 0.6], [-3.0, -2.0, -1.0])


# Comparison

def test_frequency_error_picks_the_largest_magnitude_in_both_orders():
    transistor = {0: 2.600, 3: 2.400, 7: 2.100}
    low = {0: 2.600 * 1.004, 3: 2.400 * 0.991, 7: 2.100}
    high = {0: 2.600 * 0.991, 3: 2.400 * 1.004, 7: 2.100}
    for model, band in ((low, 3), (high, 0)):
        errors, worst = vcomodel.frequency_error(model, transistor)
        assert worst == pytest.approx(0.9, rel=1e-6)
        assert errors[band] == pytest.approx(-0.9, rel=1e-6)


def test_frequency_error_refuses_different_bands():
    with pytest.raises(ModelError):
        vcomodel.frequency_error({0: 2.6}, {0: 2.6, 7: 2.1})


# Inputs

def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(ModelError):
        vcomodel.read_table(tmp_path / "none.txt", ("frequency",))
    garbled = tmp_path / "ac_b0.txt"
    garbled.write_text(" frequency yre yim\n 1.8e9 -8e-3 2e-2\n 1.9e9 -8e-3\n")
    with pytest.raises(ModelError):
        vcomodel.read_table(garbled, ("frequency", "yre", "yim"))
    nan = tmp_path / "ac_b3.txt"
    nan.write_text(" frequency yre yim\n 1.8e9 -8e-3 2e-2\n 1.9e9 nan 2e-2\n")
    with pytest.raises(ModelError):
        vcomodel.read_table(nan, ("frequency", "yre", "yim"))
    short = tmp_path / "ac_b7.txt"
    short.write_text(" frequency yre yim\n 1.8e9 -8e-3 2e-2\n")
    with pytest.raises(ModelError):
        vcomodel.read_table(short, ("frequency", "yre", "yim"), rows=15)


def test_garbled_wrdata_fails_the_tank_figures(tmp_path):
    path = tmp_path / "model_b0.dat"
    path.write_text(" time v(tp) v(tn)\n 0 0.5 0.5\n 1e-12 0.51 zz\n 2e-12 0.52 0.48\n")
    with pytest.raises(ModelError):
        vcomodel.tank_figures(path, "v(tp)", "v(tn)")
    with pytest.raises(ModelError):
        vcomodel.tank_figures(tmp_path / "absent.dat", "v(tp)", "v(tn)")


def model_wave(path, envelope, end=150e-9, frequency=2.4e9):
    time = numpy.arange(0, end, 2e-12)
    vdiff = envelope(time) * numpy.sin(2 * math.pi * frequency * time)
    lines = [" time v(tp) v(tn)"] + [f" {t:.6e} {0.55 + v / 2:.9e} {0.55 - v / 2:.9e}" for t, v in zip(time, vdiff)]
    path.write_text("\n".join(lines) + "\n")


def test_tank_figures_give_a_settled_amplitude_and_its_drift(tmp_path):
    model_wave(tmp_path / "model_b7.dat", lambda time: 0.68 + 0 * time)
    figures = vcomodel.tank_figures(tmp_path / "model_b7.dat", "v(tp)", "v(tn)")
    assert figures["amp_vpk"] == pytest.approx(0.68, rel=1e-3)
    assert figures["f_ghz"] == pytest.approx(2.4, rel=1e-4)
    assert figures["amp_drift_mv"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("sign", [1, -1])
def test_tank_figures_refuse_an_amplitude_still_moving(tmp_path, sign):
    # 10% off at the start and recovering with 45 ns: about 2 mV of drift at 150 ns
    model_wave(tmp_path / "transistor_b7.dat", lambda time: 0.68 * (1 + sign * 0.1 * numpy.exp(-time / 45e-9)))
    with pytest.raises(ModelError, match="transistor_b7.dat: the amplitude has not settled"):
        vcomodel.tank_figures(tmp_path / "transistor_b7.dat", "v(tp)", "v(tn)")


@pytest.mark.parametrize("step", [2e-3, -2e-3])
def test_tank_figures_refuse_a_frequency_that_steps_late(tmp_path, step):
    # the model's band 3 run stepped in frequency about 120 ns after its kick
    time = numpy.arange(0, 150e-9, 2e-12)
    phase = 2 * math.pi * 2.37e9 * (time + step * numpy.clip(time - 125e-9, 0, None))
    vdiff = 0.69 * numpy.sin(phase)
    lines = [" time v(tp) v(tn)"] + [f" {t:.6e} {0.55 + v / 2:.9e} {0.55 - v / 2:.9e}" for t, v in zip(time, vdiff)]
    (tmp_path / "model_b3.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(ModelError, match="model_b3.dat: the frequency has not settled"):
        vcomodel.tank_figures(tmp_path / "model_b3.dat", "v(tp)", "v(tn)")


def test_results_must_all_be_there_once():
    log = "result vcm_b0 0.57\nresult itail_b0 2.4e-3\n"
    assert vcomodel.read_results(log, ["vcm_b0", "itail_b0"])["itail_b0"] == pytest.approx(2.4e-3)
    with pytest.raises(ModelError):
        vcomodel.read_results(log, ["vcm_b0", "gcm_b0"])
    with pytest.raises(ModelError):
        vcomodel.read_results(log + "result vcm_b0 0.58\n", ["vcm_b0"])
    with pytest.raises(ModelError):
        vcomodel.read_results("result vcm_b0 nan\n", ["vcm_b0"])


def test_varactor_units_are_counted_and_must_match(tmp_path):
    netlist = tmp_path / "cells.spice"
    unit = "sg13_hv_svaricap w=3.74u l=0.8u Nx=10"
    netlist.write_text(".subckt core tp tn vtune vss\n"
                       + "".join(f"XV[{k}] tn vtune tp vss {unit}\n" for k in range(3))
                       + ".ends\n.subckt other a b\nXV9 a b a b sg13_hv_svaricap w=9u l=0.8u Nx=1\n.ends\n")
    count, settings = vcomodel.varactor_units(netlist)
    assert count == 3
    assert "nx=10" in settings.lower()
    netlist.write_text(".subckt core tp tn vtune vss\n"
                       f"XV0 tn vtune tp vss {unit}\nXV1 tn vtune tp vss sg13_hv_svaricap w=3.74u l=0.6u Nx=10\n.ends\n")
    with pytest.raises(ModelError):
        vcomodel.varactor_units(netlist)


@pytest.mark.parametrize("pin, tie", [("vss", "ground"), ("vtune", "well")])
def test_varactor_substrate_follows_the_core(tmp_path, pin, tie):
    netlist = tmp_path / "cells.spice"
    unit = "sg13_hv_svaricap w=3.74u l=0.8u Nx=10"
    netlist.write_text(".subckt core tp tn vtune vss\n"
                       + "".join(f"XV[{k}] tn vtune tp {pin} {unit}\n" for k in range(2)) + ".ends\n")
    assert vcomodel.varactor_substrate(netlist) == tie


def test_varactor_substrate_must_agree(tmp_path):
    netlist = tmp_path / "cells.spice"
    unit = "sg13_hv_svaricap w=3.74u l=0.8u Nx=10"
    netlist.write_text(".subckt core tp tn vtune vss\n"
                       f"XV0 tn vtune tp vss {unit}\nXV1 tn vtune tp vtune {unit}\n.ends\n")
    with pytest.raises(ModelError):
        vcomodel.varactor_substrate(netlist)


def test_stale_or_missing_model_fails(tmp_path, monkeypatch):
    source, osdi = tmp_path / "oravo_vco.va", tmp_path / "oravo_vco.osdi"
    source.write_text("// source\n")
    monkeypatch.setattr(vcomodel, "VA_SOURCE", source)
    monkeypatch.setattr(vcomodel, "OSDI", osdi)
    monkeypatch.setattr(vcomodel, "ROOT", tmp_path)
    with pytest.raises(ModelError):
        vcomodel.check_osdi(tmp_path)
    osdi.write_bytes(b"\0")
    os.utime(osdi, (1, 1))
    with pytest.raises(ModelError):
        vcomodel.check_osdi(tmp_path)


# Model cards and band pins

def known_parameters(bands):
    """A flat varactor of 0.5 pF a side, so the tank is linear apart from the pairs."""
    parameters = Parameters()
    pi = {"lcoil": 2e-9, "rcoil": 1e-3, "cfb": 20e-15, "c1": 70e-15, "c2": 90e-15}
    fixed = {"cvmin": 0.5e-12, "cvmax": 0.5e-12, "vvar0": 0.0, "vvarslope": 0.2, "vdd0": 1.2}
    for name, value in {**pi, **fixed}.items():
        parameters.set(name, value, "test")
    for band, cband in bands.items():
        for name, value in {"kcm": 0.1, "gm": 10e-3, "imax": 1e-3, "gloss": 2e-3, "vcm0": 0.55, "gcm": 30e-3,
                            "cband": cband}.items():
            parameters.set(f"{name}_b{band}", value, "test")
    return parameters


def lc_frequency(cband):
    total = cband + 0.5e-12 / 2 + 20e-15 + 70e-15 * 90e-15 / 160e-15
    return 1 / (2 * math.pi * math.sqrt(2e-9 * total))


def test_band_pins_follow_the_code():
    assert vcomodel.band_pins(0) == "0 0 0"
    assert vcomodel.band_pins(6) == "0 vdd vdd"
    assert vcomodel.band_pins(5, "h", "l") == "h l h"


def test_card_holds_the_given_bands_and_refuses_a_missing_one():
    parameters = known_parameters({2: 1.2e-12, 5: 1.5e-12})
    card = parameters.card("vco", [2, 5])
    assert card.startswith(".model vco oravo_vco\n")
    assert "cband_b2=1.2e-12" in card and "gm_b5=0.01" in card
    assert "_b3=" not in card
    with pytest.raises(ModelError, match="band 3"):
        parameters.card("vco", [2, 3])
    with pytest.raises(ModelError, match="band 2"):
        parameters.card("vco", [2], "ss_")


def compile_model(tmp_path):
    openvaf = tool("openvaf")
    osdi = tmp_path / "oravo_vco.osdi"
    subprocess.run([openvaf, "--target_cpu", "generic", "-o", str(osdi), str(vcomodel.VA_SOURCE)],
                   check=True, capture_output=True)
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")


def run_known(tmp_path, text):
    (tmp_path / "known.sp").write_text(text)
    subprocess.run([tool("ngspice"), "-b", "known.sp"], cwd=tmp_path, check=True, capture_output=True)
    return vcomodel.measure.read_wrdata(tmp_path / "known.dat")


# The compiled model as a known tank

def test_compiled_model_oscillates_at_the_lc_frequency(tmp_path):
    compile_model(tmp_path)
    parameters = known_parameters({2: 1.2e-12})
    data = run_known(tmp_path, f"""known tank
{parameters.card("vco_b2", [2])}
nvco tp tn vtune {vcomodel.band_pins(2)} vdd vco_b2
vsup vdd 0 1.3
vvt vtune 0 0.6
ikick 0 tp pwl(0 0 10p 0.5m 100p 0.5m 110p 0)
.control
set wr_singlescale
set wr_vecnames
tran 2p 120n 0 2p
wrdata known.dat v(tp) v(tn)
.endc
.end
""")
    figures = vcomodel.tank_figures(tmp_path / "known.dat", "v(tp)", "v(tn)")
    assert figures["f_ghz"] * 1e9 == pytest.approx(lc_frequency(1.2e-12), rel=5e-3)

    # common mode at vcm0 + kcm (vdd - vdd0)
    settled = data["time"] > 100e-9
    common = (data["v(tp)"][settled] + data["v(tn)"][settled]) / 2
    assert numpy.mean(common) == pytest.approx(0.56, abs=2e-3)

    # amplitude where the pairs' describing function meets the loss
    amplitude = numpy.linspace(0.1, 2.0, 2000)
    expected = amplitude[numpy.argmin(numpy.abs(vcomodel.tanh_conductance(10e-3, 1e-3, amplitude) - 2e-3))]
    assert figures["amp_vpk"] == pytest.approx(expected, rel=0.03)


def test_compiled_model_changes_band_with_its_pins(tmp_path):
    # band1 rises at 100 ns, taking the code from 5 to 7
    compile_model(tmp_path)
    parameters = known_parameters({5: 1.0e-12, 7: 1.6e-12})
    data = run_known(tmp_path, f"""known tank, band code from its pins
{parameters.card("vco", [5, 7])}
nvco tp tn vtune vdd b1 vdd vdd vco
vsup vdd 0 1.2
vb1 b1 0 pwl(0 0 100n 0 100.03n 1.2)
vvt vtune 0 0.6
ikick 0 tp pwl(0 0 10p 0.5m 100p 0.5m 110p 0)
.control
set wr_singlescale
set wr_vecnames
tran 2p 200n 0 2p
wrdata known.dat v(tp) v(tn)
.endc
.end
""")
    time, vdiff = data["time"], data["v(tp)"] - data["v(tn)"]
    before = time < 100e-9
    assert vcomodel.measure.mean_frequency(time[before], vdiff[before]) == pytest.approx(lc_frequency(1.0e-12), rel=5e-3)
    assert vcomodel.measure.mean_frequency(time, vdiff) == pytest.approx(lc_frequency(1.6e-12), rel=5e-3)
