from pathlib import Path

import numpy as np
import pytest

from model.edequa_model import TableError
from model.records import monte_carlo_rows, sample_skews, trim_figures
from test_measure_stage import PERIOD, VDD, square

ROOT = Path(__file__).resolve().parents[1]


BUFFER = 300e-12


def write_sample(folder, corner, sample, shift, buffer_shift):
    """A stage run whose n3 and n2 come shift early and whose ph180 comes buffer_shift late.

    n1 rises at 0.3 P and falls at 0.8 P, n4 and n2 are n1 and n3 a quarter period later.
    n3 early lengthens the falling delay of n1 and shortens that of n3 by shift, so the stage
    skew is twice the shift.
    """
    t = np.arange(0, 8.25 * PERIOD, 5e-12)
    rise, fall = 0.3 * PERIOD, 0.8 * PERIOD
    signals = {
        "n1": square(t, rise, fall),
        "n4": square(t, rise + PERIOD / 4, fall + PERIOD / 4),
        "n3": square(t, fall - shift, rise - shift),
        "n2": square(t, fall - shift + PERIOD / 4, rise - shift + PERIOD / 4),
        "ph180": square(t, fall + BUFFER + buffer_shift, rise + BUFFER + buffer_shift),
        "ph0": square(t, rise - shift + BUFFER, fall - shift + BUFFER),
    }
    stage = folder / "spec" / "model" / f"{corner}_ring_run_0.0_sample_{sample}" / "stage"
    stage.mkdir(parents=True)
    names = ("n1", "n2", "n3", "n4", "ph0", "ph180")
    rows = [" ".join(f"{value:.6e}" for value in (time, *(signals[name][index] for name in names)))
            for index, time in enumerate(t)]
    header = "time " + " ".join(f"v({name})" for name in names)
    (stage / "stage_16988na_0.dat").write_text(header + "\n" + "\n".join(rows) + "\n")


def test_sample_skews(tmp_path):
    write_sample(tmp_path, "ss_cold", 1, 4e-12, 1e-12)
    write_sample(tmp_path, "ss_cold", 2, -2e-12, -3e-12)
    stage, buffer = sample_skews(tmp_path, "ss_cold", VDD)
    assert stage == pytest.approx([8e-12, -4e-12], abs=1e-14)
    assert buffer == pytest.approx([1e-12, -3e-12], abs=1e-14)
    assert sample_skews(tmp_path, "ss_hot", VDD)[0].size == 0


def test_sample_without_stage_run_fails(tmp_path):
    (tmp_path / "spec" / "model" / "ss_hot_ring_run_0.0_sample_1" / "stage").mkdir(parents=True)
    with pytest.raises(TableError, match="no stage run"):
        sample_skews(tmp_path, "ss_hot", VDD)


def test_monte_carlo_rows():
    rows = monte_carlo_rows(ROOT / "doc" / "monte_carlo.md", "snm.margin_mv")
    assert rows["ss_cold"] == (200, 32.4, 7.358)
    with pytest.raises(TableError):
        monte_carlo_rows(ROOT / "doc" / "monte_carlo.md", "snm.no_such_figure")


def test_trim_figures():
    rows = trim_figures()
    assert sorted(rows) == list(range(16))
    assert rows[0]["tt"] == 448.6 and rows[15]["ff_hot"] == 852.8
    assert np.all(np.diff([rows[code]["ss_cold"] for code in range(16)]) > 0)
