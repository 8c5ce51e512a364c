"""Reset test: counting unknown outputs"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
from reset import ResetError, simulate, unknown_bits  # noqa: E402


def test_bits_are_named_from_the_least_significant():
    lines = ["check a band 1x0", "check a lock 0", "check b band z00", "done"]
    assert unknown_bits(lines) == ["band[1]", "band[2]"]


def test_an_output_unknown_in_one_phase_counts_once():
    lines = ["check a lock x", "check b lock x", "check c lock 0", "done"]
    assert unknown_bits(lines) == ["lock[0]"]


def test_known_outputs_give_none():
    assert unknown_bits(["check a band 010", "check a reg_rdata 00000001", "done"]) == []


@pytest.mark.parametrize("lines", [
    [],
    ["done"],
    ["check a band 010"],
    ["check a band 0q0", "done"],
    ["check a band", "done"],
    ["band 010", "done"],
])
def test_garbled_or_missing_output_fails(lines):
    with pytest.raises(ResetError):
        unknown_bits(lines)


def test_planted_unknown_output_is_counted(tmp_path):
    found = unknown_bits(simulate(ROOT / "tests" / "cases" / "ctrl_unknown_output.sv", tmp_path))
    print("unknown in the planted case:", found)
    assert found == ["cal_fail[0]"]


def test_product_has_no_unknown_output(tmp_path):
    assert unknown_bits(simulate(ROOT / "rtl" / "deskew_ctrl.sv", tmp_path)) == []


def test_missing_design_fails(tmp_path):
    with pytest.raises(ResetError):
        simulate(tmp_path / "nothing.sv", tmp_path)


def test_command_reports_the_count():
    ran = subprocess.run([sys.executable, str(ROOT / "bench" / "reset.py"), "--rtl",
                          str(ROOT / "tests" / "cases" / "ctrl_unknown_output.sv"), "--build",
                          str(ROOT / "build" / "logic" / "reset_case")], capture_output=True, text=True)
    print(ran.stdout)
    assert ran.returncode == 0
    assert "unknown_outputs = 1" in ran.stdout.splitlines()


def test_command_fails_without_a_design(tmp_path):
    ran = subprocess.run([sys.executable, str(ROOT / "bench" / "reset.py"), "--rtl", str(tmp_path / "nothing.sv"),
                          "--build", str(tmp_path)], capture_output=True, text=True)
    assert ran.returncode != 0
    assert "unknown_outputs" not in ran.stdout
