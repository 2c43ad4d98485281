#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# dynamic_range.py  LP dynamic range in the low range
# ---------------------------------------------------------------------------
"""Command bench: output noise by .noise from a settled state, then the 1 %-THD input level by transients."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import measure  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import settle  # noqa: E402

F0 = 100.0
F_SIGNAL = F0 / 10
# from the settled state the filter and its bulk nodes settle within two
# periods at every corner, and THD is read over the last two
PERIODS = 4


def folder():
    return Path(os.environ["SIGNOFF_DIR"])


def output_noise():
    """LP noise from 1 Hz to 2 f0, by .noise about the settled state of the low range."""
    deck = folder() / "noise_deck.sp"
    deck.write_text("\n".join([
        "* dynamic range, output noise",
        f".include {ROOT / 'benches' / 'fixture.spi'}",
        "vdd vdd 0 {vdd}",
        "vsigp sigp 0 dc {vcm} ac 1",
        "vsign sign 0 dc {vcm}",
        ".control",
        "noise v(lp,vcm) vsigp dec 40 1 300",
        "setplot previous",
        "wrdata noise.txt onoise_spectrum",
        ".endc",
        ".end",
        "",
    ]))
    circuit, control = settle.split_deck(deck)
    state = settle.settle_band("noise", "low", circuit, control)
    f, data = measure.read_wrdata(folder() / "noise.txt")
    return measure.integrate_noise(f, data["onoise_spectrum"], 1.0, 2 * F0), state


def transient(amplitude, index, state):
    """THD and fundamental rms of LP for a differential input of the given peak, from the settled state."""
    half = amplitude / 2
    name = f"tran{index}"
    # the fixture's power-up ramps are left out, as in the settling runs
    fixture = settle.constant(settle.expanded(ROOT / "benches", f".include {ROOT / 'benches' / 'fixture.spi'}"))
    settle.run(name, fixture + [
        "vdd vdd 0 dc {vdd}",
        f"vsigp sigp 0 sin({{vcm}} {half:.6g} {F_SIGNAL:g} 0 0 0)",
        f"vsign sign 0 sin({{vcm}} {half:.6g} {F_SIGNAL:g} 0 0 180)",
        f".include {state}",
    ], [
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(lp) v(vcm)",
        f"tran {1 / F_SIGNAL / 400:g} {PERIODS / F_SIGNAL:g} 0 50u",
        f"wrdata {name}.txt v(lp) v(vcm)",
    ], f"{amplitude * 1e3:.4g} mVpk differential at {F_SIGNAL:g} Hz, {PERIODS} periods")
    t, data = measure.read_wrdata(folder() / f"{name}.txt")
    lp = data["v(lp)"] - data["v(vcm)"]
    window = t >= t[-1] - 2 / F_SIGNAL
    tone = measure.tone_rms(t[window], lp[window], F_SIGNAL)
    return measure.thd_percent(t, lp, F_SIGNAL, periods=2), tone


def main():
    sys.stdout.reconfigure(line_buffering=True)
    noise, state = output_noise()
    print(f"noise_lp_uvrms = {noise * 1e6:.6g}")

    tones = {}

    def thd_of(amplitude):
        thd, tone = transient(amplitude, len(tones) + 1, state)
        tones[amplitude] = tone
        print(f"thd at {amplitude * 1e3:.4g} mVpk differential: {thd:.4g} %")
        return thd

    # In a tt run THD read 0.64 % at 100 mVpp and 0.39 % at 125 mVpp: below about
    # 150 mVpp the record's residue, not the filter, sets it and it does not rise
    # with level, so the search starts at 160 mVpp.
    level, tried = measure.level_at_thd(thd_of, 0.08, 0.3, target=1.0, evaluations=4)
    amplitudes = np.array(sorted(tones))
    out_rms = np.interp(np.log(level), np.log(amplitudes), [tones[a] for a in amplitudes])
    print(f"thd1_input_mvpp = {2 * level * 1e3:.6g}")
    print(f"lp_rms_at_thd1_mv = {out_rms * 1e3:.6g}")
    print(f"dr_low_db = {20 * np.log10(out_rms / noise):.6g}")


if __name__ == "__main__":
    main()
