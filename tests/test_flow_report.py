import os
import subprocess
import sys
from pathlib import Path

import pytest

from benches.flow import corner_slacks, route_violations, worst_slacks
from benches.spice import BenchError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def report(setup, hold):
    return f"Path Type: max\nworst slack max {setup}\nworst slack min {hold}\n"


# TIMING REPORTS

def test_known_corner_reports():
    assert corner_slacks(case("flow_timing_slow.log")) == (0.6922, 0.2812)
    assert corner_slacks(case("flow_timing_fast.log")) == (0.8680, 0.1183)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_over_corners_in_either_order(order):
    # Setup is worst at slow and hold at fast, so a single-corner pick fails one of them.
    texts = {"slow": case("flow_timing_slow.log"), "fast": case("flow_timing_fast.log")}
    setup, hold, slacks = worst_slacks({corner: texts[corner] for corner in order})
    assert (setup, hold) == (0.6922, 0.1183)
    assert slacks["fast"] == (0.8680, 0.1183)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_negative_slack_stays_negative(order):
    texts = {"slow": report("-0.2500", "0.3000"), "fast": report("0.4000", "-0.0125")}
    setup, hold, _ = worst_slacks({corner: texts[corner] for corner in order})
    assert (setup, hold) == (-0.25, -0.0125)


@pytest.mark.parametrize("text, message", [
    ("worst slack max 0.6922\n", "worst slack min"),
    ("worst slack min 0.2812\n", "worst slack max"),
    ("", "worst slack max"),
    (report("INF", "0.2812"), "not a number"),
    (report("0.69x2", "0.2812"), "not a number"),
    (report("0.6922", "0.2812") + "worst slack min 0.1000\n", "more than one"),
])
def test_missing_or_garbled_timing_report_fails(text, message):
    with pytest.raises(BenchError, match=message):
        corner_slacks(text)


def test_garbled_corner_fails_the_pair():
    with pytest.raises(BenchError, match="fast"):
        worst_slacks({"slow": case("flow_timing_slow.log"), "fast": "Error: timing_fast.tcl, 3 STA-0562\n"})


def test_no_reports_fail():
    with pytest.raises(BenchError):
        worst_slacks({})


# ROUTE VIOLATIONS

def test_known_route_violations():
    assert route_violations(case("flow_route_drc_two.rpt"), case("flow_route_metrics_two.json")) == 2


def test_clean_route_has_an_empty_report():
    assert route_violations("", '{"detailedroute__route__drc_errors": 0}') == 0


@pytest.mark.parametrize("drc, metrics, message", [
    ("", case("flow_route_metrics_two.json"), "lists 0 violations but the metrics say 2"),
    (case("flow_route_drc_two.rpt"), '{"detailedroute__route__drc_errors": 0}', "lists 2"),
    ("violation type: Short\nsomething else\n", '{"detailedroute__route__drc_errors": 1}', "not understood"),
    ("", '{"detailedroute__route__drc_errors__iter:0": 0}', "no detailedroute__route__drc_errors"),
    ("", '{"detailedroute__route__drc_errors": "0"}', "no detailedroute__route__drc_errors"),
    ("", "detailedroute__route__drc_errors = 0", "not JSON"),
])
def test_missing_or_garbled_route_report_fails(drc, metrics, message):
    with pytest.raises(BenchError, match=message):
        route_violations(drc, metrics)


# BENCH EXIT

@pytest.mark.parametrize("flow_home", [None, "", ".", "noflow"])
def test_bench_without_flow_prints_no_figure(tmp_path, flow_home):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"))
    environment.pop("FLOW_HOME", None)
    if flow_home is not None:
        environment["FLOW_HOME"] = str(tmp_path / flow_home) if flow_home == "noflow" else flow_home
    result = subprocess.run([sys.executable, "-m", "benches.flow"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "FLOW_HOME" in result.stderr
