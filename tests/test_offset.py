"""Offset bench measurements"""

import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
from measure import MeasureError  # noqa: E402
from offset import (DISARMED, NOMINAL, OffsetError, balanced_error, detector_deck, next_errors,  # noqa: E402
                    seeded_detector, static_errors, worst_abs)

SLOPE = 0.5e-15 / 1e-12
PS = 1e-12


def leaf_text():
    return "\n".join(path.read_text() for path in sorted((ROOT / "spice").glob("*.sp")))


def test_next_error_steps_below_when_every_charge_is_positive():
    following = next_errors([2 * PS, 8 * PS], [SLOPE * 4 * PS, SLOPE * 10 * PS])
    assert following is not None and following < 2 * PS
    assert following == pytest.approx(-8 * PS, abs=0.01 * PS)


def test_next_error_steps_above_when_every_charge_is_negative():
    following = next_errors([8 * PS, 2 * PS], [-SLOPE * 20 * PS, -SLOPE * 26 * PS])
    assert following == pytest.approx(8 * PS + 20 * PS + 2.5 * PS, abs=0.01 * PS)


def test_next_error_stops_once_bracketed():
    assert next_errors([-3 * PS, 3 * PS], [-SLOPE, SLOPE]) is None
    assert next_errors([3 * PS, -3 * PS], [SLOPE, 0.0]) is None


def test_next_error_refuses_garbled_points():
    with pytest.raises(MeasureError):
        next_errors([1 * PS, 2 * PS], [SLOPE])
    with pytest.raises(MeasureError):
        next_errors([1 * PS, 2 * PS], [SLOPE, float("nan")])
    with pytest.raises(MeasureError):
        next_errors([1 * PS, 1 * PS], [SLOPE, SLOPE])


def test_balanced_error_of_a_known_transfer_in_any_order():
    errors = np.array([-5, 1, 7]) * PS
    charge = SLOPE * (errors - 3 * PS)
    assert balanced_error(errors, charge) == pytest.approx(3 * PS, abs=0.001 * PS)
    assert balanced_error(errors[::-1], charge[::-1]) == pytest.approx(3 * PS, abs=0.001 * PS)
    assert balanced_error(errors, SLOPE * (errors + 2 * PS)) == pytest.approx(-2 * PS, abs=0.001 * PS)


def test_balanced_error_refuses_a_falling_or_unbracketed_transfer():
    errors = np.array([-5, 1, 7]) * PS
    with pytest.raises(OffsetError):
        balanced_error(errors, -SLOPE * (errors - 3 * PS))
    with pytest.raises(MeasureError):
        balanced_error(errors, SLOPE * (errors + 10 * PS))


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


def test_seeded_detector_seeds_every_device_of_every_instance():
    text = leaf_text()
    cells, names = seeded_detector(text, 3, 0.015)
    assert names == {"det_pd": "det_pd_s3", "cp": "cp_s3", "bias": "bias_s3"}
    blocks = [line.split()[1] for line in cells.split("\n") if line.startswith(".subckt")]
    for part in ("xrelease", "xpet", "xnet", "xmerge"):
        assert f"det_pd_s3_{part}" in blocks
    devices = [line for line in cells.split("\n") if line[:1].upper() == "N"]
    assert devices and all("delvtrand=" in line for line in devices)
    expected = sum(1 for name in ("cp", "bias", "pd_release", "pet_pd", "net_pd", "pd_merge", "det_pd")
                   for line in (ROOT / "spice" / f"{name}.sp").read_text().split("\n") if line[:1].upper() == "N")
    assert len(devices) == expected
    assert cells != seeded_detector(text, 4, 0.015)[0].replace("_s4", "_s3")


def test_detector_deck_holds_each_case_and_starts_disarmed():
    setup = SimpleNamespace(vdd=0.7)
    cases = [(NOMINAL, -5 * PS), (NOMINAL, 5 * PS), ({"det_pd": "det_pd_s1", "cp": "cp_s1", "bias": "bias_s1"}, 5 * PS)]
    deck = detector_deck(setup, "", cases, 3.2e9, 1, 0.315, "out.data")
    assert deck.count("Vq_c") >= 3 and "Vq_c2 vctrl_c2 0 0.315000" in deck
    assert deck.count(".ic ") == 3
    assert "v(xdet_c2.xrelease.armed)=0.0000" in deck and len(DISARMED) >= 5
    assert deck.count("Vfb") == 2
    assert "cp_s1" in deck and "det_pd_s1" in deck
