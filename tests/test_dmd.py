import pytest

import subprocess

from benches.dmd import design_point, parameters, realise, ring_outcome, scratch_copy, steps, without_tables
from measure import MeasureError

LATCH = {"wlp": 19e-6, "wpw": 9e-6, "wln": 0.78e-6, "wgp": 6e-6, "wgn": 3e-6}
INVERTER = {"wsp": 14e-6, "wsn": 5e-6}


def test_parameters_read_continuation_lines(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt other a b w=1u\n.ends\n.subckt half out in vdd vss\n+ wlp=19u wpw=9u\n+ wln=780n\n* comment w=5u\n")
    assert parameters(path, "half") == pytest.approx({"wlp": 19e-6, "wpw": 9e-6, "wln": 0.78e-6})


def test_missing_subckt_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt other a b w=1u\n")
    with pytest.raises(MeasureError, match="no .subckt half"):
        parameters(path, "half")


def test_design_point_and_steps():
    assert design_point(LATCH, INVERTER) == pytest.approx((0.156, 2.0))
    guard, weak = steps(LATCH, INVERTER)
    assert guard == pytest.approx((0.6, 6 / 14))
    assert weak == pytest.approx((0.0, -9 / 14))


def test_stronger_point_goes_through_both_guard_legs():
    cell, guard = realise(0.156 + 0.4, 2.0 + 0.5, LATCH, INVERTER)
    assert guard == 2
    assert cell["wgn"] == pytest.approx(1e-6)
    assert cell["wgp"] == pytest.approx(3.5e-6)
    assert (cell["wln"], cell["wlp"], cell["wpw"]) == (LATCH["wln"], LATCH["wlp"], LATCH["wpw"])


def test_weaker_point_shrinks_the_main_legs():
    cell, guard = realise(0.1, 1.5, LATCH, INVERTER)
    assert guard == 0
    assert cell["wln"] == pytest.approx(0.5e-6)
    assert cell["wlp"] == pytest.approx(21e-6 - 9e-6)
    assert cell["wpw"] == LATCH["wpw"]


def test_mixed_point_adds_down_and_takes_up():
    cell, guard = realise(0.356, 1.5, LATCH, INVERTER)
    assert guard == 2
    assert cell["wgn"] == pytest.approx(0.5e-6)
    assert cell["wlp"] == pytest.approx(12e-6)


def test_pullup_below_the_removable_part_fails():
    with pytest.raises(MeasureError, match="below the removable part"):
        realise(0.156, 0.5, LATCH, INVERTER)


def test_without_tables_keeps_the_rest():
    text = "include = \"x\"\n\n[spice]\noptions = \"a\"\n\n[[spec]]\nname = \"r\"\n\n[[bench]]\nname = \"snm\"\n[[fault]]\npatch = \"p\"\n"
    assert without_tables(text) == "include = \"x\"\n\n[spice]\noptions = \"a\"\n\n[[bench]]\nname = \"snm\"\n"


def test_scratch_copy_runs_one_row(tmp_path):
    folder = tmp_path / "copy"
    scratch_copy(folder, {"wlp": 12e-6, "wpw": 9e-6, "wln": 0.5e-6, "wgp": 0.15e-6, "wgn": 1e-6}, "snm")
    config = (folder / "signoff" / "edequa.toml").read_text()
    assert config.count("[[spec]]") == 1 and "snm.margin_mv" in config and "[[fault]]" not in config
    assert "[[spec]]" not in (folder / "signoff" / "edequa.limits.toml").read_text()
    cell = (folder / "cells" / "cross_latch.spice").read_text()
    assert "+ wlp=12.0000u wpw=9.0000u wln=0.5000u wgp=0.1500u wgn=1.0000u" in cell
    done = subprocess.run(["signoff", "validate", "signoff/edequa.toml"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


@pytest.mark.parametrize("post, outcome", [("started_states = 12\nhalted_states = 4\n", 12),
                                           ("measure.startup: error: preset 05, 10 neither started nor halted, the run is void\n", "neither"),
                                           (None, "failed"), ("garbled\n", "failed")])
def test_ring_outcome(tmp_path, post, outcome):
    run = tmp_path / "spec" / "guard" / "ss_cold_guard_steps_2.0"
    run.mkdir(parents=True)
    if post is not None:
        (run / "post.log").write_text(post)
    assert ring_outcome(tmp_path) == outcome
