import numpy as np
import pytest

from measure import MeasureError
from measure.jitter import edge_jitter, flicker_corner, measure


def write_run(folder, white=1e-12, corner=1.5e7, current=-100e-6, frequencies=None):
    frequency = np.logspace(4, 10, 61) if frequencies is None else frequencies
    density = white * np.sqrt(1 + corner / frequency)
    (folder / "info.txt").write_text(f"vdd 1.2\ncode 5\ncurrent_a {current}\n")
    rows = "\n".join(f"{f:.6e} {d:.6e}" for f, d in zip(frequency, density))
    (folder / "noise.dat").write_text(f"frequency density\n{rows}\n")


def figures(folder):
    return dict(measure(folder))


# KNOWN ANSWERS

def test_edge_jitter_known_value():
    # sqrt(1e-24 A^2/Hz x 500 ps / 2) / 100 uA = 158.1 fs
    assert edge_jitter(1e-12, 100e-6, 500e-12) == pytest.approx(158.1e-15, rel=1e-3)


def test_edge_jitter_scales_with_density_over_current():
    base = edge_jitter(1e-12, 100e-6)
    assert edge_jitter(2e-12, 100e-6) == pytest.approx(2 * base)
    assert edge_jitter(1e-12, 200e-6) == pytest.approx(base / 2)


def test_flicker_corner_of_known_spectrum():
    frequency = np.logspace(4, 10, 61)
    density = 1e-12 * np.sqrt(1 + 1.5e7 / frequency)
    # first point of the sweep above the 15 MHz corner
    assert flicker_corner(frequency, density, 1e-12) == pytest.approx(10**7.2, rel=1e-3)


def test_measure_reads_run(tmp_path):
    write_run(tmp_path)
    result = figures(tmp_path)
    assert float(result["current_ua"]) == pytest.approx(100.0)
    assert float(result["noise_pa_rthz"]) == pytest.approx(1.0, rel=0.01)
    assert float(result["edge_jitter_fs"]) == pytest.approx(158.1, rel=0.01)
    assert float(result["period_jitter_fs"]) == pytest.approx(316.2, rel=0.01)
    assert float(result["flicker_corner_mhz"]) == pytest.approx(15.85, rel=0.01)


# BAD INPUTS

def test_missing_spectrum_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "noise.dat").unlink()
    with pytest.raises(MeasureError, match="missing"):
        measure(tmp_path)


def test_garbled_spectrum_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "noise.dat").write_text("frequency density\n1e4 1e-12\n1e5 lots\n")
    with pytest.raises(MeasureError):
        measure(tmp_path)


def test_sweep_short_of_white_frequency_fails(tmp_path):
    write_run(tmp_path, frequencies=np.logspace(4, 8, 41))
    with pytest.raises(MeasureError, match="rise through"):
        measure(tmp_path)


def test_zero_current_fails(tmp_path):
    write_run(tmp_path, current=0.0)
    with pytest.raises(MeasureError, match="positive"):
        measure(tmp_path)
