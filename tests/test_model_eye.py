import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.eye import EyeError, eye_height, sample  # noqa: E402

UI = 625.0


def stepped(levels):
    """A waveform holding each level for one UI, sampled every 5 ps."""
    time = np.arange(len(levels) * 125) * 5.0
    return time, np.repeat(levels, 125), (np.arange(len(levels)) + 0.5) * UI


def test_known_height():
    levels = [0.1, 0.8, 0.25, 0.9, 0.7, 0.2]
    bits = [0, 1, 0, 1, 1, 0]
    time, wave, instants = stepped(levels)
    assert eye_height(time, wave, instants, bits) == pytest.approx(0.7 - 0.25)


def test_order_of_ones_and_zeros():
    # the worst one and the worst zero sit first in one case and last in the other
    first = eye_height(*stepped([0.25, 0.7, 0.1, 0.9]), [0, 1, 0, 1])
    last = eye_height(*stepped([0.1, 0.9, 0.25, 0.7]), [0, 1, 0, 1])
    assert first == pytest.approx(0.45)
    assert last == pytest.approx(0.45)


def test_swapped_bits_close_the_eye():
    time, wave, instants = stepped([0.1, 0.8, 0.25, 0.9])
    assert eye_height(time, wave, instants, [1, 0, 1, 0]) == pytest.approx(0.1 - 0.9)


def test_interpolated_instant():
    time = np.array([0.0, 100.0])
    wave = np.array([0.0, 1.0])
    assert sample(time, wave, [25.0])[0] == pytest.approx(0.25)


@pytest.mark.parametrize("change", ["nan", "length", "outside", "bits", "ones", "backward", "text"])
def test_bad_input_fails(change):
    time, wave, instants = stepped([0.1, 0.8, 0.25, 0.9])
    bits = [0, 1, 0, 1]
    if change == "nan":
        wave = wave.astype(float)
        wave[10] = np.nan
    elif change == "length":
        wave = wave[:-1]
    elif change == "outside":
        instants = instants + 1000.0
    elif change == "bits":
        bits = [0, 2, 0, 1]
    elif change == "ones":
        bits = [0, 0, 0, 0]
    elif change == "backward":
        time = time[::-1]
    elif change == "text":
        wave = ["high"] * len(time)
    with pytest.raises(EyeError):
        eye_height(time, wave, instants, bits)
