import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from .spice import BenchError, main, note

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "edequa_selftest.sv"
LOGIC_BENCH = ROOT / "benches" / "logic_tb.sv"
RESET_BENCH = ROOT / "benches" / "selftest_reset_tb.sv"

LOGIC_SUMMARY = re.compile(r"^logic_failures=(\d+) cases=(\d+)$", re.MULTILINE)
CASE_LINE = re.compile(r"^case \w+: .* (PASS|FAIL)\b.*$", re.MULTILINE)
RESET_SUMMARY = re.compile(r"^samples=(\d+) unknown_outputs=(\d+) not_cleared=(\d+) finished=([01])$",
                           re.MULTILINE)


# SUMMARIES

def logic_summary(log):
    """Failed checks and cases of the logic testbench, from its log."""
    found = LOGIC_SUMMARY.findall(log)
    if len(found) != 1:
        raise BenchError(f"the logic testbench printed {len(found)} summary lines, not one")
    failures, cases = (int(value) for value in found[0])

    # The summary must agree with the case lines above it.
    verdicts = CASE_LINE.findall(log)
    if cases == 0 or len(verdicts) != cases or verdicts.count("FAIL") != failures:
        raise BenchError(f"the logic testbench's summary (failures {failures}, cases {cases}) does not match "
                         f"its {len(verdicts)} case lines with {verdicts.count('FAIL')} failed")
    return failures, cases


def reset_summary(log):
    """Unknown output bits and other failed checks of the reset test, from its log."""
    found = RESET_SUMMARY.findall(log)
    if len(found) != 1:
        raise BenchError(f"the reset test printed {len(found)} summary lines, not one")
    samples, unknown, not_cleared, finished = (int(value) for value in found[0])
    if samples == 0:
        raise BenchError("the reset test took no sample of the outputs")
    return unknown, not_cleared + (0 if finished else 1)


# ICARUS

def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def build(folder, top, sources):
    image = folder / f"{top}.vvp"
    image.unlink(missing_ok=True)
    result = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-s", top, "-o", str(image),
                             *(str(source) for source in sources)],
                            capture_output=True, text=True)
    (folder / f"{top}.build.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed on {top}:\n{result.stdout}{result.stderr}")
    return image


def simulate(image, plusargs=()):
    result = subprocess.run([tool("vvp"), "-n", str(image), *plusargs], cwd=image.parent,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    image.with_suffix(".log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"vvp {image.name} ended with exit code {result.returncode}; see {image.with_suffix('.log')}")
    return log


def run(folder, ring_mhz, rtl=RTL):
    """Compile and run both testbenches on rtl; return failures and unknown outputs."""
    folder.mkdir(parents=True, exist_ok=True)
    logic_log = simulate(build(folder, "logic_tb", [rtl, LOGIC_BENCH]), [f"+ring_mhz={ring_mhz:.6f}"])
    failures, cases = logic_summary(logic_log)
    note(f"logic testbench: {failures} of {cases} cases failed")

    unknown, reset_failures = reset_summary(simulate(build(folder, "selftest_reset_tb", [rtl, RESET_BENCH])))
    note(f"reset test: {unknown} unknown output bits, {reset_failures} other failed checks")
    return failures + reset_failures, unknown


# MODEL

def model_frequency():
    """The model's ring frequency at tt and the default trim code, in MHz."""
    try:
        from model.edequa_model import frequency_mhz

        from .ring import TRIM_DEFAULT
    except ImportError as error:
        raise BenchError(f"the ring model cannot be loaded ({error})") from error
    value = float(frequency_mhz("tt", TRIM_DEFAULT))
    if not math.isfinite(value) or value <= 0:
        raise BenchError(f"the model gives {value} MHz at tt, code {TRIM_DEFAULT}")
    note(f"model: {value:.3f} MHz at tt, code {TRIM_DEFAULT}")
    return value


def bench():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    failures, unknown = run(folder, model_frequency())
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    sys.exit(main("benches.logic", bench))
