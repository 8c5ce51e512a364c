"""Seeded threshold mismatch"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
from mismatch import MismatchError, mismatch_settings, multiplier, seeded, seeded_subckt, subckt  # noqa: E402
from spicerun import Setup  # noqa: E402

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
                                  "Nbad a b vss vss nmos_rvt nfin=2 delvtrand=0.01", "Nbad a b=1 vss vss nmos_rvt",
                                  "Nbad a b vss vss nmos_rvt nfin=2 m=4 delvtrand=0.01",
                                  "Nbad a b vss vss nmos_rvt nfin=2 m=0", "Nbad a b vss vss nmos_rvt nfin=2 m=2.5",
                                  "Nbad a b vss vss nmos_rvt nfin=2 m=four", "Nbad a b vss vss nmos_rvt nfin=2 m=-4",
                                  "Nbad a b vss vss nmos_rvt nfin=2 m=4 m=4", "Nbad a b vss vss nmos_rvt nfin=2 m="])
def test_a_garbled_device_line_fails(line):
    with pytest.raises(MismatchError):
        seeded(CELL.replace("Nmp1 a b vdd vdd pmos_rvt l=20n nfin=2", line), 0, 0.015)


def test_a_multiplied_line_takes_sigma_over_the_root_of_its_count():
    text = "\n".join(f"N{number} d g s b nmos_rvt l=20n nfin=1 m=16" for number in range(4000))
    values = np.array(draws(seeded(text, 0, 0.015)))
    assert values.std() == pytest.approx(0.015 / 4, rel=0.05)


def test_draws_in_a_mixed_text_follow_each_line_in_order():
    text = "Na d g s b nmos_rvt nfin=1 m=4\nNb d g s b nmos_rvt nfin=1\nNc d g s b nmos_rvt nfin=1 m=9"
    expected = np.random.default_rng(5).normal(0.0, 1.0, 3) * 0.015 / np.array([2.0, 1.0, 3.0])
    assert draws(seeded(text, 5, 0.015)) == pytest.approx(list(expected), rel=1e-6)


def test_multiplier_reads_m_and_defaults_to_one():
    assert multiplier("Na d g s b nmos_rvt nfin=1 m=12 $ twelve") == 12
    assert multiplier("Na d g s b nmos_rvt nfin=1 $ m=12 in a comment") == 1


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


# one mirror built both ways in ngspice

MIRROR = """.subckt mirror in out vss
{devices}
.ends
"""


def mirror_currents(tmp_path, devices, seeds, sigma_vt=0.015):
    """Output current of a 1 uA mirror into 0.35 V, one seeded die a seed, from one operating point."""
    setup = Setup(tmp_path, "tt")
    cell = MIRROR.format(devices=devices)
    lines = []
    for seed in seeds:
        lines.append(seeded_subckt(cell, "mirror", seed, sigma_vt, f"mirror_{seed}"))
        lines += [f"Iin{seed} 0 in{seed} 1u", f"Vout{seed} out{seed} 0 0.35",
                  f"X{seed} in{seed} out{seed} 0 mirror_{seed}"]
    lines += [".control", "op", *(f"print -i(Vout{seed})" for seed in seeds), ".endc"]
    text = setup.run("mirror", "Mirror built both ways", "\n".join(lines), parents=False)
    values = {}
    for line in text.split("\n"):
        words = line.replace("(", " ").replace(")", " ").split()
        if len(words) == 4 and words[0] == "-i" and words[1].startswith("vout") and words[2] == "=":
            values[int(words[1][4:])] = float(words[3])
    assert sorted(values) == sorted(seeds), text
    return np.array([values[seed] for seed in seeds])


def test_sixteen_instances_spread_as_one_instance_of_m_16(tmp_path):
    single = "\n".join([f"Nd{k} in in vss vss nmos_rvt l=40n nfin=2" for k in range(16)]
                       + [f"No{k} out in vss vss nmos_rvt l=40n nfin=2" for k in range(16)])
    multiplied = "Nd in in vss vss nmos_rvt l=40n nfin=2 m=16\nNo out in vss vss nmos_rvt l=40n nfin=2 m=16"
    seeds = list(range(1, 41))
    nominal = [mirror_currents(tmp_path / f"nominal_{build}", devices, [1], 0.0)[0]
               for build, devices in (("apart", single), ("merged", multiplied))]
    assert nominal[1] == pytest.approx(nominal[0], rel=2e-3)  # within the default reltol of 1e-3 a side

    # spread alike within the sampling error of 40 seeds, about 11 percent a sigma
    apart = mirror_currents(tmp_path / "apart", single, seeds)
    merged = mirror_currents(tmp_path / "merged", multiplied, seeds)
    ratio = merged.std(ddof=1) / apart.std(ddof=1)
    print(f"mirror spread over 40 seeds: 16 instances {apart.std(ddof=1) / nominal[0]:.4f}, "
          f"m = 16 {merged.std(ddof=1) / nominal[0]:.4f} of nominal")
    assert 0.7 < ratio < 1.43, (merged.std(), apart.std())
    assert apart.std(ddof=1) / nominal[0] > 0.05
