"""Closed-form lock time"""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.closed_form import (ClosedFormError, boundary_cycles, det_from_set, lock_cycles_det,  # noqa: E402
                               lock_cycles_set, reduction_pct)
from model.deskew_model import ideal_lock_cycles  # noqa: E402

PERIOD = 312.5e-12
EPS = 15e-12


def test_hand_computed_start_below_half_period():
    # g = pi/20 = 0.15708, start 0.3 T = 93.75 ps.
    # (14): n_B = ceil((0.5 - 0.3) / 0.15708) = ceil(1.273) = 2, delay[2] = 0.3 T + 2 * 0.15708 T = 0.61416 T.
    # (12): 0.38584 T = 120.58 ps, and 120.58 * 0.68584^m < 15 needs m > ln(0.12440) / ln(0.68584) = 5.53, so m = 6.
    # (15): 0.7 T = 218.75 ps, and 218.75 * 0.84292^n < 15 needs n > ln(0.06857) / ln(0.84292) = 15.68, so n = 16.
    g = math.pi / 20
    count, delay = boundary_cycles(g, 0.3 * PERIOD, PERIOD)
    assert count == 2
    assert delay == pytest.approx(0.61416 * PERIOD, rel=1e-4)
    assert lock_cycles_det(g, 0.3 * PERIOD, PERIOD, EPS) == 8
    assert lock_cycles_set(g, 0.3 * PERIOD, PERIOD, EPS) == 16
    assert reduction_pct(16, 8) == 50.0


def test_hand_computed_start_in_linear_region():
    # g = 0.1, start 0.6 T: no constant cycles.
    # dual edge: 125 ps * 0.8^m < 15 needs m > ln(0.12) / ln(0.8) = 9.50, so 10.
    # single edge: 125 ps * 0.9^n < 15 needs n > ln(0.12) / ln(0.9) = 20.12, so 21.
    assert boundary_cycles(0.1, 0.6 * PERIOD, PERIOD)[0] == 0
    assert lock_cycles_det(0.1, 0.6 * PERIOD, PERIOD, EPS) == 10
    assert lock_cycles_set(0.1, 0.6 * PERIOD, PERIOD, EPS) == 21
    assert reduction_pct(21, 10) == pytest.approx(52.381, abs=1e-3)


def test_hand_computed_start_above_one_and_a_half_periods():
    # g = 0.1, start 1.75 T: n_B = ceil(0.25 / 0.1) = 3, delay[3] = 1.45 T, 0.45 T = 140.6 ps.
    # 140.6 * 0.8^m < 15 needs m > ln(0.10667) / ln(0.8) = 10.03, so m = 11 and n = 14.
    count, delay = boundary_cycles(0.1, 1.75 * PERIOD, PERIOD)
    assert count == 3
    assert delay == pytest.approx(1.45 * PERIOD)
    assert lock_cycles_det(0.1, 1.75 * PERIOD, PERIOD, EPS) == 14


def test_equation_16_relates_the_two_counts():
    # g = 0.1 from 0.6 T: n_set = ln(0.12) / ln(0.9) = 20.124 maps to ln(0.12) / ln(0.8) = 9.502.
    n_set = math.log(0.12) / math.log(0.9)
    assert det_from_set(0.1, 0.6 * PERIOD, PERIOD, n_set) == pytest.approx(math.log(0.12) / math.log(0.8))

    # pi/20 from 0.3 T: the real count lies within one cycle below the whole count of (12).
    g = math.pi / 20
    n_set = math.log(EPS / (0.7 * PERIOD)) / math.log(1 - g)
    real = det_from_set(g, 0.3 * PERIOD, PERIOD, n_set)
    assert lock_cycles_det(g, 0.3 * PERIOD, PERIOD, EPS) - 1 < real <= lock_cycles_det(g, 0.3 * PERIOD, PERIOD, EPS)
    with pytest.raises(ClosedFormError):
        det_from_set(g, 0.3 * PERIOD, PERIOD, math.nan)


def test_start_inside_the_limit_needs_no_cycle():
    assert lock_cycles_det(0.1, PERIOD + 10e-12, PERIOD, EPS) == 0
    assert lock_cycles_set(0.1, PERIOD - 10e-12, PERIOD, EPS) == 0


def test_lock_takes_longer_with_less_gain_in_both_orders():
    slow, fast = math.pi / 25, math.pi / 10
    assert lock_cycles_det(slow, 0.3 * PERIOD, PERIOD, EPS) > lock_cycles_det(fast, 0.3 * PERIOD, PERIOD, EPS)
    assert lock_cycles_set(fast, 0.4 * PERIOD, PERIOD, EPS) < lock_cycles_set(slow, 0.4 * PERIOD, PERIOD, EPS)


@pytest.mark.parametrize("period", [0.5e-9, 1e-9, 2e-9])
def test_paper_table_at_pi_over_20(period):
    # Table 1 of the reference paper gives the dual-edge lock time as a share of the single-edge one
    # (48.0% simulated is the "52% faster" of its Section 3), calculated 47.7% at pi/20 from 0.3 T with
    # eps = 10 ps. The paper states no period, so the check spans 0.5 to 2 ns.
    g = math.pi / 20
    single = lock_cycles_set(g, 0.3 * period, period, 10e-12)
    dual = lock_cycles_det(g, 0.3 * period, period, 10e-12)
    assert 100 - reduction_pct(single, dual) == pytest.approx(47.7, abs=1.0)


@pytest.mark.parametrize("g", [math.pi / 20, math.pi / 10])
def test_ideal_line_model_agrees_with_closed_form(g):
    closed = reduction_pct(lock_cycles_set(g, 0.3 * PERIOD, PERIOD, EPS), lock_cycles_det(g, 0.3 * PERIOD, PERIOD, EPS))
    single = ideal_lock_cycles(g, 0.3, PERIOD, EPS, dual_edge=False)
    dual = ideal_lock_cycles(g, 0.3, PERIOD, EPS, dual_edge=True)
    print(f"g = {g:.4f}: model {single} and {dual} cycles, closed form reduction {closed:.1f}%")
    assert abs(reduction_pct(single, dual) - closed) <= 1.0


@pytest.mark.parametrize("start", [0.1, 0.3, 0.45, 0.7, 1.3, 1.6, 1.9])
def test_ideal_line_model_counts_match_cycle_for_cycle(start):
    g = 0.13
    assert ideal_lock_cycles(g, start, PERIOD, EPS, True) == lock_cycles_det(g, start * PERIOD, PERIOD, EPS)
    assert ideal_lock_cycles(g, start, PERIOD, EPS, False) == lock_cycles_set(g, start * PERIOD, PERIOD, EPS)


@pytest.mark.parametrize("arguments", [
    (0.5, 0.3 * PERIOD, PERIOD, EPS),
    (0.1, 2 * PERIOD, PERIOD, EPS),
    (0.1, 0.3 * PERIOD, PERIOD, 0.0),
    (math.nan, 0.3 * PERIOD, PERIOD, EPS),
    (0.1, 0.3 * PERIOD, -PERIOD, EPS),
    (0.1, None, PERIOD, EPS),
])
def test_garbled_arguments_fail(arguments):
    with pytest.raises(ClosedFormError):
        lock_cycles_det(*arguments)


def test_single_edge_refuses_unstable_gain():
    with pytest.raises(ClosedFormError):
        lock_cycles_set(1.0, 0.3 * PERIOD, PERIOD, EPS)


@pytest.mark.parametrize("counts", [(0, 0), (10, -1), (10.0, 5), (True, 1)])
def test_reduction_refuses_bad_counts(counts):
    with pytest.raises(ClosedFormError):
        reduction_pct(*counts)
