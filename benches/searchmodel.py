#!/usr/bin/env python3
"""The Verilog-A model at the corner searching its band with the band search RTL in d_cosim."""

import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))

import logic  # noqa: E402
import measure  # noqa: E402
import vcomodel  # noqa: E402
from model import emit, environment  # noqa: E402
from vcomodel import ModelError  # noqa: E402


# A count is the div2 rising edges in 8 ref cycles, so 80 ns of the tank's frequency.
TARGETS = range(176, 209, 2)
COUNT_TIME = 80e-9
CODE_WHILE_IDLE = 4

# ref clock, and the search's timing in ref cycles from the last ref edge before auto rises
REF_PERIOD, REF_DELAY = 20e-9, 10e-9
LEAD_CYCLES = 4
FIRST_WINDOW, TRIAL_CYCLES, WINDOW_CYCLES = 12, 11, 8
THREE_COUNTS_DONE, FOUR_COUNTS_DONE = 44, 55
SLOT_CYCLES = 58
MAX_TRIALS = 4

# Trapezoidal steps of at most 10 ps kept every count at tt within 0.1 of a run
# with 1 ps gear steps, at a seventh of its CPU time, while gear at 10 ps reads
# the model's frequency over 0.5 % low. d_cosim costs about as much per time
# point as the rest together. The tank is written on a 20 ps grid, which is
# enough for its zero crossings.
SEARCH_METHOD, SEARCH_STEP, OUTPUT_STEP = "trap", 10e-12, 20e-12
EDGE = 10e-12

# the d_cosim image in the run folder, and what ngspice says when it has no ports
COSIM_NAME = "search_cosim.vvp"
COSIM_MISMATCH = "mismatched XSPICE/co-simulator"


@dataclass
class Slot:
    target: int
    rise: float
    sample: float
    three_counts: float
    windows: list


def ref_edge(cycle):
    return REF_DELAY + cycle * REF_PERIOD


# Sources and timing

def slots(targets=TARGETS):
    """Times of each search: auto rises half a ref cycle before the edge that starts it."""
    result = []
    for number, target in enumerate(targets):
        start = LEAD_CYCLES + number * SLOT_CYCLES
        windows = [(ref_edge(start + FIRST_WINDOW + trial * TRIAL_CYCLES),
                    ref_edge(start + FIRST_WINDOW + trial * TRIAL_CYCLES + WINDOW_CYCLES))
                   for trial in range(MAX_TRIALS)]
        result.append(Slot(target, ref_edge(start) + REF_PERIOD / 2,
                           ref_edge(start + FOUR_COUNTS_DONE) + REF_PERIOD / 2,
                           ref_edge(start + THREE_COUNTS_DONE) + REF_PERIOD / 2, windows))
    return result


def stop_time(plan):
    return plan[-1].sample + REF_PERIOD


def pwl(levels, supply):
    """PWL text of a logic signal given as (time, level) changes, starting low."""
    points, now = ["0 0"], 0
    for time, level in levels:
        if level == now:
            continue
        points += [f"{time:.9g} {supply * now:.6g}", f"{time + EDGE:.9g} {supply * level:.6g}"]
        now = level
    return f"pwl({' '.join(points)})"


def sources(plan, supply):
    """en, auto and the target bits: auto low over three ref edges between searches, the target changed meanwhile."""
    auto = []
    for slot in plan:
        auto += [(slot.rise, 1), (slot.sample + REF_PERIOD / 4, 0)]
    lines = [f"ven en 0 {pwl([(1e-9, 1)], supply)}", f"vauto auto 0 {pwl(auto, supply)}"]
    for bit in range(8):
        changes = [(max(slot.rise - REF_PERIOD, 0.0), (slot.target >> bit) & 1) for slot in plan]
        lines.append(f"vt{bit} t{bit} 0 {pwl(changes, supply)}")
    return "\n".join(lines)


def measures(plan):
    """Control lines that sample the outputs at the end of each search and the code in each count window."""
    lines = []
    for number, slot in enumerate(plan):
        points = [(f"done3_{number}", "done", slot.three_counts)]
        points += [(f"{name}_{number}", name, slot.sample) for name in ("c2", "c1", "c0", "done", "miss")]
        for trial, (begin, end) in enumerate(slot.windows):
            points += [(f"c{bit}_{number}_{trial}", f"c{bit}", (begin + end) / 2) for bit in range(3)]
        for name, node, time in points:
            lines += [f"meas tran {name} find v({node}) at={time:.9g}", f'echo "result {name} $&{name}"']
    return lines


def deck(parameters, supply, vtune, plan, image, method=SEARCH_METHOD, step=SEARCH_STEP):
    stop = stop_time(plan)
    control = "\n".join(measures(plan))
    idle_pins = " ".join("vdd" if (CODE_WHILE_IDLE >> bit) & 1 else "0" for bit in (2, 1, 0))
    return f"""oravo searchmodel: the model at every band code with the band search in d_cosim, {len(plan)} targets
{parameters.card("vco", vcomodel.BANDS)}
nvco tp tn vtune c0 c1 c2 vdd vco
vsup vdd 0 {supply}
vvt tune 0 {vtune}
rvt tune vtune 1k
cvt vtune 0 10p
ikick 0 tp pwl(0 0 10p {vcomodel.KICK_CURRENT} {vcomodel.KICK_WIDTH} {vcomodel.KICK_CURRENT} {vcomodel.KICK_WIDTH + 10e-12} 0)

* tank to div4p and div4n, ideal dividers
etank tank 0 tp tn 1
atank [tank] [dtank] tankadc
.model tankadc adc_bridge in_low=0 in_high=0 rise_delay=10p fall_delay=10p
aone one pullup
.model pullup d_pullup(load=0)
adiv2 one dtank NULL NULL div2 div2n divider
adiv4 one div2 NULL NULL div4p div4n divider
.model divider d_tff(clk_delay=10p set_delay=10p reset_delay=10p ic=0 rise_delay=10p fall_delay=10p)

* search inputs; the band pins sit at code {CODE_WHILE_IDLE}, the first trial, while auto is low
vref refc 0 pulse(0 {supply} {REF_DELAY} 10p 10p {REF_PERIOD / 2 - 10e-12:.6g} {REF_PERIOD})
{sources(plan, supply)}
aadc [en auto refc {idle_pins} t7 t6 t5 t4 t3 t2 t1 t0] [den dauto dref db2 db1 db0 dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0] adc
.model adc adc_bridge in_low={supply / 2} in_high={supply / 2} rise_delay=10p fall_delay=10p

* band search, its code driving the model's band pins
adut [den dauto dref db2 db1 db0 dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0 div4p div4n] [dc2 dc1 dc0 ddone dmiss] search
.model search d_cosim simulation="ivlng" sim_args=["{image}"] delay=10p
adac [dc2 dc1 dc0 ddone dmiss] [c2 c1 c0 done miss] dac
.model dac dac_bridge out_low=0 out_high={supply} t_rise=30p t_fall=30p

.options method={method} reltol=1e-4 interp
.control
set wr_singlescale
set wr_vecnames
tran {OUTPUT_STEP:.6g} {stop:.6g} 0 {step:.6g}
{control}
wrdata search.dat v(tank)
.endc
.end
"""


def search_image():
    try:
        return logic.built_image(logic.COSIM_IMAGE, logic.rtl_sources() + [logic.COSIM], "cosim")
    except logic.BenchError as error:
        raise ModelError(str(error)) from None


# Reading the run

def logic_level(value, supply, name):
    """0 or 1 from a sampled output of the dac bridge, which must sit near a rail."""
    if abs(value) <= 0.1 * supply:
        return 0
    if abs(value - supply) <= 0.1 * supply:
        return 1
    raise ModelError(f"{name} is {value:.4g} V, between the logic levels of a {supply:g} V supply")


def window_count(time, tank, begin, end):
    """The count that the tank's mean frequency gives over one window, and its drift from the first half to the second."""
    edges = measure.crossings(time, tank)
    inside = edges[(edges >= begin) & (edges <= end)]
    if len(inside) < 20:
        raise ModelError(f"only {len(inside)} tank cycles from {begin * 1e9:.1f} to {end * 1e9:.1f} ns")
    frequency = (len(inside) - 1) / (inside[-1] - inside[0])
    half = len(inside) // 2
    first = half / (inside[half] - inside[0])
    second = (len(inside) - 1 - half) / (inside[-1] - inside[half])
    return frequency * COUNT_TIME, (second - first) / frequency


def read_search(folder, plan, supply, log):
    """Code, done, miss and the count windows of each search."""
    names = []
    for number in range(len(plan)):
        names += [f"done3_{number}"] + [f"{name}_{number}" for name in ("c2", "c1", "c0", "done", "miss")]
        names += [f"c{bit}_{number}_{trial}" for trial in range(MAX_TRIALS) for bit in range(3)]
    values = vcomodel.read_results(log, names, "search.log")
    level = {name: logic_level(value, supply, name) for name, value in values.items()}

    path = Path(folder) / "search.dat"
    try:
        data = measure.read_wrdata(path)
        time, tank = measure.column(data, "time", path), measure.column(data, "v(tank)", path)
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None
    if time[-1] < stop_time(plan) - OUTPUT_STEP:
        raise ModelError(f"{path}: ends at {time[-1] * 1e9:.1f} ns, before the last search")

    results = []
    for number, slot in enumerate(plan):
        code = sum(level[f"c{bit}_{number}"] << bit for bit in range(3))
        counts = 3 if level[f"done3_{number}"] else 4
        trials = []
        for trial, (begin, end) in enumerate(slot.windows[:counts]):
            trial_code = sum(level[f"c{bit}_{number}_{trial}"] << bit for bit in range(3))
            count, drift = window_count(time, tank, begin, end)
            trials.append((trial_code, count, drift))
        results.append({"target": slot.target, "code": code, "done": level[f"done_{number}"],
                        "miss": level[f"miss_{number}"], "trials": trials})
    return results


def reaches(target, low, high):
    """Whether the band's frequencies at the two ends of vtune include the target's."""
    frequency = target / COUNT_TIME
    return min(low, high) <= frequency <= max(low, high)


# Bench

def run_search(folder, parameters, supply, vtune, image, method=SEARCH_METHOD, step=SEARCH_STEP, targets=TARGETS):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = vcomodel.check_osdi(folder)
    plan = slots(targets)

    # Icarus reads the image by a plain name in the run folder. Given an absolute path,
    # ivlng started with no ports and the search never ran, with only a warning.
    shutil.copyfile(image, folder / COSIM_NAME)
    log = vcomodel.run_spice(folder, "search", deck(parameters, supply, vtune, plan, COSIM_NAME, method, step),
                             extra_osdi=(osdi,))
    if COSIM_MISMATCH in log:
        raise ModelError(f"search.log: the band search did not connect to its bridges ({COSIM_MISMATCH})")
    return read_search(folder, plan, supply, log)


def tuning_ends(folder, parameters, bands, low, high, supply):
    """The model's settled figures in each band at the two ends of vtune."""
    return {band: [vcomodel.model_run(folder, parameters, band, vtune, supply, name=f"curve_b{band}_{tag}")
                   for tag, vtune in (("low", low), ("high", high))]
            for band in bands}


def bench(folder, header, netlist):
    supply = float(environment("SIGNOFF_VDD"))
    low = float(environment("SIGNOFF_VTUNE_MIN"))
    middle = float(environment("SIGNOFF_VTUNE_MID"))
    high = float(environment("SIGNOFF_VTUNE_MAX"))
    vcomodel.check_osdi(folder)
    image = search_image()
    parameters = vcomodel.extract(folder, header, netlist, list(vcomodel.BANDS), vdd=supply, vtune=middle)
    vcomodel.write_parameters(folder, parameters)
    for name, value in parameters.values.items():
        print(f"parameter {name} {value:.6g} from {parameters.sources[name]}")

    results = run_search(folder, parameters, supply, middle, image)
    ends = tuning_ends(folder, parameters, sorted({result["code"] for result in results}), low, high, supply)

    misses = 0
    for result in results:
        for trial_code, count, drift in result["trials"]:
            print(f"trial: target {result['target']}, code {trial_code}, count {count:.2f} from the tank, "
                  f"{drift * 1e6:+.1f} ppm from the window's first half to its second")
        band = result["code"]
        f_low, f_high = ends[band][0]["f_ghz"] * 1e9, ends[band][1]["f_ghz"] * 1e9
        reached = reaches(result["target"], f_low, f_high)
        if not (reached and result["done"]):
            misses += 1
        print(f"target {result['target']} ({result['target'] / COUNT_TIME / 1e9:.4f} GHz): band {band}, "
              f"done {result['done']}, miss {result['miss']}, band {band} covers {min(f_low, f_high) / 1e9:.4f} "
              f"to {max(f_low, f_high) / 1e9:.4f} GHz, {'reached' if reached else 'NOT reached'}")

    for band, (at_low, at_high) in ends.items():
        emit(f"f_b{band}_vtune_low_ghz", at_low["f_ghz"])
        emit(f"f_b{band}_vtune_high_ghz", at_high["f_ghz"])
    emit("f_drift_max_ppm", max(abs(figures["freq_drift_ppm"]) for pair in ends.values() for figures in pair))
    emit("targets", len(results))
    emit("done_count", sum(result["done"] for result in results))
    emit("rtl_miss_count", sum(result["miss"] for result in results))
    emit("four_count_searches", sum(len(result["trials"]) == 4 for result in results))
    emit("search_misses", misses)


def main(arguments):
    try:
        if arguments:
            raise ModelError(f"unknown arguments {' '.join(arguments)}, expected none")
        folder = Path(environment("SIGNOFF_DIR")).resolve()
        bench(folder, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"))
    except (ModelError, OSError, subprocess.SubprocessError) as error:
        print(f"searchmodel: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
