import os
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import netlist  # noqa: E402

CASES = ROOT / "tests/cases"


def test_sizes_follow_parameters_and_nesting():
    subckts = netlist.read_subckts(CASES / "netlist_params.spice")
    devices = {d["name"]: d for d in netlist.flatten(subckts, "pair", ["A", "B", "VDD", "VSS"], "p.")}
    assert sorted(devices) == ["p.XMn", "p.XMp", "p.Xinner.XMi"]
    assert devices["p.XMn"]["w"] == pytest.approx(2e-6) and devices["p.XMn"]["ng"] == 2
    assert devices["p.XMp"]["w"] == pytest.approx(6e-6) and devices["p.XMp"]["l"] == pytest.approx(0.15e-6)
    inner = devices["p.Xinner.XMi"]
    assert inner["w"] == pytest.approx(3e-6)
    assert (inner["d"], inner["g"], inner["s"]) == ("A", "B", "VSS")


def test_unknown_model_and_bad_value_fail(tmp_path):
    subckts = netlist.read_subckts(CASES / "netlist_unknown_model.spice")
    with pytest.raises(ValueError):
        netlist.flatten(subckts, "bad", ["a", "vss"])
    with pytest.raises(ValueError):
        netlist.value("{2*wz}", {"wn": 1e-6})


@pytest.mark.skipif(not (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2").is_dir(),
                    reason="the kit is not installed")
def test_layout_takes_a_resized_device_from_the_netlist(tmp_path):
    import ring_core
    cells = tmp_path / "cells"
    shutil.copytree(ROOT / "cells", cells)
    source = (cells / "ipi_inverter.spice").read_text()
    (cells / "ipi_inverter.spice").write_text(source.replace("wsp=15.4u", "wsp=16.8u"))
    layout = ring_core.build(tmp_path / "resized.gds", cells)
    variants = [layout.cell(i).pcell_parameters_by_name() for i in range(layout.cells())
                if layout.cell(i).is_pcell_variant()]
    widths = {(v["w"], v["l"], v["ng"]) for v in variants}
    assert ("16.8000u", "0.3000u", 4) in widths
    assert ("15.4000u", "0.3000u", 4) not in widths
