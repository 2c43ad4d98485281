# ---------------------------------------------------------------------------
# test_settle.py  settled-state helpers and headroom on known inputs
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from measure import MeasureError
from measure import settle
from measure.headroom import least_margin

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
