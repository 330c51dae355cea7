import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def defaults(text, pattern):
    match = re.search(pattern, text, re.M)
    assert match, pattern
    return dict(re.findall(r"(\w+)=([\d.]+u)\b", match.group(0)))


def test_weak_widths_match_the_cell():
    # The deck removes a second pullup_weak part by hand, so it must use the cell's own widths.
    cell = defaults((ROOT / "cells" / "cross_latch.spice").read_text(), r"^\.subckt latch_half [^\n]*(?:\n\+[^\n]*)*")
    deck = defaults((ROOT / "benches" / "snm.sp").read_text(), r"^\.param latch_wlp=[^\n]*")
    assert deck == {"latch_wlp": cell["wlp"], "latch_wpw": cell["wpw"]}
