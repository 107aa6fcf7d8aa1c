"""Reading ngspice wrdata files."""

import os

import numpy as np


class MeasureError(Exception):
    pass


def run_path(name):
    """A bench writes its files in its run folder, which signoff names in SIGNOFF_DIR."""
    if os.path.isabs(name):
        return name
    folder = os.environ.get("SIGNOFF_DIR", "")
    return os.path.join(folder, name) if folder else name


def read_columns(path, columns, repeats=False):
    """Read a wrdata file with at least `columns` numeric columns, every row complete.

    A transient can hold two rows at one time point (ngspice writes both sides of a breakpoint); with
    repeats, the later row of such a pair is kept."""
    path = run_path(path)
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}")
            if len(values) < columns:
                raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {columns}")
            rows.append(values[:columns])
    if len(rows) < 3:
        raise MeasureError(f"{path}: {len(rows)} rows, too few to measure")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds nan or inf")
    steps = np.diff(data[:, 0])
    if repeats:
        keep = np.append(steps != 0, True)
        data, steps = data[keep], steps[steps != 0]
    if np.any(steps <= 0):
        raise MeasureError(f"{path}: the first column does not rise")
    return data
