"""ngspice wrdata tables"""

import numpy as np

from .measure import MeasureError


def read_table(path, names=None):
    """Read a table written by wrdata with wr_vecnames and wr_singlescale set.

    Returns a dict of arrays keyed by lower-case vector name.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no waveform")

    # Parse the header and the rows
    header = [name.lower() for name in lines[0]]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line: {error}") from error
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not match the header {header}")
    table = {name: rows[:, column] for column, name in enumerate(header)}

    # Check the vectors asked for
    for name in names or []:
        if name.lower() not in table:
            raise MeasureError(f"{path} has no vector {name}")
    return table
