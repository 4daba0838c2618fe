"""Figures from waveforms that ngspice wrote with wrdata."""

from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A waveform that is missing, garbled or never reaches the level asked for."""


def read_wrdata(path: Path, names: tuple[str, ...]) -> dict[str, np.ndarray]:
    """Read a wrdata file written with wr_singlescale: time, then one column per name."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path} ({error.strerror})") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names) + 1:
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, expected {len(names) + 1}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
    if len(rows) < 3:
        raise MeasureError(f"{path} holds {len(rows)} time points")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not rise on every line")
    waves = {"time": table[:, 0]}
    waves.update({name: table[:, index + 1] for index, name in enumerate(names)})
    return waves


def crossing(time: np.ndarray, values: np.ndarray, level: float, rising: bool, after: float = -np.inf) -> float:
    """First time after `after` at which the wave crosses level in the given sense, interpolated."""
    # the search starts at `after` itself, interpolated, so a crossing earlier in its step is not taken
    if after > time[0]:
        later = time > after
        values = np.concatenate(([np.interp(after, time, values)], values[later]))
        time = np.concatenate(([after], time[later]))
    signed = (values - level) if rising else (level - values)
    for index in range(1, len(time)):
        if signed[index - 1] < 0 <= signed[index]:
            share = -signed[index - 1] / (signed[index] - signed[index - 1])
            return float(time[index - 1] + share * (time[index] - time[index - 1]))
    sense = "rising" if rising else "falling"
    raise MeasureError(f"the wave never crosses {level:.4g} {sense} after {after:.4g} s")


def delay(time, source, target, source_level, target_level, source_rising, target_rising) -> float:
    """From the source's crossing of its level to the target's next crossing of its own."""
    start = crossing(time, source, source_level, source_rising)
    return crossing(time, target, target_level, target_rising, after=start) - start


def transition(time, values, low, high, rising, after=-np.inf) -> float:
    """Time between the low and high slew levels, in the edge's own order."""
    if not low < high:
        raise MeasureError(f"slew levels {low:.4g} and {high:.4g} are not in order")
    first, second = (low, high) if rising else (high, low)
    start = crossing(time, values, first, rising, after)
    return crossing(time, values, second, rising, start) - start


def integral(time, values, start=-np.inf, stop=np.inf) -> float:
    """Trapezoidal integral between start and stop, with the ends interpolated."""
    start, stop = max(start, time[0]), min(stop, time[-1])
    if not start < stop:
        raise MeasureError(f"empty window from {start:.4g} to {stop:.4g} s")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, values)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(points)) / 2)


def settled(values, rail, swing, share) -> bool:
    """True when the wave ends within share of the swing from the rail."""
    return abs(values[-1] - rail) <= share * swing
