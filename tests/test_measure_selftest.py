import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, VoidRun
from measure.selftest import (COUNT_BITS, mean_frequency, measure, ring_frequency,
                              self_test_result)

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
STEP = 10e-12
START = 20e-9
DONE = 1.1e-6


def sine(time, frequency):
    return VDD / 2 * (1 + np.sin(2 * np.pi * frequency * time))


# TRIM FREQUENCY

@pytest.mark.parametrize("frequency", [500e6, 400e6, 640e6])
def test_ring_frequency_known(frequency):
    time = np.arange(0, 14e-9, STEP)
    assert ring_frequency(time, sine(time, frequency), VDD) == pytest.approx(frequency, rel=1e-3)


def test_ring_frequency_skips_first_rise():
    # A short first cycle at 1 GHz, then 400 MHz: the first rise must not be used.
    time = np.arange(0, 14e-9, STEP)
    phase = np.where(time < 1e-9, 1e9 * time, 1 + 400e6 * (time - 1e-9))
    node = VDD / 2 * (1 + np.sin(2 * np.pi * (phase - 0.25)))
    assert ring_frequency(time, node, VDD) == pytest.approx(400e6, rel=1e-3)


def test_ring_frequency_after_settling():
    # 450 MHz up to 60 ns, then 520 MHz: only the rises after 60 ns count.
    time = np.arange(0, 80e-9, STEP)
    phase = np.where(time < 60e-9, 450e6 * time, 27 + 520e6 * (time - 60e-9))
    node = VDD / 2 * (1 + np.sin(2 * np.pi * phase))
    assert ring_frequency(time, node, VDD, 60e-9) == pytest.approx(520e6, rel=1e-3)
    assert ring_frequency(time, node, VDD) == pytest.approx(450e6, rel=1e-3)
    assert ring_frequency(time, node, VDD, 75e-9) == 0.0


def test_ring_frequency_too_few_edges():
    time = np.arange(0, 14e-9, STEP)
    # Five rises fit in 14 ns at 400 MHz, four at 300 MHz.
    assert ring_frequency(time, sine(time, 400e6), VDD) > 0
    assert ring_frequency(time, sine(time, 300e6), VDD) == 0.0
    assert ring_frequency(time, np.full(time.size, VDD), VDD) == 0.0


def test_mean_frequency_window():
    time = np.arange(0, 1e-6, STEP)
    clock = sine(time, 476e6)
    assert mean_frequency(time, clock, VDD, 0.1e-6, 0.9e-6) == pytest.approx(476e6, rel=1e-3)
    with pytest.raises(MeasureError, match="fewer than two"):
        mean_frequency(time, clock, VDD, 0.5e-6, 0.5e-6 + 1e-9)


# CO-SIMULATION TRACE

def trace_folder(folder, count, passed, done=DONE, end=DONE + 2e-9, clock=500e6):
    time = np.arange(0, end, 50e-12)
    columns = {
        "st_start": np.where(time > START, VDD, 0.0),
        "st_clk": np.where(np.sin(2 * np.pi * clock * time) > 0, VDD, 0.0),
        "done": np.where(time > done, VDD, 0.0),
        "pass": np.where(time > done, VDD * passed, 0.0),
    }
    for bit, name in enumerate(COUNT_BITS):
        columns[name] = np.where(time > 0.9e-6, VDD * (count >> bit & 1), 0.0)

    names = ["st_start", "st_clk", "done", "pass", *COUNT_BITS]
    lines = ["time " + " ".join(f"v({name})" for name in names)]
    for index, moment in enumerate(time):
        lines.append(" ".join(f"{value:.9e}" for value in [moment, *(columns[name][index] for name in names)]))
    (folder / "selftest_trace.txt").write_text("\n".join(lines) + "\n")
    (folder / "info.txt").write_text(f"vdd {VDD}\n")
    return folder


def test_measure_known_pass(tmp_path):
    figures = dict(measure(trace_folder(tmp_path, 100, 1)))
    assert figures["count"] == "100"
    assert figures["pass"] == "1"
    assert float(figures["done_ns"]) == pytest.approx(1080.0, abs=0.2)
    assert float(figures["clock_mhz"]) == pytest.approx(500.0, abs=0.5)


def test_measure_known_guarded(tmp_path):
    # 0b00101011: read as 212 if the bus order is reversed
    figures = dict(measure(trace_folder(tmp_path, 43, 0, clock=215e6)))
    assert figures["count"] == "43"
    assert figures["pass"] == "0"
    assert float(figures["clock_mhz"]) == pytest.approx(215.0, abs=0.5)


def test_measure_without_done_is_void(tmp_path):
    trace_folder(tmp_path, 100, 1, done=2e-6, end=1.3e-6)
    with pytest.raises(VoidRun, match="st_done never rose"):
        measure(tmp_path)


def test_measure_trace_cut_at_done(tmp_path):
    trace_folder(tmp_path, 100, 1, end=DONE + 0.2e-9)
    with pytest.raises(MeasureError, match="before the result can be read"):
        measure(tmp_path)


def test_result_count_moving_after_done():
    time = np.array([0, START, START + 1e-11, DONE, DONE + 1e-11, DONE + 1.5e-9, DONE + 1.51e-9, DONE + 3e-9])
    trace = {"time": time, "st_start": np.where(time > START, VDD, 0.0),
             "done": np.where(time > DONE, VDD, 0.0), "pass": np.where(time > DONE, VDD, 0.0)}
    for bit, name in enumerate(COUNT_BITS):
        trace[name] = np.zeros(time.size)
    trace["count0"] = np.where(time > DONE + 1.5e-9, VDD, 0.0)
    with pytest.raises(MeasureError, match="moved after st_done"):
        self_test_result(trace, VDD)


def test_measure_missing_trace(tmp_path):
    (tmp_path / "info.txt").write_text(f"vdd {VDD}\n")
    with pytest.raises(MeasureError, match="missing"):
        measure(tmp_path)


def test_command_exits_2_on_bad_input(tmp_path):
    (tmp_path / "info.txt").write_text("vdd one\n")
    result = subprocess.run([sys.executable, "-m", "measure.selftest", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert "count" not in result.stdout
