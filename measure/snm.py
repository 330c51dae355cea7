import re
import sys

import numpy as np

from . import MeasureError, run
from .edges import crossings
from .wavefile import read, read_info

CONDITIONS = ("rsnm_h", "rsnm_l", "wsnm")
GRID = 4001
SCAN = 128
RESOLUTION = 1e-6  # V

# Pins whose one step the bench measures against a baseline sweep, with the sense of a working step
STEP_PINS = {"guard": 1, "weak": -1}
STEP_POINTS = ("up", "down", "sink_off", "sink_on", "source_on")


def curve(inputs, outputs, name="curve"):
    """A transfer curve as (inputs, outputs) sorted by input, checked to fall."""
    inputs, outputs = np.asarray(inputs, dtype=float), np.asarray(outputs, dtype=float)
    order = np.argsort(inputs, kind="stable")
    inputs, outputs = inputs[order], outputs[order]
    if inputs.size < 3 or (np.diff(inputs) <= 0).any():
        raise MeasureError(f"{name}: sweep needs at least three distinct points")
    if outputs[0] <= outputs[-1]:
        raise MeasureError(f"{name}: output does not fall over the sweep")
    return inputs, outputs


def load_curve(path):
    data = read(path)
    if len(data) != 2:
        raise MeasureError(f"{path}: {len(data)} columns, expected the forced node and the read node")
    return curve(*data.values(), name=str(path))


def states(curve_a, curve_b, vdd, lobe, noise):
    """Stable states (x, y) and the number of all fixed points, with noise adverse to lobe."""
    shift = noise if lobe == 1 else -noise
    margin = 0.01 * vdd
    x = np.linspace(curve_b[1].min() - margin, curve_b[1].max() + margin, GRID)
    y = np.interp(x + shift, *curve_a)
    mismatch = np.interp(y - shift, *curve_b) - x

    # The composite rises, so a stable point (slope below 1) is where the
    # mismatch falls through zero and an unstable one where it rises.
    stable = crossings(x, mismatch, 0.0, "fall")
    unstable = crossings(x, mismatch, 0.0, "rise")
    return stable, np.interp(stable + shift, *curve_a), stable.size + unstable.size


def lobe_exists(curve_a, curve_b, vdd, lobe, noise):
    x, y, count = states(curve_a, curve_b, vdd, lobe, noise)
    side = y - x if lobe == 1 else x - y
    return bool(np.any((side > 0) & ((count > 1) | (side > vdd / 2))))


def signed_snm(curve_a, curve_b, vdd, lobe, label="latch"):
    """Signed static noise margin of one lobe in mV.

    Copy A of the stage gives y = fA(x) and copy B gives x = fB(y). A static
    noise voltage Vn is placed in series with both half-circuit inputs in the
    sense adverse to the lobe. Lobe 1 is the state x low, y high, with
    y = fA(x + Vn) and x = fB(y - Vn). Lobe 2 is x high, y low, with
    y = fA(x - Vn) and x = fB(y + Vn).

    The lobe exists at a given Vn where the composite map from x to x has a
    stable fixed point (slope below 1) on the lobe's side of the diagonal
    (y > x for lobe 1) that is either one of several fixed points or lies
    more than vdd/2 from the diagonal in y - x. A lone tie point near x = y
    is therefore no lobe.

    The signed margin is the Vn at which the lobe disappears. It is positive
    where the state exists without noise, and negative by the helping Vn
    needed for it to appear otherwise. Because a lone state close to the
    diagonal does not count, the lobe can also vanish under a large helping
    Vn. The boundary is therefore taken as the largest Vn in [-vdd, vdd] at
    which the lobe exists, found by a scan and then bisection. Where no
    boundary lies inside, the end is reported and a note goes to stderr.
    """
    scan = np.linspace(-vdd, vdd, SCAN + 1)
    found = [lobe_exists(curve_a, curve_b, vdd, lobe, noise) for noise in scan]
    if not any(found):
        print(f"{label}: lobe {lobe} absent for every Vn, reported as -vdd", file=sys.stderr)
        return -1e3 * vdd
    if found[-1]:
        print(f"{label}: lobe {lobe} survives Vn = +vdd, reported as +vdd", file=sys.stderr)
        return 1e3 * vdd

    last = len(found) - 1 - found[::-1].index(True)
    low, high = scan[last], scan[last + 1]
    while high - low > RESOLUTION:
        middle = (low + high) / 2
        if lobe_exists(curve_a, curve_b, vdd, lobe, middle):
            low = middle
        else:
            high = middle
    return 500 * (low + high)


def margin(rsnm_h, rsnm_l, wsnm):
    """Distance to the nearest boundary, negative unless the write and one read hold."""
    size = min(abs(rsnm_h), abs(rsnm_l), abs(wsnm))
    return size if wsnm > 0 and max(rsnm_h, rsnm_l) > 0 else -size


def read_snm(directory, stem, vdd, lobes):
    """Signed SNM (mV) of a curve pair: the smaller of the given lobes."""
    curve_a = load_curve(directory / f"{stem}_a.dat")
    curve_b = load_curve(directory / f"{stem}_b.dat")
    return min(signed_snm(curve_a, curve_b, vdd, lobe, stem) for lobe in lobes)


def code_figures(directory, code, vdd, old_lobe):
    figures = {}
    for condition in CONDITIONS:
        stem = f"snm_{condition}_c{code}"
        if condition == "wsnm":
            figures["wsnm_mv"] = -read_snm(directory, stem, vdd, [old_lobe])
        else:
            figures[f"{condition}_mv"] = read_snm(directory, stem, vdd, [1, 2])
    figures["margin_mv"] = margin(figures["rsnm_h_mv"], figures["rsnm_l_mv"], figures["wsnm_mv"])
    return figures


def step_shift(directory, code, vdd, rsnm_l, sign):
    """RSNM(L) shift (mV) that a pin's step makes against the baseline sweep with the pin low.

    sign is +1 where the step strengthens the pull-up (guard) and -1 where it
    weakens it (pullup_weak), so a working step gives a positive shift. A
    reading that sits at a rail of the scan (no state, or a state that no
    noise removes) has no defined shift, and the step is reported unmeasured.
    """
    base = read_snm(directory, f"snm_base_rsnm_l_c{code}", vdd, [1, 2])
    clipped = [value for value in (base, rsnm_l) if abs(value) >= 1e3 * vdd * (1 - 1e-9)]
    if clipped:
        raise MeasureError(f"code {code}: RSNM(L) at a rail of the scan ({clipped[0]:.0f} mV), so the step has no defined shift")
    return sign * (rsnm_l - base)


def step_currents(path):
    """A pin's step at n1 = vdd/2 in units of the n1 inverter's own current.

    Each point is the current that the source forcing n1 delivers into the
    stage, so a stage that pulls n1 up reads negative. The unit is the mean of
    the inverter's pull-up and pull-down, taken with the latch pulling up in
    both. sink is the pull-down that the step adds with the latch pulling down
    (n3 high), and source the pull-up it adds with the latch pulling up (n3 low),
    whose pin-low point is the unit's up point.
    """
    points = read_info(path, ("vdd",) + STEP_POINTS)
    unit = (points["down"] - points["up"]) / 2
    if unit <= 0:
        raise MeasureError(f"{path}: the n1 inverter pulls down no harder than it pulls up, so there is no current unit")
    return {"sink": (points["sink_on"] - points["sink_off"]) / unit,
            "source": (points["up"] - points["source_on"]) / unit,
            "unit_ua": 1e6 * unit}


def step_figures(directory, code, name):
    """Printed step figures of one code: the guard's two legs, or pullup_weak's removed pull-up."""
    step = step_currents(directory / f"steps_c{code}.txt")
    print(f"code {code}: {name} step sink {step['sink']:.3f}, source {step['source']:.3f} of {step['unit_ua']:.1f} uA", file=sys.stderr)
    if name == "guard":
        return [("guard_pulldown_step", f"{step['sink']:.3f}"), ("guard_pullup_step", f"{step['source']:.3f}")]
    return [("weak_pullup_step", f"{-step['source']:.3f}")]


def measure(directory):
    path = directory / "info.txt"
    info = read_info(path, ("vdd", "write_old_lobe"))
    vdd, old_lobe = info["vdd"], info["write_old_lobe"]
    if vdd <= 0:
        raise MeasureError(f"{path}: vdd must be positive")
    if old_lobe not in (1, 2):
        raise MeasureError(f"{path}: write_old_lobe must be 1 or 2")
    keys = sorted((int(match[1]), key) for key in info if (match := re.fullmatch(r"code(\d+)", key)))
    codes = [info[key] for _, key in keys]
    if not codes or any(code != int(code) or code < 0 for code in codes):
        raise MeasureError(f"{path}: expected whole code numbers as code0, code1, ...")

    steps = [name for name, sign in STEP_PINS.items() if info.get(f"step_{name}") == 1]
    if len(steps) > 1:
        raise MeasureError(f"{path}: more than one step baseline ({', '.join(steps)})")

    results, shifts = {}, []
    for code in map(int, codes):
        results[code] = code_figures(directory, code, vdd, int(old_lobe))
        print(f"code {code}: " + ", ".join(f"{key} {value:.2f}" for key, value in results[code].items()), file=sys.stderr)
        for name in steps:
            shift = step_shift(directory, code, vdd, results[code]["rsnm_l_mv"], STEP_PINS[name])
            print(f"code {code}: {name} step shifts RSNM(L) by {shift:.2f} mV", file=sys.stderr)
            shifts.append((f"rsnm_l_{name}_step_mv", f"{shift:.2f}"))
            shifts += step_figures(directory, code, name)
    worst = min(results, key=lambda code: results[code]["margin_mv"])
    return [(key, f"{value:.2f}") for key, value in results[worst].items()] + [("worst_code", str(worst))] + shifts


if __name__ == "__main__":
    sys.exit(run("measure.snm", measure))
