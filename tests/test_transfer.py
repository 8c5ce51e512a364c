"""Detector-and-pump transfer measurements"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
from measure import MeasureError  # noqa: E402
from transfer import (charge_per_cycle, incremental_slopes, outer_slope, slope_at_zero,  # noqa: E402
                      summarize, zero_error)

PERIOD = 312.5e-12
CURRENT = 257e-6


def pulses(width_up, width_down, cycles=8, step=0.5e-12):
    """An up pulse on the rising edge and a down pulse on the falling edge of every cycle."""
    time = np.arange(0, cycles * PERIOD + step / 2, step)
    phase = np.mod(time, PERIOD)
    up = (phase >= 20e-12) & (phase < 20e-12 + width_up)
    down = (phase >= 180e-12) & (phase < 180e-12 + width_down)
    return time, CURRENT * (up.astype(float) - down.astype(float))


def test_charge_of_known_pulses():
    time, current = pulses(40e-12, 10e-12)
    charge = charge_per_cycle(time, current, 2 * PERIOD, PERIOD, 4)
    assert charge == pytest.approx(CURRENT * 30e-12, rel=0.03)


def test_charge_sign_follows_the_larger_pulse():
    time, current = pulses(10e-12, 40e-12)
    assert charge_per_cycle(time, current, PERIOD, PERIOD, 5) == pytest.approx(-CURRENT * 30e-12, rel=0.03)


def test_charge_counts_whole_cycles_from_any_start():
    time, current = pulses(25e-12, 0)
    first = charge_per_cycle(time, current, 0.3 * PERIOD, PERIOD, 3)
    second = charge_per_cycle(time, current, 1.7 * PERIOD, PERIOD, 2)
    assert first == pytest.approx(second, rel=0.02)
    assert first == pytest.approx(CURRENT * 25e-12, rel=0.03)


def test_charge_refuses_cycles_beyond_the_run():
    time, current = pulses(20e-12, 20e-12, cycles=3)
    with pytest.raises(MeasureError):
        charge_per_cycle(time, current, PERIOD, PERIOD, 4)


def test_charge_refuses_garbled_waves():
    time, current = pulses(20e-12, 20e-12)
    with pytest.raises(MeasureError):
        charge_per_cycle(time[::-1], current, PERIOD, PERIOD, 2)
    with pytest.raises(MeasureError):
        charge_per_cycle(time, current[:-3], PERIOD, PERIOD, 2)
    broken = current.copy()
    broken[100] = np.nan
    with pytest.raises(MeasureError):
        charge_per_cycle(time, broken, PERIOD, PERIOD, 2)
    with pytest.raises(MeasureError):
        charge_per_cycle(time, current, PERIOD, PERIOD, 1.5)


def kinked(error):
    """Slope of 2 I away from zero and 6 I within 5 ps of it, zero charge at +1 ps."""
    shifted = np.asarray(error) - 1e-12
    inner = np.clip(shifted, -5e-12, 5e-12)
    return 2 * CURRENT * shifted + 4 * CURRENT * inner


ERRORS = np.array([-50, -40, -30, -25, -20, -15, -10, -6, -4, -2, 0,
                   2, 4, 6, 10, 15, 20, 25, 30, 40, 50]) * 1e-12


def test_slopes_of_a_line():
    charge = 2 * CURRENT * ERRORS
    assert np.allclose(incremental_slopes(ERRORS, charge), 2 * CURRENT)
    assert outer_slope(ERRORS, charge) == pytest.approx(2 * CURRENT)
    assert slope_at_zero(ERRORS, charge) == pytest.approx(2 * CURRENT)
    assert zero_error(ERRORS, charge) == 0


def test_kink_near_zero_is_found():
    result = summarize(ERRORS, kinked(ERRORS))
    assert result["slope_max"] == pytest.approx(6 * CURRENT)

    # The step of 4 I times 10 ps across zero steepens the outer line by 20 I ps sum|e| / sum e^2.
    outer = 2 * CURRENT + 20e-12 * CURRENT * 290 / 11250e-12
    assert result["slope_outer"] == pytest.approx(outer, rel=1e-6)
    assert result["linearity"] == pytest.approx(6 * CURRENT / outer, rel=1e-6)
    assert result["zero_error"] == pytest.approx(1e-12)
    assert result["slope_zero"] == pytest.approx(6 * CURRENT)


def test_zero_error_in_both_directions():
    charge = 2 * CURRENT * (ERRORS + 3e-12)
    assert zero_error(ERRORS, charge) == pytest.approx(-3e-12)
    charge = 2 * CURRENT * (ERRORS - 3e-12)
    assert zero_error(ERRORS, charge) == pytest.approx(3e-12)


def test_largest_slope_in_either_order():
    errors = np.array([-30, -10, 0, 10, 30]) * 1e-12
    first = np.array([-5, -3, 0, 1, 3]) * 1e-15
    second = -first[::-1]
    assert summarize(errors, first)["slope_max"] == pytest.approx(3e-15 / 10e-12)
    assert summarize(errors, second)["slope_max"] == pytest.approx(3e-15 / 10e-12)


def test_garbled_transfers_are_refused():
    charge = 2 * CURRENT * ERRORS
    with pytest.raises(MeasureError):
        summarize(ERRORS[::-1], charge)
    with pytest.raises(MeasureError):
        summarize(ERRORS, charge[:-1])
    broken = charge.copy()
    broken[4] = np.nan
    with pytest.raises(MeasureError):
        summarize(ERRORS, broken)
    with pytest.raises(MeasureError):
        zero_error(ERRORS, np.abs(charge) + 1e-15)
    with pytest.raises(MeasureError):
        outer_slope(ERRORS[ERRORS > -20e-12], charge[ERRORS > -20e-12])
    with pytest.raises(MeasureError):
        summarize(ERRORS, -charge)
    with pytest.raises(MeasureError):
        summarize([], [])


def test_deck_starts_every_case_bias_near_its_levels():
    from types import SimpleNamespace

    from transfer import transfer_deck
    deck = transfer_deck(SimpleNamespace(vdd=0.7), 1, 3.2e9, [-10e-12, 0.0, 10e-12], 0.31, "x.data")
    nodesets = [line for line in deck.split("\n") if line.startswith(".nodeset")]
    assert len(nodesets) == 2
    assert "v(ri_c2)=0" in nodesets[1] and "v(fb_c0)=0" in nodesets[1] and "_c3" not in nodesets[1]
    for case in range(3):
        assert f"v(nbias_c{case})=0.4130" in nodesets[0] and f"v(pbias_c{case})=0.2800" in nodesets[0]
    assert "_c3" not in nodesets[0]


def test_deck_starts_the_divider_at_its_levels_and_refuses_a_missing_one():
    from types import SimpleNamespace

    from transfer import TAP_NODES, transfer_deck
    taps = {"vth_hi": 0.448, "vpre_s": 0.42, "vpre_m": 0.35, "vpre_l": 0.28, "vth_lm": 0.231, "vth_lo": 0.203}
    deck = transfer_deck(SimpleNamespace(vdd=0.7), 1, 3.2e9, [-10e-12, 10e-12], 0.31, "x.data", taps=taps)
    nodesets = [line for line in deck.split("\n") if line.startswith(".nodeset")]
    assert len(nodesets) == 3
    assert "v(vlo_c1)=0.20300" in nodesets[2] and "v(vhi_c0)=0.44800" in nodesets[2]
    assert "v(vlm_c0)=0.23100" in nodesets[2] and "_c2" not in nodesets[2]
    assert nodesets[2].count("=") == 2 * len(TAP_NODES)
    del taps["vth_lm"]
    with pytest.raises(MeasureError):
        transfer_deck(SimpleNamespace(vdd=0.7), 1, 3.2e9, [-10e-12, 10e-12], 0.31, "x.data", taps=taps)


def test_deck_takes_its_largest_step():
    from types import SimpleNamespace

    from transfer import transfer_deck
    for step, text in ((None, "1e-12"), (2e-12, "2e-12")):
        extra = {} if step is None else {"max_step": step}
        deck = transfer_deck(SimpleNamespace(vdd=0.7), 1, 3.2e9, [-10e-12, 10e-12], 0.31, "x.data", **extra)
        tran = [line for line in deck.split("\n") if line.startswith("tran ")]
        print("transient line:", tran)
        assert len(tran) == 1 and tran[0].endswith(f" 0 {text}")
