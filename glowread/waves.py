"""Reader for ngspice wrdata files (wr_singlescale, wr_vecnames)."""

import math
from pathlib import Path

import numpy as np


class WaveError(ValueError):
    pass


def vector_key(name):
    key = name.strip().lower()
    if key.startswith("v(") and key.endswith(")"):
        key = key[2:-1].strip()
    return key


class Waves:
    def __init__(self, path, time, vectors):
        self.path = path
        self.time = time
        self._vectors = vectors

    def names(self):
        return list(self._vectors)

    def __contains__(self, name):
        return vector_key(name) in self._vectors

    def __getitem__(self, name):
        key = vector_key(name)
        if key not in self._vectors:
            raise WaveError(f"{self.path}: no vector {name!r} (has {', '.join(self._vectors)})")
        return self._vectors[key]

    def require(self, names):
        missing = [name for name in names if name not in self]
        if missing:
            raise WaveError(f"{self.path}: missing vectors {', '.join(missing)}")

    def covers(self, start, stop):
        return self.time[0] <= start and stop <= self.time[-1]


def numeric_rows(path, lines, width, error):
    """Table of the numbered data lines [(number, fields)], each of width finite numbers, and their numbers."""
    rows = []
    numbers = []
    for number, fields in lines:
        if len(fields) != width:
            raise error(f"{path}:{number}: {len(fields)} columns, header has {width}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise error(f"{path}:{number}: not a number in {' '.join(fields)!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise error(f"{path}:{number}: non-finite value")
        rows.append(row)
        numbers.append(number)
    return np.array(rows), numbers


def read_waves(path, required=()):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise WaveError(f"cannot read wave file {path}: {error.strerror}") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise WaveError(f"{path}: empty wave file")

    _, header = lines[0]
    if header[0].lower() != "time":
        raise WaveError(f"{path}: header must start with 'time', found {header[0]!r}")
    if len(lines) < 2:
        raise WaveError(f"{path}: header but no data rows")

    table, numbers = numeric_rows(path, lines[1:], len(header), WaveError)

    time = table[:, 0]
    steps = np.diff(time)
    if np.any(steps <= 0):
        bad = int(np.argmax(steps <= 0)) + 1
        raise WaveError(f"{path}:{numbers[bad]}: time does not increase ({time[bad]:.6e} s)")

    vectors = {}
    for column, name in enumerate(header[1:], 1):
        key = vector_key(name)
        if key in vectors:
            raise WaveError(f"{path}: vector {name!r} appears twice")
        vectors[key] = table[:, column]

    waves = Waves(path, time, vectors)
    waves.require(required)
    return waves


def write_waves(path, time, vectors):
    """Write vectors in the wrdata layout that read_waves expects."""
    names = ["time"] + list(vectors)
    columns = [np.asarray(time, dtype=float)] + [np.asarray(values, dtype=float) for values in vectors.values()]
    lines = ["".join(f" {name:<17}" for name in names)]
    for row in zip(*columns):
        lines.append("".join(f" {value: .10e} " for value in row))
    Path(path).write_text("\n".join(lines) + "\n")
