import sys

import numpy as np

from . import MeasureError, run
from .edges import crossings
from .wavefile import read, read_info, time_axis

TARGET = 500e6  # Hz
CODES = 16
SETTLE_EDGES = 1  # rising n1 edges dropped after release
MIN_PERIODS = 2


def whole_periods(t, v, vdd, release):
    """Rising n1 crossings of vdd/2 that bound the whole periods after settling, or None."""
    edges = crossings(t, v, vdd / 2, "rise")
    edges = edges[edges > release][SETTLE_EDGES:]
    if edges.size < MIN_PERIODS + 1:
        return None
    return edges


def frequency(edges):
    return (edges.size - 1) / (edges[-1] - edges[0])


def mean_power(t, current, vdd, start, stop):
    """vdd times the mean supply current from start to stop, with current drawn from the supply positive."""
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"power window {start:g} to {stop:g} s lies outside the waveform")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, current)], current[inside], [np.interp(stop, t, current)]))
    charge = np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2)
    return vdd * charge / (stop - start)


def best_code(freqs, target=TARGET):
    """Code with the frequency nearest target, the lower code on a tie; dead codes (0 Hz) never win."""
    freqs = np.asarray(freqs, dtype=float)
    running = np.flatnonzero(freqs > 0)
    if running.size == 0:
        raise MeasureError("no code oscillates")
    errors = np.abs(freqs[running] - target)
    return int(running[np.argmin(errors)])


def largest_step(freqs):
    """Largest frequency step between adjacent codes in % of the lower of the two, or None with a dead code."""
    freqs = np.asarray(freqs, dtype=float)
    if freqs.size < 2 or (freqs <= 0).any():
        return None
    low = np.minimum(freqs[:-1], freqs[1:])
    return float(np.max(np.abs(np.diff(freqs)) / low) * 100)


def code_point(path, vdd, release, stop):
    """Frequency (Hz) and power (W) of one code's run; frequency 0 where the ring does not oscillate."""
    data = read(path, ("time", "n1", "i_vdd"))
    t = time_axis(path, data)
    if t[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"{path}: the run ends at {t[-1] * 1e9:.3f} ns, short of {stop * 1e9:.3f} ns")
    edges = whole_periods(t, data["n1"], vdd, release)
    if edges is None:
        swing = np.ptp(data["n1"][t > release])
        return 0.0, None, f"fewer than {SETTLE_EDGES + MIN_PERIODS + 1} rising n1 edges after release, n1 swing {swing:.3f} V"
    power = mean_power(t, -data["i_vdd"], vdd, edges[0], edges[-1])
    if power <= 0:
        raise MeasureError(f"{path}: the supply delivers no power ({power * 1e6:.1f} uW)")
    return frequency(edges), power, None


def settled_candidates(best):
    """Codes first run again after the bias has settled: the sweep's best and its neighbours."""
    return [code for code in (best - 1, best, best + 1) if 0 <= code < CODES]


def settled_choice(points):
    """Best settled code, and its neighbours that have no settled run yet."""
    codes = sorted(points)
    best = codes[best_code([points[code][0] for code in codes])]
    missing = [code for code in (best - 1, best + 1) if 0 <= code < CODES and code not in points]
    return best, missing


def settled_points(directory, vdd, report=True):
    """Frequency and power of every code with a long run, measured after settle_ns."""
    info = read_info(directory / "settled.txt", ("settle_ns", "stop_ns"))
    settle, stop = info["settle_ns"] * 1e-9, info["stop_ns"] * 1e-9
    if not 0 < settle < stop:
        raise MeasureError(f"{directory / 'settled.txt'}: needs 0 < settle_ns < stop_ns")
    paths = sorted(directory.glob("settled_code_[0-9][0-9].dat"))
    if not paths:
        raise MeasureError(f"{directory}: no settled run")
    points = {}
    for path in paths:
        code = int(path.stem[-2:])
        if code >= CODES:
            raise MeasureError(f"{path}: no such code")
        freq, power, note = code_point(path, vdd, settle, stop)
        if report and note:
            print(f"code {code:2d} settled: does not oscillate, {note}", file=sys.stderr)
        elif report:
            print(f"code {code:2d} settled: {freq / 1e6:8.2f} MHz {power * 1e6:8.1f} uW", file=sys.stderr)
        points[code] = (freq, power)
    return points


def sweep_points(directory, report=True):
    """Supply and the frequency of every code of the sweep, measured after release; power is only reported."""
    info = read_info(directory / "info.txt", ("vdd", "release_ns", "stop_ns"))
    vdd, release, stop = info["vdd"], info["release_ns"] * 1e-9, info["stop_ns"] * 1e-9
    if vdd <= 0 or not 0 < release < stop:
        raise MeasureError(f"{directory / 'info.txt'}: needs vdd > 0 and 0 < release_ns < stop_ns")

    freqs = []
    for code in range(CODES):
        freq, power, note = code_point(directory / f"code_{code:02d}.dat", vdd, release, stop)
        if report and note:
            print(f"code {code:2d}: does not oscillate, {note}", file=sys.stderr)
        elif report:
            print(f"code {code:2d}: {freq / 1e6:8.2f} MHz {power * 1e6:8.1f} uW", file=sys.stderr)
        freqs.append(freq)
    return vdd, freqs


def measure(directory):
    vdd, freqs = sweep_points(directory)

    # SETTLED BEST CODE
    # The bias settles for some tens of nanoseconds after release, so the sweep reads the
    # ring a few percent slow. The best code and its figures come from the long runs.
    # The best settled code must have settled runs on both sides.
    points = settled_points(directory, vdd)
    best, missing = settled_choice(points)
    if missing:
        raise MeasureError(f"the settled runs do not bracket code {best}: no run of code {', '.join(map(str, missing))}")
    freq, power = points[best]
    figures = [
        ("freq_error_pct", f"{abs(freq - TARGET) / TARGET * 100:.3f}"),
        ("code", str(best)),
        ("freq_mhz", f"{freq / 1e6:.2f}"),
        ("power_uw", f"{power * 1e6:.1f}"),
    ]
    step = largest_step(freqs)
    if step is None:
        print("largest_step_pct not printed: a dead code leaves its step unbounded", file=sys.stderr)
    else:
        figures.append(("largest_step_pct", f"{step:.2f}"))
    if freqs[0] > 0 and freqs[-1] > 0:
        figures.append(("f15_over_f0", f"{freqs[-1] / freqs[0]:.3f}"))
    else:
        print("f15_over_f0 not printed: code 0 or 15 does not oscillate", file=sys.stderr)
    return figures


if __name__ == "__main__":
    sys.exit(run("measure.trim", measure))
