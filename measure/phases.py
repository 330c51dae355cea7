import sys

import numpy as np

from . import MeasureError, run
from .edges import crossings, last_swing
from .wavefile import read, read_info, time_axis

PHASES = ("ph0", "ph90", "ph180", "ph270")
NODES = ("n1", "n2", "n3", "n4")
CYCLES = 5


def cycle_starts(t, v, vdd, settle, cycles=CYCLES):
    edges = crossings(t, v, vdd / 2, "rise")
    edges = edges[edges >= settle]
    if edges.size < cycles + 1:
        raise MeasureError(f"{edges.size} rising edges after {settle * 1e9:.3f} ns, {cycles + 1} needed")
    return edges[-cycles - 1 :]


def frequency(t, v, vdd, settle, cycles=CYCLES):
    """Frequency in Hz from the mean period of the last complete cycles after settle (s)."""
    starts = cycle_starts(t, v, vdd, settle, cycles)
    return cycles / (starts[-1] - starts[0])


def quadrature(t, phases, vdd, settle, cycles=CYCLES):
    """Frequency (Hz), quadrature error (deg) and mean edge spacings (deg) of four phases.

    Each cycle of the first phase must hold exactly one rising edge of each
    other phase, in order, or MeasureError is raised.
    """
    starts = cycle_starts(t, phases[0], vdd, settle, cycles)
    others = [crossings(t, v, vdd / 2, "rise") for v in phases[1:]]
    spacings = np.empty((cycles, 4))
    for cycle, (begin, end) in enumerate(zip(starts[:-1], starts[1:])):
        times = [begin]
        for name, edges in zip(PHASES[1:], others):
            inside = edges[(edges > begin) & (edges < end)]
            if inside.size != 1:
                raise MeasureError(f"{inside.size} rising edges of {name} in the cycle from {begin * 1e9:.3f} ns")
            times.append(inside[0])
        times.append(end)
        steps = np.diff(times)
        if (steps <= 0).any():
            raise MeasureError(f"phase order wrong in the cycle from {begin * 1e9:.3f} ns")
        spacings[cycle] = 360 * steps / (end - begin)

    mean = spacings.mean(axis=0)
    return cycles / (starts[-1] - starts[0]), float(np.abs(mean - 90).max()), mean


def enable_drop(info):
    """Peak enable drop (V), the larger of the pull-up and pull-down side."""
    drops = [info.get(key) for key in ("enable_drop_p_v", "enable_drop_n_v")]
    if None in drops:
        raise MeasureError("info.txt has no enable_drop_p_v or enable_drop_n_v")
    return max(drops)


def measure(directory):
    info = read_info(directory / "info.txt", ("vdd", "settle_ns"))
    vdd, settle = info["vdd"], info["settle_ns"] * 1e-9
    if vdd <= 0:
        raise MeasureError(f"{directory / 'info.txt'}: vdd must be positive")
    path = directory / "phases.dat"
    data = read(path, ("time", *PHASES, *NODES))
    t = time_axis(path, data)

    freq, error, spacings = quadrature(t, [data[name] for name in PHASES], vdd, settle)
    swing = min(last_swing(t, data[name], 1 / freq) for name in NODES) / vdd * 100
    labels = [f"{first}->{second}" for first, second in zip(PHASES, PHASES[1:] + PHASES[:1])]
    print("spacings " + ", ".join(f"{label} {value:.3f} deg" for label, value in zip(labels, spacings)), file=sys.stderr)
    drop = enable_drop(info)
    return [("freq_mhz", f"{freq * 1e-6:.3f}"), ("error_deg", f"{error:.3f}"), ("n_swing_pct", f"{swing:.1f}"),
            ("enable_drop_mv", f"{drop * 1e3:.3f}")]


if __name__ == "__main__":
    sys.exit(run("measure.phases", measure))
