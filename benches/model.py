import os
import sys
from pathlib import Path

from measure import MeasureError
from measure.trim import code_point
from model import edequa_model

from . import dac, stage, trim
from .ring import SETTLE_NS, SETTLED_STOP_NS, TRIM_DEFAULT
from .spice import BenchError, main, ngspice, note, setting

# STAGE POINTS
# CI needs the model at trim_default only. The records sweep the stage over the DAC's range
# (--at stage_sweep=1), trim_default first, so that the other points start from its shape.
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


def ring_frequency(directory, header, netlist, vdd):
    """Settled frequency (Hz) of the whole IP at trim_default, and CPU seconds."""
    seconds = ngspice(directory, "ring", trim.deck(header, netlist, vdd, [TRIM_DEFAULT], SETTLED_STOP_NS, "ring"))
    freq, _, why = code_point(directory / f"ring_{TRIM_DEFAULT:02d}.dat", vdd, SETTLE_NS * 1e-9, SETTLED_STOP_NS * 1e-9)
    if why:
        raise MeasureError(f"the ring does not oscillate at code {TRIM_DEFAULT}: {why}")
    return freq, seconds


def bench():
    directory = Path(setting("SIGNOFF_DIR"))
    vdd = float(setting("SIGNOFF_VDD"))
    header, netlist = setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST")
    sweep = parameter("stage_sweep", 0) >= 1
    with_ring = parameter("ring_run", 1) >= 1

    # DAC AND STAGE
    currents, dac_seconds = dac.simulate(directory / "dac", header, netlist, vdd)
    note(f"dac: {' '.join(f'{current * 1e6:.2f}' for current in currents)} uA, {dac_seconds:.1f} CPU s")
    rows, stage_seconds = stage.simulate(directory / "stage", header, netlist, vdd,
                                         [currents[code] for code in stage_codes(sweep)])
    note(f"stage: {len(rows)} points, {stage_seconds:.1f} CPU s")

    # MODEL
    info = {"corner": setting("SIGNOFF_CORNER"), "vdd": vdd, "temp": setting("SIGNOFF_TEMP"), "run": directory}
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
