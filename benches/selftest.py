import fcntl
import os
import shutil
import subprocess
import sys
from pathlib import Path

from measure.selftest import TRIM_COLUMNS, measure, ring_frequency
from measure.wavefile import read, time_axis

from .ring import RELEASE_NS, RELTOL, SETTLE_NS, SETTLED_STOP_NS, TRAN_STEP, preset_1100, trim_bits
from .spice import BenchError, main, ngspice, note, setting

ROOT = Path(__file__).resolve().parents[1]
VVP = ROOT / "build" / "rtl" / "edequa_selftest.vvp"
HARNESS = ROOT / "benches" / "selftest_cosim.inc"

TARGET_HZ = 500e6
TRIM_STEPS = 4
STOP_TIME = "1.3u"
COSIM_STEP = "15p"

# A guarded ring that halts never settles, and the logic then ends the run by
# its own 48-period watchdog at about 2.45 us. The guarded run is long enough
# for that verdict.
GUARDED_STOP_TIME = "2.6u"


# LOGIC BUILD

def build_logic():
    make = shutil.which("make")
    iverilog = shutil.which("iverilog")
    if make is None or iverilog is None:
        raise BenchError("make and iverilog are needed to build the self-test logic")

    # Corners may run at once, so one build at a time.
    VVP.parent.mkdir(parents=True, exist_ok=True)
    with open(VVP.parent / ".build.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        result = subprocess.run([make, "-f", "rtl/Makefile.inc", f"IVERILOG={iverilog}", "rtl"],
                                cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0 or not VVP.is_file():
        raise BenchError(f"building {VVP.relative_to(ROOT)} failed:\n{result.stdout}{result.stderr}")


# DECKS

def deck_head(title, header, netlist):
    return f"""{title}
.include "{header}"
.include "{netlist}"
.include "{ROOT}/cells/edequa.spice"
.include "{ROOT}/benches/ring_bench.inc"
.param release={RELEASE_NS}n
"""


def pin_settings(code, vdd, guard):
    lines = trim_bits(code, vdd) + preset_1100(vdd)
    lines.append(f"alter vg dc={vdd if guard else 0}")
    return "\n".join(lines)


def trim_deck(code, vdd, header, netlist):
    return deck_head(f"Edequa self-test trim step at code {code}", header, netlist) + f"""
.control
option reltol={RELTOL}
{pin_settings(code, vdd, guard=False)}
save v(xdut.n1)
tran {TRAN_STEP} {SETTLED_STOP_NS}n
set wr_singlescale
set wr_vecnames
wrdata trim_trace.txt v(xdut.n1)
quit
.endc
.end
"""


def selftest_deck(code, vdd, guard, header, netlist):
    stop_time = GUARDED_STOP_TIME if guard else STOP_TIME
    title = f"Edequa self-test at code {code}, guard {'on' if guard else 'off'}"
    outputs = " ".join(f"count{bit}" for bit in range(8))
    count_traces = " ".join(f"v(count{bit})" for bit in range(8))
    return deck_head(title, header, netlist) + f""".include selftest_cosim.inc

* SELF-TEST PINS
* The reference has 200 ps edges, and every pin comes through 1 kOhm.
vclk_ref clk_refs 0 pulse(0 {{vdd}} 0 200p 200p 24.8n 50n)
rclk_ref clk_refs clk_ref 1k
vreset resets 0 pwl(0 {{vdd}} 4n {{vdd}} 4.2n 0 10n 0 10.2n {{vdd}})
rreset resets st_rst_n 1k
vstart starts 0 pwl(0 0 20n 0 20.2n {{vdd}})
rstart starts st_start 1k

* LOGIC
* A kit buffer stands in for the input gate of the synthesised logic on st_clk.
xclock_load clock_load st_clk vdd 0 sg13g2_buf_1
xselftest st_clk clk_ref st_start st_rst_n guard {outputs} done pass vdd 0 selftest_cosim

.control
option reltol={RELTOL}
{pin_settings(code, vdd, guard)}
save v(st_start) v(st_clk) v(done) v(pass) {count_traces}

* ANALOG STEP CONTROL
* With any XSPICE A device ngspice lowers trtol from 7 to 1 for the whole circuit, which
* halves the ring's time step. The bridges and d_cosim integrate nothing, so trtol stays 7.
* The step cap of 15 ps must bind nearly everywhere: where the step control rejects a step
* after the logic has advanced, the Icarus shim reports a time reversal and the run is void.
set xtrtol=7

* STOP AT ST_DONE
* The run goes on for 2 ns after st_done so that st_pass, which rises with it, has settled.
stop when v(done) > {vdd / 2}
tran {COSIM_STEP} {stop_time}
let last = length(time) - 1
if v(done)[last] > {vdd / 2}
  let resume_until = time[last] + 2n
  delete all
  stop when time > $&resume_until
  resume
end

set wr_singlescale
set wr_vecnames
wrdata selftest_trace.txt v(st_start) v(st_clk) v(done) v(pass) {count_traces}
quit
.endc
.end
"""


# SIMULATION

def simulate(folder, deck, vdd):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "info.txt").write_text(f"vdd {vdd}\n")
    cpu = ngspice(folder, "run", deck)
    note(f"{folder.name}: {cpu:.1f} CPU seconds")


def trim_frequency(code, vdd, directory, header, netlist):
    folder = directory / f"trim_code_{code:02d}"
    simulate(folder, trim_deck(code, vdd, header, netlist), vdd)
    path = folder / "trim_trace.txt"
    data = read(path, TRIM_COLUMNS)
    frequency = ring_frequency(time_axis(path, data), data["xdut.n1"], vdd, SETTLE_NS * 1e-9)
    note(f"trim search: code {code} at {frequency / 1e6:.1f} MHz")
    return frequency


def trim_search(vdd, directory, header, netlist):
    """Binary search over the 16 codes in four runs, then the measured code nearest the target."""
    low, high = 0, 15
    measured = {}
    for _ in range(TRIM_STEPS):
        code = (low + high + 1) // 2
        measured[code] = trim_frequency(code, vdd, directory, header, netlist)
        if measured[code] < TARGET_HZ:
            low = code
        else:
            high = code - 1
    if not any(measured.values()):
        raise BenchError("the ring did not run at any code of the trim search")
    code = min(measured, key=lambda key: abs(measured[key] - TARGET_HZ))
    return code, measured[code]


def self_test(code, vdd, guard, directory, header, netlist):
    folder = directory / ("selftest_guarded" if guard else "selftest")
    folder.mkdir(parents=True, exist_ok=True)
    harness = HARNESS.read_text()
    if f'sim_args=["{VVP.name}"]' not in harness:
        raise BenchError(f"{HARNESS.name} no longer names {VVP.name} in the run folder")
    shutil.copy(VVP, folder / VVP.name)
    shutil.copy(HARNESS, folder / HARNESS.name)
    simulate(folder, selftest_deck(code, vdd, guard, header, netlist), vdd)
    return dict(measure(folder))


def bench():
    directory = Path(setting("SIGNOFF_DIR"))
    header = setting("SIGNOFF_HEADER")
    netlist = setting("SIGNOFF_NETLIST")
    vdd = float(setting("SIGNOFF_VDD"))
    build_logic()

    guard_steps = int(float(os.environ.get("SIGNOFF_GUARD_STEPS", "0")))
    if guard_steps not in (0, 1):
        raise BenchError(f"the self-test runs with 0 or 1 guard steps, not {guard_steps}")

    code, frequency = trim_search(vdd, directory, header, netlist)
    print(f"code = {code}")
    print(f"trim_freq_mhz = {frequency / 1e6:.1f}", flush=True)

    # The guarded run is judged on its own verdict and prints under its own names.
    figures = self_test(code, vdd, guard_steps == 1, directory, header, netlist)
    suffix = "_guarded" if guard_steps else ""
    print(f"count{suffix} = {figures['count']}")
    print(f"done{suffix}_ns = {figures['done_ns']}")
    print(f"pass{suffix} = {figures['pass']}")
    print(f"clock{suffix}_mhz = {figures['clock_mhz']}")


if __name__ == "__main__":
    sys.exit(main("benches.selftest", bench))
