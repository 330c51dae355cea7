import argparse
import re
import sys
from pathlib import Path

import numpy as np

from benches.ring import TRIM_DEFAULT
from benches.stage import point_result
from measure import MeasureError

from . import edequa_model
from .edequa_model import CORNERS, FIRST_LINE, TABLES, TableError, frequency_hz, read_tables

ROOT = Path(__file__).resolve().parents[1]
RECORDS = Path(__file__).resolve().parent / "records.md"
COMMAND = "make model_records"
CODES = range(16)


# INPUTS
def sweep_tables(folder, corner):
    """The model table that the stage sweep of one corner wrote, from a signoff sim folder."""
    runs = [path for path in (Path(folder) / "spec" / "model").glob(f"{corner}_*/model_table.txt")
            if "sample" not in path.parent.name and "stage_sweep_1" in path.parent.name]
    if len(runs) != 1:
        raise TableError(f"{folder}: {len(runs)} stage sweeps of corner {corner}, one expected")
    return runs[0]


def trim_figures(path=ROOT / "doc" / "trim.md"):
    """Frequency (MHz) against code and corner from the trim note's sweep table."""
    rows = {}
    for line in path.read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) >= 6 and re.fullmatch(r"\d+", cells[0]):
            try:
                rows[int(cells[0])] = dict(zip(CORNERS, map(float, cells[1:6])))
            except ValueError:
                continue
    if sorted(rows) != list(CODES):
        raise TableError(f"{path}: no frequency table of codes 0 to 15")
    return rows


def sample_skews(folder, corner, vdd):
    """Stage and buffer skews (s) of every mismatch sample of one corner, from its last stage run."""
    stage, buffer = [], []
    for sample in sorted((Path(folder) / "spec" / "model").glob(f"{corner}_*sample_*")):
        runs = sorted(sample.glob("stage/stage_*na_*.dat"), key=lambda path: int(path.stem.rsplit("_", 1)[1]))
        if not runs:
            raise TableError(f"{sample}: the sample left no stage run")
        try:
            *_, stage_skew, buffer_skew = point_result(runs[-1], vdd)
        except MeasureError as error:
            raise TableError(f"{runs[-1]}: {error}") from None
        stage.append(stage_skew)
        buffer.append(buffer_skew)
    return np.array(stage), np.array(buffer)


def monte_carlo_rows(path, figure):
    """Samples, mean and sigma of figure at each corner from a Monte Carlo summary."""
    rows = {}
    for line in Path(path).read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) >= 5 and cells[0] == figure:
            rows[cells[1]] = (int(cells[2]), float(cells[3]), float(cells[4]))
    if not rows:
        raise TableError(f"{path}: no summary row of {figure}")
    return rows


# RECORD
def quadrature_lines(folder, tables):
    quadrature = monte_carlo_rows(ROOT / "doc" / "monte_carlo_quadrature.md", "quadrature.error_deg")
    lines = ["", "## Quadrature error", "",
             f"Mismatch samples of the stage bench at trim_default (`{COMMAND} MODEL_SAMPLES=N`, extracted core).",
             "From each sample's last stage run this takes the stage delay of n1 less that of n3, and the delay",
             "of ph180 from n1 less that of ph0 from n3. Taking the two halves as independent, each delay sigma is the skew's",
             "sigma over sqrt(2). The model's error is the largest of the four spacing errors, as the quadrature bench reads it,",
             "and the transistor figure beside it is the quadrature bench's (doc/monte_carlo_quadrature.md, 200",
             "samples, extracted core).",
             "",
             "| Corner | Samples | Stage sigma ps | Buffer sigma ps | Period ps | Spacing sigma deg | "
             "Model error mean deg | Model error sigma deg | Quadrature bench mean deg | Quadrature bench sigma deg |",
             "|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|"]
    for corner in CORNERS:
        stage, buffer = sample_skews(folder, corner, float(tables[corner]["info"]["vdd"]))
        if stage.size == 0:
            continue
        if stage.size < 2:
            raise TableError(f"{folder}: one sample at {corner}, two or more needed for a sigma")
        stage_sigma, buffer_sigma = stage.std(ddof=1) / np.sqrt(2), buffer.std(ddof=1) / np.sqrt(2)
        period = 4 * edequa_model.stage_delay(tables[corner], edequa_model.dac_current(tables[corner], TRIM_DEFAULT))
        spacing = edequa_model.spacing_sigma_deg(stage_sigma, period)
        mean, sigma = edequa_model.quadrature_error_deg(stage_sigma, period, buffer_sigma)
        bench = quadrature.get(corner)
        bench_cells = f"{bench[1]:.3f} | {bench[2]:.3f}" if bench else "| "
        lines.append(f"| {corner} | {stage.size} | {stage_sigma * 1e12:.3f} | {buffer_sigma * 1e12:.3f} | "
                     f"{period * 1e12:.1f} | {spacing:.3f} | {mean:.3f} | {sigma:.3f} | {bench_cells} |")
    return lines


def write(sweep=None, samples=None):
    """Model tables from a sweep folder where one is given, and model/records.md from the tables."""
    TABLES.mkdir(exist_ok=True)
    for corner in CORNERS if sweep else ():
        text = sweep_tables(sweep, corner).read_text().splitlines()
        text[0] = f"{FIRST_LINE} through `{COMMAND}` and read by model/edequa_model.py; generated, do not edit"
        (TABLES / f"{corner}.txt").write_text("\n".join(text) + "\n")
    tables = {corner: read_tables(TABLES / f"{corner}.txt") for corner in CORNERS}
    trim = trim_figures()
    margin = monte_carlo_rows(ROOT / "doc" / "monte_carlo.md", "snm.margin_mv")

    lines = [
        "# Model records",
        "",
        f"Generated by model/records.py from `{COMMAND}` (the model bench with `--at ring_run=0 --at stage_sweep=1`,",
        "stage of the extracted core, DAC on its schematic). Every column marked model is from the model, and the",
        "transistor figures beside it name their bench.",
        "",
        "## Frequency against code",
        "",
        "Model frequency in MHz, with the trim bench's transistor figure beside it (doc/trim.md, schematic, the cells",
        "of commit 6568566, unsettled sweep). The two are from different cells and netlists, so they are not a check",
        "of the model; the model row of signoff is.",
        "",
        "| Code | " + " | ".join(f"{corner} model | {corner} trim bench" for corner in CORNERS) + " |",
        "|---:|" + "---:|" * (2 * len(CORNERS)),
    ]
    for code in CODES:
        cells = []
        for corner in CORNERS:
            cells += [f"{frequency_hz(tables[corner], code) * 1e-6:.1f}", f"{trim[code][corner]:.1f}"]
        lines.append(f"| {code} | " + " | ".join(cells) + " |")

    lines += ["", "## Model tables", "",
              "| Corner | I(0) uA | I(15) uA | Stage points | td at trim_default ps | Model MHz at trim_default |",
              "|---|---:|---:|---:|---:|---:|"]
    for corner in CORNERS:
        codes, currents = tables[corner]["dac"]
        stage_currents, _ = tables[corner]["stage"]
        td = edequa_model.stage_delay(tables[corner], edequa_model.dac_current(tables[corner], TRIM_DEFAULT))
        lines.append(f"| {corner} | {currents[0] * 1e6:.2f} | {currents[-1] * 1e6:.2f} | {stage_currents.size} | "
                     f"{td * 1e12:.1f} | {frequency_hz(tables[corner], TRIM_DEFAULT) * 1e-6:.1f} |")

    lines += ["", "## Start-up probability", "",
              "Phi(mean / sigma) of the SNM margin, from the statistics of doc/monte_carlo.md (snm bench, schematic).",
              "", "| Corner | Samples | Mean mV | Sigma mV | Mean / sigma | Model start-up probability |",
              "|---|---:|---:|---:|---:|---:|"]
    for corner, (count, mean, sigma) in sorted(margin.items()):
        probability = edequa_model.startup_probability(mean, sigma)
        lines.append(f"| {corner} | {count} | {mean:.3f} | {sigma:.3f} | {mean / sigma:.3f} | "
                     f"{probability:.7f} (1 - {1 - probability:.2e}) |")
    if samples:
        lines += quadrature_lines(samples, tables)
    RECORDS.write_text("\n".join(lines) + "\n")


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m model.records")
    parser.add_argument("--sweep", help="signoff sim folder of the stage sweep; rewrites model/tables/")
    parser.add_argument("--samples", help="signoff sim folder of the stage's mismatch samples")
    options = parser.parse_args(argv[1:])
    try:
        write(options.sweep, options.samples)
    except (TableError, OSError, ValueError) as error:
        print(f"model.records: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    np.seterr(all="raise")
    sys.exit(main(sys.argv))
