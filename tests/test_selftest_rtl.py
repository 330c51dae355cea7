import re
import shutil
import subprocess
from pathlib import Path

import pytest

from benches.logic import RESET_BENCH, RESET_SUMMARY, build, simulate

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "edequa_selftest.sv"
CASES = Path(__file__).resolve().parent / "cases"


def require_tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH, the self-test benches cannot run")
    return path


# RESET TEST
# The product's reset test, on the RTL and on a stand-in whose count has no reset.

def run_reset_bench(design, folder):
    log = simulate(build(folder, "selftest_reset_tb", [design, RESET_BENCH]))
    summary = RESET_SUMMARY.search(log)
    if summary is None:
        raise RuntimeError(f"reset bench gave no summary:\n{log}")
    samples, unknown, not_cleared, finished = (int(value) for value in summary.groups())
    return samples, unknown, not_cleared, finished, log


def test_no_unknown_output_after_reset(tmp_path):
    samples, unknown, not_cleared, finished, log = run_reset_bench(RTL, tmp_path)
    assert samples > 1000
    assert unknown == 0, log
    assert not_cleared == 0, log
    assert finished == 1, log
    assert "reset test PASS" in log


def test_bench_catches_missing_reset(tmp_path):
    samples, unknown, not_cleared, finished, log = run_reset_bench(
        CASES / "selftest_noreset_stub.sv", tmp_path)
    assert unknown == 8
    assert not_cleared > 0
    assert "reset test FAIL" in log


# GUARDED VERDICT

VERDICT_BENCH = CASES / "selftest_verdict_tb.sv"


@pytest.fixture(scope="module")
def verdict_image(tmp_path_factory):
    iverilog = require_tool("iverilog")
    image = tmp_path_factory.mktemp("verdict") / "selftest_verdict_tb.vvp"
    build = subprocess.run(
        [iverilog, "-g2012", "-Wall", "-s", "selftest_verdict_tb", "-o", str(image),
         str(RTL), str(VERDICT_BENCH)],
        capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    return image


def run_verdict(image, plusargs):
    vvp = require_tool("vvp")
    result = subprocess.run([vvp, "-n", str(image), *plusargs],
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    summary = re.search(r"done=([01xz]) count=(\d+) pass=([01xz])", log)
    if result.returncode != 0 or summary is None:
        raise RuntimeError(f"verdict bench failed:\n{log}")
    done, count, passed = summary.groups()
    return done, int(count), passed


# The window is 95 to 105 counts with the guard pin low, and at least 8 with it high.
@pytest.mark.parametrize("clock_mhz, guard, counts, verdict", [
    (500, 0, (100,), "1"),
    (500, 1, (100,), "1"),
    (400, 0, (80,), "0"),
    (400, 1, (80,), "1"),
    (625, 0, (125,), "0"),
    (625, 1, (125,), "1"),
    (100, 1, (20,), "1"),
    (100, 0, (20,), "0"),
    (1000 / 22, 1, (9, 10), "1"),
    (1000 / 29, 1, (6, 7), "0"),
])
def test_verdict(verdict_image, clock_mhz, guard, counts, verdict):
    half_period_ns = 500 / clock_mhz
    done, count, passed = run_verdict(
        verdict_image, [f"+half_period_ns={half_period_ns:.4f}", f"+guard={guard}"])
    assert done == "1"
    assert count in counts
    assert passed == verdict


def test_guarded_stopped_ring_fails(verdict_image):
    # No ring clock: the watchdog ends the run with st_done and a fail.
    done, count, passed = run_verdict(verdict_image, ["+half_period_ns=0", "+guard=1"])
    assert (done, count, passed) == ("1", 0, "0")


def test_verdict_bench_needs_its_plusargs(verdict_image):
    with pytest.raises(RuntimeError, match="no \\+guard"):
        run_verdict(verdict_image, ["+half_period_ns=1"])
