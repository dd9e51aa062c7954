"""Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""

from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def read_columns(path, names, least_rows=2):
    """The time column and the named vectors as numpy arrays, keyed by their header names."""
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise WaveformError(f"{path} is empty")
    header = lines[0].split()
    missing = [name for name in ("time", *names) if name not in header]
    if missing:
        raise WaveformError(f"{path} lacks {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise WaveformError(f"{path}:{number} has {len(fields)} fields, not {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}:{number} holds a value that is not a number") from None
    data = np.array(rows)
    if len(data) < least_rows or not np.all(np.isfinite(data)):
        raise WaveformError(f"{path} holds fewer than {least_rows} finite rows")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise WaveformError(f"{path}: time does not rise")
    return {name: data[:, header.index(name)] for name in ("time", *names)}
