import sys
from dataclasses import dataclass

import numpy as np

from . import MeasureError, VoidRun, run
from .edges import crossings
from .wavefile import read, read_info, time_axis

COUNT_BITS = tuple(f"count{bit}" for bit in range(8))
RESULT_COLUMNS = ("time", "st_start", "done", "pass", *COUNT_BITS)
TRIM_COLUMNS = ("time", "xdut.n1")

# The trim runs start from a running preset, so the first rise may still be short.
FIRST_RISE = 2
LAST_RISE = 5

# After st_done the count must hold for this long before it is read.
READ_DELAY = 1e-9


@dataclass
class SelfTestResult:
    count: int
    passed: int
    done_ns: float


def ring_frequency(time, node, vdd, since=0.0):
    """Ring frequency (Hz) from rising mid-supply crossings after since, or 0 where the ring made too few edges."""
    rises = crossings(time, node, vdd / 2, "rise")
    rises = rises[rises > since]
    if rises.size < LAST_RISE:
        return 0.0
    return (LAST_RISE - FIRST_RISE) / (rises[LAST_RISE - 1] - rises[FIRST_RISE - 1])


def mean_frequency(time, clock, vdd, since, until):
    """Mean frequency (Hz) of the rising mid-supply crossings between two times."""
    rises = crossings(time, clock, vdd / 2, "rise")
    rises = rises[(rises >= since) & (rises <= until)]
    if rises.size < 2:
        raise MeasureError("fewer than two clock edges between st_start and st_done")
    return (rises.size - 1) / (rises[-1] - rises[0])


def logic_level(value, vdd):
    if value < 0.2 * vdd:
        return 0
    if value > 0.8 * vdd:
        return 1
    raise MeasureError(f"level {value:.3f} V is neither 0 nor 1 at vdd {vdd} V")


def value_at(trace, name, when):
    return float(np.interp(when, trace["time"], trace[name]))


def count_at(trace, when, vdd):
    return sum(logic_level(value_at(trace, name, when), vdd) << bit
               for bit, name in enumerate(COUNT_BITS))


def first_rise(trace, name, vdd):
    rises = crossings(trace["time"], trace[name], vdd / 2, "rise")
    return float(rises[0]) if rises.size else None


def unknown_stretches(trace, vdd):
    """Samples where an output bit holds at mid-supply, the level dac_bridge gives an unknown."""
    # A bit passing mid-supply on a 10 ps edge never stays there for two samples.
    stretches = 0
    for name in ("done", "pass", *COUNT_BITS):
        middle = np.abs(trace[name] - vdd / 2) < 0.01 * vdd
        stretches += int(np.count_nonzero(middle[:-1] & middle[1:]))
    return stretches


def read_result_trace(path):
    data = read(path, RESULT_COLUMNS)
    time_axis(path, data)
    return data


def self_test_result(trace, vdd):
    start = first_rise(trace, "st_start", vdd)
    if start is None:
        raise MeasureError("st_start never rose")
    if unknown_stretches(trace, vdd):
        raise MeasureError("an output of the self-test logic is unknown")

    done = first_rise(trace, "done", vdd)
    if done is None:
        raise VoidRun(f"st_done never rose in {trace['time'][-1] * 1e9:.0f} ns")
    read_time = done + READ_DELAY
    end = trace["time"][-1]
    if end < read_time:
        raise MeasureError(f"the trace ends {(read_time - end) * 1e12:.0f} ps before the result can be read")

    count = count_at(trace, read_time, vdd)
    if count_at(trace, end, vdd) != count:
        raise MeasureError("the count moved after st_done")
    passed = logic_level(value_at(trace, "pass", end), vdd)
    return SelfTestResult(count, passed, (done - start) * 1e9)


def measure(directory):
    """Figures of one co-simulation run folder: info.txt (vdd) and selftest_trace.txt."""
    vdd = read_info(directory / "info.txt", ["vdd"])["vdd"]
    path = directory / "selftest_trace.txt"
    trace = read(path, (*RESULT_COLUMNS, "st_clk"))
    time = time_axis(path, trace)
    result = self_test_result(trace, vdd)

    # Ring clock over the whole sequence, a cross-check on the count
    start = first_rise(trace, "st_start", vdd)
    clock = mean_frequency(time, trace["st_clk"], vdd, start, start + result.done_ns * 1e-9)
    return [("count", str(result.count)), ("pass", str(result.passed)),
            ("done_ns", f"{result.done_ns:.1f}"), ("clock_mhz", f"{clock / 1e6:.1f}")]


if __name__ == "__main__":
    sys.exit(run("measure.selftest", measure))
