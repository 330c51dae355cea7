import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import run
from measure.startup import measure

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
FREQ = 500e6
RELEASE = 2e-9
STEP = 20e-12
LAGS = {"n1": 0, "n4": 0.25, "n3": 0.5, "n2": 0.75}  # cycles
PRESET_BITS = {"n1": 3, "n2": 2, "n3": 1, "n4": 0}


def wave(cycles, lag, swing=1.0):
    return VDD / 2 * (1 + swing * np.clip(4 * np.sin(2 * np.pi * (cycles - lag)), -1, 1))


def ring(state, start=None, stop=None, end=24, order=("ph0", "ph90", "ph180", "ph270"), swing=1.0, current=-10e-6,
         rate=1.0):
    """Preset state released at RELEASE, half swing until cycle start, full swing after, latched from cycle stop;
    cycles of a ring running at rate times FREQ."""
    t = np.arange(0, RELEASE + end / (FREQ * rate), STEP)
    cycles = np.maximum(t - RELEASE, 0) * FREQ * rate
    running = t > RELEASE
    if stop is not None:
        running &= cycles < stop
    amplitude = np.where(cycles < (start if start is not None else np.inf), 0.5, swing)
    data = {"time": t}
    for name, lag in LAGS.items():
        preset = VDD * (state >> PRESET_BITS[name] & 1)
        data[name] = np.where(running, wave(cycles, lag, amplitude), preset)
        if stop is not None:
            data[name] = np.where(cycles >= stop, preset, data[name])
    for index, name in enumerate(order):
        data[name] = np.where(running, wave(cycles, index / 4), 0.0)
    data["i_viref"] = np.full(t.size, current)
    return data


def latched(state, current=-10e-6):
    return ring(state, start=None, stop=0, current=current)


def held(levels, vdd=0.9, current=-10e-6, drift=0.0, noise=0.0, end=20):
    """A run held at levels (n1..n4, V) for end cycles after release, with every node creeping up at
    drift (V/s) from release and seeded gaussian noise (V rms)."""
    t = np.arange(0, RELEASE + end / FREQ, STEP)
    generator = np.random.default_rng(7)
    data = {"time": t}
    for name, level in zip(("n1", "n2", "n3", "n4"), levels):
        data[name] = level + drift * np.maximum(t - RELEASE, 0) + noise * generator.standard_normal(t.size)
    for name, node in zip(("ph0", "ph90", "ph180", "ph270"), ("n1", "n4", "n3", "n2")):
        data[name] = np.where(data[node] > vdd / 2, vdd, 0.0)
    data["i_viref"] = np.full(t.size, current)
    return data


def write_run(directory, states, release_ns=2.0, vdd=VDD):
    directory.mkdir(exist_ok=True)
    (directory / "info.txt").write_text(f"vdd {vdd}\nrelease_ns {release_ns}\nfreq_mhz {FREQ / 1e6}\ncode 7\n")
    keys = ["time", "n1", "n2", "n3", "n4", "ph0", "ph90", "ph180", "ph270"]
    header = " ".join(["time"] + [f"v({key})" for key in keys[1:]] + ["i(viref)"])
    for state, data in states.items():
        columns = np.column_stack([data[key] for key in keys + ["i_viref"]])
        np.savetxt(directory / f"preset_{state:02d}.dat", columns, fmt="%.8e", header=header, comments="")
    return directory


def figures(directory, capsys):
    status = run("measure.startup", measure, ["startup", str(directory)])
    out, err = capsys.readouterr()
    return status, dict(line.split(" = ") for line in out.splitlines()), err


def halting_state(state):
    return (state >> 3 & 1) != (state >> 1 & 1) and (state >> 2 & 1) != (state & 1)


# STARTED STATES
@pytest.mark.parametrize("worst", [2, 13])
def test_all_started_picks_worst(tmp_path, capsys, worst):
    starts = {state: 4 + state % 5 for state in range(16)}
    starts[worst] = 15
    states = {state: ring(state, start=starts[state], end=starts[state] + 8) for state in range(16)}
    status, values, err = figures(write_run(tmp_path / "run", states), capsys)
    assert status == 0, err
    assert values["started_states"] == "16" and values["halted_states"] == "0"
    assert values["worst_preset"] == f"{worst:02d}"
    assert 15.4 <= float(values["worst_cycles"]) <= 16.05
    assert float(values["min_swing_pct"]) == pytest.approx(100, abs=0.5)


def test_cycles_follow_start_exactly(tmp_path, capsys):
    early = {state: ring(state, start=5, end=13) for state in range(16)}
    late = {**early, 9: ring(9, start=12, end=20)}
    _, values_early, _ = figures(write_run(tmp_path / "early", early), capsys)
    _, values_late, _ = figures(write_run(tmp_path / "late", late), capsys)
    assert float(values_late["worst_cycles"]) - float(values_early["worst_cycles"]) == pytest.approx(7, abs=0.02)
    assert values_late["worst_preset"] == "09"


@pytest.mark.parametrize("after, status", [(1.6, 3), (2.4, 0), (2.6, 0), (3.5, 0)])
def test_short_file_after_start(tmp_path, capsys, after, status):
    # Full swing comes 0.54 cycles after the start, so 1.6 cycles leave no whole phase cycle.
    states = {state: ring(state, start=6, end=6 + after) for state in range(16)}
    assert figures(write_run(tmp_path / "run", states), capsys)[0] == status


def test_smallest_swing(tmp_path, capsys):
    states = {state: ring(state, start=5, end=15) for state in range(16)}
    states[4] = ring(4, start=5, end=15, swing=0.95)
    status, values, err = figures(write_run(tmp_path / "run", states), capsys)
    assert status == 0, err
    assert float(values["min_swing_pct"]) == pytest.approx(95, abs=0.3)


# SLOW RINGS
# With the guard on near its halt the ring runs several times slower than the trimmed frequency.
@pytest.mark.parametrize("rate", [0.25, 0.5])
def test_slow_ring_started(tmp_path, capsys, rate):
    states = {state: ring(state, start=2, end=10, rate=rate) for state in range(16)}
    status, values, err = figures(write_run(tmp_path / "run", states), capsys)
    assert status == 0, err
    assert values["started_states"] == "16"
    assert float(values["worst_cycles"]) == pytest.approx(2.54 / rate, abs=0.1)
    assert float(values["min_swing_pct"]) == pytest.approx(100, abs=0.5)
    assert f"running at {FREQ * rate / 1e6:.1f} MHz" in err


def test_slow_ring_that_latches_is_halted(tmp_path, capsys):
    states = {state: ring(state, start=2, end=10, rate=0.25) for state in range(16)}
    states[6] = ring(6, start=2, stop=6, end=10, rate=0.25)
    status, values, err = figures(write_run(tmp_path / "run", states), capsys)
    assert status == 0, err
    assert values["started_states"] == "15" and values["halted_states"] == "1"


# ORDER BREAKS
# A guarded ring near its halt breaks the phase order once on its way from its fast mode to its slow one.
def glitched(state, at, end):
    """A ring whose ph90 and ph270 swap places for the one cycle from cycle at."""
    data = ring(state, start=2, end=end)
    cycles = (data["time"] - RELEASE) * FREQ
    window = (cycles >= at) & (cycles < at + 1)
    data["ph90"], data["ph270"] = (np.where(window, data["ph270"], data["ph90"]),
                                   np.where(window, data["ph90"], data["ph270"]))
    return data


def test_order_restored_after_one_break(tmp_path, capsys):
    states = {state: ring(state, start=2, end=16) for state in range(16)}
    states[11] = glitched(11, 6, 16)
    status, values, err = figures(write_run(tmp_path / "run", states), capsys)
    assert status == 0, err
    assert values["started_states"] == "16"
    assert "preset 11: started" in err and "in order again from" in err


def test_reversed_order_is_no_start(tmp_path, capsys):
    states = {state: ring(state, start=2, end=16) for state in range(16)}
    states[4] = ring(4, start=2, end=16, order=("ph0", "ph270", "ph180", "ph90"))
    status, values, err = figures(write_run(tmp_path / "run", states), capsys)
    assert status == 3
    assert "preset 04" in err


@pytest.mark.parametrize("end", [7.9, 8.6])
def test_break_near_the_end_is_no_start(tmp_path, capsys, end):
    states = {state: ring(state, start=2, end=16) for state in range(16)}
    states[11] = glitched(11, 6, end)
    status, values, err = figures(write_run(tmp_path / "run", states), capsys)
    assert status == 3
    assert "preset 11" in err and "whole cycles in order after it" in err


# HALTED STATES
def test_mixed_started_and_halted(tmp_path, capsys):
    states = {state: latched(state) if halting_state(state) else ring(state, start=5) for state in range(16)}
    status, values, err = figures(write_run(tmp_path / "run", states), capsys)
    assert status == 0, err
    assert values["started_states"] == "12" and values["halted_states"] == "4"
    assert values["worst_cycles"] == "999"
    assert values["worst_preset"] == "03"


def test_all_halted_has_no_swing(tmp_path, capsys):
    states = {state: latched(state % 4 + 4 * ((state % 4) ^ 3)) for state in range(16)}
    status, values, err = figures(write_run(tmp_path / "run", states), capsys)
    assert status == 0, err
    assert values["started_states"] == "0" and values["halted_states"] == "16"
    assert values["worst_cycles"] == "999" and values["worst_preset"] == "00"
    assert "min_swing_pct" not in values


def test_start_then_latch_is_halted(tmp_path, capsys):
    states = {state: ring(state, start=5) for state in range(16)}
    states[6] = ring(6, start=3, stop=10)
    status, values, err = figures(write_run(tmp_path / "run", states), capsys)
    assert status == 0, err
    assert values["halted_states"] == "1" and values["worst_preset"] == "06"


# RATIOED HALTS
# Near the WSNM boundary the held levels sit 0.1 to 0.15 V off the rails.
RATIOED = (0.78, 0.13, 0.13, 0.78)  # n1..n4 at 0.9 V


def test_ratioed_halt(tmp_path, capsys):
    states = {state: held(RATIOED, noise=0.5e-3) for state in range(16)}
    status, values, err = figures(write_run(tmp_path / "run", states, vdd=0.9), capsys)
    assert status == 0, err
    assert values["started_states"] == "0" and values["halted_states"] == "16"
    assert values["worst_held_low_v"] == "0.130" and values["worst_held_high_v"] == "0.780"
    assert "held at 0.780 0.130 0.130 0.780 V" in err


@pytest.mark.parametrize("first, second", [
    ((0.80, 0.10, 0.09, 0.82), (0.76, 0.14, 0.12, 0.79)),
    ((0.76, 0.14, 0.12, 0.79), (0.80, 0.10, 0.09, 0.82)),
    ((0.09, 0.79, 0.80, 0.14), (0.76, 0.12, 0.10, 0.80)),
])
def test_worst_held_levels(tmp_path, capsys, first, second):
    states = {state: held(first if state < 8 else second) for state in range(16)}
    status, values, err = figures(write_run(tmp_path / "run", states, vdd=0.9), capsys)
    assert status == 0, err
    assert values["worst_held_low_v"] == "0.140" and values["worst_held_high_v"] == "0.760"


def test_ratioed_halt_among_starts(tmp_path, capsys):
    states = {state: latched(state) if halting_state(state) else ring(state, start=5) for state in range(16)}
    states[3] = held((0.15, 0.15 * 8, 1.2 - 0.15, 1.2 - 0.15 * 8), vdd=1.2)
    status, values, err = figures(write_run(tmp_path / "run", states), capsys)
    assert status == 0, err
    assert values["halted_states"] == "4"
    assert values["worst_held_low_v"] == "0.150" and values["worst_held_high_v"] == "1.050"


# VOID RUNS
@pytest.mark.parametrize(
    "bad",
    [
        pytest.param(lambda: held(RATIOED, current=-0.5e-6), id="no_bias_current"),
        pytest.param(lambda: held((0.50, 0.40, 0.40, 0.50)), id="nodes_near_middle"),
        pytest.param(lambda: held((0.62, 0.20, 0.20, 0.62)), id="split_under_half_supply"),
        pytest.param(lambda: held((0.95, 0.50, 0.05, 0.95)), id="low_node_above_trip_point"),
        pytest.param(lambda: held(RATIOED, noise=10e-3), id="noisy_nodes"),
        pytest.param(lambda: dict(held(RATIOED), ph90=ring(6, start=2, end=20)["ph90"]),
                     id="phase_edges"),
    ],
)
def test_held_but_not_halted_voids_run(tmp_path, capsys, bad):
    states = {state: held(RATIOED) for state in range(16)}
    states[6] = bad()
    status, values, err = figures(write_run(tmp_path / "run", states, vdd=0.9), capsys)
    assert status == 3, err
    assert values == {}
    assert "preset 06: neither" in err


@pytest.mark.parametrize("levels, drift, reason", [
    ((0.87, 0.25, 0.25, 0.87), 2.5e6, "drifts by"),
    ((0.63, 0.25, 0.25, 0.63), 10e6, "moves by"),
])
def test_creeping_ring_voids_run(tmp_path, capsys, levels, drift, reason):
    # The nodes creep up between 0.25 and 0.95 V. In the slow case the latches stay split by
    # more than half the supply and move by less than the noise bound, so only the drift rejects it.
    states = {state: latched(state) if halting_state(state) else ring(state, start=5) for state in range(16)}
    states[6] = held(levels, vdd=VDD, drift=drift, end=16)
    assert 0.25 <= states[6]["n3"].min() and states[6]["n1"].max() <= 0.95
    if reason == "drifts by":
        assert states[6]["n1"][-1] - states[6]["n3"][-1] > VDD / 2
    status, values, err = figures(write_run(tmp_path / "run", states), capsys)
    assert status == 3, err
    assert values == {}
    assert "preset 06: neither" in err and reason in err


# BAD INPUTS
def test_missing_preset(tmp_path, capsys):
    states = {state: ring(state, start=5) for state in range(16) if state != 7}
    status, values, err = figures(write_run(tmp_path / "run", states), capsys)
    assert status == 2 and values == {}
    assert "preset_07.dat: missing" in err


@pytest.mark.parametrize("damage", ["garbled", "empty", "no_current", "no_info"])
def test_bad_input_fails(tmp_path, capsys, damage):
    directory = write_run(tmp_path / "run", {state: ring(state, start=5) for state in range(16)})
    target = directory / "preset_03.dat"
    lines = target.read_text().splitlines()
    if damage == "garbled":
        lines[40] = lines[40].replace("e", "x", 3)
    elif damage == "empty":
        lines = []
    elif damage == "no_current":
        lines = [" ".join(line.split()[:-1]) for line in lines]
    else:
        (directory / "info.txt").unlink()
    target.write_text("\n".join(lines))
    status, values, err = figures(directory, capsys)
    assert status == 2 and values == {}
    assert "error" in err


def test_command_line(tmp_path):
    directory = write_run(tmp_path / "run", {state: ring(state, start=5, end=12) for state in range(16)})
    environment = dict(os.environ, SIGNOFF_DIR=str(directory))
    result = subprocess.run([sys.executable, "-m", "measure.startup"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "started_states = 16" in result.stdout
    assert result.stderr.count("preset ") == 16
