import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "edequa_selftest.sv"
CASES = Path(__file__).resolve().parent / "cases"
BENCH = CASES / "selftest_reset_tb.sv"


def require_tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH, the self-test reset bench cannot run")
    return path


def run_reset_bench(design, folder):
    iverilog = require_tool("iverilog")
    vvp = require_tool("vvp")
    image = folder / "selftest_reset_tb.vvp"
    build = subprocess.run(
        [iverilog, "-g2012", "-Wall", "-s", "selftest_reset_tb", "-o", str(image),
         str(design), str(BENCH)],
        capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr

    result = subprocess.run([vvp, "-n", str(image)], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    summary = re.search(r"samples=(\d+) unknown_outputs=(\d+) not_cleared=(\d+)", log)
    if summary is None:
        raise RuntimeError(f"reset bench gave no summary:\n{log}")
    samples, unknown, not_cleared = (int(value) for value in summary.groups())
    return result.returncode, samples, unknown, not_cleared, log


def test_no_unknown_output_after_reset(tmp_path):
    status, samples, unknown, not_cleared, log = run_reset_bench(RTL, tmp_path)
    assert status == 0, log
    assert samples > 1000
    assert unknown == 0, log
    assert not_cleared == 0, log
    assert "PASS" in log


def test_bench_catches_missing_reset(tmp_path):
    status, samples, unknown, not_cleared, log = run_reset_bench(
        CASES / "selftest_noreset_stub.sv", tmp_path)
    assert status != 0
    assert unknown == 8
    assert not_cleared > 0
