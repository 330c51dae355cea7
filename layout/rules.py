import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

# WIDE-LINE SPACING
# (metal, width above, parallel run above, space) in um, from the kit's rule table.
WIDE_RULES = [("Metal1", 0.3, 1.0, 0.22), ("Metal1", 10.0, 10.0, 0.6)]
WIDE_RULES += [(m, 0.39, 1.0, 0.24) for m in ("Metal2", "Metal3", "Metal4", "Metal5")]
WIDE_RULES += [(m, 10.0, 10.0, 0.6) for m in ("Metal2", "Metal3", "Metal4", "Metal5")]
WIDE_RULES += [("TopMetal2", 5.0, 50.0, 5.0)]
LU_B = 20.0
CAP_MATCH_PCT = 0.5
RING_NODES = ["n1", "n2", "n3", "n4"]


class CheckError(Exception):
    pass


def load(path, cell=None):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise CheckError(f"{path}: unreadable layout ({error})") from None
    tops = [c for c in layout.top_cells()]
    top = layout.cell(cell) if cell else (tops[0] if len(tops) == 1 else None)
    if top is None:
        raise CheckError(f"{path}: top cell {cell or '?'} not found among {[c.name for c in tops]}")
    return layout, top


def region(layout, top, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    result = db.Region(top.begin_shapes_rec(index))
    result.merge()
    return result


def um(layout, value):
    return int(round(value / layout.dbu))


def latchup(layout, top):
    """Largest distance from N+ activ outside a well to the nearest substrate tie, in um."""
    activ, psd, nwell = (region(layout, top, s) for s in (ACTIV, PSD, NWELL))
    n_plus = (activ - psd) - nwell
    if n_plus.is_empty():
        return 0.0
    ties = (activ & psd) - nwell
    if ties.is_empty():
        return float("inf")
    low, high = 0.0, 2 * LU_B
    if not (n_plus - ties.sized(um(layout, high), um(layout, high), 2)).is_empty():
        return float("inf")
    while high - low > 0.02:
        middle = (low + high) / 2
        if (n_plus - ties.sized(um(layout, middle), um(layout, middle), 2)).is_empty():
            high = middle
        else:
            low = middle
    return high


def wide_spacing(layout, top, metal, width, run, space):
    """Smallest space beside a line wider than width over a parallel run above run; None if no such line."""
    shapes = region(layout, top, METALS[metal])
    half = um(layout, width / 2) + 1
    wide = shapes.sized(-half).sized(half) & shapes
    if wide.is_empty():
        return None, 0
    reach = um(layout, space + 1.0)
    pairs = shapes.space_check(reach, False, db.Metrics.Projection, None, um(layout, run) + 1)
    probe = wide.sized(2)
    smallest, violations = None, 0
    for pair in pairs.each():
        edges = db.Edges([pair.first, pair.second])
        if edges.inside_part(probe).is_empty():
            continue
        distance = pair.distance() * layout.dbu
        smallest = distance if smallest is None else min(smallest, distance)
        if distance < space - 1e-6:
            violations += 1
    return smallest, violations


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "": 1.0}
NUMBER = re.compile(r"^([-+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?)(meg|[fpnumk])?f?$", re.I)


def number(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SUFFIX[(match.group(4) or "").lower()]


def node_capacitance(path, nodes=RING_NODES):
    """Total extracted capacitance on each node, to ground and to every other net, in fF."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no extracted netlist at {path}")
    total = {n: 0.0 for n in nodes}
    seen = set()
    for number_line, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("+"):
            continue
        key = words[0][0].upper()
        if words[0].lower() in (".subckt", ".ends", ".end") or key in "XM":
            continue
        if key != "C" or len(words) < 4:
            raise CheckError(f"{path}:{number_line}: unparsed line: {line.strip()}")
        try:
            value = number(words[3]) * 1e15
        except ValueError:
            raise CheckError(f"{path}:{number_line}: unparsed value: {line.strip()}") from None
        for net in words[1:3]:
            if net in total:
                total[net] += value
                seen.add(net)
    missing = [n for n in nodes if n not in seen]
    if missing:
        raise CheckError(f"{path}: no capacitance on {', '.join(missing)}")
    return total


def mismatch_pct(values):
    values = list(values)
    mean = sum(values) / len(values)
    return 100.0 * (max(values) - min(values)) / mean


def main(argv=None):
    parser = argparse.ArgumentParser(description="Own checks of the drawn ring core")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--cell", default="ring_core")
    parser.add_argument("--netlist", required=True)
    args = parser.parse_args(argv)
    failures = []
    try:
        layout, top = load(args.gds, args.cell)

        # LATCH-UP TIES
        worst = latchup(layout, top)
        print(f"lu_b_worst_um = {worst:.2f}")
        if not worst <= LU_B:
            failures.append(f"LU.b: N+ activ {worst:.2f} um from a substrate tie (limit {LU_B})")

        # WIDE LINES
        for metal, width, run, space in WIDE_RULES:
            smallest, violations = wide_spacing(layout, top, metal, width, run, space)
            name = f"{metal.lower()}_wide{width:g}_run{run:g}"
            if smallest is None:
                print(f"{name}: no line wider than {width:g} um")
                continue
            print(f"{name}_space_um = {smallest:.3f}")
            if violations:
                failures.append(f"{metal}: {violations} spaces under {space} um beside lines wider than {width:g} um")

        # RING NODE CAPACITANCE
        caps = node_capacitance(args.netlist)
        for node in RING_NODES:
            print(f"{node}_cap_ff = {caps[node]:.3f}")
        spread = mismatch_pct(caps.values())
        print(f"ring_cap_mismatch_pct = {spread:.4f}")
        if spread > CAP_MATCH_PCT:
            failures.append(f"ring node capacitances differ by {spread:.3f}% (limit {CAP_MATCH_PCT}%)")
    except CheckError as error:
        failures.append(str(error))

    for failure in failures:
        print(f"FAIL {failure}")
    print("layout rules: " + ("FAIL" if failures else "PASS"))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
