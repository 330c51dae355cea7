import os
import sys
from pathlib import Path

from measure import MeasureError
from measure.trim import code_point
from model import edequa_model

from . import dac, stage, trim
from .ring import SETTLE_NS, SETTLED_STOP_NS, TRIM_DEFAULT
from .spice import BenchError, main, ngspice, note, setting

ROOT = Path(__file__).resolve().parents[1]

# STAGE POINTS
# CI needs the model at trim_default only. The records sweep the stage over the DAC's range
# (--at stage_sweep=1), trim_default first, so that the other points start from its period.
SWEEP_CODES = (0, 3, 6, 9, 12, 15)


def parameter(name, default):
    text = os.environ.get(f"SIGNOFF_{name.upper()}")
    if text is None or text == "":
        return default
    try:
        return float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_{name.upper()} = {text!r} is not a number") from None


def stage_codes(sweep):
    if not sweep:
        return [TRIM_DEFAULT]
    return [TRIM_DEFAULT, *[code for code in SWEEP_CODES if code != TRIM_DEFAULT]]


def first_period(corner, current):
    """The period that the committed model table gives at current, where it has one, to start the stage loop.

    The stage bench converges from any start; a start near the answer saves runs.
    """
    try:
        return 4 * edequa_model.stage_delay(edequa_model.corner_tables(corner), current)
    except edequa_model.TableError:
        return 2e-9


def ring_frequency(directory, header, netlist, vdd):
    """Settled frequency (Hz) of the whole IP at trim_default, and CPU seconds."""
    seconds = ngspice(directory, "ring", trim.deck(header, netlist, vdd, [TRIM_DEFAULT], SETTLED_STOP_NS, "ring"))
    freq, _, why = code_point(directory / f"ring_{TRIM_DEFAULT:02d}.dat", vdd, SETTLE_NS * 1e-9, SETTLED_STOP_NS * 1e-9)
    if why:
        raise MeasureError(f"the ring does not oscillate at code {TRIM_DEFAULT}: {why}")
    return freq, seconds


def mismatch_sample(directory, header, netlist, vdd):
    """Stage and buffer skews of one mismatch sample at the committed table's trim_default current."""
    tables = edequa_model.corner_tables(setting("SIGNOFF_CORNER"))
    current = edequa_model.dac_current(tables, TRIM_DEFAULT)
    rows, seconds = stage.simulate(directory / "stage", header, netlist, vdd, [current],
                                   first_period(setting("SIGNOFF_CORNER"), current))
    note(f"stage: {seconds:.1f} CPU s")
    _, period, _, _, stage_skew, buffer_skew = rows[0]
    return [("stage_td_ps", f"{period / 4 * 1e12:.2f}"), ("stage_skew_ps", f"{stage_skew * 1e12:.3f}"),
            ("buffer_skew_ps", f"{buffer_skew * 1e12:.3f}")]


def bench():
    directory = Path(setting("SIGNOFF_DIR"))
    vdd = float(setting("SIGNOFF_VDD"))
    header, netlist = setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST")
    sweep = parameter("stage_sweep", 0) >= 1
    with_ring = parameter("ring_run", 1) >= 1

    # MISMATCH SAMPLE
    # A sample's own DAC would move every stage alike, so it takes the nominal current and
    # prints the skews between the two halves of the stage pair for the records' delay sigmas.
    if os.environ.get("SIGNOFF_SEED"):
        if with_ring or sweep:
            raise BenchError("a mismatch sample runs the stage alone (--at ring_run=0, no stage_sweep)")
        for key, text in mismatch_sample(directory, header, netlist, vdd):
            print(f"{key} = {text}")
        return

    # DAC AND STAGE
    currents, dac_seconds = dac.simulate(directory / "dac", header, netlist, vdd)
    note(f"dac: {' '.join(f'{current * 1e6:.2f}' for current in currents)} uA, {dac_seconds:.1f} CPU s")
    stage_currents = [currents[code] for code in stage_codes(sweep)]
    rows, stage_seconds = stage.simulate(directory / "stage", header, netlist, vdd, stage_currents,
                                         first_period(setting("SIGNOFF_CORNER"), stage_currents[0]))
    note(f"stage: {len(rows)} points, {stage_seconds:.1f} CPU s")

    # MODEL
    run = directory.resolve()
    run = run.relative_to(ROOT) if run.is_relative_to(ROOT) else run
    info = {"corner": setting("SIGNOFF_CORNER"), "vdd": vdd, "temp": setting("SIGNOFF_TEMP"), "run": run}
    tables_path = directory / "model_table.txt"
    edequa_model.write_tables(tables_path, info, currents, rows)
    tables = edequa_model.read_tables(tables_path)
    model = edequa_model.frequency_hz(tables, TRIM_DEFAULT)
    figures = [("model_mhz", f"{model * 1e-6:.2f}"),
               ("stage_td_ps", f"{edequa_model.stage_delay(tables, currents[TRIM_DEFAULT]) * 1e12:.2f}"),
               ("dac_current_ua", f"{currents[TRIM_DEFAULT] * 1e6:.3f}")]

    # RING
    if with_ring:
        ring, ring_seconds = ring_frequency(directory / "ring", header, netlist, vdd)
        note(f"ring: {ring_seconds:.1f} CPU s")
        figures = [("freq_error_pct", f"{abs(model - ring) / ring * 100:.3f}"), *figures,
                   ("ring_mhz", f"{ring * 1e-6:.2f}")]
    for key, text in figures:
        print(f"{key} = {text}")


if __name__ == "__main__":
    sys.exit(main("benches.model", bench))
