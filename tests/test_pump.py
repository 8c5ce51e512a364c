"""Pump bench measurements"""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
from measure import MeasureError  # noqa: E402
from pump import (LONG, PumpError, filter_capacitance, header_parameter, headroom_pct, initial,  # noqa: E402
                  latches_reset, pulse_currents, pwl, run_fast, settle_time, shift_ps, spread_pct,
                  window_charge, window_mean, worst)
from spicerun import SimulationError  # noqa: E402


def test_window_mean_of_a_known_step():
    time = np.linspace(0, 4e-9, 401)
    wave = np.where(time < 2e-9, 1e-6, 3e-6)
    assert window_mean(time, wave, 2.5e-9, 3.5e-9) == pytest.approx(3e-6, rel=1e-6)
    assert window_mean(time, wave, 1e-9, 3e-9) == pytest.approx(2e-6, rel=1e-2)
    assert window_charge(time, wave, 2.5e-9, 3.5e-9) == pytest.approx(3e-15, rel=1e-6)


def test_window_outside_the_run_or_garbled_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        window_mean(time, np.ones(11), 0.5e-9, 1.5e-9)
    with pytest.raises(MeasureError):
        window_mean(time, np.ones(10), 0.1e-9, 0.5e-9)
    wave = np.ones(11)
    wave[4] = np.nan
    with pytest.raises(MeasureError):
        window_mean(time, wave, 0.1e-9, 0.9e-9)


def test_shift_known_answer_and_sign():
    # 1% of 200 uA over a 50 ps pulse is half a picosecond
    assert shift_ps(2e-6, 200e-6, 50e-12) == pytest.approx(0.5)
    assert shift_ps(-2e-6, 200e-6, 50e-12) == pytest.approx(-0.5)
    assert shift_ps(2e-6, 100e-6, 50e-12) == pytest.approx(1.0)


@pytest.mark.parametrize("arguments", [(np.nan, 1e-4, 5e-11), (1e-6, 0.0, 5e-11), (1e-6, 1e-4, -5e-11),
                                       (1e-6, np.inf, 5e-11)])
def test_shift_rejects_missing_or_bad_inputs(arguments):
    with pytest.raises(MeasureError):
        shift_ps(*arguments)


def test_settle_time_of_a_known_decay():
    time = np.linspace(0, 1e-6, 1001)
    shift = 10 * np.exp(-time / 100e-9)
    # 10 exp(-t/100 ns) falls through 0.1 ps at 460.5 ns
    assert settle_time(time, shift, 0.1) == pytest.approx(461e-9, abs=1e-9)
    assert settle_time(time, -shift, 0.1) == pytest.approx(461e-9, abs=1e-9)


def test_settle_time_none_when_never_settled_and_fails_when_garbled():
    time = np.linspace(0, 1e-6, 101)
    assert settle_time(time, np.full(101, 0.5), 0.1) is None
    shift = np.zeros(101)
    shift[-1] = -0.5
    assert settle_time(time, shift, 0.1) is None
    shift = np.zeros(101)
    shift[3] = np.nan
    with pytest.raises(MeasureError):
        settle_time(time, shift, 0.1)
    with pytest.raises(MeasureError):
        settle_time(time, np.zeros(100), 0.1)


def test_headroom_known_answer_and_sign():
    assert headroom_pct(105e-6, 100e-6) == pytest.approx(5.0)
    assert headroom_pct(95e-6, 100e-6) == pytest.approx(-5.0)
    with pytest.raises(MeasureError):
        headroom_pct(1e-4, 0.0)
    with pytest.raises(MeasureError):
        headroom_pct(np.nan, 1e-4)


def test_worst_keeps_sign_in_either_order():
    assert worst([-3.0, 2.0]) == -3.0
    assert worst([2.0, -3.0]) == -3.0
    assert worst([3.0, -2.0]) == 3.0
    assert worst([-2.0, 3.0]) == 3.0
    with pytest.raises(MeasureError):
        worst([])
    with pytest.raises(MeasureError):
        worst([1.0, np.nan])


def test_spread_known_answer():
    currents = [90.0, 100.0, 110.0]
    # sample sigma 10, three sigma 30% of 100
    assert spread_pct(currents, 100.0) == pytest.approx(30.0)
    assert spread_pct(currents, 50.0) == pytest.approx(60.0)
    with pytest.raises(MeasureError):
        spread_pct([100.0, 101.0], 100.0)
    with pytest.raises(MeasureError):
        spread_pct([100.0, np.nan, 101.0], 100.0)
    with pytest.raises(MeasureError):
        spread_pct(currents, 0.0)


def test_header_parameter_found_or_missing():
    header = ".include models.pm\n.temp 105\n.param vdd=0.665\n.param rscale=1.15\n.param cscale=1.15\n"
    assert header_parameter(header, "cscale") == pytest.approx(1.15)
    assert header_parameter(".param rscale=1 cscale=0.85 cwire=1e-16\n", "cscale") == pytest.approx(0.85)
    with pytest.raises(MeasureError):
        header_parameter(".param vdd=0.7\n", "cscale")


def test_pwl_pulse_widths_at_half_swing():
    text = pwl([(1e-9, 30e-12)], 0.7)
    values = [float(word) for word in text[4:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert levels == [0, 0, 0.7, 0.7, 0]
    assert np.all(np.diff(times) >= 0)
    half_rise = (times[1] + times[2]) / 2
    half_fall = (times[3] + times[4]) / 2
    assert half_fall - half_rise == pytest.approx(30e-12)
    assert half_rise == pytest.approx(1e-9)


def synthetic_pulses(mismatch, up, down, width, base=1e-9):
    """Current into a held vctrl: a pulse pair, then a short up, a short down and each long pulse alone."""
    both, short_up, short_down, long_up, long_down = 1e-9, 2e-9, 2.5e-9, 3e-9, 4e-9
    time = np.arange(0, 4.4e-9, 1e-12)
    current = np.full(time.size, base)
    current[(time >= both) & (time < both + LONG)] += mismatch
    current[(time >= short_up) & (time < short_up + width)] += up
    current[(time >= short_down) & (time < short_down + width)] -= down
    current[(time >= long_up) & (time < long_up + LONG)] += up
    current[(time >= long_down) & (time < long_down + LONG)] -= down
    return time, current, (both, short_up, short_down, long_up, long_down)


def test_pulse_currents_known_answer_and_sign():
    time, current, edges = synthetic_pulses(-4e-6, 200e-6, 220e-6, 50e-12)
    found = pulse_currents(time, current, *edges)
    assert found["mismatch"] == pytest.approx(-4e-6, rel=1e-2)
    assert found["up"] == pytest.approx(200e-6, rel=1e-2)
    assert found["down"] == pytest.approx(220e-6, rel=1e-2)
    assert found["width"] == pytest.approx(50e-12, rel=2e-2)
    time, current, edges = synthetic_pulses(4e-6, 220e-6, 200e-6, 25e-12)
    found = pulse_currents(time, current, *edges)
    assert found["mismatch"] == pytest.approx(4e-6, rel=1e-2)
    assert found["up"] == pytest.approx(220e-6, rel=1e-2)
    assert found["down"] == pytest.approx(200e-6, rel=1e-2)
    assert found["width"] == pytest.approx(25e-12, rel=4e-2)


def test_pulse_currents_swapped_or_garbled_fails():
    time, current, edges = synthetic_pulses(0.0, 200e-6, 200e-6, 50e-12)
    with pytest.raises(MeasureError):
        pulse_currents(time, -current, *edges)
    current[100] = np.nan
    with pytest.raises(MeasureError):
        pulse_currents(time, current, *edges)


def test_filter_capacitance_from_the_netlist():
    cells = ".subckt cp a b\nC1 vctrl vss {cscale*9p}\n.ends cp\n.subckt lf vctrl pre_s vdd vss\n" \
            "Clf vctrl vss {cscale*1.7p}\nNsw a b c vss nmos_rvt l=20n nfin=2\n.ends lf\n"
    assert filter_capacitance(cells) == pytest.approx(1.7e-12)
    assert filter_capacitance(cells.replace("1.7p", "1700f")) == pytest.approx(1.7e-12)
    with pytest.raises(MeasureError):
        filter_capacitance(cells.replace(".subckt lf", ".subckt lg"))
    with pytest.raises(MeasureError):
        filter_capacitance(cells.replace("Clf vctrl", "Clf vx"))


def test_initial_line_holds_the_slow_nodes_and_the_latches():
    line = initial({"zi": 0.5, "fo": 0.4, "vdump": 0.41}, 0.42, latches_reset(0.7))
    assert line.startswith(".ic ")
    words = set(line.split()[1:])
    assert {"v(vctrl)=0.420000", "v(xpump.zi)=0.500000", "v(xpump.fo)=0.400000", "v(xpump.vdump)=0.410000",
            "v(xcomp.qh)=0.000000", "v(xcomp.qh_n)=0.700000", "v(xcomp.ql)=0.000000",
            "v(xcomp.ql_n)=0.700000"} == words


class StoppingSetup:
    """Stands in for Setup: every run stops with a time step too small, and the decks are kept."""

    def __init__(self, folder, message="doAnalyses: TRAN:  Timestep too small"):
        self.folder = folder
        self.message = message
        self.decks = []

    def run(self, name, title, body, parents=True):
        self.decks.append(body)
        (self.folder / f"{name}.log").write_text(self.message)
        raise SimulationError("ngspice failed: timestep too small")


DECK = "Vc vctrl 0 0.4\n.tran 1e-10 2e-08 0 1e-10\n.control\nrun\n.endc"


def test_retries_shorten_the_step_and_shunt_only_pulse_decks(tmp_path):
    setup = StoppingSetup(tmp_path)
    with pytest.raises(SimulationError):
        run_fast(setup, "leak", "leakage", DECK, [1e-10, 2e-11, 5e-12], shunts=False)
    assert [re.search(r"(?m)^\.tran (\S+) ", deck).group(1) for deck in setup.decks] == ["1e-10", "2e-11", "5e-12"]
    assert not any("rshunt" in deck or "abstol" in deck for deck in setup.decks)

    setup = StoppingSetup(tmp_path)
    with pytest.raises(SimulationError):
        run_fast(setup, "pulses", "pulses", DECK, [1e-10, 2e-11])
    assert ["rshunt" in deck for deck in setup.decks] == [False, True]
    assert not any("abstol" in deck for deck in setup.decks)


def test_other_failures_are_not_retried_and_a_garbled_deck_fails(tmp_path):
    setup = StoppingSetup(tmp_path, "Error: no such vector i(Vc)")
    with pytest.raises(SimulationError):
        run_fast(setup, "pulses", "pulses", DECK)
    assert len(setup.decks) == 1
    with pytest.raises(PumpError):
        run_fast(setup, "pulses", "pulses", DECK.replace(".tran 1e-10 2e-08 0 1e-10", ".tran 1e-10 2e-08"))
