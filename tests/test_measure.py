# ==============================================================================
# test_measure.py  Crossings, windows and averages
# ==============================================================================
import numpy as np
import pytest

from nectile import measure


def ramp():
    time = np.linspace(0.0, 10e-9, 1001)
    value = np.interp(time, [0, 2e-9, 4e-9, 6e-9, 8e-9, 10e-9], [0, 0, 1.8, 1.8, 0, 0])
    return time, value


def test_crossing_times_of_a_trapezoid():
    time, value = ramp()
    assert measure.crossings(time, value, 0.9, "rise") == pytest.approx([3e-9], abs=1e-13)
    assert measure.crossings(time, value, 0.9, "fall") == pytest.approx([7e-9], abs=1e-13)
    assert measure.crossings(time, value, 0.9) == pytest.approx([3e-9, 7e-9], abs=1e-13)


def test_crossing_level_sets_the_time():
    time, value = ramp()
    # a quarter of the swing is reached a quarter of the way up the edge
    assert measure.first_crossing(time, value, 0.45, "rise") == pytest.approx(2.5e-9, abs=1e-13)


def test_crossing_window_excludes_earlier_edges():
    time, value = ramp()
    assert measure.crossings(time, value, 0.9, "either", start=5e-9) == pytest.approx([7e-9])
    with pytest.raises(measure.MeasureError):
        measure.first_crossing(time, value, 0.9, "rise", start=5e-9)


def test_window_max_and_sample():
    time, value = ramp()
    assert measure.window_max(time, value, 0, 2.5e-9) == pytest.approx(0.45, abs=1e-3)
    assert measure.sample(time, value, 3e-9) == pytest.approx(0.9)
    with pytest.raises(measure.MeasureError):
        measure.sample(time, value, 11e-9)


def test_average_of_trapezoid():
    time, value = ramp()
    # area 1.8 V x (2 ns flat + 2 ns of edges) over 10 ns
    assert measure.average(time, value, 0, 10e-9) == pytest.approx(0.72, rel=1e-6)
    assert measure.average(time, value, 4e-9, 6e-9) == pytest.approx(1.8)


def test_unequal_peaks_in_both_orders():
    time = np.linspace(0, 4, 401)
    first = np.where(time < 2, np.sin(np.pi * time / 2), 0.5 * np.sin(np.pi * (time - 2) / 2))
    second = first[::-1]
    assert measure.window_max(time, first, 0, 4) == pytest.approx(1.0, abs=1e-3)
    assert measure.window_max(time, second, 0, 4) == pytest.approx(1.0, abs=1e-3)
    assert measure.window_max(time, first, 2, 4) == pytest.approx(0.5, abs=1e-3)
    assert measure.window_max(time, second, 0, 2) == pytest.approx(0.5, abs=1e-3)


@pytest.mark.parametrize("time, value", [
    ([0, 1, 1], [0, 1, 2]),
    ([0, 1], [0, float("nan")]),
    ([0, 1, 2], [0, 1]),
    ([0], [0]),
])
def test_garbled_waveforms_fail(time, value):
    with pytest.raises(measure.MeasureError):
        measure.crossings(time, value, 0.5)


def test_bad_edge_name_fails():
    time, value = ramp()
    with pytest.raises(measure.MeasureError):
        measure.crossings(time, value, 0.9, "up")
