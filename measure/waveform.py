import math
import os
import pathlib

import numpy as np


class MeasureError(Exception):
    pass


class Waveform:
    def __init__(self, path, scale_name, scale, columns):
        self.path = path
        self.scale_name = scale_name
        self.scale = scale
        self.columns = columns

    def column(self, name):
        if name not in self.columns:
            known = ", ".join(self.columns) or "none"
            raise MeasureError(f"{self.path}: no column {name!r} (columns: {known})")
        return self.columns[name]

    def is_complex(self, name):
        return np.iscomplexobj(self.column(name))

    def combine(self, name, minus=None, over=None):
        """name, name - minus, or (name - minus) / over."""
        value = self.column(name)
        if minus is not None:
            value = value - self.column(minus)
        if over is not None:
            denominator = self.column(over)
            if np.any(denominator == 0):
                raise MeasureError(f"{self.path}: column {over!r} is zero at some point")
            value = value / denominator
        return value


def resolve(path):
    """A relative path is looked up in $SIGNOFF_DIR first, where benches write."""
    path = pathlib.Path(path)
    run_folder = os.environ.get("SIGNOFF_DIR")
    if not path.is_absolute() and run_folder and (pathlib.Path(run_folder) / path).is_file():
        return pathlib.Path(run_folder) / path
    return path


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _names(header, path):
    # ngspice writes a complex vector as two adjacent columns under one name,
    # real part first, so a name repeated next to itself is one complex column
    names = header.split()
    if len(names) < 2:
        raise MeasureError(f"{path}: header names no data column: {header.strip()!r}")
    scale_name = names[0]
    columns = []
    index = 1
    while index < len(names):
        name = names[index]
        if name == scale_name:
            raise MeasureError(
                f"{path}: scale {scale_name!r} repeats, so set wr_singlescale before wrdata"
            )
        if index + 1 < len(names) and names[index + 1] == name:
            columns.append((name, True))
            index += 2
        else:
            columns.append((name, False))
            index += 1
    seen = [name for name, _ in columns]
    for name in seen:
        if seen.count(name) > 1:
            raise MeasureError(f"{path}: column {name!r} appears more than once")
    return scale_name, columns, len(names)


def read(path):
    path = resolve(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file")
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})")
    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")
    header = lines[0][1]
    if _is_number(header.split()[0]):
        raise MeasureError(f"{path}: no header line, so set wr_vecnames before wrdata")
    scale_name, columns, width = _names(header, path)
    rows = []
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != width:
            raise MeasureError(
                f"{path}:{number}: {len(fields)} fields where the header has {width}"
            )
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}")
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: nan or inf in {line.strip()!r}")
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path}: header but no data")
    data = np.array(rows)
    scale = data[:, 0]
    if np.any(np.diff(scale) < 0):
        raise MeasureError(f"{path}: scale {scale_name!r} is not in increasing order")
    values = {}
    index = 1
    for name, is_complex in columns:
        if is_complex:
            values[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            values[name] = data[:, index]
            index += 1
    return Waveform(path, scale_name, scale, values)
