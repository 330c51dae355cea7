import pytest

from benches.datasheet import only_folder, trim_table
from measure import MeasureError


def test_trim_table_rows_and_settled_codes():
    sweep = [400e6 + 10e6 * code for code in range(16)]
    curves = {"tt": (1.2, sweep, {5: 512.34e6}), "ss_cold": (0.9, [f / 2 for f in sweep], {})}
    lines = trim_table(curves).splitlines()
    assert lines[0] == "| Code | tt | ss_cold |"
    assert len(lines) == 2 + 16
    assert lines[2] == "| 0 | 400.0 | 200.0 |"
    assert lines[7] == "| 5 | 450.0 (512.3) | 225.0 |"


def test_only_folder_needs_exactly_one(tmp_path):
    with pytest.raises(MeasureError, match="found 0"):
        only_folder(tmp_path, "ss_cold*")
    (tmp_path / "ss_cold_a").mkdir()
    assert only_folder(tmp_path, "ss_cold*").name == "ss_cold_a"
    (tmp_path / "ss_cold_b").mkdir()
    with pytest.raises(MeasureError, match="found 2"):
        only_folder(tmp_path, "ss_cold*")
