import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "sizing"))

import make_tables as tables  # noqa: E402


def inverter_waves(rise_delay, fall_delay, vdd=1.0, edge=100e-12):
    """Input pulse and an inverted output with known mid-swing delays."""
    time = np.arange(0, 4e-9, 1e-12)
    up, down = 0.5e-9, 2.5e-9

    def ramp(start, rising):
        fraction = np.clip((time - start) / edge, 0, 1)
        return fraction if rising else 1 - fraction

    wave_in = vdd * np.minimum(ramp(up, True), ramp(down, False))
    wave_out = vdd * np.maximum(ramp(up + fall_delay, False), ramp(down + rise_delay, True))
    return time, wave_in, wave_out


# CROSSINGS
def test_crossings_of_ramp():
    time = np.linspace(0, 1e-9, 11)
    wave = np.linspace(0, 1.0, 11)
    assert tables.crossings(time, wave, 0.25, rising=True) == pytest.approx([0.25e-9])
    assert len(tables.crossings(time, wave, 0.25, rising=False)) == 0


def test_edge_delay_keeps_edges_apart():
    time, wave_in, wave_out = inverter_waves(rise_delay=150e-12, fall_delay=400e-12)
    assert tables.edge_delay(time, wave_in, wave_out, 0.5, out_rising=True) == pytest.approx(150e-12, abs=1e-13)
    assert tables.edge_delay(time, wave_in, wave_out, 0.5, out_rising=False) == pytest.approx(400e-12, abs=1e-13)

    time, wave_in, wave_out = inverter_waves(rise_delay=400e-12, fall_delay=150e-12)
    assert tables.edge_delay(time, wave_in, wave_out, 0.5, out_rising=True) == pytest.approx(400e-12, abs=1e-13)
    assert tables.edge_delay(time, wave_in, wave_out, 0.5, out_rising=False) == pytest.approx(150e-12, abs=1e-13)


def test_edge_delay_without_output_edge_fails():
    time, wave_in, _ = inverter_waves(100e-12, 100e-12)
    with pytest.raises(tables.TableError, match="output never crosses"):
        tables.edge_delay(time, wave_in, np.zeros_like(time), 0.5, out_rising=True)


def test_mid_slope_both_edges():
    time, wave_in, _ = inverter_waves(100e-12, 100e-12, vdd=0.9, edge=900e-12)
    assert tables.mid_slope(time, wave_in, 0.9, rising=True) == pytest.approx(1e9, rel=1e-3)
    assert tables.mid_slope(time, wave_in, 0.9, rising=False) == pytest.approx(1e9, rel=1e-3)
    with pytest.raises(tables.TableError):
        tables.mid_slope(time, 0.3 * np.ones_like(time), 0.9, rising=True)


# FILES
def test_read_wrdata():
    data = tables.read_wrdata(CASES / "sizing_wrdata.txt")
    assert list(data) == ["v-sweep", "in", "ip"]
    assert data["ip"][2] == pytest.approx(2e-7)


def test_read_wrdata_garbled_or_missing():
    with pytest.raises(tables.TableError, match="garbled"):
        tables.read_wrdata(CASES / "sizing_wrdata_garbled.txt")
    with pytest.raises(tables.TableError, match="no simulation data"):
        tables.read_wrdata(CASES / "sizing_missing.txt")


def test_read_avt():
    assert tables.read_avt(CASES / "sizing_mismatch.lib") == {"nmos": 0.0039, "pmos": 0.0022}
    with pytest.raises(tables.TableError, match="pmos"):
        tables.read_avt(CASES / "sizing_mismatch_nopmos.lib")


def test_kit_mismatch_coefficients():
    kit = tables.kit_paths(os.environ.get("PDK_ROOT", "/opt/pdk"))
    assert tables.read_avt(kit["mismatch"]) == {"nmos": pytest.approx(0.0039), "pmos": pytest.approx(0.0022)}


def test_missing_kit_fails():
    with pytest.raises(tables.TableError, match="nokit"):
        tables.kit_paths(str(CASES / "nokit"))
    with pytest.raises(tables.TableError, match="PDK_ROOT"):
        tables.kit_paths(None)


# TABLE VALUES
def test_bias_for_exponential_device():
    bias = np.linspace(0.2, 0.6, 41)
    current = 1e-6 * np.exp((bias - 0.4) / 0.05)
    assert tables.bias_for(current, bias, [1e-6, np.exp(2) * 1e-6]) == pytest.approx([0.4, 0.5])
    with pytest.raises(tables.TableError, match="outside"):
        tables.bias_for(current, bias, [1e-3])
    with pytest.raises(tables.TableError, match="does not rise"):
        tables.bias_for(current[::-1], bias, [1e-6])


def test_gmid_rows_known_point():
    data = {"v(g)": np.array([0.5])}
    for device in tables.DEVICES:
        for length in tables.LENGTHS_UM:
            prefix = tables.psp(device, length)
            data[f"{prefix}[ids]"] = np.array([10e-6 if device == "nmos" else -10e-6])
            data[f"{prefix}[gm]"] = np.array([200e-6])
            data[f"{prefix}[gds]"] = np.array([5e-6])
            data[f"{prefix}[cgg]"] = np.array([1e-15])
            data[f"{prefix}[cgsol]"] = np.array([0.5e-15])
            data[f"{prefix}[cgdol]"] = np.array([0.25e-15])
    rows = tables.gmid_rows(("tt", "tt", 1.2, 27.0), data, {"nmos": 0.0039, "pmos": 0.0022})
    nmos = next(row for row in rows if row["device"] == "nmos")
    pmos = next(row for row in rows if row["device"] == "pmos")
    assert float(nmos["gm_id_per_v"]) == pytest.approx(20)
    assert float(nmos["sigma_id_pct_1um2"]) == pytest.approx(7.8)
    assert float(pmos["sigma_id_pct_1um2"]) == pytest.approx(4.4)
    assert float(pmos["id_ua_per_um"]) == pytest.approx(10)
    assert float(nmos["cgg_ff_per_um"]) == pytest.approx(1.75)


def test_gmid_rows_reject_negative_gm():
    data = {"v(g)": np.array([0.5])}
    for device in tables.DEVICES:
        for length in tables.LENGTHS_UM:
            prefix = tables.psp(device, length)
            for name in ("ids", "gm", "gds", "cgg", "cgsol", "cgdol"):
                data[f"{prefix}[{name}]"] = np.array([1e-6])
    data[f"{tables.psp('pmos', 0.5)}[gm]"] = np.array([-1e-6])
    with pytest.raises(tables.TableError, match="pmos L=0.5"):
        tables.gmid_rows(("tt", "tt", 1.2, 27.0), data, {"nmos": 0.0039, "pmos": 0.0022})
