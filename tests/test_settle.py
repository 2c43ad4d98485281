# ---------------------------------------------------------------------------
# test_settle.py  settled-state helpers and headroom on known inputs
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, read_wrdata
from measure import settle
from measure.headroom import least_margin

CASES = Path(__file__).parent / "cases"

STATE = """* Intermediate Transient Solution
* Circuit: * supply_low_settle1
.ic v(iref) = 0.430814
.ic v(xdut.wp1) = 0.2707
.ic v(xdut.wn1) = 0.2901
"""


# ------------------------------------------------------------ node files
def test_node_file_is_read(tmp_path):
    path = tmp_path / "state.ic"
    path.write_text(STATE)
    nodes = settle.read_nodes(path)
    assert nodes == {"iref": 0.430814, "xdut.wp1": 0.2707, "xdut.wn1": 0.2901}


@pytest.mark.parametrize("text", [
    "",
    "* comment only\n",
    ".ic v(a) = 0.1\nv(b) 0.2\n",
    ".ic v(a) = zero\n",
    ".ic v(a) = nan\n",
    ".ic v(a) = -nan\n",
])
def test_garbled_node_file_fails(tmp_path, text):
    path = tmp_path / "state.ic"
    path.write_text(text)
    with pytest.raises(MeasureError):
        settle.read_nodes(path)


def test_missing_node_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        settle.read_nodes(tmp_path / "none.ic")


def test_nodesets_and_holds():
    nodes = {"xdut.wp1": 0.25, "iref": 0.43}
    assert settle.nodeset_lines(nodes) == [".nodeset v(xdut.wp1) = 0.25", ".nodeset v(iref) = 0.43"]
    lines = settle.hold_lines(nodes, ["xdut.wp1"])
    assert lines == ["vhold0 hold0 0 0.25", "rhold0 hold0 lhold0 1e+09", "lhold0 lhold0 xdut.wp1 1e+20"]
    with pytest.raises(MeasureError):
        settle.hold_lines(nodes, ["xdut.wn1"])


# ------------------------------------------------------------ shifts
@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_largest_shift_keeps_its_sign(order):
    settled = {"a": 0.300, "b": 0.300}
    solved = {"a": 0.301, "b": 0.296}
    name, shift = settle.largest_shift(settled, solved, list(order))
    assert name == "b"
    assert shift == pytest.approx(-0.004)


def test_largest_shift_needs_its_nodes():
    with pytest.raises(MeasureError):
        settle.largest_shift({"a": 0.3}, {"b": 0.3}, ["a"])
    with pytest.raises(MeasureError):
        settle.largest_shift({"a": 0.3}, {"a": 0.3}, [])


# ------------------------------------------------------------ time constant
def node_impedance(f, g, c):
    return 1.0 / (g + 2j * math.pi * f * c)


@pytest.mark.parametrize("g, c, tau", [(2e-12, 0.6e-12, 0.3), (1e-13, 0.8e-12, 8.0)])
def test_time_constant_of_a_parallel_node(g, c, tau):
    assert settle.time_constant(1e-3, node_impedance(1e-3, g, c)) == pytest.approx(tau, rel=1e-9)


def test_time_constant_is_frequency_independent_for_rc():
    # the same node read at two frequencies gives the same C/G, not one scaled by f
    a = settle.time_constant(1e-3, node_impedance(1e-3, 2e-12, 0.6e-12))
    b = settle.time_constant(1e-2, node_impedance(1e-2, 2e-12, 0.6e-12))
    assert a == pytest.approx(b, rel=1e-9)


@pytest.mark.parametrize("f, z", [
    (1e-3, 0),
    (1e-3, complex("nan")),
    (1e-3, "garbled"),
    (0, 1e12),
    (-1e-3, 1e12),
    # a negative conductance or a negative capacitance is no bulk node
    (1e-3, 1.0 / (-2e-12 + 2j * math.pi * 1e-3 * 0.6e-12)),
    (1e-3, 1.0 / (2e-12 - 2j * math.pi * 1e-3 * 0.6e-12)),
])
def test_time_constant_refuses_bad_input(f, z):
    with pytest.raises(MeasureError):
        settle.time_constant(f, z)


def test_negative_capacitance_is_told_apart():
    with pytest.raises(settle.NegativeCapacitance):
        settle.time_constant(1e-3, node_impedance(1e-3, 2e-12, -0.6e-12))
    # a negative conductance is no case for the settling record
    with pytest.raises(MeasureError) as caught:
        settle.time_constant(1e-3, node_impedance(1e-3, -2e-12, 0.6e-12))
    assert not isinstance(caught.value, settle.NegativeCapacitance)


# ------------------------------------------------------------ drift of a settling record
def uneven_time(length, points=1000, seed=5):
    """Time points from 0 to length with steps spread over a factor of nine."""
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, size=points)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t * length / t[-1]


@pytest.mark.parametrize("tau, length", [(0.3, 2.0), (3.0, 6.0), (3.0, 0.5)])
@pytest.mark.parametrize("end, amplitude", [
    (0.27, 50e-3),
    (0.27, -50e-3),
    # crosses zero on its way up
    (10e-3, -40e-3),
    (-0.05, 0.2),
])
def test_drift_time_constant_of_an_exponential(tau, length, end, amplitude):
    t = uneven_time(length)
    v = end + amplitude * np.exp(-t / tau)
    assert not settle.flat_tail(t, v)
    assert settle.drift_time_constant(t, v, 5.0) == pytest.approx(tau, rel=1e-4)


@pytest.mark.parametrize("node, tau", [("v(fast)", 0.3), ("v(slow)", 3.0)])
def test_drift_time_constant_of_an_ngspice_record(node, tau):
    t, vectors = read_wrdata(CASES / "rc_settle.txt")
    assert settle.drift_time_constant(t, vectors[node], 5.0) == pytest.approx(tau, rel=1e-3)


def test_drift_time_constant_ignores_a_fast_start():
    # a 20 ms mode is gone from the last half, which the 0.8 s mode sets
    t = uneven_time(4.0)
    v = 0.27 + 30e-3 * np.exp(-t / 0.02) - 3e-3 * np.exp(-t / 0.8)
    assert settle.drift_time_constant(t, v, 5.0) == pytest.approx(0.8, rel=1e-4)


@pytest.mark.parametrize("time_constants", [5.0, 10.0])
def test_flat_record_counts_as_settled(time_constants):
    # 20 ms in a 0.5 s record leaves 37 nV in the last half
    t = uneven_time(0.5)
    v = 0.27 + 5e-3 * np.exp(-t / 0.02) + 0.3e-6 * np.sin(2 * np.pi * t / 0.07)
    assert settle.flat_tail(t, v)
    tau = settle.drift_time_constant(t, v, time_constants)
    assert tau == pytest.approx(0.5 / time_constants, rel=1e-12)


@pytest.mark.parametrize("amplitude", [1e-3, -1e-3])
@pytest.mark.parametrize("shape", ["growing", "steady", "oscillating", "turning"])
def test_record_that_does_not_decay_fails(shape, amplitude):
    t = uneven_time(4.0)
    v = 0.27 + 10 * amplitude * {
        "growing":     np.exp(t / 2.0),
        "steady":      t / 4.0,
        "oscillating": np.exp(-t / 20.0) * np.sin(2 * np.pi * t / 0.7),
        # one exponential, turned back by 2.5 mV over the last eighth
        "turning":     np.exp(-t / 0.8) + 5.0 * np.clip(t - 3.5, 0.0, None),
    }[shape]
    assert not settle.flat_tail(t, v)
    with pytest.raises(MeasureError):
        settle.drift_time_constant(t, v, 5.0)


def test_noise_above_the_flat_limit_fails():
    t = uneven_time(2.0)
    v = 0.27 + np.random.default_rng(11).normal(0.0, 400e-6, t.size)
    with pytest.raises(MeasureError):
        settle.drift_time_constant(t, v, 5.0)


def test_noisy_decay_within_the_fit_limit():
    t = uneven_time(4.0)
    v = 0.27 + 5e-3 * np.exp(-t / 1.5) + np.random.default_rng(11).normal(0.0, 10e-6, t.size)
    assert settle.drift_time_constant(t, v, 5.0) == pytest.approx(1.5, rel=0.05)


def test_garbled_record_fails():
    t = uneven_time(2.0)
    v = 0.27 + 5e-3 * np.exp(-t / 0.3)
    broken = v.copy()
    broken[700] = math.nan
    cases = [
        (t, broken, 5.0),
        (t, v[:-1], 5.0),
        (t[::-1], v, 5.0),
        (t[:10], v[:10], 5.0),
        (t, np.array(["0.27"] * t.size), 5.0),
        (t, v, 0.0),
        (t, v, -5.0),
    ]
    for times, values, time_constants in cases:
        with pytest.raises(MeasureError):
            settle.drift_time_constant(times, values, time_constants)


# ------------------------------------------------------------ headroom
DEVICES = {"pair": ("s1", "d1"), "sink": ("x5", "0")}


@pytest.mark.parametrize("point, device, margin", [
    ({"s1": 0.33, "d1": 0.20, "x5": 0.05}, "sink", 0.05 - 0.1),
    ({"s1": 0.25, "d1": 0.20, "x5": 0.15}, "pair", 0.05 - 0.1),
])
def test_least_margin_picks_either_device(point, device, margin):
    # 4 UT is 0.1 V at 290.1 K
    temp_c = 0.1 / 4 / 8.617333e-5 - 273.15
    name, value = least_margin(point, DEVICES, temp_c)
    assert name == device
    assert value == pytest.approx(margin, abs=1e-9)


def test_least_margin_sign_follows_the_drain():
    # a device with its nodes the wrong way round has a negative voltage, not a margin
    temp_c = 27.0
    name, value = least_margin({"s1": 0.20, "d1": 0.33, "x5": 0.3}, DEVICES, temp_c)
    assert name == "pair"
    assert value < -0.13


def test_least_margin_needs_every_node():
    with pytest.raises(MeasureError):
        least_margin({"s1": 0.3}, DEVICES, 27.0)
    with pytest.raises(MeasureError):
        least_margin({"s1": 0.3}, {}, 27.0)
    with pytest.raises(MeasureError):
        least_margin({"s1": 0.3, "d1": 0.1, "x5": 0.1}, DEVICES, -300.0)
