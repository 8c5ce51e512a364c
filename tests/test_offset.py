"""Offset bench measurements"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import duty  # noqa: E402
import offset  # noqa: E402
from measure import MeasureError  # noqa: E402
from offset import (DISARMED, NOMINAL, OffsetError, detector_deck, end_frequency, instance,  # noqa: E402
                    lock_band, part_names, pump_nets, seed_zero, seeded_die, static_errors, transfer_slope,
                    worst_abs)

SLOPE = 0.5e-15 / 1e-12
PS = 1e-12
CASES = ROOT / "tests" / "cases"


def leaf_text():
    return "\n".join(path.read_text() for path in sorted((ROOT / "spice").glob("*.sp")))


def line(zero, slope=SLOPE):
    return lambda error: slope * (np.asarray(error, float) - zero)


# zero of one die

def test_one_point_steps_by_the_nominal_slope_either_way():
    assert seed_zero([1 * PS], [SLOPE * 4 * PS], SLOPE) == (None, pytest.approx(-3 * PS, abs=1e-3 * PS))
    assert seed_zero([1 * PS], [-SLOPE * 4 * PS], SLOPE) == (None, pytest.approx(5 * PS, abs=1e-3 * PS))
    assert seed_zero([2 * PS], [0.0], SLOPE) == (2 * PS, None)


def test_two_points_place_a_near_zero_from_their_own_line():
    charge = line(3.5 * PS, 1.3 * SLOPE)
    errors = [1 * PS, 3 * PS]
    zero, following = seed_zero(errors, charge(errors), SLOPE)
    assert following is None and zero == pytest.approx(3.5 * PS, abs=1e-3 * PS)
    zero, following = seed_zero(errors[::-1], charge(errors)[::-1], SLOPE)
    assert following is None and zero == pytest.approx(3.5 * PS, abs=1e-3 * PS)


def test_a_far_zero_is_read_again_there():
    charge = line(-9 * PS)
    errors = [1 * PS, 3 * PS]
    zero, following = seed_zero(errors, charge(errors), SLOPE)
    assert zero is None and following == pytest.approx(-9 * PS, abs=1e-3 * PS)


def test_a_bracketed_zero_near_a_point_is_taken_in_either_order():
    charge = line(-1.5 * PS, 0.7 * SLOPE)
    errors = [2 * PS, -4 * PS, -1 * PS]
    zero, following = seed_zero(errors, charge(errors), SLOPE)
    assert following is None and zero == pytest.approx(-1.5 * PS, abs=1e-3 * PS)
    zero, _ = seed_zero(errors[::-1], charge(errors)[::-1], SLOPE)
    assert zero == pytest.approx(-1.5 * PS, abs=1e-3 * PS)


def test_a_wide_bracket_is_read_again_at_its_zero():
    charge = line(1.5 * PS, 0.7 * SLOPE)
    errors = [-6 * PS, 8 * PS]
    zero, following = seed_zero(errors, charge(errors), SLOPE)
    assert zero is None and following == pytest.approx(1.5 * PS, abs=1e-3 * PS)


def test_a_secant_that_leaves_the_bracket_gives_way_to_the_bracket():
    errors = [-2 * PS, 0.0, 4 * PS]
    charges = [-1 * SLOPE * PS, 0.5 * SLOPE * PS, 0.9 * SLOPE * PS]
    zero, following = seed_zero(errors, charges, SLOPE)
    assert following is None and zero == pytest.approx(-2 / 3 * PS, abs=1e-3 * PS)
    zero, _ = seed_zero(errors[::-1], charges[::-1], SLOPE)
    assert zero == pytest.approx(-2 / 3 * PS, abs=1e-3 * PS)


def test_a_falling_bracket_means_swapped_pump_inputs():
    errors = [-4 * PS, 0.0, 4 * PS]
    with pytest.raises(OffsetError):
        seed_zero(errors, -line(1 * PS)(errors), SLOPE)


def test_an_untrusted_line_falls_back_on_the_nominal_slope():
    errors = [0.0, 2 * PS]
    charges = [SLOPE * 1 * PS, SLOPE * 1.01 * PS]
    zero, following = seed_zero(errors, charges, SLOPE)
    assert zero is None and following == pytest.approx(-1 * PS, abs=1e-3 * PS)
    charges = [SLOPE * 1 * PS, SLOPE * 2.2 * PS]
    zero, following = seed_zero(errors, charges, SLOPE / 4)
    assert zero is None and following == pytest.approx(-4 * PS, abs=1e-3 * PS)


def test_a_flat_far_line_is_followed():
    charge = line(70 * PS, 0.1 * SLOPE)
    errors = [41 * PS, 45 * PS]
    zero, following = seed_zero(errors, charge(errors), SLOPE)
    assert zero is None and following == pytest.approx(70 * PS, abs=1e-3 * PS)


def test_seed_zero_refuses_garbled_points():
    with pytest.raises(MeasureError):
        seed_zero([1 * PS, 2 * PS], [SLOPE], SLOPE)
    with pytest.raises(MeasureError):
        seed_zero([1 * PS, 2 * PS], [SLOPE, float("nan")], SLOPE)
    with pytest.raises(MeasureError):
        seed_zero([1 * PS], [float("nan")], SLOPE)
    with pytest.raises(MeasureError):
        seed_zero([1 * PS, 1 * PS], [SLOPE, SLOPE], SLOPE)
    with pytest.raises(OffsetError):
        seed_zero([1 * PS], [SLOPE], -SLOPE)


def fake_charges(zeros, slopes):
    """Stands in for the ngspice runs: each die's charge on its own line, keyed by the die's names."""
    calls = []

    def charges(setup, name, text, definitions, cases, frequency, band, vctrl, values, jobs=1):
        calls.append(len(cases))
        return [slopes[names["det_pd"]] * (error - zeros[names["det_pd"]]) for _, names, error in cases]
    return charges, calls


def test_solve_reads_each_die_at_its_predicted_zero(monkeypatch):
    zeros = {"a": 7 * PS, "b": -12 * PS, "c": 0.4 * PS}
    slopes = {"a": 1.4 * SLOPE, "b": 0.75 * SLOPE, "c": SLOPE}
    charges, calls = fake_charges(zeros, slopes)
    monkeypatch.setattr(offset, "charges", charges)
    dice = {key: {"det_pd": key} for key in zeros}
    points = {key: ([0.0], [slopes[key] * -zeros[key]]) for key in zeros}
    found = offset.solve(None, "test", "", {}, dice, points, SLOPE, (3.2e9, 0, 0.3, {}))
    assert found == {key: pytest.approx(zeros[key], abs=1e-3 * PS) for key in zeros}
    assert calls == [3, 2]
    assert points["a"][0] == pytest.approx([0.0, 9.8 * PS, 7 * PS])
    assert points["b"][0] == pytest.approx([0.0, -9 * PS, -12 * PS])
    assert points["c"][0] == pytest.approx([0.0, 0.4 * PS])


def test_solve_stops_after_its_rounds_on_a_flat_transfer(monkeypatch):
    monkeypatch.setattr(offset, "charges", lambda *args, **kwargs: [SLOPE * PS] * len(args[4]))
    with pytest.raises(OffsetError):
        offset.solve(None, "test", "", {}, {"flat": {"det_pd": "flat"}}, {"flat": ([0.0], [SLOPE * PS])}, SLOPE,
                     (3.2e9, 0, 0.3, {}))


# transfer, static error and worst

def test_transfer_slope_of_a_known_line_in_any_order():
    errors = np.array([6, -6, 2, -2]) * PS
    assert transfer_slope(errors, line(1 * PS)(errors)) == pytest.approx(SLOPE, rel=1e-6)
    assert transfer_slope(errors[::-1], line(1 * PS, 2 * SLOPE)(errors[::-1])) == pytest.approx(2 * SLOPE, rel=1e-6)
    with pytest.raises(OffsetError):
        transfer_slope(errors, -line(1 * PS)(errors))


def test_static_error_adds_half_the_split_on_the_worse_edge():
    totals = static_errors([2 * PS, -2 * PS, 2 * PS, 0.0], [6 * PS, 6 * PS, -6 * PS, 0.0])
    assert totals == pytest.approx(np.array([5, 5, 5, 0]) * PS, abs=1e-3 * PS)
    assert static_errors([1 * PS], [10 * PS]) == pytest.approx([6 * PS], abs=1e-3 * PS)


def test_static_error_refuses_garbled_lists():
    with pytest.raises(OffsetError):
        static_errors([1 * PS, 2 * PS], [1 * PS])
    with pytest.raises(OffsetError):
        static_errors([], [])
    with pytest.raises(OffsetError):
        static_errors([float("nan")], [1 * PS])


def test_worst_abs_in_both_orders():
    assert worst_abs([1.0, -3.0, 2.0]) == 3.0
    assert worst_abs([2.0, -3.0, 1.0][::-1]) == 3.0
    assert worst_abs([-1.0, 4.0]) == 4.0
    with pytest.raises(OffsetError):
        worst_abs([])
    with pytest.raises(OffsetError):
        worst_abs([1.0, float("inf")])


# lock points

def test_lock_band_is_the_first_that_reaches_the_period():
    period = 312.5 * PS
    assert lock_band({0: 300 * PS, 1: 340 * PS, 2: 380 * PS}, period) == 1
    assert lock_band({2: 380 * PS, 1: 340 * PS, 0: 300 * PS}, period) == 1
    assert lock_band({0: 320 * PS}, period) == 0
    assert lock_band({0: 300 * PS}, period) is None
    with pytest.raises(OffsetError):
        lock_band({0: None, 1: 340 * PS}, period)


def test_end_frequency_is_one_over_the_delay_inside_the_range():
    assert end_frequency(400 * PS) == pytest.approx(2.5e9)
    assert end_frequency(290 * PS) == pytest.approx(3.2e9)
    assert end_frequency(600 * PS) == pytest.approx(2.0e9)
    with pytest.raises(OffsetError):
        end_frequency(None)


# pump and bias instances

def test_instances_follow_the_port_names_of_either_pump():
    nets = pump_nets("c0")
    landed = ".subckt cp up dn en b0 b1 b2 vctrl nbias pbias vdd vss\n.ends"
    matched = ".subckt cp up dn en vctrl nbias pbias vdd vss\n.ends"
    assert instance(landed, "cp", "Xp", nets) == "Xp up_c0 dn_c0 en b0 b1 b2 vctrl_c0 nbias_c0 pbias_c0 vdd 0 cp"
    assert instance(matched, "cp", "Xp", nets, "cp_s1") == "Xp up_c0 dn_c0 en vctrl_c0 nbias_c0 pbias_c0 vdd 0 cp_s1"
    bias = (CASES / "offset_bias_ports.sp").read_text()
    assert instance(bias, "bias", "Xb", nets).split()[1:5] == ["b0", "b1", "b2", "nbias_c0"]
    with pytest.raises(OffsetError):
        instance(".subckt cp up dn en vctrl trim vdd vss\n.ends", "cp", "Xp", nets)


# seeded copies and deck

def test_seeded_die_seeds_every_device_and_shares_the_duty_feedback_receiver():
    text = leaf_text()
    cells, names = seeded_die(text, 3, 0.015)
    assert names == {"det_pd": "det_pd_s3", "cp": "cp_s3", "bias": "bias_s3", "rx_ref": "rx_ref_s3",
                     "rx_fb": "rx_fb_s3"}
    blocks = [line.split()[1] for line in cells.split("\n") if line.startswith(".subckt")]
    for part in ("xrelease", "xpet", "xnet", "xmerge"):
        assert f"det_pd_s3_{part}" in blocks
    devices = [line for line in cells.split("\n") if line[:1].upper() == "N"]
    assert devices and all("delvtrand=" in line for line in devices)
    counts = {name: sum(1 for line in (ROOT / "spice" / f"{name}.sp").read_text().split("\n")
                        if line[:1].upper() == "N")
              for name in ("cp", "bias", "pd_release", "pet_pd", "net_pd", "pd_merge", "det_pd", "rx")}
    assert len(devices) == sum(counts.values()) + counts["rx"]
    path, _ = duty.seeded_path(text, 3, 0.015)
    assert offset.subckt(path, "rx_fb_s3") in cells
    assert cells != seeded_die(text, 4, 0.015)[0].replace("_s4", "_s3")


def test_part_names_seed_one_part_alone():
    _, names = seeded_die(leaf_text(), 1, 0.015)
    assert part_names(names, "pump") == NOMINAL | {"cp": "cp_s1", "bias": "bias_s1"}
    assert part_names(names, "detector") == NOMINAL | {"det_pd": "det_pd_s1"}
    assert part_names(names, "receivers") == NOMINAL | {"rx_ref": "rx_ref_s1", "rx_fb": "rx_fb_s1"}


def test_detector_deck_holds_each_case_from_an_operating_point():
    text = leaf_text()
    _, names = seeded_die(text, 1, 0.015)
    cases = [(NOMINAL, -5 * PS), (NOMINAL, 5 * PS), (names, 5 * PS)]
    deck = detector_deck(text, "", cases, 3.2e9, 1, 0.315, 0.7, "out.data")
    assert "Vq_c2 vctrl_c2 0 0.315000" in deck and deck.count(".ic ") == 3
    assert "v(xdet_c2.xrelease.armed)=0.0000" in deck and len(DISARMED) >= 5
    assert deck.count("Vfb") == 2
    assert "Xrr_c2 ri_c2 ref_c2 vdd 0 rx_ref_s1" in deck and "Xrf_c2 fi_c2 fb_c2 vdd 0 rx_fb_s1" in deck
    assert "Xpump_c2 up_c2 dn_c2 en b0 b1 b2 vctrl_c2 nbias_c2 pbias_c2 vdd 0 cp_s1" in deck
    assert "Ven en 0 {vdd}" in deck and " uic" not in deck


# operating-point guesses

def test_node_values_read_the_first_row_by_name():
    values = offset.node_values(CASES / "offset_operating_point.data")
    assert values["xpump_c0.dup"] == pytest.approx(0.325) and values["arm_c0"] == pytest.approx(1e-9)
    assert values["vdd"] == pytest.approx(0.665) and "time" not in values
    with pytest.raises(MeasureError):
        offset.node_values(CASES / "offset_operating_point_garbled.data")
    with pytest.raises(MeasureError):
        offset.node_values(CASES / "no_such_file.data")


def test_guesses_copy_case_zero_to_every_case_but_the_latches():
    values = offset.node_values(CASES / "offset_operating_point.data")
    lines = offset.guess_lines(values, 3).split("\n")
    assert len(lines) == 3 and all(line.startswith(".nodeset ") for line in lines)
    assert "v(xpump_c2.dup)=0.325" in lines[2] and "v(arm_c1)=1e-09" in lines[1]
    assert not any(word in "".join(lines) for word in ("armed", "#", "vdd"))
    with pytest.raises(OffsetError):
        offset.guess_lines({"vdd": 0.7, "xpump_c1.dup": 0.3}, 2)


# receivers

def test_receiver_delay_averages_both_edges_of_a_known_wave():
    time = np.arange(0, 1000) * 1e-12 + 0.5e-12
    phase = time % 400e-12
    start = np.where(phase < 200e-12, 0.7, 0.0)
    end = np.where((phase >= 20e-12) & (phase < 240e-12), 0.7, 0.0)
    columns = {"time": time, "v(a)": start, "v(b)": end}
    assert offset.receiver_delay(columns, "a", "b", 0.7) == pytest.approx(30e-12, abs=1.5e-12)
    swapped = {"time": time, "v(a)": start, "v(b)": np.where((phase >= 40e-12) & (phase < 220e-12), 0.7, 0.0)}
    assert offset.receiver_delay(swapped, "a", "b", 0.7) == pytest.approx(30e-12, abs=1.5e-12)
    with pytest.raises(OffsetError):
        offset.receiver_delay({"time": time, "v(a)": start, "v(b)": np.zeros_like(time)}, "a", "b", 0.7)


# pump replay

def test_corners_keep_the_vertices_of_a_known_wave():
    time = np.linspace(0, 100e-12, 1001)
    wave = np.interp(time, [0, 30e-12, 40e-12, 70e-12, 80e-12, 100e-12], [0, 0, 0.7, 0.7, 0, 0])
    kept_time, kept_wave = offset.corners(time, wave, 1e-3)
    assert kept_time == pytest.approx([0, 30e-12, 40e-12, 70e-12, 80e-12, 100e-12], abs=0.2e-12)
    assert np.max(np.abs(np.interp(time, kept_time, kept_wave) - wave)) <= 1e-3
    curve = 0.35 * (1 - np.cos(2 * np.pi * time / 100e-12))
    kept_time, kept_wave = offset.corners(time, curve, 1e-3)
    assert 10 < kept_time.size < 200
    assert np.max(np.abs(np.interp(time, kept_time, kept_wave) - curve)) <= 1e-3


def test_corners_refuse_a_garbled_wave():
    with pytest.raises(MeasureError):
        offset.corners([0.0, 1.0], [0.0], 1e-3)
    with pytest.raises(MeasureError):
        offset.corners([0.0, 1.0, 1.0], [0.0, 0.1, 0.2], 1e-3)
    with pytest.raises(MeasureError):
        offset.corners([0.0, 1.0], [0.0, float("nan")], 1e-3)
    with pytest.raises(OffsetError):
        offset.corners([0.0, 1.0], [0.0, 0.1], 0.0)


def recorded(frequency, late=0.0):
    """Pump inputs of one die: resting low, then up and dn pulses in the read cycle."""
    period = 1 / frequency
    begin = offset.start_time(frequency) + offset.FIRST * period
    time = np.arange(0, offset.stop_time(frequency), 0.5e-12)
    up = np.where((time > begin + 30e-12) & (time < begin + 60e-12), 0.7, 0.0)
    dn = np.where((time > begin + 35e-12 + late) & (time < begin + 60e-12), 0.7, 0.0)
    return {"time": time, "v(up_c0)": up, "v(dn_c0)": dn}, begin


def test_replay_waves_move_the_read_cycle_to_the_start():
    frequency = 3.0e9
    columns, begin = recorded(frequency)
    waves = offset.replay_waves(columns, frequency, 0.7)
    shift = begin - offset.REPLAY_LEAD / frequency - offset.QUIET
    for net, rise in (("up", 30e-12), ("dn", 35e-12)):
        time, wave = waves[net]
        assert time[0] == 0.0 and wave[0] == 0.0
        assert np.interp(begin + rise + 1e-12 - shift, time, wave) == pytest.approx(0.7)
        assert np.interp(begin + rise - 1e-12 - shift, time, wave) == pytest.approx(0.0)
    late = offset.replay_waves(recorded(frequency, 5e-12)[0], frequency, 0.7)
    assert np.interp(begin + 38e-12 - shift, *late["dn"]) == pytest.approx(0.0)


def test_replay_waves_refuse_inputs_that_move_early_or_stop_short():
    frequency = 3.0e9
    columns, begin = recorded(frequency)
    early = dict(columns, **{"v(up_c0)": np.where(columns["time"] < 0.1e-9, 0.7, columns["v(up_c0)"])})
    with pytest.raises(OffsetError):
        offset.replay_waves(early, frequency, 0.7)
    short = {key: value[columns["time"] < begin + 0.5 / frequency] for key, value in columns.items()}
    with pytest.raises(OffsetError):
        offset.replay_waves(short, frequency, 0.7)
    with pytest.raises(KeyError):
        offset.replay_waves({"time": columns["time"], "v(up_c0)": columns["v(up_c0)"]}, frequency, 0.7)


def test_replay_deck_drives_the_seeded_pump_from_both_waves():
    text = leaf_text()
    _, names = seeded_die(text, 2, 0.015)
    columns, _ = recorded(3.0e9)
    waves = offset.replay_waves(columns, 3.0e9, 0.7)
    deck = offset.replay_deck(text, "", part_names(names, "pump"), waves, 3.0e9, 1, 0.3, 0.7, "out.data")
    assert "Xpump_c0 up_c0 dn_c0 en b0 b1 b2 vctrl_c0 nbias_c0 pbias_c0 vdd 0 cp_s2" in deck
    assert "Vup up_c0 0 pwl(" in deck and "Vdn dn_c0 0 pwl(" in deck and "bias_s2" in deck
    assert "Xdet" not in deck and "Vq_c0 vctrl_c0 0 0.300000" in deck


def test_pump_guesses_keep_the_pump_and_bias_alone():
    values = offset.node_values(CASES / "offset_operating_point.data")
    line = offset.pump_guesses(values)
    assert line.startswith(".nodeset ") and "v(xpump_c0.dup)=0.325" in line
    assert "xdet" not in line and "arm_c0" not in line and "v(up_c0)" not in line
    with pytest.raises(OffsetError):
        offset.pump_guesses({"xdet_c0.x1": 0.1})
