#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# follower_dc.py  settled static gain of the input follower
# ---------------------------------------------------------------------------
"""Command bench: the follower settled at +50 mV and at -50 mV, low range."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import settle  # noqa: E402
from post import folder, operating_point, show  # noqa: E402

LEVELS = {"pos": 0.05, "neg": -0.05}


def main():
    sys.stdout.reconfigure(line_buffering=True)
    circuit, control = settle.split_deck(ROOT / "benches" / "follower_dc.sp")
    points = {}
    for case, volts in LEVELS.items():
        lines = [f".param vdiff={volts:g}" if line.startswith(".param vdiff=") else line for line in circuit]
        settle.settle_band(f"follower_dc_{case}", "low", lines, [line.replace("{case}", case) for line in control])
        points[case] = operating_point(folder() / f"follower_dc_{case}_op.txt")

    def differential(point, first, second):
        return point[f"v({first})"] - point[f"v({second})"]

    out = {case: differential(point, "vi", "vcm") for case, point in points.items()}
    into = {case: differential(point, "vinp", "vinn") for case, point in points.items()}
    show("gain_error_pct", 100 * ((out["pos"] - out["neg"]) / (into["pos"] - into["neg"]) - 1))
    show("offset_mv", 1000 * (out["pos"] + out["neg"]) / 2)


if __name__ == "__main__":
    main()
