"""Band choice and stimulus of the loop bench"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import loop  # noqa: E402

PS = 1e-12


def delays(short, long):
    table = {f"vpre_s_{band}": value * PS for band, value in enumerate(short) if value is not None}
    table |= {f"vth_lo_{band}": value * PS for band, value in enumerate(long) if value is not None}
    return table


def test_choose_band_takes_the_first_that_brackets():
    short = [180, 240, 300, 360, 420, 480, 540, 600]
    long = [245, 330, 420, 510, 600, 700, 790, 880]
    assert loop.choose_band(delays(short, long)) == 1


def test_choose_band_skips_a_band_that_starts_above_t():
    short = [180, 320, 300, 360, 420, 480, 540, 600]
    long = [245, 330, 420, 510, 600, 700, 790, 880]
    assert loop.choose_band(delays(short, long)) == 2


def test_choose_band_reads_a_missing_long_end_as_past_t():
    short = [280, 340, None, None, None, None, None, None]
    long = [None] * 8
    assert loop.choose_band(delays(short, long)) == 0


def test_choose_band_finds_none_when_no_band_reaches_t():
    short = [100, 110, 120, 130, 140, 150, 160, 170]
    long = [200, 210, 220, 230, 240, 250, 260, 270]
    assert loop.choose_band(delays(short, long)) is None
    assert loop.choose_band({}) is None


def test_read_delays_takes_only_printed_measures():
    text = ("d_vpre_s_0          =  2.5e-10 targ=  1e-09 trig=  7.5e-10\n"
            "Error: measure  d_vth_lo_0  trig(TARG) : out of interval\n"
            "d_vth_lo_1 = 3.1e-10\n")
    assert loop.read_delays(text) == {"vpre_s_0": 2.5e-10, "vth_lo_1": 3.1e-10}


def test_read_delays_fails_on_a_garbled_value():
    with pytest.raises(ValueError):
        loop.read_delays("d_vpre_s_0 = 2.5e-1x\n")


def test_reference_steps_by_a_tenth_of_a_period_at_cycle_fifty():
    edges, first = loop.reference_edges()
    spacing = np.diff(edges)
    step = first + loop.STEP_CYCLE
    assert edges[first] > loop.ARM_AT > edges[first - 1]
    assert spacing[step - 1] == pytest.approx(1.1 * loop.PERIOD)
    assert np.delete(spacing, step - 1) == pytest.approx(np.full(spacing.size - 1, loop.PERIOD))


def test_bits_are_least_significant_first():
    assert loop.bits(1) == [1, 0, 0]
    assert loop.bits(6) == [0, 1, 1]
