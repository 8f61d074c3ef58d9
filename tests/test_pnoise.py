"""Tests of the phase-noise estimate's measurement code."""

import math
import os
import shutil
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import pnoise  # noqa: E402
from pnoise import BenchError  # noqa: E402

BOLTZMANN = 1.380649e-23


# Leeson

def test_leeson_hand_computed():
    # 2 F k T / Psig = 2 * 3 * 1.380649e-23 * 300 / 1.5e-3 = 1.6567788e-17
    # (f0 / (2 QL df))^2 + 1 = (2.4e9 / 1.4e7)^2 + 1 = 29388.755
    # 10 log10(1.6567788e-17 * 29388.755) = -123.1256
    value = pnoise.leeson_dbc(2.4e9, 7, 3, 1.5e-3, 300, 1e6)
    assert value == pytest.approx(-123.1256, abs=0.01)


def test_leeson_catches_factor_of_two():
    nominal = pnoise.leeson_dbc(2.4e9, 7, 3, 1.5e-3, 300, 1e6)
    assert pnoise.leeson_dbc(2.4e9, 14, 3, 1.5e-3, 300, 1e6) == pytest.approx(nominal - 6.02, abs=0.01)
    assert pnoise.leeson_dbc(2.4e9, 7, 3, 3e-3, 300, 1e6) == pytest.approx(nominal - 3.01, abs=0.01)


def test_leeson_far_from_carrier_is_the_floor():
    # 2 * 1 * 1.380649e-23 * 300 / 1e-3 = 8.283894e-18, -170.817 dB
    assert pnoise.leeson_dbc(2.4e9, 7, 1, 1e-3, 300, 1e12) == pytest.approx(-170.817, abs=0.01)


def test_leeson_rejects_non_physical_inputs():
    with pytest.raises(BenchError):
        pnoise.leeson_dbc(2.4e9, 0, 3, 1.5e-3, 300)
    with pytest.raises(BenchError):
        pnoise.leeson_dbc(2.4e9, 7, 3, -1e-3, 300)


def test_signal_power_from_differential_peak():
    # 0.75^2 / (2 * 190) = 1.4802632e-3 W
    assert pnoise.signal_power(0.75, 1 / 190) == pytest.approx(1.4802632e-3, rel=1e-6)


def test_noise_factor_of_the_loss_alone_is_one():
    conductance = 5e-3
    density = 4 * BOLTZMANN * 300 * conductance
    assert pnoise.noise_factor(density, conductance, 300) == pytest.approx(1, rel=1e-9)
    assert pnoise.noise_factor(3 * density, conductance, 300) == pytest.approx(3, rel=1e-9)


@pytest.mark.parametrize("order", [(0, 3, 7), (7, 3, 0)])
def test_worst_band_in_both_orders(order):
    figures = {0: -121.5, 3: -118.25, 7: -124.0}
    assert pnoise.worst_band({band: figures[band] for band in order}) == (3, -118.25)


@pytest.mark.parametrize("order", [(0, 7), (7, 0)])
def test_worst_band_of_two(order):
    figures = {0: -110.0, 7: -112.0}
    assert pnoise.worst_band({band: figures[band] for band in order}) == (0, -110.0)


def test_worst_band_needs_a_band():
    with pytest.raises(BenchError):
        pnoise.worst_band({})


# Tank

def rlc_table(path, resistance, inductance, capacitance, start=1.6e9, stop=3.4e9, points=901):
    freq = np.linspace(start, stop, points)
    omega = 2 * np.pi * freq
    admittance = 1 / resistance + 1j * (omega * capacitance - 1 / (omega * inductance))
    with open(path, "w") as handle:
        handle.write(" frequency real(y) imag(y)\n")
        for f, y in zip(freq, admittance):
            handle.write(f" {f:.10e} {y.real:.10e} {y.imag:.10e}\n")


@pytest.mark.parametrize("resistance", [150.0, 300.0])
def test_loaded_q_of_parallel_rlc(tmp_path, resistance):
    inductance, capacitance = 2e-9, 2.2e-12
    path = tmp_path / "tank.txt"
    rlc_table(path, resistance, inductance, capacitance)

    freq, admittance = pnoise.read_admittance(str(path))
    f0, slope = pnoise.resonance(freq, admittance.imag)
    conductance = float(np.interp(f0, freq, admittance.real))
    q_loaded = pnoise.loaded_q(f0, slope, conductance)

    assert f0 == pytest.approx(1 / (2 * np.pi * math.sqrt(inductance * capacitance)), rel=1e-5)
    assert slope == pytest.approx(2 * capacitance, rel=1e-4)
    assert q_loaded == pytest.approx(resistance * math.sqrt(capacitance / inductance), rel=1e-3)


def test_resonance_needs_one_rising_zero():
    freq = np.linspace(1e9, 2e9, 50)
    with pytest.raises(BenchError):
        pnoise.resonance(freq, np.full(50, -1e-3))
    with pytest.raises(BenchError):
        pnoise.resonance(freq, np.sin(np.linspace(0, 6 * np.pi, 50)))
    with pytest.raises(BenchError):
        pnoise.resonance(freq, np.linspace(1e-3, -1e-3, 50))


def test_resonance_rejects_nan():
    freq = np.linspace(1e9, 2e9, 50)
    susceptance = np.linspace(-1e-3, 1e-3, 50)
    susceptance[10] = np.nan
    with pytest.raises(BenchError):
        pnoise.resonance(freq, susceptance)


def test_loaded_q_needs_positive_loss():
    with pytest.raises(BenchError):
        pnoise.loaded_q(2.4e9, 4e-12, -5e-3)


def test_admittance_table_missing_or_garbled(tmp_path):
    with pytest.raises(BenchError):
        pnoise.read_admittance(str(tmp_path / "absent.txt"))

    path = tmp_path / "tank.txt"
    rlc_table(path, 200.0, 2e-9, 2.2e-12)
    lines = path.read_text().splitlines()

    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(lines[:40] + [" 2.0e+09 nan 1e-3"] + lines[41:]) + "\n")
    with pytest.raises(BenchError):
        pnoise.read_admittance(str(garbled))

    torn = tmp_path / "torn.txt"
    torn.write_text("\n".join(lines[:40] + [" 2.0e+09 1e-3"]) + "\n")
    with pytest.raises(BenchError):
        pnoise.read_admittance(str(torn))

    words = tmp_path / "words.txt"
    words.write_text("\n".join(lines[:40] + [" 2.0e+09 x1e-3 2e-3"] + lines[41:]) + "\n")
    with pytest.raises(BenchError):
        pnoise.read_admittance(str(words))


# Noise

COIL = 7.4e-12
GATE = 7.1e-13
FEED = 3.4e-14
PAIR = 8.5e-12


def noise_lines(coil=COIL, gate=GATE, feed=FEED, pair=PAIR, total=None, freq=2.4e9):
    if total is None:
        total = math.sqrt(coil ** 2 + gate ** 2 + feed ** 2 + pair ** 2)
    return [
        f"frequency = {freq:.10e}",
        f"inoise_spectrum = {total * 1e10:.10e}",
        f"onoise_n.xcore.xmn1.nsg13_lv_nmos = {pair:.10e}",
        f"onoise_n.xcore.xmn1.nsg13_lv_nmos_flicker = 0.0000000000e+00",
        f"onoise_n.xcore.xmn1.nsg13_lv_nmos_flicker = {pair / 100:.10e}",
        f"onoise_n.xcore.xmn1.nsg13_lv_nmos_idid = {pair * 0.9:.10e}",
        f"onoise_n.xcore.xra0.nr1 = {feed:.10e}",
        f"onoise_n.xcore.xra0.nr1_body thermal noise = {feed * 0.99:.10e}",
        f"onoise_n.xcore.xrg1.nr1 = {gate:.10e}",
        f"onoise_n.xcore.xrg1.nr1_body thermal noise = {gate * 0.99:.10e}",
        f"onoise_n.xcore.xrg1.nr1_end 1 resistance thermal noise = {gate * 0.08:.10e}",
        f"onoise_r.xcoil.rser = {coil:.10e}",
        f"onoise_r.xcoil.rser_thermal = {coil:.10e}",
        f"onoise_spectrum = {total:.10e}",
    ]


def test_noise_totals_and_share():
    totals, density = pnoise.parse_noise("\n".join(noise_lines()) + "\n", 2.4e9)
    assert set(totals) == {"n.xcore.xmn1.nsg13_lv_nmos", "n.xcore.xra0.nr1",
                           "n.xcore.xrg1.nr1", "r.xcoil.rser"}
    assert density == pytest.approx(COIL ** 2 + GATE ** 2 + FEED ** 2 + PAIR ** 2, rel=1e-9)
    share = pnoise.resistor_share(totals, density, "xcore", ["xrg1", "xra0"])
    assert share == pytest.approx((GATE ** 2 + FEED ** 2) / density, rel=1e-9)


def test_noise_truncated():
    with pytest.raises(BenchError):
        pnoise.parse_noise("\n".join(noise_lines()[:9]) + "\n", 2.4e9)
    with pytest.raises(BenchError):
        pnoise.parse_noise("\n".join(noise_lines()[:-1]) + "\n", 2.4e9)
    with pytest.raises(BenchError):
        pnoise.parse_noise("", 2.4e9)


def test_noise_garbled():
    lines = noise_lines()
    with pytest.raises(BenchError):
        pnoise.parse_noise("\n".join(lines[:6] + ["onoise_n.xcore.xra0.nr1 = 3.4e-1x4"] + lines[7:]), 2.4e9)
    with pytest.raises(BenchError):
        pnoise.parse_noise("\n".join(lines[:6] + ["onoise_n.xcore.xra0.nr1 3.4e-14"] + lines[7:]), 2.4e9)


def test_noise_device_dropped_from_the_middle():
    lines = noise_lines()
    with pytest.raises(BenchError):
        pnoise.parse_noise("\n".join(lines[:11] + lines[13:]), 2.4e9)


def test_noise_negative_or_nan():
    lines = noise_lines()
    with pytest.raises(BenchError):
        pnoise.parse_noise("\n".join(lines[:5] + ["onoise_n.xcore.xmn1.nsg13_lv_nmos_idid = -nan"] + lines[6:]), 2.4e9)
    with pytest.raises(BenchError):
        pnoise.parse_noise("\n".join(lines[:7] + ["onoise_n.xcore.xra0.nr1_body thermal noise = -1e-15"] + lines[8:]), 2.4e9)


def test_noise_at_another_frequency():
    with pytest.raises(BenchError):
        pnoise.parse_noise("\n".join(noise_lines(freq=2.5e9)), 2.4e9)


def test_noise_missing_file(tmp_path):
    with pytest.raises(BenchError):
        pnoise.read_noise(str(tmp_path / "noise.txt"), 2.4e9)


def test_silent_resistors_raise():
    totals, density = pnoise.parse_noise("\n".join(noise_lines(gate=0.0, feed=0.0)), 2.4e9)
    with pytest.raises(BenchError):
        pnoise.resistor_share(totals, density, "xcore", ["xrg1", "xra0"])


def test_one_silent_resistor_raises():
    totals, density = pnoise.parse_noise("\n".join(noise_lines(feed=0.0)), 2.4e9)
    with pytest.raises(BenchError):
        pnoise.resistor_share(totals, density, "xcore", ["xrg1", "xra0"])


def test_unlisted_resistor_raises():
    totals, density = pnoise.parse_noise("\n".join(noise_lines()), 2.4e9)
    with pytest.raises(BenchError):
        pnoise.resistor_share(totals, density, "xcore", ["xrg1", "xra0", "xrb0"])
    with pytest.raises(BenchError):
        pnoise.resistor_share(totals, density, "xcore", [])


# Netlists

CORE = """* core
.subckt core tp tn vtune band0 band1 band2 ptail vbp vdd vss
XMN1 tp tn vss vss sg13_lv_nmos w=80u l=0.13u ng=40 m=1
XMN2 tn tp vss vss sg13_lv_nmos w=80u l=0.13u ng=40 m=1
XMP1 tp gp1 ptail ptail sg13_lv_pmos w=80u l=0.13u ng=40 m=1
XMP2 tn gp2 ptail ptail
+ sg13_lv_pmos w=80u l=0.13u ng=40 m=1
XRG1 gp1 vbp vss rppd w=0.5u l=20u m=1 b=0
XRG2 gp2 vbp vss rppd w=0.5u l=20u m=1 b=0
XRA0 a0 nb0 vss rppd w=0.5u l=30u m=1 b=0
XCC1 tn gp1 cap_cmim w=21u l=21u m=1
.ends
.subckt buffer in out en vdd vss
XM1 out in vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XR1 out in vss rhigh w=0.5e-6 l=20e-6 m=1 b=0
.ends buffer
"""


def test_tank_resistors():
    assert pnoise.tank_resistors(CORE) == ["xrg1", "xrg2", "xra0"]


def test_frozen_core_moves_each_pair_gate():
    frozen = pnoise.frozen_core(CORE).splitlines()
    assert "XMN1 tp frozen_xmn1 vss vss sg13_lv_nmos w=80u l=0.13u ng=40 m=1" in frozen
    assert "lfrozen_xmn1 frozen_xmn1 tn 1" in frozen
    assert "cfrozen_xmn1 frozen_xmn1 vss 1u" in frozen
    assert "XMP2 tn frozen_xmp2 ptail ptail sg13_lv_pmos w=80u l=0.13u ng=40 m=1" in frozen
    assert "lfrozen_xmp2 frozen_xmp2 gp2 1" in frozen
    assert "XM1 out in vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1" in frozen
    assert "XCC1 tn gp1 cap_cmim w=21u l=21u m=1" in frozen


def test_frozen_core_needs_every_pair_device():
    with pytest.raises(BenchError):
        pnoise.frozen_core(CORE.replace("XMP2", "XMP9"))


def test_top_level_is_flat():
    top, core = pnoise.top_level(5, 1.2, 0.6, 100e-6, 20e-15)
    lines = top.splitlines()
    assert core == "xcore"
    assert any(line.startswith("xcore tp tn vtune band0 band1 band2") for line in lines)
    assert ".include " + os.path.join(ROOT, "spice", "coil.spice") in lines
    assert "vb0 bit0 0 1.2" in lines and "vb1 bit1 0 0.0" in lines and "vb2 bit2 0 1.2" in lines
    assert not any(line.lower().startswith((".subckt", ".ends")) for line in lines)


# Bias point

def op_table(path, tp, tn, supply):
    path.write_text(" scale v(tp) v(tn) i(vsup)\n"
                    f" 0.57 {tp:.10e} {tn:.10e} {supply:.10e}\n")


def test_bias_point_reads_by_name(tmp_path):
    op_table(tmp_path / "op.txt", 0.58, 0.58, -3.1e-3)
    assert pnoise.bias_point(str(tmp_path / "op.txt")) == pytest.approx((0.58, 3.1e-3))


def test_bias_point_latched_or_off(tmp_path):
    op_table(tmp_path / "latched.txt", 0.05, 0.81, -3.1e-3)
    with pytest.raises(BenchError):
        pnoise.bias_point(str(tmp_path / "latched.txt"))
    op_table(tmp_path / "off.txt", 0.1, 0.1, -2e-6)
    with pytest.raises(BenchError):
        pnoise.bias_point(str(tmp_path / "off.txt"))


def test_bias_point_missing_or_torn(tmp_path):
    with pytest.raises(BenchError):
        pnoise.bias_point(str(tmp_path / "absent.txt"))
    (tmp_path / "torn.txt").write_text(" scale v(tp) v(tn) i(vsup)\n 0.57 0.58\n")
    with pytest.raises(BenchError):
        pnoise.bias_point(str(tmp_path / "torn.txt"))


# The deck's noise measurement on a resistor of known noise, in ngspice

def test_noise_deck_reads_a_known_resistor(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    (tmp_path / "header.spice").write_text(".temp 27\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    top = "rtank tp tn 1k\nrcm tn 0 1meg\nvsup vdd 0 1\nrsup vdd 0 1k\n"
    f0 = 2.4e9
    deck = pnoise.noise_deck(str(tmp_path / "header.spice"), str(tmp_path / "cells.spice"), top, f0)
    pnoise.run_deck(str(tmp_path), "noise", deck, ["noise.txt", "noise_op.txt"])

    _, supply = pnoise.bias_point(str(tmp_path / "noise_op.txt"))
    totals, density = pnoise.read_noise(str(tmp_path / "noise.txt"), f0)
    assert supply == pytest.approx(1e-3, rel=1e-6)
    assert density == pytest.approx(4 * BOLTZMANN * 300.15 / 1e3, rel=1e-3)
    assert totals["rtank"] ** 2 == pytest.approx(density, rel=1e-3)
