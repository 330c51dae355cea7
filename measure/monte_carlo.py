"""Mean, sigma and worst sample of the Monte Carlo figures from a signoff sim folder."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import MeasureError

# FIGURES
# Each figure is judged by its worst sample: the largest error, the smallest margin.
FIGURES = (
    ("quadrature", "error_deg", "deg", max),
    ("snm", "margin_mv", "mV", min),
    ("snm", "rsnm_h_mv", "mV", min),
    ("snm", "rsnm_l_mv", "mV", min),
    ("snm", "wsnm_mv", "mV", min),
)
CORNERS = ("ss_cold", "ss_hot")
LOGS = ("run.log", "post.log", "command.log")
PRINTED = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)
SAMPLE = re.compile(r"^(?P<corner>.+)_sample_(?P<number>\d+)$")


def printed_figures(folder):
    """The 'name = number' lines of one run's logs."""
    figures = {}
    logs = [folder / name for name in LOGS if (folder / name).is_file()]
    if not logs:
        raise MeasureError(f"{folder}: no run.log or post.log")
    for log in logs:
        for name, text in PRINTED.findall(log.read_text(errors="replace")):
            try:
                figures[name] = float(text)
            except ValueError:
                raise MeasureError(f"{log}: {name} = {text} is not a number") from None
    return figures


def sample_folders(bench_folder, corner):
    """Sample run folders of one corner at the bench's own settings, by sample number."""
    folders = {}
    for folder in bench_folder.iterdir() if bench_folder.is_dir() else ():
        found = SAMPLE.match(folder.name)
        if folder.is_dir() and found and found["corner"] == corner:
            folders[int(found["number"])] = folder
    return [folders[number] for number in sorted(folders)]


def collect(out, corners=CORNERS, figures=FIGURES):
    """Samples of every figure at every corner: {(bench, figure, corner): array}."""
    values = {}
    for bench, figure, _, _ in figures:
        for corner in corners:
            folders = sample_folders(out / "spec" / bench, corner)
            if not folders:
                raise MeasureError(f"{out / 'spec' / bench}: no sample runs at {corner}")
            samples = []
            for folder in folders:
                printed = printed_figures(folder)
                if figure not in printed:
                    raise MeasureError(f"{folder}: {bench} printed no {figure}")
                samples.append(printed[figure])
            values[bench, figure, corner] = np.array(samples)
    return values


def statistics(samples, worst):
    """Count, mean, sigma (n - 1) and worst of one figure's samples."""
    samples = np.asarray(samples, dtype=float)
    if samples.size < 2:
        raise MeasureError(f"{samples.size} samples, at least 2 needed for a sigma")
    if not np.isfinite(samples).all():
        raise MeasureError("a sample is NaN or infinite")
    return {"count": samples.size, "mean": float(samples.mean()), "sigma": float(samples.std(ddof=1)),
            "worst": float(worst(samples))}


# REPORT

def netlist_kind(out):
    netlists = list((out / "netlists").glob("*.spice"))
    if not netlists:
        return "netlist unknown"
    return "schematic" if all(path.name.endswith(".schematic.spice") for path in netlists) else "extracted layout"


def commit():
    try:
        result = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True,
                                cwd=Path(__file__).resolve().parents[1], check=True)
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return result.stdout.strip()


def table(values, corners=CORNERS, figures=FIGURES):
    rows = ["| Figure | Corner | Samples | Mean | Sigma | Worst | Unit |", "|---|---|---:|---:|---:|---:|---|"]
    for bench, figure, unit, worst in figures:
        for corner in corners:
            found = statistics(values[bench, figure, corner], worst)
            rows.append(f"| {bench}.{figure} | {corner} | {found['count']} | {found['mean']:.3f} | "
                        f"{found['sigma']:.3f} | {found['worst']:.3f} | {unit} |")
    return "\n".join(rows)


def report(values, command, source, plot_name, corners=CORNERS, figures=FIGURES):
    counts = {values[key].size for key in values}
    count = counts.pop() if len(counts) == 1 else "unequal numbers of"
    benches = sorted({bench for bench, *_ in figures})
    names = " and ".join({"quadrature": "quadrature", "snm": "SNM"}[bench] for bench in benches)
    plural = "benches" if len(benches) > 1 else "bench"
    closing = (f"The histogram of the quadrature error is in {plot_name}." if "quadrature" in benches
               else "The quadrature bench was not part of this run, so no histogram was drawn.")
    return f"""# Monte Carlo

This file is written by measure/monte_carlo.py from `{command}` on {source}. It holds {count} mismatch samples
per corner of the {names} {plural} at {' and '.join(corners)}. Worst is the largest quadrature error
and the smallest margin or SNM. Sigma is the sample standard deviation.

{table(values, corners, figures)}

{closing}
"""


def histogram(values, path, corners=CORNERS):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.5))
    for corner in corners:
        axes.hist(values["quadrature", "error_deg", corner], bins=20, alpha=0.6, label=corner)
    axes.set_xlabel("quadrature error (deg)")
    axes.set_ylabel("samples")
    axes.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.monte_carlo")
    parser.add_argument("out", type=Path, help="the --out folder of signoff sim")
    parser.add_argument("markdown", type=Path)
    parser.add_argument("plot", type=Path)
    parser.add_argument("--command", default="make monte_carlo")
    parser.add_argument("--benches", nargs="+", choices=("quadrature", "snm"), default=["quadrature", "snm"])
    arguments = parser.parse_args(argv)
    figures = tuple(entry for entry in FIGURES if entry[0] in arguments.benches)
    try:
        values = collect(arguments.out, figures=figures)
        text = report(values, arguments.command, f"{commit()}, {netlist_kind(arguments.out)}", arguments.plot.name,
                      figures=figures)
    except MeasureError as error:
        print(f"measure.monte_carlo: error: {error}", file=sys.stderr)
        return error.status
    arguments.markdown.write_text(text)
    if "quadrature" in arguments.benches:
        histogram(values, arguments.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
