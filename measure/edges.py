import numpy as np


def crossings(t, v, level, direction="rise"):
    """Times at which v crosses level, linearly interpolated.

    Samples exactly on the level are skipped when deciding the side, so a
    sample that touches the level and turns back is no crossing, and a
    crossing through such a sample is placed at its first on-level sample.
    """
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction must be 'rise' or 'fall', not {direction!r}")
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    side = np.sign(v - level) if direction == "rise" else np.sign(level - v)

    off = np.flatnonzero(side)
    before, after = off[:-1], off[1:]
    hit = (side[before] < 0) & (side[after] > 0)
    before, after = before[hit], after[hit]

    times = t[before] + (level - v[before]) * (t[after] - t[before]) / (v[after] - v[before])
    touching = after - before > 1
    times[touching] = t[before[touching] + 1]
    return times


def last_swing(t, v, span):
    """Peak-to-peak of v over the final span of time."""
    part = v[t >= t[-1] - span]
    return float(part.max() - part.min())


def trailing_swing(t, v, span):
    """Peak-to-peak of v over [t - span, t] at every sample."""
    # Running max and min from a sparse table of power-of-two blocks, so
    # long transients stay vectorised.
    start = np.searchsorted(t, t - span, side="left")
    index = np.arange(t.size)
    level = np.floor(np.log2(index - start + 1)).astype(int)
    highs, lows = [v], [v]
    for power in range(1, level.max() + 1):
        step = 2 ** (power - 1)
        highs.append(np.maximum(highs[-1][:-step], highs[-1][step:]))
        lows.append(np.minimum(lows[-1][:-step], lows[-1][step:]))

    swing = np.empty(t.size)
    for power in np.unique(level):
        pick = level == power
        first, last = start[pick], index[pick] - 2**power + 1
        high = np.maximum(highs[power][first], highs[power][last])
        low = np.minimum(lows[power][first], lows[power][last])
        swing[pick] = high - low
    return swing
