"""Readers of the files that the signoff decks write with wrdata, for the post scripts beside them.

Each file holds a header of names, the sweep's own scale first, then one line of numbers a point.
A post script loads this file by its path (importlib), since signoff starts it as a plain script.
Anything missing, short, garbled or off its sweep raises DataError with one line that names the file.
"""

import math


class DataError(Exception):
    pass


def read_columns(path, needed):
    """Every column of the file at path by its name, which must include the needed ones."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DataError(f"cannot read {path.name} ({error.strerror})") from None
    if not lines:
        raise DataError(f"{path.name} is empty")

    names = lines[0].split()
    missing = [name for name in needed if name not in names]
    if missing:
        raise DataError(f"{path.name} has no column {', '.join(missing)}")

    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise DataError(f"{path.name} line {number} holds {len(fields)} values, expected {len(names)}")
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError:
                raise DataError(f"{path.name} line {number} holds {field!r}, not a number") from None
            if not math.isfinite(value):
                raise DataError(f"{path.name} line {number} holds {field}")
            columns[name].append(value)
    if len(columns[names[0]]) < 2:
        raise DataError(f"{path.name} holds fewer than two points")
    return columns


def check_sweep(name, values, start, end, step):
    """values must run from start to end in steps of step, each within half a step."""
    if abs(values[0] - start) > step / 2 or abs(values[-1] - end) > step / 2:
        raise DataError(f"{name} runs from {values[0]:g} to {values[-1]:g}, expected {start:g} to {end:g}")
    sense = 1 if end > start else -1
    for before, after in zip(values, values[1:]):
        if not 0.5 * step < sense * (after - before) < 1.5 * step:
            raise DataError(f"{name} steps from {before:g} to {after:g}, expected steps of {step:g}")
