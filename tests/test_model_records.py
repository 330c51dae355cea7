from pathlib import Path

import numpy as np
import pytest

from model.edequa_model import TableError
from model.records import monte_carlo_rows, sample_skews, trim_figures

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def test_sample_skews():
    # Sample 1 has n3 and n2 4 ps early and ph180 1 ps late; sample 2 has them 2 ps late and ph180 3 ps early.
    # n3 early lengthens the falling delay of n1 and shortens that of n3, so the stage skew is twice the shift.
    stage, buffer = sample_skews(CASES / "model_samples", "ss_cold", 0.9)
    assert stage == pytest.approx([8e-12, -4e-12], abs=1e-14)
    assert buffer == pytest.approx([1e-12, -3e-12], abs=1e-14)
    assert sample_skews(CASES / "model_samples", "ss_hot", 0.9)[0].size == 0


def test_sample_without_stage_run_fails():
    with pytest.raises(TableError, match="no stage run"):
        sample_skews(CASES / "model_samples_void", "ss_hot", 0.9)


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
