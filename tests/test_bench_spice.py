import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from benches.spice import BenchError, log_failure, main, ngspice
from measure import MeasureError, VoidRun

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def run_case(tmp_path, name):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, the runner cannot be tested")
    return ngspice(tmp_path, "run", (CASES / f"{name}.sp").read_text())


# RUNNER
def test_clean_run_passes(tmp_path):
    assert run_case(tmp_path, "ngspice_clean") >= 0
    assert "vb" in (tmp_path / "run.log").read_text()


def test_error_line_fails(tmp_path):
    with pytest.raises(BenchError, match="unknown subckt"):
        run_case(tmp_path, "ngspice_unknown_subckt")


def test_aborted_transient_fails_with_exit_code_0(tmp_path):
    # ngspice ends this deck with exit code 0, so only the log shows the failure.
    with pytest.raises(BenchError, match="(?i)timestep too small"):
        run_case(tmp_path, "ngspice_timestep")


def test_lost_cosimulation_is_stopped_at_once(tmp_path):
    # ngspice hangs after the logic image fails to load, so the run must be stopped.
    with pytest.raises(BenchError, match="logic is lost .*Unable to open"):
        run_case(tmp_path, "ngspice_cosim_missing")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BenchError, match="ngspice is not on PATH"):
        ngspice(tmp_path, "run", (CASES / "ngspice_clean.sp").read_text())


# LOG LINES
@pytest.mark.parametrize("line, failure", [
    ("Error: unknown subckt: x1 edequa", "Error: unknown subckt: x1 edequa"),
    ("doAnalyses: Too many iterations without convergence\n tran simulation interrupted",
     "doAnalyses: Too many iterations without convergence"),
    ("tran simulation(s) aborted", "tran simulation(s) aborted"),
    ("d_cosim: simulation failed to load", "d_cosim: simulation failed to load"),
    ("Warning: command 'stop' would set breakpoint in the past, ignored!", None),
    ("Note: Starting dynamic gmin stepping", None),
    ("code 3: done", None),
])
def test_log_failure(line, failure):
    assert log_failure(f"Circuit: trim\n{line}\nngspice-45 done\n") == failure


def test_stop_condition_is_no_failure():
    # A real self-test log: the stop at st_done is reported with a convergence message.
    log = (CASES / "ngspice_stop_when.log").read_text()
    assert "Too many iterations" in log
    assert log_failure(log) is None


def test_interruption_without_a_stop_fails():
    log = (CASES / "ngspice_stop_when.log").read_text()
    unstopped = log.replace("13: condition met: stop  when v(done) > 0.6\n", "")
    assert log_failure(unstopped) == "doAnalyses: Too many iterations without convergence"


# EXIT CODES
@pytest.mark.parametrize("error, status", [
    (BenchError("ngspice failed"), 1),
    (OSError("no such file"), 1),
    (MeasureError("garbled"), 2),
    (VoidRun("void"), 3),
])
def test_exit_codes(capsys, error, status):
    def body():
        raise error

    assert main("bench", body) == status
    assert "bench: error:" in capsys.readouterr().err


def test_exit_code_of_a_clean_body(capsys):
    assert main("bench", lambda: print("x = 1")) == 0
    assert capsys.readouterr().out == "x = 1\n"


@pytest.mark.parametrize("module", ["benches.trim", "benches.selftest"])
def test_benches_need_signoff(module):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
    result = subprocess.run([sys.executable, "-m", module], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 1
    assert "SIGNOFF_DIR is not set" in result.stderr and result.stdout == ""
