"""Crossings table and deck options"""

import csv
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import crossings  # noqa: E402
from crossings import Bench, Crossing, Outcome  # noqa: E402
from run_deck import parse_params, shift_header  # noqa: E402
from spicerun import SimulationError  # noqa: E402

DECK = """* title
.control
print trip_hi_v offset_hi_mv
foreach case low high
  echo "preset_{$case}_error_mv = $&error"
end
echo "case offset_ps = $shift in_fine = $&bit"
echo power_uw = $&power
.endc
"""

HEADER = ".include /kit/7nm_TT.pm\n.temp 25\n.param vdd=0.7\n.param rscale=1.0\n.param cscale=1.0\n"


def test_patterns_cover_print_echo_and_loops():
    patterns = crossings.figure_patterns(DECK)
    assert list(patterns) == ["trip_hi_v", "offset_hi_mv", "preset_{$case}_error_mv", "power_uw"]
    assert patterns["preset_{$case}_error_mv"].fullmatch("preset_low_error_mv")
    assert not patterns["preset_{$case}_error_mv"].fullmatch("preset_low_error_v")


def test_figures_keep_the_last_value():
    log = "trip_hi_v = 0.40\ntrip_hi_v =  4.480000e-01\noffset_hi_mv = -8.1\n"
    log += "preset_low_error_mv = 1.5\npreset_high_error_mv = -2.5\npower_uw = 12\n"
    figures, missing = crossings.deck_figures(DECK, log)
    assert missing == []
    assert figures == {"trip_hi_v": 0.448, "offset_hi_mv": -8.1, "preset_low_error_mv": 1.5,
                       "preset_high_error_mv": -2.5, "power_uw": 12.0}


def test_missing_or_garbled_figure_fails():
    crossing, bench = Crossing("slow_cold", "ss", temp=0), Bench("wcomp", ["wcomp"], deck="x.sp")
    figures, missing = crossings.deck_figures(DECK, "trip_hi_v = 0.4\noffset_hi_mv = nan\npower_uw = oops\n")
    assert missing == ["preset_{$case}_error_mv"]
    assert math.isnan(figures["offset_hi_mv"]) and math.isnan(figures["power_uw"])
    outcome = Outcome(bench, crossing, figures=figures, missing=missing, cpu_seconds=3.0)
    assert not outcome.worked()
    lines = outcome.lines()
    assert lines[0][3:] == ["run", "3.0", "", "failed", "missing preset_{$case}_error_mv"]
    assert ["offset_hi_mv", "nan", "", "failed", "not a number"] == lines[2][3:]
    assert lines[-1][3:] == ["preset_{$case}_error_mv", "", "", "failed", "missing"]
    assert not Outcome(bench, crossing, figures={"trip_hi_v": 0.4}, ran=False, note="ngspice failed").worked()
    assert Outcome(bench, crossing, figures={"trip_hi_v": 0.4}).worked()


def test_signoff_printout_is_read():
    output = ("gate ss temp=0: min_high_ps=155.28, min_low_ps=120.5, min_peak_v=0.671\n"
              "row gate_no_runt_high, met on the schematic: 155.28 (at least 125) at ss\n"
              "row gate_no_runt_low, missed on the schematic: 120.5 (at least 125) at ss\n"
              "Not a sign-off.\n")
    figures, rows, fault = crossings.signoff_summary("gate", output)
    assert fault == ""
    assert figures == {"min_high_ps": 155.28, "min_low_ps": 120.5, "min_peak_v": 0.671}
    assert rows == {"gate_no_runt_high": (155.28, "yes"), "gate_no_runt_low": (120.5, "no")}


def test_signoff_fault_or_silence_is_a_failure():
    assert crossings.signoff_summary("gate", "")[2].startswith("expected one summary line")
    fault = crossings.signoff_summary("gate", "gate ff: ngspice failed at ff: timestep too small; see x.log\n")[2]
    assert "timestep too small" in fault
    figures, _, fault = crossings.signoff_summary("release", "release ss: cases=108, wrong_sign=none\n")
    assert fault == "" and math.isnan(figures["wrong_sign"])


def test_rows_named_by_the_configuration():
    assert crossings.signoff_rows("gate") == ["gate_no_runt_high", "gate_no_runt_low", "gate_no_runt_peak"]
    assert crossings.signoff_rows("release") == ["release_first_sign"]


def test_every_library_cell_has_one_bench():
    crossings.check_coverage(crossings.BENCHES, crossings.library_cells())
    cells = ["rx", "cp"]
    with pytest.raises(ValueError, match="without a bench"):
        crossings.check_coverage([Bench("a", ["rx"])], cells)
    with pytest.raises(ValueError, match="twice"):
        crossings.check_coverage([Bench("a", ["rx", "cp"]), Bench("b", ["cp"])], cells)
    with pytest.raises(ValueError, match="outside"):
        crossings.check_coverage([Bench("a", ["rx", "cp", "nokit"])], cells)


def test_table_keeps_failed_runs(tmp_path):
    crossing = Crossing("fast_high_passives", "ff", params={"rscale": 1.15, "cscale": 1.15})
    assert crossing.shifts() == ["rscale=1.15", "cscale=1.15"]
    good = Outcome(Bench("gate", ["obuf"], signoff=True), crossing, figures={"min_high_ps": 150.0},
                   rows={"gate_no_runt_high": (150.0, "yes")}, cpu_seconds=400)
    bad = Outcome(Bench("div8", ["div8"], deck="x.sp"), crossing, ran=False, note="ngspice failed", cpu_seconds=1)
    path = tmp_path / "crossings.csv"
    crossings.write_table([good, bad], path)
    lines = path.read_text().split("\n")
    assert lines[0].startswith("# Generated by bench/crossings.py")
    table = list(csv.DictReader(lines[1:]))
    assert [row["item"] for row in table] == ["run", "min_high_ps", "row gate_no_runt_high", "run"]
    assert table[2]["held"] == "yes" and table[2]["value"] == "150"
    assert table[3] == {"block": "div8", "bench": "div8", "crossing": "fast_high_passives", "item": "run",
                        "value": "1.0", "held": "", "worked": "failed", "note": "ngspice failed"}


def test_header_shift():
    shifted = shift_header(HEADER, temp=0, vdd=0.665, params={"rscale": "0.85", "cwire": "0.3e-15"})
    lines = shifted.split("\n")
    assert ".temp 0" in lines and ".temp 25" not in lines
    assert ".param vdd=0.665" in lines and ".param vdd=0.7" not in lines
    assert ".param rscale=0.85" in lines and ".param cscale=1.0" in lines
    assert lines[-2] == ".param cwire=0.3e-15"
    assert shift_header(HEADER) == HEADER
    with pytest.raises(SimulationError):
        shift_header(".param vdd=0.7\n", temp=0)


def test_param_words():
    assert parse_params(["rscale=1.15", "cscale = 0.85"]) == {"rscale": "1.15", "cscale": "0.85"}
    assert parse_params(None) == {}
    for word in ["rscale", "rscale=", "=1.15", "1x=2"]:
        with pytest.raises(ValueError):
            parse_params([word])


def test_cause_of_a_stopped_run():
    log = "Circuit: * deck\nNote: Starting dynamic gmin stepping\nTransient solution failed -\nLast Node Voltages\n"
    assert crossings.first_cause(log) == "Transient solution failed"
    assert crossings.first_cause("Error: measure tn when(WHEN) : out of interval\n").startswith("Error: measure")
    assert crossings.first_cause("startup_nbias_ns = 5.1\n") == ""
