import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.monte_carlo import collect, main, statistics

CASES = Path(__file__).resolve().parent / "cases"
ERRORS = {"ss_cold": [1.5, 0.5, 2.5], "ss_hot": [0.25, 0.75, 0.5]}
MARGINS = {"ss_cold": [120.0, 80.0, 100.0], "ss_hot": [90.0, 95.0, 85.0]}


def write_sample(folder, lines):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("ngspice run\n")
    (folder / "post.log").write_text("\n".join(lines) + "\n")


def write_out(out, errors=ERRORS, margins=MARGINS):
    for corner in errors:
        for number, error in enumerate(errors[corner], 1):
            write_sample(out / "spec" / "quadrature" / f"{corner}_sample_{number}",
                         ["freq_mhz = 500.0", f"error_deg = {error}"])
        for number, margin in enumerate(margins[corner], 1):
            write_sample(out / "spec" / "snm" / f"{corner}_sample_{number}",
                         [f"rsnm_h_mv = {margin + 30}", f"rsnm_l_mv = {margin}", f"wsnm_mv = {margin + 10}",
                          f"margin_mv = {margin}"])
        # Nominal and other settings' runs must be left out.
        write_sample(out / "spec" / "quadrature" / corner, ["error_deg = 9.0"])
        write_sample(out / "spec" / "snm" / f"{corner}_guard_steps_1_sample_1", ["margin_mv = -50"])
    (out / "netlists").mkdir(parents=True)
    (out / "netlists" / "ring_core.schematic.spice").write_text("* netlist\n")
    return out


# STATISTICS
def test_known_statistics():
    found = statistics([1.0, 2.0, 3.0, 4.0], max)
    assert found["count"] == 4
    assert found["mean"] == pytest.approx(2.5)
    assert found["sigma"] == pytest.approx(1.2910, abs=1e-4)
    assert found["worst"] == 4.0


@pytest.mark.parametrize("samples", [[3.0, 1.0, 2.0], [1.0, 3.0, 2.0]])
def test_worst_in_both_orders(samples):
    assert statistics(samples, max)["worst"] == 3.0
    assert statistics(samples, min)["worst"] == 1.0


def test_one_sample_has_no_sigma():
    with pytest.raises(MeasureError, match="at least 2"):
        statistics([1.0], max)


# RUN FOLDERS
def test_collect_takes_only_samples(tmp_path):
    values = collect(write_out(tmp_path))
    assert list(values["quadrature", "error_deg", "ss_cold"]) == [1.5, 0.5, 2.5]
    assert list(values["snm", "margin_mv", "ss_hot"]) == [90.0, 95.0, 85.0]
    assert list(values["snm", "rsnm_h_mv", "ss_cold"]) == [150.0, 110.0, 130.0]


def test_report_and_histogram(tmp_path):
    out = write_out(tmp_path / "out")
    markdown, plot = tmp_path / "monte_carlo.md", tmp_path / "quadrature_mc.png"
    assert main([str(out), str(markdown), str(plot), "--command", "make monte_carlo"]) == 0
    text = markdown.read_text()
    assert "| quadrature.error_deg | ss_cold | 3 | 1.500 | 1.000 | 2.500 | deg |" in text
    assert "| snm.margin_mv | ss_cold | 3 | 100.000 | 20.000 | 80.000 | mV |" in text
    assert "schematic" in text
    assert plot.read_bytes()[:4] == b"\x89PNG"


def test_missing_figure_fails(tmp_path):
    out = write_out(tmp_path)
    (out / "spec" / "snm" / "ss_hot_sample_2" / "post.log").write_text("rsnm_h_mv = 120\n")
    with pytest.raises(MeasureError, match="ss_hot_sample_2: snm printed no margin_mv"):
        collect(out)


def test_garbled_figure_fails(tmp_path):
    out = write_out(tmp_path)
    shutil.copy(CASES / "monte_carlo_garbled_post.log", out / "spec" / "quadrature" / "ss_cold_sample_1" / "post.log")
    with pytest.raises(MeasureError, match="not a number"):
        collect(out)


def test_missing_corner_fails(tmp_path):
    out = write_out(tmp_path, errors={"ss_cold": ERRORS["ss_cold"]}, margins={"ss_cold": MARGINS["ss_cold"]})
    with pytest.raises(MeasureError, match="no sample runs at ss_hot"):
        collect(out)
    assert main([str(out), str(tmp_path / "a.md"), str(tmp_path / "a.png")]) == 2
    assert not (tmp_path / "a.md").exists()


def test_missing_folder_fails(tmp_path):
    with pytest.raises(MeasureError):
        collect(tmp_path / "none")


def test_snm_alone(tmp_path):
    out = write_out(tmp_path / "out")
    shutil.rmtree(out / "spec" / "quadrature")
    markdown, plot = tmp_path / "monte_carlo.md", tmp_path / "quadrature_mc.png"
    assert main([str(out), str(markdown), str(plot), "--benches", "snm"]) == 0
    text = markdown.read_text()
    assert "| snm.margin_mv | ss_hot | 3 | 90.000 | 5.000 | 85.000 | mV |" in text
    assert "quadrature.error_deg" not in text and "no histogram" in text
    assert not plot.exists()
    assert main([str(out), str(markdown), str(plot)]) != 0
