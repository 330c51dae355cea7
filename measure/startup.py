import sys
from dataclasses import dataclass

import numpy as np

from . import MeasureError, VoidRun, run
from .edges import crossings, last_swing, trailing_swing
from .wavefile import read, read_info, time_axis

NODES = ("n1", "n2", "n3", "n4")
PAIRS = (("n1", "n3"), ("n2", "n4"))  # the two latches
PHASES = ("ph0", "ph90", "ph180", "ph270")
COLUMNS = ("time", *NODES, *PHASES, "i_viref")
STATES = 16

START_CYCLES = 40
FULL_SWING = 0.90  # of vdd
STATIC_SWING = 0.05  # of vdd, peak to peak over the tail
STATIC_DRIFT = 0.01  # of vdd, straight-line drift over the tail
LATCH_SPLIT = 0.5  # of vdd, between the two nodes of a latch
BIAS_CURRENT = 5e-6  # A


@dataclass
class Outcome:
    kind: str  # started, halted or neither
    note: str
    cycles: float = np.nan
    swing_pct: float = np.nan
    held_low: float = np.nan  # V, highest low node of a halted state
    held_high: float = np.nan  # V, lowest high node of a halted state


def ordered_edges(t, phases, vdd, since):
    """Rising phase edges after since, from the last break of the ring order on, and whether it broke."""
    edges = sorted(
        (time, index)
        for index, v in enumerate(phases)
        for time in crossings(t, v, vdd / 2, "rise")
        if time > since
    )
    order = [index for _, index in edges]
    breaks = [position + 1 for position, (first, second) in enumerate(zip(order, order[1:]))
              if (second - first) % 4 != 1]
    times = [time for time, _ in edges]
    return times[breaks[-1]:] if breaks else times, bool(breaks)


def ring_period(t, phase, vdd, since, nominal):
    """Period of the running ring from its last rising phase edges; the nominal one where it runs faster
    or has too few edges."""
    rises = crossings(t, phase, vdd / 2, "rise")
    rises = rises[rises > since]
    if rises.size < 3:
        return nominal
    return max(nominal, float(np.median(np.diff(rises[-4:]))))


def start_outcome(t, data, vdd, release, freq):
    # A guarded ring near its halt runs several times slower than the trimmed one, so swing and
    # edges are judged over its own period where that is the longer.
    nominal = 1 / freq
    period = ring_period(t, data[PHASES[0]], vdd, release, nominal)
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
    # The phases must run in order up to the end of the file, so a ring that
    # swings and then latches is no start. A guarded ring near its halt breaks
    # the order once when it falls from its fast mode into its slow one, so the
    # order is judged from its last break, which needs two whole cycles after it.
    edges, broken = ordered_edges(t, [data[name] for name in PHASES], vdd, full_time)
    # Two whole cycles are needed, or one where the file ends sooner and the
    # order never broke. A quarter period is left for an edge still crossing
    # at the end of the file.
    whole = (len(edges) - 1) // 4
    needed = 2 if broken or (edges and t[-1] - edges[0] >= 2.25 * period) else 1
    if whole < needed:
        if broken:
            return Outcome("neither", f"phase order broken at {edges[0] * 1e9:.3f} ns, "
                                      f"{max(whole, 0)} whole cycles in order after it")
        return Outcome("neither", f"{max(whole, 0)} whole phase cycles after full swing, {needed} needed")
    if t[-1] - edges[-1] > period:
        return Outcome("neither", f"phases stop at {edges[-1] * 1e9:.3f} ns")

    swing = min(last_swing(t, v, period) for v in nodes) / vdd * 100
    note = f"full swing after {cycles:.2f} cycles, swing {swing:.1f}%"
    if broken:
        note += f", in order again from {edges[0] * 1e9:.3f} ns"
    if period > 1.5 * nominal:
        note += f", running at {1e-6 / period:.1f} MHz"
    return Outcome("started", note, cycles, swing)


def halt_outcome(t, data, vdd, release, freq):
    span = max(0.2 * (t[-1] - t[0]), 2 / freq)
    if t[-1] - span < release:
        return Outcome("neither", "too short after release to judge a halt")
    tail = t >= t[-1] - span

    # STATIC NODES
    # Noise moves a held node a little, so the peak-to-peak bound is loose and a
    # straight-line fit catches a node creeping slowly between levels.
    levels = {}
    for name in NODES:
        part = data[name][tail]
        if np.ptp(part) >= STATIC_SWING * vdd:
            return Outcome("neither", f"{name} moves by {np.ptp(part) / vdd * 100:.1f}% of vdd at the end")
        drift = np.polyfit(t[tail] - t[tail][0], part, 1)[0] * span
        if abs(drift) >= STATIC_DRIFT * vdd:
            return Outcome("neither", f"{name} drifts by {drift * 1e3:+.1f} mV over the last {span * 1e9:.1f} ns")
        levels[name] = float(part.mean())
    held = " ".join(f"{levels[name]:.3f}" for name in NODES)

    # SPLIT LATCHES
    # Near the WSNM boundary the held levels are ratioed some 0.1 V off the rails, so
    # each latch is judged by its split across the trip point, not by rail bands.
    for pair in PAIRS:
        low, high = sorted(levels[name] for name in pair)
        if not low < vdd / 2 < high or high - low < LATCH_SPLIT * vdd:
            return Outcome("neither", f"{pair[0]}, {pair[1]} held at {levels[pair[0]]:.3f} and {levels[pair[1]]:.3f} V, "
                                      f"not split across {vdd / 2:.3f} V by half the supply")
    pattern = "".join("1" if levels[name] > vdd / 2 else "0" for name in NODES)

    for name in PHASES:
        edges = [crossings(t[tail], data[name][tail], vdd / 2, direction).size for direction in ("rise", "fall")]
        if sum(edges):
            return Outcome("neither", f"latched n1..n4 = {pattern} but {name} still has edges at the end")
    current = np.abs(data["i_viref"][tail]).min()
    if current <= BIAS_CURRENT:
        return Outcome("neither", f"halted n1..n4 = {pattern} but reference current only {current * 1e6:.2f} uA")

    lows = [min(levels[name] for name in pair) for pair in PAIRS]
    highs = [max(levels[name] for name in pair) for pair in PAIRS]
    return Outcome("halted", f"halted n1..n4 = {pattern}, held at {held} V, reference current {current * 1e6:.2f} uA",
                   held_low=max(lows), held_high=min(highs))


def classify(t, data, vdd, release, freq):
    started = start_outcome(t, data, vdd, release, freq)
    if started.kind == "started":
        return started
    halted = halt_outcome(t, data, vdd, release, freq)
    if halted.kind == "halted":
        return halted
    return Outcome("neither", f"{started.note}; {halted.note}")


def preset_outcomes(directory):
    """The outcome of every preset run in a run folder, in preset order."""
    info = read_info(directory / "info.txt", ("vdd", "release_ns", "freq_mhz"))
    vdd, release, freq = info["vdd"], info["release_ns"] * 1e-9, info["freq_mhz"] * 1e6
    if vdd <= 0 or freq <= 0:
        raise MeasureError(f"{directory / 'info.txt'}: vdd and freq_mhz must be positive")

    outcomes = []
    for state in range(STATES):
        path = directory / f"preset_{state:02d}.dat"
        data = read(path, COLUMNS)
        outcomes.append(classify(time_axis(path, data), data, vdd, release, freq))
    return outcomes


def measure(directory):
    outcomes = preset_outcomes(directory)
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
    halted = [outcome for outcome in outcomes if outcome.kind == "halted"]
    if halted:
        figures.append(("worst_held_low_v", f"{max(outcome.held_low for outcome in halted):.3f}"))
        figures.append(("worst_held_high_v", f"{min(outcome.held_high for outcome in halted):.3f}"))
    return figures


if __name__ == "__main__":
    sys.exit(run("measure.startup", measure))
