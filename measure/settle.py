# ==============================================================================
# settle.py
# Settled operating points for the small-signal testbenches
# ==============================================================================

import math
import re

import numpy as np

from .common import MeasureError, positive, worst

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
    if conductance <= 0 or capacitance <= 0:
        raise MeasureError(f"node conductance {conductance:.3g} S and capacitance {capacitance:.3g} F "
                           "must both be positive")
    return capacitance / conductance
