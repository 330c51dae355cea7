import numpy as np

from . import MeasureError
from .edges import crossings

MIN_SWING = 0.5  # of vdd, over the last period


def last_edge(t, v, level, direction, start, stop=np.inf):
    times = crossings(t, v, level, direction)
    times = times[(times >= start) & (times <= stop)]
    if times.size == 0:
        raise MeasureError(f"no {direction} through {level:.3f} V from {start:.4g} to {stop:.4g} s")
    return times[-1]


def nearest_edge(t, v, level, direction, moment):
    times = crossings(t, v, level, direction)
    if times.size == 0:
        raise MeasureError(f"no {direction} through {level:.3f} V")
    return times[np.argmin(np.abs(times - moment))]


def follow_delay(t, source, source_edge, out, out_edge, level, start):
    """Delay from the latest source crossing of source_edge to the last out crossing of out_edge after start."""
    edge = last_edge(t, out, level, out_edge, start)
    before = crossings(t, source, level, source_edge)
    before = before[before < edge]
    if before.size == 0:
        raise MeasureError(f"no source {source_edge} before the output {out_edge} at {edge:.4g} s")
    return edge - before[-1]


def stage_delays(t, inverter_input, latch_input, out, vdd, period):
    """Rising and falling delays (s) of one ring stage in a window that ends half a period before the run.

    The output rises through the inverter, timed from the falling inverter input before it,
    and falls when the latch input rises, timed from the nearest rising latch input (the
    fall may lead it). The window stops half a period short of the end, so that the nearest
    latch input edge lies inside the run. The latest inverter input edge before the output
    rise must be a fall.
    """
    start, stop = t[-1] - 1.6 * period, t[-1] - 0.5 * period
    if start <= t[0]:
        raise MeasureError(f"the run of {t[-1] - t[0]:.4g} s is shorter than 1.6 periods of {period:.4g} s")
    inside = (t >= start) & (t <= stop)
    swing = np.ptp(out[inside])
    if swing < MIN_SWING * vdd:
        raise MeasureError(f"the output swings {swing:.3f} V over the last period, under {MIN_SWING:.0%} of {vdd} V")

    half = vdd / 2
    rise = last_edge(t, out, half, "rise", start, stop)
    falls = crossings(t, inverter_input, half, "fall")
    rises = crossings(t, inverter_input, half, "rise")
    falls, rises = falls[falls < rise], rises[rises < rise]
    if falls.size == 0:
        raise MeasureError(f"no inverter input fall before the output rise at {rise:.4g} s")
    if rises.size and rises[-1] > falls[-1]:
        raise MeasureError(f"the output rise at {rise:.4g} s follows an inverter input rise: the stage does not invert")
    fall = last_edge(t, out, half, "fall", start, stop)
    return rise - falls[-1], fall - nearest_edge(t, latch_input, half, "rise", fall)


def loop_period(t, v, level, start, periods=2, settled=5e-3):
    """Mean period (s) of the last whole periods of v after start; the last two must agree within settled."""
    rises = crossings(t, v, level, "rise")
    rises = rises[rises > start]
    if rises.size < periods + 1 or periods < 2:
        raise MeasureError(f"{rises.size} rising crossings after {start:.4g} s, {periods + 1} needed (2 periods or more)")
    steps = np.diff(rises[-periods - 1:])
    if abs(steps[-1] - steps[-2]) > settled * steps.mean():
        raise MeasureError(f"the last periods {steps[-2] * 1e12:.1f} and {steps[-1] * 1e12:.1f} ps differ by more "
                           f"than {settled:.1%}: not settled")
    return float(steps.mean())
