"""Reader for ngspice wrdata files and crossing helpers shared by the measurement scripts.

The files are written with `set wr_singlescale` and `set wr_vecnames`: one header
line of vector names, then rows of numbers with the scale (time or the swept
source) in the first column.
"""

import math
from pathlib import Path

import numpy as np


class WaveformError(Exception):
    pass


def normalise_name(name):
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name.rsplit(".", 1)[-1]


class Table:
    def __init__(self, path, names, values):
        self.path = path
        self.names = names
        self.values = values
        self.index = {}
        for position, name in enumerate(names[1:], start=1):
            self.index.setdefault(normalise_name(name), []).append(position)

    @property
    def scale(self):
        return self.values[:, 0]

    @property
    def rows(self):
        return self.values.shape[0]

    def require(self, wanted):
        missing = [name for name in wanted if name not in self.index]
        if missing:
            raise WaveformError(
                f"{self.path}: missing column(s) {', '.join(missing)}"
            )
        for name in wanted:
            if len(self.index[name]) > 1:
                originals = ", ".join(self.names[i] for i in self.index[name])
                raise WaveformError(
                    f"{self.path}: column {name} is ambiguous ({originals})"
                )

    def column(self, name):
        self.require([name])
        return self.values[:, self.index[name][0]]


def read_wrdata(path, min_rows=1):
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    lines = [
        (number, line.split())
        for number, line in enumerate(path.read_text().splitlines(), start=1)
        if line.strip()
    ]
    if not lines:
        raise WaveformError(f"{path}: empty file")

    header_line, names = lines[0]
    if _is_number(names[0]):
        raise WaveformError(
            f"{path}: line {header_line} is not a header of vector names "
            "(write the file with set wr_vecnames)"
        )
    if len(names) < 2:
        raise WaveformError(f"{path}: header has no vectors after the scale")

    rows = lines[1:]
    if not rows:
        raise WaveformError(f"{path}: no data rows")
    if len(rows) < min_rows:
        raise WaveformError(
            f"{path}: only {len(rows)} data rows, at least {min_rows} needed"
        )
    for number, fields in rows:
        if len(fields) != len(names):
            raise WaveformError(
                f"{path}: line {number} has {len(fields)} values, "
                f"the header names {len(names)}"
            )

    # convert in one go, and look for the offending field only if that fails
    try:
        values = np.array([fields for _, fields in rows], dtype=float)
    except ValueError:
        values = None
    if values is None or not np.all(np.isfinite(values)):
        for number, fields in rows:
            for field in fields:
                try:
                    value = float(field)
                except ValueError:
                    raise WaveformError(
                        f"{path}: line {number}: non-numeric value {field!r}"
                    ) from None
                if not math.isfinite(value):
                    raise WaveformError(
                        f"{path}: line {number}: value {field!r} is not finite"
                    )
    return Table(path, names, values)


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def crossings(time, value, level, direction, start=-np.inf, stop=np.inf):
    """Times where value passes level, linearly interpolated.

    direction is +1 for rising, -1 for falling. A sample exactly on the level
    counts as below it, so a rising crossing is reported once.
    """
    above = value > level
    if direction > 0:
        hits = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        hits = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[hits], time[hits + 1]
    v0, v1 = value[hits], value[hits + 1]
    times = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return times[(times >= start) & (times <= stop)]
