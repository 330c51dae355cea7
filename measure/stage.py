import numpy as np

from . import MeasureError
from .edges import crossings

MIN_SWING = 0.5  # of vdd, over the last period


def last_edge(t, v, level, direction, start):
    times = crossings(t, v, level, direction)
    times = times[times >= start]
    if times.size == 0:
        raise MeasureError(f"no {direction} through {level:.3f} V after {start:.4g} s")
    return times[-1]


def nearest_edge(t, v, level, direction, moment):
    times = crossings(t, v, level, direction)
    if times.size == 0:
        raise MeasureError(f"no {direction} through {level:.3f} V")
    return times[np.argmin(np.abs(times - moment))]


def stage_delays(t, inverter_input, latch_input, out, vdd, period):
    """Rising and falling delays (s) of one ring stage over the last period of a run.

    The output rises through the inverter, timed from the falling inverter input before it,
    and falls when the latch input rises, timed from the nearest rising latch input (the
    fall may lead it). The latest inverter input edge before the output rise must be a fall.
    """
    start = t[-1] - period
    if start <= t[0]:
        raise MeasureError(f"the run of {t[-1] - t[0]:.4g} s is shorter than one period of {period:.4g} s")
    swing = np.ptp(out[t >= start])
    if swing < MIN_SWING * vdd:
        raise MeasureError(f"the output swings {swing:.3f} V over the last period, under {MIN_SWING:.0%} of {vdd} V")

    half = vdd / 2
    rise = last_edge(t, out, half, "rise", start)
    falls = crossings(t, inverter_input, half, "fall")
    rises = crossings(t, inverter_input, half, "rise")
    falls, rises = falls[falls < rise], rises[rises < rise]
    if falls.size == 0:
        raise MeasureError(f"no inverter input fall before the output rise at {rise:.4g} s")
    if rises.size and rises[-1] > falls[-1]:
        raise MeasureError(f"the output rise at {rise:.4g} s follows an inverter input rise: the stage does not invert")
    fall = last_edge(t, out, half, "fall", start)
    return rise - falls[-1], fall - nearest_edge(t, latch_input, half, "rise", fall)


def retimed_shape(t, v, level, period, new_period, new_fall, points):
    """The last whole period of v from a rising crossing of level, retimed onto new_period.

    The high part (rising to falling crossing) is stretched onto 0 to new_fall and the low
    part onto new_fall to new_period, each linearly, and the result sampled at points equal
    steps. Where the new timing equals the old one this is a plain copy.
    """
    if points < 8:
        raise ValueError("a period needs at least 8 points")
    if not 0 < new_fall < new_period:
        raise MeasureError(f"the falling crossing at {new_fall:.4g} s lies outside the period of {new_period:.4g} s")
    rises = crossings(t, v, level, "rise")
    rises = rises[(rises >= t[0]) & (rises <= t[-1] - period)]
    if rises.size == 0:
        raise MeasureError("no rising crossing a whole period before the end of the run")
    rise = rises[-1]
    falls = crossings(t, v, level, "fall")
    falls = falls[(falls > rise) & (falls < rise + period)]
    if falls.size != 1:
        raise MeasureError(f"{falls.size} falling crossings in the period from {rise:.4g} s, one expected")
    fall = falls[0]

    moments = new_period * np.arange(points) / points
    high = moments < new_fall
    old = np.where(high, rise + moments / new_fall * (fall - rise),
                   fall + (moments - new_fall) / (new_period - new_fall) * (rise + period - fall))
    return np.interp(old, t, v)


def periodic(shape, period, shift):
    """Times over one period and the periodic shape delayed by shift (s), closed for a repeated PWL."""
    shape = np.asarray(shape, dtype=float)
    points = shape.size
    phase = np.arange(points + 1) / points
    delayed = np.interp((phase - shift / period) % 1.0, np.arange(points + 1) / points, np.append(shape, shape[0]))
    return phase * period, delayed
