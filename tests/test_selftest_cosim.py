import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
HARNESS = ROOT / "benches" / "selftest_cosim.inc"
CASES = Path(__file__).resolve().parent / "cases"
VVP_IN_DECK = "$ROOT/build/rtl/edequa_selftest.vvp"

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


# TRACE READING

def read_trace(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no ngspice trace at {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise ValueError(f"{path}: empty trace")

    header = [name.strip() for name in lines[0].split()]
    expected = ["time"] + [f"v({name})" for name in TRACE_COLUMNS]
    if header != expected:
        raise ValueError(f"{path}: columns {header}, expected {expected}")

    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise ValueError(f"{path}: unreadable sample ({error})") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(expected):
        raise ValueError(f"{path}: ragged or short trace")
    if np.any(np.diff(data[:, 0]) < 0):
        raise ValueError(f"{path}: time runs backwards")

    trace = {"time": data[:, 0]}
    for column, name in enumerate(TRACE_COLUMNS, start=1):
        trace[name] = data[:, column]
    return trace


def first_rise(trace, name, level):
    time = trace["time"]
    values = trace[name]
    above = values > level
    rising = np.flatnonzero(~above[:-1] & above[1:])
    if rising.size == 0:
        return None
    index = rising[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def logic_level(value, vdd):
    if value < 0.2 * vdd:
        return 0
    if value > 0.8 * vdd:
        return 1
    raise ValueError(f"level {value:.3f} V is neither 0 nor 1 at vdd {vdd} V")


def value_at(trace, name, when):
    return np.interp(when, trace["time"], trace[name])


def count_at(trace, when, vdd):
    return sum(logic_level(value_at(trace, name, when), vdd) << bit
               for bit, name in enumerate(COUNT_BITS))


def unknown_stretches(trace, vdd):
    # dac_bridge drives out_undef (vdd/2) for an unknown bit. A bit passing
    # through mid-supply on a 10 ps edge never holds there for two samples.
    stretches = 0
    for name in ["done", "pass"] + COUNT_BITS:
        middle = np.abs(trace[name] - vdd / 2) < 0.01 * vdd
        stretches += int(np.count_nonzero(middle[:-1] & middle[1:]))
    return stretches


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


def write_deck(folder, build_root, vdd, clock_hz):
    vvp = Path(build_root) / "build" / "rtl" / "edequa_selftest.vvp"
    if not vvp.is_file():
        raise FileNotFoundError(f"compiled self-test missing at {vvp}")

    harness = HARNESS.read_text()
    if VVP_IN_DECK not in harness:
        raise ValueError(f"{HARNESS.name} does not name {VVP_IN_DECK}")
    (folder / "selftest_cosim.inc").write_text(harness.replace("$ROOT", str(build_root)))

    # The ring clock starts 0.37 ns late so that its edges never meet clk_ref
    # edges, which would leave the count to the order of simulator events.
    clock_period = 1 / clock_hz
    reference_period = 1 / REFERENCE_HZ
    deck = f"""Self-test co-simulation, ideal {clock_hz / 1e6:g} MHz ring clock at {vdd} V
.param vdd={vdd}
.include selftest_cosim.inc

vsupply vdd 0 {{vdd}}
vclock st_clk 0 pulse(0 {{vdd}} 0.37n {EDGE} {EDGE} {clock_period / 2 - EDGE:.6e} {clock_period:.6e})
vreference clk_ref 0 pulse(0 {{vdd}} 0 {EDGE} {EDGE} {reference_period / 2 - EDGE:.6e} {reference_period:.6e})
vreset st_rst_n 0 pwl(0 {{vdd}} {RESET_FALL} {{vdd}} {RESET_FALL + EDGE} 0 {RESET_RISE} 0 {RESET_RISE + EDGE} {{vdd}})
vstart st_start 0 pwl(0 0 {START_RISE} 0 {START_RISE + EDGE} {{vdd}})

xselftest st_clk clk_ref st_start st_rst_n
+ {' '.join(COUNT_BITS)} done pass vdd 0 selftest_cosim

.control
set num_threads=1
tran 50p {STOP_TIME}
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


def run_cosim(folder, build_root, vdd, clock_hz):
    ngspice = require_tool("ngspice")
    deck = write_deck(folder, build_root, vdd, clock_hz)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run([ngspice, "-b", deck.name], cwd=folder,
                            capture_output=True, text=True, env=environment)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0 or "d_cosim failed" in log:
        raise RuntimeError(f"ngspice failed in {folder}:\n{log[-2000:]}")
    return read_trace(folder / "trace.txt")


def check_run(trace, vdd):
    level = vdd / 2
    start = first_rise(trace, "st_start", level)
    done = first_rise(trace, "done", level)
    assert start is not None
    assert done is not None, "st_done never rose"
    end = trace["time"][-1]
    assert unknown_stretches(trace, vdd) == 0

    # Count must not move once done is up.
    settled = done + 1e-9
    count = count_at(trace, settled, vdd)
    assert count_at(trace, end, vdd) == count
    return done - start, count, logic_level(value_at(trace, "pass", end), vdd)


@pytest.mark.parametrize("vdd", [0.9, 1.32])
def test_count_at_500mhz(tmp_path, build_root, vdd):
    trace = run_cosim(tmp_path, build_root, vdd, 500e6)
    duration, count, passed = check_run(trace, vdd)
    assert count == 100
    assert passed == 1
    assert 0.95e-6 < duration < 1.25e-6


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


def test_reader_known_trace():
    trace = read_trace(CASES / "selftest_trace_known.txt")
    assert first_rise(trace, "st_start", 0.45) == pytest.approx(20.025e-9)
    assert first_rise(trace, "done", 0.45) == pytest.approx(1.1e-6 + 5e-12)
    # 0b01100100 reads as 38 if the bus is taken in the wrong order.
    assert count_at(trace, 1.2e-6, 0.9) == 100
    assert count_at(trace, 0.5e-6, 0.9) == 0
    assert unknown_stretches(trace, 0.9) == 0


def test_reader_flags_unknown_level():
    trace = read_trace(CASES / "selftest_trace_unknown.txt")
    assert unknown_stretches(trace, 0.9) > 0
    with pytest.raises(ValueError, match="neither 0 nor 1"):
        count_at(trace, 1.2e-6, 0.9)


def test_reader_rejects_garbled_trace():
    with pytest.raises(ValueError, match="unreadable sample"):
        read_trace(CASES / "selftest_trace_garbled.txt")


def test_reader_rejects_missing_trace(tmp_path):
    with pytest.raises(FileNotFoundError, match="no ngspice trace"):
        read_trace(tmp_path / "trace.txt")


def test_missing_vvp_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="compiled self-test missing"):
        write_deck(tmp_path, tmp_path, 0.9, 500e6)
