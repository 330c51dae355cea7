from pathlib import Path

from measure.dac import CODES, dac_table

from .spice import ngspice

ROOT = Path(__file__).resolve().parents[1]

# DIODE SWEEP
SWEEP_START = "2u"
SWEEP_STOP = "80u"
SWEEP_STEP = "0.25u"


def deck(header, netlist, vdd):
    """Every code on its own bias_dac, beside a copy whose diode current is swept."""
    lines = [
        "Edequa DAC bench: the current into the pbias diode at every trim code",
        f".include {header}",
        f".include {netlist}",
        f"vdd vdd 0 {vdd}",
        "",
        "* ONE DAC PER CODE",
        "* Each has its own reference drawn from vdd with 5 MOhm beside it, as in the ring benches.",
    ]
    for code in range(CODES):
        bits = [f"t{code}_{bit}" for bit in range(4)]
        lines += [
            f"iref{code} vdd iref{code} 10u",
            f"rref{code} vdd iref{code} 5Meg",
            *[f"rt{code}_{bit} {name} {'vdd' if code >> bit & 1 else 0} 1k" for bit, name in enumerate(bits)],
            f"xdac{code} iref{code} {' '.join(bits)} pbias_{code:02d} nbias_{code:02d} vdd 0 bias_dac",
        ]
    lines += [
        "",
        "* SWEPT COPY",
        "* The copy's reference is off, so isweep alone sets its diode current.",
        "xcopy 0 0 0 0 0 pbias_copy nbias_copy vdd 0 bias_dac",
        "isweep pbias_copy 0 dc 0",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc isweep {SWEEP_START} {SWEEP_STOP} {SWEEP_STEP}",
        "wrdata dac.dat v(pbias_copy) " + " ".join(f"v(pbias_{code:02d})" for code in range(CODES)),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def simulate(directory, header, netlist, vdd):
    """Current into the pbias diode (A) at codes 0 to 15, and CPU seconds."""
    seconds = ngspice(directory, "dac", deck(header, netlist, vdd))
    return dac_table(directory / "dac.dat"), seconds
