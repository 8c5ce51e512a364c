"""Release bench: first correction from waveforms"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import release  # noqa: E402
from release import (Case, WaveformError, cases, deck_body, delays, expected_sign, first_correction,  # noqa: E402
                     late_cases, pulses, stop_time)

VDD = 0.7
STEP = 0.5e-12
PERIOD = 1 / 3.2e9


def wave(time, edges, ramp=10e-12):
    """A full-swing signal with linear ramps, high between each (rise, fall) pair of 50% times."""
    out = np.zeros_like(time)
    for rise, fall in edges:
        out += np.clip((time - rise) / ramp + 0.5, 0, 1) - np.clip((time - fall) / ramp + 0.5, 0, 1)
    return VDD * out


def test_pulses_find_known_starts_and_widths():
    time = np.arange(0, 1e-9, STEP)
    found = pulses(time, wave(time, [(100e-12, 130e-12), (400e-12, 460e-12)]), VDD / 2)
    print("pulses found:", found)
    assert np.allclose(found, [(100e-12, 130e-12), (400e-12, 460e-12)], atol=0.1e-12)


def test_dn_first_when_it_starts_first():
    time = np.arange(0, 1.5e-9, STEP)
    dn = wave(time, [(500e-12, 560e-12)])
    up = wave(time, [(540e-12, 560e-12)])
    assert first_correction(time, up, dn, VDD / 2, after=300e-12) == -1


def test_up_first_when_it_starts_first():
    time = np.arange(0, 1.5e-9, STEP)
    up = wave(time, [(500e-12, 560e-12)])
    dn = wave(time, [(540e-12, 560e-12)])
    assert first_correction(time, up, dn, VDD / 2, after=300e-12) == 1


def test_a_pulse_too_narrow_does_not_count():
    time = np.arange(0, 1.5e-9, STEP)
    up = wave(time, [(400e-12, 403e-12)], ramp=2e-12)
    dn = wave(time, [(500e-12, 530e-12)])
    assert first_correction(time, up, dn, VDD / 2, after=300e-12, min_width=5e-12) == -1
    assert first_correction(time, up, dn, VDD / 2, after=300e-12, min_width=2e-12) == 1


def test_pulses_before_the_release_are_ignored():
    time = np.arange(0, 1.5e-9, STEP)
    up = wave(time, [(200e-12, 260e-12), (700e-12, 720e-12)])
    dn = wave(time, [(600e-12, 720e-12)])
    assert first_correction(time, up, dn, VDD / 2, after=300e-12) == -1
    assert first_correction(time, up, dn, VDD / 2, after=100e-12) == 1


def test_no_pulse_and_a_tie_give_no_sign():
    time = np.arange(0, 1e-9, STEP)
    quiet = np.zeros_like(time)
    both = wave(time, [(500e-12, 540e-12)])
    assert first_correction(time, quiet, quiet, VDD / 2, after=0) == 0
    assert first_correction(time, both, both, VDD / 2, after=0) == 0


def test_first_correction_refuses_mismatched_vectors():
    time = np.arange(0, 1e-9, STEP)
    with pytest.raises(WaveformError):
        first_correction(time, np.zeros(10), np.zeros_like(time), VDD / 2, after=0)


def test_first_correction_refuses_a_broken_wave():
    time = np.arange(0, 1e-9, STEP)
    up = wave(time, [(500e-12, 540e-12)])
    up[100] = np.nan
    with pytest.raises(WaveformError):
        first_correction(time, up, np.zeros_like(time), VDD / 2, after=0)


def test_expected_sign_follows_the_error():
    assert expected_sign("low", 0.75 * PERIOD, PERIOD) == -1
    assert expected_sign("low", 1.25 * PERIOD, PERIOD) == 1
    assert expected_sign("high", 0.25 * PERIOD, PERIOD) == -1
    assert expected_sign("high", 0.95 * PERIOD, PERIOD) == -1


@pytest.mark.parametrize("mode, share", [("low", 0.4), ("low", 1.0), ("low", 1.6), ("high", 1.2), ("high", 0.0),
                                         ("trial", 0.75)])
def test_expected_sign_refuses_a_delay_outside_the_mode(mode, share):
    with pytest.raises(ValueError):
        expected_sign(mode, share * PERIOD, PERIOD)


def test_expected_sign_refuses_a_bad_period():
    with pytest.raises(ValueError):
        expected_sign("low", 0.75e-9, 0)


def test_trial_low_delays_straddle_one_period_and_skip_it():
    found = delays("low", PERIOD)
    assert len(found) == 14
    assert PERIOD / 2 < min(found) and max(found) < 1.5 * PERIOD
    assert all(abs(delay - PERIOD) >= PERIOD / 12 * 0.999 for delay in found)
    assert sum(delay < PERIOD for delay in found) == sum(delay > PERIOD for delay in found)
    assert min(found) == pytest.approx(PERIOD * (0.5 + 1 / 12))


def test_trial_high_delays_run_from_a_fifth_to_below_one_period():
    found = delays("high", PERIOD)
    assert len(found) == 14
    assert min(found) == pytest.approx(0.2 * PERIOD)
    assert max(found) < PERIOD and max(found) == pytest.approx(PERIOD * 11 / 12)


def test_delays_refuse_an_unknown_mode_or_count():
    with pytest.raises(ValueError):
        delays("middle", PERIOD)
    with pytest.raises(ValueError):
        delays("low", PERIOD, count=3)


@pytest.mark.parametrize("mode", ["low", "high"])
def test_cases_sweep_every_phase_once_with_gate_on_high(mode):
    table = cases(3.2e9, mode)
    phases = sorted(case.phase / case.period for case in table)
    assert np.allclose(phases, np.arange(14) / 14)
    assert all(case.gate is None and case.mode == mode for case in table)
    assert all(case.fb_first == pytest.approx(case.start + case.delay) for case in table)


@pytest.mark.parametrize("mode", ["low", "high"])
def test_late_gate_on_follows_arm_and_leads_the_first_fb_edge(mode):
    table = late_cases(2.6e9, mode)
    assert len(table) == 4
    for case in table:
        period = case.period
        assert case.gate >= case.arm + 2 * period * 0.999
        assert period / 2 * 0.999 <= case.fb_start - case.gate <= 0.75 * period * 1.001
        cycles = (case.fb_start - case.start - case.delay) / period
        assert cycles == pytest.approx(round(cycles)) and cycles >= 2
        assert case.enabled == case.gate
    ref_phases = {round(((case.gate - case.start) / case.period) % 1, 3) for case in table}
    assert len(ref_phases) >= 3


def test_stop_time_covers_the_latest_first_correction():
    low = Case(2.0e9, "low", 0.25 / 2.0e9, 0.7 / 2.0e9)
    high = Case(2.0e9, "high", 0.25 / 2.0e9, 0.9 / 2.0e9)
    assert stop_time(low) == pytest.approx(low.arm + 2.8 * low.period)
    assert stop_time(high) == pytest.approx(high.arm + 2.8 * high.period + high.delay)
    late = late_cases(2.0e9, "low")[0]
    assert stop_time(late) == pytest.approx(late.gate + 2.8 * late.period)


def test_deck_sets_trial_and_gate_on_for_each_case():
    high = late_cases(3.2e9, "high")[0]
    low = cases(3.2e9, "low")[0]
    text = deck_body([high, low], "waves.txt")
    assert "Vt0 st0 vss dc {vdd}" in text and "Vt1 st1 vss dc 0" in text
    assert f"Vg0 sg0 vss pwl(0 0 {high.gate:.6g} 0" in text and "Vg1 sg1 vss dc {vdd}" in text
    assert "X0 r0 f0 a0 t0 g0 u0 d0 vdd vss det_pd" in text
    assert "uic\nwrdata waves.txt v(u0) v(d0) v(u1) v(d1)" in text


def test_early_deck_pauses_at_arm_then_at_the_first_edge_then_ten_ps_later():
    case = cases(3.2e9, "low")[3]
    text = deck_body([case], "waves.txt", level=0.35)
    lines = text.split("\n")
    start = lines.index(f"stop when time > {case.arm:.6g}")
    print("control lines:", lines[start:])
    assert lines[start + 1].startswith("tran ") and lines[start + 1].endswith(" uic")
    assert lines[start + 2:start + 6] == ["delete all", "stop when v(u0) > 0.3500", "stop when v(d0) > 0.3500", "resume"]
    assert "let seen = last + 1e-11" in lines and lines[-2].startswith("wrdata waves.txt")
    assert lines.index("let seen = last + 1e-11") > lines.index("resume")


def test_whole_deck_has_no_pause_and_a_group_can_not_stop_early():
    table = cases(3.2e9, "high")[:2]
    assert "stop when" not in deck_body(table, "waves.txt")
    with pytest.raises(ValueError):
        deck_body(table, "waves.txt", level=0.35)


@pytest.mark.parametrize("early, runs", [([1], [True]), ([-1], [True]), ([0], [True, False])])
def test_a_case_without_a_counted_pulse_runs_again_whole(monkeypatch, early, runs):
    calls = []

    def fake(setup, name, table, level, stop_early):
        calls.append(stop_early)
        return (early if stop_early else [-1]), 1.0

    class Setup:
        vdd = 0.7

    monkeypatch.setattr(release, "group_signs", fake)
    signs, cpu = release.run_group(Setup(), "case", cases(3.2e9, "low")[:1])
    print("runs:", calls, "signs:", signs, "cpu:", cpu)
    assert calls == runs
    assert signs == (early if early != [0] else [-1]) and cpu == len(runs)


@pytest.mark.parametrize("jobs", [1, 3])
def test_groups_run_side_by_side_keep_their_order_and_own_setups(monkeypatch, jobs):
    import threading
    import time

    class Setup:
        pass

    shared, seen, lock = Setup(), [], threading.Lock()

    def fake(setup, name, table):
        number = int(name)
        time.sleep(0.002 * (5 - number % 5))
        with lock:
            seen.append(setup)
        return [number], float(number)

    monkeypatch.setattr(release, "run_group", fake)
    items = [(str(number), []) for number in range(12)]
    outcomes = release.run_groups(shared, items, jobs)
    assert outcomes == [([number], float(number)) for number in range(12)]
    assert len(seen) == 12 and all(isinstance(setup, Setup) and setup is not shared for setup in seen)
    assert len({id(setup) for setup in seen}) == 12


def test_a_failed_group_fails_the_run(monkeypatch):
    def fake(setup, name, table):
        if name == "bad":
            raise release.SimulationError("ngspice exited with 1")
        return [1], 1.0

    monkeypatch.setattr(release, "run_group", fake)
    with pytest.raises(release.SimulationError):
        release.run_groups(object(), [("good", []), ("bad", []), ("good", [])], 2)
