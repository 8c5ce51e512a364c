"""Deck edits of the ngspice runs"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
from spicerun import SimulationError, set_max_step  # noqa: E402


def test_set_max_step_replaces_only_the_last_field():
    deck = "* title\nVdd vdd 0 0.7\n.control\ntran 1p 1.005949e-08 0 1p uic\nwrdata x v(a)\n.endc\n"
    assert "tran 1p 1.005949e-08 0 2e-12 uic\n" in set_max_step(deck, 2e-12)
    assert set_max_step(deck, 2e-12).replace("2e-12", "1p") == deck


def test_set_max_step_keeps_a_line_without_uic():
    assert set_max_step("tran 1p 2.87e-09 0 1p", 2e-12) == "tran 1p 2.87e-09 0 2e-12"


@pytest.mark.parametrize("deck", ["tran 1p 2.87e-09", "tran 1p 2.87e-09 0 uic", "op\n", "tran 1p 1e-9 0 1p uic\ntran 1p 2e-9 0 1p uic"])
def test_set_max_step_refuses_a_deck_without_exactly_one_stepped_transient(deck):
    with pytest.raises(SimulationError):
        set_max_step(deck, 2e-12)
