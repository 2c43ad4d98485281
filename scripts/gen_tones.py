#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gen_tones.py  types out the multitone stimulus of the response testbench
# ---------------------------------------------------------------------------
"""Write benches/tones.spi: the differential multitone drive of benches/response.sp."""

import sys

import numpy as np

from spice_text import write_generated

# tones as multiples of the 4 Hz base, low range; the high range is ten times
MULTIPLES = [1, 2, 3, 4, 5, 7, 10, 15, 20, 25, 30, 40, 50, 70, 100]
BASE_HZ = 4.0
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
