"""Loop measurements"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
from measure import (MeasureError, average_power, crossings, lock_cycle, phase_errors,  # noqa: E402
                     read_wrdata, worst_error)

PERIOD = 312.5e-12


def square(edges_rise, edges_fall, stop, step=1e-12, swing=0.7, ramp=15e-12):
    """A clock with linear edges of the given 0 to 100% ramp, centred on each edge time."""
    time = np.arange(0, stop, step)
    wave = np.zeros_like(time)
    for rise, fall in zip(edges_rise, edges_fall):
        wave += np.clip((time - rise) / ramp + 0.5, 0, 1) - np.clip((time - fall) / ramp + 0.5, 0, 1)
    return time, swing * wave


def test_crossings_find_known_edges():
    rises = 100e-12 + PERIOD * np.arange(4)
    time, wave = square(rises, rises + PERIOD / 2, 1.5e-9)
    assert np.allclose(crossings(time, wave, 0.35, "rise"), rises, atol=0.05e-12)
    assert np.allclose(crossings(time, wave, 0.35, "fall"), rises + PERIOD / 2, atol=0.05e-12)


def test_crossings_refuse_a_wrong_edge_name():
    time, wave = square([1e-10], [2e-10], 4e-10)
    with pytest.raises(MeasureError):
        crossings(time, wave, 0.35, "up")


def test_phase_error_sign_and_size():
    ref = 100e-12 + PERIOD * np.arange(6)
    late = phase_errors(ref, ref + 12e-12, PERIOD)
    early = phase_errors(ref, ref - 24e-12, PERIOD)
    assert np.allclose(late, 12e-12)
    assert np.allclose(early, -24e-12)


def test_phase_error_pairs_the_nearest_edge():
    ref = 100e-12 + PERIOD * np.arange(5)
    fb = ref + PERIOD - 30e-12
    assert np.allclose(phase_errors(ref, fb, PERIOD)[1:], -30e-12)


def test_phase_error_without_feedback_is_unknown():
    ref = 100e-12 + PERIOD * np.arange(3)
    assert np.all(np.isnan(phase_errors(ref, [], PERIOD)))


def test_lock_cycle_counts_from_the_last_miss():
    errors = np.array([80, 40, 10, 20, 12, 5, -3, 2, -1, 1]) * 1e-12
    assert lock_cycle(errors, 15e-12) == 4
    assert lock_cycle(errors[::-1] * 0 + 1e-12, 15e-12) == 0


def test_lock_cycle_none_when_it_ends_outside():
    errors = np.array([1, 2, 3, 40]) * 1e-12
    assert lock_cycle(errors, 15e-12) is None


def test_lock_cycle_counts_a_missing_cycle_as_outside():
    errors = np.array([1, np.nan, 1, 1]) * 1e-12
    assert lock_cycle(errors, 15e-12) == 2


def test_worst_error_in_both_orders():
    errors = np.array([3, -9, 4]) * 1e-12
    assert worst_error(errors) == pytest.approx(9e-12)
    assert worst_error(errors[::-1]) == pytest.approx(9e-12)
    assert worst_error(-errors) == pytest.approx(9e-12)


def test_worst_error_fails_on_a_missing_cycle():
    with pytest.raises(MeasureError):
        worst_error([1e-12, np.nan])


def test_average_power_of_a_known_current():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where(time < 5e-9, 1e-3, 3e-3)
    assert average_power(time, current, 0.7, 6e-9, 10e-9) == pytest.approx(2.1e-3, rel=1e-6)
    assert average_power(time, current, 0.7, 0, 10e-9) == pytest.approx(1.4e-3, rel=1e-2)


def test_average_power_refuses_a_window_outside_the_run():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        average_power(time, np.ones(11), 0.7, 0.5e-9, 2e-9)


def test_read_wrdata(tmp_path):
    path = tmp_path / "run.data"
    path.write_text(" time v(ref) i(vdd)\n 0 0 1e-3\n 1e-12 0.7 2e-3\n 2e-12 0.1 3e-3\n")
    columns = read_wrdata(path, ["v(ref)", "i(vdd)"])
    assert columns["v(ref)"][1] == 0.7
    assert columns["i(vdd)"][2] == 3e-3


@pytest.mark.parametrize("text", ["", " time v(ref)\n", " time v(ref)\n 0 0\n 1e-12 x\n", " time v(ref)\n 0 0 5\n 1 1 5\n",
                                  " time v(ref)\n 2e-12 0\n 1e-12 1\n", " time v(ref)\n 0 0\n 1e-12 nan\n",
                                  " time v(ref) v(fb)\n 0 0 0.7\n 1e-12 0.1\n"])
def test_read_wrdata_fails_on_garbled_input(tmp_path, text):
    path = tmp_path / "run.data"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_wrdata(path, ["v(ref)"])


def test_read_wrdata_finds_columns_by_name(tmp_path):
    path = tmp_path / "run.data"
    path.write_text(" time v(d0) v(u0)\n 0 0.7 0\n 1e-12 0.6 0.1\n")
    columns = read_wrdata(path, ["v(u0)", "v(d0)"])
    assert np.allclose(columns["v(u0)"], [0, 0.1])
    assert np.allclose(columns["v(d0)"], [0.7, 0.6])


def test_read_wrdata_fails_on_a_missing_file_or_column(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.data", ["v(ref)"])
    path = tmp_path / "run.data"
    path.write_text(" time v(ref)\n 0 0\n 1e-12 1\n")
    with pytest.raises(MeasureError):
        read_wrdata(path, ["v(fb)"])
