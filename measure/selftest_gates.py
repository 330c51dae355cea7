import sys

import numpy as np

from . import MeasureError, VoidRun, run
from .edges import crossings
from .selftest import mean_frequency
from .wavefile import read, read_info, time_axis

RING = "xlogic.ring_clock"
SETTLED = "xlogic.settled"
DIVIDED = "xlogic.prescale_1"
COLUMNS = ("time", "st_start", "st_clk", RING, SETTLED, DIVIDED)

RATIO = 4

# A run must show this many gated ring cycles after st_start to be judged, and a settle
# or a divided edge that it never shows is then printed as this many cycles.
WATCHED_CYCLES = 40
NEVER = 999


def settle_cycles(ring_rises, settled_rises):
    """Gated ring cycles up to the first rise of settled, or NEVER."""
    if settled_rises.size == 0:
        return NEVER
    return int(np.count_nonzero(ring_rises < settled_rises[0]))


def divide_cycles(ring_rises, divided_rises):
    """Ring cycles in the divided clock's period that is farthest from RATIO, or NEVER.

    Each period runs from one divided rise to the next. After the last divided rise
    the run must show no more than RATIO ring rises.
    """
    if divided_rises.size < 2:
        return NEVER
    counts = [int(np.count_nonzero((ring_rises > low) & (ring_rises <= high)))
              for low, high in zip(divided_rises, divided_rises[1:])]
    tail = int(np.count_nonzero(ring_rises > divided_rises[-1]))
    if tail > RATIO:
        counts.append(tail)
    return max(counts, key=lambda count: (abs(count - RATIO), count))


def measure(directory):
    """Figures of one run folder: info.txt (vdd) and gates_trace.txt."""
    vdd = read_info(directory / "info.txt", ["vdd"])["vdd"]
    path = directory / "gates_trace.txt"
    trace = read(path, COLUMNS)
    time = time_axis(path, trace)

    starts = crossings(time, trace["st_start"], vdd / 2, "rise")
    if starts.size == 0:
        raise MeasureError("st_start never rose")
    start = starts[0]
    if np.interp(start, time, trace[SETTLED]) > 0.2 * vdd:
        raise VoidRun("settled was not low at st_start, so the reset did not act")

    def rises(name):
        edges = crossings(time, trace[name], vdd / 2, "rise")
        return edges[edges > start]

    ring = rises(RING)
    if ring.size < WATCHED_CYCLES:
        raise VoidRun(f"the gated ring clock rose {ring.size} times after st_start, "
                      f"fewer than the {WATCHED_CYCLES} that a run is judged on")
    frequency = mean_frequency(time, trace["st_clk"], vdd, start, time[-1])
    return [("settle_cycles", str(settle_cycles(ring, rises(SETTLED)))),
            ("divide_cycles", str(divide_cycles(ring, rises(DIVIDED)))),
            ("ring_mhz", f"{frequency / 1e6:.1f}")]


if __name__ == "__main__":
    sys.exit(run("measure.selftest_gates", measure))
