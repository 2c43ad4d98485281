# ---------------------------------------------------------------------------
# test_loop.py  double injection and phase margin on known loops
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from measure.loop import double_injection, phase_margin


def two_pole(f, a0=1000.0, p1=10.0, p2=2e4):
    s = 2j * np.pi * f
    return a0 / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))


def injected(t, z_driver, z_load):
    """Voltage and current runs on a loop with a transconductor of gain t.

    The driver is a voltage -t*vb behind z_driver, the load is z_load to ground.
    """
    # voltage run: va - vb = 1, va = -t vb + z_driver i, i = vb / z_load
    vb = -1.0 / (1 + t + z_driver / z_load)
    va = vb + 1.0
    # current run: node a = b; unit current into b splits
    # v = -t v + z_driver i_d  (i_d into driver from a), v = z_load i_l, i_d + i_l = 1
    v = 1.0 / ((1 + t) / z_driver + 1.0 / z_load)
    i_load = v / z_load
    i_probe = i_load - 1.0
    return va, vb, i_probe


def test_recovers_loop_gain_with_loading_on_both_sides():
    f = np.logspace(0, 6, 121)
    t = two_pole(f)
    for z_driver, z_load in ((1e3, 1e6), (1e6, 1e3), (1e5, 1e5)):
        va, vb, i_probe = injected(t, z_driver, z_load)
        found = double_injection(va, vb, i_probe)
        expected = t * z_load / (z_load + z_driver)
        assert np.allclose(found, expected, rtol=1e-9)


def test_phase_margin_of_two_pole_loop():
    f = np.logspace(0, 6, 2001)
    t = two_pole(f)
    crossing, margin = phase_margin(f, t)
    # unity-gain frequency and margin of a0/((1+s/p1)(1+s/p2)) from the exact magnitude
    w = np.logspace(3, 5, 200001)
    exact = w[np.argmin(np.abs(np.abs(two_pole(w)) - 1))]
    assert crossing == pytest.approx(exact, rel=2e-3)
    expected = 180 - np.degrees(np.arctan(exact / 10) + np.arctan(exact / 2e4))
    assert margin == pytest.approx(expected, abs=0.2)
    assert 60 < margin < 70


def test_inverted_loop_fails():
    f = np.logspace(0, 6, 601)
    with pytest.raises(ValueError):
        phase_margin(f, -two_pole(f))


def test_no_crossing_fails():
    f = np.logspace(0, 2, 21)
    with pytest.raises(ValueError):
        phase_margin(f, two_pole(f, a0=0.5))


def test_garbled_input_fails():
    with pytest.raises(ValueError):
        double_injection([1, 2], [1], [1, 2])
    with pytest.raises(ValueError):
        double_injection([np.nan], [1], [1])
    with pytest.raises(ValueError):
        phase_margin([1, 1, 2], [10, 1, 0.1])


def test_margin_of_loop_that_turns_a_full_circle_first():
    # two integrator-like lags ahead of the crossing add a whole turn of unwrapped phase
    f = np.logspace(0, 6, 3001)
    t = two_pole(f) * np.exp(-2j * np.pi * np.clip(np.log10(f), 0, None) / 2)
    crossing, margin = phase_margin(f, t)
    k = np.argmin(np.abs(f - crossing))
    folded = (np.angle(t[k]) + np.pi) % (2 * np.pi) - np.pi
    assert margin == pytest.approx(180 + np.degrees(folded), abs=0.5)
    assert -180 < margin - 180 <= 180


def test_return_ratio_starting_at_180_degrees_when_asked():
    # a loop whose low-frequency part is -|T| and whose crossing is that of the two-pole loop
    f = np.logspace(0, 6, 2001)
    t = two_pole(f)
    low = -1e3 / (1 + 1j * f / 0.5)
    gain = np.where(f < 30, low, t)
    with pytest.raises(ValueError):
        phase_margin(f, gain)
    crossing, margin = phase_margin(f, gain, sign_at_dc=False)
    reference, expected = phase_margin(f, t)
    assert crossing == pytest.approx(reference, rel=1e-9)
    assert margin == pytest.approx(expected, abs=1e-6)
