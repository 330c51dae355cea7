import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, run
from measure.phases import PHASES, frequency, measure, quadrature

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
STEP = 5e-12


def wave(cycles, lag, swing=1.0):
    return VDD / 2 * (1 + swing * np.clip(4 * np.sin(2 * np.pi * (cycles - lag)), -1, 1))


def clock(lags_deg=(0, 90, 180, 270), freq=500e6, end=30e-9, early_freq=None, settle=10e-9, swings=(1, 1, 1, 1)):
    """Four phases lagging ph0 by lags_deg; the ring runs at early_freq until settle."""
    t = np.arange(0, end, STEP)
    early = freq if early_freq is None else early_freq
    cycles = np.where(t < settle, t * early, settle * early + (t - settle) * freq)
    data = {"time": t}
    for name, lag in zip(PHASES, lags_deg):
        data[name] = wave(cycles, lag / 360)
    for name, lag, swing in zip(("n1", "n4", "n3", "n2"), (0, 0.25, 0.5, 0.75), swings):
        data[name] = wave(cycles, lag, swing)
    return data


def write_run(directory, data, settle_ns=10, drops=(0.0113, 0.0092)):
    directory.mkdir(exist_ok=True)
    lines = [f"vdd {VDD}", f"settle_ns {settle_ns}"]
    lines += [f"enable_drop_{side}_v {drop}" for side, drop in zip("pn", drops) if drop is not None]
    (directory / "info.txt").write_text("\n".join(lines) + "\n")
    names = ["time", *PHASES, "n1", "n2", "n3", "n4"]
    header = " ".join(["time"] + [f"v({name})" for name in names[1:]])
    np.savetxt(directory / "phases.dat", np.column_stack([data[name] for name in names]), header=header, comments="")
    return directory


def phases_of(data):
    return [data[name] for name in PHASES]


# FREQUENCY
def test_frequency_after_settle():
    data = clock(early_freq=400e6)
    assert frequency(data["time"], data["ph0"], VDD, 10e-9) == pytest.approx(500e6, rel=1e-4)
    assert frequency(data["time"], data["ph0"], VDD, 0, cycles=12) < 480e6


def test_frequency_needs_cycles():
    data = clock(end=12e-9)
    with pytest.raises(MeasureError, match="rising edges"):
        frequency(data["time"], data["ph0"], VDD, 10e-9)


# QUADRATURE ERROR
@pytest.mark.parametrize("lags, error", [((0, 92, 180, 267), 3.0), ((0, 93, 180, 268), 3.0), ((0, 90, 181, 270), 1.0)])
def test_quadrature_error(lags, error):
    data = clock(lags)
    freq, measured, spacings = quadrature(data["time"], phases_of(data), VDD, 10e-9)
    assert freq == pytest.approx(500e6, rel=1e-4)
    assert measured == pytest.approx(error, abs=0.02)
    assert spacings.sum() == pytest.approx(360)
    assert spacings[0] == pytest.approx(lags[1], abs=0.02)


@pytest.mark.parametrize("lags", [(0, 270, 180, 90), (0, 180, 90, 270)])
def test_wrong_order_raises(lags):
    data = clock(lags)
    with pytest.raises(MeasureError, match="order wrong|rising edges of"):
        quadrature(data["time"], phases_of(data), VDD, 10e-9)


def test_missing_phase_raises():
    data = clock()
    data["ph180"] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError, match="0 rising edges of ph180"):
        quadrature(data["time"], phases_of(data), VDD, 10e-9)


# COMMAND LINE
def test_figures(tmp_path, capsys):
    directory = write_run(tmp_path / "run", clock((0, 88, 180, 270), swings=(1, 1, 0.93, 1)))
    assert run("measure.phases", measure, ["phases", str(directory)]) == 0
    out, err = capsys.readouterr()
    values = dict(line.split(" = ") for line in out.splitlines())
    assert float(values["freq_mhz"]) == pytest.approx(500, abs=0.05)
    assert float(values["error_deg"]) == pytest.approx(2, abs=0.02)
    assert float(values["n_swing_pct"]) == pytest.approx(93, abs=0.2)
    assert float(values["enable_drop_mv"]) == pytest.approx(11.3)
    assert "ph0->ph90" in err


# ENABLE DROP
@pytest.mark.parametrize("drops, peak", [((0.0113, 0.0092), 11.3), ((0.0092, 0.0113), 11.3), ((0.0171, -0.0004), 17.1)])
def test_enable_drop_takes_the_larger(tmp_path, capsys, drops, peak):
    directory = write_run(tmp_path / "run", clock(), drops=drops)
    assert run("measure.phases", measure, ["phases", str(directory)]) == 0
    values = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(values["enable_drop_mv"]) == pytest.approx(peak)


@pytest.mark.parametrize("drops", [(None, 0.0092), (0.0113, None)])
def test_enable_drop_missing(tmp_path, capsys, drops):
    directory = write_run(tmp_path / "run", clock(), drops=drops)
    assert run("measure.phases", measure, ["phases", str(directory)]) == 2
    out, err = capsys.readouterr()
    assert out == "" and "enable_drop" in err


@pytest.mark.parametrize("damage", ["no_file", "garbled", "no_node", "no_settle"])
def test_bad_input_fails(tmp_path, damage):
    directory = write_run(tmp_path / "run", clock())
    path = directory / "phases.dat"
    lines = path.read_text().splitlines()
    if damage == "no_file":
        path.unlink()
    elif damage == "garbled":
        path.write_text("\n".join(lines[:100] + ["1.0e-9 0.6 0.6"] + lines[101:]))
    elif damage == "no_node":
        path.write_text("\n".join(" ".join(line.split()[:-1]) for line in lines))
    else:
        (directory / "info.txt").write_text(f"vdd {VDD}\n")
    result = subprocess.run([sys.executable, "-m", "measure.phases", str(directory)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert result.stdout == ""
    assert "measure.phases: error:" in result.stderr
