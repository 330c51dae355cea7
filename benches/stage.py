from pathlib import Path

from measure import MeasureError
from measure.stage import follow_delay, loop_period, stage_delays
from measure.wavefile import read, time_axis

from .spice import BenchError, ngspice, note

ROOT = Path(__file__).resolve().parents[1]

# LOOP
# Stage 1 and its latch partner, stage 3, are the free part of the drawn core. n4 and n2 are
# n1 and n3 delayed by D through ideal lines, so the pair runs on copies of its own outputs.
# The loop holds one inversion, so its period is 2 (D + td); D is set to the stage delay
# that the last run showed until the period is 4 D.
RELEASE_PS = 200
LOOP_PERIODS = 8  # of the guessed period, per run
CONVERGED = 2e-3
MAX_RUNS = 6
STAGE_STEP = "20p"
STAGE_RELTOL = "1e-3"
LINE_OHMS = "1k"


def loads(node, phase):
    """A phase buffer with its tap cell and the sampler load of ring_bench.inc, on node."""
    for line in (ROOT / "benches" / "ring_bench.inc").read_text().splitlines():
        words = line.split()
        if words and words[0] == "xl2" and words[2] == "ph180":
            words[0], words[2] = f"xload_{phase}", phase
            return [f"xbuffer_{phase} {node} {phase} vdd 0 phase_buffer",
                    f"xtap_{phase} tap_{phase} {phase} vdd 0 sg13g2_buf_1", " ".join(words)]
    raise BenchError("benches/ring_bench.inc has no sampler load xl2 on ph180")


def delay_line(source, copy, delay):
    """copy follows source delayed through a matched lossless line."""
    return [f"e{copy}_in {copy}_a 0 {source} 0 1",
            f"r{copy}_in {copy}_a {copy}_b {LINE_OHMS}",
            f"t{copy} {copy}_b 0 {copy}_c 0 z0={LINE_OHMS} td={delay:.6e}",
            f"r{copy}_out {copy}_c 0 {LINE_OHMS}",
            f"e{copy}_out {copy} 0 {copy}_c 0 2"]


def deck(header, netlist, vdd, cases):
    """One run over cases of (current in A, line delay in s, run length in s)."""
    release = RELEASE_PS * 1e-12
    lines = [
        "Edequa stage bench: stage 1 of the drawn core and its latch partner, fed copies of their own outputs",
        f".include {header}",
        f".include {netlist}",
        "",
        "* SUPPLY AND BIAS",
        "* The DAC's reference is off and isink sets the current into its pbias diode.",
        f"vdd vdd 0 {vdd}",
        "xdac 0 0 0 0 0 pbias nbias vdd 0 bias_dac",
        "isink pbias 0 dc 20u",
        "",
        "* CORE",
        f"* Preset 1001 (n1 high, n3 low, n4 and n2 their copies) released at {RELEASE_PS} ps, guard pins low.",
        f"vpreset1 preset1 0 {vdd}",
        f"vpreset4 preset4 0 {vdd}",
        f"vnodeset nodeset 0 pwl(0 0 {release:.4e} 0 {release + 50e-12:.4e} {vdd})",
        "xcore n1 n2 n3 n4 preset1 0 0 preset4 nodeset 0 0 0 pbias nbias vdd 0 ring_core",
        "",
        "* BUFFERS AND LOADS",
        *loads("n1", "ph180"),
        *loads("n3", "ph0"),
        "",
        "* DELAYED COPIES",
        *delay_line("n1", "n4", cases[0][1]),
        *delay_line("n3", "n2", cases[0][1]),
        "",
        ".control",
        f"option reltol={STAGE_RELTOL}",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for index, (current, delay, stop) in enumerate(cases):
        lines += [
            "",
            f"* POINT {index}",
            f"alter isink dc={current:.6e}",
            f"alter tn4 td={delay:.6e}",
            f"alter tn2 td={delay:.6e}",
            "save n1 n2 n3 n4 ph0 ph180",
            f"tran {STAGE_STEP} {stop:.6e}",
            f"wrdata point_{index:02d}.dat v(n1) v(n2) v(n3) v(n4) v(ph0) v(ph180)",
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def point_result(path, vdd):
    """Loop period, the rising and falling delays of n1, and two skews between the halves.

    The stage skew is the stage delay of n1 less that of n3, and the buffer skew the delay of
    ph180 from n1 less that of ph0 from n3. Only mismatch makes either other than zero.
    """
    data = read(path, ("time", "n1", "n2", "n3", "n4", "ph0", "ph180"))
    t = time_axis(path, data)
    period = loop_period(t, data["n1"], vdd / 2, RELEASE_PS * 1e-12)
    rise, fall = stage_delays(t, data["n4"], data["n3"], data["n1"], vdd, period)
    partner = sum(stage_delays(t, data["n2"], data["n1"], data["n3"], vdd, period))
    start = t[-1] - period
    buffers = [follow_delay(t, data[node], "fall", data[phase], "rise", vdd / 2, start)
               for node, phase in (("n1", "ph180"), ("n3", "ph0"))]
    return period, rise, fall, rise + fall - partner, buffers[0] - buffers[1]


def converge(folder, header, netlist, vdd, current, delay):
    """Runs of one current point until the loop period is four line delays: (period, rise, fall, skews), CPU s."""
    seconds = 0.0
    for attempt in range(MAX_RUNS):
        name = f"stage_{current * 1e9:.0f}na_{attempt}"
        stop = RELEASE_PS * 1e-12 + LOOP_PERIODS * 4 * delay
        seconds += ngspice(folder, name, deck(header, netlist, vdd, [(current, delay, stop)]))
        path = folder / "point_00.dat"
        try:
            period, rise, fall, *skews = point_result(path, vdd)
        except MeasureError as error:
            raise BenchError(f"stage bench at {current * 1e6:.2f} uA, run {attempt}: {error}") from None
        path.rename(folder / f"{name}.dat")
        note(f"stage {current * 1e6:6.2f} uA run {attempt}: line {delay * 1e12:6.1f} ps, loop {period * 1e12:7.1f} ps, "
             f"delays {rise * 1e12:6.1f} / {fall * 1e12:6.1f} ps")
        if abs(period - 4 * delay) < CONVERGED * period:
            return (period, rise, fall, *skews), seconds
        delay = period / 2 - delay
        if delay <= 0:
            raise BenchError(f"stage bench at {current * 1e6:.2f} uA: the loop ran at {period * 1e12:.1f} ps, "
                             "under twice its line delay")
    raise BenchError(f"stage bench: the period did not converge in {MAX_RUNS} runs at {current * 1e6:.2f} uA")


def simulate(directory, header, netlist, vdd, currents, first_guess=2e-9):
    """Rows (current, period, rising delay, falling delay, stage skew, buffer skew) and CPU seconds.

    The first current starts at a period of first_guess, every later one at the first one's
    converged period scaled as 1/I.
    """
    directory.mkdir(parents=True, exist_ok=True)
    rows, seconds = [], 0.0
    for current in currents:
        period = first_guess if not rows else rows[0][1] * rows[0][0] / current
        row, used = converge(directory, header, netlist, vdd, current, period / 4)
        seconds += used
        rows.append((current, *row))
    return rows, seconds
