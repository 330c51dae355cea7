import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
STDCELLS = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


def figures(text):
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ValueError(f"figure {match.group(1)} is not a number: {match.group(2)}") from None
    return found


def run_bench(folder, cell, vdd):
    if not MODELS.is_dir():
        raise FileNotFoundError(f"no ihp-sg13g2 models under {PDK_ROOT}")
    shutil.copyfile(KIT / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    deck = folder / "wrapper.sp"
    deck.write_text("\n".join([
        "* phase_buffer bench wrapper",
        f".lib {MODELS}/cornerMOSlv.lib mos_tt",
        f".lib {MODELS}/cornerCAP.lib cap_typ",
        f".include {STDCELLS}",
        f".include {cell}",
        f".param vdd={vdd}",
        ".temp 27",
        f".include {ROOT / 'benches' / 'phase_buffer.sp'}",
    ]) + "\n")
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return figures(result.stdout)


def test_bench_measures_known_delays(tmp_path):
    found = run_bench(tmp_path, CASES / "phase_buffer_ideal.spice", 1.2)
    assert found["delay_rise_ps"] == pytest.approx(100, abs=2)
    assert found["delay_fall_ps"] == pytest.approx(250, abs=2)
    assert found["out_rise_ps"] == pytest.approx(480, abs=3)
    assert found["out_fall_ps"] == pytest.approx(480, abs=3)
    assert abs(found["cin_ff"]) < 0.1
    assert abs(found["power_uw"]) < 0.01


def test_bench_on_cell_at_typical(tmp_path):
    found = run_bench(tmp_path, ROOT / "cells" / "phase_buffer.spice", 1.2)
    for name in ("delay_rise_ps", "delay_fall_ps", "out_rise_ps", "out_fall_ps", "power_uw", "cin_ff"):
        assert found[name] > 0, name
    assert 5 < found["cin_ff"] < 30
    assert found["out_rise_ps"] < 200 and found["out_fall_ps"] < 200


def test_figures_reject_missing_number():
    assert figures("delay_rise_ps = 12.5\nnoise\n") == {"delay_rise_ps": 12.5}
    assert "delay_fall_ps" not in figures("delay_fall_ps = \n")
    with pytest.raises(ValueError, match="delay_rise_ps"):
        figures("delay_rise_ps = 1.2.3\n")
