"""Logic bench: measurements and harness"""

import json
import math
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
for folder in (ROOT, ROOT / "bench", ROOT / "bench" / "logic"):
    sys.path.insert(0, str(folder))
import ctrl_sim  # noqa: E402
import logic  # noqa: E402
import params  # noqa: E402
import test_ctrl  # noqa: E402
from model.typed import corner_from_table  # noqa: E402

PS = 1e-12


def record(state, **values):
    entry = {"state": test_ctrl.STATES.index(state), "band": 1, "pre_s": 0, "pre_l": 0, "pump_en": 1, "arm": 1,
             "trial": 0, "spine_en": 1, "lock": 1, "cal_fail": 0, "cycle": 0}
    entry.update(values)
    return entry


def harness_for(model, frequency, temp=25.0):
    """The parts of the cocotb harness that the measurements use, without a simulator."""
    stub = SimpleNamespace(model=model, period=1 / frequency, temp=temp)
    stub.level = lambda name, at=None: test_ctrl.Harness.level(stub, name, at)
    stub.band_range = lambda band, at=None: test_ctrl.Harness.band_range(stub, band, at)
    return stub


@pytest.fixture(scope="module")
def typical():
    return corner_from_table(params.tt())


def test_settle_index_finds_the_last_entry_into_the_band():
    errors = [-40 * PS, -20 * PS, 16 * PS, -10 * PS, 5 * PS, 2 * PS]
    assert test_ctrl.settle_index(errors) == 3
    assert test_ctrl.settle_index(list(reversed(errors))) is None


def test_settle_index_counts_nan_as_outside():
    assert test_ctrl.settle_index([-30 * PS, math.nan, 1 * PS, 1 * PS]) == 2
    assert test_ctrl.settle_index([1 * PS, 1 * PS, math.nan]) is None


def test_settle_index_of_a_settled_run_is_zero():
    assert test_ctrl.settle_index([14.9 * PS, -14.9 * PS]) == 0


def test_interpolation_known_answer_and_outside():
    assert test_ctrl.interpolate([0.0, 1.0, 2.0], [10.0, 20.0, 40.0], 1.5) == pytest.approx(30.0)
    assert test_ctrl.interpolate([0.0, 1.0], [20.0, 10.0], 0.25) == pytest.approx(17.5)
    with pytest.raises(ValueError):
        test_ctrl.interpolate([0.0, 1.0], [1.0, 2.0], 1.5)


def test_band_range_of_the_typed_tt_band_one(typical):
    shortest, longest = harness_for(typical, 3.2e9).band_range(1)
    print("band 1 inside the window:", shortest / PS, longest / PS)
    # the long end is typed at vth_lo; the short end lies above vpre_s at vth_hi on the same slope
    assert longest == pytest.approx(352.2 * PS, rel=1e-6)
    assert 175 * PS < shortest < 204.4 * PS


def test_one_crossing_cooling_and_none_warming():
    drift = corner_from_table(params.tt_drift())
    frequency = logic.crossing_frequency(drift)
    stub = harness_for(drift, frequency)
    print("crossing frequency:", frequency / 1e9)
    assert test_ctrl.expected_crossings(stub, 1, 105.0, 0.0) == 1
    assert test_ctrl.expected_crossings(stub, 2, 0.0, 105.0) == 0


def test_measured_tt_line_has_no_crossing(typical):
    # band 1's long end moves by under 4 ps over 0 to 105 C, less than the margin below the window
    with pytest.raises(ValueError):
        logic.crossing_frequency(typical)


def test_crossing_frequency_needs_a_band_that_moves():
    table = params.tt()
    table["short_ps"] = {temp: table["short_ps"][25.0] for temp in table["short_ps"]}
    table["long_ps"] = {temp: table["long_ps"][25.0] for temp in table["long_ps"]}
    with pytest.raises(ValueError):
        logic.crossing_frequency(corner_from_table(table))


def test_one_crossing_warming_through_the_short_edge():
    drift = corner_from_table(params.tt_drift())
    frequency = logic.heating_frequency(drift)
    stub = harness_for(drift, frequency)
    print("warming crossing frequency:", frequency / 1e9)
    assert 2.0e9 <= frequency <= 3.2e9
    assert test_ctrl.expected_crossings(stub, logic.HEATING_BAND, 0.0, 105.0) == 1
    cold_short, cold_long = stub.band_range(logic.HEATING_BAND, 0.0)
    hot_short, _ = stub.band_range(logic.HEATING_BAND, 105.0)
    assert cold_short < stub.period < cold_long and stub.period < hot_short


def test_heating_frequency_lies_between_the_preset_start_and_the_hot_short_end():
    drift = corner_from_table(params.tt_drift())
    cold, hot = drift.at(0.0), drift.at(105.0)
    band = logic.HEATING_BAND
    start = test_ctrl.interpolate(cold.vctrl, cold.delay[band], cold.levels["vpre_s"])
    short = test_ctrl.interpolate(hot.vctrl, hot.delay[band], hot.levels["vth_hi"] - abs(hot.comparator_offset["hi"]))
    period = 1 / logic.heating_frequency(drift)
    assert period == pytest.approx((start + short) / 2, rel=1e-9)
    assert start < period < short


def test_heating_frequency_needs_a_band_that_moves(typical):
    with pytest.raises(ValueError):
        logic.heating_frequency(typical)
    table = params.tt()
    table["short_ps"] = {temp: table["short_ps"][25.0] for temp in table["short_ps"]}
    table["long_ps"] = {temp: table["long_ps"][25.0] for temp in table["long_ps"]}
    with pytest.raises(ValueError):
        logic.heating_frequency(corner_from_table(table))


def test_hold_order_passes_a_clean_hold_and_release():
    result = test_ctrl.Result("hold")
    records = [record("TRACK"), record("HOLD_STOP", pump_en=0, arm=0), record("HOLD", pump_en=0, arm=0, spine_en=0),
               record("HOLD", pump_en=0, arm=0, spine_en=0), record("TRACK")]
    assert test_ctrl.check_hold_order(result, records) == (1, 1)
    assert result.passed


def test_hold_order_fails_a_gate_closed_with_the_pump_running():
    result = test_ctrl.Result("hold")
    records = [record("TRACK"), record("HOLD", pump_en=0, arm=0, spine_en=0), record("TRACK")]
    assert test_ctrl.check_hold_order(result, records) == (1, 1)
    assert not result.passed


def test_hold_order_fails_a_release_in_trial_mode_or_without_arm():
    for late in ({"trial": 1}, {"arm": 0}):
        result = test_ctrl.Result("hold")
        records = [record("HOLD_STOP", pump_en=0, arm=0), record("HOLD", pump_en=0, arm=0, spine_en=0),
                   record("TRACK", **late)]
        test_ctrl.check_hold_order(result, records)
        assert not result.passed, late


def test_acquisition_cycles_from_the_preset(typical):
    stub = harness_for(typical, 3.2e9)
    stub.read = lambda: {"lock": 0}
    stub.records = [record("TRIAL", lock=0, cycle=0), record("ACQ_PRESET", lock=0, cycle=1),
                    record("ACQUIRE", lock=0, cycle=2), record("ACQUIRE", lock=0, cycle=3),
                    record("ACQUIRE", lock=0, cycle=4), record("ACQUIRE", lock=0, cycle=5),
                    record("ACQUIRE", lock=0, cycle=6), record("TRACK", lock=1, cycle=7)]
    stub.errors = [0.0] * 8 + [-80 * PS] * 8 + [-40 * PS] * 5 + [-10 * PS] * 3 + [4 * PS] * 40
    assert test_ctrl.acquisition_cycles(stub) == 13
    stub.errors[8 + 30] = 20 * PS
    assert test_ctrl.acquisition_cycles(stub) == 31


def test_result_without_checks_does_not_pass(tmp_path):
    result = test_ctrl.Result("empty")
    assert not result.passed
    with pytest.raises(AssertionError):
        result.save(path=tmp_path / "empty.json")
    assert json.loads((tmp_path / "empty.json").read_text())["passed"] is False


def test_result_with_one_failed_check_fails_in_either_order(tmp_path):
    for order in ((True, False), (False, True)):
        result = test_ctrl.Result("mixed")
        for index, passed in enumerate(order):
            result.check(f"check_{index}", passed)
        assert not result.passed


def test_typed_tables_build_and_slow_down_when_hot():
    for corner, table in params.TABLES.items():
        model = corner_from_table(table())
        # the short end at vpre_s; band 0's long end at tt barely moves with temperature
        assert model.at(105.0).delay[0][2] > model.at(0.0).delay[0][2], corner


def test_harness_run_fails_without_parameters(tmp_path):
    status = ctrl_sim.run("test_cold_start", None, tmp_path / "result.json", tmp_path / "sim",
                          extra_env={"DESKEW_FREQUENCY": 3.2e9})
    assert status != 0
    assert not (tmp_path / "result.json").exists()


def test_harness_run_fails_for_an_unknown_test(tmp_path):
    path = tmp_path / "tt.json"
    corner_from_table(params.tt()).to_json(path)
    assert ctrl_sim.run("test_nothing", path, tmp_path / "result.json", tmp_path / "sim") != 0


def test_harness_locks_at_typical_and_fails_with_a_garbled_frequency(tmp_path):
    path = tmp_path / "tt.json"
    corner_from_table(params.tt()).to_json(path)
    assert ctrl_sim.run("test_cold_start", path, tmp_path / "good.json", tmp_path / "sim",
                        extra_env={"DESKEW_FREQUENCY": 3.2e9}) == 0
    assert json.loads((tmp_path / "good.json").read_text())["passed"]
    assert ctrl_sim.run("test_cold_start", path, tmp_path / "bad.json", tmp_path / "sim",
                        extra_env={"DESKEW_FREQUENCY": "fast"}) != 0


def test_select_cases_keeps_the_bench_order_in_either_order_given():
    names = ["lock_counts", "cold_start_2.0GHz"]
    for given in (names, list(reversed(names))):
        assert [case[0] for case in logic.select_cases(given)] == ["cold_start_2.0GHz", "lock_counts"]


def test_select_cases_without_names_runs_every_case():
    assert logic.select_cases(None) == logic.CASES
    assert logic.select_cases([]) == logic.CASES


def test_select_cases_rejects_an_unknown_or_garbled_name():
    for names in (["one_step"], ["lock_counts", "LOCK_COUNTS"], [""]):
        with pytest.raises(ValueError):
            logic.select_cases(names)


def test_exit_status_only_strict_fails():
    assert logic.exit_status(0, True) == 0
    assert logic.exit_status(2, True) == 1
    assert logic.exit_status(2, False) == 0
    assert logic.exit_status(0, False) == 0


def test_case_option_repeats():
    args = logic.parse_args(["--case", "lock_counts", "--strict", "--case", "register_access"])
    assert args.case == ["lock_counts", "register_access"] and args.strict
    assert logic.parse_args([]).case is None and not logic.parse_args([]).strict


def fake_run(passed):
    def run(test, params_json, result_json, build_dir, extra_env=None):
        checks = [{"name": "planted", "passed": passed, "detail": "" if passed else "planted miss"}]
        Path(result_json).write_text(json.dumps({"case": test, "passed": passed, "checks": checks, "figures": {}}))
        return 0 if passed else 1
    return run


def test_strict_run_fails_on_a_failed_case_and_prints_it(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr(logic.ctrl_sim, "run", fake_run(False))
    argv = ["--case", "register_access", "--folder", str(tmp_path)]
    assert logic.main(argv + ["--strict"]) == 1
    out = capsys.readouterr().out
    assert "case register_access (tt): FAIL planted (planted miss)" in out
    assert "failures = 1" in out
    assert logic.main(argv) == 0


def test_strict_run_passes_when_every_selected_case_passes(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr(logic.ctrl_sim, "run", fake_run(True))
    argv = ["--strict", "--case", "lock_counts", "--case", "register_access", "--folder", str(tmp_path)]
    assert logic.main(argv) == 0
    out = capsys.readouterr().out
    assert "cases = 2" in out and "failures = 0" in out


def test_case_that_writes_no_result_fails_the_run(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr(logic.ctrl_sim, "run", lambda *args, **kwargs: 2)
    assert logic.main(["--case", "lock_counts", "--folder", str(tmp_path)]) != 0


def test_unknown_case_fails_the_run(tmp_path):
    assert logic.main(["--case", "no_such_case", "--folder", str(tmp_path)]) != 0


def test_missing_crossing_is_a_failed_case(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr(logic.ctrl_sim, "run", fake_run(True))
    monkeypatch.setitem(params.TABLES, "tt_drift", params.tt)
    assert logic.main(["--strict", "--case", "one_step_per_crossing", "--folder", str(tmp_path)]) == 1
    assert "case one_step_per_crossing (tt_drift): FAIL no_crossing" in capsys.readouterr().out


def test_steps_beyond_extends_by_the_mean_of_the_last_two_steps():
    # steps of 40 then 60 give 50 a band past the last measured one
    assert params.steps_beyond([100.0, 140.0, 200.0], bands=5) == [100.0, 140.0, 200.0, 250.0, 300.0]
    assert params.steps_beyond([100.0, 140.0, 200.0], bands=3) == [100.0, 140.0, 200.0]
    for row in ([100.0, 140.0], [300.0, 200.0, 100.0], [1.0] * 9):
        with pytest.raises(ValueError):
            params.steps_beyond(row)


def test_every_typed_set_has_eight_growing_bands():
    for corner, table in params.TABLES.items():
        table = table()
        for key in ("short_ps", "long_ps"):
            for temp, row in table[key].items():
                assert len(row) == 8, (corner, key, temp)
                assert all(later > earlier for earlier, later in zip(row, row[1:])), (corner, key, temp)


def test_typed_sets_keep_the_measured_figures():
    tt, ss, ff = params.tt(), params.ss(), params.ff()
    assert tt["short_ps"][25.0][0] == 166.3 and tt["long_ps"][105.0][4] == 624.4
    assert ss["short_ps"][105.0][:4] == [251.4, 317.5, 398.8, 475.3] and ss["long_ps"][0.0][:3] == [390.0, 531.9, 683.5]
    assert ff["short_ps"] == params.FF_SHORT and ff["long_ps"] == params.FF_LONG
    assert ss["c_lf_pf"] == 1.969 and ff["c_lf_pf"] == 1.460 and tt["c_lf_pf"] == 1.715
    assert ss["comparator_offset_mv"]["hi"] == 8.13 and ss["leakage_na"] == -0.993 and ss["pump_ua"][7] == 124.9
    assert tt["levels"]["vpre_m"] == 0.50 and tt["levels"]["vpre_l"] < tt["levels"]["vpre_m"] < tt["levels"]["vpre_s"]
    assert tt["transfer_slope"] == 0.964 and ff["comparator_latency_ns"] == 0.0746 and ff["preset_tau_ns"] == 0.373
    for table in (tt, ss, ff):
        for temp, shorts in table["short_ps"].items():
            longs = table["long_ps"][temp]
            assert all(short < long for short, long in zip(shorts, longs)), (table["corner"], temp)
            assert shorts == sorted(shorts) and longs == sorted(longs), (table["corner"], temp)


EARLIER_CASES = [
    "cold_start_2.0GHz", "cold_start_2.6GHz", "cold_start_3.2GHz", "cal_fail_1.0GHz", "cal_fail_6.0GHz",
    "search_below_half_period", "search_band_boundary_inside", "search_band_boundary_beyond",
    "reference_absent_at_start", "reference_lost_while_locked", "gate_in_every_state", "hold_10us", "hold_1ms",
    "hold_1ms_leaking_up", "gate_release", "one_step_per_crossing", "step_sequence_short_edge",
    "lock_point_margin_ff", "register_access", "lock_counts"]


def test_every_earlier_case_is_still_run():
    names = [case[0] for case in logic.CASES]
    assert [name for name in EARLIER_CASES if name not in names] == []
    assert len(set(names)) == len(names)
    for name in ("cal_fail_3T_band_7", "late_error_band_step", "late_error_relock", "reference_return_phases",
                 "drift_with_override", "lock_count_limits", "restart_in_hold", "warming_step_faster"):
        assert name in names


def test_harmonic_frequency_puts_3T_midway_in_band_7(typical):
    # band 7 at 25 C: 488.1 ps at vpre_s and 838.45 ps at vth_lm plus its 8.5 mV trip offset, on the line
    # through 488.1 ps at vpre_s and the extended 909.3 ps at vth_lo
    frequency = test_ctrl.harmonic_frequency(typical, 7, 3, 25.0)
    print("3T in band 7 at", frequency / 1e9, "GHz")
    assert 3 / frequency == pytest.approx(663.28 * PS, rel=1e-3)
    assert test_ctrl.harmonic_frequency(typical, 7, 2, 25.0) == pytest.approx(frequency * 2 / 3)


def test_vctrl_for_delay_inverts_the_line_and_refuses_an_unreachable_delay(typical):
    from model.deskew_model import Loop
    loop = Loop(typical, 3.2e9, 25.0, 1)
    low, high = 0.224, 0.448
    for target in (250 * PS, 320 * PS):
        volts = test_ctrl.vctrl_for_delay(loop, 1, target, low, high)
        assert loop.line_delay(1, volts) == pytest.approx(target, abs=0.01 * PS)
    assert test_ctrl.vctrl_for_delay(loop, 1, 250 * PS, low, high) > test_ctrl.vctrl_for_delay(loop, 1, 320 * PS,
                                                                                                  low, high)
    with pytest.raises(ValueError):
        test_ctrl.vctrl_for_delay(loop, 1, 500 * PS, low, high)


def test_typed_sets_carry_the_output_delay_and_taps():
    for corner, delay in (("tt", 69), ("ss", 96), ("ff", 52)):
        model = corner_from_table(params.TABLES[corner]())
        for temp in model.temps:
            assert model.at(temp).output_delay == pytest.approx(delay * PS)
            assert model.at(temp).tap_shares == {"tap2": 0.25, "tap4": 0.5}
    table = params.tt()
    del table["output_delay_ps"]
    with pytest.raises(Exception, match="output_delay_ps"):
        corner_from_table(table)
