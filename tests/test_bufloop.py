"""Tests of the buffer loop bench on loops with a known phase margin."""

import os
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "bufloop.py")
SOURCE_OHM = 200.0

# Two-pole loop with an ideal buffer, and a loop where the feedback resistor loads the output
UNILATERAL = dict(gm=10e-3, r1=1e3, c1=500e-15, rf=50e3, cg=10e-15, cc=40e-15, buffered=True)
BILATERAL = dict(gm=5e-3, r1=2e3, c1=50e-15, rf=20e3, cg=10e-15, cc=40e-15, buffered=False)


def loop_netlist(gm, r1, c1, rf, cg, cc, buffered, feedback=True, ends=True):
    lines = [
        ".subckt buffer in out en vdd vss",
        "vref ref vss 0.6",
        f"cc in g {cc}",
        f"cg g vss {cg}",
        f"gamp x1 ref g ref {gm}",
        f"r1 x1 ref {r1}",
        f"c1 x1 vss {c1}",
        "eout out vss x1 vss 1",
    ]
    if buffered:
        lines.append("ebuf xb vss x1 vss 1")
    if feedback:
        lines.append(f"rf {'xb' if buffered else 'x1'} g {rf}")
    else:
        lines.append(f"efb g vss {'xb' if buffered else 'x1'} vss 1")
    if ends:
        lines.append(".ends buffer")
    return "\n".join(lines) + "\n"


def expected_margin(gm, r1, c1, rf, cg, cc, buffered):
    freq = np.logspace(3, 11, 400001)
    s = 2j * np.pi * freq
    gate = 1 / (s * cg + 1 / (SOURCE_OHM + 1 / (s * cc)))
    output = 1 / (1 / r1 + s * c1 + (0 if buffered else 1 / (rf + gate)))
    gain = gm * output * gate / (rf + gate)
    magnitude = np.abs(gain)
    k = np.where((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0][0]
    return 180 + np.degrees(np.unwrap(np.angle(gain))[k])


def run_bench(tmp_path, netlist, header="* no models\n.temp 27\n", env_drop=()):
    (tmp_path / "cells.spice").write_text(netlist)
    (tmp_path / "header.spice").write_text(header)
    env = dict(os.environ)
    env.update(SIGNOFF_DIR=str(tmp_path / "run"),
               SIGNOFF_HEADER=str(tmp_path / "header.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "cells.spice"),
               SIGNOFF_VDD="1.2", SIGNOFF_CLOAD="2e-14")
    for name in env_drop:
        env.pop(name, None)
    return subprocess.run([sys.executable, SCRIPT], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=300)


def figure(output, name):
    match = re.search(rf"^{name} = (\S+)$", output, re.M)
    assert match, output
    return float(match.group(1))


@pytest.mark.parametrize("loop", [UNILATERAL, BILATERAL], ids=["unilateral", "bilateral"])
def test_known_loop(tmp_path, loop):
    result = run_bench(tmp_path, loop_netlist(**loop))
    assert result.returncode == 0, result.stderr
    margin = figure(result.stdout, "pm_deg")
    assert abs(margin - expected_margin(**loop)) < 1


def test_known_margins_differ():
    # the two cases must be far apart, so a swapped case cannot pass
    assert abs(expected_margin(**UNILATERAL) - expected_margin(**BILATERAL)) > 10
    assert 30 < expected_margin(**UNILATERAL) < 70


def test_missing_buffer(tmp_path):
    netlist = loop_netlist(**BILATERAL).replace("subckt buffer", "subckt other")
    result = run_bench(tmp_path, netlist)
    assert result.returncode != 0
    assert "pm_deg" not in result.stdout


def test_truncated_netlist(tmp_path):
    result = run_bench(tmp_path, loop_netlist(**BILATERAL, ends=False))
    assert result.returncode != 0
    assert "pm_deg" not in result.stdout


def test_garbled_netlist(tmp_path):
    result = run_bench(tmp_path, "\x00\x17 .subckt buffer in\n+ out\n.ends\n")
    assert result.returncode != 0


def test_missing_feedback_resistor(tmp_path):
    result = run_bench(tmp_path, loop_netlist(**BILATERAL, feedback=False))
    assert result.returncode != 0
    assert "feedback resistor" in result.stderr


def test_no_unity_crossing(tmp_path):
    weak = dict(BILATERAL, gm=1e-5)
    result = run_bench(tmp_path, loop_netlist(**weak))
    assert result.returncode != 0
    assert "never crosses unity" in result.stderr


def test_simulation_failure(tmp_path):
    result = run_bench(tmp_path, loop_netlist(**BILATERAL),
                       header=".include /nonexistent/nokit/models.lib\n")
    assert result.returncode != 0
    assert "pm_deg" not in result.stdout


def test_missing_environment(tmp_path):
    result = run_bench(tmp_path, loop_netlist(**BILATERAL), env_drop=("SIGNOFF_NETLIST",))
    assert result.returncode != 0
