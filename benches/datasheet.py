import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from measure import MeasureError
from model.edequa_model import TableError, frequency_mhz
from measure.startup import STATES, preset_outcomes
from measure.trim import CODES, settled_points, sweep_points

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
DPI = 80


def only_folder(root, pattern):
    found = sorted(path for path in Path(root).rglob(pattern) if path.is_dir())
    if len(found) != 1:
        raise MeasureError(f"expected one run folder {pattern} under {root}, found {len(found)}")
    return found[0]


# FREQUENCY AGAINST CODE

def frequency_curves(trim_root):
    """Per corner, the sweep frequencies of all codes and the settled ones of the codes around the best."""
    curves = {}
    for corner in CORNERS:
        folder = only_folder(trim_root, corner)
        vdd, sweep = sweep_points(folder, report=False)
        settled = settled_points(folder, vdd, report=False)
        curves[corner] = (vdd, sweep, {code: freq for code, (freq, _) in settled.items()})
    return curves


def frequency_plot(curves, output):
    figure, axis = plt.subplots(figsize=(7, 4.5))
    for corner, (vdd, sweep, settled) in curves.items():
        line, = axis.plot(range(CODES), [freq / 1e6 for freq in sweep], marker=".", label=f"{corner}, {vdd:.2f} V")
        axis.plot(list(settled), [freq / 1e6 for freq in settled.values()], "o", markerfacecolor="none",
                  color=line.get_color())
        axis.plot(range(CODES), [frequency_mhz(corner, code) for code in range(CODES)], "--", linewidth=1,
                  color=line.get_color())
    axis.axhspan(475, 525, color="grey", alpha=0.15, label="500 MHz within 5%")
    axis.set_xlabel("trim code")
    axis.set_ylabel("frequency (MHz)")
    axis.set_title("Frequency against code: extracted core (dots 1 to 14 ns, rings 60 to 80 ns),\n"
                   "model dashed", fontsize=10)
    axis.set_xticks(range(CODES))
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


def trim_table(curves):
    """Markdown table of the sweep frequency of every code, settled runs in parentheses."""
    lines = ["| Code | " + " | ".join(curves) + " |", "|---:|" + "---:|" * len(curves)]
    for code in range(CODES):
        cells = []
        for _, sweep, settled in curves.values():
            text = f"{sweep[code] / 1e6:.1f}"
            if code in settled:
                text += f" ({settled[code] / 1e6:.1f})"
            cells.append(text)
        lines.append(f"| {code} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


# START-UP BY PRESET

def startup_plot(root, output, corner, noise_scales=(0, 1)):
    """Cycles to full swing of every preset, one bar group for each node noise scale."""
    figure, axis = plt.subplots(figsize=(7, 3.5))
    width = 0.8 / len(noise_scales)
    for index, scale in enumerate(noise_scales):
        folder = only_folder(root, f"{corner}_noise_scale_{float(scale)}_*")
        outcomes = preset_outcomes(folder)
        unstarted = [state for state, outcome in enumerate(outcomes) if outcome.kind != "started"]
        if unstarted:
            raise MeasureError(f"{folder}: presets {unstarted} did not start, no start-up plot")
        axis.bar([state + (index - (len(noise_scales) - 1) / 2) * width for state in range(STATES)],
                 [outcome.cycles for outcome in outcomes], width=width, label=f"node noise x {scale:g}")
    axis.axhline(20, color="tab:red", linestyle="--", label="limit, 20 cycles")
    axis.set_xticks(range(STATES), labels=[f"{state:04b}" for state in range(STATES)], rotation=60, fontsize=8)
    axis.set_xlabel("preset n1 n2 n3 n4")
    axis.set_ylabel("cycles to full swing")
    axis.set_title(f"Start-up from every preset, {corner}, extracted core")
    axis.grid(alpha=0.3, axis="y")
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet curves from the runs of make datasheet")
    parser.add_argument("runs", type=Path)
    parser.add_argument("doc", type=Path)
    args = parser.parse_args(argv)
    try:
        curves = frequency_curves(args.runs / "trim")
        frequency_plot(curves, args.doc / "frequency_code.png")
        print(trim_table(curves))
        startup_plot(args.runs / "startup", args.doc / "startup_presets.png", "ss_cold")
    except (MeasureError, TableError) as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return error.status
    return 0


if __name__ == "__main__":
    sys.exit(main())
