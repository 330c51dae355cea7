import json
from pathlib import Path

import numpy as np
import pytest

from benches import selftest_gates as gates
from benches.spice import BenchError
from measure import MeasureError, VoidRun
from measure.selftest_gates import COLUMNS, NEVER, divide_cycles, measure, settle_cycles

CASES = Path(__file__).resolve().parent / "cases"
VDD = 0.9
STEP = 10e-12
PERIOD = 2e-9
START = 10e-9
DELAY = 0.6e-9


# NETLIST CASE

def case_module():
    return json.loads((CASES / "gates_netlist.json").read_text())["modules"]["edequa_selftest"]


def case_liberty():
    return gates.Liberty((CASES / "gates_cells.lib").read_text())


def case_pins():
    return gates.subckt_pins((CASES / "gates_cells.spice").read_text())


def capacitors(text):
    return {words[1]: float(words[3]) for words in map(str.split, text.splitlines()) if words and words[0][:2] == "cl"}


def test_subckt_pins_reads_continuation_lines():
    assert case_pins()["sg13g2_inv_1"] == ["Y", "A", "VDD", "VSS"]
    assert case_pins()["sg13g2_dfrbpq_1"] == ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]


def test_liberty_areas_and_pin_capacitance():
    liberty = case_liberty()
    assert liberty.areas == {"sg13g2_inv_1": 5.4432, "sg13g2_and2_1": 9.072, "sg13g2_dfrbpq_1": 48.9888}
    assert liberty.pin_capacitance["sg13g2_dfrbpq_1", "CLK"] == pytest.approx(2.6e-15)
    assert liberty.pin_capacitance["sg13g2_and2_1", "B"] == pytest.approx(2.5e-15)
    # Outputs carry limits, not a pin capacitance.
    assert ("sg13g2_inv_1", "Y") not in liberty.pin_capacitance
    assert ("sg13g2_dfrbpq_1", "Q") not in liberty.pin_capacitance


def test_wire_table_by_area():
    liberty = case_liberty()
    assert liberty.wire_table(50)[0] == pytest.approx(1e-16)
    assert liberty.wire_table(500)[0] == pytest.approx(2e-16)
    with pytest.raises(BenchError, match="no wire-load table"):
        liberty.wire_table(5000)


@pytest.mark.parametrize("fanout, length", [(1, 20), (3, 60), (5, 100), (7, 160)])
def test_wire_capacitance_known(fanout, length):
    table = case_liberty().wire_table(500)
    assert gates.wire_capacitance(fanout, table) == pytest.approx(2e-16 * length)


def test_liberty_without_wire_loads_fails():
    text = (CASES / "gates_cells.lib").read_text()
    with pytest.raises(BenchError):
        gates.Liberty(text.replace("wire_load_from_area", "wire_load_area"))


def test_ring_domain_cone_and_cut():
    module = case_module()
    kept, ports, cut = gates.ring_domain(module, [12, 13])
    assert kept == {"gate", "$abc$inv", "prescale0_reg", "prescale1_reg", "settled_reg"}
    assert ports == {"st_clk", "st_rst_n"}
    assert cut == {14}


def test_ring_domain_refuses_a_reference_probe():
    with pytest.raises(BenchError, match="not made in the ring-clock domain"):
        gates.ring_domain(case_module(), [16])


def test_subckt_instances_and_ports():
    text, external = gates.ring_domain_subckt(case_module(), case_pins(), case_liberty())
    lines = text.splitlines()
    assert external == ["st_clk", "st_rst_n", "timed_out"]
    assert lines[0] == ".subckt selftest_ring_domain st_clk st_rst_n timed_out vdd vss"
    assert "ring_clock st_clk n15 vdd vss sg13g2_and2_1" in text
    assert "n15 timed_out vdd vss sg13g2_inv_1" in text
    assert "prescale_1 ring_clock prescale_0 st_rst_n vdd vss sg13g2_dfrbpq_1" in text
    # A constant input is a supply rail.
    assert "settled prescale_1 vdd st_rst_n vdd vss sg13g2_dfrbpq_1" in text
    assert "count" not in text and "settled_sync" not in text
    assert lines[-1] == ".ends selftest_ring_domain"


def test_subckt_loads():
    text, _ = gates.ring_domain_subckt(case_module(), case_pins(), case_liberty())
    loads = capacitors(text)
    # Three sinks on the divided clock, one of them the count register's clock pin.
    assert loads["prescale_1"] == pytest.approx(2e-16 * 60 + 2.6e-15)
    # Two data pins outside the cone.
    assert loads["settled"] == pytest.approx(2e-16 * 40 + 2 * 1.3e-15)
    # Six reset pins, three of them outside the cone.
    assert loads["st_rst_n"] == pytest.approx(2e-16 * 130 + 3 * 4.7e-15)
    assert loads["ring_clock"] == pytest.approx(2e-16 * 40)
    assert "st_start" not in loads


def test_subckt_missing_kit_cell_fails():
    pins = case_pins()
    del pins["sg13g2_inv_1"]
    with pytest.raises(BenchError, match="sg13g2_inv_1"):
        gates.ring_domain_subckt(case_module(), pins, case_liberty())


def test_subckt_missing_probe_fails():
    module = case_module()
    module["netnames"]["ring_clock_renamed"] = module["netnames"].pop("ring_clock")
    with pytest.raises(BenchError, match="no net named ring_clock"):
        gates.ring_domain_subckt(module, case_pins(), case_liberty())


@pytest.mark.parametrize("name, node", [("prescale[1]", "prescale_1"), ("_005_", "_005_"), ("0", "n0"),
                                        ("ring_clock", "ring_clock")])
def test_node_names(name, node):
    assert gates.node_name(name) == node


def test_deck_refuses_an_undriven_pin():
    with pytest.raises(BenchError, match="st_guard"):
        gates.deck("header", "netlist", "logic", ["st_clk", "st_guard"], VDD)


def test_deck_ties_cut_nets_low():
    text = gates.deck("header", "netlist", "logic", ["st_clk", "st_rst_n", "st_start", "timed_out"], VDD)
    assert f"xlogic st_clk st_rst_n st_start 0 vdd 0 {gates.SUBCKT}" in text
    assert "alter vt3 dc=0.9" in text


# MEASURE

def square(time, rises, high=0.6):
    """A clock at VDD from each rise for high of the period, 0 elsewhere."""
    level = np.zeros(time.size)
    for rise in rises:
        level[(time >= rise) & (time < rise + high * PERIOD)] = VDD
    return level


def write_run(folder, divide=4, settle=20, cycles=45, settled_start=0.0):
    time = np.arange(0, START + (cycles + 2) * PERIOD, STEP)
    ring = START + PERIOD * (0.5 + np.arange(cycles))
    divided = ring[divide - 1::divide] + DELAY
    settled = np.full(time.size, settled_start)
    if settle is not None:
        settled[time >= ring[settle - 1] + DELAY] = VDD
    columns = {
        "st_start": np.where(time >= START, VDD, 0.0),
        "st_clk": square(time, np.concatenate([ring[0] - PERIOD * np.arange(5, 0, -1), ring])),
        "xlogic.ring_clock": square(time, ring),
        "xlogic.settled": settled,
        "xlogic.prescale_1": square(time, divided, high=divide / 2),
    }
    header = " ".join(["time", "v(st_start)", "v(st_clk)", "v(xlogic.ring_clock)", "v(xlogic.settled)",
                       "v(xlogic.prescale_1)"])
    rows = np.column_stack([time] + [columns[name] for name in COLUMNS[1:]])
    folder.mkdir(parents=True, exist_ok=True)
    np.savetxt(folder / "gates_trace.txt", rows, header=header, comments="")
    (folder / "info.txt").write_text(f"vdd {VDD}\n")
    return folder


def figures(folder):
    return dict(measure(folder))


def test_measure_known_answer(tmp_path):
    result = figures(write_run(tmp_path))
    assert (result["settle_cycles"], result["divide_cycles"]) == ("20", "4")
    assert float(result["ring_mhz"]) == pytest.approx(500.0, rel=1e-3)


def test_measure_divide_by_two_and_early_settle(tmp_path):
    result = figures(write_run(tmp_path, divide=2, settle=10))
    assert result["settle_cycles"] == "10"
    assert result["divide_cycles"] == "2"


def test_measure_never_settles(tmp_path):
    result = figures(write_run(tmp_path, settle=None))
    assert result["settle_cycles"] == str(NEVER)


def test_measure_reset_not_seen_is_void(tmp_path):
    with pytest.raises(VoidRun, match="reset"):
        measure(write_run(tmp_path, settled_start=VDD))


def test_measure_too_few_cycles_is_void(tmp_path):
    with pytest.raises(VoidRun, match="fewer than"):
        measure(write_run(tmp_path, cycles=30))


def test_measure_missing_trace_fails(tmp_path):
    folder = write_run(tmp_path)
    (folder / "gates_trace.txt").unlink()
    with pytest.raises(MeasureError, match="missing"):
        measure(folder)


def test_measure_garbled_trace_fails(tmp_path):
    folder = write_run(tmp_path)
    path = folder / "gates_trace.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace(lines[5].split()[2], "garbled")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        measure(folder)


# SETTLE AND DIVIDE COUNTS

def test_settle_cycles_counts_rises_before_settled():
    ring = np.arange(1.0, 31.0)
    assert settle_cycles(ring, np.array([20.5, 40.0])) == 20
    assert settle_cycles(ring, np.array([])) == NEVER


@pytest.mark.parametrize("counts, worst", [([4, 3, 4], 3), ([4, 5, 4], 5), ([3, 4, 5], 5), ([5, 4, 3], 5),
                                           ([4, 4, 4], 4), ([4, 2, 5], 2), ([5, 4, 2], 2)])
def test_divide_cycles_picks_the_period_farthest_from_four(counts, worst):
    ring = np.arange(1.0, sum(counts) + 1.0)
    divided = np.concatenate([[0.5], np.cumsum(counts) + 0.5])
    assert divide_cycles(ring, divided) == worst


def test_divide_cycles_missing_edge_at_the_end():
    ring = np.arange(1.0, 20.0)
    assert divide_cycles(ring, np.array([0.5, 4.5, 8.5])) == 11
    assert divide_cycles(ring[:12], np.array([0.5, 4.5, 8.5])) == 4


def test_divide_cycles_without_divided_edges():
    assert divide_cycles(np.arange(1.0, 50.0), np.array([3.5])) == NEVER
