# ---------------------------------------------------------------------------
# test_stacks.py  divider weights and stack pair voltages on known inputs
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from measure import MeasureError, divider_weight
from measure import stacks

TOP = """
.subckt pair a b w vdd
xota a b a b a b out ib vbg w w2 vdd 0 mi_ota
.ends pair
xdut vinp vinn wp vdd pair
xlone in1 in2 in3 in4 in5 in6 out ib vbg wp wn vdd 0 mi_ota w=1
"""


# ------------------------------------------------------------ weights
def high_pass_weight(f, dc, band, corner_hz):
    s = 1j * f / corner_hz
    return (dc + band * s) / (1 + s)


def test_weights_of_a_known_divider():
    f = np.logspace(-4, 4, 9)
    dc, band = divider_weight(f, high_pass_weight(f, 0.21, 0.28, 1.0), 1e-4, 1e4)
    assert dc == pytest.approx(0.21, rel=1e-3)
    assert band == pytest.approx(0.28, rel=1e-3)


def test_weights_keep_their_order():
    f = np.logspace(-4, 4, 9)
    dc, band = divider_weight(f, high_pass_weight(f, 0.30, 0.15, 1.0), 1e-4, 1e4)
    assert dc / band == pytest.approx(2.0, rel=1e-3)


@pytest.mark.parametrize("dc_hz, band_hz", [(2e-4, 1e4), (1e-4, 3e4), (-1.0, 1e4)])
def test_weight_frequency_off_the_sweep_fails(dc_hz, band_hz):
    f = np.logspace(-4, 4, 9)
    with pytest.raises(MeasureError):
        divider_weight(f, np.ones(f.size), dc_hz, band_hz)


def test_garbled_weight_sweep_fails():
    f = np.logspace(-4, 4, 9)
    with pytest.raises(MeasureError):
        divider_weight(f, np.ones(f.size - 1), 1e-4, 1e4)
    with pytest.raises(MeasureError):
        divider_weight(f[::-1], np.ones(f.size), 1e-4, 1e4)
    with pytest.raises(MeasureError):
        divider_weight(f, np.zeros(f.size), 1e-4, 1e4)


# ------------------------------------------------------------ netlist
def test_instances_are_found_through_the_hierarchy():
    found = stacks.instances(TOP.splitlines())
    assert set(found) == {"xdut.xota", "xlone"}
    assert found["xdut.xota"]["in1p"] == "vinp"
    assert found["xdut.xota"]["wp"] == "wp"
    assert found["xdut.xota"]["wn"] == "xdut.w2"
    assert found["xdut.xota"]["vss"] == "0"
    assert found["xlone"]["in3n"] == "in6"


def test_netlist_without_the_cell_fails():
    with pytest.raises(MeasureError):
        stacks.instances(["xa a b res", ".subckt res a b", ".ends"])


def test_instance_with_missing_nodes_fails():
    with pytest.raises(MeasureError):
        stacks.instances(["xbad a b c mi_ota"])


# ------------------------------------------------------------ pair voltages
def settled_cell(path, inputs, wp, wn):
    """Nodes of one cell whose stacks share each input-to-bulk voltage equally over their pairs."""
    nodes = dict(inputs)
    nodes[f"{path}.wp"] = wp
    nodes[f"{path}.wn"] = wn
    ports = {f"in{name}": f"net{name}" for name in stacks.INPUTS}
    ports.update(wp=f"{path}.wp", wn=f"{path}.wn")
    for name in stacks.INPUTS:
        top = inputs[f"net{name}"]
        bulk = wp if name.endswith("p") else wn
        drop = (top - bulk) / 3
        nodes[f"{path}.r{name}_2"] = top - drop
        nodes[f"{path}.r{name}_4"] = top - 2 * drop
    return nodes, {path: ports}


def test_pair_voltages_of_a_known_stack():
    inputs = {f"net{name}": 0.30 for name in stacks.INPUTS}
    inputs["net1p"] = 0.36
    nodes, cells = settled_cell("x", inputs, 0.30, 0.33)
    volts = stacks.pair_voltages(nodes, cells)
    assert volts["x r1p pair 1"] == pytest.approx(0.02)
    assert volts["x r1p pair 3"] == pytest.approx(0.02)
    assert volts["x r2p pair 2"] == pytest.approx(0.0)
    assert volts["x r1n pair 2"] == pytest.approx(-0.01)


def test_missing_inner_node_fails():
    inputs = {f"net{name}": 0.30 for name in stacks.INPUTS}
    nodes, cells = settled_cell("x", inputs, 0.30, 0.30)
    del nodes["x.r3n_4"]
    with pytest.raises(MeasureError):
        stacks.pair_voltages(nodes, cells)
