"""Reads the numeric tables that ngspice's wrdata writes."""

import math
import os

import numpy as np

MIN_POINTS = 10


def read_table(path, columns, error):
    """Rows of exactly `columns` finite numbers, after an optional line of vector names.

    Raises `error` on a file that can't be read, a garbled line or too few points.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as failure:
        raise error(f"cannot read {path}: {failure}") from failure

    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            # The only text line allowed is the vector names ahead of the data.
            if not rows and number == 1:
                continue
            raise error(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if len(values) != columns or not all(math.isfinite(value) for value in values):
            raise error(f"{path}:{number}: expected {columns} finite values, got {line.strip()!r}")
        rows.append(values)

    if len(rows) < MIN_POINTS:
        raise error(f"{path}: {len(rows)} points, at least {MIN_POINTS} are needed")
    return np.array(rows)


def input_path(argv, name):
    """The file named on the command line, else `name` in the signoff run folder, else None."""
    if argv:
        return argv[0]
    folder = os.environ.get("SIGNOFF_DIR")
    return os.path.join(folder, name) if folder else None
