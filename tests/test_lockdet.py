"""Lock detector window bench"""

import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
from lockdet import (CELL, EDGE, EDGES, NOMINAL_EDGES, NOMINAL_FLIPS, NOMINAL_REACH, RESOLUTION,  # noqa: E402
                     SAMPLE_AT, SEED_REACH, START, TAPS, Bracket, FlipBracket, HarmonicError, SearchError,
                     WindowSearch, case_targets, coarse_ratios, cycle_results, deck_groups, decide, fb_source,
                     fit_at, half_windows, harm_margin, last_delays, reached, seeded_cells, summary, tap_results,
                     tap_source, tap_state, window_deck)
from measure import MeasureError  # noqa: E402
from mismatch import MismatchError  # noqa: E402

PS = 1e-12
PERIOD = 312.5e-12
VDD = 0.7


def closed(inside, outside):
    return Bracket(inside=inside * PS, outside=outside * PS)


def part(fine_early, fine_late, coarse_early, coarse_late):
    """Edges of one part, each given as (last inside, first outside) in ps."""
    pairs = {("fine", "early"): fine_early, ("fine", "late"): fine_late,
             ("coarse", "early"): coarse_early, ("coarse", "late"): coarse_late}
    return {edge: closed(*pairs[edge]) for edge in EDGES}


def pwl_points(text):
    assert text.startswith("pwl(") and text.endswith(")")
    numbers = [float(word) for word in text[4:-1].split()]
    return np.array(numbers[2:]).reshape(-1, 2)


def search(edge, centre, reach, far=None):
    """Bracket one edge at `edge` ps from a start, as the bench does; returns the bracket and the test count."""
    bracket = Bracket(centre=centre * PS, reach=reach * PS)
    if far is not None:
        bracket.add(far * PS, far < edge)
    tests = 0
    while not bracket.done():
        for point in bracket.next_points():
            bracket.add(point, point < edge * PS)
            tests += 1
        assert tests < 30
    return bracket, tests


def ramp_wave(time, rises, falls):
    wave = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        wave += np.clip((time - rise) / EDGE + 0.5, 0, 1) - np.clip((time - fall) / EDGE + 0.5, 0, 1)
    return VDD * wave


def held_output(time, ref_edges, levels):
    """An output set to each cycle's level from a quarter period after its ref edge."""
    wave = np.zeros_like(time)
    for edge, level in zip(ref_edges, levels):
        wave[time >= edge + PERIOD / 4] = level
    return wave


def waves(errors, fine_levels, coarse_levels, step=0.25 * PS):
    cycles = len(errors)
    time = np.arange(0, START + cycles * PERIOD, step)
    ref_edges = START + PERIOD * np.arange(cycles)
    fb_edges = ref_edges + np.array(errors) * PS
    ref = ramp_wave(time, ref_edges, ref_edges + PERIOD / 2)
    fb = ramp_wave(time, fb_edges, fb_edges + PERIOD / 2)
    return (time, ref, fb, held_output(time, ref_edges, fine_levels), held_output(time, ref_edges, coarse_levels))


# window edge brackets

def test_bracket_keeps_the_largest_inside_and_the_smallest_outside():
    bracket = Bracket()
    bracket.add(-12 * PS, True)
    bracket.add(15 * PS, True)
    bracket.add(-30 * PS, False)
    bracket.add(20 * PS, False)
    assert bracket.inside == pytest.approx(15 * PS)
    assert bracket.outside == pytest.approx(20 * PS)
    assert not bracket.done()
    bracket.add(19.5 * PS, True)
    assert bracket.done()


def test_bracket_refuses_an_outside_below_an_inside_in_either_order():
    first = Bracket()
    first.add(18 * PS, True)
    with pytest.raises(SearchError):
        first.add(17 * PS, False)
    second = Bracket()
    second.add(17 * PS, False)
    with pytest.raises(SearchError):
        second.add(-18 * PS, True)


def test_bracket_is_open_until_an_outside_is_seen():
    bracket = Bracket()
    bracket.add(40 * PS, True)
    assert not bracket.done()
    assert Bracket(inside=17.0 * PS, outside=17.5 * PS).done()
    assert not Bracket(inside=17.0 * PS, outside=17.6 * PS).done()


def test_next_points_start_at_the_centre_then_halve():
    bracket = Bracket(centre=18 * PS, reach=4 * PS)
    assert bracket.next_points() == pytest.approx([18 * PS])
    bracket.add(18 * PS, True)
    assert bracket.next_points() == pytest.approx([20 * PS])
    bracket.add(20 * PS, False)
    assert bracket.next_points() == pytest.approx([19 * PS])


def test_next_points_test_the_end_of_reach_then_double_past_it():
    bracket = Bracket(centre=17 * PS, reach=2 * PS)
    bracket.add(46 * PS, False)
    for point in (17, 18, 18.5):
        assert bracket.next_points() == pytest.approx([point * PS])
        bracket.add(point * PS, True)
    assert bracket.next_points() == pytest.approx([19 * PS])
    bracket.add(19 * PS, True)
    assert bracket.next_points() == pytest.approx([21 * PS])
    assert bracket.reach == pytest.approx(4 * PS)


def test_reached_keeps_the_bounds_within_reach_then_tests_its_end_then_grows():
    assert reached(-math.inf, math.inf, 20 * PS, 4 * PS) == pytest.approx((16 * PS, 24 * PS, 4 * PS))
    assert reached(21 * PS, 22 * PS, 20 * PS, 4 * PS) == pytest.approx((21 * PS, 22 * PS, 4 * PS))
    assert reached(23.6 * PS, 60 * PS, 20 * PS, 4 * PS) == pytest.approx((23.6 * PS, 24.4 * PS, 4 * PS))
    assert reached(-60 * PS, 16.3 * PS, 20 * PS, 4 * PS) == pytest.approx((15.7 * PS, 16.3 * PS, 4 * PS))
    assert reached(24 * PS, 60 * PS, 20 * PS, 4 * PS) == pytest.approx((24 * PS, 32 * PS, 8 * PS))
    assert reached(0.0, 16 * PS, 20 * PS, 4 * PS) == pytest.approx((8 * PS, 16 * PS, 8 * PS))
    assert reached(24 * PS, 26 * PS, 20 * PS, 4 * PS) == pytest.approx((24 * PS, 26 * PS, 8 * PS))


@pytest.mark.parametrize("edge,most", [(17.3, 4), (16.0, 4), (20.9, 5), (13.4, 5), (21.5, 9), (11.0, 9)])
def test_search_from_the_nominal_edge_closes_on_the_edge(edge, most):
    bracket, tests = search(edge, centre=17.2, reach=SEED_REACH / PS, far=46)
    assert bracket.inside < edge * PS <= bracket.outside
    assert bracket.outside - bracket.inside <= RESOLUTION * 1.000001
    assert tests == most


@pytest.mark.parametrize("edge,most", [(45.7, 4), (46.1, 4), (42.3, 5), (49.8, 5)])
def test_search_of_a_coarse_edge_with_a_fine_test_inside(edge, most):
    bracket, tests = search(edge, centre=46.0, reach=SEED_REACH / PS, far=17)
    assert bracket.inside < edge * PS <= bracket.outside
    assert bracket.outside - bracket.inside <= RESOLUTION * 1.000001
    assert tests == most


@pytest.mark.parametrize("window,edge,most", [("fine", 20.0, 4), ("fine", 25.7, 4), ("fine", 30.0, 9),
                                              ("coarse", 52.5, 5), ("coarse", 66.7, 5), ("coarse", 40.0, 13)])
def test_nominal_search_closes_near_and_far_edges(window, edge, most):
    far = 59.5 if window == "fine" else 22.5
    bracket, tests = search(edge, NOMINAL_EDGES[window] / PS, NOMINAL_REACH[window] / PS, far=far)
    assert bracket.inside < edge * PS <= bracket.outside
    assert bracket.done()
    assert tests == most


# fb source

def test_fb_source_shifts_each_rising_edge_by_its_error():
    points = pwl_points(fb_source([-20 * PS, 0.0, 15 * PS], PERIOD, VDD))
    rises = points[0::4, 0]
    assert rises == pytest.approx(START + PERIOD * np.arange(3) + np.array([-20, 0, 15]) * PS, abs=0.01 * PS)
    assert points[1::4, 0] - rises == pytest.approx([EDGE] * 3, abs=0.01 * PS)
    assert points[:, 1].tolist() == [0, VDD, VDD, 0] * 3


def test_fb_source_falls_half_a_period_before_the_next_rise_unless_early():
    points = pwl_points(fb_source([-20 * PS, 0.0, 15 * PS], PERIOD, VDD))
    rises, falls = points[0::4, 0], points[2::4, 0]
    assert falls[0] == pytest.approx(rises[0] + PERIOD / 2, abs=0.01 * PS)
    assert falls[1] == pytest.approx(rises[2] - PERIOD / 2, abs=0.01 * PS)
    assert falls[2] == pytest.approx(rises[2] + PERIOD / 2, abs=0.01 * PS)


def test_fb_source_refuses_a_late_cycle_before_an_early_one():
    with pytest.raises(SearchError):
        fb_source([15 * PS, -15 * PS], PERIOD, VDD)
    fb_source([-15 * PS, 15 * PS], PERIOD, VDD)


def test_fb_source_refuses_an_error_near_half_the_period():
    with pytest.raises(SearchError):
        fb_source([0.0, 130 * PS], PERIOD, VDD)
    with pytest.raises(SearchError):
        fb_source([-130 * PS, 0.0], PERIOD, VDD)


def still_taps(cycles):
    return {tap: [0.0] * cycles for tap in TAPS}


def test_window_deck_holds_every_instance_and_refuses_unequal_runs():
    deck = window_deck([(CELL, [0.0, 10 * PS], still_taps(2)), ("other", [-5 * PS, 0.0], still_taps(2))],
                       VDD, PERIOD, "out.data")
    assert "X0 ref0 fb0 tap20 tap40 fine0 coarse0 harm0 vdd 0 lockdet" in deck
    assert "X1 ref1 fb1 tap21 tap41 fine1 coarse1 harm1 vdd 0 other" in deck
    assert "set num_threads=1" in deck
    assert "v(coarse1)" in deck.split("wrdata")[1]
    assert "v(x1.h4_q)" in deck.split("wrdata")[1]
    with pytest.raises(SearchError):
        window_deck([(CELL, [0.0, 10 * PS], still_taps(2)), (CELL, [0.0], still_taps(1))], VDD, PERIOD, "out.data")
    with pytest.raises(SearchError):
        window_deck([(CELL, [0.0, 10 * PS], still_taps(3))], VDD, PERIOD, "out.data")


def test_window_deck_defines_only_the_cells_it_holds_and_saves_only_its_probes():
    definitions = {"seed1": ".subckt seed1 a\n.ends seed1", "seed2": ".subckt seed2 a\n.ends seed2"}
    deck = window_deck([("seed2", [0.0], still_taps(1)), ("seed2", [0.0], still_taps(1)), (CELL, [0.0], still_taps(1))],
                       VDD, PERIOD, "out.data", definitions)
    assert deck.count(".subckt seed2") == 1
    assert "seed1" not in deck
    saved = deck.split("\nsave ")[1].split("\n")[0].split()
    assert saved == deck.split("wrdata out.data ")[1].split("\n")[0].split()
    assert "v(x2.h2_q)" in saved and len(saved) == 24


# decisions

def test_decide_is_inside_only_near_the_supply():
    assert decide([0.7, 0.6, 0.5, 0.0, -0.1, 0.8], VDD).tolist() == [True, True, False, False, False, True]


@pytest.mark.parametrize("level", [float("nan"), -0.2, 0.9, float("inf")])
def test_decide_refuses_a_level_off_the_supply(level):
    with pytest.raises(MeasureError):
        decide([0.7, level], VDD)


def test_cycle_results_give_the_error_sign_and_the_latched_decisions():
    errors = [-30, -12, 0, 12, 30]
    fine = [0, VDD, VDD, VDD, 0]
    coarse = [VDD, VDD, VDD, VDD, 0]
    measured, inside = cycle_results(*waves(errors, fine, coarse), VDD, PERIOD, 5)
    assert measured == pytest.approx(np.array(errors) * PS, abs=0.05 * PS)
    assert inside["fine"].tolist() == [False, True, True, True, False]
    assert inside["coarse"].tolist() == [True, True, True, True, False]


def test_cycle_results_read_each_decision_at_its_own_cycle():
    time, ref, fb, fine, coarse = waves([0, 0, 0], [VDD, 0, VDD], [0, VDD, 0])
    _, inside = cycle_results(time, ref, fb, fine, coarse, VDD, PERIOD, 3)
    assert inside["fine"].tolist() == [True, False, True]
    assert inside["coarse"].tolist() == [False, True, False]
    assert SAMPLE_AT * PERIOD > PERIOD / 4


def test_cycle_results_refuse_missing_or_garbled_waves():
    time, ref, fb, fine, coarse = waves([0, 5, 10], [VDD] * 3, [VDD] * 3)
    with pytest.raises(MeasureError):
        cycle_results(time, ref, fb, fine, coarse, VDD, PERIOD, 4)
    flat = np.zeros_like(fb)
    with pytest.raises(MeasureError):
        cycle_results(time, ref, flat, fine, coarse, VDD, PERIOD, 3)
    with pytest.raises(MeasureError):
        cycle_results(time, ref, fb, fine[:-5], coarse, VDD, PERIOD, 3)
    short = time < START + 2 * PERIOD + 0.9 * PERIOD
    with pytest.raises(MeasureError):
        cycle_results(time[short], ref[short], fb[short], fine[short], coarse[short], VDD, PERIOD, 3)
    with pytest.raises(MeasureError):
        cycle_results(time, ref, fb, np.where(fine > 0, 1.2, 0), coarse, VDD, PERIOD, 3)


# figures

def test_half_windows_take_the_narrowest_inside_and_the_widest_outside_in_either_order():
    brackets = [closed(16.8, 17.2), closed(14.1, 14.5), closed(19.6, 20.0)]
    for order in (brackets, brackets[::-1]):
        assert half_windows(order, "min") == pytest.approx(14.1 * PS)
        assert half_windows(order, "max") == pytest.approx(20.0 * PS)


def test_half_windows_refuse_open_missing_or_unnamed_rows():
    with pytest.raises(SearchError):
        half_windows([closed(16.8, 17.2), Bracket(inside=15 * PS)], "min")
    with pytest.raises(SearchError):
        half_windows([closed(16.8, 17.2), closed(15.0, 18.0)], "max")
    with pytest.raises(SearchError):
        half_windows([], "min")
    with pytest.raises(SearchError):
        half_windows([closed(16.8, 17.2)], "least")


def test_coarse_ratios_divide_the_narrow_coarse_by_the_wide_fine_per_side():
    ratios = coarse_ratios([part((17.0, 17.5), (19.5, 20.0), (45.0, 45.5), (36.0, 36.5))])
    assert ratios == pytest.approx([45.0 / 17.5, 36.0 / 20.0])


def test_coarse_ratios_refuse_an_open_edge_or_no_parts():
    edges = part((17.0, 17.5), (19.5, 20.0), (45.0, 45.5), (36.0, 36.5))
    edges["coarse", "late"] = Bracket(inside=36 * PS)
    with pytest.raises(SearchError):
        coarse_ratios([edges])
    with pytest.raises(SearchError):
        coarse_ratios([])


def test_summary_of_two_parts_in_either_order():
    first = part((17.0, 17.5), (16.0, 16.5), (45.0, 45.5), (46.0, 46.5))
    second = part((15.0, 15.5), (21.0, 21.5), (48.0, 48.5), (43.0, 43.5))
    for edges in ([first, second], [second, first]):
        figures = summary(edges)
        assert figures["fine_min_ps"] == pytest.approx(15.0)
        assert figures["fine_max_ps"] == pytest.approx(21.5)
        assert figures["coarse_min_ps"] == pytest.approx(43.0)
        assert figures["coarse_max_ps"] == pytest.approx(48.5)
        assert figures["coarse_ratio_min"] == pytest.approx(43.0 / 21.5)
        assert figures["coarse_ratio_across"] == pytest.approx(43.0 / 21.5)


def test_summary_keeps_each_part_ratio_apart_from_the_spread():
    first = part((17.0, 17.5), (17.0, 17.5), (36.0, 36.5), (36.0, 36.5))
    second = part((22.0, 22.5), (22.0, 22.5), (60.0, 60.5), (60.0, 60.5))
    figures = summary([first, second])
    assert figures["coarse_ratio_min"] == pytest.approx(36.0 / 17.5)
    assert figures["coarse_ratio_across"] == pytest.approx(36.0 / 22.5)


def test_summary_refuses_no_parts():
    with pytest.raises(SearchError):
        summary([])


# search plans and decks

def idle_search(parts):
    setup = SimpleNamespace(vdd=VDD, folder=Path("."), cpu_seconds=0.0)
    return WindowSearch(setup, [CELL] * parts, PERIOD, "test")


def test_plans_run_early_tests_first_with_zero_error_only_in_the_first_run():
    runner = idle_search(1)
    runner.rounds = 1
    plan = runner.plan(0)
    assert plan == pytest.approx(np.array([-59.5, -22.5, 0, 22.5, 59.5]) * PS, abs=1e-3 * PS)
    runner.rounds = 2
    for bracket in runner.edges[0].values():
        bracket.add(22.5 * PS, True)
        bracket.add(59.5 * PS, False)
    assert runner.plan(0) == pytest.approx(np.array([-55.58, -24.46, 24.46, 55.58]) * PS, abs=1e-3 * PS)


def test_start_near_tests_each_seed_at_the_nominal_edge():
    runner = idle_search(2)
    nominal = part((17.0, 17.5), (18.0, 18.5), (45.0, 45.5), (46.0, 46.5))
    flips = {key: FlipBracket(passed=12 * PS, held=12.5 * PS) for key in runner.flips[0]}
    runner.start_near(nominal, flips, 0.3 * PS)
    runner.rounds = 1
    assert runner.plan(1) == pytest.approx(np.array([-45.25, -17.25, 18.25, 46.25]) * PS, abs=1e-3 * PS)
    assert runner.skew == pytest.approx([0.3 * PS, 0.3 * PS])
    third = SEED_REACH / 3 / PS
    assert runner.tap_plan(1, 4)["tap4"] == pytest.approx(np.array([12.25 - third, 12.25 - third, 12.25 + third,
                                                                    12.25 + third]) * PS, abs=1e-3 * PS)


@pytest.mark.parametrize("flip,runs", [(12.1, 3), (9.0, 3), (15.9, 4), (17.5, 7), (6.5, 7)])
def test_seed_flip_search_halves_around_the_nominal_flip(flip, runs):
    bracket = FlipBracket(centre=12 * PS, reach=SEED_REACH)
    for run in range(1, 10):
        for point in bracket.next_points(2):
            bracket.add(point, point < flip * PS)
        if bracket.done():
            break
    assert bracket.done()
    assert bracket.value() == pytest.approx(flip * PS, abs=RESOLUTION / 2)
    assert run == runs


def tap_columns(time, skews, flips):
    """Tap waves with a rise in even and a fall in odd cycles, and sampler outputs for the given flip times."""
    cycles = len(skews)
    ref_edges = START + PERIOD * np.arange(cycles)
    edges = ref_edges + np.array(skews) * PS
    wave = ramp_wave(time, edges[0::2], list(edges[1::2]) + [time[-1] + PERIOD] * (cycles % 2))
    levels = []
    for cycle, skew in enumerate(skews):
        passed = skew < flips[cycle % 2]
        levels.append(VDD if passed == (cycle % 2 == 0) else 0.0)
    return wave, held_output(time, ref_edges, levels)


def with_taps(time, columns, names, skews, flips=(10.0, 20.0)):
    for tap in TAPS:
        wave, sampled = tap_columns(time, skews, flips)
        columns += [wave, sampled]
        names += [f"v({tap}0)", f"v(x0.{'h2_q' if tap == 'tap2' else 'h4_q'})"]
    return np.column_stack(columns), " ".join(names)


def test_read_narrows_every_edge_and_takes_the_skew_from_the_zero_cycle(tmp_path):
    runner = idle_search(1)
    runner.rounds = 1
    plan = [-46.5 * PS, -16.5 * PS, 0.0, 17.5 * PS, 45.5 * PS]
    time, ref, fb, fine, coarse = waves(np.array(plan) / PS + 0.4, [0, VDD, VDD, 0, 0], [0, VDD, VDD, VDD, VDD])
    data = tmp_path / "test_1.data"
    table, header = with_taps(time, [time, ref, fb, fine, coarse], ["time", "v(ref0)", "v(fb0)", "v(fine0)",
                                                                    "v(coarse0)"], [5.0, 25.0, 15.0, 15.0, 12.0])
    np.savetxt(data, table, header=header, comments="")
    runner.read(data, [0], [plan], [plan])
    edges = runner.edges[0]
    assert runner.skew[0] == pytest.approx(0.4 * PS, abs=0.05 * PS)
    assert edges["fine", "early"].inside == pytest.approx(16.1 * PS, abs=0.05 * PS)
    assert edges["fine", "early"].outside == pytest.approx(46.1 * PS, abs=0.05 * PS)
    assert edges["fine", "late"].outside == pytest.approx(17.9 * PS, abs=0.05 * PS)
    assert edges["coarse", "early"].outside == pytest.approx(46.1 * PS, abs=0.05 * PS)
    assert edges["coarse", "late"].inside == pytest.approx(45.9 * PS, abs=0.05 * PS)
    assert edges["coarse", "late"].outside is None
    rise, fall = runner.flips[0]["tap4", "rise"], runner.flips[0]["tap4", "fall"]
    assert rise.passed == pytest.approx(5 * PS, abs=0.05 * PS)
    assert rise.held == pytest.approx(12 * PS, abs=0.05 * PS)
    assert fall.passed == pytest.approx(15 * PS, abs=0.05 * PS)
    assert fall.held == pytest.approx(25 * PS, abs=0.05 * PS)


def test_read_keeps_a_known_skew_without_a_zero_cycle(tmp_path):
    runner = idle_search(1)
    runner.skew, runner.skew_known, runner.rounds = [0.3 * PS], True, 1
    plan = [-46.5 * PS, -16.5 * PS, 17.5 * PS, 45.5 * PS]
    time, ref, fb, fine, coarse = waves(np.array(plan) / PS, [0, VDD, 0, 0], [0, VDD, VDD, VDD])
    data = tmp_path / "test_1.data"
    table, header = with_taps(time, [time, ref, fb, fine, coarse], ["time", "v(ref0)", "v(fb0)", "v(fine0)",
                                                                    "v(coarse0)"], [5.0, 25.0, 15.0, 15.0])
    np.savetxt(data, table, header=header, comments="")
    runner.read(data, [0], [plan], [plan])
    assert runner.skew == [0.3 * PS]
    assert runner.edges[0]["fine", "late"].outside == pytest.approx(17.5 * PS, abs=0.05 * PS)
    assert runner.edges[0]["coarse", "early"].outside == pytest.approx(46.5 * PS, abs=0.05 * PS)


def test_read_refuses_a_part_outside_at_zero_error(tmp_path):
    runner = idle_search(1)
    runner.rounds = 1
    plan = [-16.5 * PS, 0.0, 17.5 * PS]
    time, ref, fb, fine, coarse = waves(np.array(plan) / PS, [VDD, 0, 0], [VDD, VDD, VDD])
    data = tmp_path / "test_1.data"
    table, header = with_taps(time, [time, ref, fb, fine, coarse], ["time", "v(ref0)", "v(fb0)", "v(fine0)",
                                                                    "v(coarse0)"], [5.0, 25.0, 15.0])
    np.savetxt(data, table, header=header, comments="")
    with pytest.raises(SearchError):
        runner.read(data, [0], [plan], [plan])


def test_read_refuses_a_missing_column(tmp_path):
    runner = idle_search(1)
    runner.rounds = 1
    plan = [0.0]
    time, ref, fb, fine, _ = waves([0], [VDD], [VDD])
    data = tmp_path / "test_1.data"
    np.savetxt(data, np.column_stack([time, ref, fb, fine]), header="time v(ref0) v(fb0) v(fine0)", comments="")
    with pytest.raises(MeasureError):
        runner.read(data, [0], [plan], [plan])


def test_deck_groups_split_evenly_with_like_plans_together():
    lengths = {number: 4 + number % 3 for number in range(11)}
    groups = deck_groups(lengths, 5)
    assert [len(group) for group in groups] == [4, 4, 3]
    assert sorted(number for group in groups for number in group) == list(range(11))
    assert [lengths[number] for number in groups[0]] == [4, 4, 4, 4]
    assert deck_groups({7: 3}, 5) == [[7]]
    assert [len(group) for group in deck_groups(dict.fromkeys(range(20), 5), 5)] == [5, 5, 5, 5]


def test_deck_groups_refuse_no_parts_or_no_room():
    with pytest.raises(SearchError):
        deck_groups({}, 5)
    with pytest.raises(SearchError):
        deck_groups({0: 3}, 0)


# seeded copies

def test_seeded_cells_draw_every_device_of_the_detector():
    cells = (ROOT / "spice" / "lockdet.sp").read_text()
    devices = sum(1 for line in cells.split("\n") if line.startswith("N"))
    names, texts = seeded_cells(cells, [1, 2], 0.015)
    assert names == ["lockdet_seed1", "lockdet_seed2"]
    for name, text in zip(names, texts):
        assert text.split("\n")[0].startswith(f".subckt {name} ref fb tap2 tap4 in_fine in_coarse harm vdd vss")
        assert text.count("delvtrand=") == devices
    assert texts[0] != texts[1]


def test_seeded_cells_refuse_a_cell_with_subcircuit_instances():
    cells = ".subckt lockdet ref fb in_fine in_coarse vdd vss\nXinv a b vdd vss inv\n.ends\n"
    with pytest.raises(MismatchError):
        seeded_cells(cells, [1], 0.015)


# harmonic samplers

def test_tap_state_on_t_reads_low_with_the_nearer_edge_as_margin():
    # tap4 rises 120 ps after ref and falls 120 ps after ref's fall, which is 156.25 ps after its rise
    level, margin = tap_state(120 * PS, 120 * PS, 156.25 * PS, PERIOD, 10 * PS, 10 * PS)
    assert not level
    assert margin == pytest.approx(46.25 * PS)
    level, margin = tap_state(120 * PS, 120 * PS, 156.25 * PS, PERIOD, 100 * PS, 10 * PS)
    assert not level
    assert margin == pytest.approx(20 * PS)


def test_tap_state_on_2t_reads_high_and_a_late_flip_reads_low():
    level, margin = tap_state(280 * PS, 280 * PS, 156.25 * PS, PERIOD, 0.0, 0.0)
    assert level
    assert margin == pytest.approx(32.5 * PS)
    level, margin = tap_state(280 * PS, 280 * PS, 156.25 * PS, PERIOD, 0.0, 130 * PS)
    assert not level
    assert margin == pytest.approx(6.25 * PS)


def test_tap_state_refuses_no_period():
    with pytest.raises(HarmonicError):
        tap_state(0.0, 0.0, 0.0, 0.0, 0.0, 0.0)


def test_harm_margin_is_an_or_of_the_taps_in_either_order():
    assert harm_margin([(True, 5 * PS), (False, 9 * PS)], True) == pytest.approx(5 * PS)
    assert harm_margin([(False, 9 * PS), (True, 5 * PS)], True) == pytest.approx(5 * PS)
    assert harm_margin([(True, 5 * PS), (True, 9 * PS)], True) == pytest.approx(9 * PS)
    assert harm_margin([(False, 4 * PS), (False, 9 * PS)], False) == pytest.approx(4 * PS)
    assert harm_margin([(False, 9 * PS), (False, 4 * PS)], False) == pytest.approx(4 * PS)
    assert harm_margin([(False, 4 * PS), (False, 9 * PS)], True) == pytest.approx(-4 * PS)
    assert harm_margin([(True, 3 * PS), (False, 9 * PS)], False) == pytest.approx(-3 * PS)
    with pytest.raises(HarmonicError):
        harm_margin([], True)


def test_fit_at_reads_a_line_and_refuses_a_target_outside_the_runs():
    loops = np.array([280, 310, 340]) * PS
    assert fit_at(loops, loops / 2 + 3 * PS, 300 * PS) == pytest.approx(153 * PS)
    assert fit_at(loops[::-1], (loops / 2)[::-1], 300 * PS) == pytest.approx(150 * PS)
    with pytest.raises(HarmonicError):
        fit_at(loops, loops / 2, 350 * PS)
    with pytest.raises(HarmonicError):
        fit_at(loops[:1], loops[:1], 280 * PS)
    with pytest.raises(HarmonicError):
        fit_at(loops, [1.0, np.nan, 2.0], 300 * PS)


def test_last_delays_pair_from_the_end_and_refuse_missing_edges():
    starts = np.array([0, 100, 200, 300]) * PS
    assert last_delays(starts, starts[1:] + 250 * PS, 2) == pytest.approx(np.array([250, 250]) * PS)
    with pytest.raises(HarmonicError):
        last_delays(starts, np.array([]), 2)
    with pytest.raises(HarmonicError):
        last_delays(starts, starts - 10 * PS, 2)


def test_case_targets_take_the_fine_error_either_way_on_t_only():
    assert case_targets({"frequency": 3.2e9, "multiple": 1}, 20 * PS) == pytest.approx([292.5 * PS, 332.5 * PS])
    assert case_targets({"frequency": 6.4e9, "multiple": 2}, 20 * PS) == pytest.approx([312.5 * PS])


def test_flip_bracket_closes_on_the_flip_from_either_side():
    for flip in (-7.3, 4.2, 31.0):
        bracket = FlipBracket(centre=NOMINAL_FLIPS["rise"], reach=NOMINAL_REACH["fine"])
        for _ in range(12):
            if bracket.done():
                break
            for point in bracket.next_points(3):
                bracket.add(point, point < flip * PS)
        assert bracket.done()
        assert bracket.value() == pytest.approx(flip * PS, abs=RESOLUTION / 2)


def test_flip_bracket_refuses_a_pass_after_a_hold_and_an_open_value():
    bracket = FlipBracket()
    bracket.add(10 * PS, False)
    with pytest.raises(SearchError):
        bracket.add(12 * PS, True)
    with pytest.raises(SearchError):
        FlipBracket().value()


def test_tap_source_alternates_edges_and_refuses_a_far_skew():
    points = pwl_points(tap_source([5 * PS, -5 * PS], PERIOD, VDD).replace("pwl(0 0 ", "pwl(0 0 ", 1))
    middles = (points[0::2, 0] + points[1::2, 0]) / 2
    assert middles == pytest.approx(START + EDGE / 2 + np.array([5, PERIOD / PS - 5]) * PS)
    assert list(points[:, 1]) == [0, VDD, VDD, 0]
    with pytest.raises(SearchError):
        tap_source([0.4 * PERIOD], PERIOD, VDD)


def test_tap_results_read_rises_and_falls_and_refuse_a_lost_edge():
    time, ref, *_ = waves([0, 0, 0, 0], [0] * 4, [0] * 4)
    wave, sampled = tap_columns(time, [5.0, 25.0, 15.0, 15.0], (10.0, 20.0))
    skews, passed = tap_results(time, ref, wave, sampled, VDD, PERIOD, 4)
    assert skews == pytest.approx(np.array([5, 25, 15, 15]) * PS, abs=0.05 * PS)
    assert list(passed) == [True, False, False, True]
    with pytest.raises(MeasureError):
        tap_results(time, ref, np.zeros_like(time), sampled, VDD, PERIOD, 4)


def fake_paths(carried):
    """run_paths that carries the clock only in the given bands, with a loop of 2T at 3 GHz."""
    calls = []

    def run(setup, name, cases, frequency, multiple):
        band = next(iter(cases.values()))[0]
        calls.append((band, len(cases)))
        if band not in carried:
            raise HarmonicError("lost")
        return [{"loop": multiple / 3e9} for _ in cases], 1.0

    return run, calls


def test_harmonic_case_halves_to_the_slowest_band_that_carries(monkeypatch):
    import lockdet
    run, calls = fake_paths({0, 1, 2, 3})
    monkeypatch.setattr(lockdet, "run_paths", run)
    setup = SimpleNamespace(cpu_seconds=0.5)
    delays = {band: 200e-12 + 40e-12 * band for band in range(8)}
    result, cpu = lockdet.harmonic_case(setup, "2t", 2, delays, 0.45)
    assert result["band"] == 3
    assert result["frequency"] == pytest.approx(3e9)
    assert calls == [(3, 1), (3, 3), (5, 1), (4, 1)]
    assert cpu == pytest.approx(2 * 1.0 + 2 * 0.5)


def test_harmonic_case_is_absent_when_no_band_carries(monkeypatch):
    import lockdet
    run, calls = fake_paths(set())
    monkeypatch.setattr(lockdet, "run_paths", run)
    delays = {band: 200e-12 + 40e-12 * band for band in range(8)}
    result, _ = lockdet.harmonic_case(SimpleNamespace(cpu_seconds=0.5), "3t", 3, delays, 0.45)
    assert result is None
    assert [band for band, _ in calls] == [3, 1, 0]


def test_harmonic_case_skips_a_band_whose_delay_is_lost(monkeypatch):
    import lockdet
    run, calls = fake_paths({0, 1, 2, 3, 4, 5, 6, 7})
    monkeypatch.setattr(lockdet, "run_paths", run)
    delays = {band: 200e-12 + 40e-12 * band for band in range(8)}
    delays[7] = None
    result, _ = lockdet.harmonic_case(SimpleNamespace(cpu_seconds=0.5), "2t", 2, delays, 0.45)
    assert result["band"] == 6
    assert 7 not in [band for band, _ in calls]


def test_harmonic_case_counts_a_band_whose_fit_loses_the_clock_as_not_carried(monkeypatch):
    import lockdet
    calls = []

    def run(setup, name, cases, frequency, multiple):
        band = next(iter(cases.values()))[0]
        calls.append((band, len(cases)))
        if band >= 3 and len(cases) > 1:
            raise HarmonicError("lost over the fit")
        return [{"loop": multiple / 3e9} for _ in cases], 1.0

    monkeypatch.setattr(lockdet, "run_paths", run)
    result, _ = lockdet.harmonic_case(SimpleNamespace(cpu_seconds=0.5), "2t", 2, dict.fromkeys(range(8), 500e-12), 0.45)
    assert result["band"] == 2
    assert calls == [(3, 1), (3, 3), (1, 1), (1, 3), (2, 1), (2, 3)]


def test_harmonic_case_searches_only_up_to_the_band_given(monkeypatch):
    import lockdet
    run, calls = fake_paths({0, 1, 2, 3, 4, 5, 6, 7})
    monkeypatch.setattr(lockdet, "run_paths", run)
    delays = dict.fromkeys(range(8), 300e-12)
    result, _ = lockdet.harmonic_case(SimpleNamespace(cpu_seconds=0.5), "3t", 3, delays, 0.45, slowest=2)
    assert result["band"] == 2
    assert max(band for band, _ in calls) == 2


def test_next_points_split_a_closed_bracket_evenly():
    bracket = Bracket(centre=20 * PS, reach=4 * PS)
    bracket.add(20 * PS, True)
    bracket.add(21.5 * PS, False)
    assert bracket.next_points(2) == pytest.approx([20.5 * PS, 21 * PS])
    assert bracket.next_points() == pytest.approx([20.75 * PS])


def test_plan_gives_spare_cycles_to_a_bracket_being_split():
    search = WindowSearch(None, [CELL], PERIOD, "test")
    search.rounds = 2
    part = search.edges[0]
    for edge in EDGES:
        part[edge] = closed(20, 20.4) if edge[0] == "fine" else closed(57, 57.5)
    part["fine", "late"] = Bracket(inside=20 * PS, outside=22 * PS, centre=21 * PS)
    plan = search.plan(0)
    assert plan == pytest.approx([20.4 * PS, 20.8 * PS, 21.2 * PS, 21.6 * PS])


def test_plan_puts_early_tests_first_and_shares_the_spare_cycles():
    search = WindowSearch(None, [CELL], PERIOD, "test")
    search.rounds = 3
    part = search.edges[0]
    for edge in EDGES:
        part[edge] = closed(57, 57.5)
    part["fine", "early"] = Bracket(inside=21 * PS, outside=22 * PS, centre=21 * PS)
    part["fine", "late"] = Bracket(inside=20 * PS, outside=21 * PS, centre=21 * PS)
    plan = search.plan(0)
    assert plan == pytest.approx([-21.6667 * PS, -21.3333 * PS, 20.3333 * PS, 20.6667 * PS], abs=1e-3 * PS)
