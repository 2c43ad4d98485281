#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# make_railed_response.py  writes the railed five-response record
# ---------------------------------------------------------------------------
"""Write railed_response.txt, a generated record for the biquad fit tests.

usage: make_railed_response.py [PATH]

HP, BS and AP follow a biquad of 269 Hz and Q 0.7. LP and BP carry a large
error, as a railed integrator leaves them: they follow a second biquad of
40 Hz and Q 3 at 1.7 times the gain, and LP is turned by a further -1.5 rad.
The squared error of one fitted biquad then has two minima within 0.2 % of
each other (near 236 Hz and 156 Hz) and two more at low f0. Edit this script,
not its output.
"""

import sys
from pathlib import Path

import numpy as np

# tones of the response testbench's low range, odd multiples of 2 Hz, less the
# lowest, which the drift terms share
TONES_HZ = 2.0 * np.array([3, 5, 7, 9, 11, 15, 19, 25, 31, 39, 49, 61, 79, 99, 125, 155, 199, 249, 311,
                           399, 499], dtype=float)

F0_HZ      = 269.0
Q          = 0.7
RAILED_HZ  = 40.0
RAILED_Q   = 3.0
RAILED_GAIN = 1.7
LP_TURN    = -1.5
RESPONSES  = ("lp", "bp", "hp", "bs", "ap")


def biquad(f, f0, q):
    s = 2j * np.pi * f
    w0 = 2 * np.pi * f0
    d = s**2 + s * w0 / q + w0**2
    return {"lp": w0**2 / d, "bp": s * w0 / q / d, "hp": s**2 / d,
            "bs": (s**2 + w0**2) / d, "ap": (s**2 - s * w0 / q + w0**2) / d}


def record():
    responses = biquad(TONES_HZ, F0_HZ, Q)
    railed = biquad(TONES_HZ, RAILED_HZ, RAILED_Q)
    responses["lp"] = RAILED_GAIN * railed["lp"] * np.exp(1j * LP_TURN)
    responses["bp"] = RAILED_GAIN * railed["bp"]
    return responses


def main(path):
    # the layout of a complex wrdata table with wr_singlescale and wr_vecnames
    responses = record()
    names = ["frequency"] + [name for name in RESPONSES for _ in range(2)]
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    for index, f in enumerate(TONES_HZ):
        values = [f]
        for name in RESPONSES:
            values += [responses[name][index].real, responses[name][index].imag]
        lines.append("".join(f"{value: .8e} " for value in values))
    Path(path).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).with_name("railed_response.txt"))
