import json
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
from pathlib import Path

from .spice import BenchError, main, note

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
DESIGN = "edequa_selftest"
PLATFORM = "ihp-sg13g2"

CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
CLOCKS = ("st_clk", "clk_ref", "ring_clock", "count_clock")
DERATE_EARLY = 0.95
DERATE_LATE = 1.05

CORES = 2
FLOW_TIMEOUT_S = 1500
TIMING_TIMEOUT_S = 300

WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
NUMBER = re.compile(r"^-?\d+(\.\d+)?$")
DRC_LINE = re.compile(r"^(violation type: .+|\tsrcs: .*|\tbbox = \(.+\) - \(.+\) on Layer \S+|\s*)$")


# REPORT PARSERS

def corner_slacks(text, corner="corner"):
    """Worst setup and hold slack in ns from one corner's report_worst_slack -max and -min lines."""
    found = {}
    for kind, value in WORST_SLACK.findall(text):
        if kind in found:
            raise BenchError(f"{corner}: more than one 'worst slack {kind}' line")
        if not NUMBER.match(value):
            raise BenchError(f"{corner}: worst slack {kind} is '{value}', not a number of ns")
        found[kind] = float(value)
    missing = [kind for kind in ("max", "min") if kind not in found]
    if missing:
        raise BenchError(f"{corner}: no 'worst slack {missing[0]}' line in the timing report")
    return found["max"], found["min"]


def worst_slacks(reports):
    """Worst setup and hold slack over {corner: report text}."""
    if not reports:
        raise BenchError("no timing reports")
    slacks = {corner: corner_slacks(text, corner) for corner, text in reports.items()}
    setup = min(setup for setup, _ in slacks.values())
    hold = min(hold for _, hold in slacks.values())
    return setup, hold, slacks


def route_violations(drc_text, metrics_text):
    """Violations left by the detailed router, counted in its DRC report and checked against its metrics."""
    count = 0
    for number, line in enumerate(drc_text.splitlines(), 1):
        if not DRC_LINE.match(line):
            raise BenchError(f"line {number} of the route DRC report is not understood: {line!r}")
        if line.startswith("violation type:"):
            count += 1
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise BenchError(f"the route metrics are not JSON: {error}") from None
    reported = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(reported, int) or isinstance(reported, bool):
        raise BenchError("the route metrics have no detailedroute__route__drc_errors count")
    if reported != count:
        raise BenchError(f"the route DRC report lists {count} violations but the metrics say {reported}")
    return count


# PROCESSES

def run(command, log, timeout, cwd=None):
    """Run command with its output in log and return its CPU seconds."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as output:
        process = subprocess.Popen(command, cwd=cwd, stdout=output, stderr=subprocess.STDOUT,
                                   start_new_session=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
        try:
            status = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            # The whole session is ours, so make and its tools go together.
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise BenchError(f"{command[0]} timed out after {timeout} s; see {log}") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if status != 0:
        raise BenchError(f"{' '.join(map(str, command[:3]))} ... exited with {status}; see {log}")
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def tool(name):
    program = shutil.which(name)
    if program is None:
        raise BenchError(f"{name} is not on PATH")
    return program


def flow_home():
    home = Path(os.environ.get("FLOW_HOME", ""))
    if not home.is_absolute() or not (home / "Makefile").is_file():
        raise BenchError("FLOW_HOME is not set to the stock flow's folder")
    return home


# STOCK FLOW

def run_flow(work, home):
    # lvs is left out on purpose: it fails as installed.
    command = [tool("make"), "-C", str(home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               "FLOW_VARIANT=base", f"NUM_CORES={CORES}", "finish"]
    return run(command, work / "flow.log", FLOW_TIMEOUT_S)


def timing_script(lib, odb, spef, sdc):
    clocks = " ".join(CLOCKS)
    return f"""read_liberty {lib}
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}

set_timing_derate -early {DERATE_EARLY} -cell_delay
set_timing_derate -late {DERATE_LATE} -cell_delay
set_timing_derate -early {DERATE_EARLY} -net_delay
set_timing_derate -late {DERATE_LATE} -net_delay

foreach clock {{{clocks}}} {{
  if {{ [llength [get_clocks -quiet $clock]] != 1 }} {{
    error "clock $clock is missing"
  }}
}}

report_clock_properties
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 4
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""


def time_corner(work, results, corner, home):
    lib = home / "platforms" / PLATFORM / "lib" / CORNERS[corner]
    odb = results / "6_final.odb"
    spef = results / "6_final.spef"
    for path in (lib, odb, spef, SDC):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    script = work / f"timing_{corner}.tcl"
    script.write_text(timing_script(lib, odb, spef, SDC))
    log = work / f"timing_{corner}.log"
    seconds = run([tool("openroad"), "-no_init", "-threads", "1", "-exit", str(script)], log, TIMING_TIMEOUT_S)
    return log.read_text(errors="replace"), seconds


def read_report(path):
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return path.read_text(errors="replace")


def design_size(logs):
    metrics = json.loads(read_report(logs / "6_report.json"))
    try:
        return metrics["finish__design__instance__count"], metrics["finish__design__instance__area"]
    except KeyError as error:
        raise BenchError(f"the final metrics have no {error}") from None


def body():
    home = flow_home()
    work = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    work = work.resolve()
    for stage in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / stage, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    summary = work / "flow_summary.txt"
    summary.unlink(missing_ok=True)

    cpu = run_flow(work, home)
    tail = Path(PLATFORM) / DESIGN / "base"
    results, reports, logs = (work / stage / tail for stage in ("results", "reports", "logs"))

    violations = route_violations(read_report(reports / "5_route_drc.rpt"), read_report(logs / "5_2_route.json"))

    texts = {}
    for corner in CORNERS:
        texts[corner], seconds = time_corner(work, results, corner, home)
        cpu += seconds
    setup, hold, slacks = worst_slacks(texts)

    cells, area = design_size(logs)
    for corner, (corner_setup, corner_hold) in slacks.items():
        electrical = texts[corner].count("(VIOLATED)")
        note(f"flow: {corner}: setup slack {corner_setup:.4f} ns, hold slack {corner_hold:.4f} ns, "
             f"{electrical} violated paths or slew, capacitance and fanout limits in timing_{corner}.log")
    note(f"flow: {cells} cells, {area:.0f} um2, {cpu:.0f} CPU s")
    summary.write_text(
        "".join(f"{corner} setup_slack_ns {s:.4f} hold_slack_ns {h:.4f}\n" for corner, (s, h) in slacks.items())
        + f"cells {cells}\narea_um2 {area:.1f}\ncpu_s {cpu:.1f}\n")

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    sys.exit(main("flow", body))
