"""Impulse sensitivity, noise parts, loop shaping and integration of the noise bench"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import noise  # noqa: E402
import plot_noise  # noqa: E402
from measure import MeasureError  # noqa: E402

PS = 1e-12
T = noise.PERIOD
VDD = 0.7


def square(time, rises, falls, width=10 * PS):
    """A clock wave with linear edges of the given width, centred on the edge times."""
    wave = np.zeros_like(time)
    for rise in rises:
        wave += np.clip((time - rise) / width + 0.5, 0, 1)
    for fall in falls:
        wave -= np.clip((time - fall) / width + 0.5, 0, 1)
    return VDD * wave


def test_flatten_maps_ports_and_prefixes_inner_nodes():
    cells = "\n".join([".subckt inv in out vdd vss", "Np out in vdd vdd pmos_rvt l=20n nfin=2 $ pull-up",
                       "Nn out in foot vss nmos_rvt l=20n nfin=2", "Cw foot vss {cwire}", ".ends"])
    lines = noise.flatten(cells, "inv", "s1", {"in": "a", "out": "b", "vdd": "vdd", "vss": "0"})
    assert lines == ["Ns1_p b a vdd vdd pmos_rvt l=20n nfin=2", "Ns1_n b a s1_foot 0 nmos_rvt l=20n nfin=2",
                     "Cs1_w s1_foot 0 {cwire}"]
    with pytest.raises(noise.NoiseError):
        noise.flatten(cells, "inv", "s1", {"in": "a", "vdd": "vdd", "vss": "0"})
    with pytest.raises(noise.NoiseError):
        noise.flatten(cells.replace("Cw foot", "Xw foot"), "inv", "s1", {"in": "a", "out": "b", "vdd": "vdd", "vss": "0"})


def test_noise_devices_follow_the_stack_and_hold_the_gates():
    lines = ["Ns4_up n4 n3 vdd vdd pmos", "Ns4_dn n4 n3 s4_foot 0 nmos", "Ns4_starve s4_foot vctrl 0 0 nmos",
             "Ns5_up n5 n4 vdd vdd pmos"]
    chosen, held, free = noise.noise_devices(lines, "n4")
    assert sorted(device[0] for device in chosen) == ["Ns4_dn", "Ns4_starve", "Ns4_up"]
    assert held == ["n3", "vctrl"]
    assert free == {"s4_foot"}
    with pytest.raises(noise.NoiseError):
        noise.noise_devices(lines + ["Nodd n4 nowhere vdd vdd pmos"], "n4")
    with pytest.raises(noise.NoiseError):
        noise.noise_devices(lines, "n9")


def test_wave_edges_count_back_from_the_last_crossing():
    cycles = 10
    time = np.linspace(0, noise.stop_time(cycles), 40001)
    rises = noise.QUIET + T * np.arange(3, cycles) + 50 * PS
    edges = noise.wave_edges(time, square(time, rises, rises + T / 2), VDD / 2, "rise", cycles, first=3)
    assert np.all(np.isnan(edges[:3]))
    assert edges[3:] == pytest.approx(rises, abs=0.01 * PS)
    late = rises.copy()
    late[5] += T / 3
    with pytest.raises(MeasureError):
        noise.wave_edges(time, square(time, late, rises + T / 2), VDD / 2, "rise", cycles, first=3)


def test_edge_shifts_remove_a_drifting_baseline():
    waves = np.arange(12)
    edges = 100 * PS + waves * T + 0.02 * PS * waves ** 1.5
    kicked = [7, 9]
    edges[7] += 0.3 * PS
    edges[9] -= 0.1 * PS
    quiet = [number for number in range(4, 12) if number not in kicked]
    assert noise.edge_shifts(edges, kicked, quiet) == pytest.approx([0.3 * PS, -0.1 * PS], abs=0.02 * PS)
    with pytest.raises(MeasureError):
        noise.edge_shifts(edges, [3], quiet)
    with pytest.raises(MeasureError):
        noise.edge_shifts(edges, kicked, [5])


def test_isf_from_synthetic_edge_shifts():
    spans = {(node.name, wave): (0.0, np.array([-5 * PS, 0.0, 5 * PS])) for node in noise.NODES for wave in noise.WAVES}
    kicks, table, cycles = noise.schedule(spans, noise.WARM, ["n4"], doubled=["n4"])
    time = np.linspace(0, noise.stop_time(cycles), 200001)
    rises = noise.QUIET + T * np.arange(cycles) + 200 * PS
    falls = rises + T / 2

    # Gamma of n4: 2, 4 and 1 ps/fC at the three offsets on the rising wave, minus that on the falling one
    known = {-5 * PS: 2e3, 0.0: 4e3, 5 * PS: 1e3}
    for number, wave, name, offset, charge in table:
        sign = 1 if wave == "rise" else -1
        target = rises if wave == "rise" else falls
        target[number] += sign * known[offset] * charge
    columns = {"time": time, "v(spine)": square(time, rises, falls), "v(ref)": square(time, rises - 150 * PS, falls - 150 * PS),
               "v(fb)": square(time, rises + 20 * PS, falls + 20 * PS)}
    isf, doubled, floor = noise.isf_table(columns, VDD, cycles, table)
    assert isf["n4", "rise"][:, 1] == pytest.approx([2e3, 4e3, 1e3], rel=0.02)
    assert isf["n4", "fall"][:, 1] == pytest.approx([-2e3, -4e3, -1e3], rel=0.02)
    assert isf["n4", "rise"][:, 0] == pytest.approx([-5 * PS, 0.0, 5 * PS])
    ratios = noise.linearity(isf, doubled)
    assert ratios["n4", "rise"] == pytest.approx(2.0, rel=0.02)
    assert floor < 0.01 * PS


def test_schedule_shares_waves_between_fb_and_the_path_only():
    offsets = np.array([-5 * PS, 0.0, 5 * PS])
    spans = {(node.name, wave): (0.0, offsets) for node in noise.NODES for wave in noise.WAVES}
    kicks, table, cycles = noise.schedule(spans, noise.WARM, ["rr_mid", "ref", "n4", "n5", "fb"], doubled=["n4"])
    assert len(table) == 2 * (5 * 3 + 2)
    seen = {}
    for number, wave, name, *_ in table:
        seen.setdefault((number, wave), []).append(noise.NODE_BY_NAME[name].seen_at)
    assert all(len(edges) <= 2 and edges.count("fb") <= 1 for edges in seen.values())
    assert all(not {"ref", "spine"} <= set(edges) for edges in seen.values())
    assert sum("fb" in edges and len(edges) == 2 for edges in seen.values()) == 2 * 3
    assert len({number for number, *_ in table}) == 14
    assert cycles == noise.kick_wave(14) + 2
    assert sum(len(pulses) for pulses in kicks.values()) == len(table)


def test_isf_takes_the_earlier_edge_off_a_shared_wave():
    spans = {(node.name, wave): (0.0, np.array([-5 * PS, 0.0, 5 * PS])) for node in noise.NODES
             for wave in noise.WAVES}
    spans |= {("ref", wave): (0.0, np.array([-5 * PS, 0.0])) for wave in noise.WAVES}
    kicks, table, cycles = noise.schedule(spans, noise.WARM, ["ref", "n4", "fb"])
    time = np.linspace(0, noise.stop_time(cycles), 200001)
    base = noise.QUIET + T * np.arange(cycles) + 100 * PS
    ref = {"rise": base.copy(), "fall": base + T / 2}
    spine = {"rise": base + 150 * PS, "fall": base + T / 2 + 150 * PS}
    fb = {"rise": base + 170 * PS, "fall": base + T / 2 + 170 * PS}

    # Gamma of 3, 1 and 2 ps/fC on ref, n4 and fb at every offset, each shift passed on downstream
    known = {"ref": 3e3, "n4": 1e3, "fb": 2e3}
    shared = set()
    for number, wave, name, offset, charge in table:
        shift = known[name] * charge * (1 if wave == "rise" else -1)
        for edges in {"ref": (ref, spine, fb), "n4": (spine, fb), "fb": (fb,)}[name]:
            edges[wave][number] += shift
        shared.add((number, wave, noise.NODE_BY_NAME[name].seen_at))

    # a wave without a ref kick whose ref edge moves alone must not move n4's reading
    lone = max(number for number, wave, seen in shared if seen == "spine")
    assert (lone, "rise", "ref") not in shared
    ref["rise"][lone] += 0.05 * PS
    columns = {"time": time, "v(ref)": square(time, ref["rise"], ref["fall"]),
               "v(spine)": square(time, spine["rise"], spine["fall"]), "v(fb)": square(time, fb["rise"], fb["fall"])}
    isf, _, _ = noise.isf_table(columns, VDD, cycles, table)
    for name, gamma in known.items():
        assert isf[name, "rise"][:, 1] == pytest.approx(gamma, rel=0.02)
        assert isf[name, "fall"][:, 1] == pytest.approx(-gamma, rel=0.02)


def test_linearity_sees_a_shift_that_did_not_double():
    offsets = np.array([0.0, 1.0, 2.0])
    isf = {("n4", "rise"): np.column_stack([offsets, [1.0, 3.0, 2.0]])}
    doubled = {("n4", "rise"): np.column_stack([offsets, [0.75, 2.25, 1.5]])}
    assert noise.linearity(isf, doubled)["n4", "rise"] == pytest.approx(1.5)
    with pytest.raises(MeasureError):
        noise.linearity(isf, {("n4", "rise"): np.column_stack([offsets + 1, [1.0, 3.0, 2.0]])})
    with pytest.raises(MeasureError):
        noise.linearity({("n4", "rise"): np.column_stack([offsets, [0.0, 0.0, 0.0]])}, doubled)


def test_timing_psd_of_a_flat_isf():
    offsets = np.linspace(0, 20 * PS, 21)
    gamma = np.full(21, 3e3)
    white = np.full(21, 2e-24)
    flicker = np.full(21, 5e-17)
    level, slope = noise.timing_psd(offsets, gamma, white, flicker)
    assert level == pytest.approx(T * 9e6 * 2e-24 * 20 * PS)
    assert slope == pytest.approx((3e3 * math.sqrt(5e-17) * 20 * PS) ** 2)

    # the flat level over 0 to F/2 holds the variance of one edge, half the integral of Gamma^2 S
    assert level * noise.FREQUENCY / 2 == pytest.approx(0.5 * 9e6 * 2e-24 * 20 * PS)
    with pytest.raises(MeasureError):
        noise.timing_psd(offsets, gamma, -white, flicker)
    with pytest.raises(MeasureError):
        noise.timing_psd(offsets[::-1], gamma, white, flicker)
    with pytest.raises(MeasureError):
        noise.timing_psd(offsets[:5], gamma, white, flicker)


def test_integration_of_a_white_psd_over_the_band():
    grid = noise.offset_grid()
    assert grid[0] == pytest.approx(1e6)
    assert grid[-1] == pytest.approx(1.6e9)
    assert noise.integrate(grid, np.full(grid.size, 1e-30)) == pytest.approx(1e-30 * (1.6e9 - 1e6), rel=1e-9)
    flicker = noise.integrate(grid, 1e-20 / grid)
    assert flicker == pytest.approx(1e-20 * math.log(1.6e9 / 1e6), rel=1e-3)
    with pytest.raises(MeasureError):
        noise.integrate(grid[5:], np.full(grid.size - 5, 1e-30))
    with pytest.raises(MeasureError):
        noise.integrate(grid, np.full(grid.size, -1e-30))
    with pytest.raises(MeasureError):
        noise.integrate(grid, np.full(grid.size - 1, 1e-30))


def test_phase_noise_and_jitter_agree():
    # -140 dBc/Hz flat over 1.6 GHz is 2e-14 * 1.6e9 rad^2, 0.2813 ps rms at 3.2 GHz
    psd = 2 * 10 ** (-14) / (2 * math.pi * noise.FREQUENCY) ** 2
    assert noise.phase_noise_dbc(np.array([psd])) == pytest.approx([-140.0])
    assert math.sqrt(noise.integrate([1e6, 1.6e9], [psd, psd])) / PS == pytest.approx(0.2813, abs=0.001)
    with pytest.raises(MeasureError):
        noise.phase_noise_dbc(np.array([0.0]))


def test_loop_corner_near_g_f_over_pi():
    gain = 0.02
    corner = gain * noise.FREQUENCY / math.pi
    assert abs(noise.loop_response(1.0, gain)) == pytest.approx(1.0, abs=1e-6)
    assert abs(noise.loop_response(corner, gain)) ** 2 == pytest.approx(0.5, abs=0.02)
    assert noise.loop_bandwidth(gain) == pytest.approx(corner, rel=0.03)
    assert noise.loop_bandwidth(0.16) > noise.loop_bandwidth(0.08)
    with pytest.raises(MeasureError):
        noise.loop_response(1e6, 1.2)
    with pytest.raises(MeasureError):
        noise.loop_response(1e6, 0.0)


def test_shaping_of_each_group():
    gain = 0.02
    low, high = 1e3, noise.FREQUENCY / 2
    same, other = noise.shaping("line", np.array([low, high]), gain)
    # below the corner the loop corrects the mean of the two edges, above it nothing
    assert same == pytest.approx([0.25, 1.0], abs=0.03)
    assert other == pytest.approx([0.25, 0.0], abs=0.03)
    same, other = noise.shaping("feedback", np.array([low, high]), gain)
    assert same == pytest.approx([0.25, 0.0], abs=0.03)
    same, other = noise.shaping("receiver", np.array([low, high]), gain)
    assert same == pytest.approx([1.0, 1.0], abs=0.05)
    assert other == pytest.approx([0.0, 0.0], abs=0.05)
    with pytest.raises(MeasureError):
        noise.shaping("nokit", np.array([low]), gain)


def test_control_noise_below_the_corner():
    gain, line_gain, capacitance = 0.1, 0.9e-9, 1.6e-12
    current = np.array([1e-22])
    psd = noise.control_psd(np.array([1e3]), gain, line_gain, capacitance, current)
    assert psd == pytest.approx((line_gain * T / (2 * gain * capacitance)) ** 2 * 1e-22, rel=1e-4)
    with pytest.raises(MeasureError):
        noise.control_psd(np.array([1e3]), gain, line_gain, 0.0, current)


def test_fit_of_white_and_flicker():
    frequencies = noise.spectrum_frequencies()
    assert frequencies == pytest.approx([1e6, 1e7, 1e8, 1e9])
    values = [3e-24 + 2e-17 / frequency for frequency in frequencies]
    assert noise.fit_psd(frequencies, values) == pytest.approx((3e-24, 2e-17), rel=1e-6)
    assert noise.fit_psd(frequencies, [4e-24] * 4) == pytest.approx((4e-24, 0.0), abs=1e-30)
    with pytest.raises(MeasureError):
        noise.fit_psd(frequencies, [1e-24, 1e-23, 1e-22, 1e-21])
    with pytest.raises(MeasureError):
        noise.fit_psd(frequencies, [1e-24, 0.0, 1e-24, 1e-24])
    with pytest.raises(MeasureError):
        noise.fit_psd(frequencies, [1e-24, math.nan, 1e-24, 1e-24])


def test_spectrum_between_and_past_its_points():
    measured, values = np.array([1e6, 1e7]), np.array([1e-20, 1e-22])
    assert noise.spectrum_at(np.array([1e6, math.sqrt(1e13), 1e7, 1e9]), measured, values) == pytest.approx(
        [1e-20, 1e-21, 1e-22, 1e-22])
    with pytest.raises(MeasureError):
        noise.spectrum_at(np.array([1e6]), measured, -values)


def test_budget_shares_and_the_worse_edge_in_both_orders():
    result = noise.budget({"line": (3 * PS) ** 2, "buffer": (4 * PS) ** 2})
    assert result["total_ps"] == pytest.approx(5.0)
    assert result["rms_ps"]["line"] == pytest.approx(3.0)
    assert result["share_pct"] == pytest.approx({"line": 36.0, "buffer": 64.0})
    small, large = noise.budget({"line": PS ** 2}), noise.budget({"line": (2 * PS) ** 2})
    assert noise.worst_edge({"rise": small, "fall": large}) == "fall"
    assert noise.worst_edge({"rise": large, "fall": small}) == "rise"
    with pytest.raises(MeasureError):
        noise.budget({"line": -PS ** 2})
    with pytest.raises(MeasureError):
        noise.budget({})
    with pytest.raises(MeasureError):
        noise.worst_edge({})


def test_plot_table_reads_and_refuses_a_garbled_file(tmp_path):
    good = tmp_path / "good.csv"
    good.write_text("offset_hz,line_dbc_hz,total_dbc_hz\n1e6,-120,-119\n1e7,-130,-128\n")
    table = plot_noise.read_table(good)
    assert table["offset_hz"] == [1e6, 1e7]
    assert table["total"] == [-119.0, -128.0]
    bad = tmp_path / "bad.csv"
    bad.write_text("offset_hz,line_dbc_hz\n1e6,-120\n1e7\n")
    with pytest.raises(ValueError):
        plot_noise.read_table(bad)
    empty = tmp_path / "empty.csv"
    empty.write_text("")
    with pytest.raises(ValueError):
        plot_noise.read_table(empty)
    with pytest.raises(OSError):
        plot_noise.read_table(tmp_path / "missing.csv")
