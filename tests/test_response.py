# ==============================================================================
# test_response.py
# Tests of the biquad fit and AC figures
# ==============================================================================

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import least_squares

from measure import (MeasureError, biquad, divider_corner_hz, fit_biquad, gain_ratio_at,
                     match_error, phase_crossing, read_wrdata, span, worst_rejection_db)

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
RAILED = CASES / "railed_response.txt"

F0 = 123.0
Q  = 0.707


def fit_span(f0=F0):
    """f0/10 to 2*f0 with f0 itself among the points."""
    return np.unique(np.concatenate((np.geomspace(f0 / 10, 2 * f0, 61), [f0])))


def sweep(points_per_decade=40):
    return np.geomspace(1.0, 1e4, 4 * points_per_decade + 1)


# ------------------------------------------------------------------------------
# Ideal responses and span
# ------------------------------------------------------------------------------

def test_ideal_responses_at_f0():
    h = biquad(np.array([F0]), F0, Q)
    assert h["lp"][0] == pytest.approx(-1j * Q)
    assert h["bp"][0] == pytest.approx(1.0)
    assert h["hp"][0] == pytest.approx(1j * Q)
    assert abs(h["bs"][0]) < 1e-12
    assert h["ap"][0] == pytest.approx(-1.0)


def test_span_selects_f0_over_10_to_2_f0():
    f = sweep()
    mask = span(f, F0)
    assert f[mask].min() >= 12.3 * (1 - 1e-6)
    assert f[mask].max() <= 246.0 * (1 + 1e-6)
    assert np.count_nonzero(mask) == np.count_nonzero((f >= 12.3) & (f <= 246.0))
    mask = span(f, F0, low=0.5, high=1.5)
    assert f[mask].min() >= 61.5 and f[mask].max() <= 184.5


def test_span_not_covered_fails():
    f = sweep()
    with pytest.raises(MeasureError, match="does not cover"):
        span(f[f > 20.0], F0)
    with pytest.raises(MeasureError, match="does not cover"):
        span(f[f < 200.0], F0)
    with pytest.raises(MeasureError):
        span(f, F0, low=2.0, high=0.1)


# ------------------------------------------------------------------------------
# Biquad fit
# ------------------------------------------------------------------------------

def test_fit_recovers_ideal_biquad():
    f = fit_span()
    fit = fit_biquad(f, biquad(f, F0, Q))
    assert fit.f0 == pytest.approx(F0, rel=1e-3)
    assert fit.q == pytest.approx(Q, rel=1e-3)
    assert fit.error_pct < 1e-6


def test_fit_recovers_high_q_in_high_range():
    f = fit_span(1000.0)
    fit = fit_biquad(f, biquad(f, 1000.0, 2.0))
    assert fit.f0 == pytest.approx(1000.0, rel=1e-3)
    assert fit.q == pytest.approx(2.0, rel=1e-3)
    assert fit.error_pct < 1e-6


def test_swapped_band_pass_sign():
    # A BP of the wrong sign is off by 2*|BP|, which is 200 % at f0.
    f = fit_span()
    measured = biquad(f, F0, Q)
    measured["bp"] = -measured["bp"]
    assert match_error(f, measured, F0, Q) == (pytest.approx(200.0, abs=1e-9), "bp")
    fit = fit_biquad(f, measured)
    assert fit.worst == "bp"
    assert 198.0 < fit.error_pct <= 200.0


def test_high_pass_with_extra_pole():
    # A pole at 20*f0 takes 0.1/sqrt(1.01) of the HP response at 2*f0.
    f = fit_span()
    measured = biquad(f, F0, Q)
    measured["hp"] = measured["hp"] / (1 + 1j * f / (20 * F0))
    hp_at_2f0 = 4 / math.sqrt(9 + (2 / Q)**2)
    expected = 100 * hp_at_2f0 * 0.1 / math.sqrt(1.01)
    assert expected == pytest.approx(9.6526, abs=1e-4)
    assert match_error(f, measured, F0, Q) == (pytest.approx(expected, rel=1e-9), "hp")
    fit = fit_biquad(f, measured)
    assert fit.worst == "hp"
    assert 0.9 * expected < fit.error_pct <= expected


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_response_first_or_last(reverse):
    f = fit_span()
    ideal = biquad(f, F0, Q)
    for lp_gain, ap_gain, expected in [(1.03, 1.01, "lp"), (1.01, 1.03, "ap")]:
        measured = dict(ideal, lp=lp_gain * ideal["lp"], ap=ap_gain * ideal["ap"])
        if reverse:
            measured = dict(reversed(list(measured.items())))
        fit = fit_biquad(f, measured)
        assert fit.worst == expected
        assert 2.5 < fit.error_pct < 3.1


def test_ngspice_rlc_fit():
    f, vectors = read_wrdata(CASES / "rlc_ac.txt", complex_data=True)
    f0 = 1 / (2 * math.pi * math.sqrt(1.0 * 2.5e-6))
    q = math.sqrt(1.0 / 2.5e-6) / 900

    measured_f0 = phase_crossing(f, vectors["lp"], -90)
    assert measured_f0 == pytest.approx(f0, rel=1e-3)
    assert gain_ratio_at(f, vectors["lp"], measured_f0) == pytest.approx(q, rel=2e-3)

    mask = span(f, measured_f0)
    fit = fit_biquad(f[mask], {name: values[mask] for name, values in vectors.items()})
    assert fit.f0 == pytest.approx(f0, rel=1e-5)
    assert fit.q == pytest.approx(q, rel=1e-5)
    assert fit.error_pct < 1e-4


@pytest.mark.parametrize("f0, q", [(87.3, 0.15), (431.0, 8.0), (123.0, 0.2), (123.0, 5.0)])
def test_fit_reaches_beyond_its_search_grid(f0, q):
    f = fit_span(f0)
    fit = fit_biquad(f, biquad(f, f0, q))
    assert fit.f0 == pytest.approx(f0, rel=1e-3)
    assert fit.q == pytest.approx(q, rel=1e-3)
    assert fit.error_pct < 1e-6


# ------------------------------------------------------------------------------
# Railed record
# ------------------------------------------------------------------------------

def railed():
    return read_wrdata(RAILED, complex_data=True)


def squared_error(f, measured, f0, q):
    """Summed squared error of every response, for one f0 and Q or for arrays of them."""
    ideal = biquad(f, np.asarray(f0)[..., np.newaxis], np.asarray(q)[..., np.newaxis])
    return sum(np.sum(np.abs(values - ideal[name]) ** 2, axis=-1) for name, values in measured.items())


def refined(f, measured, f0, q):
    def residuals(x):
        ideal = biquad(f, np.exp(x[0]), np.exp(x[1]))
        error = np.concatenate([values - ideal[name] for name, values in measured.items()])
        return np.concatenate((error.real, error.imag))
    solution = least_squares(residuals, np.log([f0, q]), method="lm", xtol=1e-12, ftol=1e-12)
    return tuple(np.exp(solution.x))


def test_railed_record_is_its_generator_output(tmp_path):
    done = subprocess.run([sys.executable, str(CASES / "make_railed_response.py"), str(tmp_path / "railed.txt")],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "railed.txt").read_text() == RAILED.read_text()


def test_railed_record_has_two_close_minima():
    # the case is only hard while two starts end in different minima of
    # nearly one squared error
    f, measured = railed()
    first = refined(f, measured, 236.0, 0.5)
    second = refined(f, measured, 156.0, 0.26)
    assert first[0] > 1.4 * second[0]
    errors = [squared_error(f, measured, *point) for point in (first, second)]
    assert errors[0] < errors[1] < 1.01 * errors[0]


def test_fit_of_railed_record_has_least_error():
    f, measured = railed()
    fit = fit_biquad(f, measured)

    # a fine grid and its own refinement, independent of the fit's search
    f0, q = np.meshgrid(np.geomspace(f[0], f[-1], 400), np.geomspace(0.05, 20.0, 400), indexing="ij")
    grid = squared_error(f, measured, f0, q)
    best = np.unravel_index(int(np.argmin(grid)), grid.shape)
    reference = refined(f, measured, f0[best], q[best])

    # the fit stops at a relative tolerance of 1e-10 in a flat valley
    assert fit.f0 == pytest.approx(reference[0], rel=1e-4)
    assert fit.q == pytest.approx(reference[1], rel=1e-4)
    assert squared_error(f, measured, fit.f0, fit.q) <= grid.min()
    assert fit.error_pct == pytest.approx(match_error(f, measured, *reference)[0], rel=1e-4)
    assert fit.worst == "lp"


FIT_RUN = """
import sys
from measure import fit_biquad, read_wrdata
f, responses = read_wrdata(sys.argv[1], complex_data=True)
fit = fit_biquad(f, responses)
print(repr(fit.f0), repr(fit.q), repr(fit.error_pct), fit.worst)
"""

SETTINGS = {
    "defaults":           {},
    "haswell":            {"OPENBLAS_CORETYPE": "Haswell"},
    "one thread":         {"OPENBLAS_NUM_THREADS": "1"},
    "two threads":        {"OPENBLAS_NUM_THREADS": "2"},
    "haswell, one":       {"OPENBLAS_CORETYPE": "Haswell", "OPENBLAS_NUM_THREADS": "1"},
    "haswell, two":       {"OPENBLAS_CORETYPE": "Haswell", "OPENBLAS_NUM_THREADS": "2"},
    "one OpenMP thread":  {"OMP_NUM_THREADS": "1"},
    "two OpenMP threads": {"OMP_NUM_THREADS": "2"},
}


def fit_in(settings):
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("OPENBLAS_CORETYPE", "OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS")}
    environment.update(settings, PYTHONPATH=str(ROOT))
    done = subprocess.run([sys.executable, "-c", FIT_RUN, str(RAILED)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    f0, q, error, worst = done.stdout.split()
    return float(f0), float(q), float(error), worst


def test_fit_is_the_same_in_every_blas_setting():
    fits = {name: fit_in(settings) for name, settings in SETTINGS.items()}
    f0, q, error, worst = fits["defaults"]
    assert error > 100.0
    for name, (other_f0, other_q, other_error, other_worst) in fits.items():
        assert other_error == pytest.approx(error, rel=1e-3), name
        assert other_f0 == pytest.approx(f0, rel=1e-3), name
        assert other_q == pytest.approx(q, rel=1e-3), name
        assert other_worst == worst, name


def test_railed_record_with_a_missing_response_fails():
    f, measured = railed()
    del measured["bs"]
    with pytest.raises(MeasureError):
        fit_biquad(f, measured)
    with pytest.raises(MeasureError):
        fit_biquad(f[:-1], railed()[1])


def test_fit_with_missing_or_garbled_response_fails():
    f = fit_span()
    ideal = biquad(f, F0, Q)
    garbled = dict(ideal, bp=ideal["bp"].copy())
    garbled["bp"][5] = complex(math.nan, 0.0)
    cases = [
        {name: ideal[name] for name in ("lp", "bp", "hp", "bs")},
        dict(ideal, xx=ideal["lp"]),
        dict(ideal, hp=ideal["hp"][:-1]),
        garbled,
        list(ideal.values()),
    ]
    for responses in cases:
        with pytest.raises(MeasureError):
            fit_biquad(f, responses)
    with pytest.raises(MeasureError):
        fit_biquad(f[::-1], ideal)


# ------------------------------------------------------------------------------
# Phase crossing and gain ratio
# ------------------------------------------------------------------------------

def test_phase_crossings_at_f0():
    f = sweep()
    h = biquad(f, F0, Q)
    assert phase_crossing(f, h["lp"], -90) == pytest.approx(F0, rel=1e-4)
    assert phase_crossing(f, h["hp"], 90) == pytest.approx(F0, rel=1e-4)
    assert phase_crossing(f, h["bp"], 0) == pytest.approx(F0, rel=1e-4)
    assert phase_crossing(f, h["ap"], -180) == pytest.approx(F0, rel=1e-4)


def test_crossing_interpolated_in_log_f():
    f = np.array([100.0, 400.0])
    h = np.exp(1j * np.radians([-80.0, -100.0]))
    assert phase_crossing(f, h, -90) == pytest.approx(200.0, rel=1e-12)


def test_inverted_low_pass_has_no_crossing():
    f = sweep()
    with pytest.raises(MeasureError, match="never crosses"):
        phase_crossing(f, -biquad(f, F0, Q)["lp"], -90)


def test_gain_ratio_is_q_at_f0():
    f = sweep()
    assert gain_ratio_at(f, biquad(f, F0, Q)["lp"], F0) == pytest.approx(Q, rel=2e-3)

    # At Q = 2 the peak lies 3 % above Q and must not be read as the value at f0
    f = sweep(200)
    assert gain_ratio_at(f, biquad(f, F0, 2.0)["lp"], F0) == pytest.approx(2.0, rel=5e-3)


def test_gain_ratio_outside_sweep_fails():
    f = sweep()
    h = biquad(f, F0, Q)["lp"]
    for frequency in (0.5, 2e4, -F0):
        with pytest.raises(MeasureError):
            gain_ratio_at(f, h, frequency)


# ------------------------------------------------------------------------------
# Supply rejection
# ------------------------------------------------------------------------------

PSR_F = np.array([1.0, 10.0, 100.0, 1e3, 1e4, 1e5])


@pytest.mark.parametrize("magnitude", [[0.05, 0.01, 0.01, 0.01, 0.02, 0.5],
                                       [0.01, 0.01, 0.01, 0.02, 0.05, 0.5]])
def test_worst_rejection_at_dc_or_at_f_max(magnitude):
    # The point at 100 kHz is worse, but lies above f_max.
    h = -np.array(magnitude) * np.exp(1j * np.linspace(0, 3, PSR_F.size))
    assert worst_rejection_db(PSR_F, h, 10e3) == pytest.approx(20 * math.log10(20), abs=1e-9)


def test_rejection_outside_sweep_fails():
    h = np.full(PSR_F.size, 0.01 + 0j)
    with pytest.raises(MeasureError):
        worst_rejection_db(PSR_F[:4], h[:4], 10e3)
    with pytest.raises(MeasureError):
        worst_rejection_db(PSR_F[2:], h[2:], 50.0)
    h[1] = 0
    with pytest.raises(MeasureError):
        worst_rejection_db(PSR_F, h, 10e3)


# ------------------------------------------------------------------------------
# Divider corner
# ------------------------------------------------------------------------------

def test_divider_corner():
    f = np.geomspace(1e-3, 1e3, 61)
    conductance, capacitance = 20e-15, 1.2e-12
    y = conductance + 2j * np.pi * f * capacitance
    expected = conductance / (2 * math.pi * capacitance)
    assert expected == pytest.approx(2.6526e-3, rel=1e-4)
    assert divider_corner_hz(f, y) == pytest.approx(expected, rel=1e-9)


def test_divider_with_wrong_sign_fails():
    f = np.geomspace(1e-3, 1e3, 61)
    y = 20e-15 + 2j * np.pi * f * 1.2e-12
    for bad in (-y, np.conj(y), -np.conj(y), y[:-1]):
        with pytest.raises(MeasureError):
            divider_corner_hz(f, bad)


def test_fit_keeps_the_lowest_grid_point_where_no_refinement_converges(monkeypatch):
    import measure.response as response
    f = np.logspace(1, 3, 60)
    ideal = biquad(f, 137.0, 0.9)
    monkeypatch.setattr(response, "REFINE_EVALUATIONS", 1)
    fit = fit_biquad(f, ideal)
    grid = response._grid(f[0], f[-1])
    # the grid point nearest the true f0 and Q, not a refinement
    assert fit.f0 == pytest.approx(grid[np.argmin(np.abs(np.log(grid / 137.0)))], rel=1e-9)
    assert abs(fit.f0 / 137.0 - 1) < 0.03
    assert fit.f0 != pytest.approx(137.0, rel=1e-6)
