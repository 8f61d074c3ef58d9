import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import searchmodel  # noqa: E402
import vcomodel  # noqa: E402
from vcomodel import ModelError  # noqa: E402

SUPPLY = 1.2


# Timing of the searches

def test_first_search_windows_sit_on_the_ref_edges_of_the_logic():
    first = searchmodel.slots([192])[0]
    start = searchmodel.LEAD_CYCLES
    assert first.rise == pytest.approx(searchmodel.ref_edge(start) + 10e-9)
    assert first.windows[0] == pytest.approx((searchmodel.ref_edge(start + 12), searchmodel.ref_edge(start + 20)))
    assert first.windows[3][0] - first.windows[2][1] == pytest.approx(3 * searchmodel.REF_PERIOD)
    assert first.sample - first.rise == pytest.approx(55 * searchmodel.REF_PERIOD)


def test_auto_stays_low_for_two_ref_edges_and_the_target_changes_meanwhile():
    plan = searchmodel.slots([176, 178])
    fall = plan[0].sample + searchmodel.REF_PERIOD / 4
    edges = [searchmodel.ref_edge(k) for k in range(400)]
    assert sum(fall < edge < plan[1].rise for edge in edges) >= 2
    assert fall < plan[1].rise - searchmodel.REF_PERIOD < plan[1].rise


def test_pwl_starts_low_and_skips_repeated_levels():
    text = searchmodel.pwl([(1e-9, 1), (2e-9, 1), (3e-9, 0)], 1.2)
    assert text == "pwl(0 0 1e-09 0 1.01e-09 1.2 3e-09 1.2 3.01e-09 0)"


def test_deck_drives_the_band_pins_from_the_search():
    parameters = vcomodel.Parameters()
    for name in ("lcoil", "rcoil", "cfb", "c1", "c2", "cvmin", "cvmax", "vvar0", "vvarslope", "vdd0"):
        parameters.set(name, 1.0, "test")
    for band in vcomodel.BANDS:
        for name in ("cband",) + vcomodel.BAND_PARAMETERS:
            parameters.set(f"{name}_b{band}", 1.0, "test")
    text = searchmodel.deck(parameters, SUPPLY, 0.6, searchmodel.slots([176, 208]), searchmodel.COSIM_NAME)
    assert "nvco tp tn vtune c0 c1 c2 vdd vco" in text
    assert 'sim_args=["search_cosim.vvp"]' in text
    assert "cband_b7=1" in text
    assert text.count("meas tran") == 2 * (6 + 3 * searchmodel.MAX_TRIALS)


# Reading the run

def test_logic_levels_must_sit_near_a_rail():
    assert searchmodel.logic_level(0.01, SUPPLY, "c0") == 0
    assert searchmodel.logic_level(1.19, SUPPLY, "c0") == 1
    with pytest.raises(ModelError, match="c0"):
        searchmodel.logic_level(0.6, SUPPLY, "c0")


def test_window_count_of_a_known_tone():
    time = numpy.arange(0, 400e-9, 20e-12)
    tank = 0.7 * numpy.sin(2 * math.pi * 2.4e9 * time)
    count, drift = searchmodel.window_count(time, tank, 100e-9, 260e-9)
    assert count == pytest.approx(192, abs=0.01)
    assert abs(drift) < 1e-5
    with pytest.raises(ModelError, match="tank cycles"):
        searchmodel.window_count(time, tank, 100e-9, 102e-9)


def test_reach_on_either_order_of_the_band_ends():
    assert searchmodel.reaches(192, 2.35e9, 2.45e9)
    assert searchmodel.reaches(192, 2.45e9, 2.35e9)
    assert not searchmodel.reaches(176, 2.25e9, 2.35e9)


def fake_run(folder, plan, codes, trial_codes, done=1, miss=0):
    """A log and a tank file as the search run writes them."""
    lines = []
    for number, slot in enumerate(plan):
        values = {f"done3_{number}": SUPPLY * done, f"done_{number}": SUPPLY * done, f"miss_{number}": SUPPLY * miss}
        values.update({f"c{bit}_{number}": SUPPLY * ((codes[number] >> bit) & 1) for bit in range(3)})
        for trial in range(searchmodel.MAX_TRIALS):
            values.update({f"c{bit}_{number}_{trial}": SUPPLY * ((trial_codes[trial] >> bit) & 1) for bit in range(3)})
        lines += [f"result {name} {value:g}" for name, value in values.items()]
    time = numpy.arange(0, searchmodel.stop_time(plan) + 1e-9, 20e-12)
    tank = 0.7 * numpy.sin(2 * math.pi * 2.4e9 * time)
    rows = [" time v(tank)"] + [f" {t:.9e} {v:.6e}" for t, v in zip(time, tank)]
    (Path(folder) / "search.dat").write_text("\n".join(rows) + "\n")
    return "\n".join(lines) + "\n"


def test_search_results_of_a_known_run(tmp_path):
    plan = searchmodel.slots([192])
    log = fake_run(tmp_path, plan, [3], [4, 2, 3, 3])
    result = searchmodel.read_search(tmp_path, plan, SUPPLY, log)[0]
    assert (result["target"], result["code"], result["done"], result["miss"]) == (192, 3, 1, 0)
    assert [trial[0] for trial in result["trials"]] == [4, 2, 3]
    assert result["trials"][0][1] == pytest.approx(192, abs=0.01)


def test_missing_or_garbled_results_fail(tmp_path):
    plan = searchmodel.slots([192])
    log = fake_run(tmp_path, plan, [3], [4, 2, 3, 3])
    with pytest.raises(ModelError, match="no result"):
        searchmodel.read_search(tmp_path, plan, SUPPLY, log.replace("result miss_0", "miss_0"))
    with pytest.raises(ModelError, match="not a number"):
        searchmodel.read_search(tmp_path, plan, SUPPLY, log.replace("result c0_0 ", "result c0_0 x"))
    with pytest.raises(ModelError, match="between the logic levels"):
        searchmodel.read_search(tmp_path, plan, SUPPLY, log.replace("result done_0 1.2", "result done_0 0.5"))


def test_missing_short_or_garbled_tank_fails(tmp_path):
    plan = searchmodel.slots([192])
    log = fake_run(tmp_path, plan, [3], [4, 2, 3, 3])
    path = tmp_path / "search.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(ModelError, match="before the last search"):
        searchmodel.read_search(tmp_path, plan, SUPPLY, log)
    path.write_text("\n".join(lines[:5] + [" 1e-9 x"] + lines[6:]) + "\n")
    with pytest.raises(ModelError, match="not a number"):
        searchmodel.read_search(tmp_path, plan, SUPPLY, log)
    path.unlink()
    with pytest.raises(ModelError, match="no such file"):
        searchmodel.read_search(tmp_path, plan, SUPPLY, log)


def test_bench_refuses_arguments_and_a_missing_environment(monkeypatch, capsys):
    assert searchmodel.main(["fast"]) == 1
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert searchmodel.main([]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
