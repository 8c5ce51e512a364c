"""Model fitting, model figures and stimulus of the loop bench"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import loop  # noqa: E402
from measure import MeasureError  # noqa: E402

PS = 1e-12
PERIOD = 312.5 * PS
GRID = [0.0, 0.1, 0.2, 0.3, 0.4, 0.5]
LEVELS = {"vth_hi": 0.45, "vpre_s": 0.41, "vpre_l": 0.32, "vth_lm": 0.30, "vth_lo": 0.28}


def line(short, slope):
    """A delay falling linearly with vctrl, short at 0.41 V, in ps per volt."""
    return [(short + slope * (0.41 - level)) * PS for level in GRID]


def test_tuning_rows_read_a_sweep_and_mark_lost_edges():
    rows = loop.tuning_rows({"bands": [0, 1], "delay": [[3e-10, None], [4e-10, 3.5e-10]]}, [0, 1], 2)
    assert rows[1] == [4e-10, 3.5e-10]
    assert rows[0][0] == 3e-10 and math.isnan(rows[0][1])


@pytest.mark.parametrize("bands, rows", [([0], [[3e-10]]), ([1], [[3e-10, 2e-10]]), ([0], [[3e-10, -1e-12]]),
                                         ([0], [[3e-10, math.inf]]), ([0], [[3e-10, "x"]]), ([0, 1], [[3e-10, 2e-10]])])
def test_tuning_rows_refuse_a_short_missing_or_garbled_band(bands, rows):
    with pytest.raises((MeasureError, ValueError)):
        loop.tuning_rows({"bands": bands, "delay": rows}, [0], 2)


def test_crossing_vctrl_finds_the_lock_point():
    row = line(280, 500)
    # 312.5 ps lies 32.5 ps above the preset delay, 65 mV below 0.41 V
    assert loop.crossing_vctrl(GRID, row, PERIOD, 0.30, 0.41) == pytest.approx(0.345, abs=1e-6)
    assert loop.crossing_vctrl(GRID, row, 500 * PS, 0.30, 0.41) is None


def test_lock_band_takes_the_first_band_that_reaches_t_before_the_margin():
    delays = [line(230, 500), line(280, 500), line(330, 500), line(380, 500)]
    band, point = loop.lock_band(GRID, delays, LEVELS, PERIOD)
    assert band == 1
    assert point == pytest.approx(0.345, abs=1e-6)


def test_lock_band_skips_a_band_whose_lock_point_lies_within_the_margin():
    # band 0 reaches T only between vth_lm and vth_lo
    delays = [line(268, 400), line(300, 500)]
    assert np.interp(0.30, GRID, delays[0]) < PERIOD < np.interp(0.28, GRID, delays[0])
    assert loop.lock_band(GRID, delays, LEVELS, PERIOD)[0] == 1


def test_lock_band_skips_lost_edges_and_finds_none_out_of_range():
    lost = line(280, 500)
    lost[4] = math.nan
    assert loop.lock_band(GRID, [lost, line(300, 500)], LEVELS, PERIOD)[0] == 1
    # a lost edge away from the preset and the margin does not matter
    far = line(280, 500)
    far[0] = far[1] = math.nan
    assert loop.lock_band(GRID, [far, line(300, 500)], LEVELS, PERIOD)[0] == 0
    assert loop.lock_band(GRID, [line(100, 100), line(120, 100)], LEVELS, PERIOD) == (None, None)


def test_transfer_vctrl_clamps_to_the_nearer_window_end():
    assert loop.transfer_vctrl(GRID, line(280, 500), LEVELS, PERIOD) == pytest.approx(0.345, abs=1e-6)
    assert loop.transfer_vctrl(GRID, line(400, 500), LEVELS, PERIOD) == LEVELS["vth_hi"]
    assert loop.transfer_vctrl(GRID, line(150, 500), LEVELS, PERIOD) == LEVELS["vth_lo"]


def test_preset_overlap_takes_the_least_in_either_order():
    delays = [line(230, 500), line(280, 500), line(330, 500)]
    # band k at 0.30 V is 55 ps above its preset, the next band starts 50 ps later: 5 ps
    assert loop.preset_overlap(GRID, delays, 0.41, 0.30) == pytest.approx(5 * PS)
    first = [line(230, 500), line(290, 500), line(340, 500)]
    last = [line(230, 500), line(280, 500), line(340, 500)]
    assert loop.preset_overlap(GRID, first, 0.41, 0.30) == pytest.approx(-5 * PS)
    assert loop.preset_overlap(GRID, last, 0.41, 0.30) == pytest.approx(-5 * PS)


def test_preset_overlap_fails_on_a_missing_delay():
    delays = [line(230, 500), [math.nan] * len(GRID)]
    with pytest.raises(MeasureError):
        loop.preset_overlap(GRID, delays, 0.41, 0.30)
    with pytest.raises(MeasureError):
        loop.preset_overlap(GRID, delays[::-1], 0.41, 0.30)


def test_preset_overlap_stops_at_the_band_that_reaches_the_longest_period():
    # band 1 reaches 390 ps at the margin, past a longest period of 380 ps, so band 2 is never tried
    delays = [line(230, 500), line(335, 500), [math.nan] * len(GRID)]
    assert loop.preset_overlap(GRID, delays, 0.41, 0.30, longest_period=380 * PS) == pytest.approx(-50 * PS)
    with pytest.raises(MeasureError):
        loop.preset_overlap(GRID, delays, 0.41, 0.30, longest_period=400 * PS)


def test_worst_offsets_keep_the_largest_in_either_order():
    trips = {"hi": [1e-3, -4e-3, 2e-3], "lo": [3e-3, -1e-3], "lm": [-2e-3, 2.5e-3]}
    assert loop.worst_offsets(trips) == {"hi": -4e-3, "lo": 3e-3, "lm": 2.5e-3}
    reverse = {name: values[::-1] for name, values in trips.items()}
    assert loop.worst_offsets(reverse) == {"hi": -4e-3, "lo": 3e-3, "lm": 2.5e-3}


@pytest.mark.parametrize("trips", [{"hi": [1e-3], "lo": [1e-3]}, {"hi": [], "lo": [1e-3], "lm": [1e-3]},
                                   {"hi": [math.nan], "lo": [1e-3], "lm": [1e-3]}])
def test_worst_offsets_fail_on_missing_values(trips):
    with pytest.raises((MeasureError, KeyError)):
        loop.worst_offsets(trips)


def test_window_distance_is_negative_outside():
    levels = {"vth_hi": 0.448, "vth_lo": 0.28}
    assert loop.window_distance(0.30, levels) == pytest.approx(0.02)
    assert loop.window_distance(0.44, levels) == pytest.approx(0.008)
    assert loop.window_distance(0.27, levels) == pytest.approx(-0.01)


def test_settling_time_finds_the_last_excursion():
    time = np.linspace(0, 10e-9, 1001)
    wave = 0.3 + 0.1 * np.exp(-time / 1e-9)
    # 0.1 exp(-t/1 ns) falls below 3 mV at 3.51 ns
    assert loop.settling_time(time, wave, 9e-9, 3e-3) == pytest.approx(3.5e-9, abs=0.02e-9)
    with pytest.raises(MeasureError):
        loop.settling_time(time, wave, 11e-9, 3e-3)


def test_largest_difference_in_percent_of_the_step_either_way():
    errors = np.array([10, -5, 3]) * PS
    model = np.array([12, -5, -3.25]) * PS
    assert loop.largest_difference_pct(model, errors, 31.25 * PS) == pytest.approx(20.0)
    assert loop.largest_difference_pct(errors, model, 31.25 * PS) == pytest.approx(20.0)


def test_largest_difference_fails_on_missing_or_unequal_cycles():
    with pytest.raises(MeasureError):
        loop.largest_difference_pct([1e-12, np.nan], [1e-12, 2e-12], 31.25 * PS)
    with pytest.raises(MeasureError):
        loop.largest_difference_pct([1e-12], [1e-12, 2e-12], 31.25 * PS)


def test_reference_steps_by_a_tenth_of_a_period_at_cycle_fifty():
    edges, first = loop.reference_edges()
    spacing = np.diff(edges)
    step = first + loop.STEP_CYCLE
    assert edges[first] > loop.ARM_AT > edges[first - 1]
    assert spacing[step - 1] == pytest.approx(1.1 * loop.PERIOD)
    assert np.delete(spacing, step - 1) == pytest.approx(np.full(spacing.size - 1, loop.PERIOD))


def test_run_ends_one_period_after_the_last_compared_source_edge():
    edges, first = loop.reference_edges()
    last = edges[first + loop.END_CYCLE - 1]
    stop = loop.loop_stop(edges, first)
    print(f"last compared source edge {last * 1e9:.4f} ns, stop {stop * 1e9:.4f} ns")
    assert stop == pytest.approx(last + loop.PERIOD, abs=1e-15)

    # a feedback edge almost half a period late on a reference received 30 ps after its source
    assert last + 30 * PS + loop.PERIOD / 2 < stop < edges[first + loop.END_CYCLE] + loop.PERIOD / 2


def test_arm_follows_the_bias_wait_and_the_preset():
    assert loop.ARM_AT > 9e-9 + loop.FIRST_EDGE
    assert loop.ARM_CYCLES % 8 == 0
    assert loop.PRESET_ON < loop.PRESET_OFF < loop.ARM_AT


def test_bits_are_least_significant_first():
    assert loop.bits(1) == [1, 0, 0]
    assert loop.bits(6) == [0, 1, 1]


def test_plot_tuning_reads_a_table_and_marks_lost_edges(tmp_path):
    import plot_tuning
    path = tmp_path / "tuning.csv"
    path.write_text("vctrl_v,band0_s,band1_s\n0.28,3.1e-10,\n0.45,2.4e-10,3.3e-10\n")
    vctrl, delays = plot_tuning.read_curves(path)
    assert vctrl == [0.28, 0.45]
    assert delays[0] == [3.1e-10, 2.4e-10]
    assert math.isnan(delays[1][0]) and delays[1][1] == 3.3e-10


@pytest.mark.parametrize("text", ["", "vctrl_v,band0_s\n0.28,3e-10\n", "volts,band0_s\n0.28,3e-10\n0.3,2e-10\n",
                                  "vctrl_v,band0_s\n0.28,3e-10\n0.3\n", "vctrl_v,band0_s\n0.28,3e-10\n0.3,x\n"])
def test_plot_tuning_refuses_a_garbled_table(tmp_path, text):
    import plot_tuning
    path = tmp_path / "tuning.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        plot_tuning.read_curves(path)


def test_plot_lock_refuses_a_table_without_the_model(tmp_path, monkeypatch):
    import plot_lock
    path = tmp_path / "loop_errors.csv"
    path.write_text("cycle,time_s,error_s,vctrl_v\n0,1e-9,2e-12,0.4\n")
    monkeypatch.setattr(sys, "argv", ["plot_lock.py", str(path), str(tmp_path / "lock.png")])
    assert plot_lock.main() == 1
    assert not (tmp_path / "lock.png").exists()


def test_follow_model_sees_the_step_for_one_cycle_and_corrects_upward():
    from model.deskew_model import ideal_model
    model = ideal_model(PERIOD)
    kick = 31.25 * PS
    plain, _ = loop.follow_model(model, 0, 0.55, 12, 100, kick)
    kicked, _ = loop.follow_model(model, 0, 0.55, 12, 6, kick)
    assert np.allclose(kicked[:6], plain[:6])
    # the falling edge's correction already reaches the rising edge of the same cycle
    assert -kick <= kicked[6] - plain[6] < -0.8 * kick
    # an early reference edge reads as a late one, so the pump lowers vctrl and the next delays grow
    assert kicked[7] > plain[7]


# band clocks and the tuning sweep's stop

GRID = [0.0, 0.2, 0.3, 0.4, 0.5]
TAPS = {"vth_hi": 0.45, "vth_lo": 0.25, "vth_lm": 0.3}


def line_row(base):
    """A band whose delay falls by 100 ps from vctrl 0 to 0.5 V, with base ps at 0.5 V."""
    return [(base + 100 * (0.5 - volts) / 0.5) * PS for volts in GRID]


def test_band_clock_starts_fast_and_follows_the_last_band():
    assert loop.band_clock([], GRID, TAPS) == loop.FASTEST
    # long end 350 ps, short end 310 ps: the next band's long end is guessed at 390 ps
    assert loop.band_clock([line_row(300)], GRID, TAPS) == pytest.approx(1 / 390e-12)
    assert loop.band_clock([line_row(700)], GRID, TAPS) == pytest.approx(loop.SLOWEST)
    assert loop.band_clock([line_row(100)], GRID, TAPS) == pytest.approx(loop.FASTEST)


def test_band_clock_of_a_band_without_edges_is_the_slowest():
    assert loop.band_clock([[math.nan] * len(GRID)], GRID, TAPS) == loop.SLOWEST


def test_finite_delay_skips_lost_edges():
    row = line_row(300)
    row[1] = math.nan
    assert loop.finite_delay(GRID, row, 0.3) == pytest.approx(340 * PS)
    assert math.isnan(loop.finite_delay(GRID, [math.nan, 1e-10, math.nan, math.nan, math.nan], 0.3))


def test_tuning_stops_one_band_past_the_slowest_that_2ghz_uses(monkeypatch):
    bases = [200, 280, 360, 440, 520, 600, 680, 760]
    asked = []

    def tuning(setup, bands, grid, frequency):
        asked.append((bands[0], frequency))
        return {"bands": bands, "delay": [line_row(bases[bands[0]])], "vctrl": grid}

    monkeypatch.setattr(loop, "tuning", tuning)
    rows = loop.measure_tuning(None, GRID, TAPS)
    # band 3 reaches 440 + 40 = 480 ps at vth_lm, band 4 560 ps: the sweep ends at band 5
    assert [band for band, _ in asked] == [0, 1, 2, 3, 4, 5]
    assert asked[0][1] == loop.FASTEST
    assert all(math.isnan(value) for row in rows[6:] for value in row)
    assert len(rows) == loop.BANDS

    asked.clear()
    rows = loop.measure_tuning(None, GRID, TAPS, count=2)
    assert [band for band, _ in asked] == [0, 1]
    assert all(math.isnan(value) for row in rows[2:] for value in row)

    asked.clear()
    first = loop.measure_tuning(None, GRID, TAPS, count=2)
    rows = loop.measure_tuning(None, GRID, TAPS, count=4, rows=first[:2])
    assert [band for band, _ in asked] == [0, 1, 2, 3]
    assert rows[:2] == first[:2]
    assert all(math.isnan(value) for row in rows[4:] for value in row)


def test_tuning_for_3g2_stops_one_band_past_the_first_that_reaches_the_period(monkeypatch):
    bases = [200, 280, 360, 440, 520, 600, 680, 760]
    asked = []

    def tuning(setup, bands, grid, frequency):
        asked.append(bands[0])
        return {"bands": bands, "delay": [line_row(bases[bands[0]])], "vctrl": grid}

    monkeypatch.setattr(loop, "tuning", tuning)
    rows = loop.measure_tuning(None, GRID, TAPS, longest=loop.PERIOD)
    # band 0 gives 240 ps at vth_lm and band 1 320 ps, so band 2 is the last one tuned
    assert asked == [0, 1, 2]
    assert all(math.isnan(value) for row in rows[3:] for value in row)

    # without a spare band the sweep ends at band 1, the first that reaches the period
    asked.clear()
    rows = loop.measure_tuning(None, GRID, TAPS, longest=loop.PERIOD, spare=0)
    assert asked == [0, 1]
    assert all(math.isnan(value) for row in rows[2:] for value in row)


def test_tuning_reads_each_band_at_the_grid_and_marks_lost_edges(monkeypatch):
    ramps = []

    def samples(setup, ramp, name, title, max_step):
        ramps.append((ramp, max_step))
        if ramp.band == 1:
            return None
        return {"rise": (np.array([0.0, 0.5]), np.array([400 * PS, 300 * PS]))}

    monkeypatch.setattr(loop.blocks, "line_samples", samples)
    result = loop.tuning(None, [0, 1], GRID, 2.0e9)
    assert [ramp.band for ramp, _ in ramps] == [0, 1]
    assert ramps[0][0].low == 0.0 and ramps[0][0].high == 0.5 and ramps[0][0].frequency == 2.0e9
    assert all(step == loop.TUNING_STEP for _, step in ramps)
    assert result["delay"][0] == pytest.approx([(400 - 200 * level) * PS for level in GRID])
    assert all(math.isnan(value) for value in result["delay"][1])


def test_tuning_refuses_a_grid_that_does_not_ascend():
    with pytest.raises(MeasureError):
        loop.tuning(None, [0], [0.0, 0.2, 0.1], 3.2e9)


def half(value):
    return value / 2


def refuse(value):
    print(f"measuring {value}")
    raise loop.MeasureError(f"no edge at {value}")


def test_in_parallel_keeps_the_order_of_the_calls(capsys):
    assert loop.in_parallel([(half, (4,)), (half, (2,)), (half, (6,))], workers=2) == [2, 1, 3]


def test_in_parallel_fails_when_one_call_fails(capsys):
    with pytest.raises(loop.SimulationError, match="no edge at 3"):
        loop.in_parallel([(half, (4,)), (refuse, (3,))], workers=2)
    assert "measuring 3" in capsys.readouterr().out


def test_files_of_a_shared_folder_are_replaced_whole(tmp_path):
    from spicerun import write_whole
    target = tmp_path / "cells.spice"
    target.write_text("old")
    reader = open(target)
    write_whole(target, "new text")
    assert reader.read() == "old" and target.read_text() == "new text"
    reader.close()
    assert [path.name for path in tmp_path.iterdir()] == ["cells.spice"]


def test_other_temperature_tunes_the_given_bands_and_reads_its_transfer_in_the_band(monkeypatch):
    seen = {}
    rows = [line(300, 800), line(400, 800), line(500, 800)]

    def blocks(setup, temp, longest=None, count=None):
        seen["blocks"] = (temp, count)
        return {"grid": GRID, "rows": rows, "pump": {"levels": LEVELS}}

    def transfer(setup, temp, band, errors, vctrl, part, max_step=1e-12):
        seen["transfer"] = (temp, band, list(errors), vctrl, part, max_step)
        return [error * 1e3 for error in errors]

    monkeypatch.setattr(loop, "measure_blocks", blocks)
    monkeypatch.setattr(loop, "transfer_part", transfer)
    measured, point, charges = loop.side_blocks(None, 105.0, 3, 1)
    print("calls:", seen, "lock point:", point)
    assert seen["blocks"] == (105.0, 3)
    assert seen["transfer"][:3] == (105.0, 1, list(loop.SIDE_ERRORS)) and seen["transfer"][4:] == (0, 1e-12)
    assert point == pytest.approx(loop.transfer_vctrl(GRID, rows[1], LEVELS, loop.PERIOD))
    assert seen["transfer"][3] == point and charges == [error * 1e3 for error in loop.SIDE_ERRORS]


def test_corner_transfer_keeps_the_points_that_the_gain_and_outer_slope_read():
    errors = [round(error * 1e12) for error in loop.MAIN_ERRORS]
    assert errors == sorted(errors)
    assert {-4, 0, 4} <= set(errors)
    outer = [error for error in errors if abs(error) >= loop.transfer.OUTER * 1e12]
    assert min(outer) < 0 < max(outer)
