"""Records written by ngspice's wrdata"""

import math
import os
import sys

import numpy as np


class RecordError(Exception):
    pass


def read_table(path, least_rows):
    """Column names and a table of finite numbers from a wrdata file written with wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line for line in handle.read().split("\n") if line.strip()]
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from None
    if not lines:
        raise RecordError(f"{path} is empty")

    # every line after the header holds one finite number a column
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise RecordError(f"{path} line {number} is not numbers: {line[:60]!r}") from None
        if len(values) != len(names) or not all(map(math.isfinite, values)):
            raise RecordError(f"{path} line {number} does not hold {len(names)} finite numbers")
        rows.append(values)
    if len(rows) < least_rows:
        raise RecordError(f"{path} holds {len(rows)} rows, fewer than {least_rows}")
    return names, np.array(rows)


def report(name, measure):
    """Run measure on the bench's run folder and print its figures, or fail with no figure."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{name}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    print(f"{name}: reading the records in {folder}")
    try:
        figures = measure(folder)
    except RecordError as error:
        print(f"{name} failed: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.5f}")
    return 0
