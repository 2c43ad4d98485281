# ==============================================================================
# settle.py
# Settled operating points for the small-signal testbenches
# ==============================================================================

import math
import re

import numpy as np

from .common import MeasureError, positive, scale, vector, worst
from .transient import mean_between

NODE_LINE = re.compile(r"^\.ic\s+v\(([^)\s]+)\)\s*=\s*(\S+)\s*$", re.I)


# ------------------------------------------------------------------------------
# Node files written by ngspice's wrnodev
# ------------------------------------------------------------------------------

def read_nodes(path):
    """Node voltages from a wrnodev file, as a dict of node name to volts."""
    try:
        text = open(path, encoding="utf-8", errors="strict").read()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: {error}") from None
    nodes = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("*"):
            continue
        match = NODE_LINE.match(line.strip())
        if not match:
            raise MeasureError(f"{path}:{number}: not a node line: {line!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{path}:{number}: bad voltage {match.group(2)!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: voltage is not finite")
        nodes[match.group(1).lower()] = value
    if not nodes:
        raise MeasureError(f"{path}: no node voltages")
    return nodes


def nodeset_lines(nodes):
    return [f".nodeset v({name}) = {value:.9g}" for name, value in nodes.items()]


# ------------------------------------------------------------------------------
# DC hold of the bulk nodes
# ------------------------------------------------------------------------------

# 1 GOhm through 1e20 H: a short for the operating point, and at 1 mHz an
# admittance of 1.6e-18 S, five decades below the bulk node's own.
HOLD_OHM = 1e9
HOLD_HENRY = 1e20


def hold_lines(nodes, targets):
    """Hold networks that pin each target node at its settled voltage for the DC solution."""
    lines = []
    for index, name in enumerate(targets):
        key = name.lower()
        if key not in nodes:
            raise MeasureError(f"bulk node {name} is missing from the settled state")
        lines += [f"vhold{index} hold{index} 0 {nodes[key]:.9g}",
                  f"rhold{index} hold{index} lhold{index} {HOLD_OHM:g}",
                  f"lhold{index} lhold{index} {name} {HOLD_HENRY:g}"]
    return lines


def largest_shift(settled, solved, targets):
    """The target node that moved most between two states, and that move in volts."""
    if not targets:
        raise MeasureError("no bulk nodes to compare")
    shifts = {}
    for name in targets:
        key = name.lower()
        if key not in settled or key not in solved:
            raise MeasureError(f"bulk node {name} is missing from one of the states")
        shifts[name] = solved[key] - settled[key]
    name, _ = worst({key: abs(value) for key, value in shifts.items()})
    return name, shifts[name]


# ------------------------------------------------------------------------------
# Bulk-node time constant
# ------------------------------------------------------------------------------

class NegativeCapacitance(MeasureError):
    """Raised where a node's admittance reads a capacitance that is not positive."""


def time_constant(f, impedance):
    """C/G of a node from its impedance to a unit current at one low frequency.

    The node is taken as G in parallel with C there, so the frequency must lie
    below the other poles of the circuit around it.
    """
    f = positive("frequency", f)
    try:
        z = complex(impedance)
    except (TypeError, ValueError):
        raise MeasureError(f"impedance must be a number, got {impedance!r}") from None
    if not (math.isfinite(z.real) and math.isfinite(z.imag)) or z == 0:
        raise MeasureError("impedance must be finite and non-zero")
    admittance = 1.0 / z
    conductance = admittance.real
    capacitance = admittance.imag / (2 * np.pi * f)
    if conductance <= 0:
        raise MeasureError(f"node conductance {conductance:.3g} S is not positive")
    if capacitance <= 0:
        raise NegativeCapacitance(f"node capacitance {capacitance:.3g} F at {f:g} Hz is not positive")
    return capacitance / conductance


# ------------------------------------------------------------------------------
# Time constant from a settling record
# ------------------------------------------------------------------------------

TAIL_FRACTION = 0.5
TAIL_POINTS   = 12
# Settling runs at a relative tolerance of 1e-3 leave 7.5 uV (tt) to 270 uV
# (slow) of simulator noise, peak to peak, on a settled node of the filter,
# so flat is half the 1 mV of drift that the testbenches accept.
FLAT_V        = 500e-6
WINDOWS       = 12
# rms misfit of the exponential, over the tail's excursion
FIT_LIMIT     = 0.05
# the exponential must fit at least this much better than a straight line,
# or the tail's curvature is too small against its noise to give a tau
CURVATURE     = 0.5
# a longer tau bends the tail by less than 1e-4 of its excursion, which no
# settling run resolves
LONGEST_TAU   = 1000.0


def _tail(t, v):
    t = scale("time", t)
    v = vector("voltage", v, length=t.size)
    start = t[-1] - TAIL_FRACTION * (t[-1] - t[0])
    inside = t >= start
    if np.count_nonzero(inside) < TAIL_POINTS:
        raise MeasureError(f"{np.count_nonzero(inside)} points in the record's last half, "
                           f"at least {TAIL_POINTS} are needed")
    return t, v, start, inside


def flat_tail(t, v):
    """True where the last half of the record stays within FLAT_V (peak to peak)."""
    _, v, _, inside = _tail(t, v)
    return float(np.ptp(v[inside])) <= FLAT_V


def _misfit(times, values, column):
    basis = np.column_stack((np.ones_like(times), column / np.max(np.abs(column))))
    coefficients = np.linalg.lstsq(basis, values, rcond=None)[0]
    return float(np.sqrt(np.mean((values - basis @ coefficients) ** 2)))


def drift_time_constant(t, v, time_constants):
    """Time constant of a node's settling, from its record v(t).

    The last half of the record is fitted with v_end + A*exp(-t/tau). tau
    comes from the means of v over the three thirds of that half, whose
    differences fall by exp(-third/tau) from one to the next.

    A tail flat within FLAT_V has settled, and the record's length over
    time_constants is returned, the longest time constant that still meets
    a settling of that many time constants. MeasureError is raised for a
    tail that grows, turns by more than FLAT_V between two of its twelfths,
    drifts at a steady rate or is noise above FLAT_V, for one that the
    exponential follows no closer than 5 % of its excursion (rms) or no
    better than a straight line, and for a tau of over 1000 record lengths.
    """
    t, v, start, inside = _tail(t, v)
    time_constants = positive("time_constants", time_constants)
    length = float(t[-1] - t[0])
    if flat_tail(t, v):
        return length / time_constants

    # Window means
    width = (t[-1] - start) / WINDOWS
    means = np.array([mean_between(t, v, start + index * width, start + (index + 1) * width)
                      for index in range(WINDOWS)])
    steps = np.diff(means)
    moving = steps[np.abs(steps) > FLAT_V]
    if np.any(moving > 0) and np.any(moving < 0):
        raise MeasureError("the record's last half turns, it does not decay")

    # Decay over the thirds
    thirds = means.reshape(3, -1).mean(axis=1)
    first, second = thirds[1] - thirds[0], thirds[2] - thirds[1]
    if first == 0 or second / first <= 0:
        raise MeasureError("the record's last half does not move one way, it does not decay")
    ratio = second / first
    if ratio >= 1:
        raise MeasureError(f"the record's last third moves {ratio:.3g} times as far as the one before, "
                           "it does not decay")
    tau = -(WINDOWS // 3) * width / math.log(ratio)
    if tau > LONGEST_TAU * length:
        raise MeasureError(f"a time constant of {tau:.3g} s can't be read from a record of {length:.3g} s")

    # Check against the record
    times, values = t[inside] - start, v[inside]
    excursion = float(np.ptp(values))
    exponential = _misfit(times, values, np.expm1(-times / tau))
    line = _misfit(times, values, times)
    if exponential > FIT_LIMIT * excursion:
        raise MeasureError(f"one exponential misses the record's last half by {exponential:.3g} V rms "
                           f"of {excursion:.3g} V")
    if exponential > CURVATURE * line:
        raise MeasureError(f"one exponential fits the record's last half no better than a line "
                           f"({exponential:.3g} V against {line:.3g} V rms)")
    return tau
