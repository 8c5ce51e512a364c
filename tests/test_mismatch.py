"""Seeded threshold mismatch"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
from mismatch import MismatchError, mismatch_settings, seeded, seeded_subckt, subckt  # noqa: E402

CELL = """* Test pair
.subckt pair a b vdd vss
Nmn1 a b vss vss nmos_rvt l=20n nfin=2 $ input
Nmp1 a b vdd vdd pmos_rvt l=20n nfin=2
R1 a b 1k
Cw_a a vss {cwire}
* N1 in a comment is not a device
.ends
"""


def draws(text):
    return [float(word.split("=")[1]) for line in text.split("\n") for word in line.split("$")[0].split()
            if word.startswith("delvtrand=")]


def test_device_line_gets_the_first_draw_of_its_seed():
    text = seeded(CELL, 7, 0.015)
    expected = np.random.default_rng(7).normal(0.0, 0.015, 2)
    lines = text.split("\n")
    assert lines[2].startswith("Nmn1 a b vss vss nmos_rvt l=20n nfin=2 delvtrand=")
    assert lines[2].endswith("$ input")
    assert draws(lines[2]) == pytest.approx([expected[0]], rel=1e-6)
    assert draws(lines[3]) == pytest.approx([expected[1]], rel=1e-6)


def test_every_device_and_only_devices():
    text = seeded(CELL, 1, 0.015)
    for line in text.split("\n"):
        has = "delvtrand=" in line
        assert has == line.startswith("N"), line
    assert len(draws(text)) == 2


def test_same_seed_same_values_other_seed_other_values():
    assert draws(seeded(CELL, 3, 0.015)) == draws(seeded(CELL, 3, 0.015))
    assert draws(seeded(CELL, 3, 0.015)) != draws(seeded(CELL, 4, 0.015))


def test_sigma_sets_the_spread():
    text = "\n".join(f"N{number} d g s b nmos_rvt l=20n nfin=1" for number in range(4000))
    values = np.array(draws(seeded(text, 0, 0.015)))
    assert values.std() == pytest.approx(0.015, rel=0.05)
    assert abs(values.mean()) < 0.001


@pytest.mark.parametrize("line", ["Nbad a b vss nmos_rvt", "Nbad a b vss vss nmos_rvt l=20n nfin",
                                  "Nbad a b vss vss nmos_rvt nfin=2 delvtrand=0.01", "Nbad a b=1 vss vss nmos_rvt"])
def test_a_garbled_device_line_fails(line):
    with pytest.raises(MismatchError):
        seeded(CELL.replace("Nmp1 a b vdd vdd pmos_rvt l=20n nfin=2", line), 0, 0.015)


def test_text_without_devices_or_with_continuations_fails():
    with pytest.raises(MismatchError):
        seeded("R1 a b 1k\n", 0, 0.015)
    with pytest.raises(MismatchError):
        seeded("Nmn1 a b vss vss nmos_rvt\n+ l=20n nfin=2\n", 0, 0.015)


def test_seeded_subckt_renames_and_keeps_pins():
    text = seeded_subckt("* cells\n" + CELL + ".subckt other x\n.ends\n", "pair", 2, 0.015, "pair_2")
    lines = text.split("\n")
    assert lines[0] == ".subckt pair_2 a b vdd vss"
    assert lines[-1] == ".ends pair_2"
    assert len(draws(text)) == 2


def test_missing_or_unended_subckt_fails():
    with pytest.raises(MismatchError):
        subckt(CELL, "nokit")
    with pytest.raises(MismatchError):
        subckt(CELL.replace(".ends", ""), "pair")


def test_settings_from_signoff_and_from_the_corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_SIGMA_VT", "0.015")
    monkeypatch.setenv("SIGNOFF_MISMATCH_SEEDS", "20")
    assert mismatch_settings() == (0.015, 20)
    monkeypatch.setenv("SIGNOFF_MISMATCH_SEEDS", "twenty")
    with pytest.raises(MismatchError):
        mismatch_settings()
    monkeypatch.delenv("SIGNOFF_SIGMA_VT")
    monkeypatch.delenv("SIGNOFF_MISMATCH_SEEDS")
    assert mismatch_settings("ss") == (0.015, 20)
