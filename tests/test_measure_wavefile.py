from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.edges import crossings, last_swing, trailing_swing
from measure.wavefile import read, read_info, vector_name

CASES = Path(__file__).resolve().parent / "cases"


# NGSPICE FILES
# Both .dat cases are written by tests/cases/measure_wrdata.cir (see its header).
def test_transient_from_ngspice():
    data = read(CASES / "measure_wrdata_tran.dat", ("time", "a", "b", "i_vi"))
    assert list(data) == ["time", "a", "b", "i_vi"]
    assert data["time"].size == 17
    assert data["time"][-1] == pytest.approx(8e-9)
    assert data["b"][4] == pytest.approx(0.707766372)
    assert np.allclose(data["i_vi"], data["b"] / 100e3)


def test_sweep_from_ngspice():
    data = read(CASES / "measure_wrdata_dc.dat")
    assert list(data) == ["v-sweep", "b"]
    assert data["v-sweep"][-1] == pytest.approx(1.2)


def test_info():
    assert read_info(CASES / "measure_info.txt", ("vdd",)) == {"vdd": 1.2, "settle_ns": 2.0}


def test_vector_names():
    assert vector_name("V(N1)") == "n1"
    assert vector_name("i(viref)") == "i_viref"
    assert vector_name("viref#branch") == "i_viref"
    assert vector_name("v-sweep") == "v-sweep"


# BAD FILES
@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty"),
        ("time v(a)\n", "fewer than two rows"),
        ("0 1\n1 2\n", "not a header"),
        ("time v(a)\n0 1\n1e-9 x\n", ":3: not a number"),
        ("time v(a)\n0 1\n1e-9\n", ":3: 1 fields under 2 names"),
        ("time v(a)\n0 1\n1e-9 nan\n", "NaN"),
        ("time v(a) time v(b)\n0 1 0 1\n1 1 1 1\n", "repeated column names"),
    ],
)
def test_bad_wrdata(tmp_path, text, message):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read(path)


def test_missing_file_and_column(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read(tmp_path / "absent.dat")
    with pytest.raises(MeasureError, match="no column i_viref"):
        read(CASES / "measure_wrdata_tran.dat", ("time", "i_viref"))


@pytest.mark.parametrize("text", ["vdd\n", "vdd 1.2 V\n", "vdd high\n", ""])
def test_bad_info(tmp_path, text):
    path = tmp_path / "info.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_info(path, ("vdd",))


def test_info_missing_key():
    with pytest.raises(MeasureError, match="no value for release_ns"):
        read_info(CASES / "measure_info.txt", ("vdd", "release_ns"))


# EDGES
def test_crossings_interpolate_both_directions():
    t = np.arange(8.0)
    v = np.array([0, 0, 2, 2, 0, 0, 4, 4])
    assert np.allclose(crossings(t, v, 1.0, "rise"), [1.5, 5.25])
    assert np.allclose(crossings(t, v, 1.0, "fall"), [3.5])


def test_crossing_through_sample_on_level():
    t = np.arange(7.0)
    v = np.array([0, 1, 3, 1, 0, 1, 0])
    assert np.allclose(crossings(t, v, 1.0, "rise"), [1.0])
    assert np.allclose(crossings(t, v, 1.0, "fall"), [3.0])


def test_crossings_reject_unknown_direction():
    with pytest.raises(ValueError):
        crossings([0, 1], [0, 1], 0.5, "up")


def test_swing_windows():
    t = np.arange(10.0)
    v = np.array([0, 5, 1, 1, 1, 3, 1, 1, 2, 1.5])
    assert np.allclose(trailing_swing(t, v, 2.0), [0, 5, 5, 4, 0, 2, 2, 2, 1, 1])
    assert last_swing(t, v, 3.0) == 1.0
