"""Guard step against the WSNM boundary of the SNM stage, from the project root:

    python3 benches/guard_step.py [--out build/guard_step] [--jobs 2]
"""

import argparse
import json
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.snm import code_figures  # noqa: E402
from measure.wavefile import read_info  # noqa: E402

CONDITIONS = {"ff_cold": {}, "ss_cold_27c": {"temp": 27}}
CORNER = {"ff_cold": "ff_cold", "ss_cold_27c": "ss_cold"}
TOLERANCE = {"steps": 0.1, "pulldown": 0.25}
LIMIT = {"steps": 4.0, "pulldown": 16.0}


SUFFIX = {"u": 1e-6, "n": 1e-9}


def cell_widths(path=ROOT / "cells" / "cross_latch.spice"):
    """Default latch widths (m) from the cross_latch header, as the deck's latch_* parameters."""
    match = re.search(r"^\.subckt cross_latch [^\n]*((?:\n\+[^\n]*)*)", Path(path).read_text(), re.M)
    defaults = {name: (number, suffix) for name, number, suffix in re.findall(r"(\w+)=([\d.]+)([un])\b", match[1] if match else "")}
    widths = {}
    for name in ("wln", "wgp", "wgn"):
        if name not in defaults:
            raise MeasureError(f"{path}: no default {name} on the cross_latch line")
        widths[f"latch_{name}"] = float(defaults[name][0]) * SUFFIX[defaults[name][1]]
    return widths


def settings(axis, value, widths):
    """signoff parameters for value guard steps, or value times the latch pull-down width."""
    if axis == "pulldown":
        return {"guard_steps": 0, "pulldown_scale": value, **widths}
    if value == 0:
        return {"guard_steps": 0}
    if value <= 1:
        return {"guard_steps": 1, "guard_scale": value, **widths}
    return {"guard_steps": 2, "guard_scale": value / 2, **widths}


class Runner:
    def __init__(self, out, jobs):
        self.out = out
        self.pool = ThreadPoolExecutor(jobs)
        self.cache = {}
        self.widths = cell_widths()

    def wsnm(self, condition, axis, values):
        """WSNM in mV by code for each value, running what is not cached two at a time."""
        todo = sorted({value for value in values if (condition, axis, value) not in self.cache})
        for value, result in zip(todo, self.pool.map(lambda value: self.simulate(condition, axis, value), todo)):
            self.cache[(condition, axis, value)] = result
        return [self.cache[(condition, axis, value)] for value in values]

    def simulate(self, condition, axis, value):
        at = {**CONDITIONS[condition], **settings(axis, value, self.widths)}
        folder = self.out / f"{condition}_{axis}_{value:.4f}"
        command = ["signoff", "sim", "signoff/edequa.toml", "snm", "--corner", CORNER[condition], "--samples", "0", "-j", "1", "--out", str(folder)]
        for name, number in at.items():
            command += ["--at", f"{name}={number:g}"]
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        (self.out / f"{folder.name}.log").write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
        runs = list((folder / "spec" / "snm").glob("*/info.txt"))
        if done.returncode not in (0, 1) or len(runs) != 1:
            raise MeasureError(f"{folder.name}: signoff sim exited {done.returncode} with {len(runs)} runs, see {folder.name}.log")
        directory = runs[0].parent
        info = read_info(directory / "info.txt", ("vdd", "write_old_lobe", "code0", "code1", "code2"))
        codes = [int(info[f"code{index}"]) for index in range(3)]
        result = {code: code_figures(directory, code, info["vdd"], int(info["write_old_lobe"]))["wsnm_mv"] for code in codes}
        print(f"{folder.name}: " + ", ".join(f"code {code} wsnm {mv:.1f} mV" for code, mv in result.items()), file=sys.stderr)
        return result


def crossings(runner, condition, axis, start):
    """Where WSNM turns negative along axis, by code, from start upwards."""
    step = 1.0 if axis == "steps" else 2.0
    points = [start + step * index for index in range(int((LIMIT[axis] - start) / step) + 1)]

    # BRACKET
    brackets = {}
    for low, high in zip(points, points[1:]):
        results = runner.wsnm(condition, axis, [low, high])
        for code in results[0]:
            if code not in brackets and results[0][code] > 0 and results[1][code] <= 0:
                brackets[code] = [low, high]
        if all(mv <= 0 for mv in results[1].values()):
            break
    first = runner.wsnm(condition, axis, [start])[0]

    # BISECTION
    while any(high - low > TOLERANCE[axis] for low, high in brackets.values()):
        middles = sorted({(low + high) / 2 for low, high in brackets.values() if high - low > TOLERANCE[axis]})
        results = dict(zip(middles, runner.wsnm(condition, axis, middles)))
        for code, bracket in brackets.items():
            middle = sum(bracket) / 2
            if middle in results:
                bracket[0 if results[middle][code] > 0 else 1] = middle

    found = {}
    for code, mv in first.items():
        if mv <= 0:
            found[code] = None
        elif code in brackets:
            found[code] = sum(brackets[code]) / 2
        else:
            found[code] = float("inf")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "guard_step")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args(argv)
    arguments.out.mkdir(parents=True, exist_ok=True)
    report = {}
    try:
        runner = Runner(arguments.out.resolve(), arguments.jobs)
        for condition in CONDITIONS:
            steps = runner.wsnm(condition, "steps", [0.0, 1.0, 2.0])
            report[condition] = {
                "wsnm_mv": {str(code): [result[code] for result in steps] for code in steps[0]},
                "zero_steps": crossings(runner, condition, "steps", 0.0),
                "zero_pulldown": crossings(runner, condition, "pulldown", 1.0),
            }
    except MeasureError as error:
        print(f"guard_step: error: {error}", file=sys.stderr)
        return 2

    # TABLE
    print("| condition | code | WSNM at 0, 1, 2 steps (mV) | zero at (steps) | zero at (pull-down widths) | margin in Ln |")
    print("|---|---|---|---|---|---|")
    for condition, figures in report.items():
        for code, wsnm in figures["wsnm_mv"].items():
            steps = figures["zero_steps"][int(code)]
            pulldown = figures["zero_pulldown"][int(code)]
            margin = None if pulldown is None else pulldown - 1
            print(f"| {condition} | {code} | {', '.join(f'{mv:.0f}' for mv in wsnm)} | {steps} | {pulldown} | {margin} |")
    (arguments.out / "guard_step.json").write_text(json.dumps(report, indent=1, default=str))
    return 0


if __name__ == "__main__":
    sys.exit(main())
