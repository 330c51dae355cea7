"""Design margin diagram of the latch: RSNM(H), RSNM(L) and WSNM zero lines over latch strength."""

import argparse
import json
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

sys.path.insert(0, str(ROOT / "layout"))
import netlist  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.snm import code_figures  # noqa: E402
from measure.wavefile import read_info  # noqa: E402

# CONDITIONS
# Each is a corner of signoff/edequa.toml and the settings that go with it.
SNM_CONDITIONS = {
    "tt": ("tt", {}),
    "ss_cold": ("ss_cold", {}),
    "ss_hot": ("ss_hot", {}),
    "ff_cold": ("ff_cold", {}),
    "ff_hot": ("ff_hot", {}),
    "ss_27c": ("ss_cold", {"temp": 27}),
}
RING_CONDITIONS = ("ss_cold", "ff_hot")
FIGURES = ("rsnm_h_mv", "rsnm_l_mv", "wsnm_mv")

# The diagram's zero lines need no finer input step than this (V).
SWEEP_STEP = 5e-3

# The smallest width that a leg that is not wanted keeps, so the netlist stays the same.
TINY = 0.15e-6


def parameters(path, subckt):
    """Default parameters (m) on the .subckt line of subckt, read as the layout script reads them."""
    try:
        cells = netlist.read_subckts(path)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if subckt not in cells:
        raise MeasureError(f"{path}: no .subckt {subckt}")
    values = {}
    for name, text in cells[subckt]["defaults"].items():
        try:
            values[name] = netlist.value(text, values)
        except ValueError as error:
            raise MeasureError(f"{path}: {error}") from None
    return values


def widths():
    latch = parameters(ROOT / "cells" / "cross_latch.spice", "latch_half")
    inverter = parameters(ROOT / "cells" / "ipi_inverter.spice", "ipi_inverter")
    missing = [name for name in ("wlp", "wpw", "wln", "wgp", "wgn") if name not in latch] + [name for name in ("wsp", "wsn") if name not in inverter]
    if missing:
        raise MeasureError(f"cell defaults missing: {', '.join(missing)}")
    return latch, inverter


def design_point(latch, inverter):
    """Diagram coordinates of the latch as drawn: pull-down and pull-up starving width over the inverter's."""
    return latch["wln"] / inverter["wsn"], (latch["wlp"] + latch["wpw"]) / inverter["wsp"]


def steps(latch, inverter):
    """Diagram vectors of one guard step and of the pullup_weak step."""
    return (latch["wgn"] / inverter["wsn"], latch["wgp"] / inverter["wsp"]), (0.0, -latch["wpw"] / inverter["wsp"])


def realise(x, y, latch, inverter):
    """Latch widths and guard setting that put the stage at diagram point (x, y).

    Strength above the drawn latch is added through both guard legs, as the
    guard step adds it, and strength below it is taken from the main legs.
    """
    extra_down = x * inverter["wsn"] - latch["wln"]
    extra_up = y * inverter["wsp"] - latch["wlp"] - latch["wpw"]
    cell = dict(latch)
    cell["wgn"] = max(extra_down / 2, TINY)
    cell["wgp"] = max(extra_up / 2, TINY)
    if extra_down < 0:
        cell["wln"] = max(x * inverter["wsn"], TINY)
    if extra_up < 0:
        cell["wlp"] = y * inverter["wsp"] - latch["wpw"]
        if cell["wlp"] < TINY:
            raise MeasureError(f"pull-up {y:.3f} lies below the removable part alone")
    guard = 2 if extra_down > TINY or extra_up > TINY else 0
    return cell, guard


def without_tables(text, headers=("[[spec]]", "[[fault]]")):
    """TOML text without the array tables named in headers."""
    kept, skipping = [], False
    for line in text.splitlines(keepends=True):
        if line.startswith("["):
            skipping = line.strip() in headers
        if not skipping:
            kept.append(line)
    return "".join(kept)


def one_row(bench):
    """The single printed row that makes signoff sim run a bench once per point."""
    figure = {"snm": "snm.margin_mv", "guard": "guard.started_states"}[bench]
    return f'''
[[spec]]
name = "dmd_point"
figure = "{figure}"
min = -1e6
stretch = true
'''


def scratch_copy(folder, cell, bench):
    """A copy of the project whose latch_half defaults are cell, with one row on bench.

    signoff sim runs every row of a bench at each of its settings, so the copy's
    configuration keeps the corners and benches and drops every row but one.
    """
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for name in ("cells", "benches", "measure", "signoff", "layout"):
        shutil.copytree(ROOT / name, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
    for config in (folder / "signoff").glob("*.toml"):
        text = without_tables(config.read_text())
        config.write_text(text + (one_row(bench) if config.name == "edequa.toml" else ""))
    path = folder / "cells" / "cross_latch.spice"
    text = path.read_text()
    match = re.search(r"^(\.subckt latch_half [^\n]*\n\+)([^\n]*)", text, re.M)
    line = " ".join(f"{name}={value * 1e6:.4f}u" for name, value in cell.items())
    path.write_text(text[: match.start(2)] + " " + line + text[match.end(2):])


class Runner:
    def __init__(self, out, jobs):
        self.out = out
        self.pool = ThreadPoolExecutor(jobs)
        self.latch, self.inverter = widths()

    def signoff(self, tag, bench, corner, at, cell):
        work = self.out / "work" / tag
        scratch_copy(work, cell, bench)
        folder = self.out / "runs" / tag
        command = ["signoff", "sim", "signoff/edequa.toml", bench, "--corner", corner, "--schematic", "--samples", "0", "-j", "1", "--out", str(folder)]
        for name, value in at.items():
            command += ["--at", f"{name}={value:g}"]
        done = subprocess.run(command, cwd=work, capture_output=True, text=True)
        (self.out / "runs" / f"{tag}.log").write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
        shutil.rmtree(work)
        runs = [path.parent for path in (folder / "spec" / bench).glob("*/info.txt")]
        if len(runs) != 1:
            raise MeasureError(f"{tag}: signoff sim exited {done.returncode} with {len(runs)} runs, see runs/{tag}.log")
        return runs[0]

    def snm(self, condition, x, y):
        tag = f"snm_{condition}_{x:.3f}_{y:.3f}"
        corner, at = SNM_CONDITIONS[condition]
        cell, guard = realise(x, y, self.latch, self.inverter)
        directory = self.signoff(tag, "snm", corner, {**at, "guard_steps": guard, "sweep_step": SWEEP_STEP}, cell)
        info = read_info(directory / "info.txt", ("vdd", "write_old_lobe", "code0", "code1", "code2"))
        codes = [int(info[f"code{index}"]) for index in range(3)]
        figures = [code_figures(directory, code, info["vdd"], int(info["write_old_lobe"])) for code in codes]
        worst = {name: min(figure[name] for figure in figures) for name in FIGURES}
        print(f"{tag}: " + ", ".join(f"{name} {value:.0f}" for name, value in worst.items()), file=sys.stderr)
        return worst

    def ring(self, condition, x, y):
        """Outcome of the guard bench at (x, y): the started count, "neither" or "failed"."""
        tag = f"ring_{condition}_{x:.3f}_{y:.3f}"
        cell, guard = realise(x, y, self.latch, self.inverter)
        try:
            self.signoff(tag, "guard", condition, {"guard_steps": guard}, cell)
        except MeasureError as error:
            print(f"{tag}: {error}", file=sys.stderr)
        outcome = ring_outcome(self.out / "runs" / tag)
        print(f"{tag}: {outcome}", file=sys.stderr)
        return outcome

    def grid(self, function, conditions, xs, ys):
        jobs = [(condition, x, y) for condition in conditions for y in ys for x in xs]
        results = list(self.pool.map(lambda job: function(*job), jobs))
        return {f"{condition} {x:.4f} {y:.4f}": result for (condition, x, y), result in zip(jobs, results)}


def ring_outcome(folder):
    """started_states of a guard-bench run folder, "neither" where some state neither
    started nor halted, or "failed" where ngspice or the measure gave nothing else."""
    posts = list(Path(folder).glob("spec/guard/*/post.log"))
    post = posts[0].read_text() if len(posts) == 1 else ""
    found = re.search(r"^started_states = (\d+)", post, re.M)
    if found:
        return int(found.group(1))
    return "neither" if "neither started nor halted" in post else "failed"


def plot(report, output):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    xs, ys = np.array(report["x"]), np.array(report["y"])
    colours = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:orange", "ff_cold": "tab:cyan", "ff_hot": "tab:red", "ss_27c": "tab:purple"}
    styles = {"rsnm_h_mv": "dotted", "rsnm_l_mv": "dashed", "wsnm_mv": "solid"}
    figure, axis = plt.subplots(figsize=(9, 6))
    for condition in report["conditions"]:
        for name, style in styles.items():
            values = np.array([[report["snm"][f"{condition} {x:.4f} {y:.4f}"][name] for x in xs] for y in ys])
            if values.min() < 0 < values.max():
                axis.contour(xs, ys, values, levels=[0], colors=colours[condition], linestyles=style, linewidths=1.2)
        axis.plot([], [], color=colours[condition], label=condition)
    for name, style in styles.items():
        axis.plot([], [], color="grey", linestyle=style, label=name.replace("_mv", "").upper().replace("RSNM_H", "RSNM(H)").replace("RSNM_L", "RSNM(L)") + " = 0")

    # The two ring conditions share their grid, so their markers sit a little apart.
    for condition, marker, offset in zip(report["ring_conditions"], ("o", "s"), (-0.025, 0.025)):
        for x0 in report["ring_x"]:
            for y in report["ring_y"]:
                started = report["ring"][f"{condition} {x0:.4f} {y:.4f}"]
                x = x0 + offset
                if started in ("failed", None):
                    axis.scatter([x], [y], marker="x", s=40, color=colours[condition])
                    continue
                face = "none" if started == 16 else colours[condition]
                axis.scatter([x], [y], marker=marker, s=40, facecolors=face, edgecolors=colours[condition])
        axis.scatter([], [], marker=marker, facecolors="none", edgecolors=colours[condition], label=f"ring starts, {condition}")
    axis.scatter([], [], marker="o", facecolors="grey", edgecolors="grey", label="ring does not start from every preset")
    axis.scatter([], [], marker="x", color="grey", label="ring run failed to simulate")

    x0, y0 = report["design"]
    (gx, gy), (wx, wy) = report["guard_step"], report["weak_step"]
    axis.plot([x0], [y0], "k*", markersize=14, label="design point")
    axis.annotate("", xy=(x0 + gx, y0 + gy), xytext=(x0, y0), arrowprops=dict(arrowstyle="->", color="green", lw=2))
    axis.annotate("", xy=(x0 + 2 * gx, y0 + 2 * gy), xytext=(x0 + gx, y0 + gy), arrowprops=dict(arrowstyle="->", color="green", lw=2))
    axis.annotate("", xy=(x0 + wx, y0 + wy), xytext=(x0, y0), arrowprops=dict(arrowstyle="->", color="brown", lw=2))
    axis.plot([], [], color="green", lw=2, label="one and two guard steps")
    axis.plot([], [], color="brown", lw=2, label="pullup_weak step")
    axis.set_xlabel("latch pull-down starving width / inverter pull-down")
    axis.set_ylabel("latch pull-up starving width / inverter pull-up")
    axis.set_title("Design margin diagram, SNM stage, codes 0, trim_default and 15 (schematic)")
    axis.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "dmd")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--x", type=float, nargs=3, default=(0.05, 1.45, 8), metavar=("FIRST", "LAST", "COUNT"))
    parser.add_argument("--y", type=float, nargs=3, default=(0.7, 3.1, 7), metavar=("FIRST", "LAST", "COUNT"))
    parser.add_argument("--ring-x", type=float, nargs=3, default=(0.14, 1.34, 3), metavar=("FIRST", "LAST", "COUNT"))
    parser.add_argument("--ring-y", type=float, nargs=3, default=(1.1, 2.5, 3), metavar=("FIRST", "LAST", "COUNT"))
    parser.add_argument("--conditions", nargs="+", default=list(SNM_CONDITIONS), choices=list(SNM_CONDITIONS))
    parser.add_argument("--ring-conditions", nargs="*", default=list(RING_CONDITIONS), choices=list(RING_CONDITIONS))
    parser.add_argument("--png", type=Path, default=ROOT / "doc" / "margin_diagram.png")
    parser.add_argument("--replot", action="store_true", help="draw the PNG again from dmd.json and the ring run folders")
    arguments = parser.parse_args(argv)
    out = arguments.out.resolve()
    if arguments.replot:
        report = json.loads((out / "dmd.json").read_text())
        for key in report["ring"]:
            condition, x, y = key.split()
            report["ring"][key] = ring_outcome(out / "runs" / f"ring_{condition}_{float(x):.3f}_{float(y):.3f}")
        (out / "dmd.json").write_text(json.dumps(report, indent=1))
        plot(report, arguments.png)
        return 0
    (out / "runs").mkdir(parents=True, exist_ok=True)

    def axis(values):
        return [float(value) for value in np.linspace(values[0], values[1], int(values[2]))]

    try:
        runner = Runner(out, arguments.jobs)
        design = design_point(runner.latch, runner.inverter)
        guard_step, weak_step = steps(runner.latch, runner.inverter)
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
        report = {"commit": commit or "unknown", "conditions": arguments.conditions, "ring_conditions": arguments.ring_conditions, "design": design, "guard_step": guard_step, "weak_step": weak_step,
                  "x": axis(arguments.x), "y": axis(arguments.y), "ring_x": axis(arguments.ring_x), "ring_y": axis(arguments.ring_y)}
        report["snm"] = runner.grid(runner.snm, arguments.conditions, report["x"], report["y"])
        report["ring"] = runner.grid(runner.ring, arguments.ring_conditions, report["ring_x"], report["ring_y"])
    except MeasureError as error:
        print(f"dmd: error: {error}", file=sys.stderr)
        return 2
    (out / "dmd.json").write_text(json.dumps(report, indent=1))
    plot(report, arguments.png)
    print(f"dmd: {len(report['snm'])} SNM runs and {len(report['ring'])} ring runs, {out / 'dmd.json'}, {arguments.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
