import math
from pathlib import Path

import pytest

from benches.ring import TRIM_DEFAULT
from model import edequa_model
from model.edequa_model import (TableError, corner_tables, dac_current, delay_degrees, frequency_hz, frequency_mhz,
                                quadrature_error_deg, read_tables, spacing_sigma_deg, stage_delay,
                                startup_probability, write_tables)

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def tables():
    return read_tables(CASES / "model_table.txt")


def test_known_frequency(tables):
    # Code 5 of a 10 to 25 uA DAC is 15 uA; td = 6e-15 A s / I is 400 ps there, so f = 625 MHz.
    assert dac_current(tables, 5) == pytest.approx(15e-6)
    assert stage_delay(tables, 15e-6) == pytest.approx(400e-12)
    assert frequency_hz(tables, 5) == pytest.approx(625e6)


def test_table_ends(tables):
    assert frequency_hz(tables, 0) == pytest.approx(1 / (4 * 600e-12))
    assert stage_delay(tables, 30e-6) == pytest.approx(200e-12)


def test_outside_tables(tables):
    with pytest.raises(TableError, match="outside the DAC table"):
        dac_current(tables, 16)
    with pytest.raises(TableError, match="outside the stage table"):
        stage_delay(tables, 31e-6)
    with pytest.raises(TableError, match="outside the stage table"):
        stage_delay(tables, 9e-6)


@pytest.mark.parametrize("name, message", [
    ("model_table_short_row.txt", "cannot read"),
    ("model_table_first_line.txt", "first line"),
    ("model_table_slower.txt", "fall as the current rises"),
    ("model_table_nan.txt", "cannot read"),
    ("no_such_table.txt", "no such model table"),
])
def test_bad_tables(name, message):
    with pytest.raises(TableError, match=message):
        read_tables(CASES / name)


def test_unknown_corner():
    with pytest.raises(TableError, match="no corner"):
        corner_tables("nokit_hot")


def test_round_trip(tmp_path):
    path = tmp_path / "tt.txt"
    write_tables(path, {"corner": "tt"}, [10e-6, 12e-6, 14e-6], [(12e-6, 2e-9, 400e-12, 100e-12)])
    tables = read_tables(path)
    assert dac_current(tables, 1) == pytest.approx(12e-6)
    assert frequency_hz(tables, 1) == pytest.approx(500e6)
    with pytest.raises(TableError):
        frequency_hz(tables, 2)


def test_committed_tables():
    for corner in edequa_model.CORNERS:
        tables = corner_tables(corner)
        assert frequency_mhz(corner, TRIM_DEFAULT) == pytest.approx(frequency_hz(tables, TRIM_DEFAULT) * 1e-6)
        assert 200 < frequency_mhz(corner, TRIM_DEFAULT) < 1000


def test_degrees():
    assert delay_degrees(4.6e-12, 2e-9) == pytest.approx(0.828)
    assert spacing_sigma_deg(4.6e-12, 2e-9) == pytest.approx(0.828 * math.sqrt(3) / 2)
    with pytest.raises(ValueError):
        delay_degrees(1e-12, 0)


def test_quadrature_error_scales():
    mean, sigma = quadrature_error_deg(2e-12, 2e-9)
    wide_mean, wide_sigma = quadrature_error_deg(4e-12, 2e-9)
    assert wide_mean == pytest.approx(2 * mean, rel=1e-9)
    assert wide_sigma == pytest.approx(2 * sigma, rel=1e-9)
    # The largest of four spacing errors lies above one spacing's sigma and below three of them.
    assert spacing_sigma_deg(2e-12, 2e-9) < mean < 3 * spacing_sigma_deg(2e-12, 2e-9)


def test_startup_probability():
    assert startup_probability(0, 1) == pytest.approx(0.5)
    assert startup_probability(7.358, 7.358) == pytest.approx(0.841344746)
    assert startup_probability(-2, 1) == pytest.approx(0.022750132)
    with pytest.raises(ValueError):
        startup_probability(1, 0)


def test_quadrature_error_buffers_add():
    alone = quadrature_error_deg(2e-12, 2e-9)[0]
    assert quadrature_error_deg(2e-12, 2e-9, buffer_sigma=2e-12)[0] > 1.3 * alone
    assert quadrature_error_deg(0.0, 2e-9, buffer_sigma=2e-12)[0] > 0
