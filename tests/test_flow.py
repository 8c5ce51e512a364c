"""Flow and sign-off timing reports"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import reports  # noqa: E402
import run_flow  # noqa: E402
from reports import ReportError  # noqa: E402

USAGE = """Cell type report:                       Count       Area
  Fill cell                              1120     122.30
  Tap cell                                110       3.21
  Tie cell                                102       4.46
  Clock buffer                              9       0.92
  Timing Repair Buffer                     50       3.69
  Inverter                                143       6.42
  Clock inverter                            7       0.96
  Sequential cell                         100      37.91
  Multi-Input combinational cell          400      43.07
  Total                                  2041     222.93
"""


def session(corner="slow", setup="1217.46", hold="53.69", total="5.9299e-05", unit="ps", usage=USAGE):
    return f"""[WARNING STA-1140] library already exists.
corner {corner}
 time 1{unit}
 capacitance 1fF
 resistance 1kohm
 voltage 1v
 current 1mA
 power 1pW
 distance 1um
worst slack max {setup}
worst slack min {hold}
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential           2.6161e-05 1.7382e-06 2.0418e-07 2.8103e-05  47.4%
Combinational        4.7390e-06 5.2182e-06 8.2315e-07 1.0780e-05  18.2%
Clock                6.6997e-06 1.3688e-05 2.7823e-08 2.0415e-05  34.4%
Macro                0.0000e+00 0.0000e+00 0.0000e+00 0.0000e+00   0.0%
Pad                  0.0000e+00 0.0000e+00 0.0000e+00 0.0000e+00   0.0%
----------------------------------------------------------------
Total                3.7600e-05 2.0644e-05 1.0552e-06 {total} 100.0%
                          63.4%      34.8%       1.8%
{usage}"""


ROUTE_LOG = """[INFO DRT-0194] Start detail routing.
[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 123.
[INFO DRT-0195] Start 5th stubborn tiles iteration.
[INFO DRT-0199]   Number of violations = {drc}.
[INFO DRT-0198] Complete detail routing.
[INFO ANT-0002] Found 4 net violations.
[INFO ANT-0001] Found 4 pin violations.
[INFO ANT-0002] Found {antenna} net violations.
[INFO ANT-0001] Found 0 pin violations.
"""


def test_known_session():
    figures = reports.corner_figures(session(), "slow")
    assert figures["setup_slack_ps"] == pytest.approx(1217.46)
    assert figures["hold_slack_ps"] == pytest.approx(53.69)
    assert figures["power_mw"] == pytest.approx(0.059299, rel=1e-6)
    assert figures["cells"] == 2041 - 1120 - 110


def test_negative_slack_is_kept_with_its_sign():
    figures = reports.corner_figures(session(setup="-2497.10", hold="-3.20"), "slow")
    assert figures["setup_slack_ps"] == pytest.approx(-2497.10)
    assert figures["hold_slack_ps"] == pytest.approx(-3.20)


def corner_set(slow_setup, fast_setup, slow_hold, fast_hold, slow_power, fast_power):
    return {"slow": {"setup_slack_ps": slow_setup, "hold_slack_ps": slow_hold, "power_mw": slow_power, "cells": 811},
            "fast": {"setup_slack_ps": fast_setup, "hold_slack_ps": fast_hold, "power_mw": fast_power, "cells": 811}}


@pytest.mark.parametrize("swap", [False, True])
def test_worst_of_both_orders(swap):
    corners = corner_set(1217.5, 1367.3, 53.7, 24.9, 0.059, 0.097)
    if swap:
        corners = corner_set(1367.3, 1217.5, 24.9, 53.7, 0.097, 0.059)
    worst = reports.worst_of(corners)
    assert worst["setup_slack_ps"] == 1217.5
    assert worst["hold_slack_ps"] == 24.9
    assert worst["power_mw"] == 0.097
    assert worst["cells"] == 811


def test_worst_of_needs_both_corners_and_one_netlist():
    corners = corner_set(1, 2, 3, 4, 5, 6)
    with pytest.raises(ReportError):
        reports.worst_of({"slow": corners["slow"]})
    corners["fast"]["cells"] = 812
    with pytest.raises(ReportError):
        reports.worst_of(corners)


def test_route_violations_take_the_last_counts():
    assert reports.route_violations(ROUTE_LOG.format(drc=0, antenna=0)) == 0
    assert reports.route_violations(ROUTE_LOG.format(drc=3, antenna=0)) == 3
    assert reports.route_violations(ROUTE_LOG.format(drc=0, antenna=2)) == 2


@pytest.mark.parametrize("text", [
    ROUTE_LOG.format(drc=0, antenna=0).replace("[INFO DRT-0198] Complete detail routing.\n", ""),
    "[INFO DRT-0198] Complete detail routing.\n[INFO ANT-0002] Found 0 net violations.\n",
    ROUTE_LOG.format(drc=0, antenna=0).replace("ANT-0002", "ANT-9999"),
    "",
])
def test_route_log_unfinished_or_missing_fails(text):
    with pytest.raises(ReportError):
        reports.route_violations(text)


@pytest.mark.parametrize("text", [
    "",
    session(corner="fast"),
    session(unit="ns"),
    session(setup="INF"),
    session(hold="-inf"),
    session(setup="12.3.4"),
    session(total="9.9e-05"),
    session().replace("worst slack min 53.69\n", ""),
    session().replace("worst slack max", "worst slack max 1.0\nworst slack max"),
    session().replace("Power (Watts)", "Power (mW)"),
    session(usage=USAGE.replace("2041", "2040")),
    session(usage=USAGE.replace("  Total", "  Totals")),
    session(usage=""),
])
def test_missing_or_garbled_session_fails(text):
    with pytest.raises(ReportError):
        reports.corner_figures(text, "slow")


def test_bench_fails_without_the_flow(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nothing"))
    monkeypatch.setattr(sys, "argv", ["run_flow.py", "--build", str(tmp_path)])
    assert run_flow.main() == 1
    output = capsys.readouterr().out
    assert "error: FLOW_HOME" in output
    assert "setup_slack_ps =" not in output


def test_bench_fails_when_make_fails(monkeypatch, tmp_path, capsys):
    home = tmp_path / "flow"
    home.mkdir()
    (home / "Makefile").write_text("all:\n\t@echo stopped in synthesis\n\t@false\n")
    monkeypatch.setenv("FLOW_HOME", str(home))
    monkeypatch.setattr(sys, "argv", ["run_flow.py", "--build", str(tmp_path / "build")])
    assert run_flow.main() == 1
    output = capsys.readouterr().out
    assert "the flow failed" in output and "stopped in synthesis" in output
    assert "setup_slack_ps =" not in output
