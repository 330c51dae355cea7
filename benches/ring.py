# TRIM DEFAULT
# The code that gives 500 MHz at tt on the extracted core.
TRIM_DEFAULT = 5

# RUN TIMING
# Every command bench releases the ring from preset 1100 at RELEASE_NS. The bias settles
# within about 50 ns of release (tt, schematic), so a settled frequency is timed from
# SETTLE_NS to SETTLED_STOP_NS.
RELEASE_NS = 1.0
SETTLE_NS = 60.0
SETTLED_STOP_NS = 80.0

# TOLERANCE
# The trim bench and the self-test's search runs judge the ring by its frequency alone, so they
# take ngspice's default reltol of 1e-3 with a 20 ps step cap. Against 1e-4 and 10 ps this moves
# the frequency by about 0.1% (doc/cpu.md).
TRAN_STEP = "20p"
RELTOL = "1e-3"


# PIN ALTER LINES
# These drive the sources of benches/ring_bench.inc from a .control block.
def trim_bits(code, vdd):
    """The four trim-code pins, bit 0 on vt0, high at vdd."""
    return [f"alter vt{bit} dc={vdd if code >> bit & 1 else 0}" for bit in range(4)]


def preset_1100(vdd):
    """Preset 1100, one of the ring's own running states."""
    return [f"alter vp1 dc={vdd}", f"alter vp2 dc={vdd}", "alter vp3 dc=0", "alter vp4 dc=0"]
