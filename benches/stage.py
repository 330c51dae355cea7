from pathlib import Path

import numpy as np

from measure import MeasureError
from measure.stage import periodic, retimed_shape, stage_delays
from measure.wavefile import read, time_axis

from .spice import BenchError, ngspice, note

ROOT = Path(__file__).resolve().parents[1]

# ITERATION
# Each current point is rerun with its own output until the period that its delays predict
# lies within CONVERGED of the period it was driven at. The next run is driven DAMPING of the
# way to the predicted period, because the output's shape carries the last run's error
# forward, and the undamped periods swung around the answer for eight runs at ss_cold.
POINTS_PER_PERIOD = 64
PERIODS = 2  # per run, and a quarter more so that the measured period holds both output edges
CONVERGED = 2e-3
DAMPING = 0.7
MAX_RUNS = 10
STAGE_STEP = "20p"
STAGE_RELTOL = "1e-3"

# RING TIMING
# Rising edges follow n1, n4, n3, n2 a quarter period apart, so each node is n1 delayed by
# its share of the period. A node rises through its inverter once the node before it falls,
# and falls once its latch partner rises, because the latch pull-up outweighs the inverter
# pull-down. Going once round the ring takes four of each, so the period is four times the
# rising delay plus the falling delay.
DELAY_SHARE = {"n4": 0.25, "n3": 0.5, "n2": 0.75}


def sampler_load(node):
    """The sampler load of ring_bench.inc moved onto node."""
    for line in (ROOT / "benches" / "ring_bench.inc").read_text().splitlines():
        words = line.split()
        if words and words[0] == "xl2" and words[2] == "ph180":
            words[0], words[2] = "xload", node
            return " ".join(words)
    raise BenchError("benches/ring_bench.inc has no sampler load xl2 on ph180")


def trapezoid(points, edge=0.35):
    """A first shape: high from phase 0 to 0.5, with linear edges of the given share of the period."""
    phase = (np.arange(points) / points + 0.25) % 1.0 - 0.25
    return np.clip(0.5 + np.minimum(phase, 0.5 - phase) / edge, 0, 1)


def pwl_values(times, volts):
    return " ".join(f"{time:.6e} {volt:.6f}" for time, volt in zip(times, volts))


def drives(shape, period, vdd):
    """PWL points of every driven ring node: (name, values)."""
    out = []
    for node, share in DELAY_SHARE.items():
        times, volts = periodic(shape * vdd, period, share * period)
        out.append((node, pwl_values(times, volts)))
    return out


def deck(header, netlist, vdd, cases):
    """One run over cases of (current in A, period in s, shape in [0, 1])."""
    first = drives(cases[0][2], cases[0][1], vdd)
    lines = [
        "Edequa stage bench: stage 1 of the drawn core, driven by copies of its own output",
        f".include {header}",
        f".include {netlist}",
        "",
        "* SUPPLY AND BIAS",
        "* The DAC's reference is off and isink sets the current into its pbias diode.",
        f"vdd vdd 0 {vdd}",
        "xdac 0 0 0 0 0 pbias nbias vdd 0 bias_dac",
        "isink pbias 0 dc 20u",
        "",
        "* STAGE UNDER TEST",
        "* n1 is the only free node of the core, released, with the guard pins low.",
        "xcore n1 n2 n3 n4 0 0 0 0 vdd 0 0 0 pbias nbias vdd 0 ring_core",
        "",
        "* BUFFER AND LOADS OF N1",
        "xbuffer n1 ph180 vdd 0 phase_buffer",
        "xtap tap180 ph180 vdd 0 sg13g2_buf_1",
        sampler_load("ph180"),
        "",
        "* DRIVEN RING NODES",
        *[f"v{node} {node} 0 pwl({values}) r=0" for node, values in first],
        "",
        ".control",
        f"option reltol={STAGE_RELTOL}",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for index, (current, period, shape) in enumerate(cases):
        lines += [
            "",
            f"* POINT {index}",
            f"alter isink dc={current:.6e}",
            *[f"alter @v{node}[pwl] = [ {values} ]" for node, values in drives(shape, period, vdd)],
            "save n1 n3 n4 ph180",
            f"tran {STAGE_STEP} {(PERIODS + 0.25) * period:.6e}",
            f"wrdata point_{index:02d}.dat v(n1) v(n3) v(n4) v(ph180)",
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def point_result(path, vdd, period):
    """Rising and falling delays, the period they predict, and the normalised output (t, v)."""
    data = read(path, ("time", "n1", "n3", "n4"))
    t = time_axis(path, data)
    rise, fall = stage_delays(t, data["n4"], data["n3"], data["n1"], vdd, period)
    return rise, fall, 4 * (rise + fall), t, data["n1"] / vdd


def converge(folder, header, netlist, vdd, current, period, shape):
    """Runs of one current point until its period converges: (period, rising, falling delay), shape, CPU s."""
    seconds = 0.0
    for attempt in range(MAX_RUNS):
        name = f"stage_{current * 1e9:.0f}na_{attempt}"
        seconds += ngspice(folder, name, deck(header, netlist, vdd, [(current, period, shape)]))
        path = folder / "point_00.dat"
        try:
            rise, fall, predicted, t, v = point_result(path, vdd, period)
            done = abs(predicted - period) < CONVERGED * period
            following = period if done else period + DAMPING * (predicted - period)

            # The node falls a falling delay after its partner rises, half a period after itself.
            shape = retimed_shape(t, v, 0.5, period, following, following / 2 + fall, POINTS_PER_PERIOD)
        except MeasureError as error:
            raise BenchError(f"stage bench at {current * 1e6:.2f} uA, run {attempt}: {error}") from None
        path.rename(folder / f"{name}.dat")
        note(f"stage {current * 1e6:6.2f} uA run {attempt}: driven at {period * 1e12:7.1f} ps, "
             f"delays {rise * 1e12:6.1f} / {fall * 1e12:6.1f} ps, period {predicted * 1e12:7.1f} ps")
        if done:
            return (period, rise, fall), shape, seconds
        period = following
    raise BenchError(f"stage bench: the period did not converge in {MAX_RUNS} runs at {current * 1e6:.2f} uA")


def simulate(directory, header, netlist, vdd, currents, first_guess=2e-9):
    """Rows (current, period, rising delay, falling delay) in the order of currents, and CPU seconds.

    The first current starts from a trapezoid at first_guess. Each later one starts from the
    first one's converged shape, at a period scaled as 1/I.
    """
    directory.mkdir(parents=True, exist_ok=True)
    rows, seconds, start = [], 0.0, None
    for current in currents:
        if start is None:
            period, shape = first_guess, trapezoid(POINTS_PER_PERIOD)
        else:
            period, shape = start[1] * start[0] / current, start[2]
        row, converged, used = converge(directory, header, netlist, vdd, current, period, shape)
        seconds += used
        start = start or (current, row[0], converged)
        rows.append((current, *row))
    return rows, seconds
