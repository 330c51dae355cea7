import numpy as np
import pytest

from measure import MeasureError
from measure.edges import crossings
from measure.stage import follow_delay, loop_period, stage_delays

VDD = 1.2
PERIOD = 2e-9
STEP = 1e-12
EDGE = 150e-12


def square(t, rise, fall):
    """A periodic 0 to VDD signal with linear edges of EDGE, crossing VDD/2 at rise and fall (s)."""
    high = (fall - rise) % PERIOD
    since = (t - rise) % PERIOD
    since = np.where(since > high + (PERIOD - high) / 2, since - PERIOD, since)
    return VDD * np.clip(0.5 + np.minimum(since, high - since) / EDGE, 0, 1)


def ring(rise_delay, fall_delay, periods=3):
    """n4, n3 and n1 of a ring whose stage rises rise_delay after n4 falls and falls fall_delay after n3 rises."""
    t = np.arange(0, (periods + 0.25) * PERIOD, STEP)
    n4 = square(t, 0.25 * PERIOD, 0.6 * PERIOD)
    n3 = square(t, 0.5 * PERIOD, 1.05 * PERIOD)
    n1 = square(t, 0.6 * PERIOD + rise_delay, 0.5 * PERIOD + fall_delay)
    return t, n4, n3, n1


def test_known_delays():
    t, n4, n3, n1 = ring(410e-12, 80e-12)
    rise, fall = stage_delays(t, n4, n3, n1, VDD, PERIOD)
    assert rise == pytest.approx(410e-12, abs=1e-12)
    assert fall == pytest.approx(80e-12, abs=1e-12)


def test_fall_leading_latch_input():
    t, n4, n3, n1 = ring(410e-12, -30e-12)
    assert stage_delays(t, n4, n3, n1, VDD, PERIOD)[1] == pytest.approx(-30e-12, abs=1e-12)


def test_swapped_edge_fails():
    t, n4, n3, n1 = ring(410e-12, 80e-12)
    with pytest.raises(MeasureError, match="does not invert"):
        stage_delays(t, VDD - n4, n3, n1, VDD, PERIOD)


def test_small_swing_fails():
    t, n4, n3, n1 = ring(410e-12, 80e-12)
    with pytest.raises(MeasureError, match="swings"):
        stage_delays(t, n4, n3, 0.5 * VDD + 0.2 * (n1 - 0.5 * VDD), VDD, PERIOD)


def test_short_run_fails():
    t, n4, n3, n1 = ring(410e-12, 80e-12)
    keep = t < 0.9 * PERIOD
    with pytest.raises(MeasureError):
        stage_delays(t[keep], n4[keep], n3[keep], n1[keep], VDD, PERIOD)


def test_loop_period():
    t = np.arange(0, 20e-9, STEP)
    v = square(t, 0.1 * PERIOD, 0.6 * PERIOD)
    assert loop_period(t, v, VDD / 2, 1e-9) == pytest.approx(PERIOD, rel=1e-4)


def test_loop_period_not_settled():
    t = np.arange(0, 20e-9, STEP)
    stretched = t + 0.1 * t**2 / 20e-9
    v = square(stretched, 0.1 * PERIOD, 0.6 * PERIOD)
    with pytest.raises(MeasureError, match="not settled"):
        loop_period(t, v, VDD / 2, 1e-9)


def test_loop_period_too_few_edges():
    t = np.arange(0, 20e-9, STEP)
    v = square(t, 0.1 * PERIOD, 0.6 * PERIOD)
    with pytest.raises(MeasureError, match="rising crossings"):
        loop_period(t, v, VDD / 2, 17e-9)


def test_follow_delay():
    t, n4, n3, n1 = ring(410e-12, 80e-12)
    buffered = VDD - square(t, 0.6 * PERIOD + 410e-12 + 150e-12, 0.5 * PERIOD + 80e-12 + 150e-12)
    start = t[-1] - PERIOD
    assert follow_delay(t, n1, "fall", buffered, "rise", VDD / 2, start) == pytest.approx(150e-12, abs=1e-12)
    with pytest.raises(MeasureError):
        follow_delay(t, n1, "fall", buffered, "rise", VDD / 2, t[-1])


def test_fall_at_end_of_run():
    # n1 falls just before the run ends, and the rise of n3 that it leads lies beyond the end.
    t, n4, n3, n1 = ring(410e-12, -30e-12)
    keep = t < 2.5 * PERIOD - 10e-12
    assert stage_delays(t[keep], n4[keep], n3[keep], n1[keep], VDD, PERIOD)[1] == pytest.approx(-30e-12, abs=1e-12)
