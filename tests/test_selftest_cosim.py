import os
import shutil
import subprocess
from pathlib import Path

import pytest

from measure import MeasureError, VoidRun
from measure.selftest import (count_at, first_rise, logic_level, read_result_trace,
                              self_test_result, unknown_stretches, value_at)

ROOT = Path(__file__).resolve().parents[1]
HARNESS = ROOT / "benches" / "selftest_cosim.inc"
CASES = Path(__file__).resolve().parent / "cases"
VVP_IN_DECK = 'sim_args=["edequa_selftest.vvp"]'

COUNT_BITS = [f"count{bit}" for bit in range(8)]
TRACE_COLUMNS = ["st_start", "done", "pass"] + COUNT_BITS

REFERENCE_HZ = 20e6
EDGE = 50e-12
RESET_FALL = 4e-9
RESET_RISE = 10e-9
START_RISE = 20e-9
STOP_TIME = 1.3e-6


def require_tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH, the self-test co-simulation cannot run")
    return path


# CO-SIMULATION

@pytest.fixture(scope="module")
def build_root(tmp_path_factory):
    iverilog = require_tool("iverilog")
    make = require_tool("make")
    # Built fresh every session so a stale build/rtl never hides a source change.
    root = tmp_path_factory.mktemp("selftest_build")
    result = subprocess.run(
        [make, "-f", "rtl/Makefile.inc", f"RTL_BUILD={root / 'build' / 'rtl'}",
         f"IVERILOG={iverilog}", "rtl"],
        cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert (root / "build" / "rtl" / "edequa_selftest.vvp").is_file()
    return root


def write_deck(folder, build_root, vdd, clock_hz, guard=False, stop_time=STOP_TIME):
    vvp = Path(build_root) / "build" / "rtl" / "edequa_selftest.vvp"
    if not vvp.is_file():
        raise FileNotFoundError(f"compiled self-test missing at {vvp}")

    harness = HARNESS.read_text()
    if VVP_IN_DECK not in harness:
        raise ValueError(f"{HARNESS.name} does not name {VVP_IN_DECK}")
    shutil.copy(vvp, folder / vvp.name)
    shutil.copy(HARNESS, folder / HARNESS.name)

    # The ring clock starts 0.37 ns late so that its edges never meet clk_ref
    # edges, which would leave the count to the order of simulator events.
    clock_period = 1 / clock_hz
    reference_period = 1 / REFERENCE_HZ
    guard_level = "{vdd}" if guard else "0"
    deck = f"""Self-test co-simulation, ideal {clock_hz / 1e6:g} MHz ring clock at {vdd} V
.param vdd={vdd}
.include selftest_cosim.inc

vsupply vdd 0 {{vdd}}
vclock st_clk 0 pulse(0 {{vdd}} 0.37n {EDGE} {EDGE} {clock_period / 2 - EDGE:.6e} {clock_period:.6e})
vreference clk_ref 0 pulse(0 {{vdd}} 0 {EDGE} {EDGE} {reference_period / 2 - EDGE:.6e} {reference_period:.6e})
vreset st_rst_n 0 pwl(0 {{vdd}} {RESET_FALL} {{vdd}} {RESET_FALL + EDGE} 0 {RESET_RISE} 0 {RESET_RISE + EDGE} {{vdd}})
vstart st_start 0 pwl(0 0 {START_RISE} 0 {START_RISE + EDGE} {{vdd}})
vguard st_guard 0 {guard_level}

xselftest st_clk clk_ref st_start st_rst_n st_guard
+ {' '.join(COUNT_BITS)} done pass vdd 0 selftest_cosim

.control
set num_threads=1
tran 50p {stop_time}
set wr_singlescale
set wr_vecnames
wrdata trace.txt {' '.join(f'v({name})' for name in TRACE_COLUMNS)}
quit
.endc
.end
"""
    path = folder / "selftest.cir"
    path.write_text(deck)
    return path


def run_cosim(folder, build_root, vdd, clock_hz, guard=False, stop_time=STOP_TIME):
    ngspice = require_tool("ngspice")
    deck = write_deck(folder, build_root, vdd, clock_hz, guard, stop_time)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run([ngspice, "-b", deck.name], cwd=folder,
                            capture_output=True, text=True, env=environment)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0 or "d_cosim failed" in log:
        raise RuntimeError(f"ngspice failed in {folder}:\n{log[-2000:]}")
    return read_result_trace(folder / "trace.txt")


def check_run(trace, vdd):
    result = self_test_result(trace, vdd)
    assert count_at(trace, trace["time"][-1], vdd) == result.count
    return result.done_ns * 1e-9, result.count, result.passed


@pytest.mark.parametrize("vdd", [0.9, 1.32])
def test_count_at_500mhz(tmp_path, build_root, vdd):
    trace = run_cosim(tmp_path, build_root, vdd, 500e6)
    duration, count, passed = check_run(trace, vdd)
    assert count == 100
    assert passed == 1
    assert 0.95e-6 < duration < 1.25e-6


def test_count_in_a_folder_with_capitals(tmp_path, build_root):
    # ngspice lowercases the deck, so a path with capitals to the logic would not load.
    folder = tmp_path / "Run-With-Capitals"
    folder.mkdir()
    trace = run_cosim(folder, build_root, 1.2, 500e6)
    duration, count, passed = check_run(trace, 1.2)
    assert count == 100
    assert passed == 1


def test_count_at_476mhz(tmp_path, build_root):
    trace = run_cosim(tmp_path, build_root, 0.9, 476e6)
    duration, count, passed = check_run(trace, 0.9)
    assert count in (95, 96)
    assert passed == 1
    assert 0.95e-6 < duration < 1.25e-6


def test_count_at_400mhz_fails(tmp_path, build_root):
    trace = run_cosim(tmp_path, build_root, 0.9, 400e6)
    duration, count, passed = check_run(trace, 0.9)
    assert count == 80
    assert passed == 0
    assert 0.95e-6 < duration < 1.25e-6


# GUARDED VERDICT

# 250 MHz counts 50: a pass with the guard pin high and a fail with it low.
# A guard input lost or swapped in the bridges turns one of the two around.
@pytest.mark.parametrize("guard, verdict", [(True, 1), (False, 0)])
def test_guarded_verdict_at_250mhz(tmp_path, build_root, guard, verdict):
    trace = run_cosim(tmp_path, build_root, 1.2, 250e6, guard=guard)
    duration, count, passed = check_run(trace, 1.2)
    assert count == 50
    assert passed == verdict
    assert 0.95e-6 < duration < 1.25e-6


def test_guarded_slow_ring_fails(tmp_path, build_root):
    # 35 MHz counts 7, under the running threshold of 8.
    trace = run_cosim(tmp_path, build_root, 0.9, 35e6, guard=True, stop_time=2.2e-6)
    duration, count, passed = check_run(trace, 0.9)
    assert count == 7
    assert passed == 0


# HARNESS AND READER

def test_harness_settings():
    harness = HARNESS.read_text()
    assert VVP_IN_DECK in harness
    assert 'simulation="ivlng"' in harness
    assert "in_low={vdd/2} in_high={vdd/2}" in harness
    assert "rise_delay=10p fall_delay=10p" in harness
    assert "delay=10p" in harness
    assert "t_rise=10p t_fall=10p" in harness
    assert "out_low=0 out_high={vdd}" in harness
    assert "d_st_rst_n d_st_guard]" in harness


def test_reader_known_trace():
    trace = read_result_trace(CASES / "selftest_trace_known.txt")
    assert first_rise(trace, "st_start", 0.9) == pytest.approx(20.025e-9)
    assert first_rise(trace, "done", 0.9) == pytest.approx(1.1e-6 + 5e-12)
    # 0b01100100 reads as 38 if the bus is taken in the wrong order.
    assert count_at(trace, 1.2e-6, 0.9) == 100
    assert count_at(trace, 0.5e-6, 0.9) == 0
    assert unknown_stretches(trace, 0.9) == 0

    result = self_test_result(trace, 0.9)
    assert result.count == 100
    assert result.passed == 1
    assert result.done_ns == pytest.approx(1079.98, abs=0.01)


def test_reader_flags_unknown_level():
    trace = read_result_trace(CASES / "selftest_trace_unknown.txt")
    assert unknown_stretches(trace, 0.9) > 0
    with pytest.raises(MeasureError, match="neither 0 nor 1"):
        count_at(trace, 1.2e-6, 0.9)
    with pytest.raises(MeasureError, match="unknown"):
        self_test_result(trace, 0.9)


def test_reader_without_done_gives_no_count():
    trace = read_result_trace(CASES / "selftest_trace_known.txt")
    late = trace["time"] < 1.1e-6
    cut = {name: values[late] for name, values in trace.items()}
    with pytest.raises(VoidRun, match="st_done never rose"):
        self_test_result(cut, 0.9)


def test_logic_level_edges():
    assert logic_level(0.17, 0.9) == 0
    assert logic_level(0.73, 0.9) == 1
    with pytest.raises(MeasureError):
        logic_level(0.45, 0.9)
    assert value_at({"time": [0.0, 1.0], "x": [0.0, 0.9]}, "x", 0.5) == pytest.approx(0.45)


def test_reader_rejects_garbled_trace():
    with pytest.raises(MeasureError, match="not a number"):
        read_result_trace(CASES / "selftest_trace_garbled.txt")


def test_reader_rejects_missing_trace(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read_result_trace(tmp_path / "trace.txt")


def test_missing_vvp_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="compiled self-test missing"):
        write_deck(tmp_path, tmp_path, 0.9, 500e6)
