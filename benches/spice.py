import os
import re
import resource
import shutil
import subprocess
import sys

from measure import MeasureError

# Lines of an ngspice log that void the run. ngspice can end a batch run with exit code 0
# after a transient gave up, so the log is read as well as the exit code.
FAILURE = re.compile(
    r"^\s*(error|fatal)\b|timestep too small|too many iterations|simulation interrupted|simulation\(s\) aborted|"
    r"simulation aborted|singular matrix|unable to open|d_cosim.*(fail|error)|no such command|"
    r"undefined parameter|mismatched xspice/co-simulator",
    re.IGNORECASE | re.MULTILINE)


class BenchError(RuntimeError):
    """A simulation failed or could not be set up, so the bench prints no figure."""

    status = 1


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run the bench through signoff")
    return value


def note(text):
    print(text, file=sys.stderr, flush=True)


# A met stop condition is reported as an interrupted simulation, after a node
# condition (stop when v(done) > ...) even with a convergence message, and the
# deck then resumes. Those reports are taken out before the log is read.
STOP_REPORT = re.compile(r"^\s*\d+: condition met: stop\b.*\n(?:.*\n){0,3}?.*simulation interrupted.*$", re.MULTILINE)


def log_failure(text):
    """The first line of an ngspice log that voids the run, or None."""
    text = STOP_REPORT.sub("", text)
    found = FAILURE.search(text)
    if found is None:
        return None
    start = text.rfind("\n", 0, found.start()) + 1
    end = text.find("\n", found.end())
    return text[start:end if end >= 0 else None].strip()


# A co-simulation whose logic did not load either hangs or runs on without it, so the run
# is stopped as soon as its log says so.
COSIM_LOST = re.compile(r"unable to open input file|mismatched xspice/co-simulator (input|output) counts",
                        re.IGNORECASE)
POLL_S = 0.5


def watch(process, log):
    """Wait for process, or kill it at the first line of its log that COSIM_LOST matches, and return that line."""
    seen = ""
    with open(log, errors="replace") as reader:
        while True:
            try:
                process.wait(timeout=POLL_S)
                ended = True
            except subprocess.TimeoutExpired:
                ended = False
            seen = seen[-500:] + reader.read()
            found = COSIM_LOST.search(seen)
            if found:
                if not ended:
                    process.kill()
                    process.wait()
                start = seen.rfind("\n", 0, found.start()) + 1
                end = seen.find("\n", found.end())
                return seen[start:end if end >= 0 else None].strip()
            if ended:
                return None


def ngspice(folder, name, deck):
    """Run deck as folder/name.sp in batch mode and return its CPU seconds."""
    program = shutil.which("ngspice")
    if program is None:
        raise BenchError("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as output:
        process = subprocess.Popen([program, "-b", f"{name}.sp"], cwd=folder, stdout=output,
                                   stderr=subprocess.STDOUT, env=dict(os.environ, OMP_NUM_THREADS="1"))
        lost = watch(process, log)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if lost:
        raise BenchError(f"ngspice stopped in {folder.name}/{name}.sp, the co-simulated logic is lost ({lost}); "
                         f"see {log}")

    failure = log_failure(log.read_text(errors="replace"))
    if process.returncode != 0 or failure:
        reason = failure or f"exit code {process.returncode}"
        raise BenchError(f"ngspice failed in {folder.name}/{name}.sp ({reason}); see {log}")
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def main(name, body):
    """Run body() and return the exit code: 0, BenchError.status, or the status of a measurement error."""
    try:
        body()
    except MeasureError as error:
        note(f"{name}: error: {error}")
        return error.status
    except (BenchError, OSError, ValueError) as error:
        note(f"{name}: error: {error}")
        return BenchError.status
    return 0
