import json
import re
import sys
from pathlib import Path

from measure.selftest_gates import measure

from .flow import CONFIG, CORNERS, DESIGN, PLATFORM, flow_home, run, tool
from .ring import RELEASE_NS, RELTOL, SETTLE_NS, TRAN_STEP, preset_1100, trim_bits
from .spice import BenchError, main, ngspice, note, setting

ROOT = Path(__file__).resolve().parents[1]
SUBCKT = "selftest_ring_domain"

# The tester finds the trim code from the self-test count, so the logic must count at every
# code. The top code is the fastest ring that a corner gives.
TOP_CODE = 15

# RUN TIMING
# st_start rises once the bias has settled, and the run watches at least 40 ring cycles.
START_NS = SETTLE_NS
STOP_NS = START_NS + 90.0

SYNTH_TIMEOUT_S = 300

# CELL PINS
# Sequential cells are known by their clock pin. A register clocked by clk_ref is cut from
# the netlist, and its output is held at its reset level, 0.
CLOCK_PINS = ("CLK", "GATE", "GATE_N")
REFERENCE_CLOCK = "clk_ref"
SUPPLY_PINS = {"VDD": "vdd", "VSS": "vss"}
PROBES = ("ring_clock", "settled", "prescale[1]")


# SYNTHESIS
# The stock flow's own synthesis, so the cells are those that go to placement, without
# the clock buffers that the flow adds later.

def synthesise(work, home):
    command = [tool("make"), "-C", str(home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               "FLOW_VARIANT=base", "NUM_CORES=1", "synth"]
    cpu = run(command, work / "synth.log", SYNTH_TIMEOUT_S)
    verilog = work / "results" / PLATFORM / DESIGN / "base" / "1_2_yosys.v"
    if not verilog.is_file():
        raise BenchError(f"the flow's synthesis left no {verilog}")
    return verilog, cpu


def netlist_json(verilog, liberty, work):
    path = work / "synth.json"
    script = f"read_liberty -lib {liberty}; read_verilog {verilog}; hierarchy -top {DESIGN}; write_json {path}"
    cpu = run([tool("yosys"), "-q", "-p", script], work / "synth_json.log", SYNTH_TIMEOUT_S)
    try:
        design = json.loads(path.read_text())
        return design["modules"][DESIGN], cpu
    except (OSError, json.JSONDecodeError, KeyError) as error:
        raise BenchError(f"the synthesised netlist could not be read from {path}: {error}") from None


# RING-CLOCK DOMAIN
# The cells that make the probed nets: their registers and every fan-in cone, back to the
# input ports and to the clk_ref registers. Those are cut, and the bench holds their
# outputs at their reset level, 0.

def bit_names(module):
    """Bit number to net name, from the public names; a bus bit is NAME[i]."""
    names = {}
    for name, net in sorted(module["netnames"].items()):
        if net.get("hide_name"):
            continue
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, int):
                names.setdefault(bit, name if len(net["bits"]) == 1 else f"{name}[{index}]")
    return names


def drivers(module):
    """Bit number to ("port", name) or ("cell", name) of its driver."""
    driven = {}
    for name, port in module["ports"].items():
        if port["direction"] == "input":
            for bit in port["bits"]:
                driven[bit] = ("port", name)
    for name, cell in module["cells"].items():
        for pin, bits in cell["connections"].items():
            if cell["port_directions"].get(pin) == "output":
                for bit in bits:
                    if isinstance(bit, int):
                        driven[bit] = ("cell", name)
    return driven


def clock_bit(cell):
    pins = [pin for pin in CLOCK_PINS if pin in cell["connections"]]
    return cell["connections"][pins[0]][0] if pins else None


def input_pins(cell):
    for pin, bits in cell["connections"].items():
        if cell["port_directions"].get(pin) == "input":
            for bit in bits:
                yield pin, bit


def ring_domain(module, probe_bits):
    """Kept cell names, the input ports that they read, and the cut bits of clk_ref registers."""
    reference = module["ports"][REFERENCE_CLOCK]["bits"][0]
    cells = module["cells"]
    driven = drivers(module)

    def on_reference(name):
        return clock_bit(cells[name]) == reference

    kept, ports, cut = set(), set(), set()
    pending = []
    for bit in probe_bits:
        kind, source = driven.get(bit, (None, None))
        if kind != "cell" or on_reference(source):
            raise BenchError(f"probed net {bit} is not made in the ring-clock domain")
        pending.append(source)

    while pending:
        name = pending.pop()
        if name in kept:
            continue
        kept.add(name)
        for pin, bit in input_pins(cells[name]):
            if not isinstance(bit, int):
                continue
            if bit not in driven:
                raise BenchError(f"pin {pin} of {name} is on an undriven net")
            kind, source = driven[bit]
            if kind == "port":
                ports.add(source)
            elif on_reference(source):
                cut.add(bit)
            else:
                pending.append(source)
    return kept, ports, cut


def node_name(name):
    # ngspice reads a node name of digits as a number, and 000 as ground.
    name = re.sub(r"[^a-z0-9_]", "_", re.sub(r"\[(\d+)\]$", r"_\1", name.lower()))
    return f"n{name}" if name[:1].isdigit() else name


def subckt_pins(text):
    """Pin order of each .subckt in a SPICE netlist."""
    pins = {}
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    return pins


# LIBERTY
# The block is not placed, so each net gets the kit's wire-load estimate for the block's area.
# A cell outside the kept cones loads a kept net by its input pin capacitance.

NUMBER = r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)"


class Liberty:
    def __init__(self, text):
        self.areas, self.pin_capacitance = {}, {}
        starts = [match for match in re.finditer(r'\bcell\s*\(\s*"?(\w+)"?\s*\)\s*\{', text)]
        for match, following in zip(starts, starts[1:] + [None]):
            body = text[match.end():following.start() if following else len(text)]
            area = re.match(r"\s*area\s*:\s*" + NUMBER, body)
            if area is None:
                raise BenchError(f"Liberty cell {match.group(1)} has no area")
            self.areas[match.group(1)] = float(area.group(1))
            for pin, capacitance in re.findall(r'\bpin\s*\(\s*"?(\w+)"?\s*\)\s*\{[^{}]*?\bcapacitance\s*:\s*'
                                               + NUMBER, body):
                self.pin_capacitance[match.group(1), pin] = float(capacitance) * 1e-12

        self.wire_tables = {}
        for name, body in re.findall(r'\bwire_load\s*\(\s*"?(\w+)"?\s*\)\s*\{([^{}]*)\}', text):
            capacitance = re.search(r"\bcapacitance\s*:\s*" + NUMBER, body)
            slope = re.search(r"\bslope\s*:\s*" + NUMBER, body)
            points = [(int(fanout), float(length)) for fanout, length in
                      re.findall(r"fanout_length\s*\(\s*(\d+)\s*,\s*" + NUMBER + r"\s*\)", body)]
            if capacitance is None or slope is None or not points:
                raise BenchError(f"wire-load table {name} has no capacitance, slope or fanout lengths")
            self.wire_tables[name] = (float(capacitance.group(1)) * 1e-12, sorted(points), float(slope.group(1)))
        self.selection = [(float(low), float(high), name) for low, high, name in
                          re.findall(r"wire_load_from_area\s*\(\s*" + NUMBER + r"\s*,\s*" + NUMBER
                                     + r'\s*,\s*"?(\w+)"?\s*\)', text)]
        if not self.areas or not self.wire_tables or not self.selection:
            raise BenchError("the Liberty file has no cell areas, wire-load tables or area selection")

    def wire_table(self, area):
        for low, high, name in self.selection:
            if low <= area < high:
                if name not in self.wire_tables:
                    raise BenchError(f"wire-load table {name} is selected but not defined")
                return self.wire_tables[name]
        raise BenchError(f"no wire-load table covers a block of {area:.0f} um2")


def wire_capacitance(fanout, table):
    """Wire capacitance in F of a net with fanout sinks: capacitance per length times the table's length."""
    capacitance, points, slope = table
    if fanout <= points[0][0]:
        length = points[0][1] * fanout / points[0][0]
    elif fanout >= points[-1][0]:
        length = points[-1][1] + slope * (fanout - points[-1][0])
    else:
        (low, low_length), (high, high_length) = next(
            pair for pair in zip(points, points[1:]) if pair[0][0] <= fanout <= pair[1][0])
        length = low_length + (high_length - low_length) * (fanout - low) / (high - low)
    return capacitance * length


# SUBCIRCUIT

def ring_domain_subckt(module, pins, liberty):
    """SPICE subcircuit of the ring-clock domain and its ports (input ports, then cut bits)."""
    cells = module["cells"]
    public = bit_names(module)
    probe_bits = {}
    for probe in PROBES:
        bits = [bit for bit, name in public.items() if name == probe]
        if not bits:
            raise BenchError(f"the synthesised netlist has no net named {probe}")
        probe_bits[probe] = bits[0]
    kept, ports, cut = ring_domain(module, probe_bits.values())

    missing = sorted({cells[name]["type"] for name in kept} - set(pins))
    if missing:
        raise BenchError(f"kit cells missing from the bench's netlist: {', '.join(missing)}")
    unknown = sorted({cell["type"] for cell in cells.values()} - set(liberty.areas))
    if unknown:
        raise BenchError(f"no Liberty area for {', '.join(unknown)}")
    table = liberty.wire_table(sum(liberty.areas[cell["type"]] for cell in cells.values()))

    port_bits = {module["ports"][name]["bits"][0]: name for name in ports}
    names, used = {}, set()

    def node(bit):
        if bit in ("0", "1"):
            return "vdd" if bit == "1" else "vss"
        if bit not in names:
            label = node_name(port_bits.get(bit) or public.get(bit) or f"n{bit}")
            if label in used or label in ("vdd", "vss"):
                label = f"{label}_{bit}"
            used.add(label)
            names[bit] = label
        return names[bit]

    # Probes first, so that they keep their names.
    for bit in probe_bits.values():
        node(bit)

    # INSTANCES
    lines = []
    for index, name in enumerate(sorted(kept)):
        cell = cells[name]
        order = []
        for pin in pins[cell["type"]]:
            if pin.upper() in SUPPLY_PINS:
                order.append(SUPPLY_PINS[pin.upper()])
            elif pin in cell["connections"]:
                order.append(node(cell["connections"][pin][0]))
            else:
                raise BenchError(f"{name} has no connection on pin {pin} of {cell['type']}")
        lines.append(f"x{index} {' '.join(order)} {cell['type']}")

    # LOADS
    # Every sink on a kept net counts towards its wire; a sink outside the kept cells is
    # its pin capacitance.
    fanout, pin_loads = {}, {}
    for name, cell in sorted(cells.items()):
        for pin, bit in input_pins(cell):
            if bit not in names:
                continue
            fanout[bit] = fanout.get(bit, 0) + 1
            if name not in kept:
                key = (cell["type"], pin)
                if key not in liberty.pin_capacitance:
                    raise BenchError(f"no Liberty capacitance for pin {pin} of {cell['type']}")
                pin_loads[bit] = pin_loads.get(bit, 0.0) + liberty.pin_capacitance[key]
    for index, bit in enumerate(sorted(fanout)):
        load = wire_capacitance(fanout[bit], table) + pin_loads.get(bit, 0.0)
        lines.append(f"cl{index} {names[bit]} vss {load:.3e}")

    external = [node(module["ports"][name]["bits"][0]) for name in sorted(ports)] + [node(bit) for bit in sorted(cut)]
    header = f".subckt {SUBCKT} {' '.join(external)} vdd vss"
    return "\n".join([header, *lines, f".ends {SUBCKT}", ""]), external


# DECK

def deck(header, netlist, logic, external, vdd):
    connections = []
    for name in external:
        if name in ("st_clk", "st_start", "st_rst_n"):
            connections.append(name)
        elif name in ("st_guard", "clk_ref"):
            raise BenchError(f"the ring-clock domain reads {name}, which the bench does not drive")
        else:
            connections.append("0")
    probes = " ".join(f"v(xlogic.{node_name(probe)})" for probe in PROBES)
    return f"""Edequa self-test ring-clock domain on the kit's cells, code {TOP_CODE}
.include "{header}"
.include "{netlist}"
.include "{ROOT}/cells/edequa.spice"
.include "{ROOT}/benches/ring_bench.inc"
.include "{logic}"
.param release={RELEASE_NS}n

* SELF-TEST PINS
* Reset is released before the ring, and st_start rises once the bias has settled.
* The outputs of the clk_ref registers are held at their reset level.
vreset resets 0 pwl(0 0 10n 0 10.2n {{vdd}})
rreset resets st_rst_n 1k
vstart starts 0 pwl(0 0 {START_NS}n 0 {START_NS + 0.2}n {{vdd}})
rstart starts st_start 1k
xlogic {' '.join(connections)} vdd 0 {SUBCKT}

.control
option reltol={RELTOL}
{chr(10).join(trim_bits(TOP_CODE, vdd) + preset_1100(vdd))}
save v(st_start) v(st_clk) {probes}
tran {TRAN_STEP} {STOP_NS}n
set wr_singlescale
set wr_vecnames
wrdata gates_trace.txt v(st_start) v(st_clk) {probes}
quit
.endc
.end
"""


def bench():
    directory = Path(setting("SIGNOFF_DIR")).resolve()
    header = setting("SIGNOFF_HEADER")
    netlist = Path(setting("SIGNOFF_NETLIST"))
    vdd = float(setting("SIGNOFF_VDD"))
    home = flow_home()
    liberty = home / "platforms" / PLATFORM / "lib" / CORNERS["slow"]
    if not liberty.is_file():
        raise BenchError(f"{liberty} is missing")

    work = directory / "synth"
    work.mkdir(parents=True, exist_ok=True)
    verilog, cpu = synthesise(work, home)
    module, seconds = netlist_json(verilog, liberty, work)
    cpu += seconds

    text, external = ring_domain_subckt(module, subckt_pins(netlist.read_text()), Liberty(liberty.read_text()))
    logic = directory / "selftest_gates.spice"
    logic.write_text(text)
    note(f"selftest_gates: {text.count(chr(10) + 'x')} cells, ports {' '.join(external)}")

    (directory / "info.txt").write_text(f"vdd {vdd}\n")
    cpu += ngspice(directory, "gates", deck(header, netlist, logic, external, vdd))
    note(f"selftest_gates: {cpu:.1f} CPU seconds")

    for key, value in measure(directory):
        print(f"{key} = {value}")


if __name__ == "__main__":
    sys.exit(main("benches.selftest_gates", bench))
