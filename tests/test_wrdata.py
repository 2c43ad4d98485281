# ==============================================================================
# test_wrdata.py
# Tests of the wrdata reader
# ==============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, biquad, read_wrdata

CASES = Path(__file__).parent / "cases"

TRANSIENT = """ time            v(b)            i(v1)
 0.00000000e+00  1.00000000e+00 -1.00000000e-03
 1.00000000e-03  2.00000000e+00 -2.00000000e-03
 3.00000000e-03  4.00000000e+00 -4.00000000e-03
"""

AC = """ frequency       v(b)            v(b)            v(a)            v(a)
 1.00000000e+01  9.96067682e-01 -6.25847783e-02  1.00000000e+00  0.00000000e+00
 1.00000000e+02  7.17435250e-01 -4.50566470e-01  1.00000000e+00  0.00000000e+00
"""


def table(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# Good tables
# ------------------------------------------------------------------------------

def test_real_table(tmp_path):
    t, vectors = read_wrdata(table(tmp_path, TRANSIENT))
    assert list(vectors) == ["v(b)", "i(v1)"]
    np.testing.assert_array_equal(t, [0.0, 1e-3, 3e-3])
    np.testing.assert_array_equal(vectors["v(b)"], [1.0, 2.0, 4.0])
    np.testing.assert_array_equal(vectors["i(v1)"], [-1e-3, -2e-3, -4e-3])


def test_complex_table(tmp_path):
    f, vectors = read_wrdata(table(tmp_path, AC), complex_data=True)
    assert list(vectors) == ["v(b)", "v(a)"]
    np.testing.assert_array_equal(f, [10.0, 100.0])
    assert vectors["v(b)"][0] == 9.96067682e-01 - 6.25847783e-02j
    assert vectors["v(b)"][1] == 7.17435250e-01 - 4.50566470e-01j
    np.testing.assert_array_equal(vectors["v(a)"], [1.0, 1.0])


def test_ngspice_ac_file():
    f, vectors = read_wrdata(CASES / "rlc_ac.txt", complex_data=True)
    assert list(vectors) == ["lp", "bp", "hp", "bs", "ap"]
    assert f.size == 81
    assert (f[0], f[-1]) == (1.0, 1e4)

    # Components of rlc_ac.sp
    f0 = 1 / (2 * math.pi * math.sqrt(1.0 * 2.5e-6))
    q = math.sqrt(1.0 / 2.5e-6) / 900
    ideal = biquad(f, f0, q)
    for name, values in vectors.items():
        np.testing.assert_allclose(values, ideal[name], rtol=0, atol=1e-7)


def test_ngspice_transient_file():
    t, vectors = read_wrdata(CASES / "rc_tran.txt")
    assert list(vectors) == ["v(out)", "i(v1)"]
    assert (t[0], t[-1]) == (0.0, 0.2)
    steps = np.diff(t)
    assert steps.max() / steps.min() > 100
    assert vectors["v(out)"][0] == pytest.approx(0.2, abs=1e-9)


# ------------------------------------------------------------------------------
# Last point written twice
# ------------------------------------------------------------------------------

def test_repeated_last_point_keeps_the_last_row():
    t, vectors = read_wrdata(CASES / "repeated_end.txt")
    np.testing.assert_array_equal(t, [31.6614, 31.6714, 31.6814, 31.6914, 31.7014])
    assert vectors["v(xdut.wp1)"][-1] == 0.270654152
    assert vectors["v(xdut.wn1)"][-1] == 0.290112437
    assert vectors["v(xdut.wp1)"][-2] == 0.270654069
    assert all(values.size == t.size for values in vectors.values())


def test_repeated_last_point_of_a_complex_table(tmp_path):
    text = AC + " 1.00000000e+02  7.00000000e-01 -4.00000000e-01  1.00000000e+00  0.00000000e+00\n"
    f, vectors = read_wrdata(table(tmp_path, text), complex_data=True)
    np.testing.assert_array_equal(f, [10.0, 100.0])
    assert vectors["v(b)"][1] == 0.7 - 0.4j


def test_identical_last_rows_give_one_point(tmp_path):
    text = TRANSIENT + " 3.00000000e-03  4.00000000e+00 -4.00000000e-03\n"
    t, vectors = read_wrdata(table(tmp_path, text))
    np.testing.assert_array_equal(t, [0.0, 1e-3, 3e-3])
    np.testing.assert_array_equal(vectors["i(v1)"], [-1e-3, -2e-3, -4e-3])


@pytest.mark.parametrize("name, line", [("scale falls", 4), ("scale repeats", 4), ("first repeats", 3),
                                        ("two repeats", 5), ("falls after", 5)])
def test_scale_fault_names_its_line(tmp_path, name, line):
    with pytest.raises(MeasureError, match=f"does not increase at line {line}$"):
        read_wrdata(table(tmp_path, GARBLED[name]))


# ------------------------------------------------------------------------------
# Missing and garbled tables
# ------------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.txt")


GARBLED = {
    "empty":          "",
    "blank":          "\n   \n",
    "header only":    " time v(b)\n",
    "no header":      " 0.0 1.0\n 1.0 2.0\n",
    "scale only":     " time\n 0.0\n 1.0\n",
    "extra column":   " time v(b)\n 0.0 1.0 5.0\n 1.0 2.0 6.0\n",
    "missing column": " time v(b) v(c)\n 0.0 1.0\n 1.0 2.0\n",
    "truncated row":  TRANSIENT + " 4.00000000e-03  5.00000000e+00\n",
    "not numeric":    TRANSIENT.replace("2.00000000e+00", "2.0000000x+00"),
    "nan":            TRANSIENT.replace("2.00000000e+00", "nan"),
    "minus nan":      TRANSIENT.replace("-2.00000000e-03", "-nan"),
    "infinite":       TRANSIENT.replace("4.00000000e+00", "inf"),
    "scale falls":    TRANSIENT.replace("3.00000000e-03", "0.50000000e-03"),
    "scale repeats":  TRANSIENT.replace("3.00000000e-03", "1.00000000e-03") + " 4.0e-03 5.0 -5.0e-03\n",
    "first repeats":  TRANSIENT.replace("1.00000000e-03", "0.00000000e+00"),
    "two repeats":    TRANSIENT + " 3.0e-03 4.0 -4.0e-03\n 3.0e-03 4.0 -4.0e-03\n",
    "falls after":    TRANSIENT + " 3.0e-03 4.0 -4.0e-03\n 2.0e-03 4.0 -4.0e-03\n",
    "one point twice": " time v(b)\n 1.0e-03 1.0\n 1.0e-03 1.0\n",
    "repeated name":  TRANSIENT.replace("i(v1)", "v(b) "),
}


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_table_fails(tmp_path, name):
    with pytest.raises(MeasureError):
        read_wrdata(table(tmp_path, GARBLED[name]))


def test_truncated_row_names_its_line(tmp_path):
    with pytest.raises(MeasureError, match="line 5"):
        read_wrdata(table(tmp_path, GARBLED["truncated row"]))


def test_table_without_single_scale_fails(tmp_path):
    repeated = " time v(b) time i(v1)\n 0.0 1.0 0.0 -1e-3\n 1e-3 2.0 1e-3 -2e-3\n"
    for complex_data in (False, True):
        with pytest.raises(MeasureError, match="wr_singlescale"):
            read_wrdata(table(tmp_path, repeated), complex_data=complex_data)


def test_complex_table_read_as_real_fails():
    with pytest.raises(MeasureError, match="complex_data=True"):
        read_wrdata(CASES / "rlc_ac.txt")


def test_real_table_read_as_complex_fails():
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "rc_tran.txt", complex_data=True)


def test_unpaired_complex_columns_fail(tmp_path):
    crossed = AC.replace("v(b)            v(b)            v(a)            v(a)",
                         "v(b)            v(a)            v(a)            v(b)")
    with pytest.raises(MeasureError, match="not one complex vector"):
        read_wrdata(table(tmp_path, crossed), complex_data=True)
