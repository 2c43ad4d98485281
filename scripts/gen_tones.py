#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gen_tones.py  types out the multitone stimulus of the response testbench
# ---------------------------------------------------------------------------
"""Write benches/tones.spi: the differential multitone drive of benches/response.sp."""

import sys

import numpy as np

from spice_text import write_generated

# tones as odd multiples of the 2 Hz base, low range; the high range is ten
# times. A sum or difference of two odd multiples is even, so no
# second-order product of two tones (the bulk nodes' pseudo-resistors
# rectify) falls on a tone. The lowest tone shares the window with the
# drift terms and is not used; the next, 6 Hz, reaches below f0/10. The
# tones run on to 998 Hz so that a mismatch sample whose f0 lies up to
# five times the nominal still has its -90 degree crossing of LP in the
# record, and up to 499 Hz its 2 f0 window too (design note 34).
MULTIPLES = [1, 3, 5, 7, 9, 11, 15, 19, 25, 31, 39, 49, 61, 79, 99, 125, 155, 199, 249, 311, 399, 499]
BASE_HZ = 2.0
AMPLITUDE = "3m"

# fixed phases keep the crest factor low
PHASES = np.random.default_rng(7).uniform(0, 2 * np.pi, len(MULTIPLES))


def source(name, node, sign):
    terms = [f"cos(2*pi*{m * BASE_HZ:g}*{{tone_scale}}*time+{phase:.4f})" for m, phase in zip(MULTIPLES, PHASES)]
    lines = [f"{name} {node} 0 v = {{vcm}} {sign} {{signal}}*{AMPLITUDE}*("]
    lines += [f"+ {term} +" for term in terms[:-1]] + [f"+ {terms[-1]})"]
    return lines


def main(path):
    write_generated(path, "tones.spi  multitone differential drive", "gen_tones.py", [
        f"Tones at {', '.join(f'{m * BASE_HZ:g}' for m in MULTIPLES)} Hz times tone_scale,",
        f"{AMPLITUDE}V peak on each input, so each tone is {2 * float(AMPLITUDE[:-1]):g} mV peak differential;",
        "the parameter signal (1) scales them, and is 0 while the filter settles.",
    ], [
        *source("bsigp", "sigp", "+"),
        "",
        *source("bsign", "sign", "-"),
        "",
    ])


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "benches/tones.spi")
