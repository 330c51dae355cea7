from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.dac import dac_table, equivalent_currents

CASES = Path(__file__).resolve().parent / "cases"


def test_known_currents():
    current = np.linspace(10e-6, 40e-6, 31)
    pbias = 0.9 - 1e4 * current
    assert equivalent_currents(current, pbias, [0.7, 0.65]) == pytest.approx([20e-6, 25e-6])


def test_outside_sweep():
    current = np.linspace(10e-6, 40e-6, 31)
    with pytest.raises(MeasureError, match="outside the sweep"):
        equivalent_currents(current, 0.9 - 1e4 * current, [0.85])


def test_rising_pbias_fails():
    current = np.linspace(10e-6, 40e-6, 31)
    with pytest.raises(MeasureError, match="does not fall"):
        equivalent_currents(current, 0.4 + 1e4 * current, [0.6])


def test_table_file():
    currents = dac_table(CASES / "dac_sweep.dat")
    assert currents == pytest.approx(14e-6 + 1e-6 * np.arange(16), rel=1e-6)


def test_garbled_file():
    with pytest.raises(MeasureError):
        dac_table(CASES / "dac_sweep_garbled.dat")
    with pytest.raises(MeasureError):
        dac_table(CASES / "no_such_dac.dat")
