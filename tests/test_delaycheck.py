"""The independent bench's crossing finder: the right edge, the right sense, interpolated."""
import numpy as np
import pytest

from ufcimlatch import CheckError
from ufcimlatch.delaycheck import crossing

T = np.linspace(0, 10e-9, 1001)


def ramp(t0, up=True):
    v = np.clip((T - t0) / 1e-9, 0, 1) * 1.2
    return v if up else 1.2 - v


def test_rising_crossing_is_interpolated():
    assert crossing(T, ramp(2e-9), 0.6, rising=True) == pytest.approx(2.5e-9, rel=1e-6)


def test_falling_signal_has_no_rising_crossing():
    with pytest.raises(CheckError):
        crossing(T, ramp(2e-9, up=False), 0.6, rising=True)


def test_falling_crossing():
    assert crossing(T, ramp(3e-9, up=False), 0.6, rising=False) == pytest.approx(3.5e-9, rel=1e-6)


def test_only_crossings_after_the_trigger_count():
    v = np.maximum(ramp(1e-9), 0) * (T < 4e-9) + ramp(6e-9) * (T >= 4e-9)
    assert crossing(T, v, 0.6, rising=True, after=4e-9) == pytest.approx(6.5e-9, rel=1e-6)
