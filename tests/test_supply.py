import numpy as np
import pytest

from measure import MeasureError
from measure.supply import mean_current


def uneven_grid():
    # dense points in the second half, where a plain sample mean would weigh the current too high
    return np.concatenate((np.linspace(0, 5, 11), np.linspace(5.01, 10, 500)))


def test_linear_current_on_an_uneven_grid():
    time = uneven_grid()
    idd = 1e-3 + 1e-4 * time
    assert mean_current(time, idd, 2.0, 8.0) == pytest.approx(1.5e-3, rel=1e-12)
    assert np.mean(idd[(time >= 2) & (time <= 8)]) > 1.52e-3


def test_whole_cycles_of_a_pulsed_current():
    time = np.linspace(0, 100, 100001)
    idd = np.where((time % 20) < 5, 3e-3, 1e-3)
    assert mean_current(time, idd, 20.0, 60.0) == pytest.approx(1.5e-3, rel=1e-3)


def test_window_outside_the_record():
    time = uneven_grid()
    with pytest.raises(MeasureError):
        mean_current(time, time * 0, 2.0, 12.0)
