"""Pump, filter and lock detector figures"""

import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import blocks  # noqa: E402
from measure import MeasureError  # noqa: E402

PS = 1e-12
VDD = 0.7


def pump_table(leaks=(-2e-11, -1e-10, -2.5e-10)):
    figures = {"level_vth_hi": 0.448, "level_vpre_s": 0.413, "level_vpre_m": 0.336, "level_vpre_l": 0.315,
               "level_vth_lm": 0.294,
               "level_vth_lo": 0.28, "level_mid": 0.364}
    for band in range(blocks.BANDS):
        figures[f"i_up_{band}"] = 280e-6 - 23e-6 * band
        figures[f"i_dn_{band}"] = 278e-6 - 23e-6 * band
    figures |= dict(zip(("leak_vth_lm", "leak_mid", "leak_vth_hi"), leaks))
    return figures


def test_read_figures_takes_the_named_values():
    text = "Note: op done\nlevel_vth_hi = 4.480000e-01\ni_up_0 = 2.8e-04\nother = 3\n"
    assert blocks.read_figures(text, ["level_vth_hi", "i_up_0"]) == {"level_vth_hi": 0.448, "i_up_0": 2.8e-4}


@pytest.mark.parametrize("text", ["i_up_0 = 2.8e-0x\n", "i_up_0 = nan\n", "nothing here\n", ""])
def test_read_figures_fails_on_a_garbled_or_missing_value(text):
    with pytest.raises(MeasureError):
        blocks.read_figures(text, ["i_up_0"])


def test_pump_deck_covers_every_band_and_leakage_level():
    deck = blocks.pump_deck(VDD)
    for name in blocks.pump_names():
        assert f'echo "{name} = ' in deck
    assert deck.count("\nop") == 1 + blocks.BANDS + 3
    assert deck.count(f"\ndc Vdn 0 {VDD} ") == blocks.BANDS


def test_pump_deck_reads_each_down_current_at_the_sweep_end():
    deck = blocks.pump_deck(VDD)
    sweep = next(line for line in deck.splitlines() if line.startswith("dc Vdn"))
    _, _, start, stop, step = sweep.split()
    assert float(start) == 0 and float(stop) == VDD
    assert float(step) * blocks.DOWN_SWEEP_STEPS == pytest.approx(VDD)
    assert "let idn = -i(Vc)[length(i(Vc)) - 1]" in deck
    assert ".nodeset v(nbias)=0.4130 v(pbias)=0.2800" in deck


def test_pump_figures_keep_levels_currents_and_leakage():
    result = blocks.pump_figures(pump_table())
    assert result["levels"]["vpre_s"] == 0.413
    assert result["levels"]["vpre_m"] == 0.336
    assert result["i_up"][1] == pytest.approx(257e-6)
    assert result["i_dn"][7] == pytest.approx(117e-6)
    assert result["leakage"] == -2.5e-10


def test_pump_figures_take_the_largest_leakage_in_either_order():
    assert blocks.pump_figures(pump_table((3e-10, -1e-10, 2e-11)))["leakage"] == 3e-10
    assert blocks.pump_figures(pump_table((2e-11, -1e-10, 3e-10)))["leakage"] == 3e-10
    assert blocks.pump_figures(pump_table((1e-11, -4e-10, 3e-10)))["leakage"] == -4e-10


def test_pump_figures_refuse_levels_out_of_order_and_wrong_signs():
    swapped = pump_table() | {"level_vth_lm": 0.27}
    with pytest.raises(MeasureError):
        blocks.pump_figures(swapped)
    for middle in (0.42, 0.31):
        with pytest.raises(MeasureError):
            blocks.pump_figures(pump_table() | {"level_vpre_m": middle})
    negative = pump_table() | {"i_dn_3": -1e-4}
    with pytest.raises(MeasureError):
        blocks.pump_figures(negative)


def test_preset_deck_runs_each_driver_from_both_window_ends():
    deck = blocks.preset_deck(VDD, {"vth_lo": 0.224, "vth_hi": 0.448}, "preset.data")
    selects = {"s": "go idle idle", "l": "idle go idle", "m": "idle idle go"}
    for level, pins in selects.items():
        for start, volts in (("low", 0.224), ("high", 0.448)):
            assert f"X{level}_{start} v{level}_{start} {pins} vpre_s vpre_l vpre_m vdd 0 lf" in deck
            assert f"v(v{level}_{start})={volts:.4f}" in deck
    assert "Xc vc idle idle idle vpre_s vpre_l vpre_m vdd 0 lf" in deck


def test_settling_tau_of_a_known_exponential():
    time = np.arange(0, 6e-9, 1e-12)
    start, tau = 1e-9, 0.3e-9
    wave = np.where(time < start, 0.28, 0.413 - (0.413 - 0.28) * np.exp(-(time - start) / tau))
    assert blocks.settling_tau(time, wave, start, 5e-9) == pytest.approx(tau, rel=0.01)
    falling = 0.7 - wave
    assert blocks.settling_tau(time, falling, start, 5e-9) == pytest.approx(tau, rel=0.01)
    slower = np.where(time < start, 0.28, 0.413 - (0.413 - 0.28) * np.exp(-(time - start) / (2 * tau)))
    assert blocks.settling_tau(time, slower, start, 5e-9) == pytest.approx(2 * tau, rel=0.01)


def test_settling_tau_interpolates_between_long_steps():
    time = np.concatenate([np.arange(0, 1e-9, 10e-12), np.arange(1e-9, 6e-9 + 1e-15, 37e-12)])
    start, tau = 1e-9, 0.3e-9
    wave = np.where(time < start, 0.28, 0.413 - (0.413 - 0.28) * np.exp(-(time - start) / tau))
    assert blocks.settling_tau(time, wave, start, 5e-9) == pytest.approx(tau, rel=0.002)
    assert blocks.settling_tau(time, 0.7 - wave, start, 5e-9) == pytest.approx(tau, rel=0.002)


def test_settling_tau_fails_when_the_wave_does_not_settle():
    time = np.arange(0, 6e-9, 1e-12)
    ramp = np.where(time < 1e-9, 0.0, (time - 1e-9) * 1e8)
    with pytest.raises(MeasureError):
        blocks.settling_tau(time, ramp, 1e-9, 5e-9)
    with pytest.raises(MeasureError):
        blocks.settling_tau(time, np.full(time.size, 0.4), 1e-9, 5e-9)
    with pytest.raises(MeasureError):
        blocks.settling_tau(time, ramp, 1e-9, 7e-9)


def test_charged_capacitance_from_a_known_step():
    time = np.linspace(0, 3e-9, 301)
    wave = 0.28 + np.clip(time - 1e-9, 0, 1e-9) * 1e8
    assert blocks.charged_capacitance(time, wave, 100e-15, 0.9e-9, 2.1e-9) == pytest.approx(1e-12, rel=1e-6)
    with pytest.raises(MeasureError):
        blocks.charged_capacitance(time, wave[::-1], 100e-15, 0.9e-9, 2.1e-9)


def test_window_edges_of_a_known_window():
    errors = np.arange(-80, 82, 2) * PS
    inside = np.abs(errors) <= 16 * PS
    early, late = blocks.window_edges(errors, inside)
    assert early == pytest.approx(-16 * PS)
    assert late == pytest.approx(16 * PS)


def test_half_width_takes_the_narrower_side_in_either_order():
    assert blocks.half_width((-12 * PS, 20 * PS)) == pytest.approx(12 * PS)
    assert blocks.half_width((-20 * PS, 12 * PS)) == pytest.approx(12 * PS)
    with pytest.raises(MeasureError):
        blocks.half_width((4 * PS, 20 * PS))


@pytest.mark.parametrize("inside", [
    [0, 0, 1, 1, 0, 1, 1, 0, 0],   # two runs
    [1, 1, 1, 0, 0, 0, 0, 0, 0],   # reaches the sweep's start
    [0, 0, 0, 0, 0, 0, 0, 0, 0],   # never inside
    [0, 0, 0, 0, 0, 0, 1, 1, 0],   # does not hold zero
])
def test_window_edges_refuse_a_window_that_is_not_one_run_around_zero(inside):
    errors = np.arange(-8, 10, 2) * PS
    with pytest.raises(MeasureError):
        blocks.window_edges(errors, inside)


def test_window_edges_refuse_errors_that_do_not_rise():
    with pytest.raises(MeasureError):
        blocks.window_edges(np.array([-4, -2, 2, 0, 4]) * PS, [0, 1, 1, 1, 0])


def clock(time, rises, high, ramp=10e-12):
    wave = np.zeros_like(time)
    for rise in rises:
        wave += np.clip((time - rise) / ramp + 0.5, 0, 1) - np.clip((time - rise - high) / ramp + 0.5, 0, 1)
    return VDD * wave


def test_window_decisions_pair_each_cycle_with_its_latched_output():
    period = 312.5 * PS
    time = np.arange(0, 12 * period, 0.5 * PS)
    rises = 100 * PS + period * np.arange(10)
    shifts = np.arange(-10, 10, 2) * PS
    ref = clock(time, rises, period / 2)
    fb = clock(time, rises + shifts, period / 2)

    # outputs change half a period after the ref edge whose sample they hold
    fine_levels = np.abs(shifts) < 5 * PS
    fine = np.zeros_like(time)
    for rise, level in zip(rises, fine_levels):
        fine[time >= rise + period / 2] = VDD * level
    coarse = np.full_like(time, VDD)
    errors, fine_in, coarse_in = blocks.window_decisions(time, ref, fb, fine, coarse, VDD, period)
    assert np.allclose(errors, shifts[:errors.size], atol=0.05 * PS)
    assert list(fine_in) == list(fine_levels[:errors.size])
    assert all(coarse_in)


def test_at_temperature_replaces_the_one_temp_line(tmp_path):
    setup = SimpleNamespace(header=".include models.pm\n.temp 25\n.param vdd=0.7\n", folder=tmp_path, temp=25.0,
                            cells="* cells\n")
    hot = blocks.at_temperature(setup, 105)
    assert ".temp 105\n" in hot.header and ".temp 25" not in hot.header
    assert hot.temp == 105.0 and setup.temp == 25.0
    assert (hot.folder / "cells.spice").read_text() == "* cells\n"
    assert hot.folder != setup.folder


@pytest.mark.parametrize("header", [".include models.pm\n", ".temp 25\n.temp 0\n"])
def test_at_temperature_refuses_a_header_without_exactly_one_temp_line(tmp_path, header):
    setup = SimpleNamespace(header=header, folder=tmp_path, temp=25.0, cells="")
    with pytest.raises(MeasureError):
        blocks.at_temperature(setup, 0)


def test_bits_are_least_significant_first():
    assert blocks.bits(1) == [1, 0, 0]
    assert blocks.bits(6) == [0, 1, 1]


class DeckKeeper:
    """Runs nothing and keeps each deck, with ramp waves of a 250 ps delay written beside it."""

    def __init__(self, folder):
        self.folder, self.vdd, self.decks = folder, VDD, []

    def run(self, name, title, body):
        self.decks.append(body)
        ramp = blocks.delay_range.Ramp("tune0", 0, 2.0e9, 0.1, 0.3, 2)
        period = 1 / ramp.frequency
        time = np.arange(0, blocks.delay_range.stop_time([ramp]), 0.5 * PS)
        start = blocks.delay_range.QUIET
        total = blocks.delay_range.WARM + ramp.cycles + blocks.delay_range.HOLD
        phase = np.clip((time - start) % period, 0, None)
        running = (time >= start) & (time < start + total * period)
        ref = np.where(running & (phase < period / 2), VDD, 0.0)
        late = time - 250 * PS
        phase_late = np.clip((late - start) % period, 0, None)
        fb = np.where((late >= start) & (late < start + total * period) & (phase_late < period / 2), VDD, 0.0)
        ctl = np.interp(time, [0, start + blocks.delay_range.WARM * period, start + (total - 2) * period],
                        [0.1, 0.1, 0.3])
        with open(self.folder / f"{name}.data", "w") as handle:
            handle.write("time v(ref_tune0) v(fb_tune0) v(ctl_tune0)\n")
            for row in zip(time, ref, fb, ctl):
                handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")


def test_line_samples_run_the_range_deck_at_the_line_step(tmp_path):
    setup = DeckKeeper(tmp_path)
    ramp = blocks.delay_range.Ramp("tune0", 0, 2.0e9, 0.1, 0.3, 2)
    samples = blocks.line_samples(setup, ramp, "tune0", "tuning of band 0")
    assert "0 2e-12 uic" in setup.decks[0]
    assert " 0 1p uic" not in setup.decks[0]
    volts, delays = samples["rise"]
    assert delays == pytest.approx(np.full(delays.size, 250 * PS), abs=1 * PS)


def test_line_samples_give_none_for_a_ramp_without_edges(tmp_path):
    class Silent(DeckKeeper):
        def run(self, name, title, body):
            with open(self.folder / f"{name}.data", "w") as handle:
                handle.write("time v(ref_tune0) v(fb_tune0) v(ctl_tune0)\n0 0 0 0.1\n1e-9 0 0 0.2\n")

    ramp = blocks.delay_range.Ramp("tune0", 0, 2.0e9, 0.1, 0.3, 2)
    assert blocks.line_samples(Silent(tmp_path), ramp, "tune0", "tuning of band 0") is None


def test_line_samples_fail_on_a_missing_wave_file(tmp_path):
    class Empty(DeckKeeper):
        def run(self, name, title, body):
            pass

    ramp = blocks.delay_range.Ramp("tune0", 0, 2.0e9, 0.1, 0.3, 2)
    with pytest.raises(MeasureError):
        blocks.line_samples(Empty(tmp_path), ramp, "tune0", "tuning of band 0")
