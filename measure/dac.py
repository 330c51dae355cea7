import numpy as np

from . import MeasureError
from .wavefile import read

CODES = 16


def equivalent_currents(sweep_current, sweep_pbias, code_pbias):
    """Current into the pbias diode that gives each code's pbias, from the swept diode's curve.

    pbias falls as the diode current rises, so the swept curve must fall strictly, and every
    code's pbias must lie inside it.
    """
    current = np.asarray(sweep_current, dtype=float)
    pbias = np.asarray(sweep_pbias, dtype=float)
    if current.size < 2 or current.shape != pbias.shape:
        raise MeasureError("the diode sweep needs two or more points of current and pbias")
    if (np.diff(current) <= 0).any():
        raise MeasureError("the diode sweep's current does not rise")
    if (np.diff(pbias) >= 0).any():
        raise MeasureError("pbias does not fall as the diode current rises")
    codes = np.asarray(code_pbias, dtype=float)
    outside = (codes > pbias[0]) | (codes < pbias[-1])
    if outside.any():
        first = int(np.flatnonzero(outside)[0])
        raise MeasureError(f"pbias {codes[first]:.4f} V of entry {first} lies outside the sweep, "
                           f"{pbias[-1]:.4f} to {pbias[0]:.4f} V")
    return np.interp(codes, pbias[::-1], current[::-1])


def dac_table(path):
    """Current (A) into the pbias diode at every code, from the DAC bench's data file."""
    data = read(path, ["i-sweep", "pbias_copy", *[f"pbias_{code:02d}" for code in range(CODES)]])
    codes = [data[f"pbias_{code:02d}"].mean() for code in range(CODES)]
    for code in range(CODES):
        if np.ptp(data[f"pbias_{code:02d}"]) > 1e-6:
            raise MeasureError(f"{path}: pbias of code {code} moves with the swept copy")
    currents = equivalent_currents(data["i-sweep"], data["pbias_copy"], codes)
    if (np.diff(currents) <= 0).any():
        raise MeasureError(f"{path}: the DAC current does not rise with the code")
    return currents
