"""Duty bench measurements"""

import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import duty  # noqa: E402
from duty import (FULL, LOCKED_TAIL, MEASURED, QUIET, SHORT, TAIL_PERIODS, WARM, DutyError, crossing,  # noqa: E402
                  duty_pct, edge_split, first_band, held_deck, high_times, instance_child, label, locked_figures,
                  rise_delay, search, seeded_tree, whole_run, worst_duty)
from measure import MeasureError  # noqa: E402
from mismatch import MismatchError  # noqa: E402

PERIOD = 312.5e-12
EDGE = 15e-12
VDD = 0.7
STEP = 0.5e-12

CELLS = """* Test cells
.subckt leaf a b vdd vss
Nn b a vss vss nmos_rvt l=20n nfin=2 $ pull down
Np b a vdd vdd pmos_rvt l=20n nfin=2
.ends
.subckt top a c vdd vss
Xone a b vdd vss leaf
Xtwo b c vdd vss leaf
Nk c vdd vss vss nmos_rvt l=40n nfin=1
Cw_b b vss {cwire}
.ends
"""


def square(time, first_rise, high, count, period=PERIOD):
    """A trapezoid clock of count pulses, each high for `high` between the 50% points."""
    points = [(0.0, 0.0)]
    for number in range(count):
        rise = first_rise + number * period
        fall = rise + high
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, VDD), (fall - EDGE / 2, VDD), (fall + EDGE / 2, 0.0)]
    moments, levels = zip(*points)
    return np.interp(time, moments, levels)


def timebase(cycles=8):
    return np.arange(0, cycles * PERIOD, STEP)


def draws(text):
    return [float(word.split("=")[1]) for line in text.split("\n") for word in line.split()
            if word.startswith("delvtrand=")]


def test_label_names_the_frequency():
    assert label(2.0e9) == "2g0"
    assert label(3.2e9) == "3g2"
    assert label(2.6e9) == "2g6"


def test_instance_child_reads_the_subcircuit():
    assert instance_child("Xs1 in n1 vctrl b0 b1 b2 vdd vss vcdl_stage") == "vcdl_stage"
    assert instance_child("Xa a b sub w=2 $ note") == "sub"
    assert instance_child("Nn b a vss vss nmos_rvt l=20n nfin=2") is None
    with pytest.raises(MismatchError):
        instance_child("Xbad sub")


def test_seeded_tree_gives_every_instance_its_own_draws():
    blocks = seeded_tree(CELLS, "top", 4, 0.015, "top_s4")
    names = [block.split("\n")[0].split()[1] for block in blocks]
    assert names == ["top_s4_xone", "top_s4_xtwo", "top_s4"]
    top = blocks[-1]
    assert "Xone a b vdd vss top_s4_xone" in top and "Xtwo b c vdd vss top_s4_xtwo" in top
    assert top.endswith(".ends top_s4")
    one, two = draws(blocks[0]), draws(blocks[1])
    assert len(one) == len(two) == 2 and len(draws(top)) == 1
    assert one != two
    assert all(abs(value) < 0.1 for value in one + two)
    assert "$ pull down" in blocks[0]


def test_seeded_tree_repeats_for_a_seed_and_differs_between_seeds():
    first = seeded_tree(CELLS, "top", 4, 0.015, "copy")
    assert first == seeded_tree(CELLS, "top", 4, 0.015, "copy")
    assert draws("\n".join(first)) != draws("\n".join(seeded_tree(CELLS, "top", 5, 0.015, "copy")))


def test_seeded_tree_fails_on_a_missing_child():
    with pytest.raises(MismatchError):
        seeded_tree(CELLS.replace(".subckt leaf", ".subckt other"), "top", 1, 0.015, "copy")


def test_duty_of_a_known_wave():
    time = timebase()
    wave = square(time, 50e-12, 0.4 * PERIOD, 6)
    assert duty_pct(time, wave, VDD / 2, PERIOD, 3) == pytest.approx(40.0, abs=0.1)
    assert high_times(time, wave, VDD / 2, PERIOD, 2) == pytest.approx([0.4 * PERIOD] * 2, rel=1e-3)


def test_duty_of_the_inverse_wave_is_the_rest():
    time = timebase()
    wave = VDD - square(time, 50e-12, 0.4 * PERIOD, 7)
    wave[time > 50e-12 + 7 * PERIOD] = 0.0
    assert duty_pct(time, wave, VDD / 2, PERIOD, 3) == pytest.approx(60.0, abs=0.1)


def test_duty_fails_on_a_lost_pulse_or_an_unfinished_wave():
    time = timebase()
    wave = square(time, 50e-12, 0.5 * PERIOD, 6)
    lost = np.where((time > 50e-12 + 3.8 * PERIOD) & (time < 50e-12 + 4.7 * PERIOD), 0.0, wave)
    with pytest.raises(DutyError):
        duty_pct(time, lost, VDD / 2, PERIOD, 3)
    with pytest.raises(DutyError):
        duty_pct(time, np.where(time > 5.8 * PERIOD, VDD, wave), VDD / 2, PERIOD, 2)
    with pytest.raises(DutyError):
        duty_pct(time, wave, VDD / 2, PERIOD, 9)
    with pytest.raises(MeasureError):
        duty_pct(time, wave[:-5], VDD / 2, PERIOD, 2)


def test_edge_split_is_fall_delay_less_rise_delay():
    time = timebase(10)
    ref = square(time, 50e-12, PERIOD / 2, 5)
    late_fall = square(time, 50e-12 + 300e-12, PERIOD / 2 + 10e-12, 5)
    split, rise = edge_split(time, ref, late_fall, VDD / 2, PERIOD, 3)
    assert split == pytest.approx(10e-12, abs=0.05e-12)
    assert rise == pytest.approx(300e-12, abs=0.05e-12)
    early_fall = square(time, 50e-12 + 300e-12, PERIOD / 2 - 10e-12, 5)
    assert edge_split(time, ref, early_fall, VDD / 2, PERIOD, 3)[0] == pytest.approx(-10e-12, abs=0.05e-12)


def test_edge_split_fails_without_feedback_edges():
    time = timebase(10)
    ref = square(time, 50e-12, PERIOD / 2, 5)
    with pytest.raises(MeasureError):
        edge_split(time, ref, np.zeros_like(time), VDD / 2, PERIOD, 2)
    with pytest.raises(DutyError):
        edge_split(time, ref, square(time, 350e-12, PERIOD / 2, 5), VDD / 2, PERIOD, 6)


FIRST = QUIET + 50e-12


def held_columns(delay, cycles=SHORT.warm + MEASURED, stop=None, case="a"):
    """Waves of one held path: ref from FIRST, the line 10 ps before the spine, fb 5 ps after it."""
    time = timebase(cycles + 4)
    if stop is not None:
        time = time[time <= stop]
    ref = square(time, FIRST, PERIOD / 2, cycles)
    return {"time": time, f"v(ref_{case})": ref,
            f"v(line_{case})": square(time, FIRST + delay - 15e-12, PERIOD / 2, cycles),
            f"v(spine_{case})": square(time, FIRST + delay - 5e-12, PERIOD / 2, cycles),
            f"v(fb_{case})": square(time, FIRST + delay, PERIOD / 2, cycles)}


def test_locked_figures_refuse_a_delay_far_from_the_period():
    for timing in (SHORT, FULL):
        columns = held_columns(310e-12, timing.warm + MEASURED)
        assert locked_figures(columns, "a", VDD, PERIOD, timing=timing)["delay"] == pytest.approx(310e-12, abs=0.1e-12)
        with pytest.raises(DutyError, match="far from"):
            locked_figures(held_columns(20e-12, timing.warm + MEASURED), "a", VDD, PERIOD, timing=timing)


def test_short_runs_are_checked_and_full_ones_keep_the_other_benches_paths():
    last_fall = FIRST + (SHORT.warm + MEASURED - 1) * PERIOD + PERIOD / 2 + 310e-12
    cut = held_columns(310e-12, SHORT.warm + MEASURED, stop=last_fall - 2e-12)
    with pytest.raises(DutyError):
        locked_figures(cut, "a", VDD, PERIOD, timing=SHORT)
    assert (FULL.warm, FULL.tail, FULL.locked_tail, FULL.checked) == (WARM, TAIL_PERIODS, LOCKED_TAIL, False)
    assert SHORT.checked and SHORT.warm < FULL.warm


def test_whole_run_counts_no_line_pulse_before_the_clock():
    columns = held_columns(310e-12)
    glitch = (columns["time"] > 70e-12) & (columns["time"] < FIRST + 20e-12)
    whole_run(dict(columns, **{"v(line_a)": np.where(glitch, VDD, columns["v(line_a)"])}), "a", VDD / 2,
              SHORT.warm + MEASURED)
    late = (columns["time"] > FIRST + 20e-12) & (columns["time"] < FIRST + 60e-12)
    with pytest.raises(DutyError):
        whole_run(dict(columns, **{"v(line_a)": np.where(late, VDD, columns["v(line_a)"])}), "a", VDD / 2,
                  SHORT.warm + MEASURED)


def test_whole_run_refuses_a_run_that_ends_before_the_last_edge_reaches_fb():
    cycles = SHORT.warm + MEASURED
    last_rise = FIRST + (cycles - 1) * PERIOD + 310e-12
    whole_run(held_columns(310e-12), "a", VDD / 2, cycles)
    whole_run(held_columns(310e-12, stop=last_rise + 20e-12), "a", VDD / 2, cycles, ("rise",))
    for stop in (last_rise - 2e-12, last_rise - 10e-12, last_rise - 200e-12):
        with pytest.raises(DutyError):
            whole_run(held_columns(310e-12, stop=stop), "a", VDD / 2, cycles, ("rise",))
    with pytest.raises(DutyError):
        whole_run(held_columns(310e-12, stop=last_rise + 20e-12), "a", VDD / 2, cycles)
    with pytest.raises(DutyError):
        whole_run(held_columns(310e-12), "a", VDD / 2, cycles + 1)


def test_whole_run_refuses_an_edge_order_swapped_or_missing():
    columns = held_columns(310e-12)
    swapped = dict(columns, **{"v(spine_a)": columns["v(fb_a)"], "v(fb_a)": columns["v(spine_a)"]})
    with pytest.raises(DutyError):
        whole_run(swapped, "a", VDD / 2, SHORT.warm + MEASURED)
    with pytest.raises(DutyError):
        whole_run(dict(columns, **{"v(fb_a)": np.zeros_like(columns["time"])}), "a", VDD / 2, SHORT.warm + MEASURED)
    with pytest.raises(KeyError):
        whole_run({key: value for key, value in columns.items() if key != "v(line_a)"}, "a", VDD / 2, SHORT.warm + MEASURED)


def test_rise_delay_of_a_search_reading():
    cycles = SHORT.warm + MEASURED
    stop = FIRST + (cycles - 1) * PERIOD + 340e-12 + 20e-12
    assert rise_delay(held_columns(340e-12, stop=stop), "a", VDD, PERIOD) == pytest.approx(340e-12, abs=0.05e-12)
    assert rise_delay(held_columns(250e-12), "a", VDD, PERIOD) == pytest.approx(250e-12, abs=0.05e-12)
    with pytest.raises(DutyError):
        rise_delay(held_columns(340e-12, stop=stop - 40e-12), "a", VDD, PERIOD)


def test_worst_duty_in_both_orders():
    assert worst_duty({2.0e9: [49.0, 52.5], 3.2e9: [47.5, 50.0]}) == (47.5, 52.5)
    assert worst_duty({3.2e9: [50.0, 47.5], 2.0e9: [52.5, 49.0]}) == (47.5, 52.5)


def test_worst_duty_fails_on_missing_values():
    with pytest.raises(DutyError):
        worst_duty({})
    with pytest.raises(DutyError):
        worst_duty({3.2e9: [50.0, float("nan")]})


def test_crossing_of_a_falling_delay():
    volts = [0.25, 0.30, 0.35, 0.40]
    delays = [360e-12, 330e-12, 300e-12, 280e-12]
    assert crossing(volts, delays, 312.5e-12) == pytest.approx(0.32917, abs=1e-4)
    assert crossing(volts[::-1], delays[::-1], 312.5e-12) == pytest.approx(0.32917, abs=1e-4)


def test_crossing_fails_out_of_reach_or_rising():
    with pytest.raises(DutyError):
        crossing([0.25, 0.40], [300e-12, 280e-12], 312.5e-12)
    with pytest.raises(DutyError):
        crossing([0.25, 0.40], [280e-12, 330e-12], 312.5e-12)
    with pytest.raises(DutyError):
        crossing([0.25], [300e-12], 312.5e-12)
    with pytest.raises(DutyError):
        crossing([0.25, 0.40], [float("nan"), 300e-12], 312.5e-12)


def stop_of(deck):
    words = next(line for line in deck.split("\n") if line.startswith("tran ")).split()
    return float(words[2])


def test_held_deck_stops_its_tail_after_the_last_period():
    setup = SimpleNamespace(vdd=VDD)
    cases = {"nominal": ({"rx_in": "rx", "vcdl": "vcdl", "obuf": "obuf", "rx_fb": "rx"}, 1, 0.27)}
    deck = held_deck(setup, "", cases, 2e9, "x.data")
    assert stop_of(deck) == pytest.approx(QUIET + (WARM + MEASURED + TAIL_PERIODS) * 500e-12)
    total = SHORT.warm + MEASURED
    assert stop_of(held_deck(setup, "", cases, 2e9, "x.data", SHORT.locked_tail, SHORT.warm)) == pytest.approx(
        QUIET + (total + SHORT.locked_tail) * 500e-12)
    assert "v(line_nominal)" in deck.split("wrdata")[1]

    # a locked fall 1.25 T late and a search rise 1.5 T late stay inside the short runs
    assert 0.75 < SHORT.locked_tail and 0.5 < SHORT.tail


def test_first_band_skips_bands_a_faster_clock_read_well_below_t():
    assert first_band({0: 252e-12, 1: 330e-12}, 500e-12, 1) == 2
    assert first_band({1: 330e-12, 0: 252e-12}, 500e-12, 1) == 2
    assert first_band({0: 252e-12, 1: 480e-12}, 500e-12, 1) == 1
    assert first_band({}, 312.5e-12, 0) == 0
    assert first_band({0: 252e-12}, 312.5e-12, 3) == 3


def fake_path(table, calls):
    """nominal_delays on a table of (band, level index) delays, recording the runs asked for."""
    def nominal_delays(setup, name, frequency, points, timing=None):
        calls.append(name)
        (band, level), = points
        index = int(round((level - 0.252) / 0.042))
        return [table[frequency][band][index]], 1.0
    return nominal_delays


TABLE = {3.2e9: {0: [252e-12, 220e-12, 200e-12, 190e-12, 180e-12],
                 1: [330e-12, 291e-12, 249e-12, 220e-12, 204e-12]},
         2.0e9: {2: [418e-12, 380e-12, 340e-12, 310e-12, 290e-12],
                 3: [501e-12, 438e-12, 369e-12, 321e-12, 295e-12],
                 4: [590e-12, 530e-12, 480e-12, 430e-12, 400e-12]}}
LEVELS = {"vth_lm": 0.252, "vpre_s": 0.420}


def test_search_reads_upward_and_matches_the_whole_curve(monkeypatch):
    calls = []
    monkeypatch.setattr(duty, "nominal_delays", fake_path(TABLE, calls))
    points, cpu = search(None, LEVELS)
    volts = np.linspace(0.252, 0.420, 5)
    assert points[3.2e9] == (1, pytest.approx(crossing(volts, TABLE[3.2e9][1], 312.5e-12), abs=1e-12))
    assert points[2.0e9] == (3, pytest.approx(crossing(volts, TABLE[2.0e9][3], 500e-12), abs=1e-12))
    assert calls == ["band_3g2_0", "band_3g2_1", "lock_3g2_1", "band_2g0_2", "band_2g0_3", "lock_2g0_1"]
    assert cpu == len(calls)


def test_search_reads_further_levels_when_the_lock_point_lies_deeper(monkeypatch):
    table = {3.2e9: {0: [320e-12, 318e-12, 316e-12, 300e-12, 280e-12]},
             2.0e9: {1: [330e-12, 300e-12, 280e-12, 260e-12, 250e-12],
                     2: [418e-12, 380e-12, 340e-12, 310e-12, 290e-12],
                     3: [560e-12, 540e-12, 520e-12, 510e-12, 480e-12]}}
    calls = []
    monkeypatch.setattr(duty, "nominal_delays", fake_path(table, calls))
    points, _ = search(None, LEVELS)
    volts = np.linspace(0.252, 0.420, 5)
    assert points[3.2e9][1] == pytest.approx(crossing(volts, table[3.2e9][0], 312.5e-12), abs=1e-12)
    assert points[2.0e9][1] == pytest.approx(crossing(volts, table[2.0e9][3], 500e-12), abs=1e-12)
    assert calls == ["band_3g2_0", "lock_3g2_1", "lock_3g2_2", "lock_3g2_3", "band_2g0_1", "band_2g0_2",
                     "band_2g0_3", "lock_2g0_1", "lock_2g0_2", "lock_2g0_3", "lock_2g0_4"]


def test_search_fails_when_no_level_reaches_t_or_edges_are_lost(monkeypatch):
    table = {3.2e9: {0: [330e-12, 325e-12, 320e-12, 318e-12, 315e-12]}}
    monkeypatch.setattr(duty, "nominal_delays", fake_path(table, []))
    with pytest.raises(DutyError):
        search(None, LEVELS, (3.2e9,))
    lost = {3.2e9: {0: [330e-12, None, 300e-12, 290e-12, 280e-12]}}
    monkeypatch.setattr(duty, "nominal_delays", fake_path(lost, []))
    with pytest.raises(DutyError):
        search(None, LEVELS, (3.2e9,))
    with pytest.raises(DutyError):
        search(None, {"vth_lm": 0.252}, (3.2e9,))


def test_edge_split_refuses_a_run_that_ends_before_the_last_feedback_fall():
    time = timebase(10)
    ref = square(time, 50e-12, PERIOD / 2, 5)
    fb = square(time, 50e-12 + 300e-12, PERIOD / 2 + 10e-12, 5)
    end = 50e-12 + 4 * PERIOD + PERIOD / 2 + 300e-12
    cut = time < end
    with pytest.raises((DutyError, MeasureError)):
        edge_split(time[cut], ref[cut], fb[cut], VDD / 2, PERIOD, 2)


PATH_CELLS = """* Test path
.subckt rx in out vdd vss
Np1 mid in vdd vdd pmos_rvt l=20n nfin=1 m=4
Nn1 mid in vss vss nmos_rvt l=20n nfin=1 m=4
.ends
.subckt vcdl_stage in out vdd vss
Nup out in vdd vdd pmos_rvt l=20n nfin=1 m=16
Nstarve out in vss vss nmos_lvt l=40n nfin=1 m=36
.ends
.subckt vcdl in out vdd vss
Xs1 in mid vdd vss vcdl_stage
Xs2 mid out vdd vss vcdl_stage
Np2a tap_n mid vdd vdd pmos_rvt l=20n nfin=1
.ends
.subckt obuf in out vdd vss
Nap1 and_n in vdd vdd pmos_rvt l=20n nfin=1 m=2
Nt1p out and_n vdd vdd pmos_rvt l=20n nfin=1 m=6
Ns1mn en clk s1m vss nmos_rvt l=20n nfin=1
.ends
"""


def seeded_devices(text):
    """(subcircuit, device) of every line that keeps a draw."""
    found, block = [], None
    for line in text.split("\n"):
        words = line.split()
        if words[:1] == [".subckt"]:
            block = words[1]
        elif "delvtrand=" in line:
            found.append((block, words[0]))
    return found


def test_only_group_keeps_the_draws_of_one_group():
    cells, _ = duty.seeded_path(PATH_CELLS, 2, 0.015)
    assert len(seeded_devices(cells)) == 12
    assert seeded_devices(duty.only_group(cells, "pullups")) == [("vcdl_s2_xs1", "Nup"), ("vcdl_s2_xs2", "Nup")]
    assert seeded_devices(duty.only_group(cells, "footers")) == [("vcdl_s2_xs1", "Nstarve"), ("vcdl_s2_xs2", "Nstarve")]
    assert seeded_devices(duty.only_group(cells, "receiver")) == [("rx_in_s2", "Np1"), ("rx_in_s2", "Nn1")]
    assert seeded_devices(duty.only_group(cells, "taps")) == [("vcdl_s2", "Np2a")]
    assert seeded_devices(duty.only_group(cells, "gate")) == [("obuf_s2", "Nap1")]
    assert seeded_devices(duty.only_group(cells, "taper")) == [("obuf_s2", "Nt1p")]
    assert seeded_devices(duty.only_group(cells, "enable")) == [("obuf_s2", "Ns1mn")]
    kept = duty.only_group(cells, "gate")
    assert [line for line in kept.split("\n") if line.startswith("Nap1")] == \
        [line for line in cells.split("\n") if line.startswith("Nap1")]


def test_only_group_fails_on_an_unknown_or_empty_group():
    cells, _ = duty.seeded_path(PATH_CELLS, 2, 0.015)
    with pytest.raises(DutyError):
        duty.only_group(cells, "nokit")
    with pytest.raises(DutyError):
        duty.only_group(cells, "keepers")
    with pytest.raises(DutyError):
        duty.only_group(cells.replace("obuf_s2", "other_s2"), "gate")
