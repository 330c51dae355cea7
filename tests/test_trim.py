import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, run
from measure.trim import (best_code, frequency, largest_step, measure, mean_power, settled_candidates,
                          settled_choice, whole_periods)

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
RELEASE = 1e-9
STOP = 14e-9
SETTLE = 20e-9
SETTLED_STOP = 30e-9
STEP = 2e-12


def n1_wave(t, freq, first_period=None):
    """n1 released high at RELEASE; the first period may differ from the rest."""
    first_period = first_period or 1 / freq
    elapsed = t - RELEASE
    cycles = np.where(elapsed < first_period, elapsed / first_period, 1 + (elapsed - first_period) * freq)
    v = VDD / 2 * (1 + np.clip(4 * np.cos(2 * np.pi * cycles), -1, 1))
    return np.where(t > RELEASE, v, VDD)


def supply_current(t, freq, mean):
    """Current drawn from the supply, as ngspice signs i(vdd): negative."""
    return -(mean + 0.8 * mean * np.sin(2 * np.pi * freq * (t - RELEASE) + 0.3))


def write_codes(directory, prefix, freqs, powers, stop, static=(), codes=None):
    t = np.arange(0, stop + STEP / 2, STEP)
    for code, (freq, power) in enumerate(zip(freqs, powers)):
        if codes is not None and code not in codes:
            continue
        n1 = np.full(t.size, VDD) if code in static else n1_wave(t, freq)
        columns = np.column_stack([t, n1, supply_current(t, freq, power / VDD)])
        np.savetxt(directory / f"{prefix}_{code:02d}.dat", columns, fmt="%.10e", header="time n1 i_vdd", comments="")


def write_run(directory, freqs, powers, stop=STOP, static=(), settled=None, settled_codes=None):
    """A sweep, and long runs of settled_codes (default: next to the sweep's best) at the settled
    figures (default: the sweep's)."""
    directory.mkdir(exist_ok=True)
    (directory / "info.txt").write_text(f"vdd {VDD}\nrelease_ns {RELEASE * 1e9}\nstop_ns {stop * 1e9}\n")
    write_codes(directory, "code", freqs, powers, stop, static)
    (directory / "settled.txt").write_text(f"settle_ns {SETTLE * 1e9}\nstop_ns {SETTLED_STOP * 1e9}\n")
    running = [freq if code not in static else 0 for code, freq in enumerate(freqs)]
    if any(running):
        if settled_codes is None:
            settled_codes = settled_candidates(best_code(running))
        settled_freqs, settled_powers = settled if settled is not None else (freqs, powers)
        write_codes(directory, "settled_code", settled_freqs, settled_powers, SETTLED_STOP, static, settled_codes)
    return directory


def figures(directory, capsys):
    status = run("measure.trim", measure, ["trim", str(directory)])
    out, err = capsys.readouterr()
    return status, dict(line.split(" = ") for line in out.splitlines()), err


FREQS = np.linspace(330e6, 585e6, 16)
POWERS = np.linspace(390e-6, 600e-6, 16)


# FREQUENCY FROM CROSSINGS
@pytest.mark.parametrize("freq", [310e6, 500e6, 620e6])
def test_frequency_known(freq):
    t = np.arange(0, STOP, STEP)
    edges = whole_periods(t, n1_wave(t, freq), VDD, RELEASE)
    assert frequency(edges) == pytest.approx(freq, rel=1e-3)


def test_first_period_is_dropped():
    t = np.arange(0, STOP, STEP)
    edges = whole_periods(t, n1_wave(t, 500e6, first_period=3e-9), VDD, RELEASE)
    assert frequency(edges) == pytest.approx(500e6, rel=1e-3)
    assert edges[0] == pytest.approx(RELEASE + 3e-9 + 0.75 * 2e-9, abs=5e-12)


def test_too_few_periods():
    t = np.arange(0, STOP, STEP)
    assert whole_periods(t, n1_wave(t, 250e6), VDD, RELEASE) is None
    assert whole_periods(t, np.full(t.size, VDD), VDD, RELEASE) is None


# POWER OVER WHOLE PERIODS
def test_power_known_mean():
    t = np.arange(0, STOP, STEP)
    current = -supply_current(t, 500e6, 400e-6)
    assert mean_power(t, current, VDD, 3e-9, 11e-9) == pytest.approx(VDD * 400e-6, rel=1e-4)


def test_power_of_ramp_between_samples():
    t = np.arange(0, 10e-9, 0.1e-9)
    current = 1e-3 * t / 10e-9
    expected = VDD * 1e-3 * (2.35e-9 + 7.77e-9) / 2 / 10e-9
    assert mean_power(t, current, VDD, 2.35e-9, 7.77e-9) == pytest.approx(expected, rel=1e-9)


def test_power_window_outside():
    t = np.arange(0, 10e-9, 0.1e-9)
    with pytest.raises(MeasureError):
        mean_power(t, np.ones(t.size), VDD, 2e-9, 11e-9)


# BEST CODE AND STEP
@pytest.mark.parametrize("freqs, best", [([480e6, 505e6, 530e6], 1), ([530e6, 505e6, 480e6], 1), ([470e6, 520e6], 1), ([520e6, 470e6], 0)])
def test_best_code(freqs, best):
    assert best_code(freqs) == best


def test_best_code_tie_takes_lower():
    assert best_code([490e6, 510e6]) == 0
    assert best_code([510e6, 490e6]) == 0


def test_best_code_skips_dead():
    assert best_code([0, 300e6, 0]) == 1
    with pytest.raises(MeasureError):
        best_code([0, 0])


@pytest.mark.parametrize("freqs", [[100e6, 110e6, 115e6], [115e6, 110e6, 100e6]])
def test_largest_step_of_lower(freqs):
    assert largest_step(freqs) == pytest.approx(10.0)


def test_largest_step_dead_code():
    assert largest_step([100e6, 0, 120e6]) is None


# WHOLE RUN
def test_run_known(tmp_path, capsys):
    status, values, err = figures(write_run(tmp_path / "run", FREQS, POWERS), capsys)
    assert status == 0, err
    best = int(np.argmin(np.abs(FREQS - 500e6)))
    assert values["code"] == str(best)
    assert float(values["freq_mhz"]) == pytest.approx(FREQS[best] / 1e6, rel=1e-3)
    assert float(values["freq_error_pct"]) == pytest.approx(abs(FREQS[best] - 500e6) / 5e6, abs=0.02)
    assert float(values["power_uw"]) == pytest.approx(POWERS[best] * 1e6, rel=2e-3)
    assert float(values["largest_step_pct"]) == pytest.approx(17e6 / 330e6 * 100, rel=2e-3)
    assert float(values["f15_over_f0"]) == pytest.approx(585 / 330, rel=2e-3)


# SETTLED CANDIDATES
def test_settled_candidates_at_the_ends():
    assert settled_candidates(0) == [0, 1]
    assert settled_candidates(7) == [6, 7, 8]
    assert settled_candidates(15) == [14, 15]


def test_settled_runs_pick_the_code(tmp_path, capsys):
    # The sweep reads 3% slow, so its best code (10 at 500 MHz) is one too high once settled.
    settled = (FREQS * 1.03, POWERS * 1.1)
    sweep_best = int(np.argmin(np.abs(FREQS - 500e6)))
    codes = range(sweep_best - 2, sweep_best + 2)
    status, values, err = figures(write_run(tmp_path / "run", FREQS, POWERS, settled=settled, settled_codes=codes),
                                  capsys)
    assert status == 0, err
    best = min((sweep_best - 1, sweep_best, sweep_best + 1), key=lambda code: abs(FREQS[code] * 1.03 - 500e6))
    assert best != sweep_best
    assert values["code"] == str(best)
    assert float(values["freq_mhz"]) == pytest.approx(FREQS[best] * 1.03 / 1e6, rel=1e-3)
    assert float(values["power_uw"]) == pytest.approx(POWERS[best] * 1.1e6, rel=2e-3)
    assert float(values["largest_step_pct"]) == pytest.approx(17e6 / 330e6 * 100, rel=2e-3)


def test_settled_run_missing(tmp_path, capsys):
    directory = write_run(tmp_path / "run", FREQS, POWERS)
    best = int(np.argmin(np.abs(FREQS - 500e6)))
    (directory / f"settled_code_{best + 1:02d}.dat").unlink()
    status, _, err = figures(directory, capsys)
    assert status == 2 and "do not bracket" in err


def test_settled_two_codes_below(tmp_path, capsys):
    # 7% faster once settled, with 3.4% steps: the best settled code is two below the sweep's.
    sweep_best = int(np.argmin(np.abs(FREQS - 500e6)))
    best = int(np.argmin(np.abs(FREQS * 1.07 - 500e6)))
    assert best == sweep_best - 2
    codes = range(best - 1, sweep_best + 2)
    directory = write_run(tmp_path / "run", FREQS, POWERS, settled=(FREQS * 1.07, POWERS), settled_codes=codes)
    status, values, err = figures(directory, capsys)
    assert status == 0, err
    assert values["code"] == str(best)
    assert float(values["freq_mhz"]) == pytest.approx(FREQS[best] * 1.07 / 1e6, rel=1e-3)


def test_settled_best_at_the_edge_fails(tmp_path, capsys):
    sweep_best = int(np.argmin(np.abs(FREQS - 500e6)))
    directory = write_run(tmp_path / "run", FREQS, POWERS, settled=(FREQS * 1.07, POWERS))
    status, _, err = figures(directory, capsys)
    assert status == 2
    assert f"do not bracket code {sweep_best - 1}: no run of code {sweep_best - 2}" in err


@pytest.mark.parametrize("points, best, missing", [
    ({6: (480e6, 1), 7: (497e6, 1), 8: (514e6, 1)}, 7, []),
    ({7: (497e6, 1), 8: (514e6, 1)}, 7, [6]),
    ({8: (514e6, 1), 7: (497e6, 1), 9: (531e6, 1)}, 7, [6]),
    ({14: (480e6, 1), 15: (490e6, 1)}, 15, []),
    ({0: (510e6, 1), 1: (530e6, 1)}, 0, []),
])
def test_settled_choice(points, best, missing):
    assert settled_choice(points) == (best, missing)


def test_settled_info_missing(tmp_path, capsys):
    directory = write_run(tmp_path / "run", FREQS, POWERS)
    (directory / "settled.txt").unlink()
    assert figures(directory, capsys)[0] == 2


def test_dead_code(tmp_path, capsys):
    status, values, err = figures(write_run(tmp_path / "run", FREQS, POWERS, static=(0,)), capsys)
    assert status == 0, err
    assert "code  0: does not oscillate" in err
    assert "largest_step_pct" not in values and "f15_over_f0" not in values
    assert values["code"] == str(int(np.argmin(np.abs(FREQS - 500e6))))


def test_all_dead(tmp_path, capsys):
    status, values, _ = figures(write_run(tmp_path / "run", FREQS, POWERS, static=range(16)), capsys)
    assert status == 2 and values == {}


def test_run_ends_early(tmp_path, capsys):
    directory = write_run(tmp_path / "run", FREQS, POWERS, stop=10e-9)
    (directory / "info.txt").write_text(f"vdd {VDD}\nrelease_ns 1\nstop_ns 14\n")
    assert figures(directory, capsys)[0] == 2


def test_supply_sign(tmp_path, capsys):
    directory = write_run(tmp_path / "run", FREQS, -POWERS)
    assert figures(directory, capsys)[0] == 2


def test_missing_code(tmp_path, capsys):
    directory = write_run(tmp_path / "run", FREQS, POWERS)
    (directory / "code_07.dat").unlink()
    assert figures(directory, capsys)[0] == 2


def test_garbled_code(tmp_path, capsys):
    directory = write_run(tmp_path / "run", FREQS, POWERS)
    path = directory / "code_03.dat"
    lines = path.read_text().splitlines()
    lines[200] = lines[200].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert figures(directory, capsys)[0] == 2


def test_missing_info(tmp_path, capsys):
    directory = write_run(tmp_path / "run", FREQS, POWERS)
    (directory / "info.txt").write_text(f"vdd {VDD}\nrelease_ns 1\n")
    assert figures(directory, capsys)[0] == 2


def test_bench_needs_signoff():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
    result = subprocess.run([sys.executable, "-m", "benches.trim"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 1
    assert "SIGNOFF_DIR" in result.stderr and result.stdout == ""


# BENCH HELPERS
def test_slow_code_is_run_again(tmp_path):
    from benches.trim import too_short

    write_run(tmp_path, [250e6, 500e6, 0], [400e-6] * 3, static=(2,))
    assert too_short(tmp_path, VDD, 0)
    assert not too_short(tmp_path, VDD, 1)
    assert not too_short(tmp_path, VDD, 2)
