"""Reading ngspice wrdata files."""

from pathlib import Path

import numpy as np


class WaveError(ValueError):
    """A data file that is missing, cut short or unreadable."""


def read(path, names, complex_data=False):
    """Columns of a wrdata file (written with wr_singlescale and wr_vecnames), by vector name.

    The first column is the scale (time or frequency). A complex vector takes two columns.
    Returns (scale, {name: array}).
    """
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such data file")
    lines = path.read_text(errors="replace").strip().split("\n")
    if len(lines) < 3:
        raise WaveError(f"{path}: fewer than two data rows")
    header = lines[0].split()
    width = 2 if complex_data else 1
    expected = 1 + width * len(names)
    if len(header) != expected:
        raise WaveError(f"{path}: header has {len(header)} columns, expected {expected}")
    found = [header[1 + width * index].lower() for index in range(len(names))]
    if found != [name.lower() for name in names]:
        raise WaveError(f"{path}: columns are {found}, expected {list(names)}")
    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:]]
    except ValueError as error:
        raise WaveError(f"{path}: unparsed number ({error})") from None
    if any(len(row) != expected for row in rows):
        raise WaveError(f"{path}: a row does not have {expected} columns (file cut short?)")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: holds a value that is not finite")
    scale = data[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise WaveError(f"{path}: the scale column does not rise")
    vectors = {}
    for index, name in enumerate(names):
        column = 1 + width * index
        vectors[name] = data[:, column] + 1j * data[:, column + 1] if complex_data else data[:, column]
    return scale, vectors
