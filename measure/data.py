# Bench result readers

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

MINIMUM_ROWS = 10
SCALE_NAMES = ("time", "frequency")
SCALAR_LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


class MeasureError(Exception):
    pass


class Table:
    def __init__(self, path, names, values):
        self.path = path
        self.names = names
        self.values = values

    @property
    def scale(self):
        return self.values[:, 0]

    def columns(self, name):
        return [index for index, column in enumerate(self.names) if column == name]

    def real(self, name):
        indices = self.columns(name)
        if not indices:
            raise MeasureError(f"{self.path}: no column {name}")
        if len(indices) > 1:
            raise MeasureError(f"{self.path}: column {name} appears {len(indices)} times")
        return self.values[:, indices[0]]

    def complex(self, name):
        indices = self.columns(name)
        if not indices:
            raise MeasureError(f"{self.path}: no column {name}")
        if len(indices) != 2 or indices[1] != indices[0] + 1:
            raise MeasureError(f"{self.path}: column {name} is not a complex pair")
        return self.values[:, indices[0]] + 1j * self.values[:, indices[1]]


def is_name_start(token):
    return token in SCALE_NAMES or any(character in token for character in "(._")


def split_header(line, count, path):
    tokens = line.split()
    if len(tokens) == count:
        return tokens

    # Rejoin names with spaces, as the r3_cmc noise parts ("nr1_body 1/f noise") are written
    names = []
    for token in tokens:
        if names and not is_name_start(token):
            names[-1] += " " + token
        else:
            names.append(token)
    if len(names) != count:
        raise MeasureError(f"{path}: header has {len(tokens)} names for {count} columns")
    return names


def read_dat(path, scale=None):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    lines = [line for line in lines if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # Parse the numbers
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            rows.append([float(token) for token in line.split()])
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric") from None
        if len(rows[-1]) != len(rows[0]):
            raise MeasureError(f"{path}: line {number} has {len(rows[-1])} columns, line 2 has {len(rows[0])}")
    if len(rows) < MINIMUM_ROWS:
        raise MeasureError(f"{path}: {len(rows)} rows, at least {MINIMUM_ROWS} needed")
    values = np.array(rows)
    if not np.all(np.isfinite(values)):
        row = int(np.argwhere(~np.isfinite(values))[0][0])
        raise MeasureError(f"{path}: non-finite number on line {row + 2}")

    # Check the header
    names = split_header(lines[0], values.shape[1], path)
    if scale is not None and names[0] != scale:
        raise MeasureError(f"{path}: first column is {names[0]}, expected {scale}")
    if np.any(np.diff(values[:, 0]) < 0):
        raise MeasureError(f"{path}: {names[0]} is not increasing")
    return Table(path, names, values)


def read_entries(path):
    """Every 'name = value' line of a file, in order, as (line number, name, value)."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None

    entries = []
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        match = SCALAR_LINE.match(line)
        if not match:
            raise MeasureError(f"{path}: line {number} is not 'name = value'")
        name = match.group(1).lower()
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{path}: {name} is not a number (line {number})") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}: {name} is not finite (line {number})")
        entries.append((number, name, value))
    return entries


def read_scalars(path, names):
    values = {name: value for _, name, value in read_entries(path)}
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{Path(path)}: no value for {', '.join(missing)}")
    return values


def logical_lines(path):
    """Lines of a SPICE netlist with continuations joined and comments dropped, as (line number, text)."""
    try:
        raw = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({getattr(error, 'strerror', None) or error})") from None

    lines = []
    for number, line in enumerate(raw, start=1):
        for mark in (";", " $ ", "//"):
            if mark in line:
                line = line[: line.index(mark)]
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise MeasureError(f"{path}:{number}: continuation line with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        else:
            lines.append((number, stripped))
    return lines


def progress(message):
    print(message, file=sys.stderr, flush=True)


def format_value(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return f"{value:.6g}"


def run(program, description, measure, argv=None, configure=None):
    parser = argparse.ArgumentParser(prog=f"python3 -m {program}", description=description)
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    if configure is not None:
        configure(parser)
    arguments = parser.parse_args(argv)

    try:
        folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("no run folder given and SIGNOFF_DIR is not set")
        folder = Path(folder)
        if not folder.is_dir():
            raise MeasureError(f"{folder}: not a folder")
        figures = measure(folder, arguments)
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasureError(f"{folder}: {name} is not finite")
    except MeasureError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {format_value(value)}")
    return 0
