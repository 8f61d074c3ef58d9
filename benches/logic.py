#!/usr/bin/env python3
"""Band search logic bench: the Icarus testbench of rtl/ and its figures."""

import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TESTBENCH = os.path.join(ROOT, "benches", "logic_tb.sv")
COSIM = os.path.join(ROOT, "benches", "search_cosim.sv")
RTL_DIR = os.path.join(ROOT, "rtl")

# images that make logic and make cosim build
IMAGE = os.path.join(ROOT, "build", "logic", "logic_tb.vvp")
COSIM_IMAGE = os.path.join(ROOT, "build", "logic", "search_cosim.vvp")

FIGURES = ("reset_unknown", "logic_failures", "search_cycles_max", "four_count_cycles", "case_failures")
CASES = ("ref_absent", "auto_falls", "en_falls", "dead_oscillator")

FIGURE_LINE = re.compile(r"([a-z_]+) = (\d+)")
CASE_LINE = re.compile(r"case ([a-z_]+) (pass|fail)")
MISMATCH_LINE = re.compile(
    r"mismatch (tt|slow|fast_50c) phase \d+ skew \d+ target \d+ expected \{[0-7/ ]*\} got (\d/\d|no done)")


class BenchError(Exception):
    pass


def parse(text):
    """Return (figures, cases, mismatch lines) from the testbench's output."""
    figures = {}
    cases = {}
    mismatches = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        figure = FIGURE_LINE.fullmatch(line)
        case = CASE_LINE.fullmatch(line)
        if figure:
            name, value = figure.groups()
            if name not in FIGURES:
                raise BenchError(f"line {number}: unknown figure {name}")
            if name in figures:
                raise BenchError(f"line {number}: {name} printed twice")
            figures[name] = int(value)
        elif case:
            name, verdict = case.groups()
            if name not in CASES or name in cases:
                raise BenchError(f"line {number}: unknown or repeated case {name}")
            cases[name] = verdict
        elif MISMATCH_LINE.fullmatch(line):
            mismatches.append(line)
        else:
            raise BenchError(f"line {number}: cannot read {line!r}")

    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise BenchError(f"figures missing: {', '.join(missing)}")
    missing = [name for name in CASES if name not in cases]
    if missing:
        raise BenchError(f"cases missing: {', '.join(missing)}")

    # the totals must agree with the lines they count
    failed = sum(verdict == "fail" for verdict in cases.values())
    if figures["case_failures"] != failed:
        raise BenchError(f"case_failures = {figures['case_failures']} but {failed} cases failed")
    if figures["logic_failures"] != len(mismatches):
        raise BenchError(f"logic_failures = {figures['logic_failures']} but {len(mismatches)} mismatch lines")
    return figures, cases, mismatches


def rtl_sources():
    sources = sorted(os.path.join(RTL_DIR, name) for name in os.listdir(RTL_DIR) if name.endswith(".sv"))
    if not sources:
        raise BenchError(f"no RTL in {RTL_DIR}")
    return sources


def built_image(image, sources, target):
    """The image that make built, refused when it is missing or older than a source."""
    if not os.path.isfile(image):
        raise BenchError(f"{image} is missing: run make {target}")
    stale = [source for source in sources if os.path.getmtime(source) > os.path.getmtime(image)]
    if stale:
        raise BenchError(f"{image} is older than {', '.join(stale)}: run make {target}")
    return image


def run(folder):
    vvp = shutil.which("vvp")
    if vvp is None:
        raise BenchError("vvp not found")
    image = built_image(IMAGE, rtl_sources() + [TESTBENCH], "logic")

    result = subprocess.run([vvp, "-n", image], capture_output=True, text=True, cwd=folder)
    with open(os.path.join(folder, "logic.log"), "w") as log:
        log.write(result.stdout)
        log.write(result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp exited with {result.returncode}:\n{result.stderr}")
    return parse(result.stdout)


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    try:
        os.makedirs(folder, exist_ok=True)
        figures, cases, mismatches = run(folder)
    except (BenchError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for line in mismatches:
        print(line)
    for name, verdict in cases.items():
        print(f"case {name} {verdict}")
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
