"""Tests of the logic bench's reading of the testbench output."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402
from logic import BenchError  # noqa: E402

KNOWN = (ROOT / "tests" / "cases" / "logic_known.txt").read_text()


def test_known_answer():
    figures, cases, mismatches = logic.parse(KNOWN)
    assert figures == {"reset_unknown": 0, "logic_failures": 2, "search_cycles_max": 100,
                       "four_count_cycles": 55, "case_failures": 1}
    assert cases["auto_falls"] == "fail"
    assert sum(verdict == "pass" for verdict in cases.values()) == 3
    assert len(mismatches) == 2


@pytest.mark.parametrize("name", logic.FIGURES)
def test_missing_figure(name):
    text = "\n".join(line for line in KNOWN.splitlines() if not line.startswith(f"{name} ="))
    with pytest.raises(BenchError, match="figures missing"):
        logic.parse(text)


def test_missing_case():
    text = KNOWN.replace("case en_falls pass\n", "")
    with pytest.raises(BenchError, match="cases missing"):
        logic.parse(text)


@pytest.mark.parametrize("line", [
    "logic_failures = x",
    "search_cycles_max = 4 4",
    "search_cycles_max: 55",
    "case ref_absent maybe",
    "mismatch tt phase 0 skew 50 target 192 expected {2/0} got",
    "VCD info: dumpfile logic.vcd opened for output.",
])
def test_garbled_line(line):
    with pytest.raises(BenchError, match="cannot read"):
        logic.parse(KNOWN + line + "\n")


def test_repeated_figure():
    with pytest.raises(BenchError, match="twice"):
        logic.parse(KNOWN + "reset_unknown = 0\n")


def test_totals_must_match_lines():
    with pytest.raises(BenchError, match="mismatch lines"):
        logic.parse(KNOWN.replace("logic_failures = 2", "logic_failures = 0"))
    with pytest.raises(BenchError, match="cases failed"):
        logic.parse(KNOWN.replace("case_failures = 1", "case_failures = 0"))


def test_missing_vvp_fails(tmp_path):
    env = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py")],
                            env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "vvp not found" in result.stderr
    assert " = " not in result.stdout


def test_missing_or_stale_image_fails(tmp_path):
    source = tmp_path / "search.sv"
    source.write_text("module search; endmodule\n")
    image = tmp_path / "search.vvp"
    with pytest.raises(BenchError, match="missing: run make logic"):
        logic.built_image(str(image), [str(source)], "logic")
    image.write_text("image\n")
    os.utime(source, (image.stat().st_mtime + 10,) * 2)
    with pytest.raises(BenchError, match="older than"):
        logic.built_image(str(image), [str(source)], "logic")
    os.utime(image, (source.stat().st_mtime + 10,) * 2)
    assert logic.built_image(str(image), [str(source)], "logic") == str(image)
