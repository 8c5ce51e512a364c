"""Margins of the doubled wire load table"""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import wireloads  # noqa: E402

MAX_ROW = {"name": "range_short", "figure": "range.shortest_ps", "max": 312.5}
MIN_ROW = {"name": "range_long", "figure": "range.longest_ps", "min": 500}
BAND_ROW = {"name": "gain_typical", "figure": "model.gain_3g2", "min": 0.118, "max": 0.196}


def test_margin_counts_from_the_limit_on_its_own_side():
    assert wireloads.margin(MAX_ROW, 290.0) == pytest.approx(22.5)
    assert wireloads.margin(MIN_ROW, 547.6) == pytest.approx(47.6)
    assert wireloads.margin(MAX_ROW, 320.0) == pytest.approx(-7.5)
    assert wireloads.margin(MIN_ROW, 480.0) == pytest.approx(-20.0)


def test_margin_of_a_band_is_the_nearer_side_either_way():
    assert wireloads.margin(BAND_ROW, 0.180) == pytest.approx(0.016)
    assert wireloads.margin(BAND_ROW, 0.130) == pytest.approx(0.012)


def test_margin_of_a_missing_figure_is_not_a_number():
    assert math.isnan(wireloads.margin(MAX_ROW, None))
    assert math.isnan(wireloads.margin(MAX_ROW, math.nan))


def test_allowance_is_a_fifth_of_the_limit_or_of_the_half_band():
    assert wireloads.allowance(MAX_ROW) == pytest.approx(62.5)
    assert wireloads.allowance(MIN_ROW) == pytest.approx(100.0)
    assert wireloads.allowance(BAND_ROW) == pytest.approx(0.0078)


def write(path, text):
    path.write_text(text)
    return path


def test_values_are_read_by_row_and_corner(tmp_path):
    path = write(tmp_path / "values.csv", "row,where,value,unit,netlist\nrange_short,ss,289.2,ps,schematic\n"
                 "range_short,tt cwire=0.3e-15,200.5,ps,schematic\n")
    assert wireloads.read_values(path) == {("range_short", "ss"): 289.2, ("range_short", "tt"): 200.5}


@pytest.mark.parametrize("text", ["row,where,value\nrange_short,ss,lots\n", "name,corner\nrange_short,ss\n", ""])
def test_values_refuse_a_garbled_table(tmp_path, text):
    with pytest.raises(wireloads.TableError):
        wireloads.read_values(write(tmp_path / "values.csv", text))


def test_values_refuse_a_missing_table(tmp_path):
    with pytest.raises(wireloads.TableError):
        wireloads.read_values(tmp_path / "none.csv")


def test_table_flags_a_small_margin_and_a_missing_run():
    rows = {"range_short": MAX_ROW, "range_long": MIN_ROW}
    nominal = {("range_short", "ss"): 289.2, ("range_long", "tt"): 547.6}
    doubled = {("range_short", "ss"): 300.0}
    lines = {(line["row"], line["corner"]): line for line in wireloads.table(rows, nominal, doubled)}
    assert lines[("range_short", "ss")]["below_a_fifth"]
    assert lines[("range_short", "ss")]["margin_doubled"] == pytest.approx(12.5)
    assert lines[("range_long", "tt")]["doubled"] is None
    assert lines[("range_long", "tt")]["below_a_fifth"]


def test_table_passes_a_wide_margin():
    lines = wireloads.table({"range_short": MAX_ROW}, {("range_short", "tt"): 197.8}, {("range_short", "tt"): 205.0})
    assert not lines[0]["below_a_fifth"]


def test_spec_rows_refuse_a_row_without_a_limit(tmp_path):
    path = write(tmp_path / "config.toml", '[[spec]]\nname = "power"\nfigure = "loop.power_mw"\n')
    with pytest.raises(wireloads.TableError):
        wireloads.spec_rows(path)
