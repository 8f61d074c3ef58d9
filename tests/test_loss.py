"""Tests of the tank-loss and tail-headroom measurements."""

import math
import os
import shutil
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import headroom  # noqa: E402
import loss  # noqa: E402
import measure  # noqa: E402
import pnoise  # noqa: E402
from pnoise import BenchError  # noqa: E402


# Grouping

@pytest.mark.parametrize("name, part", [
    ("XMN1", "nmos_pair"), ("XMP2", "pmos_devices"), ("XCC1", "coupling_caps"), ("XRG2", "gate_resistors"),
    ("XV[9]", "varactors"), ("XMS1[0]", "bank_switches"), ("XRB2[3]", "bank_feeds"), ("XCA0", "bank_caps"),
    ("XMD3P[1]", "bank_drivers"), ("XCT2", "fixed_caps"), ("Rstrap_tn_bank", "wiring_straps"),
    ("Rtap_tp_nmos", "wiring_taps"), ("Rfeed_tn", "wiring_feeds"), ("Rbank_a1_1", "wiring_bank"),
    ("Rpath_vss", "wiring_paths"), ("Cw12", None), ("lfrozen_xmn1", None), ("cfrozen_xmp2", None),
])
def test_core_parts(name, part):
    assert loss.core_part(name) == part


@pytest.mark.parametrize("name", ["XQ1", "Rloose", "Dclamp"])
def test_unknown_core_device_fails(name):
    with pytest.raises(BenchError):
        loss.core_part(name)


# Netlists

def test_sense_line_moves_every_terminal():
    sensors = []
    lines = loss.sense_line("XMS1[0] a1[0]_switch g1 b1[0]_switch vss sg13_lv_nmos w=60u l=0.13u ng=30 m=1",
                            "bank_switches", sensors)
    assert lines == [
        "XMS1[0] sense0 sense1 sense2 sense3 sg13_lv_nmos w=60u l=0.13u ng=30 m=1",
        "vsense0 a1[0]_switch sense0 0",
        "vsense1 g1 sense1 0",
        "vsense2 b1[0]_switch sense2 0",
        "vsense3 vss sense3 0",
    ]
    lines = loss.sense_line("Rpath_vss vss vss_sources 0.190558", "wiring_paths", sensors)
    assert lines == ["Rpath_vss sense4 sense5 0.190558", "vsense4 vss sense4 0", "vsense5 vss_sources sense5 0"]
    assert sensors == [("bank_switches", "xms1[0]")] * 4 + [("wiring_paths", "rpath_vss")] * 2


CORE = """* test core
.subckt core tp tn vtune ptail vss
XMN1 tp tn vss vss sg13_lv_nmos w=80u l=0.13u ng=40 m=1
XMP1 tp gp1 ptail ptail
+ sg13_lv_pmos w=80u l=0.13u ng=40 m=1
XCC1 tn gp1 cap_cmim w=21u l=21u m=1
XRG1 gp1 vbp vss rppd w=0.5u l=20u m=1 b=0
XV[0] tn vtune tp vss sg13_hv_svaricap w=3.74u l=0.8u Nx=10
XCT1 tp tn cap_cmim w=13u l=13u m=1
XCA0 tp a0 cap_cmim w=14u l=14u m=1
XMS0 a0 g0 b0 vss sg13_lv_nmos w=60u l=0.13u ng=30 m=1
Rstrap_tp_pmos tp tp_strap_pmos 0.00362527
Cw0 a0 b0 1e-15
.ends core
.subckt buffer in out en vdd vss
XR1 out in vss rhigh w=0.5e-6 l=20e-6 m=1 b=0
.ends buffer
"""


def test_sensed_core_wraps_the_core_alone():
    sensors = []
    lines = loss.sensed_core(CORE, sensors).splitlines()
    assert "XMP1 sense4 sense5 sense6 sense7 sg13_lv_pmos w=80u l=0.13u ng=40 m=1" in lines
    assert "vsense5 gp1 sense5 0" in lines
    assert "Cw0 a0 b0 1e-15" in lines
    assert "XR1 out in vss rhigh w=0.5e-6 l=20e-6 m=1 b=0" in lines
    parts = [part for part, _ in sensors]
    assert parts.count("varactors") == 4 and parts.count("wiring_straps") == 2
    assert len(sensors) == 4 + 4 + 2 + 3 + 4 + 2 + 2 + 4 + 2


def test_sensed_core_needs_the_extracted_wiring():
    with pytest.raises(BenchError, match="wiring"):
        loss.sensed_core(CORE.replace("Rstrap_tp_pmos tp tp_strap_pmos 0.00362527\n", ""), [])


def test_sensed_core_refuses_a_sense_net():
    with pytest.raises(BenchError):
        loss.sensed_core(CORE.replace("gp1", "sense3"), [])


def test_sensed_top_wraps_coil_straps_buffers_and_bias():
    top, core = pnoise.top_level(7, 1.2, 0.6, 100e-6, 20e-15)
    sensors = []
    lines = loss.sensed_top(top, sensors).splitlines()
    assert core == "xcore"
    assert any(line.startswith("xcoil sense") and line.endswith(" coil") for line in lines)
    assert sorted({part for part, _ in sensors}) == ["bias", "buffers", "coil_pi", "straps_outside"]
    assert any(line.startswith("xcore tp tn") for line in lines)
    with pytest.raises(BenchError):
        loss.sensed_top("\n".join(line for line in top.splitlines() if not line.startswith("xbufn")), [])


# Power

def print_text(values):
    return "\n".join(f"{name} = {value.real:.10e},{value.imag:.10e}" for name, value in values.items()) + "\n"


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_parallel_resistors_split_in_both_orders(order):
    # 1 kohm and 3 kohm across the port: 750 ohm, 1 A splits 0.75 and 0.25
    resistance = {"a": 1e3, "b": 3e3}
    sensors = [(name, name) for name in order for _ in range(2)]
    values = {"frequency": 2.4e9 + 0j, "tp": 375 + 0j, "tn": -375 + 0j}
    for index, name in enumerate(name for name in order for _ in range(2)):
        current = 750 / resistance[name]
        end = index % 2
        values[f"xcore.sense{index}"] = complex(375 if end == 0 else -375)
        values[f"v.xcore.vsense{index}#branch"] = complex(current if end == 0 else -current)
    parts, total, freq = loss.part_conductances(loss.parse_print(print_text(values)), sensors)
    assert parts["a"] == pytest.approx(1e-3, rel=1e-9)
    assert parts["b"] == pytest.approx(1 / 3e3, rel=1e-9)
    assert total == pytest.approx(1 / 750, rel=1e-9)
    assert freq == 2.4e9


def test_missing_sensor_fails():
    values = {"frequency": 2.4e9 + 0j, "tp": 1 + 0j, "tn": -1 + 0j, "sense0": 1 + 0j}
    with pytest.raises(BenchError, match="lacks"):
        loss.part_conductances(values, [("coil_pi", "xcoil")])


@pytest.mark.parametrize("text", [
    "tp = 1.0,0.0\ntn garbled\n",
    "tp = 1.0,abc\n",
    "tp = nan,0.0\n",
    "tp = 1.0,0.0,2.0\n",
])
def test_garbled_print_fails(text):
    with pytest.raises(BenchError):
        loss.parse_print(text)


def full_parts(value=1e-4):
    return {part: value for part in loss.ELEMENT_OF}


def test_table_sums_parts_and_keeps_the_rest():
    parts = full_parts()
    parts["coil_pi"] = 4e-3
    result = loss.table(parts, 6e-3)
    assert result["coil"] == pytest.approx(4.1e-3)
    assert result["bank"] == pytest.approx(4e-4)
    assert result["listed"] == pytest.approx(4e-3 + 1e-4 * (len(loss.ELEMENT_OF) - 1))
    assert result["rest"] == pytest.approx(6e-3 - result["listed"])


def test_table_needs_every_part_and_a_positive_total():
    parts = full_parts()
    del parts["varactors"]
    with pytest.raises(BenchError):
        loss.table(parts, 5e-3)
    with pytest.raises(BenchError):
        loss.table(full_parts(), -1e-3)


# The sensed deck on a network of known loss, in ngspice

STUBS = """.subckt stub a b r=1k
r1 a b {r}
.ends stub
.subckt coilstub p n gnd
lser p mid 2n
rser mid n 3
c1 p gnd 70f
.ends coilstub
"""

# (instance line, part, resistance across its first two ports)
NETWORK = (
    ("XMN1 tp tn stub r=2k", "nmos_pair", 2e3),
    ("XMP1 tp tn stub r=4k", "pmos_devices", 4e3),
    ("XCC1 tp tn stub r=8k", "coupling_caps", 8e3),
    ("XRG1 tp tn stub r=16k", "gate_resistors", 16e3),
    ("XV[0] tp tn stub r=5k", "varactors", 5e3),
    ("XMS0 tp tn stub r=10k", "bank_switches", 10e3),
    ("XCT1 tp tn stub r=20k", "fixed_caps", 20e3),
    ("Rstrap_tp_bank tp tn 1k", "wiring_straps", 1e3),
)


def test_sensed_deck_on_a_known_network(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    body = "\n".join(line for line, _, _ in NETWORK)
    cells = f"{STUBS}.subckt core tp tn\n{body}\nCw0 tp tn 1p\n.ends core\n"
    top = ("xcore tp tn core\nxcoil tp tn 0 coilstub\nxwires tp tn stub r=30k\n"
           "xbufp tp 0 stub r=50k\nxbufn tn 0 stub r=70k\nxbias tp tn stub r=1meg\n"
           "vsup vdd 0 1\nrsup vdd 0 1k\n")
    sensors = []
    (tmp_path / "header.spice").write_text(".temp 27\n")
    (tmp_path / "cells.spice").write_text(loss.sensed_core(cells, sensors))
    freq = 2.4e9
    deck = loss.sensed_deck(str(tmp_path / "header.spice"), str(tmp_path / "cells.spice"),
                            loss.sensed_top(top, sensors), freq, sensors, "xcore")
    pnoise.run_deck(str(tmp_path), "sensed", deck, ["sensed.txt", "sensed_op.txt"])
    parts, total, f_sensed = loss.part_conductances(
        loss.parse_print((tmp_path / "sensed.txt").read_text()), sensors)

    # nodal solution of the same network, 1 A into tp and out of tn
    omega = 2 * math.pi * freq
    across = sum(1 / r for _, _, r in NETWORK) + 1 / 30e3 + 1 / 1e6 + 1j * omega * 1e-12
    coil = 1 / (3 + 1j * omega * 2e-9)
    matrix = np.array([[across + coil + 1 / 50e3 + 1j * omega * 70e-15, -across - coil],
                       [-across - coil, across + coil + 1 / 70e3]])
    vtp, vtn = np.linalg.solve(matrix, np.array([1, -1]))
    vdiff = vtp - vtn
    scale = abs(vdiff) ** 2

    assert f_sensed == pytest.approx(freq, rel=1e-9)
    assert total == pytest.approx((1 / vdiff).real, rel=1e-6)
    for _, part, resistance in NETWORK:
        assert parts[part] == pytest.approx(1 / resistance, rel=1e-6)
    assert parts["coil_pi"] == pytest.approx(3 * abs(vdiff * coil) ** 2 / scale, rel=1e-6)
    assert parts["straps_outside"] == pytest.approx(1 / 30e3, rel=1e-6)
    assert parts["buffers"] == pytest.approx((abs(vtp) ** 2 / 50e3 + abs(vtn) ** 2 / 70e3) / scale, rel=1e-6)
    assert sum(parts.values()) == pytest.approx(total, rel=1e-6)


# Headroom

VDD = 1.14
STEP = 2e-12


def headroom_wave(band=7, end=60e-9, freq=2.4e9, amplitude=0.7, enable=10e-9, dip_at=None, bit_level=VDD):
    """A settled tank from enable with a stack of known pieces, the tail least at each tank peak."""
    time = np.arange(0, end, STEP)
    phase = 2 * math.pi * freq * np.clip(time - enable, 0, None)
    on = time > enable
    vdiff = np.where(on, amplitude * np.sin(phase), 0) + 1e-6
    cm = 0.55 + 0.01 * np.cos(2 * phase)
    tail = 0.2 - 0.03 * np.where(on, np.sin(phase) ** 2, 0)
    if dip_at is not None:
        tail = tail - 0.1 * np.exp(-((time - dip_at) / 20e-12) ** 2)
    tdrain = VDD - tail
    ptail = tdrain - 0.05
    sources = ptail - 0.0005
    columns = {
        "time": time,
        "v(xdut.tp)": cm + vdiff / 2,
        "v(xdut.tn)": cm - vdiff / 2,
        "v(vdd)": VDD + 0 * time,
        "v(xdut.xbias.tdrain)": tdrain,
        "v(xdut.ptail)": ptail,
        "v(xdut.xcore.ptail_sources)": sources,
        "v(xdut.xcore.vss_sources)": 0.0004 + 0 * time,
    }
    for bit in range(3):
        columns[f"v(bit{bit})"] = bit_level * ((band >> bit) & 1) + 0 * time
    return columns


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def figures(text):
    result = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        result[name] = float(value)
    return result


def test_pieces_of_a_known_stack(tmp_path, capsys):
    write(tmp_path / "h.dat", headroom_wave())
    headroom.run_band(tmp_path / "h.dat", 7, 10e-9, VDD)
    result = figures(capsys.readouterr().out)
    assert result["band7_f_ghz"] == pytest.approx(2.4, rel=1e-4)
    assert result["band7_least_tail_mv"] == pytest.approx(170, abs=0.05)
    assert result["band7_least_enable_mv"] == pytest.approx(50, abs=1e-3)
    assert result["band7_least_rpath_ptail_mv"] == pytest.approx(0.5, abs=1e-3)
    assert result["band7_least_rpath_vss_mv"] == pytest.approx(0.4, abs=1e-3)
    # tail least at a peak, where the common mode is 0.55 - 0.01
    assert result["band7_least_nmos_mv"] == pytest.approx(540 - 0.4, abs=0.1)
    assert result["band7_least_pmos_mv"] == pytest.approx(1140 - 170 - 50 - 0.5 - 540, abs=0.1)
    assert abs(result["band7_least_vdiff_v"]) == pytest.approx(0.7, abs=1e-3)
    assert result["band7_least_sum_error_mv"] == pytest.approx(0, abs=1e-6)
    # 0.35 V either side of the common mode at the peak
    assert result["band7_least_pmos_high_side_mv"] == pytest.approx(1140 - 170 - 50 - 0.5 - 540 - 350, abs=0.2)
    assert result["band7_least_nmos_low_side_mv"] == pytest.approx(540 - 350 - 0.4, abs=0.2)
    # sin^2 and cos(2 phase) average out over whole cycles
    assert result["band7_mean_tail_mv"] == pytest.approx(185, abs=0.05)
    assert result["band7_mean_nmos_mv"] == pytest.approx(550 - 0.4, abs=0.05)
    assert result["band7_mean_sum_error_mv"] == pytest.approx(0, abs=1e-6)


def test_least_instant_ignores_the_start_up():
    time = np.arange(0, 10e-9, 1e-12)
    tail = 0.2 + 0 * time
    tail[1000] = 0.05
    tail[7000] = 0.15
    assert headroom.least_instant(time, tail, 2e-9) == 7000
    assert headroom.least_instant(time, tail, 0.5e-9) == 1000
    with pytest.raises(measure.MeasureError):
        headroom.least_instant(time, tail, 20e-9)


def test_a_late_dip_is_found(tmp_path, capsys):
    write(tmp_path / "h.dat", headroom_wave(dip_at=45.3e-9))
    headroom.run_band(tmp_path / "h.dat", 7, 10e-9, VDD)
    result = figures(capsys.readouterr().out)
    for instant in ("least", "final"):
        assert result[f"band7_{instant}_time_ns"] == pytest.approx(45.3, abs=0.01)
        assert result[f"band7_{instant}_tail_mv"] < 110


def test_an_early_dip_is_least_but_not_final(tmp_path, capsys):
    # the last 40 cycles start at 60 ns - 40 / 2.4 GHz = 43.3 ns
    write(tmp_path / "h.dat", headroom_wave(dip_at=30.2e-9))
    headroom.run_band(tmp_path / "h.dat", 7, 10e-9, VDD)
    result = figures(capsys.readouterr().out)
    assert result["band7_least_time_ns"] == pytest.approx(30.2, abs=0.01)
    assert result["band7_least_tail_mv"] < 110
    assert result["band7_final_time_ns"] > 43.3
    assert result["band7_final_tail_mv"] == pytest.approx(170, abs=0.05)
    assert abs(result["band7_final_vdiff_v"]) == pytest.approx(0.7, abs=1e-3)


def test_cycle_means_of_an_offset_sine():
    time = np.arange(0, 20e-9, 1e-12)
    vdiff = np.sin(2 * math.pi * 1e9 * time)
    means, count = headroom.cycle_means(time, vdiff, {"wave": 0.3 + 0.1 * vdiff}, 2.5e-9)
    assert means["wave"] == pytest.approx(0.3, abs=1e-5)
    assert count == 16


@pytest.mark.parametrize("drawn, read", [(7, 0), (0, 7), (5, 7)])
def test_wrong_band_fails(tmp_path, drawn, read):
    write(tmp_path / "h.dat", headroom_wave(band=drawn))
    with pytest.raises(measure.MeasureError, match="band"):
        headroom.run_band(tmp_path / "h.dat", read, 10e-9, VDD)


def test_bit_between_levels_fails(tmp_path):
    columns = headroom_wave()
    columns["v(bit1)"] = 0.6 + 0 * columns["time"]
    write(tmp_path / "h.dat", columns)
    with pytest.raises(measure.MeasureError, match="bit1"):
        headroom.run_band(tmp_path / "h.dat", 7, 10e-9, VDD)


def test_missing_column_or_file_fails(tmp_path, capsys):
    columns = headroom_wave()
    del columns["v(xdut.xcore.vss_sources)"]
    write(tmp_path / "h.dat", columns)
    with pytest.raises(measure.MeasureError, match="vss_sources"):
        headroom.run_band(tmp_path / "h.dat", 7, 10e-9, VDD)
    assert headroom.main(["--folder", str(tmp_path / "absent"), "--vdd", "1.14"]) == 1
    assert "no such file" in capsys.readouterr().err


def test_supply_off_its_setting_shows_in_the_sum(tmp_path, capsys):
    write(tmp_path / "h.dat", headroom_wave(bit_level=1.2))
    headroom.run_band(tmp_path / "h.dat", 7, 10e-9, 1.2)
    result = figures(capsys.readouterr().out)
    assert result["band7_least_sum_error_mv"] == pytest.approx(-60, abs=1e-6)
