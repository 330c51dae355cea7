import sys

import numpy as np

from . import MeasureError, run
from .wavefile import read, read_info

TARGET = 500e6  # Hz
STAGE_DELAY = 1 / (4 * TARGET)  # a quarter period at 500 MHz
WHITE_FREQUENCY = 1e9  # Hz, above the flicker corner
EDGES_PER_PERIOD = 4


def edge_jitter(density, current, delay=STAGE_DELAY):
    """Rms timing error of one edge, from a white noise current density in A/sqrt(Hz).

    The noise charge collected over the edge, with one-sided density S, has a variance
    S x delay / 2, and the edge moves by that charge over the charging current.
    """
    if current <= 0 or density <= 0 or delay <= 0:
        raise MeasureError("noise density, current and delay must be positive")
    return np.sqrt(density**2 * delay / 2) / current


def flicker_corner(frequency, density, white):
    """Lowest frequency above which the noise power stays within twice its white level."""
    above = density**2 > 2 * white**2
    if not above.any():
        return frequency[0]
    last = np.flatnonzero(above)[-1]
    if last + 1 >= frequency.size:
        raise MeasureError("the noise never falls to its white level within the sweep")
    return frequency[last + 1]


def measure(directory):
    info = read_info(directory / "info.txt", ("vdd", "code", "current_a"))
    data = read(directory / "noise.dat", ("frequency", "density"))
    frequency, density = data["frequency"], data["density"]
    if np.any(np.diff(frequency) <= 0) or frequency[0] > WHITE_FREQUENCY or frequency[-1] < WHITE_FREQUENCY:
        raise MeasureError(f"{directory / 'noise.dat'}: frequencies must rise through {WHITE_FREQUENCY:.0e} Hz")

    white = float(np.exp(np.interp(np.log(WHITE_FREQUENCY), np.log(frequency), np.log(density))))
    current = abs(info["current_a"])
    edge = edge_jitter(white, current)
    return [
        ("current_ua", f"{current * 1e6:.2f}"),
        ("noise_pa_rthz", f"{white * 1e12:.3f}"),
        ("flicker_corner_mhz", f"{flicker_corner(frequency, density, white) / 1e6:.2f}"),
        ("edge_jitter_fs", f"{edge * 1e15:.1f}"),
        ("period_jitter_fs", f"{edge * np.sqrt(EDGES_PER_PERIOD) * 1e15:.1f}"),
    ]


if __name__ == "__main__":
    sys.exit(run("measure.jitter", measure))
