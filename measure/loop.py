# ---------------------------------------------------------------------------
# loop.py  loop gain by double injection, phase margin
# ---------------------------------------------------------------------------
"""Loop gain from Middlebrook's double injection at one break point.

The break is a zero-volt source from the driver side a to the load side b.
The voltage run drives that source; the current run injects into b.
"""

import numpy as np


def double_injection(va, vb, i_probe):
    """Loop gain from the voltage run (va, vb) and the current run's probe current.

    i_probe is the current through the zero-volt source from a to b while a
    unit current is injected into b.
    """
    va, vb, i_probe = (np.asarray(x, dtype=complex) for x in (va, vb, i_probe))
    if not (va.shape == vb.shape == i_probe.shape) or va.size == 0:
        raise ValueError("double injection needs three vectors of one length")
    if not np.all(np.isfinite(va) & np.isfinite(vb) & np.isfinite(i_probe)):
        raise ValueError("double injection data holds NaN or infinity")
    tv = -va / vb
    ti = -i_probe / (i_probe + 1.0)
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def phase_margin(f, t, sign_at_dc=True):
    """Crossover frequency and phase margin in degrees of a loop gain t(f).

    The first point where |t| falls through one is taken, interpolated in log f.
    With sign_at_dc, a loop gain that starts near 180 degrees is refused as
    positive feedback. Without it, the start is not judged: a return ratio
    whose remaining network is unstable at DC starts at 180 degrees in a
    stable circuit.
    """
    f = np.asarray(f, dtype=float)
    t = np.asarray(t, dtype=complex)
    if f.size < 2 or f.shape != t.shape or np.any(np.diff(f) <= 0):
        raise ValueError("phase margin needs a rising frequency scale and one gain per point")
    magnitude = np.log(np.abs(t))
    below = np.nonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))[0]
    if below.size == 0:
        raise ValueError("the loop gain never falls through unity in the data")
    k = below[0]
    share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
    crossing = np.exp(np.log(f[k]) + share * (np.log(f[k + 1]) - np.log(f[k])))
    phase = np.unwrap(np.angle(t))
    # negative feedback starts near zero phase; a loop that starts near 180 degrees is positive
    phase = phase - 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    if sign_at_dc and abs(phase[0]) > np.pi / 2:
        raise ValueError("the loop gain starts near 180 degrees: the loop is positive feedback")
    at = phase[k] + share * (phase[k + 1] - phase[k])
    # the margin is read from the phase folded into one turn about -180 degrees
    at = (at + np.pi) % (2 * np.pi) - np.pi
    return crossing, 180.0 + np.degrees(at)
