"""Logic bench: deskew_ctrl around the loop model"""

import argparse
import json
import os
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "bench" / "logic"))
import ctrl_sim  # noqa: E402
import params  # noqa: E402
from test_ctrl import interpolate  # noqa: E402
from model.typed import corner_from_table  # noqa: E402

CROSSING_BAND = 1
CROSSING_RAMP_US = 20

# A warming ramp crosses a slow band's short-delay edge, where a faster step's preset lands furthest from T
HEATING_BAND = 6

# Case name, test, parameter set, environment; DESKEW_CROSSING places the frequency at a band edge's crossing
# on a cooling ramp, and DESKEW_HEATING at the short-delay edge's crossing on a warming ramp
CASES = [
    ("cold_start_2.0GHz", "test_cold_start", "tt", {"DESKEW_FREQUENCY": 2.0e9}),
    ("cold_start_2.6GHz", "test_cold_start", "tt", {"DESKEW_FREQUENCY": 2.6e9}),
    ("cold_start_3.2GHz", "test_cold_start", "tt", {"DESKEW_FREQUENCY": 3.2e9}),
    ("cal_fail_1.0GHz", "test_cal_fail", "tt", {"DESKEW_FREQUENCY": 1.0e9}),
    ("cal_fail_6.0GHz", "test_cal_fail", "ss", {"DESKEW_FREQUENCY": 6.0e9, "DESKEW_TEMP": 105}),
    ("cal_fail_3T_band_7", "test_cal_fail", "tt", {"DESKEW_OVERRIDE_BAND": 7, "DESKEW_HARMONIC": 3}),
    ("search_below_half_period", "test_search_below_half_period", "ff", {"DESKEW_FREQUENCY": 2.0e9, "DESKEW_TEMP": 0}),
    ("search_band_boundary_inside", "test_search_band_boundary", "ss",
     {"DESKEW_BAND": 0, "DESKEW_OFFSET_PS": -3, "DESKEW_TEMP": 105}),
    ("search_band_boundary_beyond", "test_search_band_boundary", "ss",
     {"DESKEW_BAND": 0, "DESKEW_OFFSET_PS": 3, "DESKEW_TEMP": 105}),
    ("reference_absent_at_start", "test_reference_absent_at_start", "tt", {"DESKEW_FREQUENCY": 3.2e9}),
    ("reference_lost_while_locked", "test_reference_lost", "tt", {"DESKEW_FREQUENCY": 3.2e9}),
    ("reference_return_phases", "test_reference_return", "tt", {"DESKEW_FREQUENCY": 3.2e9}),
    ("gate_in_every_state", "test_gate_every_state", "tt", {"DESKEW_FREQUENCY": 2.6e9, "DESKEW_FAIL_FREQUENCY": 1.0e9}),
    ("hold_10us", "test_hold_short", "ss", {"DESKEW_FREQUENCY": 3.2e9, "DESKEW_TEMP": 105, "DESKEW_HOLD_US": 10}),
    ("hold_1ms", "test_hold_long", "ss", {"DESKEW_FREQUENCY": 3.2e9, "DESKEW_TEMP": 105, "DESKEW_HOLD_US": 1000}),
    ("hold_1ms_leaking_up", "test_hold_long", "ss_rising",
     {"DESKEW_FREQUENCY": 3.2e9, "DESKEW_TEMP": 105, "DESKEW_HOLD_US": 1000}),
    ("gate_release", "test_gate_release", "tt", {"DESKEW_FREQUENCY": 3.2e9}),
    ("restart_in_hold", "test_restart_in_hold", "tt", {"DESKEW_FREQUENCY": 3.2e9}),
    ("late_error_relock", "test_late_error", "ff_late",
     {"DESKEW_LATE": "relock", "DESKEW_OVERRIDE_BAND": 4, "DESKEW_FREQUENCY": 3.2e9, "DESKEW_TEMP": 0}),
    ("one_step_per_crossing", "test_one_step_per_crossing", "tt_drift", {"DESKEW_CROSSING": 1}),
    ("drift_with_override", "test_one_step_per_crossing", "tt_drift",
     {"DESKEW_CROSSING": 1, "DESKEW_OVERRIDE_BAND": CROSSING_BAND}),
    ("warming_step_faster", "test_one_step_per_crossing", "tt_drift",
     {"DESKEW_HEATING": 1, "DESKEW_OVERRIDE_BAND": HEATING_BAND}),
    ("step_sequence_short_edge", "test_step_sequence", "tt", {"DESKEW_FREQUENCY": 2.6e9}),
    ("late_error_band_step", "test_late_error", "ff_late", {"DESKEW_LATE": "step", "DESKEW_OVERRIDE_BAND": 7, "DESKEW_TEMP": 0}),
    ("lock_point_margin_ff", "test_lock_margin", "ff", {"DESKEW_FREQUENCY": 3.2e9, "DESKEW_TEMP": 0}),
    ("register_access", "test_registers", "tt", {"DESKEW_FREQUENCY": 3.2e9}),
    ("lock_counts", "test_lock_counts", "tt", {"DESKEW_FREQUENCY": 3.2e9}),
    ("lock_count_limits", "test_lock_count_limits", "tt", {"DESKEW_FREQUENCY": 3.2e9}),
]


def crossing_frequency(model, band=CROSSING_BAND):
    """A frequency whose period lies inside the band at 105 C and past its long-delay edge at 0 C.

    The period is midway between the band's long end at 0 C and its margin at 105 C, both taken at the lower
    comparator's worst trip points, so a ramp from 105 C to 0 C crosses the long-delay edge once.
    """
    cold, hot = model.at(0.0), model.at(105.0)
    long_cold = interpolate(cold.vctrl, cold.delay[band],
                            cold.levels["vth_lo"] + abs(cold.comparator_offset["lo"]))
    margin_hot = interpolate(hot.vctrl, hot.delay[band], hot.levels["vth_lm"] + abs(hot.comparator_offset["lm"]))
    if not long_cold < margin_hot:
        raise ValueError(f"band {band} moves too little with temperature for a crossing: long end "
                         f"{long_cold * 1e12:.1f} ps at 0 C, margin {margin_hot * 1e12:.1f} ps at 105 C")
    return 2 / (long_cold + margin_hot)


def heating_frequency(model, band=HEATING_BAND):
    """A frequency whose period lies inside the band at 0 C and past its short-delay edge at 105 C.

    The period is midway between the band's delay at vpre_s at 0 C, so that an acquisition on the band starts
    below T, and its short end at 105 C at the upper comparator's worst trip point, so a ramp from 0 C to
    105 C crosses the short-delay edge once.
    """
    cold, hot = model.at(0.0), model.at(105.0)
    start_cold = interpolate(cold.vctrl, cold.delay[band], cold.levels["vpre_s"])
    short_hot = interpolate(hot.vctrl, hot.delay[band], hot.levels["vth_hi"] - abs(hot.comparator_offset["hi"]))
    if not start_cold < short_hot:
        raise ValueError(f"band {band} moves too little with temperature for a crossing: "
                         f"{start_cold * 1e12:.1f} ps at vpre_s at 0 C, short end {short_hot * 1e12:.1f} ps at 105 C")
    return 2 / (start_cold + short_hot)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def select_cases(names=None, cases=CASES):
    """The cases named, in the bench's order, or every case when no name is given."""
    if not names:
        return list(cases)
    known = {case[0] for case in cases}
    unknown = [name for name in names if name not in known]
    if unknown:
        raise ValueError(f"unknown case {', '.join(unknown)}; the cases are {', '.join(case[0] for case in cases)}")
    return [case for case in cases if case[0] in names]


def exit_status(failures, strict):
    """Exit status of a bench that ran every selected case."""
    return 1 if strict and failures else 0


def parse_args(argv=None):
    parser = argparse.ArgumentParser(description="Run deskew_ctrl in Icarus around the loop model.")
    parser.add_argument("--case", action="append", metavar="NAME", help="run only this case (repeatable)")
    parser.add_argument("--strict", action="store_true", help="exit 1 when any selected case fails")
    parser.add_argument("--folder", help="run folder for a hand run (signoff sets its own)")
    return parser.parse_args(argv)


def main(argv=None):
    args = parse_args(argv)
    try:
        cases = select_cases(args.case)
    except ValueError as error:
        print(f"error: {error}")
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR") or args.folder or ROOT / "build" / "logic" / "bench").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    started = time.time()

    # Write the parameter sets
    print("logic bench: deskew_ctrl in Icarus with cocotb, closed around the sampled loop model")
    print("parameter sets tt, ss and ff are typed in from schematic block runs (the model stage at each corner),")
    print("not measured here; ss_rising is the ss set with the leakage's sign reversed, tt_drift")
    print("is the tt set with an assumed temperature slope of the line, for drift tracking, and ff_late is the ff")
    print("set with an assumed output delay below its coarse window, for late errors")
    models = {}
    for corner, table in params.TABLES.items():
        model = corner_from_table(table())
        path = folder / f"params_{corner}.json"
        model.to_json(path)
        models[corner] = (model, path)

    failures = 0
    ran = 0
    for name, test, corner, env in cases:
        model, path = models[corner]
        ran += 1

        # Place the crossing from the set's own band edges
        if env.get("DESKEW_CROSSING") or env.get("DESKEW_HEATING"):
            heating = bool(env.get("DESKEW_HEATING"))
            try:
                crossing = heating_frequency(model) if heating else crossing_frequency(model)
            except ValueError as error:
                failures += 1
                print(f"case {name} ({corner}): FAIL no_crossing ({error})")
                continue
            start, end = (0, 105) if heating else (105, 0)
            env = dict(env, DESKEW_FREQUENCY=crossing, DESKEW_TEMP_START=start, DESKEW_TEMP_END=end,
                       DESKEW_RAMP_US=CROSSING_RAMP_US)

        print(f"running case {name} ({corner})", flush=True)
        result_path = folder / f"{name}.json"
        status = ctrl_sim.run(test, path, result_path, folder / "sim", extra_env=env)
        if not result_path.exists():
            print(f"error: case {name} did not run (status {status}), see {folder / 'sim' / test / 'sim.log'}")
            return 1
        result = json.loads(result_path.read_text())
        figures = ", ".join(f"{key} {value}" for key, value in result["figures"].items())
        if result["passed"] and status == 0:
            print(f"case {name} ({corner}): pass{'  ' + figures if figures else ''}")
        else:
            failures += 1
            missed = "; ".join(f"{check['name']} ({check['detail']})" if check["detail"] else check["name"]
                               for check in result["checks"] if not check["passed"])
            print(f"case {name} ({corner}): FAIL {missed}{'  ' + figures if figures else ''}")

    print(f"cpu time {cpu_seconds():.1f} s, wall time {time.time() - started:.1f} s")
    print(f"cases = {ran}")
    print(f"failures = {failures}")
    return exit_status(failures, args.strict)


if __name__ == "__main__":
    sys.exit(main())
