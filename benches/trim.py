import resource
import sys
from pathlib import Path

from measure.edges import crossings
from measure.trim import (CODES, best_code, measure, settled_candidates, settled_choice, settled_points, sweep_points,
                          whole_periods)
from measure.wavefile import read, time_axis

from .ring import RELEASE_NS, RELTOL, SETTLE_NS, SETTLED_STOP_NS, TRAN_STEP, preset_1100, trim_bits
from .spice import main, ngspice, note, setting

ROOT = Path(__file__).resolve().parents[1]
STOP_NS = 14.0
LONG_STOP_NS = 30.0


def deck(header, netlist, vdd, codes, stop_ns, prefix="code"):
    lines = [
        "Edequa trim sweep over the DAC codes",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'cells' / 'edequa.spice'}",
        f".include {ROOT / 'benches' / 'ring_bench.inc'}",
        f".param release={RELEASE_NS}n",
        "",
        ".control",
        f"option reltol={RELTOL}",
        "set wr_singlescale",
        "set wr_vecnames",
        "",
        "* PRESET 1100",
        *preset_1100(vdd),
    ]
    for code in codes:
        lines += [
            "",
            f"* CODE {code}",
            *trim_bits(code, vdd),
            "save xdut.n1 vdd#branch",
            f"tran {TRAN_STEP} {stop_ns}n",
            "let n1 = v(xdut.n1)",
            "let i_vdd = i(vdd)",
            f"wrdata {prefix}_{code:02d}.dat n1 i_vdd",
            f'echo "code {code}: done"',
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def too_short(directory, vdd, code):
    """True where n1 crossed vdd/2 after release but too few times for a frequency in the short window."""
    path = directory / f"code_{code:02d}.dat"
    data = read(path, ("time", "n1"))
    t = time_axis(path, data)
    release = RELEASE_NS * 1e-9
    if whole_periods(t, data["n1"], vdd, release) is not None:
        return False
    return (crossings(t, data["n1"], vdd / 2, "rise") > release).any()


def simulate(directory, vdd):
    header, netlist = setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST")
    (directory / "info.txt").write_text(f"vdd {vdd}\nrelease_ns {RELEASE_NS}\nstop_ns {STOP_NS}\n")
    for old in [*directory.glob("code_*.dat"), *directory.glob("settled_code_*.dat")]:
        old.unlink()
    ngspice(directory, "run", deck(header, netlist, vdd, range(CODES), STOP_NS))

    # SLOW CODES
    # A code that runs below about 300 MHz shows too few periods in the short window,
    # so it is run again for longer rather than counted as dead.
    slow = [code for code in range(CODES) if too_short(directory, vdd, code)]
    if slow:
        note(f"codes {' '.join(map(str, slow))}: run again to {LONG_STOP_NS} ns")
        ngspice(directory, "slow", deck(header, netlist, vdd, slow, LONG_STOP_NS))

    # SETTLED CANDIDATES
    freqs = sweep_points(directory, report=False)[1]

    # The settled ring is faster than the sweep by up to two codes at the slow corners, so
    # runs are added below or above until the best settled code has a run on each side.
    (directory / "settled.txt").write_text(f"settle_ns {SETTLE_NS}\nstop_ns {SETTLED_STOP_NS}\n")
    codes = settled_candidates(best_code(freqs))
    for attempt in range(CODES):
        ngspice(directory, f"settled_{attempt}", deck(header, netlist, vdd, codes, SETTLED_STOP_NS, "settled_code"))
        codes = settled_choice(settled_points(directory, vdd, report=False))[1]
        if not codes:
            break

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    note(f"ngspice: {usage.ru_utime + usage.ru_stime:.1f} CPU seconds")


def bench():
    directory = Path(setting("SIGNOFF_DIR"))
    vdd = float(setting("SIGNOFF_VDD"))
    simulate(directory, vdd)
    for key, text in measure(directory):
        print(f"{key} = {text}")


if __name__ == "__main__":
    sys.exit(main("benches.trim", bench))
