"""Tests of the waveform figures on synthetic ramps and a real wrdata file of the harness."""

from pathlib import Path

import numpy as np
import pytest

from saddle_shift.characterise.harness import COLUMNS
from saddle_shift.characterise.measure import (MeasureError, crossing, delay, integral, read_wrdata, settled,
                                               transition)

TIME = np.linspace(0.0, 20.0, 2001)


def pulse(rise_at: float, rise_length: float, fall_at: float, fall_length: float) -> np.ndarray:
    """A unit pulse whose corners fall on samples of TIME, so interpolated crossings are exact."""
    return np.interp(TIME, [rise_at, rise_at + rise_length, fall_at, fall_at + fall_length], [0, 1, 1, 0])


def wrdata(tmp_path, text: str) -> Path:
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


# reading wrdata
def test_good_file(tmp_path):
    rows = [f"{index * 1e-10:.6e} {0.12 * index:.6e} {0.33 * index:.6e} {-1e-6 * index:.6e} 0 0"
            for index in range(11)]
    waves = read_wrdata(wrdata(tmp_path, "\n".join(rows) + "\n"), COLUMNS)
    assert set(waves) == {"time", *COLUMNS}
    assert len(waves["time"]) == 11
    assert waves["time"][-1] == pytest.approx(1e-9)
    assert waves["a"][-1] == pytest.approx(1.2)
    assert waves["y"][-1] == pytest.approx(3.3)
    assert waves["low"][-1] == pytest.approx(-1e-5)


@pytest.mark.parametrize("text, message", [
    ("0 0 0\n1 1 x\n2 2 2\n", r"wave.txt:2: not a number in '1 1 x'"),
    ("0 0 0\n1 1\n2 2 2\n", r"wave.txt:2: 2 columns, expected 3"),
    ("0 0 0\n1 1 1\n", r"holds 2 time points"),
    ("0 0 0\n1 1 1\n1 2 2\n", r"time does not rise"),
    ("0 0 0\n2 1 1\n1 2 2\n", r"time does not rise"),
    ("0 0 0\n1 nan 1\n2 2 2\n", r"not finite"),
    ("0 0 0\n1 1 inf\n2 2 2\n", r"not finite"),
])
def test_bad_file(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(wrdata(tmp_path, text), ("a", "y"))


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_wrdata(tmp_path / "nosuch.txt", ("a", "y"))


# crossings
@pytest.mark.parametrize("level", [0.2, 0.5, 0.8])
def test_crossing_on_ramp(level):
    wave = pulse(2.0, 4.0, 10.0, 2.0)
    assert crossing(TIME, wave, level, rising=True) == pytest.approx(2.0 + 4.0 * level, abs=1e-12)
    assert crossing(TIME, wave, level, rising=False) == pytest.approx(12.0 - 2.0 * level, abs=1e-12)


def test_crossing_after():
    wave = pulse(2.0, 1.0, 5.0, 1.0) + pulse(9.0, 1.0, 14.0, 1.0)
    assert crossing(TIME, wave, 0.5, rising=True) == pytest.approx(2.5)
    assert crossing(TIME, wave, 0.5, rising=True, after=2.5) == pytest.approx(9.5)
    assert crossing(TIME, wave, 0.5, rising=False, after=6.0) == pytest.approx(14.5)


def test_crossing_after_inside_interval():
    time = np.array([0.0, 2.0, 3.0, 4.0])
    wave = np.array([0.0, 2.0, 0.0, 2.0])
    assert crossing(time, wave, 1.0, rising=True, after=1.5) == pytest.approx(3.5)


def test_never_crosses():
    wave = 0.4 * pulse(2.0, 1.0, 5.0, 1.0)
    with pytest.raises(MeasureError, match="never crosses 0.5 rising"):
        crossing(TIME, wave, 0.5, rising=True)
    with pytest.raises(MeasureError, match="falling"):
        crossing(TIME, pulse(2.0, 1.0, 5.0, 1.0), 0.5, rising=False, after=6.0)


# delay and slew, with the rise and fall figures unequal in both orders
@pytest.mark.parametrize("rise_delay, fall_delay", [(1.0, 2.5), (2.5, 1.0)])
def test_delay(rise_delay, fall_delay):
    source = pulse(2.0, 2.0, 8.0, 2.0)
    target = 3.3 * pulse(2.5 + rise_delay, 1.0, 8.5 + fall_delay, 1.0)
    inverted = 3.3 - target
    assert delay(TIME, source, target, 0.5, 1.65, True, True) == pytest.approx(rise_delay)
    assert delay(TIME, source, target, 0.5, 1.65, False, False) == pytest.approx(fall_delay)
    assert delay(TIME, source, inverted, 0.5, 1.65, True, False) == pytest.approx(rise_delay)
    assert delay(TIME, source, inverted, 0.5, 1.65, False, True) == pytest.approx(fall_delay)


@pytest.mark.parametrize("rise_length, fall_length", [(1.0, 3.0), (3.0, 1.0)])
def test_transition(rise_length, fall_length):
    wave = 3.3 * pulse(2.0, rise_length, 10.0, fall_length)
    assert transition(TIME, wave, 0.66, 2.64, rising=True) == pytest.approx(0.6 * rise_length)
    assert transition(TIME, wave, 0.66, 2.64, rising=False) == pytest.approx(0.6 * fall_length)


def test_transition_levels_out_of_order():
    with pytest.raises(MeasureError, match="not in order"):
        transition(TIME, pulse(2.0, 1.0, 5.0, 1.0), 0.8, 0.2, rising=True)


# integral
def test_integral_with_interpolated_ends():
    time = np.arange(11.0)
    assert integral(time, time) == pytest.approx(50.0)
    assert integral(time, time, start=2.5, stop=7.25) == pytest.approx((7.25 ** 2 - 2.5 ** 2) / 2)
    assert integral(time, time, start=-5.0, stop=1.5) == pytest.approx(1.5 ** 2 / 2)


@pytest.mark.parametrize("start, stop", [(3.0, 3.0), (4.0, 2.0), (12.0, np.inf)])
def test_integral_empty_window(start, stop):
    time = np.arange(11.0)
    with pytest.raises(MeasureError, match="empty window"):
        integral(time, time, start=start, stop=stop)


# settling at 2% of a 3.3 V swing, that is 66 mV
@pytest.mark.parametrize("rail, last, expected", [
    (3.3, 3.3 - 0.065, True),
    (3.3, 3.3 - 0.067, False),
    (0.0, 0.065, True),
    (0.0, 0.067, False),
])
def test_settled(rail, last, expected):
    assert settled(np.array([1.65, last]), rail, 3.3, 0.02) == expected
