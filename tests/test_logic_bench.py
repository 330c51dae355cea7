import re
import shutil
import subprocess
import sys
import types
from pathlib import Path

import pytest

from benches import logic, ring
from benches.spice import BenchError, main

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
FAULT = ROOT / "tests" / "faults" / "gate_15_periods.patch"
RING_MHZ = 499.5


def read_case(name):
    return (CASES / name).read_text()


# SUMMARY PARSERS
def test_logic_summary_known():
    assert logic.logic_summary(read_case("logic_log_known.txt")) == (1, 3)


@pytest.mark.parametrize("name", ["logic_log_garbled.txt", "logic_log_missing.txt", "logic_log_mismatch.txt"])
def test_logic_summary_bad_fails(name):
    with pytest.raises(BenchError):
        logic.logic_summary(read_case(name))


def test_logic_summary_twice_fails():
    log = read_case("logic_log_known.txt")
    with pytest.raises(BenchError, match="2 summary lines"):
        logic.logic_summary(log + log)


def test_reset_summary_known():
    assert logic.reset_summary(read_case("reset_log_known.txt")) == (2, 1)


def test_reset_summary_unfinished_counts_as_failure():
    log = read_case("reset_log_known.txt").replace("finished=1", "finished=0")
    assert logic.reset_summary(log) == (2, 2)


@pytest.mark.parametrize("name", ["reset_log_garbled.txt", "reset_log_missing.txt"])
def test_reset_summary_bad_fails(name):
    with pytest.raises(BenchError):
        logic.reset_summary(read_case(name))


def test_reset_summary_without_samples_fails():
    log = read_case("reset_log_known.txt").replace("samples=2451", "samples=0")
    with pytest.raises(BenchError, match="no sample"):
        logic.reset_summary(log)


# BENCH FAILURES
def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BenchError, match="iverilog is not on PATH"):
        logic.run(tmp_path, RING_MHZ)


def test_compile_error_fails(tmp_path):
    with pytest.raises(BenchError, match="iverilog failed"):
        logic.run(tmp_path, RING_MHZ, rtl=CASES / "selftest_syntax_error.sv")


def test_crashed_run_fails(tmp_path):
    # Without its plusarg the testbench stops with $fatal before any case.
    image = logic.build(tmp_path, "logic_tb", [logic.RTL, logic.LOGIC_BENCH])
    with pytest.raises(BenchError, match="exit code"):
        logic.simulate(image)


# MODEL
def fake_model(monkeypatch, value):
    calls = []
    module = types.ModuleType("model.edequa_model")
    module.frequency_mhz = lambda corner, code: calls.append((corner, code)) or value
    monkeypatch.setitem(sys.modules, "model.edequa_model", module)
    monkeypatch.setattr(ring, "TRIM_DEFAULT", 5, raising=False)
    return calls


def test_model_frequency_at_tt_and_default_code(monkeypatch):
    calls = fake_model(monkeypatch, 499.5)
    assert logic.model_frequency() == 499.5
    assert calls == [("tt", 5)]


@pytest.mark.parametrize("value", [float("nan"), 0.0, -500.0])
def test_bad_model_frequency_fails(monkeypatch, value):
    fake_model(monkeypatch, value)
    with pytest.raises(BenchError, match="the model gives"):
        logic.model_frequency()


def test_missing_model_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setitem(sys.modules, "model.edequa_model", None)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main("benches.logic", logic.bench) != 0
    captured = capsys.readouterr()
    assert "cannot be loaded" in captured.err
    assert "failures =" not in captured.out


# RTL AND PLANTED FAULT
def healthy_count(folder):
    line = re.search(r"^case healthy: .*count (\d+) ", (folder / "logic_tb.log").read_text(), re.MULTILINE)
    assert line is not None
    return int(line.group(1))


def test_clean_rtl_passes(tmp_path):
    assert logic.run(tmp_path, RING_MHZ) == (0, 0)
    assert healthy_count(tmp_path) in (99, 100)


def test_gate_fault_is_caught(tmp_path):
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(logic.RTL, copy / "rtl")
    applied = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert "deliberate test bug" in FAULT.read_text().splitlines()[0]

    failures, unknown = logic.run(tmp_path / "run", RING_MHZ, rtl=copy / "rtl" / "edequa_selftest.sv")
    assert failures > 0
    assert unknown == 0
    assert healthy_count(tmp_path / "run") in (93, 94)


# CHECKS ON SMALL MUTANTS
# Each edit breaks one behaviour of a copy of the RTL, and the cases named must fail.
MUTANTS = [
    ("assign ring_clock = st_clk & enable_latched;", "assign ring_clock = st_clk;",
     {"prescaler_gated"}),
    ("assign ring_clock = st_clk & enable_latched;", "assign ring_clock = st_clk & st_start;",
     {"start_before_ring_fall"}),
    ("TIMEOUT_PERIODS = 48", "TIMEOUT_PERIODS = 46",
     {"stopped_never_low", "stopped_never_high", "stopped_in_settle", "stopped_in_gate", "stopped_after_gate"}),
    ("COUNT_MIN       = 8'd95", "COUNT_MIN       = 8'd94", {"count_94"}),
    ("COUNT_MAX       = 8'd105", "COUNT_MAX       = 8'd106", {"count_106"}),
    ("gate_sync[1] && count != 8'hff", "gate_sync[1]", {"saturated", "saturated_guarded"}),
    ("enable_latched <= st_start && !timed_out;", "enable_latched <= st_start;", {"slow_ring_watchdog"}),
    ("assign in_range = guard_sync[1]", "assign in_range = 1'b0", {"guarded_12", "guarded_8"}),
]


@pytest.mark.parametrize("old, new, failing", MUTANTS)
def test_mutant_is_caught(tmp_path, old, new, failing):
    text = logic.RTL.read_text()
    assert text.count(old) == 1
    mutant = tmp_path / "edequa_selftest.sv"
    mutant.write_text(text.replace(old, new))

    failures, _ = logic.run(tmp_path, RING_MHZ, rtl=mutant)
    failed = set(re.findall(r"^case (\w+): .* FAIL \(", (tmp_path / "logic_tb.log").read_text(), re.MULTILINE))
    assert failing <= failed
    assert failures >= len(failing)
