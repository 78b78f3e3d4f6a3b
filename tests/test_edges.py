import numpy as np
import pytest

from glowread.edges import MeasureError, crossings, first_crossing, sample

TIME = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0])
WAVE = np.array([0.0, 0.0, 1.2, 1.2, 0.3, 0.6, 0.6, 1.2])


def test_interpolated_crossings():
    assert list(crossings(TIME, WAVE, 0.6, True, 0, 7)) == [1.5, 5.0]
    assert list(crossings(TIME, WAVE, 0.6, False, 0, 6)) == pytest.approx([3 + 0.6 / 0.9])
    assert list(crossings(TIME, WAVE, 0.9, True, 0, 6)) == pytest.approx([1.75])


def test_reaching_the_level_counts_once():
    assert list(crossings(TIME, WAVE, 0.6, True, 3.5, 7)) == [5.0]


def test_window():
    assert first_crossing(TIME, WAVE, 0.6, True, 1.6, 4.9) is None
    assert first_crossing(TIME, WAVE, 0.6, True, 1.6, 6) == 5.0
    assert first_crossing(TIME, WAVE, 0.6, True, 0, 1.4) is None
    assert first_crossing(TIME, WAVE, 0.6, True, 1.5, 1.5) == 1.5
    assert first_crossing(TIME, WAVE, 0.6, False, 0, 6) == pytest.approx(3 + 0.6 / 0.9)


def test_sample():
    assert list(sample(TIME, WAVE, [0.5, 1.25, 6.0])) == [0.0, 0.3, 0.6]
    with pytest.raises(MeasureError, match="outside"):
        sample(TIME, WAVE, [7.5])
