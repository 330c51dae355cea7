import math
from pathlib import Path

import numpy as np

TABLES = Path(__file__).resolve().parent / "tables"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
FIRST_LINE = "# Model table written by benches/model.py"


class TableError(ValueError):
    """A model table is missing, garbled or does not cover the point asked for."""


# TABLES
def finite(word):
    number = float(word)
    if not math.isfinite(number):
        raise ValueError(f"{word} is not finite")
    return number


def read_tables(path):
    """The DAC table (codes, currents in A) and the stage table (currents in A, delays in s) of one file."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise TableError(f"{path}: no such model table") from None
    except (OSError, UnicodeDecodeError) as error:
        raise TableError(f"{path}: unreadable ({error})") from None
    lines = text.splitlines()
    if not lines or not lines[0].startswith(FIRST_LINE):
        raise TableError(f"{path}: first line is not '{FIRST_LINE} ...'")

    info, dac, stage = {}, [], []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            if words[0] == "dac" and len(words) == 3:
                dac.append((int(words[1]), finite(words[2]) * 1e-6))
            elif words[0] == "stage" and len(words) == 6:
                stage.append([finite(word) for word in words[1:]])
            elif words[0] in ("corner", "vdd", "temp", "run") and len(words) == 2:
                info[words[0]] = words[1]
            else:
                raise ValueError
        except ValueError:
            raise TableError(f"{path}:{number}: cannot read '{line.strip()}'") from None

    if not dac:
        raise TableError(f"{path}: no dac rows")
    if not stage:
        raise TableError(f"{path}: no stage rows")
    codes = np.array([code for code, _ in dac])
    currents = np.array([current for _, current in dac])
    if (np.diff(codes) <= 0).any() or (np.diff(currents) <= 0).any():
        raise TableError(f"{path}: dac rows must rise in code and in current")
    stage = np.array(stage)
    stage_currents, delays = stage[:, 0] * 1e-6, stage[:, 4] * 1e-12
    if (np.diff(stage_currents) <= 0).any():
        raise TableError(f"{path}: stage rows must rise in current")
    if (delays <= 0).any() or (np.diff(delays) >= 0).any():
        raise TableError(f"{path}: stage delays must be positive and fall as the current rises")
    return {"info": info, "dac": (codes, currents), "stage": (stage_currents, delays)}


def write_tables(path, info, dac_currents, stage_rows):
    """One corner's table; stage_rows start with (current, period, rising delay, falling delay) in A and s.

    The rising and falling delays are kept for reading; the model takes td as a quarter of the
    stage bench's converged period.
    """
    lines = [f"{FIRST_LINE} and read by model/edequa_model.py; generated, do not edit",
             *[f"{key} {value}" for key, value in info.items()],
             "# dac code current_ua",
             *[f"dac {code} {current * 1e6:.4f}" for code, current in enumerate(dac_currents)],
             "# stage current_ua period_ps rise_ps fall_ps td_ps (a quarter of the converged period)",
             *[f"stage {current * 1e6:.4f} {period * 1e12:.2f} {rise * 1e12:.2f} {fall * 1e12:.2f} "
               f"{period / 4 * 1e12:.2f}" for current, period, rise, fall, *_ in sorted(stage_rows)]]
    Path(path).write_text("\n".join(lines) + "\n")


def corner_tables(corner, directory=TABLES):
    if corner not in CORNERS:
        raise TableError(f"no corner '{corner}'; the corners are {', '.join(CORNERS)}")
    return read_tables(Path(directory) / f"{corner}.txt")


# EQUATIONS
def dac_current(tables, code):
    """I(code): starving current, as the current into the DAC's pbias diode, linear between table codes."""
    codes, currents = tables["dac"]
    if not codes[0] <= code <= codes[-1]:
        raise TableError(f"code {code} lies outside the DAC table, codes {codes[0]} to {codes[-1]}")
    return float(np.interp(code, codes, currents))


def stage_delay(tables, current):
    """td(I): one stage's share of the period, linear in 1/I between table points, as C V / I is."""
    currents, delays = tables["stage"]
    tolerance = 1e-4 * currents[-1]
    if not currents[0] - tolerance <= current <= currents[-1] + tolerance:
        raise TableError(f"{current * 1e6:.3f} uA lies outside the stage table, "
                         f"{currents[0] * 1e6:.3f} to {currents[-1] * 1e6:.3f} uA")
    if currents.size == 1:
        return float(delays[0])
    return float(np.interp(-1 / current, -1 / currents, delays))


def frequency_hz(tables, code):
    """f = 1 / (4 td(I(code)))."""
    return 1 / (4 * stage_delay(tables, dac_current(tables, code)))


def frequency_mhz(corner, code):
    """Ring frequency in MHz at a corner and trim code, from the committed model tables."""
    return frequency_hz(corner_tables(corner), code) * 1e-6


def delay_degrees(sigma, period):
    """A delay sigma (s) as a phase sigma in degrees of the period."""
    if period <= 0 or sigma < 0:
        raise ValueError("the period must be positive and the sigma not negative")
    return 360 * sigma / period


def spacing_sigma_deg(stage_sigma, period):
    """Sigma (deg) of one phase spacing from the stage delay's mismatch sigma (s)."""
    # Each spacing is one stage's delay and the four add up to the period, so a spacing's
    # error is its stage's deviation less the mean of the four independent deviations,
    # whose sigma is sqrt(1 - 1/4) of one stage's.
    return delay_degrees(stage_sigma, period) * math.sqrt(3) / 2


def quadrature_error_deg(stage_sigma, period, buffer_sigma=0.0, draws=100_000, seed=1):
    """Mean and sigma of the largest of the four spacing errors (deg), as the quadrature bench reads it.

    Spacing k of the buffered phases is stage k's deviation less the mean of the four, plus
    the delay of buffer k + 1 less that of buffer k.
    """
    rng = np.random.default_rng(seed)
    stages = rng.normal(0.0, delay_degrees(stage_sigma, period), size=(draws, 4))
    buffers = rng.normal(0.0, delay_degrees(buffer_sigma, period), size=(draws, 4))
    spacings = stages - stages.mean(axis=1, keepdims=True) + np.roll(buffers, -1, axis=1) - buffers
    errors = np.abs(spacings).max(axis=1)
    return float(errors.mean()), float(errors.std(ddof=1))


def startup_probability(mean, sigma):
    """Phi(mean / sigma): the normal probability that the SNM margin stays positive."""
    if sigma <= 0:
        raise ValueError("the margin's sigma must be positive")
    return 0.5 * (1 + math.erf(mean / sigma / math.sqrt(2)))
