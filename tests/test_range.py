"""Band overlap, worst trip points and ramp delays of the range bench"""

import importlib
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
bench = importlib.import_module("range")
from measure import MeasureError  # noqa: E402

PS = 1e-12


def band(short, long, margin=None, preset=None):
    return {"short": short * PS, "long": long * PS, "margin": (margin or long - 5) * PS,
            "preset": (preset or short + 5) * PS}


def test_overlap_from_band_ends():
    ends = [band(300, 360, 352), band(330, 400, 390, 338), band(380, 450, 440, 390)]
    figures = bench.band_figures(ends)
    # 360 - 330 = 30 ps of a 70 ps span, 400 - 380 = 20 ps of a 70 ps span
    assert figures["min_overlap_ps"] == pytest.approx(20)
    assert figures["overlap_pct"] == pytest.approx(100 * 20 / 70)
    assert figures["preset_overlap_ps"] == pytest.approx(min(352 - 338, 390 - 390))
    assert figures["shortest_ps"] == pytest.approx(300)
    assert figures["longest_ps"] == pytest.approx(450)
    # the last band's delay at the margin level, not the long end's
    assert figures["margin_longest_ps"] == pytest.approx(440)


def test_longest_at_the_margin_is_the_last_band_whatever_the_others_reach():
    # an earlier band with a longer margin delay does not stand in for the slowest band tried
    ends = [band(300, 520, 515, 305), band(330, 500, 480, 338)]
    assert bench.band_figures(ends)["margin_longest_ps"] == pytest.approx(480)
    ends = [band(300, 480, 470, 305), band(330, 520, 515, 338)]
    assert bench.band_figures(ends)["margin_longest_ps"] == pytest.approx(515)


def test_the_search_goes_on_past_a_band_that_reaches_the_period_without_the_settled_offset():
    assert not bench.search_stops(505 * PS)
    assert not bench.search_stops(511.5 * PS)
    assert bench.search_stops(512.5 * PS)
    assert bench.search_stops(600 * PS)


def test_a_last_band_without_a_margin_delay_fails():
    broken = band(330, 520, 510, 338)
    broken["margin"] = None
    with pytest.raises(bench.RangeError):
        bench.band_figures([band(300, 360), broken])


def test_overlap_takes_the_wider_span_and_keeps_a_gap_negative():
    ends = [band(300, 340), band(350, 450)]
    figures = bench.band_figures(ends)
    assert figures["min_overlap_ps"] == pytest.approx(-10)
    assert figures["overlap_pct"] == pytest.approx(-10)


def test_overlap_of_swapped_or_missing_ends_fails():
    with pytest.raises(bench.RangeError):
        bench.band_figures([band(360, 300), band(330, 400)])
    broken = band(330, 400)
    broken["short"] = None
    with pytest.raises(bench.RangeError):
        bench.band_figures([band(300, 360), broken])
    with pytest.raises(bench.RangeError):
        bench.band_figures([])


def test_worst_trips_in_both_orders():
    offsets = {"hi": [0.002, -0.004, 0.001], "lo": [-0.003, 0.005, 0.0], "lm": [0.001, 0.002, -0.001]}
    backwards = {name: values[::-1] for name, values in offsets.items()}
    for table in (offsets, backwards):
        worst = bench.worst_trips(table)
        assert worst["hi"] == pytest.approx((-0.004, 0.002))
        assert worst["lo"] == pytest.approx((-0.003, 0.005))
        assert worst["lm"] == pytest.approx((-0.001, 0.002))


def test_worst_levels_shrink_the_band():
    taps = {"vth_hi": 0.448, "vth_lo": 0.224, "vth_lm": 0.245, "vpre_s": 0.413}
    worst = {"hi": (-0.004, 0.002), "lo": (-0.003, 0.005), "lm": (-0.001, 0.002)}
    levels = bench.worst_levels(taps, worst)
    assert levels["short"] == pytest.approx(0.444)
    assert levels["long"] == pytest.approx(0.229)
    assert levels["margin"] == pytest.approx(0.247)
    assert levels["preset"] == pytest.approx(0.413)


def test_missing_trip_points_fail():
    with pytest.raises(bench.RangeError):
        bench.worst_trips({"hi": [0.001], "lo": [0.0]})
    with pytest.raises(bench.RangeError):
        bench.worst_trips({"hi": [0.001], "lo": [0.0], "lm": [float("nan")]})
    with pytest.raises(bench.RangeError):
        bench.worst_levels({"vth_hi": 0.4}, {"hi": (0, 0), "lo": (0, 0), "lm": (0, 0)})


def clock(edges, stop, step=1e-12, ramp=15e-12, width=None):
    """A wave with linear edges at the given rise times and pulses of the given width."""
    time = np.arange(0, stop, step)
    wave = np.zeros_like(time)
    for rise in edges:
        wave += np.clip((time - rise) / ramp + 0.5, 0, 1) - np.clip((time - rise - width) / ramp + 0.5, 0, 1)
    return time, 0.7 * wave


def test_paired_delays_know_the_answer():
    period = 400e-12
    starts = 0.2e-9 + period * np.arange(10)
    delays = 450e-12 + 5e-12 * np.arange(10)
    # the first two feedback edges are swallowed by the gate
    paired, found = bench.paired_delays(starts, (starts + delays)[2:], period)
    assert paired.size == 8
    assert found == pytest.approx(delays[2:])


def test_paired_delays_stop_at_a_lost_edge():
    period = 400e-12
    starts = 0.2e-9 + period * np.arange(10)
    ends = np.delete(starts + 450e-12, 5)
    paired, found = bench.paired_delays(starts, ends, period)
    assert paired.size == 4
    assert found == pytest.approx(np.full(4, 450e-12))


def test_paired_delays_need_edges():
    with pytest.raises(MeasureError):
        bench.paired_delays([1e-9, 2e-9], [], 1e-9)


def test_delay_at_interpolates_and_refuses_outside():
    samples = (np.array([0.3, 0.2, 0.4]), np.array([300e-12, 400e-12, 250e-12]))
    assert bench.delay_at(samples, 0.25) == pytest.approx(350e-12)
    assert bench.delay_at(samples, 0.45) is None
    assert bench.delay_at(None, 0.3) is None


def test_slope_sign_and_size():
    levels = np.linspace(0.2, 0.5, 31)
    samples = (levels, 500e-12 - 0.6e-9 * levels)
    assert bench.slope_at(samples, 0.35, 0.03) == pytest.approx(-0.6e-9)
    with pytest.raises(MeasureError):
        bench.slope_at(samples, 0.9, 0.03)


def test_next_period_follows_the_last_band_within_the_clock_range():
    assert bench.next_period([]) == pytest.approx(1 / bench.FAST)
    assert bench.next_period([{"short": 300e-12, "long": 380e-12}]) == pytest.approx(460e-12)
    assert bench.next_period([{"short": 450e-12, "long": 560e-12}]) == pytest.approx(1 / bench.SLOW)


def test_latency_from_clock_to_output():
    period = 1 / bench.CLOCK
    rises = 0.5e-9 + period * np.arange(3)
    time, clock_wave = clock(rises, 8e-9, step=2e-12, width=period / 2)
    time, output = clock(rises[1:2] + 80e-12, 8e-9, step=2e-12, width=period)
    latency = bench.decision_latency(time, clock_wave, [output], 0.35, 2)
    assert latency == pytest.approx(80e-12, abs=2e-12)


def test_latency_fails_on_a_missed_decision():
    period = 1 / bench.CLOCK
    rises = 0.5e-9 + period * np.arange(3)
    time, clock_wave = clock(rises, 8e-9, step=2e-12, width=period / 2)
    with pytest.raises(MeasureError):
        bench.decision_latency(time, clock_wave, [np.zeros_like(time)], 0.35, 2)


def test_read_values_fails_on_a_missing_or_garbled_value():
    text = "out_a = 6.9e-01\nout_b = nan_value\n"
    assert bench.read_values(text, ["out_a"]) == {"out_a": pytest.approx(0.69)}
    with pytest.raises(MeasureError):
        bench.read_values(text, ["out_a", "out_b"])


def test_divider_keeps_the_resistors_and_their_capacitors():
    cells = """.subckt bias nbias pbias vpre_s vpre_l vth_hi vth_lo vth_lm vdd vss
Nbp1 pg pg vdd vdd pmos_rvt l=100n nfin=2
Rd1 vdd vth_hi 126k
Rd5 vth_hi vss 140k
Ct_vth_hi vth_hi vss 50f
Cw_pg pg vss 0.15f
.ends bias"""
    text = bench.divider(cells)
    assert text.split("\n")[0].startswith(".subckt bias_taps nbias pbias")
    assert "Rd1" in text and "Ct_vth_hi" in text
    assert "Cw_pg" not in text and "Nbp1" not in text
    with pytest.raises(MeasureError):
        bench.divider(cells.replace("Rd1 vdd vth_hi 126k\nRd5 vth_hi vss 140k\n", ""))


def test_vctrl_at_inverts_a_falling_curve():
    samples = (np.array([0.2, 0.3, 0.4]), np.array([400e-12, 300e-12, 250e-12]))
    assert bench.vctrl_at(samples, 350e-12) == pytest.approx(0.25)
    assert bench.vctrl_at(samples, 450e-12) is None


def test_overlap_in_vctrl_on_both_sides():
    levels = np.linspace(0.2, 0.5, 31)
    # band 0 runs from 490 ps at the long end to 360 ps at the short end, band 1 from 570 to 440 ps
    curves = [(levels, 600e-12 - 0.5e-9 * levels), (levels, 680e-12 - 0.5e-9 * levels)]
    at = {"long": 0.22, "short": 0.48}
    ends = [{"short": 600e-12 - 0.5e-9 * 0.48, "long": 600e-12 - 0.5e-9 * 0.22},
            {"short": 680e-12 - 0.5e-9 * 0.48, "long": 680e-12 - 0.5e-9 * 0.22}]
    lower, upper = bench.overlap_volts(ends, curves, at)
    # band 0 meets 440 ps at 0.32 V, 100 mV above the long end; band 1 meets 490 ps at 0.38 V
    assert lower[0] == pytest.approx(0.10)
    assert upper[0] == pytest.approx(0.10)
    ends[1]["short"] = 700e-12
    lower, _ = bench.overlap_volts(ends, curves, at)
    assert lower[0] == -np.inf


def straight_curve(intercept_ps, slope_ps_per_mv):
    levels = np.linspace(0.2, 0.45, 26)
    return {"rise": (levels, (intercept_ps - slope_ps_per_mv * 1e3 * levels) * PS)}


def test_lock_point_takes_the_first_band_that_reaches_the_period():
    at = {"short": 0.44, "long": 0.21}
    # band 0 at the margin is 300 ps, short of 312.5 ps, so band 1 (1.5 ps/mV) holds the lock point
    ends = [band(250, 310, 300), band(290, 420, 400, 300), band(380, 520, 500, 390)]
    curves = [straight_curve(600, 1.0), straight_curve(900, 1.5), straight_curve(1100, 2.0)]
    point = bench.lock_point(ends, curves, at, 0.02)
    assert point["lock_band"] == 1
    assert point["k_vcdl_lock_ps_per_mv"] == pytest.approx(1.5)
    assert point["lock_vctrl_mv"] == pytest.approx((900 - 312.5) / 1.5)
    assert point["band_span_mv"] == pytest.approx(230)


def test_lock_point_gain_scales_and_a_rising_curve_fails():
    at = {"short": 0.44, "long": 0.21}
    ends = [band(250, 420, 400)]
    assert bench.lock_point(ends, [straight_curve(1000, 2.0)], at, 0.02)["k_vcdl_lock_ps_per_mv"] == pytest.approx(2.0)
    rising = {"rise": (np.linspace(0.2, 0.45, 26), np.linspace(250, 420, 26) * PS)}
    with pytest.raises(bench.RangeError):
        bench.lock_point(ends, [rising], at, 0.02)


def test_lock_point_fails_when_no_band_reaches_the_period():
    at = {"short": 0.44, "long": 0.21}
    with pytest.raises(bench.RangeError):
        bench.lock_point([band(200, 300, 290)], [straight_curve(600, 1.0)], at, 0.02)
    with pytest.raises(bench.RangeError):
        bench.lock_point([band(250, 420, 400)], [None], at, 0.02)


HEADER = "* ss\n.include models.pm\n.temp 105\n.param vdd=0.665\n.param cwire=1.5e-16\n.param sigma_vt=0.015\n"


def test_doubled_wire_doubles_cwire_alone():
    header, wire = bench.doubled_wire(HEADER)
    assert wire == pytest.approx(3e-16)
    assert ".param cwire=3.000000e-16" in header
    assert ".param vdd=0.665" in header and ".param sigma_vt=0.015" in header
    assert header.count("cwire") == 1


def test_doubled_wire_fails_without_one_readable_cwire():
    with pytest.raises(bench.RangeError):
        bench.doubled_wire(HEADER.replace(".param cwire=1.5e-16\n", ""))
    with pytest.raises(bench.RangeError):
        bench.doubled_wire(HEADER + ".param cwire=1.5e-16\n")
    with pytest.raises(bench.RangeError):
        bench.doubled_wire(HEADER.replace("1.5e-16", "wide"))


def test_line_deck_takes_its_largest_step():
    class Corner:
        vdd = 0.7

    ramp = bench.Ramp("band0", 0, 3.2e9, 0.2, 0.45, 12)
    assert bench.LINE_STEPS[-1] == pytest.approx(1e-12)
    for step in bench.LINE_STEPS:
        deck = bench.line_deck(Corner(), [ramp], "band0.data", step)
        tran = [line for line in deck.split("\n") if line.startswith("tran ")]
        assert len(tran) == 1 and tran[0].endswith(f" 0 {step:.3g} uic")


def test_a_band_ramp_stops_after_its_last_ramp_cycle_and_reads_without_a_hold():
    class Corner:
        vdd = 0.7

    at = {"short": 0.44, "long": 0.23}
    ramp = bench.band_ramp("band0", 0, 1 / 3.2e9, at, 0.7)
    period = 1 / 3.2e9
    assert (ramp.hold, ramp.warm) == (0, 2) and ramp.low == pytest.approx(0.209) and ramp.high == pytest.approx(0.461)
    deck = bench.line_deck(Corner(), [ramp], "band0.data")
    clock = [line for line in deck.split("\n") if line.startswith("Vclk_band0")][0]
    levels = [float(word) for word in clock[clock.index("pwl(") + 4:-1].split()[1::2]]
    rises = sum(1 for before, after in zip(levels, levels[1:]) if after > before)
    assert rises == ramp.warm + ramp.cycles
    assert bench.stop_time([ramp]) == pytest.approx(bench.QUIET + (2 + ramp.cycles + 1.5) * period)

    # a linear line, 200 ps at the ramp's low end falling 0.5 ps a mV, read halfway through each edge
    start, stop, _ = bench.ramp_times(ramp)
    total = ramp.warm + ramp.cycles
    time = np.arange(0, bench.stop_time([ramp]), 0.5e-12)
    ctl = np.interp(time, [start, stop], [ramp.low, ramp.high])
    rises = bench.QUIET + np.arange(total) * period
    ref = np.zeros_like(time)
    fb = np.zeros_like(time)
    for rise in rises:
        ref[(time >= rise) & (time < rise + period / 2)] = 0.7
        delay = 200e-12 - 0.5e-9 * (np.interp(rise + 100e-12, time, ctl) - ramp.low)
        fb[(time >= rise + delay) & (time < rise + delay + period / 2)] = 0.7
    samples = bench.ramp_samples(time, ref, fb, ctl, ramp, 0.35)
    found = bench.delay_at(samples["rise"], at["short"])
    assert found == pytest.approx(200e-12 - 0.5e-9 * (at["short"] - ramp.low), abs=1.5e-12)
    assert bench.delay_at(samples["rise"], ramp.high + 0.001) is None

def ideal_bisector(true_trips, log):
    """A stand-in for bisect: comparators that trip exactly at true_trips, raised above it."""
    def run(setup, cells, taps, cases, low, high, steps, known=None):
        log.append((sorted(cases), steps))
        low, high = dict(low), dict(high)
        for _ in range(steps):
            for name in cases:
                middle = (low[name] + high[name]) / 2
                if middle > true_trips[name]:
                    high[name] = middle
                else:
                    low[name] = middle
        return {name: (low[name] + high[name]) / 2 for name in cases}, float(len(cases))
    return run


@pytest.mark.parametrize("trip_mv", [-8.1, -3.3, 0.2, 4.9, 8.6])
def test_widening_bisect_ends_on_the_whole_span_grid(trip_mv):
    centres = {"hi0": 0.45}
    trips = {"hi0": 0.45 + trip_mv * 1e-3}
    narrow, wide = [], []
    result, _ = bench.widening_bisect(None, "", {}, {"hi0": (0, "hi")}, centres, 0.02, 5, ideal_bisector(trips, narrow))
    whole, _ = ideal_bisector(trips, wide)(None, "", {}, {"hi0": (0, "hi")}, {"hi0": 0.43}, {"hi0": 0.47}, 5)
    assert result["hi0"] == pytest.approx(whole["hi0"], abs=1e-9)
    assert abs(result["hi0"] - trips["hi0"]) <= 0.625e-3 + 1e-9
    assert narrow == [(["hi0"], 4)]


@pytest.mark.parametrize("trip_mv", [-17.0, 12.4])
def test_widening_bisect_runs_the_whole_span_for_a_trip_outside_the_half(trip_mv):
    centres = {"lo0": 0.22, "lo1": 0.22}
    trips = {"lo0": 0.22 + trip_mv * 1e-3, "lo1": 0.2213}
    log = []
    result, cpu = bench.widening_bisect(None, "", {}, {"lo0": (0, "lo"), "lo1": (1, "lo")}, centres, 0.02, 5,
                                        ideal_bisector(trips, log))
    assert log == [(["lo0", "lo1"], 4), (["lo0"], 5)]
    assert abs(result["lo0"] - trips["lo0"]) <= 0.625e-3 + 1e-9
    assert abs(result["lo1"] - trips["lo1"]) <= 0.625e-3 + 1e-9
    assert cpu == 3


TAPS = {name: 0.1 * number for number, name in enumerate(bench.LEVELS, 1)}


class DecisionSetup:
    """Runs trip decks by reading each case's vctrl: win_hi rises above its trip point, win_lo below it.

    A deck stops at every largest step listed in stops, as a run with a time step too small does.
    """

    def __init__(self, trips, stops=()):
        self.trips, self.stops, self.vdd = trips, set(stops), 0.7
        self.decks = []

    def run_stepped(self, name, title, body_at, steps, parents=True):
        for step in steps:
            deck = body_at(step)
            self.decks.append((name, step, sorted(word[3:] for word in deck.split() if word.startswith("Vc_"))))
            if step not in self.stops:
                return self.outputs(deck), 1.0, step
        raise bench.SimulationError("no step ran")

    def outputs(self, deck):
        lines = []
        for line in deck.split("\n"):
            if line.startswith("Vc_"):
                name, volts = line.split()[0][3:], float(line.split()[-1])
                raised = volts > self.trips[name] if name.startswith("hi") else volts < self.trips[name]
                level = self.vdd if raised else 0.0
                lines += [f"out_{name} = {level}", f"sense_n_{name} = {self.vdd - level}", f"sense_p_{name} = {level}"]
        return "\n".join(lines)


def test_decision_groups_keep_the_order_and_refuse_no_room():
    cases = {f"hi{seed}": (seed, "hi") for seed in range(45)}
    groups = bench.decision_groups(cases, 20)
    assert [len(group) for group in groups] == [20, 20, 5]
    assert [name for group in groups for name in group] == list(cases)
    with pytest.raises(bench.RangeError):
        bench.decision_groups(cases, 0)


def test_bisect_splits_the_cases_and_finds_each_trip_in_either_direction():
    trips = {f"hi{seed}": 0.4513 - 0.0007 * seed for seed in range(11)}
    trips |= {f"lo{seed}": 0.2188 + 0.0005 * seed for seed in range(11)}
    cases = {name: (int(name[2:]), name[:2]) for name in trips}
    low = {name: (0.44 if name.startswith("hi") else 0.21) for name in trips}
    high = {name: value + 0.02 for name, value in low.items()}
    setup = DecisionSetup(trips)
    result, cpu = bench.bisect(setup, "", TAPS, cases, low, high, 5)
    for name, trip in trips.items():
        assert abs(result[name] - trip) <= 0.02 / 2 ** 6 + 1e-9
    assert [(name, len(group)) for name, _, group in setup.decks[:3]] == [("trips_1", 10), ("trips_2", 10),
                                                                          ("trips_3", 2)]
    assert cpu == 15


def test_a_stopped_step_is_skipped_by_the_later_decks_of_a_bisection():
    trips = {f"lo{seed}": 0.22 for seed in range(25)}
    cases = {name: (int(name[2:]), "lo") for name in trips}
    low = {name: 0.21 for name in trips}
    high = {name: 0.23 for name in trips}
    setup = DecisionSetup(trips, stops=[5e-12])
    bench.bisect(setup, "", TAPS, cases, low, high, 2)
    assert [step for _, step, _ in setup.decks] == [5e-12] + [3e-12] * 6


def test_bisect_refuses_a_missing_decision():
    class Silent(DecisionSetup):
        def outputs(self, deck):
            return "out_hi0 = 0.7"
    with pytest.raises(MeasureError):
        bench.bisect(Silent({"hi0": 0.45}), "", TAPS, {"hi0": (0, "hi")}, {"hi0": 0.44}, {"hi0": 0.46}, 1)


@pytest.mark.parametrize("trip_mv, outer_decks", [(9.3, 1), (12.4, 4), (-9.6, 1), (-17.0, 4)])
def test_the_whole_span_reuses_the_decisions_of_the_half(trip_mv, outer_decks):
    trips = {"hi0": 0.45 + trip_mv * 1e-3, "hi1": 0.4513}
    cases = {"hi0": (0, "hi"), "hi1": (1, "hi")}
    setup = DecisionSetup(trips)
    result, _ = bench.widening_bisect(setup, "", TAPS, cases, {"hi0": 0.45, "hi1": 0.45}, 0.02, 5)
    whole = DecisionSetup(trips)
    alone, _ = bench.bisect(whole, "", TAPS, {"hi0": (0, "hi")}, {"hi0": 0.43}, {"hi0": 0.47}, 5)
    assert result["hi0"] == pytest.approx(alone["hi0"], abs=1e-9)
    assert abs(result["hi1"] - trips["hi1"]) <= 0.625e-3 + 1e-9
    assert [group for _, _, group in setup.decks] == [["hi0", "hi1"]] * 4 + [["hi0"]] * outer_decks


def test_bisect_runs_no_deck_for_a_known_decision():
    trips = {"lo0": 0.2213, "lo1": 0.2188}
    cases = {name: (int(name[2:]), "lo") for name in trips}
    known = {"lo0": {bench.decision_key(0.22): False}}
    setup = DecisionSetup(trips)
    result, _ = bench.bisect(setup, "", TAPS, cases, {"lo0": 0.21, "lo1": 0.21}, {"lo0": 0.23, "lo1": 0.23}, 3, known)
    assert [group for _, _, group in setup.decks] == [["lo1"], ["lo0", "lo1"], ["lo0", "lo1"]]
    # the known decision, though false, steers lo0 below 0.22 V
    assert result["lo0"] == pytest.approx(0.21875, abs=1e-9)
    assert result["lo1"] == pytest.approx(0.21875, abs=1e-9)
    assert known["lo1"][bench.decision_key(0.22)] is False
