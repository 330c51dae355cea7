"""Plot of the four buffered phases and ring nodes from a quadrature run folder."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.wavefile import read, read_info, time_axis  # noqa: E402

PHASES = ("ph0", "ph90", "ph180", "ph270")
NODES = ("n1", "n4", "n3", "n2")


def main(folder, output, corner="tt"):
    found = sorted(Path(folder).rglob("phases.dat"))
    if len(found) != 1:
        sys.exit(f"plot_phases: expected one phases.dat under {folder}, found {len(found)}")
    path = found[0]
    data = read(path, ("time", *PHASES, *NODES))
    info = read_info(path.parent / "info.txt", ("vdd", "settle_ns"))
    t = time_axis(path, data) * 1e9
    shown = t >= t[-1] - 6.0

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5.5))
    for name in NODES:
        top.plot(t[shown], data[name][shown], label=name)
    # Phases are stacked one supply apart, so each edge can be told from its neighbours.
    step = 1.25 * info["vdd"]
    for index, name in enumerate(PHASES):
        bottom.plot(t[shown], data[name][shown] + step * (len(PHASES) - 1 - index), label=name)
    bottom.set_yticks([step * index for index in range(len(PHASES))], labels=PHASES[::-1])
    top.set_ylabel("ring node (V)")
    bottom.set_ylabel(f"phase output, {info['vdd']:.2f} V each")
    bottom.set_xlabel("time (ns)")
    top.set_title(f"Edequa at {corner}, {info['vdd']:.2f} V, extracted core")
    top.legend(loc="upper right", ncol=4, fontsize=8)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: plot_phases.py RUN_FOLDER OUTPUT_PNG [CORNER]")
    main(*sys.argv[1:])
