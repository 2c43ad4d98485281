# ==============================================================================
# wrdata.py
# Reader for ngspice wrdata tables
# ==============================================================================

import pathlib

import numpy as np

from .common import MeasureError


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _columns(path, names, complex_data):
    """Map each vector name to its column indices in the data rows."""
    vectors = names[1:]
    if names[0] in vectors:
        raise MeasureError(f"{path}: scale {names[0]} is repeated (set wr_singlescale before wrdata)")

    if complex_data:
        if len(vectors) % 2:
            raise MeasureError(f"{path}: {len(vectors)} vector columns can't form real and imaginary pairs")
        pairs = {}
        for index in range(0, len(vectors), 2):
            real_name, imaginary_name = vectors[index], vectors[index + 1]
            if real_name != imaginary_name:
                raise MeasureError(f"{path}: columns {real_name} and {imaginary_name} are not one complex vector")
            if real_name in pairs:
                raise MeasureError(f"{path}: vector {real_name} appears twice")
            pairs[real_name] = (index + 1, index + 2)
        return pairs

    seen = {}
    for index, name in enumerate(vectors, start=1):
        if name in seen:
            raise MeasureError(f"{path}: vector {name} has two columns, read a complex table with complex_data=True")
        seen[name] = (index,)
    return seen


def read_wrdata(path, complex_data=False):
    """Read a table written by wrdata with wr_singlescale and wr_vecnames set.

    Returns the scale (time or frequency) and a dict of vectors by name. With
    complex_data=True every vector is read from its real and imaginary columns.

    ngspice can write the last point of a transient twice. Where the scale
    increases up to the last row and that row repeats the scale value of
    the row before, the two are taken as one point and the last row is
    kept, also where their values differ. Any other scale value that does
    not increase is an error.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"wrdata file {path} not found")

    # Header and rows
    lines = [(number, line.split()) for number, line in
             enumerate(path.read_text().splitlines(), start=1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")
    names = lines[0][1]
    rows = lines[1:]
    if _is_number(names[0]):
        raise MeasureError(f"{path} has no header of vector names (set wr_vecnames before wrdata)")
    if len(names) < 2:
        raise MeasureError(f"{path} names a scale and no vector")
    if not rows:
        raise MeasureError(f"{path} holds a header and no data")

    # Numbers
    data = np.empty((len(rows), len(names)))
    for row_index, (number, fields) in enumerate(rows):
        if len(fields) != len(names):
            raise MeasureError(f"{path} line {number} holds {len(fields)} values for {len(names)} header names")
        try:
            data[row_index] = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path} line {number} is not numeric") from None
        if not np.all(np.isfinite(data[row_index])):
            raise MeasureError(f"{path} line {number} holds NaN or infinite values")

    # Scale order
    steps = np.diff(data[:, 0])
    repeated_end = steps.size >= 2 and steps[-1] == 0
    if repeated_end:
        steps = steps[:-1]
    if np.any(steps <= 0):
        number = rows[int(np.argmax(steps <= 0)) + 1][0]
        raise MeasureError(f"{path} scale {names[0]} does not increase at line {number}")
    if repeated_end:
        data = np.delete(data, -2, axis=0)

    # Vectors
    vectors = {}
    for name, columns in _columns(path, names, complex_data).items():
        if complex_data:
            vectors[name] = data[:, columns[0]] + 1j * data[:, columns[1]]
        else:
            vectors[name] = data[:, columns[0]].copy()
    return data[:, 0].copy(), vectors
