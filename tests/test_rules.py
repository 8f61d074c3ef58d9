import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import rule_cases as cases  # noqa: E402
import rules  # noqa: E402

RULES = ["LU.b", "M1.e", "M1.f", "M2.e", "M3.e", "M4.e", "M5.e", "M2.f", "M3.f", "M4.f", "M5.f", "TM2.bR"]


def counts(path, cell=None):
    _, results = rules.check(path, cell)
    return {result.rule: len(result.places) for result in results}


def expect(path, **violations):
    found = counts(path)
    assert list(found) == RULES
    wanted = {rule: violations.get(rule.replace(".", "_"), 0) for rule in RULES}
    assert found == wanted


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=60)


# LU.b

@pytest.mark.parametrize("diagonal", [False, True])
@pytest.mark.parametrize("distance, violations", [(19.9, 0), (20.1, 1)])
def test_tie_distance(tmp_path, diagonal, distance, violations):
    expect(cases.tie_and_n_active(tmp_path / "case.gds", distance, diagonal), LU_b=violations)


def test_tie_distance_exactly_at_limit(tmp_path):
    expect(cases.tie_and_n_active(tmp_path / "case.gds", 20.0))


@pytest.mark.parametrize("distance, violations", [(19.9, 0), (20.1, 1)])
def test_active_without_implant_is_n_plus(tmp_path, distance, violations):
    expect(cases.tie_and_n_active(tmp_path / "case.gds", distance, implant=None), LU_b=violations)


@pytest.mark.parametrize("length, violations", [(19.9, 0), (25.0, 1)])
def test_every_part_of_a_strip_counts(tmp_path, length, violations):
    expect(cases.n_strip(tmp_path / "case.gds", length), LU_b=violations)


@pytest.mark.parametrize("inner, violations", [(39.8, 0), (40.2, 1)])
def test_guard_ring(tmp_path, inner, violations):
    expect(cases.guard_ring(tmp_path / "case.gds", inner), LU_b=violations)


def test_p_plus_in_nwell_is_no_tie(tmp_path):
    expect(cases.tie_in_nwell(tmp_path / "case.gds"), LU_b=1)


def test_n_plus_in_nwell_is_not_checked(tmp_path):
    expect(cases.n_active_in_nwell(tmp_path / "case.gds"))


@pytest.mark.parametrize("block", [cases.NSD_BLOCK, cases.PWELL_BLOCK])
def test_blocked_active_is_not_checked(tmp_path, block):
    expect(cases.n_active_blocked(tmp_path / "case.gds", block))


def test_no_tie_at_all(tmp_path):
    expect(cases.no_tie(tmp_path / "case.gds"), LU_b=1)


# wide-metal spacing

LOWER = ["Metal2", "Metal3", "Metal4", "Metal5"]
SPACING = [
    # metal, wide, narrow, space, run, rule broken
    ("Metal1", 0.31, 0.2, 0.21, 1.1, "M1.e"),
    ("Metal1", 0.31, 0.2, 0.23, 1.1, None),
    ("Metal1", 0.29, 0.2, 0.21, 1.1, None),
    ("Metal1", 0.31, 0.2, 0.21, 0.9, None),
    ("Metal1", 10.1, 1.0, 0.59, 10.1, "M1.f"),
    ("Metal1", 10.1, 1.0, 0.61, 10.1, None),
    ("Metal1", 9.9, 1.0, 0.59, 10.1, None),
    ("Metal1", 10.1, 1.0, 0.59, 9.9, None),
    *((metal, 0.40, 0.2, 0.23, 1.1, f"M{metal[-1]}.e") for metal in LOWER),
    *((metal, 0.40, 0.2, 0.25, 1.1, None) for metal in LOWER),
    *((metal, 0.38, 0.2, 0.23, 1.1, None) for metal in LOWER),
    *((metal, 0.40, 0.2, 0.23, 0.9, None) for metal in LOWER),
    *((metal, 10.1, 1.0, 0.59, 10.1, f"M{metal[-1]}.f") for metal in LOWER),
    *((metal, 10.1, 1.0, 0.61, 10.1, None) for metal in LOWER),
    *((metal, 9.9, 1.0, 0.59, 10.1, None) for metal in LOWER),
    *((metal, 10.1, 1.0, 0.59, 9.9, None) for metal in LOWER),
    ("TopMetal2", 5.1, 2.0, 4.9, 50.1, "TM2.bR"),
    ("TopMetal2", 5.1, 2.0, 5.1, 50.1, None),
    ("TopMetal2", 4.9, 2.0, 4.9, 50.1, None),
    ("TopMetal2", 5.1, 2.0, 4.9, 49.9, None),
]


def spacing_id(case):
    metal, wide, narrow, space, run, broken = case
    return f"{metal}-w{wide}-s{space}-r{run}-{broken or 'clean'}"


@pytest.mark.parametrize("wide_first", [True, False], ids=["wide-left", "wide-right"])
@pytest.mark.parametrize("case", SPACING, ids=map(spacing_id, SPACING))
def test_wide_spacing(tmp_path, case, wide_first):
    metal, wide, narrow, space, run, broken = case
    path = cases.metal_pair(tmp_path / "case.gds", metal, wide, narrow, space, run, wide_first)
    expect(path, **({broken.replace(".", "_"): 1} if broken else {}))


@pytest.mark.parametrize("turn", [False, True], ids=["upright", "turned"])
@pytest.mark.parametrize("wide_first", [True, False], ids=["wide-left", "wide-right"])
@pytest.mark.parametrize("run, violations", [(0.9, 0), (1.1, 1)])
def test_staggered_run(tmp_path, run, violations, wide_first, turn):
    path = cases.metal_pair(tmp_path / "case.gds", "Metal1", 0.31, 0.2, 0.21, run, wide_first, stagger=True, turn=turn)
    expect(path, M1_e=violations)


@pytest.mark.parametrize("wide, space, run", [(0.3, 0.21, 1.1), (0.31, 0.22, 1.1), (0.31, 0.21, 1.0)])
def test_bounds_are_exclusive(tmp_path, wide, space, run):
    expect(cases.metal_pair(tmp_path / "case.gds", "Metal1", wide, 0.2, space, run))


def test_two_wide_lines_count_once(tmp_path):
    expect(cases.metal_pair(tmp_path / "case.gds", "Metal2", 0.5, 0.5, 0.23, 1.1), M2_e=1)


def test_wide_rule_ignores_the_other_metals(tmp_path):
    path = cases.write(tmp_path / "case.gds", [(cases.METALS["Metal1"], 0, 0, 0.5, 3),
                                               (cases.METALS["Metal2"], 0.7, 0, 0.9, 3)])
    expect(path)


@pytest.mark.parametrize("slot, violations", [(0.23, 1), (0.25, 0)])
def test_notch_between_wide_arms(tmp_path, slot, violations):
    expect(cases.u_shape(tmp_path / "case.gds", "Metal3", 0.5, slot, 3.0), M3_e=violations)


@pytest.mark.parametrize("gap, violations", [(0.21, 1), (0.23, 0)])
def test_notch_beside_own_finger(tmp_path, gap, violations):
    expect(cases.plate_with_finger(tmp_path / "case.gds", gap), M1_e=violations)


@pytest.mark.parametrize("dbu", [0.0005, 0.005])
@pytest.mark.parametrize("space, violations", [(0.21, 1), (0.23, 0)])
def test_other_database_units(tmp_path, dbu, space, violations):
    expect(cases.metal_pair(tmp_path / "case.gds", "Metal1", 0.31, 0.2, space, 1.1, dbu=dbu), M1_e=violations)


# hierarchy

def test_subcells_are_flattened(tmp_path):
    expect(cases.pairs_in_subcells(tmp_path / "case.gds", 3), M1_e=3)


def test_cell_is_chosen(tmp_path):
    path = cases.two_top_cells(tmp_path / "case.gds")
    assert rules.check(path, "spare")[0] == "spare"
    with pytest.raises(rules.InputError, match="2 top cells"):
        rules.check(path)


# command line

def test_clean_case_passes(tmp_path):
    result = run(cases.tie_and_n_active(tmp_path / "case.gds", 19.9), "--cell", "core")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split()[0] for line in lines[:-1]] == RULES
    assert lines[-1].startswith("RULES PASS: core")


def test_violation_fails_with_place(tmp_path):
    result = run(cases.metal_pair(tmp_path / "case.gds", "Metal1", 0.31, 0.2, 0.21, 1.1))
    assert result.returncode == 1, result.stderr
    line = next(line for line in result.stdout.splitlines() if line.startswith("M1.e"))
    assert "1 violation " in line and "(0.415, 1.550)" in line
    assert result.stdout.splitlines()[-1].startswith("RULES FAIL: 1 violation in core")


def test_missing_gds(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "no GDS file" in result.stderr and not result.stdout


def test_garbled_gds(tmp_path):
    path = cases.metal_pair(tmp_path / "case.gds", "Metal1", 0.31, 0.2, 0.23, 1.1)
    data = bytearray(path.read_bytes())
    data[40:] = bytes((7 * k + 3) % 256 for k in range(len(data) - 40))
    path.write_bytes(bytes(data))
    result = run(path)
    assert result.returncode == 2
    assert "not a readable GDS" in result.stderr and not result.stdout


def test_truncated_gds(tmp_path):
    path = cases.metal_pair(tmp_path / "case.gds", "Metal1", 0.31, 0.2, 0.23, 1.1)
    path.write_bytes(path.read_bytes()[:len(path.read_bytes()) // 2])
    result = run(path)
    assert result.returncode == 2
    assert "not a readable GDS" in result.stderr and not result.stdout


def test_text_file_is_no_gds(tmp_path):
    path = tmp_path / "case.gds"
    path.write_text("core.gds was not written\n")
    result = run(path)
    assert result.returncode == 2
    assert "not a GDS file" in result.stderr


def test_empty_cell(tmp_path):
    result = run(cases.write(tmp_path / "case.gds", []))
    assert result.returncode == 2
    assert "cell core of" in result.stderr and "is empty" in result.stderr


def test_missing_cell(tmp_path):
    result = run(cases.no_tie(tmp_path / "case.gds"), "--cell", "nocell")
    assert result.returncode == 2
    assert "no cell nocell" in result.stderr
