import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SUBDIR = "ihp-sg13g2/oravo/base"


def work_tree(tmp_path, **replace):
    """A flow work folder from the snippets in cases/, with some files swapped or left out (None)."""
    files = {
        f"logs/{SUBDIR}/5_2_route.log": "flow_route.log",
        f"reports/{SUBDIR}/5_route_drc.rpt": "flow_route_drc.rpt",
        f"reports/{SUBDIR}/sta_slow.rpt": "flow_sta_slow.rpt",
        f"reports/{SUBDIR}/sta_fast.rpt": "flow_sta_fast.rpt",
    }
    files.update(replace)
    for target, case in files.items():
        if case is None:
            continue
        path = tmp_path / target
        path.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / case, path)
    return tmp_path


def bench(work):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "flow.py"), str(work)],
                          capture_output=True, text=True)


def test_known_answer(tmp_path):
    result = bench(work_tree(tmp_path))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["violations = 3", "setup_slack_ns = 0.0213", "hold_slack_ns = 0.1092"]


@pytest.mark.parametrize("replace, message", [
    ({f"reports/{SUBDIR}/sta_fast.rpt": None}, "missing"),
    ({f"logs/{SUBDIR}/5_2_route.log": None}, "missing"),
    ({f"reports/{SUBDIR}/sta_fast.rpt": "flow_sta_fast_no_hold.rpt"}, "worst slack min"),
    ({f"reports/{SUBDIR}/sta_slow.rpt": "flow_sta_slow_garbled.rpt"}, "cannot read"),
    ({f"reports/{SUBDIR}/sta_slow.rpt": "flow_sta_fast.rpt"}, "library slow"),
    ({f"logs/{SUBDIR}/5_2_route.log": "flow_sta_fast.rpt"}, "router violation count"),
    ({f"reports/{SUBDIR}/5_route_drc.rpt": "flow_sta_fast.rpt"}, "lists 0 violations"),
])
def test_bad_reports_fail(tmp_path, replace, message):
    result = bench(work_tree(tmp_path, **replace))
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr
