import pytest

from benches import model, stage
from benches.ring import TRIM_DEFAULT
from benches.spice import BenchError


def test_stage_codes():
    assert model.stage_codes(False) == [TRIM_DEFAULT]
    codes = model.stage_codes(True)
    assert codes[0] == TRIM_DEFAULT
    assert {0, 15} <= set(codes)
    assert len(codes) == len(set(codes))


def test_parameter(monkeypatch):
    monkeypatch.delenv("SIGNOFF_RING_RUN", raising=False)
    assert model.parameter("ring_run", 1) == 1
    monkeypatch.setenv("SIGNOFF_RING_RUN", "0.0")
    assert model.parameter("ring_run", 1) == 0
    monkeypatch.setenv("SIGNOFF_RING_RUN", "off")
    with pytest.raises(BenchError):
        model.parameter("ring_run", 1)


def test_stage_deck_feeds_copies():
    text = stage.deck("header.spice", "cells.spice", 1.2, [(20e-6, 500e-12, 10e-9), (25e-6, 400e-12, 8e-9)])
    lines = text.splitlines()
    assert "en4_in n4_a 0 n1 0 1" in lines
    assert "en2_in n2_a 0 n3 0 1" in lines
    assert "en4_out n4 0 n4_c 0 2" in lines
    assert "alter tn4 td=4.000000e-10" in lines and "alter tn2 td=4.000000e-10" in lines
    assert "alter isink dc=2.500000e-05" in lines
    assert any(line.startswith("xload_ph180 0 ph180 0 0 sg13_lv_nmos") for line in lines)
    assert any(line.startswith("xcore n1 n2 n3 n4 ") and line.endswith(" ring_core") for line in lines)
