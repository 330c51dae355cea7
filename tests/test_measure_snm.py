import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, run
from measure.snm import curve, margin, measure, signed_snm, step_currents

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.0
SWEEP = np.linspace(0, VDD, 1001)


def step(trip, low=0.0):
    return curve(SWEEP, np.where(SWEEP < trip, VDD, low))


def tanh(gain, shift=0.0):
    """Symmetric inverter of small-signal gain gain, trip point moved by shift."""
    return curve(SWEEP, VDD / 2 * (1 - np.tanh(2 * gain / VDD * (SWEEP - VDD / 2 - shift))))


def linear(centre, gain):
    return curve(SWEEP, np.clip(VDD / 2 - gain * (SWEEP - centre), 0, VDD))


def lobes(curve_a, curve_b):
    return [signed_snm(curve_a, curve_b, VDD, lobe) for lobe in (1, 2)]


# KNOWN MARGINS
def test_step_inverters():
    # Trip points tA and tB give lobe 1 = min(tA, vdd - tB) and lobe 2 = min(vdd - tA, tB).
    assert lobes(step(0.40), step(0.45)) == pytest.approx([400, 450], abs=2)


def test_swapped_curves_swap_lobes():
    assert lobes(step(0.45), step(0.40)) == pytest.approx([450, 400], abs=2)


def test_piecewise_linear_inverters():
    # The state is lost when the second inverter leaves its flat region,
    # at (G * min(V1, V2) + max(V1, V2)) / (1 + G).
    gain, width = 4, VDD / 8
    expected = [(gain * min(v1, v2) + max(v1, v2)) / (1 + gain) * 1e3 for v1, v2 in [(0.45 - width, 0.5 - width), (0.55 - width, 0.5 - width)]]
    assert lobes(linear(0.45, gain), linear(0.50, gain)) == pytest.approx(expected, abs=0.5)


def test_tanh_tangency():
    # Symmetric tanh inverters lose a lobe where the loop gain at the state
    # reaches 1, which gives Vn = a - u/k with tanh(u)^2 = 1 - 2/(k vdd).
    k = 8.0
    u = np.arctanh(np.sqrt(1 - 2 / (k * VDD)))
    expected = (VDD / 2 * np.tanh(u) - u / k) * 1e3
    assert expected == pytest.approx(268.4, abs=0.1)
    assert lobes(tanh(4), tanh(4)) == pytest.approx([expected, expected], abs=0.2)


def test_tanh_shift_moves_lobes():
    base = lobes(tanh(4), tanh(4))[0]
    assert lobes(tanh(4, 0.05), tanh(4, -0.05)) == pytest.approx([base + 50, base - 50], abs=0.3)


def test_closed_eye_is_negative():
    # A gain of 0.6 leaves one tie point. Lobe 1 appears once y - x reaches
    # vdd/2, where tanh(k (vdd/4 - Vn)) = 1/2.
    k = 2 * 0.6 / VDD
    expected = (VDD / 4 - np.arctanh(0.5) / k) * 1e3
    assert lobes(tanh(0.6), tanh(0.6)) == pytest.approx([expected, expected], abs=0.3)
    assert expected < -200


def test_write_curve_pair():
    # Copy B pulls x only down to 0.7 V against a trip of 0.5 V in copy A,
    # so the old state 1 needs 200 mV of help to survive.
    assert signed_snm(step(0.5), step(0.5, low=0.7), VDD, 1) == pytest.approx(-200, abs=2)


def test_clipped_lobe_is_noted(capsys):
    flat = curve(SWEEP, 0.6 - 0.1 * SWEEP)
    assert signed_snm(flat, flat, VDD, 1, "flat") == -1000
    assert "flat: lobe 1 absent" in capsys.readouterr().err


def test_margin_sign():
    assert margin(120, 300, 80) == 80
    assert margin(-120, 300, 80) == 80
    assert margin(-120, -300, 80) == -80
    assert margin(120, 300, -50) == -50


def test_rising_curve_is_rejected():
    with pytest.raises(MeasureError, match="does not fall"):
        curve(SWEEP, SWEEP)


# COMMAND LINE
def write_pair(directory, stem, curve_a, curve_b):
    for suffix, (inputs, outputs), name in (("a", curve_a, "v(y)"), ("b", curve_b, "v(x)")):
        np.savetxt(directory / f"{stem}_{suffix}.dat", np.column_stack([inputs, outputs]), header=f"v-sweep {name}", comments="")


def write_code(directory, code, read_trip, write_low, old_lobe):
    """Read margins set by read_trip (tA = tB), write by pulling the old low node down to write_low."""
    write_pair(directory, f"snm_rsnm_h_c{code}", step(read_trip), step(read_trip))
    write_pair(directory, f"snm_rsnm_l_c{code}", step(0.5), step(0.5))
    weak = [step(0.5), step(0.5, low=write_low)]
    write_pair(directory, f"snm_wsnm_c{code}", *(weak if old_lobe == 1 else weak[::-1]))


def write_run(directory, codes, old_lobe=1):
    directory.mkdir(exist_ok=True)
    keys = "".join(f"code{index} {code}\n" for index, code in enumerate(codes))
    (directory / "info.txt").write_text(f"vdd {VDD}\n{keys}write_old_lobe {old_lobe}\n")
    for code, (read_trip, write_low) in codes.items():
        write_code(directory, code, read_trip, write_low, old_lobe)
    return directory


def figures(directory, capsys):
    status = run("measure.snm", measure, ["snm", str(directory)])
    out, err = capsys.readouterr()
    return status, dict(line.split(" = ") for line in out.splitlines()), err


@pytest.mark.parametrize("worst, old_lobe", [(5, 1), (12, 1), (12, 2)])
def test_worst_code(tmp_path, capsys, worst, old_lobe):
    # rsnm_h = min(trip, 1 - trip) and wsnm = write_low - 0.5, giving
    # margins of 350, 300 and 250 mV before the worst code drops to 100 mV.
    codes = {5: (0.35, 0.85), 9: (0.45, 0.8), 12: (0.40, 0.75)}
    codes[worst] = (0.5, 0.6)
    status, values, err = figures(write_run(tmp_path / "run", codes, old_lobe), capsys)
    assert status == 0, err
    assert values["worst_code"] == str(worst)
    assert float(values["wsnm_mv"]) == pytest.approx(100, abs=2)
    assert float(values["rsnm_h_mv"]) == pytest.approx(500, abs=2)
    assert float(values["margin_mv"]) == pytest.approx(100, abs=2)
    assert err.count("code ") == 3


@pytest.mark.parametrize("old_lobe", [1, 2])
def test_failed_write_gives_negative_margin(tmp_path, capsys, old_lobe):
    directory = write_run(tmp_path / "run", {3: (0.45, 0.3)}, old_lobe)
    status, values, err = figures(directory, capsys)
    assert status == 0, err
    assert float(values["wsnm_mv"]) == pytest.approx(-200, abs=2)
    assert float(values["margin_mv"]) == pytest.approx(-200, abs=2)


@pytest.mark.parametrize("damage", ["missing", "garbled", "three_columns", "no_codes", "bad_lobe"])
def test_bad_input_fails(tmp_path, damage):
    directory = write_run(tmp_path / "run", {5: (0.4, 0.8), 9: (0.45, 0.8)})
    target = directory / "snm_rsnm_l_c9_b.dat"
    if damage == "missing":
        target.unlink()
    elif damage == "garbled":
        target.write_text(target.read_text().replace("e-01", "e-O1", 1))
    elif damage == "three_columns":
        target.write_text("v-sweep v(x) v(y)\n0 1 0\n0.5 0.5 0.5\n1 0 1\n")
    elif damage == "no_codes":
        (directory / "info.txt").write_text(f"vdd {VDD}\nwrite_old_lobe 1\n")
    else:
        (directory / "info.txt").write_text(f"vdd {VDD}\ncode0 5\nwrite_old_lobe 3\n")
    result = subprocess.run([sys.executable, "-m", "measure.snm", str(directory)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert result.stdout == ""
    assert "measure.snm: error:" in result.stderr


# STEP FIGURES
# Stage currents at n1 = vdd/2 as the forcing source reads them: negative where n1 is pulled up.
# The inverter pulls up 150 and down 50 with the latch at +40, so the unit is 100 uA.
STEPS_GUARD = {"up": -190e-6, "down": -(40e-6 - 50e-6), "sink_off": -100e-6, "sink_on": -40e-6,
               "source_on": -220e-6}


def write_steps(path, points):
    path.write_text(f"vdd {VDD}\n" + "".join(f"{name} {value:.6e}\n" for name, value in points.items()))
    return path


def test_step_currents_known(tmp_path):
    step = step_currents(write_steps(tmp_path / "steps_c3.txt", STEPS_GUARD))
    assert step["unit_ua"] == pytest.approx(100)
    assert step["sink"] == pytest.approx(0.6)
    assert step["source"] == pytest.approx(0.3)


def test_step_currents_swapped_pin_reads_negative(tmp_path):
    points = dict(STEPS_GUARD, sink_off=STEPS_GUARD["sink_on"], sink_on=STEPS_GUARD["sink_off"],
                  source_on=STEPS_GUARD["up"] + 30e-6)
    step = step_currents(write_steps(tmp_path / "steps_c3.txt", points))
    assert step["sink"] == pytest.approx(-0.6)
    assert step["source"] == pytest.approx(-0.3)


def test_step_currents_swapped_unit_fails(tmp_path):
    points = dict(STEPS_GUARD, up=STEPS_GUARD["down"], down=STEPS_GUARD["up"])
    with pytest.raises(MeasureError, match="no current unit"):
        step_currents(write_steps(tmp_path / "steps_c3.txt", points))


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_step_currents_bad_file_fails(tmp_path, damage):
    path = write_steps(tmp_path / "steps_c3.txt", STEPS_GUARD)
    text = path.read_text()
    path.write_text(text.replace("sink_on", "sink") if damage == "missing" else text.replace("e-05", "e-O5", 1))
    with pytest.raises(MeasureError):
        step_currents(path)


def write_step_run(directory, base_trip, step_trip, name):
    """One code whose RSNM(L) is min(trip, 1 - trip): the step sweep at step_trip, the baseline at base_trip."""
    directory = write_run(directory, {3: (0.3, 0.8)})
    write_pair(directory, "snm_rsnm_l_c3", step(step_trip), step(step_trip))
    write_pair(directory, "snm_base_rsnm_l_c3", step(base_trip), step(base_trip))
    with open(directory / "info.txt", "a") as info:
        info.write(f"step_{name} 1\n")
    write_steps(directory / "steps_c3.txt", STEPS_GUARD)
    return directory


@pytest.mark.parametrize("name, base_trip, step_trip, shift", [("guard", 0.30, 0.40, 100), ("weak", 0.40, 0.30, 100),
                                                              ("guard", 0.40, 0.30, -100)])
def test_step_shift_and_currents_printed(tmp_path, capsys, name, base_trip, step_trip, shift):
    status, values, err = figures(write_step_run(tmp_path / "run", base_trip, step_trip, name), capsys)
    assert status == 0, err
    assert float(values[f"rsnm_l_{name}_step_mv"]) == pytest.approx(shift, abs=2)
    if name == "guard":
        assert float(values["guard_pulldown_step"]) == pytest.approx(0.6)
        assert float(values["guard_pullup_step"]) == pytest.approx(0.3)
    else:
        assert float(values["weak_pullup_step"]) == pytest.approx(-0.3)


def test_step_at_scan_rail_fails(tmp_path, capsys):
    directory = write_step_run(tmp_path / "run", 0.3, 0.4, "guard")
    write_pair(directory, "snm_rsnm_l_c3", linear(0.5, 0.1), linear(0.5, 0.1))
    status, values, err = figures(directory, capsys)
    assert status != 0
    assert "rail of the scan" in err


def test_missing_step_file_fails(tmp_path, capsys):
    directory = write_step_run(tmp_path / "run", 0.3, 0.4, "weak")
    (directory / "steps_c3.txt").unlink()
    status, values, err = figures(directory, capsys)
    assert status != 0
