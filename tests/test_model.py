"""Sampled loop model"""

import copy
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.deskew_model import (OUTPUT_DELAY_FALLBACK, RELEASE_CYCLES, BlockParams, CornerModel, Loop,  # noqa: E402
                                ModelError, Outputs, tap_reads_high,
                                band_for, dual_edge_gain_max, gain, lock_cycles, lock_point, relock_cycles)
from model.typed import corner_from_table  # noqa: E402

FREQUENCY = 3.2e9
PERIOD = 1 / FREQUENCY
PUMP = 200e-6
LINE_GAIN = 0.4e-9
G = PUMP * LINE_GAIN / 1e-12

# Format example for corner_from_table, not measured figures. Delays in ps at vpre_s (short) and at
# vth_lo (long) for each band, per temperature; currents per band.
TABLE = {
    "corner": "tt",
    "vdd": 0.7,
    "temp": 25,
    "short_ps": {0: [190 + 43 * band for band in range(8)],
                 25: [200 + 45 * band for band in range(8)],
                 105: [216 + 49 * band for band in range(8)]},
    "long_ps": {0: [276 + 52 * band for band in range(8)],
                25: [290 + 55 * band for band in range(8)],
                105: [313 + 59 * band for band in range(8)]},
    "pump_ua": [281, 258, 230, 205, 180, 160, 138, 118],
    "leakage_na": 1.0,
    "c_lf_pf": 1.0,
    "levels": {"vth_hi": 0.64, "vth_lo": 0.40, "vth_lm": 0.45, "vpre_s": 0.59, "vpre_l": 0.45, "vpre_m": 0.52},
    "comparator_offset_mv": {"hi": 0.3, "lo": 0.3, "lm": 0.3},
    "comparator_latency_ns": 0.3,
    "fine_window_ps": 17.5,
    "coarse_window_ps": 47,
    "preset_tau_ns": 0.5,
    "static_error_ps": 4.3,
    "transfer_slope": 1.0,
    "output_delay_ps": 70,
    "tap_shares": {"tap2": 0.25, "tap4": 0.5},
}


def fields(**changes):
    """Two bands on straight lines, an ideal transfer Q = 2 I e and no leakage."""
    data = dict(
        corner="tt", temp=25.0, vdd=0.7, vctrl=[0.0, 0.35, 0.7],
        delay=[[400e-12, 400e-12 - LINE_GAIN * 0.35, 400e-12 - LINE_GAIN * 0.7], [450e-12, 275e-12, 100e-12]],
        transfer_error=[-150e-12, 0.0, 150e-12], transfer_charge=[-2 * PUMP * 150e-12, 0.0, 2 * PUMP * 150e-12],
        transfer_band=0, transfer_frequency=FREQUENCY, transfer_vctrl=0.35,
        i_up=[PUMP, PUMP / 2], i_dn=[PUMP, PUMP * 0.75], leakage=0.0, c_lf=1e-12,
        levels={"vth_hi": 0.448, "vth_lo": 0.28, "vth_lm": 0.315, "vpre_s": 0.413, "vpre_l": 0.315, "vpre_m": 0.364},
        comparator_offset={"hi": 5e-3, "lo": 5e-3, "lm": 5e-3}, comparator_latency=0.5e-9,
        fine_window=17.5e-12, coarse_window=47e-12, preset_tau=0.1e-9, static_error=0.0)
    data.update(changes)
    return data


def model(**changes):
    params = BlockParams(**fields(**changes))
    return CornerModel({params.temp: params})


def hold(loop, cycles=1, pump_en=0, arm=0, trial=0, spine_en=1, pre_s=0, pre_l=0, pre_m=0):
    outputs = None
    for _ in range(cycles):
        outputs = loop.step(loop.band, pre_s, pre_l, pump_en, arm, trial, spine_en, pre_m=pre_m)
    return outputs


def vctrl_for(delay, band=0):
    start = 400e-12 if band == 0 else 450e-12
    slope = LINE_GAIN if band == 0 else 0.5e-9
    return (start - delay) / slope


# loop equations

def test_linear_transfer_shrinks_the_error_by_one_minus_2g():
    loop = Loop(model(), FREQUENCY, 25, 0, vctrl=vctrl_for(300e-12), split_edges=False)
    errors = [hold(loop, pump_en=1, arm=1, trial=1).error for _ in range(12)]
    print("errors, ps:", ", ".join(f"{error * 1e12:.3f}" for error in errors))
    assert errors[:4] == pytest.approx([-12.5e-12] * 4, rel=1e-9)
    for before, after in zip(errors[3:], errors[4:]):
        assert after == pytest.approx((1 - 2 * G) * before, rel=1e-9)


def test_split_edges_follow_the_half_cycle_recurrence():
    # An edge that reaches the detector in half cycle j was launched in j - 2 and spent half its transit
    # at the delay of j - 2 and half at that of j - 1. Its half of the charge moves the delay from half
    # cycle j on, once the detector compares, and the rising edge of cycle n is half cycle 2n.
    start = vctrl_for(250e-12)
    loop = Loop(model(), FREQUENCY, 25, 0, vctrl=start, split_edges=True)
    errors = [hold(loop, pump_en=1, arm=1, trial=1).error for _ in range(12)]
    first = 2 * RELEASE_CYCLES[1]
    delay = [250e-12 - PERIOD] * 2
    arriving = []
    for slot in range(24):
        arriving.append(0.5 * (delay[-2] + delay[-1]))
        delay.append(delay[-1] - G * arriving[-1] if slot >= first else delay[-1])
    assert errors == pytest.approx(arriving[0:24:2], rel=1e-9)
    assert errors[:4] == pytest.approx([-62.5e-12] * 4, rel=1e-9)
    assert errors[4] == pytest.approx(-62.5e-12 * (1 - 1.5 * G), rel=1e-9)


def test_line_interpolates_in_vctrl_and_temperature_in_both_orders():
    cold = BlockParams(**fields(temp=0.0))
    hot = BlockParams(**fields(temp=100.0, delay=[[row * 1.2 for row in band] for band in fields()["delay"]]))
    for order in ({0.0: cold, 100.0: hot}, {100.0: hot, 0.0: cold}):
        corner = CornerModel(order)
        loop = Loop(corner, FREQUENCY, 50.0, 0)
        assert loop.line_delay(0, 0.175) == pytest.approx(1.1 * (400e-12 - LINE_GAIN * 0.175))
        assert corner.at(25.0).delay[1][1] == pytest.approx(275e-12 * 1.05)
        assert corner.at(150.0).delay[0][0] == pytest.approx(480e-12)
        assert corner.at(-10.0).delay[0][0] == pytest.approx(400e-12)


def test_transfer_interpolates_and_scales_by_band_current():
    corner = model(transfer_error=[-100e-12, -20e-12, 0.0, 20e-12, 100e-12],
                   transfer_charge=[-30e-15, -10e-15, 0.0, 12e-15, 32e-15])
    loop = Loop(corner, FREQUENCY, 25, 0)
    assert loop.pump_charge(0, 10e-12) == pytest.approx(6e-15)
    assert loop.pump_charge(0, -10e-12) == pytest.approx(-5e-15)
    assert loop.pump_charge(1, 10e-12) == pytest.approx(3e-15)
    assert loop.pump_charge(1, -10e-12) == pytest.approx(-3.75e-15)
    assert loop.pump_charge(0, 60e-12) == pytest.approx(22e-15)


def test_transfer_holds_the_constant_part_outside_its_range():
    corner = model(transfer_error=[-100e-12, -20e-12, 0.0, 20e-12, 100e-12],
                   transfer_charge=[-30e-15, -10e-15, 0.0, 12e-15, 32e-15])
    loop = Loop(corner, FREQUENCY, 25, 0)
    full = PUMP * PERIOD
    assert loop.pump_charge(0, 200e-12) == pytest.approx(full)
    assert loop.pump_charge(0, -250e-12) == pytest.approx(-full)
    assert loop.pump_charge(1, 200e-12) == pytest.approx(full / 2)
    assert loop.pump_charge(1, -200e-12) == pytest.approx(-0.75 * full)
    assert loop.pump_charge(0, (100e-12 + PERIOD / 2) / 2) == pytest.approx((32e-15 + full) / 2)
    assert loop.pump_charge(0, math.nan) == pytest.approx(full)


def test_transfer_is_recentred_on_the_static_error():
    loop = Loop(model(static_error=5e-12), FREQUENCY, 25, 0)
    assert loop.pump_charge(0, 5e-12) == pytest.approx(0.0, abs=1e-30)
    assert loop.pump_charge(0, 15e-12) == pytest.approx(2 * PUMP * 10e-12)


@pytest.mark.parametrize("delay, trial, rises", [
    (350e-12, 0, True),
    (350e-12, 1, False),
    (140e-12, 1, False),
    (140e-12, 0, True),
    (250e-12, 1, False),
    (250e-12, 0, False),
])
def test_first_pairing_after_release(delay, trial, rises):
    # Trial high pairs right for 0 < delay < T, trial low for T/2 < delay < 3T/2. Right for a late
    # edge (350 ps) is UP, right for an early one (140 and 250 ps) is DN.
    start = vctrl_for(delay)
    loop = Loop(model(), FREQUENCY, 25, 0, vctrl=start, split_edges=False)
    hold(loop, RELEASE_CYCLES[trial], pump_en=1, arm=1, trial=trial)
    assert loop.vctrl == start
    hold(loop, pump_en=1, arm=1, trial=trial)
    assert (loop.vctrl > start) == rises
    assert loop.vctrl != start


def test_phase_step_kicks_the_detector_for_one_cycle():
    # Locked at zero error, a 31.25 ps late reference makes the detector see -31.25 ps once. The edge
    # of that cycle is already in the line, so the next one is the first that is 2g * 31.25 ps = 5 ps long.
    loop = Loop(model(), FREQUENCY, 25, 0, vctrl=vctrl_for(PERIOD), split_edges=False)
    before = hold(loop, 4, pump_en=1, arm=1, trial=1)
    kicked = loop.step(0, 0, 0, 1, 1, 1, 1, phase_step=31.25e-12)
    after = [hold(loop, pump_en=1, arm=1, trial=1).error for _ in range(2)]
    assert before.error == pytest.approx(0.0, abs=1e-18)
    assert kicked.error == pytest.approx(0.0, abs=1e-18)
    assert after == pytest.approx([2 * G * 31.25e-12, (1 - 2 * G) * 2 * G * 31.25e-12])


@pytest.mark.parametrize("trial, first", [(0, 2), (1, 3)])
@pytest.mark.parametrize("gate_on", [0, 2])
def test_release_latency_from_the_later_enable(trial, first, gate_on):
    # The enable is arm and gate_on, which follows spine_en two cycles late. pd_release compares the
    # first pair two cycles after the enable with trial low and three with trial high.
    start = vctrl_for(250e-12)
    loop = Loop(model(), FREQUENCY, 25, 0, vctrl=start, split_edges=False, spine=gate_on == 0)
    moved = [hold(loop, pump_en=1, arm=1, trial=trial).vctrl != start for _ in range(8)]
    print(f"trial {trial}, gate_on from cycle {gate_on}: first correction in cycle {moved.index(True)}")
    assert moved.index(True) == gate_on + first


def test_disarm_reaches_the_detector_a_cycle_later():
    start = vctrl_for(250e-12)
    loop = Loop(model(), FREQUENCY, 25, 0, vctrl=start, split_edges=False)
    hold(loop, RELEASE_CYCLES[1] + 1, pump_en=1, arm=1, trial=1)
    armed = loop.vctrl
    last = hold(loop, pump_en=1, arm=0, trial=1)
    assert loop.vctrl == pytest.approx(armed + 2 * PUMP * last.error / 1e-12)
    settled = loop.vctrl
    hold(loop, 3, pump_en=1, arm=0, trial=1)
    assert loop.vctrl == settled


def test_split_edges_answer_a_phase_step_a_cycle_later():
    # The kicked cycle's own edge is already in the line. The rising pair's half of the charge moves the
    # next rising edge over its whole transit, the falling pair's half over its second half only.
    loop = Loop(model(), FREQUENCY, 25, 0, vctrl=vctrl_for(PERIOD), split_edges=True)
    hold(loop, 6, pump_en=1, arm=1, trial=1)
    kicked = loop.step(0, 0, 0, 1, 1, 1, 1, phase_step=31.25e-12)
    following = hold(loop, pump_en=1, arm=1, trial=1)
    assert kicked.error == pytest.approx(0.0, abs=1e-18)
    assert following.error == pytest.approx(G * 31.25e-12 * (1.5 - 0.25 * G), rel=1e-9)


def test_no_correction_while_disarmed_or_gated():
    start = vctrl_for(250e-12)
    loop = Loop(model(), FREQUENCY, 25, 0, vctrl=start)
    hold(loop, 20, pump_en=1, arm=0)
    assert loop.vctrl == start
    loop = Loop(model(), FREQUENCY, 25, 0, vctrl=start, spine=False)
    outputs = hold(loop, 20, pump_en=1, arm=1, spine_en=0)
    assert loop.vctrl == start
    assert outputs.spine == 0 and outputs.in_coarse == 0


def test_release_pairs_the_first_spine_edge():
    start = vctrl_for(250e-12)
    loop = Loop(model(), FREQUENCY, 25, 0, vctrl=start, spine=False, split_edges=False)
    seen = [hold(loop, pump_en=1, arm=1, spine_en=1) for _ in range(6)]
    assert [outputs.spine for outputs in seen] == [0, 0, 1, 1, 1, 1]
    assert [outputs.vctrl == start for outputs in seen] == [True, True, True, True, False, False]


def test_leakage_moves_vctrl_only_with_the_pump_off():
    start = vctrl_for(300e-12)
    loop = Loop(model(leakage=-2e-9), FREQUENCY, 25, 0, vctrl=start)
    hold(loop, 100, pump_en=0, arm=0)
    assert loop.vctrl == pytest.approx(start - 100 * 2e-9 * PERIOD / 1e-12, rel=1e-12)
    loop = Loop(model(leakage=-2e-9), FREQUENCY, 25, 0, vctrl=start)
    hold(loop, 100, pump_en=1, arm=0)
    assert loop.vctrl == start


def test_advance_hold_equals_stepping_and_reports_outputs():
    start = vctrl_for(300e-12)
    stepped = Loop(model(leakage=3e-9), FREQUENCY, 25, 0, vctrl=start)
    hold(stepped, 1000, spine_en=0)
    bulk = Loop(model(leakage=3e-9), FREQUENCY, 25, 0, vctrl=start)
    outputs = bulk.advance_hold(1000)
    assert isinstance(outputs, Outputs)
    assert bulk.vctrl == pytest.approx(stepped.vctrl, rel=1e-12)
    assert outputs.vctrl == bulk.vctrl and outputs.spine == 0 and outputs.in_fine == 0
    with pytest.raises(ModelError):
        bulk.advance_hold(0)


def test_preset_settles_with_its_time_constant():
    start = 0.2
    loop = Loop(model(preset_tau=0.5e-9), FREQUENCY, 25, 0, vctrl=start)
    hold(loop, 1, pre_s=1)
    target = 0.413
    assert loop.vctrl == pytest.approx(target + (start - target) * math.exp(-PERIOD / 0.5e-9), rel=1e-12)
    hold(loop, 1, pre_l=1)
    assert loop.vctrl < target


def test_middle_preset_settles_toward_vpre_m_from_either_side():
    # vpre_m = 0.364 V lies between vpre_l (0.315 V) and vpre_s (0.413 V)
    for start in (0.2, 0.6):
        loop = Loop(model(preset_tau=0.5e-9), FREQUENCY, 25, 0, vctrl=start)
        hold(loop, 1, pre_m=1)
        assert loop.vctrl == pytest.approx(0.364 + (start - 0.364) * math.exp(-PERIOD / 0.5e-9), rel=1e-12)
    hold(loop, 40, pre_m=1)
    assert loop.vctrl == pytest.approx(0.364, abs=1e-6)


@pytest.mark.parametrize("selects", [{"pre_s": 1, "pre_m": 1}, {"pre_l": 1, "pre_m": 1}, {"pre_s": 1, "pre_l": 1}])
def test_two_presets_at_once_fail(selects):
    loop = Loop(model(), FREQUENCY, 25, 0, vctrl=0.3)
    with pytest.raises(ModelError, match="one preset at a time"):
        hold(loop, 1, **selects)


def test_no_reference_moves_nothing():
    loop = Loop(model(leakage=3e-9), FREQUENCY, 25, 0, vctrl=0.3)
    outputs = loop.step(0, 1, 0, 0, 1, 0, 1, ref_present=False)
    assert loop.vctrl == 0.3 and outputs.ref_ok == 0 and outputs.in_fine == 0
    assert hold(loop).ref_ok == 1


def test_comparators_use_the_hurting_offset_and_vth_lm_in_trials():
    # vth_hi = 0.448 V, vth_lo = 0.280 V and vth_lm = 0.315 V at 0.7 V, each offset 5 mV.
    narrowed = Loop(model(), FREQUENCY, 25, 0, vctrl=0.445)
    widened = Loop(model(), FREQUENCY, 25, 0, vctrl=0.445, offset_sign=-1)
    assert hold(narrowed).win_hi == 1
    assert hold(widened).win_hi == 0
    low = Loop(model(), FREQUENCY, 25, 0, vctrl=0.318)
    assert hold(low, trial=1).win_lo == 1
    assert hold(low, trial=0).win_lo == 0
    edge = Loop(model(), FREQUENCY, 25, 0, vctrl=0.283)
    assert hold(edge, trial=0).win_lo == 1
    assert Loop(model(), FREQUENCY, 25, 0).comparator_latency == pytest.approx(0.5e-9)


def test_lock_windows_see_the_error():
    loop = Loop(model(), FREQUENCY, 25, 0, vctrl=vctrl_for(PERIOD + 20e-12))
    outputs = hold(loop)
    assert outputs.error == pytest.approx(20e-12)
    assert (outputs.in_fine, outputs.in_coarse) == (0, 1)
    loop = Loop(model(), FREQUENCY, 25, 0, vctrl=vctrl_for(PERIOD - 10e-12))
    assert (hold(loop).in_fine, hold(loop).in_coarse) == (1, 1)


def test_lock_windows_see_a_harmonic_as_lock():
    # fb one whole period late lines up with the next ref edge, as the samplers see it
    loop = Loop(model(), 1 / 180e-12, 25, 0, vctrl=vctrl_for(360e-12 + 5e-12))
    outputs = hold(loop)
    assert outputs.error == pytest.approx(185e-12)
    assert (outputs.in_fine, outputs.in_coarse) == (1, 1)


# harmonic samplers

D_OUT = 70e-12


def test_taps_read_low_on_T_and_high_on_its_harmonics():
    # On T tap4 shows ref (T - D_out)/2 = 121 ps back and tap2 60.6 ps back, both in the low half
    assert not tap_reads_high(PERIOD, D_OUT, 0.5, PERIOD)
    assert not tap_reads_high(PERIOD, D_OUT, 0.25, PERIOD)
    # On 2T tap4 shows ref D_out/2 after a rising edge, on 3T tap2 shows it (T + D_out)/4 after one
    assert tap_reads_high(2 * PERIOD, D_OUT, 0.5, PERIOD)
    assert not tap_reads_high(2 * PERIOD, D_OUT, 0.25, PERIOD)
    assert tap_reads_high(3 * PERIOD, D_OUT, 0.25, PERIOD)
    assert not tap_reads_high(3 * PERIOD, D_OUT, 0.5, PERIOD)


def test_tap4_flips_at_a_late_error_of_the_output_delay():
    assert not tap_reads_high(PERIOD + D_OUT - 1e-12, D_OUT, 0.5, PERIOD)
    assert tap_reads_high(PERIOD + D_OUT + 1e-12, D_OUT, 0.5, PERIOD)
    # an early error of the same size stays low, and a doubled output delay moves the flip with it
    assert not tap_reads_high(PERIOD - D_OUT - 1e-12, D_OUT, 0.5, PERIOD)
    assert not tap_reads_high(PERIOD + 1.5 * D_OUT, 2 * D_OUT, 0.5, PERIOD)
    assert tap_reads_high(PERIOD + 1.5 * D_OUT, D_OUT, 0.5, PERIOD)
    assert not tap_reads_high(math.nan, D_OUT, 0.5, PERIOD)


def test_harm_output_on_T_and_on_2T():
    corner = model(output_delay=D_OUT)
    assert hold(Loop(corner, FREQUENCY, 25, 0, vctrl=vctrl_for(PERIOD + 10e-12))).harm == 0
    assert hold(Loop(corner, FREQUENCY, 25, 0, vctrl=vctrl_for(PERIOD + D_OUT + 5e-12))).harm == 1
    assert hold(Loop(corner, 1 / 180e-12, 25, 0, vctrl=vctrl_for(360e-12))).harm == 1
    assert hold(Loop(corner, 1 / 180e-12, 25, 0, vctrl=vctrl_for(180e-12))).harm == 0


def test_harm_needs_no_spine_and_is_low_without_a_reference():
    loop = Loop(model(output_delay=D_OUT), 1 / 180e-12, 25, 0, vctrl=vctrl_for(360e-12))
    assert hold(loop, spine_en=0).harm == 1
    assert loop.step(0, 0, 0, 0, 0, 0, 1, ref_present=False).harm == 0


def test_output_delay_falls_back_on_the_corner_and_taps_on_the_stage_count():
    data = fields()
    params = BlockParams.from_dict(data)
    assert params.output_delay == OUTPUT_DELAY_FALLBACK["tt"] == 69e-12
    assert params.tap_shares == {"tap2": 0.25, "tap4": 0.5}
    assert BlockParams(**fields(corner="ss")).output_delay == 96e-12
    assert BlockParams(**fields(corner="ff")).output_delay == 52e-12
    assert BlockParams(**fields(output_delay=80e-12)).output_delay == 80e-12


@pytest.mark.parametrize("change", [
    {"corner": "nokit"},
    {"output_delay": -1e-12},
    {"output_delay": "70 ps"},
    {"tap_shares": {"tap2": 0.25}},
    {"tap_shares": {"tap2": 0.25, "tap4": 1.5}},
    {"tap_shares": [0.25, 0.5]},
])
def test_garbled_output_path_fails(change):
    with pytest.raises(ModelError):
        BlockParams(**fields(**change))


def test_output_delay_blends_between_temperatures():
    cold = BlockParams(**fields(temp=0.0, output_delay=60e-12))
    hot = BlockParams(**fields(temp=100.0, output_delay=80e-12))
    for order in ({0.0: cold, 100.0: hot}, {100.0: hot, 0.0: cold}):
        assert CornerModel(order).at(25.0).output_delay == pytest.approx(65e-12)


def test_loop_settles_at_the_static_error():
    loop = Loop(model(static_error=6e-12), FREQUENCY, 25, 0, vctrl=vctrl_for(250e-12))
    outputs = hold(loop, 80, pump_en=1, arm=1, trial=1)
    assert outputs.error == pytest.approx(6e-12, abs=0.01e-12)


# bench helpers

def test_lock_cycles_from_the_preset():
    # Preset 8 cycles at vpre_s (234.8 ps, error -77.7 ps), 3 cycles of release latency with trial high,
    # then 77.7 * (1 - 2g)^n < 15 needs n = 10.
    loop = Loop(model(), FREQUENCY, 25, 0, split_edges=False)
    assert lock_cycles(loop) == 21


def test_relock_after_a_hold_with_leakage():
    # Band 0 locks at 0.325 V for T = 270 ps. 10 nA for 10 us on 1 pF raises vctrl by 0.1 V, still inside
    # vth_hi, and gives 40 ps of error. Trial low compares from the third spine edge, and 40 * 0.84^n < 15
    # needs n = 6 more.
    assert relock_cycles(model(leakage=10e-9), 1 / 270e-12, 10e-6, band=0, split_edges=False) == 8
    assert relock_cycles(model(), 1 / 270e-12, 10e-6, band=0, split_edges=False) == 0


def test_gain_of_a_linear_transfer():
    assert gain(model(), 0, FREQUENCY, 0.2) == pytest.approx(G)
    # band 1: 0.5 ps/mV, and the segment through zero takes the larger of 0.5 and 0.75 of the currents
    assert gain(model(), 1, FREQUENCY, 0.2) == pytest.approx(0.5e-9 * 2 * PUMP * 0.75 / 2e-12)


@pytest.mark.parametrize("charges", [[-30e-15, -10e-15, 0.0, 12e-15, 32e-15], [-32e-15, -12e-15, 0.0, 10e-15, 30e-15]])
def test_gain_takes_the_largest_slope_in_both_orders(charges):
    corner = model(transfer_error=[-100e-12, -20e-12, 0.0, 20e-12, 100e-12], transfer_charge=charges)
    assert gain(corner, 0, FREQUENCY, 0.2) == pytest.approx(LINE_GAIN * 0.6e-3 / 2e-12)


def test_dual_edge_gain_sees_the_steep_line_below_the_window():
    steep = [[600e-12, 400e-12, 300e-12, 160e-12], [700e-12, 500e-12, 400e-12, 260e-12]]
    corner = model(vctrl=[0.0, 0.1, 0.35, 0.7], delay=steep)
    assert dual_edge_gain_max(corner) == pytest.approx(2 * 2e-9 * 2 * PUMP / 2e-12)

    # a steep segment wholly above vth_hi (0.448 V) is out of a trial's reach
    above = [[400e-12, 340e-12, 300e-12, 60e-12], [420e-12, 360e-12, 320e-12, 80e-12]]
    corner = model(vctrl=[0.0, 0.3, 0.5, 0.7], delay=above)
    assert dual_edge_gain_max(corner) == pytest.approx(2 * 0.2e-9 * 2 * PUMP / 2e-12)


def test_band_search_keeps_the_lock_point_off_the_long_edge():
    # Band 0 reaches 272 ps at the vth_lm trip point (0.320 V) and 286 ps at vth_lo's (0.285 V).
    corner = model()
    assert band_for(corner, 1 / 270e-12) == 0
    assert band_for(corner, 1 / 280e-12) == 1
    assert band_for(corner, 1 / 230e-12) is None
    assert band_for(corner, 1 / 330e-12) is None


# parameters

def test_block_parameters_survive_json(tmp_path):
    data = fields()
    data["delay"] = [[400e-12, math.nan, 120e-12], [450e-12, 275e-12, 100e-12]]
    corner = CornerModel({25.0: BlockParams(**data)}, corner_temp=25.0)
    corner.to_json(tmp_path / "corner.json")
    again = CornerModel.from_json(tmp_path / "corner.json")
    assert again.corner_temp == 25.0
    assert math.isnan(again.params[0].delay[0][1])
    assert again.params[0].to_dict() == corner.params[0].to_dict()


def test_lost_edges_give_no_error_and_pump_up():
    data = fields(delay=[[400e-12, math.nan, math.nan, 120e-12], [450e-12, 400e-12, 275e-12, 100e-12]],
                  vctrl=[0.0, 0.05, 0.35, 0.7])
    loop = Loop(CornerModel({25.0: BlockParams(**data)}), FREQUENCY, 25, 0, vctrl=0.2, split_edges=False)
    first = hold(loop, RELEASE_CYCLES[1], pump_en=1, arm=1, trial=1)
    assert math.isnan(first.error) and first.in_coarse == 0 and loop.vctrl == 0.2
    hold(loop, pump_en=1, arm=1, trial=1)
    assert loop.vctrl == pytest.approx(0.2 + PUMP * PERIOD / 1e-12)


@pytest.mark.parametrize("change", [
    {"vctrl": [0.0, 0.5, 0.4]},
    {"transfer_error": [0.0, -1e-12, 1e-12]},
    {"transfer_charge": [-1e-15, math.nan, 1e-15]},
    {"transfer_charge": [1e-15, 2e-15, 3e-15]},
    {"i_up": [PUMP, math.nan]},
    {"i_dn": [PUMP]},
    {"delay": [[400e-12, 300e-12], [450e-12, 275e-12, 100e-12]]},
    {"delay": [[400e-12, -1e-12, 120e-12], [450e-12, 275e-12, 100e-12]]},
    {"c_lf": 0.0},
    {"leakage": math.inf},
    {"levels": {"vth_hi": 0.448, "vth_lo": 0.28, "vth_lm": 0.315, "vpre_s": 0.413}},
    {"levels": {"vth_hi": 0.448, "vth_lo": 0.35, "vth_lm": 0.315, "vpre_s": 0.413, "vpre_l": 0.315, "vpre_m": 0.364}},
    {"levels": {"vth_hi": 0.75, "vth_lo": 0.28, "vth_lm": 0.315, "vpre_s": 0.413, "vpre_l": 0.315, "vpre_m": 0.364}},
    {"levels": {"vth_hi": 0.448, "vth_lo": 0.28, "vth_lm": 0.315, "vpre_s": -0.1, "vpre_l": 0.315, "vpre_m": 0.364}},
    {"levels": {"vth_hi": 0.448, "vth_lo": 0.28, "vth_lm": 0.315, "vpre_s": 0.413, "vpre_l": 0.315, "vpre_m": 0.8}},
    {"coarse_window": 10e-12},
    {"transfer_band": 2},
    {"static_error": "4 ps"},
])
def test_garbled_block_parameters_fail(change):
    with pytest.raises(ModelError):
        BlockParams(**fields(**change))


def test_missing_or_unknown_field_fails():
    data = fields()
    del data["c_lf"]
    with pytest.raises(ModelError, match="c_lf"):
        BlockParams.from_dict(data)
    with pytest.raises(ModelError, match="c_lfx"):
        BlockParams.from_dict(dict(fields(), c_lfx=1e-12))


def test_corner_model_refuses_mislabelled_temperatures(tmp_path):
    params = BlockParams(**fields(temp=25.0))
    with pytest.raises(ModelError):
        CornerModel({105.0: params})
    with pytest.raises(ModelError):
        CornerModel({})
    (tmp_path / "broken.json").write_text("{\"params\": [")
    with pytest.raises(ModelError):
        CornerModel.from_json(tmp_path / "broken.json")
    with pytest.raises(ModelError):
        CornerModel.from_json(tmp_path / "absent.json")


def test_loop_refuses_a_bad_band():
    with pytest.raises(ModelError):
        Loop(model(), FREQUENCY, 25, 2)
    loop = Loop(model(), FREQUENCY, 25, 0)
    with pytest.raises(ModelError):
        loop.step(-1, 0, 0, 0, 0, 0, 1)


# typed tables

def test_typed_table_gives_the_typed_band_ends():
    corner = corner_from_table(TABLE)
    assert corner.temps == [0.0, 25.0, 105.0] and corner.corner_temp == 25.0
    for temp in corner.temps:
        loop = Loop(corner, FREQUENCY, temp, 0)
        for band in (0, 7):
            short = TABLE["short_ps"][int(temp)][band] * 1e-12
            long = TABLE["long_ps"][int(temp)][band] * 1e-12
            assert loop.line_delay(band, 0.59 * 0.7) == pytest.approx(short)
            assert loop.line_delay(band, 0.40 * 0.7) == pytest.approx(long)
    params = corner.at(25.0)
    assert params.i_up[7] == pytest.approx(118e-6) and params.leakage == pytest.approx(1e-9)
    assert params.comparator_offset["lm"] == pytest.approx(0.3e-3)
    assert params.levels["vth_hi"] == pytest.approx(0.448) and params.levels["vpre_l"] == pytest.approx(0.315)


def test_typed_table_loop_locks_and_relocks():
    corner = corner_from_table(TABLE)
    for frequency in (2.0e9, 2.6e9, 3.2e9):
        band = band_for(corner, frequency)
        cycles = lock_cycles(Loop(corner, frequency, 25, band))
        relock = relock_cycles(corner, frequency, 10e-6)
        print(f"{frequency / 1e9:.1f} GHz: band {band}, lock {cycles} cycles, relock {relock} cycles")
        assert band is not None and cycles is not None and cycles <= 32 and relock <= 8


def test_typed_table_accepts_text_temperatures():
    table = copy.deepcopy(TABLE)
    table["short_ps"] = {str(temp): row for temp, row in table["short_ps"].items()}
    table["long_ps"] = {str(temp): row for temp, row in table["long_ps"].items()}
    assert corner_from_table(table).temps == [0.0, 25.0, 105.0]


@pytest.mark.parametrize("garble", ["missing", "unknown", "short", "nan", "temps", "levels", "volts", "corner_temp"])
def test_garbled_typed_table_fails(garble):
    table = copy.deepcopy(TABLE)
    if garble == "missing":
        del table["c_lf_pf"]
    elif garble == "unknown":
        table["c_lf_nf"] = 1
    elif garble == "short":
        table["long_ps"][25][3] = table["short_ps"][25][3]
    elif garble == "nan":
        table["pump_ua"][2] = math.nan
    elif garble == "temps":
        del table["long_ps"][105]
    elif garble == "levels":
        del table["levels"]["vth_lm"]
    elif garble == "volts":
        table["levels"]["vth_hi"] = 1.2
    else:
        table["temp"] = 50
    with pytest.raises(ModelError):
        corner_from_table(table)


def test_lock_point_solves_the_line_for_t_plus_static_error():
    band, vctrl = lock_point(model(static_error=5e-12), 1 / 300e-12, band=0)
    assert band == 0 and vctrl == pytest.approx((400e-12 - 305e-12) / LINE_GAIN)
    assert lock_point(model(), 1 / 100e-12, band=0) == (0, None)


def test_relock_refreshes_a_vctrl_that_left_the_window():
    # Band 0 locks at 0.4 V for T = 240 ps. 40 nA for 10 us on 1 pF lowers vctrl below vth_lo, so it is
    # preset at vpre_l (0.315 V, 274 ps) before release, 34 ps late. Two spine edges pass before trial low
    # compares, and 34 * 0.84^n < 15 needs n = 5 more.
    assert relock_cycles(model(leakage=-40e-9), 1 / 240e-12, 10e-6, band=0, split_edges=False) == 7
