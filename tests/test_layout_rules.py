import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import rules  # noqa: E402

CASES = ROOT / "tests/cases"


def write_gds(path, boxes):
    """boxes: (layer, datatype, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ring_core")
    for layer, datatype, *box in boxes:
        top.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def tie(x1, x2):
    return [(1, 0, x1, 0, x2, 1), (14, 0, x1 - 0.1, -0.1, x2 + 0.1, 1.1)]


def nplus(x1, x2):
    return [(1, 0, x1, 0, x2, 1)]


def lu_b(path):
    return rules.latchup(*rules.load(path))


# LATCH-UP TIES
def test_lu_b_distance_is_to_the_far_edge(tmp_path):
    near = write_gds(tmp_path / "near.gds", tie(0, 1) + nplus(10, 11))
    assert lu_b(near) == pytest.approx(10.0, abs=0.05)


def test_lu_b_worst_of_two_in_both_orders(tmp_path):
    first = write_gds(tmp_path / "a.gds", tie(0, 1) + nplus(5, 6) + nplus(17.5, 18.5))
    second = write_gds(tmp_path / "b.gds", tie(0, 1) + nplus(17.5, 18.5) + nplus(5, 6))
    assert lu_b(first) == pytest.approx(17.5, abs=0.05)
    assert lu_b(second) == pytest.approx(17.5, abs=0.05)


def test_lu_b_fails_past_20_um(tmp_path):
    far = write_gds(tmp_path / "far.gds", tie(0, 1) + nplus(20, 22))
    netlist = CASES / "ring_caps_equal.spice"
    assert lu_b(far) == pytest.approx(21.0, abs=0.05)
    assert rules.main(["--gds", str(far), "--netlist", str(netlist)]) == 1


def test_lu_b_ignores_n_plus_in_a_well_and_needs_a_tie(tmp_path):
    well = write_gds(tmp_path / "well.gds", tie(0, 1) + nplus(40, 41) + [(31, 0, 39, -1, 42, 2)])
    assert lu_b(well) == 0.0
    alone = write_gds(tmp_path / "alone.gds", nplus(0, 1))
    assert lu_b(alone) == float("inf")


# WIDE-LINE SPACING
def lines(tmp_path, name, layer, wide, narrow, space, run):
    boxes = [(layer, 0, 0, 0, wide, run), (layer, 0, wide + space, 0, wide + space + narrow, run)]
    return rules.load(write_gds(tmp_path / name, boxes))


def test_metal1_wide_line_space(tmp_path):
    layout, top = lines(tmp_path, "m1bad.gds", 8, 0.4, 0.2, 0.2, 2.0)
    assert rules.wide_spacing(layout, top, "Metal1", 0.3, 1.0, 0.22) == (pytest.approx(0.2), 1)
    layout, top = lines(tmp_path, "m1good.gds", 8, 0.4, 0.2, 0.25, 2.0)
    assert rules.wide_spacing(layout, top, "Metal1", 0.3, 1.0, 0.22) == (pytest.approx(0.25), 0)


def test_metal1_rule_needs_a_wide_line_and_a_long_run(tmp_path):
    layout, top = lines(tmp_path, "narrow.gds", 8, 0.25, 0.2, 0.2, 2.0)
    assert rules.wide_spacing(layout, top, "Metal1", 0.3, 1.0, 0.22) == (None, 0)
    layout, top = lines(tmp_path, "short.gds", 8, 0.4, 0.2, 0.2, 0.8)
    assert rules.wide_spacing(layout, top, "Metal1", 0.3, 1.0, 0.22)[1] == 0


def test_metal2_wide_line_space_either_side(tmp_path):
    layout, top = lines(tmp_path, "m2.gds", 10, 0.5, 0.2, 0.23, 3.0)
    assert rules.wide_spacing(layout, top, "Metal2", 0.39, 1.0, 0.24) == (pytest.approx(0.23), 1)
    boxes = [(10, 0, 0, 0, 0.2, 3.0), (10, 0, 0.43, 0, 0.93, 3.0)]
    layout, top = rules.load(write_gds(tmp_path / "m2flip.gds", boxes))
    assert rules.wide_spacing(layout, top, "Metal2", 0.39, 1.0, 0.24) == (pytest.approx(0.23), 1)


def test_metal3_very_wide_line_needs_0_6(tmp_path):
    layout, top = lines(tmp_path, "m3.gds", 30, 11.0, 0.3, 0.5, 11.0)
    assert rules.wide_spacing(layout, top, "Metal3", 10.0, 10.0, 0.6) == (pytest.approx(0.5), 1)
    assert rules.wide_spacing(layout, top, "Metal3", 0.39, 1.0, 0.24) == (pytest.approx(0.5), 0)


# INPUTS
def test_missing_or_garbled_layout_fails(tmp_path):
    netlist = str(CASES / "ring_caps_equal.spice")
    assert rules.main(["--gds", str(tmp_path / "none.gds"), "--netlist", netlist]) == 1
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02 not a stream file")
    assert rules.main(["--gds", str(garbled), "--netlist", netlist]) == 1


# RING NODE CAPACITANCE
def test_capacitance_sums_ground_and_coupling():
    caps = rules.node_capacitance(CASES / "ring_caps_equal.spice")
    assert caps == {n: pytest.approx(12.0) for n in ("n1", "n2", "n3", "n4")}


def test_capacitance_mismatch_in_both_orders(tmp_path):
    gds = str(write_gds(tmp_path / "ok.gds", tie(0, 1) + nplus(2, 3)))
    for case in ("ring_caps_n3_high.spice", "ring_caps_n1_high.spice"):
        caps = rules.node_capacitance(CASES / case)
        assert rules.mismatch_pct(caps.values()) == pytest.approx(100 * 1.2 / 12.3, rel=1e-6)
        assert rules.main(["--gds", gds, "--netlist", str(CASES / case)]) == 1
    assert rules.main(["--gds", gds, "--netlist", str(CASES / "ring_caps_equal.spice")]) == 0


@pytest.mark.parametrize("case", ["ring_caps_garbled.spice", "ring_caps_missing_n4.spice",
                                  "ring_caps_unknown_line.spice", "no_such_netlist.spice"])
def test_bad_netlists_fail(case):
    with pytest.raises(rules.CheckError):
        rules.node_capacitance(CASES / case)
