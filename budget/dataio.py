# ==============================================================================
# dataio.py: ngspice wrdata tables
# ==============================================================================

from pathlib import Path

import numpy as np


class DataError(ValueError):
    """A table that is missing, empty or not in wrdata's form."""


def read_table(path):
    """Read a wrdata table written with wr_singlescale and wr_vecnames.

    Returns the scale and a dict of vectors. A name that stands twice in a
    row in the header is a complex vector (real, imaginary). Lines that start
    with # are skipped, so generated test tables can say where they came from.
    """
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines()
             if line.strip() and not line.lstrip().startswith("#")]
    if len(lines) < 2:
        raise DataError(f"{path}: no data rows")

    names = lines[0].split()
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise DataError(f"{path}: unreadable number ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise DataError(f"{path}: {len(names)} columns named, rows differ")
    if not np.all(np.isfinite(rows)):
        raise DataError(f"{path}: a value is not finite")

    vectors = {}
    column = 1
    while column < len(names):
        name = names[column]
        if column + 1 < len(names) and names[column + 1] == name:
            vectors[name] = rows[:, column] + 1j * rows[:, column + 1]
            column += 2
        else:
            vectors[name] = rows[:, column]
            column += 1
    return rows[:, 0], vectors


def vector(vectors, name, path="table"):
    if name not in vectors:
        raise DataError(f"{path}: vector {name} missing (has {', '.join(vectors)})")
    return vectors[name]
