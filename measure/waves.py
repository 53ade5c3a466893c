"""Reads the tables that ngspice's wrdata writes with wr_singlescale and wr_vecnames."""

import math
import os
import sys


class MeasureError(Exception):
    """The input cannot give a figure: a file, a column or a number is missing or garbled."""


def read(path):
    """Columns by name, in lower case. A name that appears twice in a row is a complex vector."""
    try:
        with open(path) as stream:
            lines = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")
    names = [name.lower() for name in lines[0]]
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} values under {len(names)} names")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: a value is not a number") from None
        if not all(map(math.isfinite, rows[-1])):
            raise MeasureError(f"{path}:{number}: a value is not finite")

    columns, index = {}, 0
    while index < len(names):
        values = [row[index] for row in rows]
        if index + 1 < len(names) and names[index + 1] == names[index]:
            values = [complex(real, row[index + 1]) for real, row in zip(values, rows)]
            index += 1
        if names[index] in columns:
            raise MeasureError(f"{path}: the column {names[index]} appears twice")
        columns[names[index]] = values
        index += 1

    scale = columns[names[0]]
    if any(later <= earlier for earlier, later in zip(scale, scale[1:])):
        raise MeasureError(f"{path}: the scale {names[0]} does not rise")
    return columns


def column(columns, name, path=""):
    try:
        return columns[name.lower()]
    except KeyError:
        raise MeasureError(f"{path or 'table'}: no column {name}") from None


def load(folder, name, columns):
    """The named columns of one table in a run folder."""
    path = os.path.join(folder, name)
    table = read(path)
    return {column_name: column(table, column_name, path) for column_name in columns}


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "")
    if not folder:
        raise MeasureError("no run folder: set SIGNOFF_DIR or give the folder")
    return folder


def report(figures):
    """Print each figure as signoff reads it, with a plain line for each one that was withheld."""
    for name, value in figures.items():
        if isinstance(value, str):
            print(f"withheld {name}: {value}")
        else:
            print(f"{name} = {value:.6g}")


def main(bench, compute):
    """Print the figures that compute gives for the run folder, or fail on input that gives none."""
    try:
        report(compute(run_folder()))
    except MeasureError as error:
        print(f"{bench} measurement failed: {error}", file=sys.stderr)
        return 1
    return 0
