"""Reduces Magic's flat extraction of ring_core to the netlist that the ring benches simulate.

The drawn core has 592 transistors in Magic's netlist against 184 devices once merged: every gate finger
is its own transistor, and 312 of them are the dummy ring's shorted fingers. Each transistor costs a
PSP evaluation at every time point, and a quadrature run at ff_cold took 75 CPU s with the dummies
and 40 without them, while removing every coupling capacitor saved only 6 CPU s more. So this
script does what the LVS compare does before it matches, and nothing else:

- a transistor whose four terminals are one net (a shorted dummy) is dropped: it holds a rail to
  itself and carries no current; its junctions to the rail are at zero volts;
- fingers in parallel (same model, finger width and length, gate and bulk, and the same pair of
  source and drain nets in either order) become one transistor of the finger's width with m equal
  to their number, and on each net the mean of their junction areas and perimeters. The junction
  charge is linear in area and perimeter, so m times the mean is the fingers' sum. ng is not used:
  PSP splits a multi-finger device's perimeter by its own rule, and a merged device with ng = 2 had
  0.8 fF less drain capacitance than its two fingers (8 um, tt), which moved the ring by 4%;
- every capacitor is kept as Magic wrote it, so the wiring capacitance is the whole extraction's.

The kit's mismatch model draws the threshold and mobility offsets with a sigma over the square root
of m times the gate area, so a merged device has the sigma of the average of its fingers.

usage: reduce.py EXTRACTED OUT
"""
import re
import sys
from pathlib import Path

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
QUANTITY = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)$", re.I)
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


class ReduceError(Exception):
    pass


def quantity(text):
    match = QUANTITY.match(text)
    if not match:
        raise ReduceError(f"unreadable value '{text}'")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise ReduceError("continuation without a line")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def reduce(text):
    """Returns the reduced netlist and counts of (transistors read, dummies dropped, devices written)."""
    lines = logical_lines(text)
    header, devices, order, caps, footer = [], {}, [], [], []
    inside = done = False
    read = dropped = 0
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            (footer if done else header if not inside else caps).append(line)
            continue
        key = words[0].lower()
        if key == ".subckt":
            if inside or done:
                raise ReduceError("more than one subcircuit")
            inside = True
            header.append(line)
        elif key == ".ends":
            if not inside:
                raise ReduceError(".ends without .subckt")
            inside, done = False, True
            footer.append(line)
        elif not inside:
            if key == ".end":
                footer.append(line)
            else:
                raise ReduceError(f"line outside the subcircuit: {line}")
        elif key.startswith("c"):
            if len(words) != 4:
                raise ReduceError(f"capacitor with {len(words) - 1} fields: {line}")
            quantity(words[3])
            caps.append(line)
        elif key.startswith("x"):
            positional = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            if len(positional) != 5 or positional[4] not in MOS:
                raise ReduceError(f"not a kit MOS: {line}")
            d, g, s, b, model = positional
            read += 1
            if d == g == s == b:
                dropped += 1
                continue
            for name in ("w", "l"):
                if name not in params:
                    raise ReduceError(f"{words[0]} has no {name}")
            for name in ("ng", "m"):
                if int(params.get(name, "1")) != 1:
                    raise ReduceError(f"{words[0]} already has {name}={params[name]}")
            size = {k: quantity(params.get(k, "0")) for k in ("w", "l", "as", "ad", "ps", "pd")}
            group = (model, params["w"], params["l"], g, b, tuple(sorted((d, s))))
            if group not in devices:
                devices[group] = {"name": words[0], "d": d, "s": s, "m": 0, "area": {}, "perim": {},
                                  "rest": {k: v for k, v in params.items()
                                           if k not in ("w", "l", "as", "ad", "ps", "pd", "ng", "m")},
                                  "w": size["w"], "l": params["l"]}
                order.append(group)
            device = devices[group]
            device["m"] += 1
            for net, area, perim in ((d, "ad", "pd"), (s, "as", "ps")):
                device["area"][net] = device["area"].get(net, 0.0) + size[area]
                device["perim"][net] = device["perim"].get(net, 0.0) + size[perim]
        else:
            raise ReduceError(f"unknown element: {line}")
    if not done:
        raise ReduceError("no complete subcircuit")
    if not order:
        raise ReduceError("no transistor to keep")

    out = ["* Generated by layout/reduce.py from Magic's extraction of the drawn core: shorted dummy",
           "* fingers dropped, parallel fingers merged into one device each with m, every capacitor kept."]
    out += header
    for index, group in enumerate(order):
        device = devices[group]
        model, _, _, g, b, _ = group
        d, s = device["d"], device["s"]
        m = device["m"]
        extra = " ".join(f"{k}={v}" for k, v in device["rest"].items())
        out.append(f"XR{index} {d} {g} {s} {b} {model} w={device['w']:.6g} l={device['l']} m={m} "
                   f"ad={device['area'].get(d, 0.0) / m:.6g} pd={device['perim'].get(d, 0.0) / m:.6g} "
                   f"as={device['area'].get(s, 0.0) / m:.6g} ps={device['perim'].get(s, 0.0) / m:.6g}"
                   + (f" {extra}" if extra else ""))
    out += caps + footer
    return "\n".join(out) + "\n", (read, dropped, len(order))


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    if not source.is_file():
        print(f"reduce: no extracted netlist at {source}", file=sys.stderr)
        return 1
    try:
        text, (read, dropped, written) = reduce(source.read_text())
    except ReduceError as error:
        print(f"reduce: {source}: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(f"reduce: {read} transistors read, {dropped} shorted dummies dropped, {written} devices written")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
