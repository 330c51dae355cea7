"""Alter lines that set the ring's control pins in a bench's .control block.

The trim and self-test benches both drive the sources of benches/ring_bench.inc
(vt0 to vt3 for the trim code, vp1 to vp4 for the preset) from here.
"""


def trim_bits(code, vdd):
    """The four trim-code pins, bit 0 on vt0, high at vdd."""
    return [f"alter vt{bit} dc={vdd if code >> bit & 1 else 0}" for bit in range(4)]


def preset_1100(vdd):
    """Preset 1100, one of the ring's own running states."""
    return [f"alter vp1 dc={vdd}", f"alter vp2 dc={vdd}", "alter vp3 dc=0", "alter vp4 dc=0"]
