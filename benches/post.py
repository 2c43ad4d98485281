#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# post.py  figures from the testbench data files
# ---------------------------------------------------------------------------
"""Figures of the testbenches, read in their run folder ($SIGNOFF_DIR) and printed as name = value."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import measure  # noqa: E402
from gen_tones import BASE_HZ, MULTIPLES  # noqa: E402  the tones that benches/tones.spi drives
from measure import loop, stacks  # noqa: E402
from measure.headroom import least_margin  # noqa: E402

RANGES = {"low": 100.0, "high": 1000.0}
OUTPUTS = ("lp", "hp", "bp", "bs", "ap")


def folder():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def show(name, value):
    print(f"{name} = {value:.6g}")


def op_offsets(path, band):
    """Print each output's operating point against VCM, so that a wrong solution shows."""
    _, data = measure.read_wrdata(path)
    for name in OUTPUTS:
        show(f"op_{name}_{band}_mv", 1000 * float(data[f"v({name})"][0] - data["v(vcm)"][0]))


# ------------------------------------------------------------ response

# Tones are read up to five times the nominal f0, which holds the match
# window (to 2 f0) for an f0 up to 2.5 times nominal. The low range's record
# steps too coarsely for the tones above (design note 47).
READ_UP_TO_F0 = 5.0


def responses(path, base, nominal):
    """Tone frequencies and the five transfers from the multitone record."""
    t, data = measure.read_wrdata(path)
    tones = base * np.array(MULTIPLES, dtype=float)
    tones = tones[tones <= READ_UP_TO_F0 * nominal]
    phasor = {name: measure.tone_phasors(t, values, tones, base) for name, values in data.items()}
    vin = phasor["v(vinp)"] - phasor["v(vinn)"]
    # the lowest tone has one period in the window and shares it with the drift terms
    return tones[1:], {name: ((phasor[f"v({name})"] - phasor["v(vcm)"]) / vin)[1:] for name in OUTPUTS}


def response(bands=RANGES):
    """f0, Q and the match error of each range, and the f0 ratio.

    A range whose record gives no Q or fit (a mismatch sample that rails, say)
    prints why and leaves those figures out, so that the rows that read them
    fail as not measured, while f0 and the ratio still come from the record.
    """
    f0 = {}
    errors = {}
    for band in bands:
        nominal = RANGES[band]
        # tone_scale in benches/response.sp is 1 in the low range and 10 in the high
        f, h = responses(folder() / f"response_{band}.txt", BASE_HZ * nominal / 100, nominal)
        try:
            f0[band] = measure.phase_crossing(f, h["lp"], -90.0)
        except measure.MeasureError as error:
            # LP short of -90 degrees in the tone range: f0 of one biquad fitted
            # to the five responses over every tone
            print(f"{band} range: {error}; f0 from one biquad fitted over every tone")
            try:
                fitted = measure.fit_biquad(f, h).f0
            except measure.MeasureError as error:
                print(f"{band} range: no f0: {error}")
                continue
            if not f[0] <= fitted <= f[-1]:
                # the record tells nothing of an f0 outside its tones
                print(f"{band} range: no f0: the fit gives {fitted:g} Hz, outside the tones")
                continue
            f0[band] = fitted
        show(f"f0_{band}_hz", f0[band])
        try:
            window = measure.span(f, f0[band], 0.1, 2.0)
            # the DC gain is read at the lowest tone in the window, near f0/8, where the
            # ideal low-pass is within 0.1 % of its DC gain and the record has settled
            q = measure.gain_ratio_at(f[window], h["lp"][window], f0[band])
            fit = measure.fit_biquad(f[window], {name: h[name][window] for name in OUTPUTS})
        except measure.MeasureError as error:
            print(f"{band} range: no Q and no match error: {error}")
            continue
        show(f"q_{band}", q)
        show(f"match_error_{band}_pct", fit.error_pct)
        print(f"worst response, {band} range: {fit.worst}")
        errors[band] = fit.error_pct

        # band-stop depth and all-pass error at the tone nearest f0
        at = np.argmin(np.abs(np.log(f / f0[band])))
        show(f"bs_depth_{band}_db", -20 * np.log10(abs(h["bs"][at])))
        show(f"ap_error_{band}_pct", 100 * abs(abs(h["ap"][at]) - 1))
    if len(f0) == 2:
        show("f0_ratio", f0["high"] / f0["low"])
    if len(errors) == len(bands):
        show("match_error_pct", max(errors.values()))
    else:
        print("match_error_pct not given: a range has no match error")


# ------------------------------------------------------------ distortion

def distortion(bands=RANGES):
    thd = {}
    for band in bands:
        f0 = RANGES[band]
        t, data = measure.read_wrdata(folder() / f"distortion_{band}.txt")
        lp = data["v(lp)"] - data["v(vcm)"]
        ap = data["v(ap)"] - data["v(vcm)"]
        last = t >= t[-1] - 2 / (f0 / 10)
        thd[band] = measure.thd_percent(t, lp, f0 / 10, periods=2)
        show(f"thd_{band}_pct", thd[band])
        show(f"lp_dc_{band}_mv", 1000 * float(np.mean(lp[last])))
        show(f"ap_dc_{band}_mv", 1000 * float(np.mean(ap[last])))
    show("thd_pct", measure.worst(thd)[1])


# ------------------------------------------------------------ supply

def supply(bands=RANGES):
    for band in bands:
        op_offsets(folder() / f"supply_{band}_op.txt", band)
        f, data = measure.read_wrdata(folder() / f"supply_{band}.txt", complex_data=True)
        h = data["v(lp)"] - data["v(vcm)"]
        show(f"psr_{band}_db", measure.worst_rejection_db(f, h, 10e3))


# ------------------------------------------------------------ stability

PROBES = {"gm6": ("6", "vi6", "vi"), "gm3": ("3", "hp3", "hp"), "gm4": ("4", "bs4", "bs"),
          "gm5": ("5", "ap5", "ap"), "loop": ("2", "hp", "hp2")}


def stability(bands=RANGES):
    summers, loops = [], []
    for band in bands:
        f0 = RANGES[band]
        op_offsets(folder() / f"stability_{band}_op.txt", band)
        for name, (k, driver, load) in PROBES.items():
            f, volts = measure.read_wrdata(folder() / f"stability_{band}_{k}_v.txt", complex_data=True)
            f_i, amps = measure.read_wrdata(folder() / f"stability_{band}_{k}_i.txt", complex_data=True)
            if not np.array_equal(f, f_i):
                raise ValueError(f"stability runs of probe {k} have different frequency points")
            gain = loop.double_injection(volts[f"v({driver})"], volts[f"v({load})"], amps[f"i(vz{k})"])
            # Without gm3, LP reaches BP at DC through the pseudo-resistors on
            # gm3's bulk node wn3, a positive loop through gm1, so gm3's return
            # ratio starts at 180 degrees while the filter is stable.
            crossing, margin = loop.phase_margin(f, gain, sign_at_dc=name != "gm3")
            show(f"pm_{name}_{band}_deg", margin)
            show(f"fu_{name}_{band}_over_f0", crossing / f0)
            if name == "loop":
                loops.append(margin)
            else:
                # the gm3 probe also closes both integrator loops, so its low-frequency gain is not A0
                if name != "gm3":
                    show(f"a0_db_{name}_{band}", 20 * np.log10(abs(gain[0])))
                summers.append(margin)
    show("summer_pm_deg", min(summers))
    show("loop_pm_deg", min(loops))


# ------------------------------------------------------------ divider

def operating_point(path):
    _, data = measure.read_wrdata(path)
    return {name: float(values[0]) for name, values in data.items()}


WEIGHT_DC_HZ = 1e-4
WEIGHT_BAND_HZ = 1e4


def divider(bands=RANGES):
    corners = []
    for band in bands:
        point = operating_point(folder() / f"divider_{band}_op.txt")
        # each bulk node sits at the mean of its three inputs when nothing leaks
        input_dc = {"wp": (point["v(vinp)"] + 2 * point["v(vcm)"]) / 3,
                    "wn": (point["v(vinn)"] + point["v(vi)"] + point["v(vcm)"]) / 3}
        for side in ("wp", "wn"):
            show(f"bulk_shift_{side}_{band}_mv", 1000 * (point[f"v({side})"] - input_dc[side]))
            f, data = measure.read_wrdata(folder() / f"divider_{band}_{side}.txt", complex_data=True)
            corner = measure.divider_corner_hz(f, 1.0 / data[f"v({side})"])
            show(f"corner_{side}_{band}_hz", corner)
            # wn carries the follower's feedback, so the loop's own conductance adds to
            # its admittance there; the divider's corner is read on wp, the same devices
            if side == "wp":
                corners.append(corner)
        show(f"bulk_split_{band}_mv", 1000 * (point["v(wp)"] - point["v(wn)"]))
        show(f"offset_{band}_mv", 1000 * (point["v(vi)"] - point["v(vinp)"]))

        # weight cell: each input driven alone, read on its own bulk node
        for name in stacks.INPUTS:
            f, data = measure.read_wrdata(folder() / f"divider_{band}_w{name}.txt", complex_data=True)
            bulk = "v(wp1)" if name.endswith("p") else "v(wn1)"
            dc, band_weight = measure.divider_weight(f, data[bulk] / data[f"v(a{name})"],
                                                     WEIGHT_DC_HZ, WEIGHT_BAND_HZ)
            show(f"weight_dc_in{name}_{band}", dc)
            show(f"weight_band_in{name}_{band}", band_weight)
            show(f"weight_ratio_in{name}_{band}", dc / band_weight)
            show("weight_ratio", dc / band_weight)
    show("corner_hz", max(corners))


# ------------------------------------------------------------ ota

# ------------------------------------------------------------ ota

GM_AT_HZ = {"low": 10.0, "high": 100.0}

# Devices meant to be saturated, with the nodes across them; the bottom
# devices of the self-cascodes and the degeneration run in triode by design.
SATURATED = {"XM7c": ("v(xgm.xp7)", "v(xgm.s1)"), "XM8c": ("v(xgm.xp8)", "v(xgm.s2)"),
             "XM1": ("v(xgm.s1)", "v(xgm.d1)"), "XM2": ("v(xgm.s2)", "v(xgm.d2)"),
             "XM5": ("v(xgm.x5)", "0"), "XM5c": ("v(xgm.d5)", "v(xgm.x5)"),
             "XM6": ("v(xgm.x6)", "0"), "XM6c": ("v(out)", "v(xgm.x6)"), "XM9c": ("v(xgm.xp9)", "v(out)")}


def ota(bands=RANGES):
    gm = {}
    for band in bands:
        f0 = RANGES[band]
        f, data = measure.read_wrdata(folder() / f"ota_{band}_gm.txt", complex_data=True)
        # the 10 kOhm source is far below the input's impedance, so 1 V reaches in1p
        gm[band] = float(np.interp(GM_AT_HZ[band], f, np.abs(data["i(vout)"])))
        show(f"gm_{band}_ns", gm[band] * 1e9)

        f, signal = measure.read_wrdata(folder() / f"ota_{band}_signal.txt", complex_data=True)
        f_vdd, supply = measure.read_wrdata(folder() / f"ota_{band}_supply.txt", complex_data=True)
        if not np.array_equal(f, f_vdd):
            raise ValueError("the supply and signal runs of the ota bench have different frequency points")
        show(f"psr_ota_{band}_db", measure.worst_rejection_db(f, supply["i(vout)"] / signal["i(vout)"], 10e3))

        f, noise = measure.read_wrdata(folder() / f"ota_{band}_noise.txt")
        show(f"noise_{band}_uvrms", 1e6 * measure.integrate_noise(f, noise["inoise_spectrum"], 1.0, 2 * f0))

        point = operating_point(folder() / f"ota_{band}_op.txt")
        device, margin = least_margin(point, SATURATED, float(os.environ["SIGNOFF_TEMP"]))
        show(f"vds_margin_{band}_mv", margin * 1e3)
        print(f"least drain-source margin, {band} range: {device}")
    if len(gm) == 2:
        show("gm_ratio", gm["high"] / gm["low"])


# ------------------------------------------------------------ follower

def follower(bands=RANGES):
    """Phase margin of one MI-OTA follower; a run of the drawn cell's row gives one range."""
    for band in bands:
        f, volts = measure.read_wrdata(folder() / f"follower_{band}_v.txt", complex_data=True)
        f_i, amps = measure.read_wrdata(folder() / f"follower_{band}_i.txt", complex_data=True)
        if not np.array_equal(f, f_i):
            raise ValueError("the follower's probe runs have different frequency points")
        gain = loop.double_injection(volts["v(vo)"], volts["v(vi)"], amps["i(vz)"])
        crossing, margin = loop.phase_margin(f, gain)
        name = "pm_deg" if len(bands) == 1 else f"pm_{band}_deg"
        show(name, margin)
        show(f"fu_{band}_over_f0", crossing / RANGES[band])


# ------------------------------------------------------------ benches
# benches/settle.py runs these after its own checks of the settled state;
# the distortion deck's post runs from the command line
BENCHES = {"response": response, "supply": supply, "stability": stability,
           "divider": divider, "ota": ota, "follower": follower}

if __name__ == "__main__":
    {"distortion": distortion}[sys.argv[1]]()


