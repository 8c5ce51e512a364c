"""Closed loop on transistors at 3.2 GHz"""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import (MeasureError, average_power, crossings, lock_cycle, phase_errors,  # noqa: E402
                     read_wrdata, worst_error)
from spicerun import Setup, SimulationError  # noqa: E402

FREQUENCY = 3.2e9
PERIOD = 1 / FREQUENCY
EDGE = 15e-12
LOGIC_EDGE = 20e-12
SPINE_LOAD = 100e-15
BANDS = 8
LOCK_LIMIT = 15e-12
STEP_CYCLE = 50
END_CYCLE = 80
STEP_UI = 0.1

# logic stand-in timing
PRESET_ON = 0.2e-9
PRESET_OFF = 2.7e-9
ARM_AT = 2.9e-9
FIRST_EDGE = 0.1e-9
SUPPLY_RAMP = 50e-12

# The divider taps carry 1 pF and take about 0.4 us to settle from power-up, which the
# sequencer waits out. The runs start them at their divider levels instead.
# The line is measured on a slow clock, late enough that the floating band plates have settled.
SLOW = 1.0e-9
SLOW_START = 0.2e-9
SLOW_EDGE = 3

TAPS = {"vth_hi": 0.64, "vpre_s": 0.59, "vpre_l": 0.45, "vth_lo": 0.40}


def bits(band):
    return [(band >> position) & 1 for position in range(3)]


def line_deck(setup):
    """Sixteen open paths, rx to rx through the line and the spine driver, at the start level and the long-delay edge."""
    lines = [f"Vdd vdd 0 pwl(0 0 {SUPPLY_RAMP} {{vdd}})", "Xbias nbias pbias vpre_s vpre_l vth_hi vth_lo vth_lm vdd 0 bias",
             "Cn nbias 0 1f", "Cp pbias 0 1f"]
    lines.append(".ic " + " ".join(f"v({tap})={share * setup.vdd:.4f}" for tap, share in TAPS.items()))
    for level in ("vpre_s", "vth_lo"):
        for band in range(BANDS):
            name = f"{level}_{band}"
            code = " ".join("vdd" if bit else "0" for bit in bits(band))
            lines += [
                f"Vin_{name} src_{name} 0 pulse(0 {{vdd}} {SLOW_START} {EDGE} {EDGE} {SLOW / 2 - EDGE} {SLOW})",
                f"Rin_{name} src_{name} in_{name} 50",
                f"Xrx_{name} in_{name} ref_{name} vdd 0 rx",
                f"Xline_{name} ref_{name} line_{name} {level} {code} vdd 0 vcdl",
                f"Xbuf_{name} line_{name} vdd spine_{name} gate_on_{name} vdd 0 obuf",
                f"Cspine_{name} spine_{name} 0 {SPINE_LOAD}",
                f"Xfb_{name} spine_{name} fb_{name} vdd 0 rx",
            ]
    # Count edges from just before the measured one, since start-up can add a stray edge.
    window = SLOW_START + SLOW * (SLOW_EDGE - 1) - 0.05 * SLOW
    lines += [".control", "set num_threads=1", f"tran 2p {window + SLOW:.4g} 0 2p uic"]
    for level in ("vpre_s", "vth_lo"):
        for band in range(BANDS):
            name = f"{level}_{band}"
            lines.append(f"meas tran d_{name} trig v(ref_{name}) val={setup.vdd / 2} td={window:.4g} rise=1 "
                         f"targ v(fb_{name}) val={setup.vdd / 2} td={window:.4g} rise=1")
    lines.append(".endc")
    return "\n".join(lines)


def read_delays(text):
    delays = {}
    for line in text.split("\n"):
        words = line.split()
        if len(words) >= 3 and words[0].startswith("d_") and words[1] == "=":
            delays[words[0][2:]] = float(words[2])
    return delays


def choose_band(delays):
    """The first band, from the fastest, that starts below T at the preset and reaches past T at the long-delay edge.

    A delay missing at the long-delay edge lies beyond the measured window, so past T. A band with no
    delay at the preset can't be started.
    """
    for band in range(BANDS):
        short, long = delays.get(f"vpre_s_{band}"), delays.get(f"vth_lo_{band}", float("inf"))
        if short is not None and short < PERIOD < long:
            return band
    return None


def reference_edges():
    """Rising edge times at the source, with the phase step from cycle STEP_CYCLE after the arm."""
    first = int(np.ceil((ARM_AT - FIRST_EDGE) / PERIOD))
    count = first + END_CYCLE + 2
    edges = FIRST_EDGE + PERIOD * np.arange(count)
    edges[first + STEP_CYCLE:] += STEP_UI * PERIOD
    return edges, first


def reference_pwl(edges, vdd):
    points = [(0.0, 0.0)]
    for rise in edges:
        fall = rise + PERIOD / 2
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd), (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)]
    return " ".join(f"{time:.6e} {level:.4f}" for time, level in points)


def logic_pwl(start, stop, vdd):
    points = [(0.0, 0.0), (start, 0.0), (start + LOGIC_EDGE, vdd)]
    if stop is not None:
        points += [(stop, vdd), (stop + LOGIC_EDGE, 0.0)]
    return " ".join(f"{time:.6e} {level:.4f}" for time, level in points)


def loop_deck(setup, band, edges, stop, data):
    vdd = setup.vdd
    code = bits(band)
    # The run starts from zero with the supply ramped, because the operating point of the whole
    # deck, dynamic latches and all, does not converge.
    lines = [
        f"Vdd vdd 0 pwl(0 0 {SUPPLY_RAMP} {{vdd}})",
        f"Vref src 0 pwl({reference_pwl(edges, vdd)})",
        "Rref src ref_in 50",
        "Xdut ref_in spine b0 b1 b2 pre_s pre_l pump_en arm trial spine_en clk_div win_hi win_lo in_fine in_coarse ref_ok vdd 0 deskew_analog",
        f"Cspine spine 0 {SPINE_LOAD}",
        ".ic " + " ".join(f"v(xdut.{tap})={share * vdd:.4f}" for tap, share in TAPS.items()),
    ]

    # logic outputs, from sources with real edges through a gate's output resistance
    drives = {f"b{position}": f"dc {vdd * bit}" for position, bit in enumerate(code)}
    drives |= {"pre_s": f"pwl({logic_pwl(PRESET_ON, PRESET_OFF, vdd)})", "pre_l": "dc 0",
               "pump_en": f"pwl({logic_pwl(ARM_AT, None, vdd)})", "arm": f"pwl({logic_pwl(ARM_AT, None, vdd)})",
               "trial": f"dc {vdd}",
               "spine_en": f"dc {vdd}"}
    for node, value in drives.items():
        lines += [f"V{node} drive_{node} 0 {value}", f"R{node} drive_{node} {node} 1k"]

    # logic inputs, one flop each
    for node in ("clk_div", "win_hi", "win_lo", "in_fine", "in_coarse", "ref_ok"):
        lines.append(f"Cload_{node} {node} 0 0.5f")

    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save v(xdut.ref) v(xdut.fb) v(xdut.vctrl) v(spine) i(vdd)",
              f"tran 1p {stop:.6e} 0 1p uic",
              f"wrdata {data} v(xdut.ref) v(xdut.fb) v(xdut.vctrl) v(spine) i(vdd)", ".endc"]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Lock the whole transistor deck at 3.2 GHz from the preset.")
    parser.add_argument("--corner", default="tt", help="corner for a hand run (signoff sets its own)")
    parser.add_argument("--folder", help="run folder for a hand run")
    args = parser.parse_args()
    setup = Setup(args.folder, args.corner)
    print(f"loop bench at {setup.corner}, {setup.vdd} V, {setup.temp} C, in {setup.folder}")

    # measure the line
    print("measuring the line in every band")
    text = setup.run("line", "line delay per band", line_deck(setup))
    cpu = setup.cpu_seconds
    delays = read_delays(text)
    for band in range(BANDS):
        short, long = (delays.get(f"{level}_{band}") for level in ("vpre_s", "vth_lo"))
        words = [f"{value * 1e12:.1f} ps" if value is not None else "no edge" for value in (short, long)]
        print(f"  band {band}: {words[0]} at the preset, {words[1]} at the long-delay edge")
    band = choose_band(delays)
    if band is None:
        print("no band brackets T, so the loop can't start")
        return 1
    print(f"band {band} brackets T")

    # close the loop
    edges, first = reference_edges()
    stop = edges[first + END_CYCLE] + PERIOD / 2
    data = setup.folder / "loop.data"
    print(f"running the closed loop to {stop * 1e9:.2f} ns")
    setup.run("loop", "closed loop at 3.2 GHz", loop_deck(setup, band, edges, stop, data))
    cpu += setup.cpu_seconds

    # measure the loop
    columns = read_wrdata(data, ["v(xdut.ref)", "v(xdut.fb)", "v(xdut.vctrl)", "i(vdd)"])
    time = columns["time"]
    half = setup.vdd / 2
    ref_edges = crossings(time, columns["v(xdut.ref)"], half, "rise")
    fb_edges = crossings(time, columns["v(xdut.fb)"], half, "rise")
    arm_edge = edges[first]
    ref_edges = ref_edges[ref_edges > arm_edge][:END_CYCLE]
    if ref_edges.size < END_CYCLE:
        raise MeasureError(f"only {ref_edges.size} reference edges after the arm")
    errors = phase_errors(ref_edges, fb_edges, PERIOD)
    vctrl = np.interp(ref_edges, time, columns["v(xdut.vctrl)"])
    with open(setup.folder / "loop_errors.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle", "time_s", "error_s", "vctrl_v"])
        writer.writerows([number, f"{edge:.6e}", f"{error:.6e}", f"{level:.5f}"]
                         for number, (edge, error, level) in enumerate(zip(ref_edges, errors, vctrl)))

    locked = lock_cycle(errors[:STEP_CYCLE], LOCK_LIMIT)
    if locked is None:
        print(f"no lock before the step; last error {errors[STEP_CYCLE - 1] * 1e12:.1f} ps")
        return 1
    settled = worst_error(errors[locked:STEP_CYCLE])
    power = average_power(time, -columns["i(vdd)"], setup.vdd, ref_edges[STEP_CYCLE - 10], ref_edges[STEP_CYCLE])
    after = lock_cycle(errors[STEP_CYCLE:], LOCK_LIMIT)

    print(f"band = {band}")
    print(f"lock_cycles = {locked}")
    print(f"settled_error_ps = {settled * 1e12:.3f}")
    print(f"step_peak_ps = {np.nanmax(np.abs(errors[STEP_CYCLE:])) * 1e12:.3f}")
    if after is not None:
        print(f"relock_after_step_cycles = {after}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, MeasureError) as error:
        print(f"loop bench stopped: {error}")
        sys.exit(1)
