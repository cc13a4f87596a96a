"""ngspice wrdata files written with wr_singlescale and wr_vecnames."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ruflex.common import NOT_FINITE, NUMBER, MeasureError, read_text

# Steps of a linearized record agree to far better than this. A raw record varies by orders of magnitude.
STEP_TOLERANCE = 1e-6


@dataclass
class Table:
    path: Path
    scale_name: str
    scale: np.ndarray
    names: list
    vectors: list

    def expect(self, scale_name, kinds):
        """Check the scale name and the kind ('real' or 'complex') of every vector, in order."""
        found = ["complex" if np.iscomplexobj(vector) else "real" for vector in self.vectors]
        if self.scale_name != scale_name or found != list(kinds):
            raise MeasureError(f"{self.path}: expected {_layout(scale_name, kinds)}, "
                               f"found {_layout(self.scale_name, found)}")


def _layout(scale_name, kinds):
    plural = "" if len(kinds) == 1 else "s"
    return f"{scale_name} then {len(kinds)} vector{plural} ({', '.join(kinds)})"


def _group_columns(header):
    """ngspice repeats a complex vector's name over its real and imaginary columns."""
    groups = []
    column = 1
    while column < len(header):
        if column + 1 < len(header) and header[column] == header[column + 1]:
            groups.append((header[column], column, True))
            column += 2
        else:
            groups.append((header[column], column, False))
            column += 1
    return groups


def read(path):
    path = Path(path)
    text = read_text(path)

    lines = text.splitlines()
    if not lines or not lines[0].split():
        raise MeasureError(f"{path}: empty or no header line")
    header = lines[0].split()
    if NUMBER.fullmatch(header[0]):
        raise MeasureError(f"{path}: first line holds numbers, not vector names (set wr_vecnames)")
    if len(header) < 2:
        raise MeasureError(f"{path}: header names a scale and no vector")

    # Data rows
    rows = []
    block_ended = False
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            block_ended = bool(rows)
            continue
        if block_ended:
            raise MeasureError(f"{path} line {number}: more than one data block")
        if len(fields) != len(header):
            raise MeasureError(f"{path} line {number}: {len(fields)} columns, header has {len(header)}")
        for field in fields:
            if NOT_FINITE.fullmatch(field):
                raise MeasureError(f"{path} line {number}: non-finite value '{field}'")
            if not NUMBER.fullmatch(field):
                raise MeasureError(f"{path} line {number}: '{field}' is not a number")
        rows.append([float(field) for field in fields])
    if not rows:
        raise MeasureError(f"{path}: no data rows")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        bad = int(np.argwhere(~np.isfinite(data))[0][0]) + 2
        raise MeasureError(f"{path} line {bad}: value out of range")
    scale = data[:, 0]
    if len(scale) > 1 and np.any(np.diff(scale) <= 0):
        bad = int(np.argmax(np.diff(scale) <= 0)) + 3
        raise MeasureError(f"{path} line {bad}: {header[0]} does not increase")

    names = []
    vectors = []
    for name, column, is_complex in _group_columns(header):
        names.append(name)
        if is_complex:
            vectors.append(data[:, column] + 1j * data[:, column + 1])
        else:
            vectors.append(data[:, column])
    return Table(path, header[0], scale, names, vectors)


@dataclass
class Record:
    path: Path
    start: float
    step: float
    values: np.ndarray

    @property
    def end(self):
        return self.start + (len(self.values) - 1) * self.step


def read_record(path):
    """Time and one real vector of a linearized transient, with the step checked for uniformity."""
    table = read(path)
    table.expect("time", ["real"])
    time = table.scale
    if len(time) < 3:
        raise MeasureError(f"{table.path}: {len(time)} time points")

    step = (time[-1] - time[0]) / (len(time) - 1)
    variation = float(np.max(np.abs(np.diff(time) - step)) / step)
    if variation > STEP_TOLERANCE:
        raise MeasureError(f"{table.path}: time step varies by {variation:.2e} of its mean, "
                           f"limit {STEP_TOLERANCE:g} (linearize the record)")
    return Record(table.path, float(time[0]), float(step), table.vectors[0])


def write(path, scale_name, scale, vectors, digits=15):
    """Write a file in the same layout as wrdata. vectors is a list of (name, array) pairs."""
    header = [scale_name]
    columns = [np.asarray(scale, dtype=float)]
    for name, vector in vectors:
        vector = np.asarray(vector)
        if np.iscomplexobj(vector):
            header += [name, name]
            columns += [vector.real, vector.imag]
        else:
            header.append(name)
            columns.append(vector.astype(float))

    width = digits + 8
    lines = [" " + " ".join(f"{name:<{width - 1}}" for name in header)]
    for row in zip(*columns):
        lines.append(" " + "".join(f"{value: .{digits}e} " for value in row))
    Path(path).write_text("\n".join(lines) + "\n", encoding="ascii")
