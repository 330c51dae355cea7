import importlib.util
import math
import re
from pathlib import Path

import pytest

from measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("guard_step", ROOT / "benches" / "guard_step.py")
guard_step = importlib.util.module_from_spec(spec)
spec.loader.exec_module(guard_step)


class LinearStage:
    """WSNM falling by 100 mV for each unit of strength, through zero at the given points."""

    def __init__(self, zeros):
        self.zeros = zeros
        self.runs = []

    def wsnm(self, condition, axis, values):
        self.runs += values
        return [{code: 100.0 * (zero - value) for code, zero in self.zeros.items()} for value in values]


# CROSSINGS
@pytest.mark.parametrize("zeros", [{0: 1.37, 9: 2.62, 15: 0.55}, {0: 0.55, 9: 2.62, 15: 1.37}])
def test_steps_found_by_code(zeros):
    found = guard_step.crossings(LinearStage(zeros), "ff_cold", "steps", 0.0)
    for code, zero in zeros.items():
        assert found[code] == pytest.approx(zero, abs=guard_step.TOLERANCE["steps"])


def test_pulldown_found_from_one():
    stage = LinearStage({0: 5.8, 9: 9.1, 15: 4.2})
    found = guard_step.crossings(stage, "ss_cold_27c", "pulldown", 1.0)
    assert found == pytest.approx({0: 5.8, 9: 9.1, 15: 4.2}, abs=guard_step.TOLERANCE["pulldown"])
    assert min(stage.runs) == 1.0


def test_dead_and_unbroken_stages():
    found = guard_step.crossings(LinearStage({0: -0.5, 9: 12.0, 15: 1.5}), "ff_cold", "steps", 0.0)
    assert found[0] is None
    assert math.isinf(found[9])
    assert found[15] == pytest.approx(1.5, abs=guard_step.TOLERANCE["steps"])


# PIN SETTINGS
WIDTHS = {"latch_wln": 0.78e-6, "latch_wgp": 4.6e-6, "latch_wgn": 2.4e-6}


def test_settings():
    assert guard_step.settings("steps", 0, WIDTHS) == {"guard_steps": 0}
    assert guard_step.settings("steps", 0.5, WIDTHS) == {"guard_steps": 1, "guard_scale": 0.5, **WIDTHS}
    assert guard_step.settings("steps", 3.0, WIDTHS) == {"guard_steps": 2, "guard_scale": 1.5, **WIDTHS}
    assert guard_step.settings("pulldown", 4.0, WIDTHS) == {"guard_steps": 0, "pulldown_scale": 4.0, **WIDTHS}


def test_cell_widths(tmp_path):
    cell = tmp_path / "cross_latch.spice"
    cell.write_text(".subckt cross_latch a b guard guard2 pbias nbias vdd vss\n+ wlp=16.8u wln=0.78u wgp=4.6u wgn=2.4u\nXa a b x\n")
    assert guard_step.cell_widths(cell) == pytest.approx(WIDTHS, rel=1e-9)
    cell.write_text(".subckt cross_latch a b guard guard2 pbias nbias vdd vss\n+ wlp=16.8u wln=0.78u\n")
    with pytest.raises(MeasureError, match="no default wgp"):
        guard_step.cell_widths(cell)


def test_missing_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(guard_step.subprocess, "run", lambda *args, **kwargs: type("Done", (), {"returncode": 0, "stdout": "", "stderr": ""})())
    with pytest.raises(MeasureError, match="0 runs"):
        guard_step.Runner(tmp_path, 1).wsnm("ff_cold", "steps", [1.0])


# BENCH
def test_rows_use_the_drawn_latch():
    # Only the scaled branch may override widths, and only through the latch_* parameters.
    deck = (ROOT / "benches" / "snm.sp").read_text()
    nominal = re.search(r"^\.if \(pulldown_scale == 1 && guard_scale == 1\)\n(.*?)\n\.else\n(.*?)\n\.endif", deck, re.M | re.S)
    assert nominal[1].strip().endswith("cross_latch")
    assert re.findall(r"\w+=\{(\w+)\*(\w+)\}", nominal[2]) == [("pulldown_scale", "latch_wln"), ("guard_scale", "latch_wgp"), ("guard_scale", "latch_wgn")]
    assert re.search(r"^\.param pulldown_scale=1 guard_scale=1 ", deck, re.M)
