"""Readers for the tables that ngspice's wrdata writes and for the figures that posts and sign-off leave."""

import csv
import math
import re
from pathlib import Path

import numpy as np

FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class WaveError(ValueError):
    """A wrdata table that is missing, empty or garbled."""


class FigureError(WaveError):
    """Figures that a log lacks, or gives as something other than one finite number."""

    def __init__(self, path, missing, detail=None):
        self.missing = list(missing)
        super().__init__(f"{path}: {detail or 'no ' + ', '.join(self.missing)}")


def read_wrdata(path, columns=None):
    """Return the columns of a wrdata table as numpy arrays, keyed by vector name.

    The table must carry its header line (set wr_vecnames) and, for more than one
    vector, a single scale column (set wr_singlescale). With columns given, only
    those are returned, and each must be present.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such file")

    lines = [line.split() for line in path.read_text().splitlines()]
    lines = [fields for fields in lines if fields]
    if not lines:
        raise WaveError(f"{path}: empty")

    names = lines[0]
    if len(set(names)) != len(names):
        raise WaveError(f"{path}: repeated column name in header {names}")
    if _is_number(names[0]):
        raise WaveError(f"{path}: no header line (set wr_vecnames)")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise WaveError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveError(f"{path}:{number}: not a number in {fields}") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveError(f"{path}:{number}: non-finite value in {fields}")
        rows.append(values)
    if not rows:
        raise WaveError(f"{path}: header but no data")

    table = np.array(rows)
    data = {name: table[:, k] for k, name in enumerate(names)}
    if columns is None:
        return data

    missing = [name for name in columns if name not in data]
    if missing:
        raise WaveError(f"{path}: missing column {', '.join(missing)}; has {', '.join(names)}")
    return {name: data[name] for name in columns}


def read_figures(path, names):
    """Return the figures that a log prints as `name = number`, keyed by name, as figures() takes them."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(path, names, "no such file")
    return figures(path.read_text(errors="replace"), names, path)


def figures(text, names, source="output"):
    """Return the `name = number` figures of a command's output, keyed by name.

    Every one of names must be there with one finite value. A line whose value is not a number counts as
    missing, and so does a name printed twice with two values.
    """
    given = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                value = math.nan
            given.setdefault(match.group(1), set()).add(value)

    found = {name: values.pop() for name, values in given.items() if len(values) == 1 and math.isfinite(min(values))}
    missing = [name for name in names if name not in found]
    if missing:
        raise FigureError(source, missing)
    return {name: found[name] for name in names}


def read_values(path, row):
    """Return sign-off's values of one row from its spec/values.csv, keyed by where each was taken."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(path, [row], "no such file")

    found = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not {"row", "where", "value"} <= set(reader.fieldnames or []):
            raise FigureError(path, [row], "no row, where and value columns")
        for number, entry in enumerate(reader, start=2):
            if entry["row"] != row:
                continue
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                value = math.nan
            if not math.isfinite(value):
                raise FigureError(path, [row], f"line {number}: {entry['value']!r} is not a finite number")
            if entry["where"] in found:
                raise FigureError(path, [row], f"line {number}: {row} at {entry['where']} given twice")
            found[entry["where"]] = value
    if not found:
        raise FigureError(path, [row])
    return found


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
