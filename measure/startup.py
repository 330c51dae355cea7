import sys
from dataclasses import dataclass

import numpy as np

from . import MeasureError, VoidRun, run
from .edges import crossings, last_swing, trailing_swing
from .wavefile import read, read_info, time_axis

NODES = ("n1", "n2", "n3", "n4")
PHASES = ("ph0", "ph90", "ph180", "ph270")
COLUMNS = ("time", *NODES, *PHASES, "i_viref")
STATES = 16

START_CYCLES = 40
FULL_SWING = 0.90  # of vdd
STATIC_SWING = 0.05  # of vdd
RAIL_BAND = 0.10  # of vdd
BIAS_CURRENT = 5e-6  # A


@dataclass
class Outcome:
    kind: str  # started, halted or neither
    note: str
    cycles: float = np.nan
    swing_pct: float = np.nan


def ordered_edges(t, phases, vdd, since):
    """Rising phase edges after since, and whether they keep the ring order."""
    edges = sorted(
        (time, index)
        for index, v in enumerate(phases)
        for time in crossings(t, v, vdd / 2, "rise")
        if time > since
    )
    order = [index for _, index in edges]
    in_order = all((second - first) % 4 == 1 for first, second in zip(order, order[1:]))
    return [time for time, _ in edges], in_order


def start_outcome(t, data, vdd, release, freq):
    period = 1 / freq
    nodes = [data[name] for name in NODES]
    full = t >= release
    for v in nodes:
        full &= trailing_swing(t, v, period) >= FULL_SWING * vdd
    if not full.any():
        return Outcome("neither", "no full swing on every node")
    full_time = t[np.argmax(full)]
    cycles = (full_time - release) * freq
    if cycles > START_CYCLES:
        return Outcome("neither", f"full swing only after {cycles:.1f} cycles")

    # PHASE ORDER AFTER FULL SWING
    # The order must hold up to the end of the file, and the phases must
    # still be running there, so a ring that swings and then latches is no start.
    edges, in_order = ordered_edges(t, [data[name] for name in PHASES], vdd, full_time)
    if not in_order:
        return Outcome("neither", f"phase order broken after full swing at {full_time * 1e9:.3f} ns")
    # Two whole cycles are needed, or one where the file ends sooner. A
    # quarter period is left for an edge still crossing at the end of the file.
    whole = (len(edges) - 1) // 4
    needed = 2 if edges and t[-1] - edges[0] >= 2.25 * period else 1
    if whole < needed:
        return Outcome("neither", f"{max(whole, 0)} whole phase cycles after full swing, {needed} needed")
    if t[-1] - edges[-1] > period:
        return Outcome("neither", f"phases stop at {edges[-1] * 1e9:.3f} ns")

    swing = min(last_swing(t, v, period) for v in nodes) / vdd * 100
    return Outcome("started", f"full swing after {cycles:.2f} cycles, swing {swing:.1f}%", cycles, swing)


def halt_outcome(t, data, vdd, release, freq):
    span = max(0.2 * (t[-1] - t[0]), 2 / freq)
    if t[-1] - span < release:
        return Outcome("neither", "too short after release to judge a halt")
    tail = t >= t[-1] - span

    rails = []
    for name in NODES:
        part = data[name][tail]
        if np.ptp(part) >= STATIC_SWING * vdd:
            return Outcome("neither", f"{name} moves by {np.ptp(part) / vdd * 100:.1f}% of vdd at the end")
        if part.max() <= RAIL_BAND * vdd:
            rails.append(0)
        elif part.min() >= (1 - RAIL_BAND) * vdd:
            rails.append(1)
        else:
            return Outcome("neither", f"{name} stuck at {part.mean():.3f} V between the rails")
    pattern = "".join(map(str, rails))
    if rails[0] == rails[2] or rails[1] == rails[3]:
        return Outcome("neither", f"latched n1..n4 = {pattern} without opposite rails")
    current = np.abs(data["i_viref"][tail]).min()
    if current <= BIAS_CURRENT:
        return Outcome("neither", f"halted n1..n4 = {pattern} but reference current only {current * 1e6:.2f} uA")
    return Outcome("halted", f"halted n1..n4 = {pattern}, reference current {current * 1e6:.2f} uA")


def classify(t, data, vdd, release, freq):
    started = start_outcome(t, data, vdd, release, freq)
    if started.kind == "started":
        return started
    halted = halt_outcome(t, data, vdd, release, freq)
    if halted.kind == "halted":
        return halted
    return Outcome("neither", f"{started.note}; {halted.note}")


def measure(directory):
    info = read_info(directory / "info.txt", ("vdd", "release_ns", "freq_mhz"))
    vdd, release, freq = info["vdd"], info["release_ns"] * 1e-9, info["freq_mhz"] * 1e6
    if vdd <= 0 or freq <= 0:
        raise MeasureError(f"{directory / 'info.txt'}: vdd and freq_mhz must be positive")

    outcomes = []
    for state in range(STATES):
        path = directory / f"preset_{state:02d}.dat"
        data = read(path, COLUMNS)
        outcomes.append(classify(time_axis(path, data), data, vdd, release, freq))
    for state, outcome in enumerate(outcomes):
        print(f"preset {state:02d}: {outcome.kind}, {outcome.note}", file=sys.stderr)

    void = [f"{state:02d}" for state, outcome in enumerate(outcomes) if outcome.kind == "neither"]
    if void:
        raise VoidRun(f"preset {', '.join(void)} neither started nor halted, the run is void")

    # FIGURES
    started = {state: outcome for state, outcome in enumerate(outcomes) if outcome.kind == "started"}
    figures = [("started_states", str(len(started))), ("halted_states", str(STATES - len(started)))]
    if len(started) < STATES:
        worst = min(set(range(STATES)) - set(started))
        figures += [("worst_cycles", "999"), ("worst_preset", f"{worst:02d}")]
    else:
        worst = max(started, key=lambda state: started[state].cycles)
        figures += [("worst_cycles", f"{started[worst].cycles:.2f}"), ("worst_preset", f"{worst:02d}")]
    if started:
        swing = min(outcome.swing_pct for outcome in started.values())
        figures.append(("min_swing_pct", f"{swing:.1f}"))
    return figures


if __name__ == "__main__":
    sys.exit(run("measure.startup", measure))
