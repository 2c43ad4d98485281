# ==============================================================================
# response.py
# Biquad fit and AC response figures
# ==============================================================================

from typing import NamedTuple

import numpy as np
from scipy.optimize import least_squares

from .common import MeasureError, positive, scale, vector, whole, worst

RESPONSES = ("lp", "bp", "hp", "bs", "ap")


# ------------------------------------------------------------------------------
# Ideal biquad
# ------------------------------------------------------------------------------

def biquad(f, f0, q):
    """The five ideal responses with unity passband gain at frequencies f."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    w0 = 2.0 * np.pi * f0
    d = s**2 + s * w0 / q + w0**2
    return {
        "lp": w0**2 / d,
        "bp": s * w0 / q / d,
        "hp": s**2 / d,
        "bs": (s**2 + w0**2) / d,
        "ap": (s**2 - s * w0 / q + w0**2) / d,
    }


def span(f, f0, low=0.1, high=2.0):
    """Mask of the points of f from low*f0 to high*f0."""
    f = scale("frequency", f, strictly_positive=True)
    f0 = positive("f0", f0)
    low = positive("low", low)
    high = positive("high", high)
    if not low < high:
        raise MeasureError(f"span {low:g} to {high:g} times f0 is empty")

    # The edges get a relative tolerance because wrdata prints nine digits.
    tolerance = 1e-6
    lower = low * f0
    upper = high * f0
    if f[0] > lower * (1 + tolerance) or f[-1] < upper * (1 - tolerance):
        raise MeasureError(f"sweep {f[0]:g} to {f[-1]:g} Hz does not cover "
                           f"{lower:g} to {upper:g} Hz")
    mask = (f >= lower * (1 - tolerance)) & (f <= upper * (1 + tolerance))
    if np.count_nonzero(mask) < 3:
        raise MeasureError(f"{np.count_nonzero(mask)} points from {lower:g} to {upper:g} Hz, "
                           f"at least 3 are needed")
    return mask


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

class BiquadFit(NamedTuple):
    f0: float
    q: float
    error_pct: float
    worst: str


def _responses(f, responses):
    f = scale("frequency", f, minimum=3, strictly_positive=True)
    if not isinstance(responses, dict):
        raise MeasureError("responses must be a dict of lp, bp, hp, bs and ap")
    missing = [name for name in RESPONSES if name not in responses]
    unknown = [name for name in responses if name not in RESPONSES]
    if missing or unknown:
        raise MeasureError(f"responses miss {missing} and hold unknown {unknown}")
    measured = {name: vector(name, values, length=f.size, complex_ok=True)
                for name, values in responses.items()}
    return f, measured


def match_error(f, responses, f0, q):
    """Largest |H_meas - H_ideal| in percent, and the response where it occurs."""
    f, measured = _responses(f, responses)
    ideal = biquad(f, positive("f0", f0), positive("q", q))
    errors = {name: 100.0 * np.max(np.abs(values - ideal[name]))
              for name, values in measured.items()}
    name, error = worst(errors)
    return error, name


# Coarse search for the fit's starts. A railed record has several minima,
# and from one start at its phase crossing the least-squares search ended
# in one or another with the BLAS kernel and thread count (41.1 % or 99.5 %
# on one record). The grid's lowest local minima are refined instead, and
# the best of them is kept.
GRID_PER_DECADE = 48
GRID_Q          = (0.2, 5.0)
STARTS          = 4
REFINE_EVALUATIONS = 2000


def _squared_error(f, measured, f0, q):
    """Summed |H_meas - H_ideal|^2 over every response, for arrays of f0 and q."""
    with np.errstate(over="ignore", invalid="ignore", divide="ignore"):
        ideal = biquad(f, f0[..., np.newaxis], q[..., np.newaxis])
        total = sum(np.sum(np.abs(values - ideal[name]) ** 2, axis=-1) for name, values in measured.items())
    return np.where(np.isfinite(total), total, np.inf)


def _grid(low, high):
    points = max(int(np.ceil(GRID_PER_DECADE * np.log10(high / low))), 1) + 1
    return np.geomspace(low, high, points)


def _starts(f, measured):
    """f0 and Q of the lowest local minima of the squared error on a log grid."""
    f0, q = np.meshgrid(_grid(f[0], f[-1]), _grid(*GRID_Q), indexing="ij")
    errors = _squared_error(f, measured, f0, q)
    rows, columns = errors.shape
    padded = np.pad(errors, 1, constant_values=np.inf)
    lowest = np.isfinite(errors)
    for row in (-1, 0, 1):
        for column in (-1, 0, 1):
            if row or column:
                lowest &= errors <= padded[1 + row:1 + row + rows, 1 + column:1 + column + columns]
    if not np.any(lowest):
        raise MeasureError("the biquad's error is not finite anywhere on the search grid")
    order = np.argsort(errors[lowest], kind="stable")[:STARTS]
    return [(float(f0[lowest][index]), float(q[lowest][index])) for index in order]


def fit_biquad(f, responses):
    """Fit one ideal biquad (f0 and Q) to all five responses at once.

    responses maps lp, bp, hp, bs and ap to complex responses relative to the
    input over the points of f. Returns f0, Q, the largest complex error of any
    response in percent of the passband gain, and the name of that response.

    The squared error is first searched on a log grid of f0 over the sweep
    and of Q from 0.2 to 5. Its four lowest local minima there are refined
    by least squares and the best result is kept, so that one record always
    gives one figure. Where no refinement converges (a record far from any
    biquad), the lowest grid point is kept.
    """
    f, measured = _responses(f, responses)

    def residuals(x):
        # the search may try an f0 or Q far out, where the ideal response
        # overflows; numpy's warnings would print source lines that read
        # like figures ("d = ...") in the testbench's output
        with np.errstate(over="ignore", invalid="ignore", divide="ignore"):
            ideal = biquad(f, np.exp(x[0]), np.exp(x[1]))
            error = np.concatenate([values - ideal[name] for name, values in measured.items()])
        return np.concatenate((error.real, error.imag))

    # Log parameters keep f0 and Q positive without bounds.
    starts = _starts(f, measured)
    best = None
    for start_f0, start_q in starts:
        solution = least_squares(residuals, [np.log(start_f0), np.log(start_q)],
                                 method="lm", xtol=1e-10, ftol=1e-10, max_nfev=REFINE_EVALUATIONS)
        if solution.success and (best is None or solution.cost < best.cost):
            best = solution
    if best is None:
        f0, q = starts[0]
    else:
        f0, q = (float(value) for value in np.exp(best.x))

    error, name = match_error(f, measured, f0, q)
    return BiquadFit(f0, q, error, name)


# ------------------------------------------------------------------------------
# Phase and gain
# ------------------------------------------------------------------------------

def _transfer(f, h):
    f = scale("frequency", f, strictly_positive=True)
    h = vector("response", h, length=f.size, complex_ok=True)
    if np.any(h == 0):
        raise MeasureError("response is zero at some frequency")
    return f, h


def phase_crossing(f, h, degrees=-90):
    """Lowest frequency where the unwrapped phase of h crosses degrees.

    The crossing is interpolated linearly in log f.
    """
    f, h = _transfer(f, h)
    phase = np.degrees(np.unwrap(np.angle(h)))
    offset = phase - float(degrees)

    crossings = np.nonzero(offset[:-1] * offset[1:] <= 0)[0]
    if crossings.size == 0:
        raise MeasureError(f"phase runs from {phase[0]:.1f} to {phase[-1]:.1f} degrees "
                           f"and never crosses {degrees:g}")
    index = int(crossings[0])
    if offset[index] == 0:
        return float(f[index])
    fraction = offset[index] / (offset[index] - offset[index + 1])
    log_f = np.log(f[index]) + fraction * np.log(f[index + 1] / f[index])
    return float(np.exp(log_f))


def gain_ratio_at(f, h, f_x):
    """|h(f_x)| over |h| at the lowest frequency, interpolated in log-log."""
    f, h = _transfer(f, h)
    f_x = positive("f_x", f_x)
    if f_x < f[0] or f_x > f[-1]:
        raise MeasureError(f"{f_x:g} Hz is outside the sweep {f[0]:g} to {f[-1]:g} Hz")
    magnitude = np.abs(h)
    level = np.interp(np.log(f_x), np.log(f), np.log(magnitude))
    return float(np.exp(level) / magnitude[0])


# ------------------------------------------------------------------------------
# Supply rejection
# ------------------------------------------------------------------------------

def worst_rejection_db(f, h, f_max):
    """Smallest -20*log10|h| of a supply-to-output transfer from the lowest
    frequency up to f_max."""
    f, h = _transfer(f, h)
    f_max = positive("f_max", f_max)
    tolerance = 1e-6
    if f[0] > f_max or f[-1] < f_max * (1 - tolerance):
        raise MeasureError(f"sweep {f[0]:g} to {f[-1]:g} Hz does not reach {f_max:g} Hz")
    inside = f <= f_max * (1 + tolerance)
    rejection = -20.0 * np.log10(np.abs(h[inside]))
    return worst(rejection, largest=False)[1]


# ------------------------------------------------------------------------------
# Divider corner
# ------------------------------------------------------------------------------

def divider_corner_hz(f, y, points=3):
    """High-pass corner G/(2*pi*C) of a bulk node from its admittance y = i/v.

    i is the current into the node. G is averaged over the lowest points of the
    sweep and C over the highest.
    """
    f = scale("frequency", f, strictly_positive=True)
    y = vector("admittance", y, length=f.size, complex_ok=True)
    points = whole("points", points)
    if f.size < 2 * points:
        raise MeasureError(f"{f.size} points, {2 * points} are needed")

    omega = 2.0 * np.pi * f
    conductance = float(np.mean(y.real[:points]))
    capacitance = float(np.mean(y.imag[-points:] / omega[-points:]))
    if conductance <= 0:
        raise MeasureError(f"bulk node conductance {conductance:.3g} S is not positive")
    if capacitance <= 0:
        raise MeasureError(f"bulk node capacitance {capacitance:.3g} F is not positive")
    return conductance / (2.0 * np.pi * capacitance)


def divider_weight(f, transfer, dc_hz, band_hz):
    """DC and in-band weight of one divider input on its bulk node.

    transfer is v(bulk)/v(input) over the sweep f; each weight is its magnitude
    at the sweep point within 1 % of the frequency asked for.
    """
    f = scale("frequency", f, strictly_positive=True)
    transfer = vector("transfer", transfer, length=f.size, complex_ok=True)
    weights = []
    for name, target in (("DC", dc_hz), ("in-band", band_hz)):
        target = positive(f"{name} frequency", target)
        index = int(np.argmin(np.abs(np.log(f / target))))
        if abs(f[index] / target - 1) > 0.01:
            raise MeasureError(f"no sweep point near the {name} frequency {target:g} Hz")
        weights.append(float(abs(transfer[index])))
    if weights[1] <= 0:
        raise MeasureError("in-band weight is zero")
    return weights[0], weights[1]
