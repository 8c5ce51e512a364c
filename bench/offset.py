"""Static phase error with mismatch"""

import argparse
import copy
import re
import resource
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

BENCH = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCH))
import duty  # noqa: E402
import range as delay_range  # noqa: E402
from blocks import bits  # noqa: E402
from measure import MeasureError, crossings, read_wrdata  # noqa: E402
from mismatch import MismatchError, mismatch_settings, subckt  # noqa: E402
from spicerun import ROOT, Setup, SimulationError, write_whole  # noqa: E402
from transfer import charge_per_cycle, check_transfer  # noqa: E402

FAST = 3.2e9
BANDS = 8
EDGE = 15e-12
QUIET = 50e-12
LOGIC_OHMS = 1000

# Arm rises after QUIET, a tenth of a cycle ahead of the first reference edge, and the first latch
# takes it while that edge holds ref high. The release follows about two cycles later through the
# synchroniser and its release cells, so the charge of cycle two is read. Charges match those of
# a run armed a cycle later to 0.001 fC at ss. The next cycle's charge lies within 0.15 ps of it.
ARM_LEAD = 0.1
FIRST = 2
STEP = 2e-12

# The lock points lie at the two ends of the window that a search leaves.
ENDS = ("vth_lm", "vpre_s")

# The nominal transfer gives the zero and the slope. Each seed is then read at the nominal zero and
# again wherever its points so far place its zero, until that lies within NEAR of a point read.
NOMINAL_ERRORS = np.array([-6, -2, 2, 6]) * 1e-12
NEAR = 1e-12

# A badly matched pump flattens the transfer far from zero (a tenth of the nominal slope at 45 ps
# at ss), so a seed's own line is trusted down to a twentieth of the nominal slope.
SLOPE_RANGE = (0.05, 2.0)
ROUNDS = 8

# The pump part is read by a seeded pump and bias alone, which replay the nominal die's pump inputs
# from REPLAY_LEAD cycles before the read cycle, since those inputs rest until then. The waves are
# kept to REPLAY_TOLERANCE of vdd, and the nominal pump's replay must match its own die to
# REPLAY_MATCH of error at the nominal slope.
REPLAY_LEAD = 0.1
REPLAY_TOLERANCE = 0.002
REPLAY_MATCH = 0.1e-12

# Each part of a die takes its own draws, so that a part run alone has the draws it has in the die.
# The feedback receiver takes the draws of the duty bench's path of the same seed.
SEED_PARTS = {"det_pd": 10, "cp": 11, "bias": 12, "rx_ref": 13}
NOMINAL = {"det_pd": "det_pd", "cp": "cp", "bias": "bias", "rx_ref": "rx", "rx_fb": "rx"}
PARTS = {"pump": ("cp", "bias"), "detector": ("det_pd",), "receivers": ("rx_ref", "rx_fb")}

# The release latches are bistable with ref low, and the operating point converges only from
# their disarmed state.
DISARMED = {"xrelease.x1": 0, "xrelease.x1_n": 1, "xrelease.x1_b": 0, "xrelease.m1": 1, "xrelease.armed": 0,
            "xrelease.rel_f1": 1, "xrelease.kp": 0, "xrelease.rel_r1": 1, "xrelease.kn": 0, "xrelease.rel_f2": 1,
            "xrelease.kf": 0, "rst_pet": 1, "rst_net": 1}
CASE_NODE = re.compile(r"_c0(?=\.|$)")
NODES = ("ref", "fb", "up", "dn", "nbias", "pbias", "arm", "trial", "gate_on")


class OffsetError(ValueError):
    pass


# pump and bias instances

def pump_nets(case):
    """The nets of one case's pump and bias, by port name."""
    nets = {"up": f"up_{case}", "dn": f"dn_{case}", "en": "en", "vctrl": f"vctrl_{case}",
            "nbias": f"nbias_{case}", "pbias": f"pbias_{case}", "vpre_s": f"vps_{case}", "vpre_l": f"vpl_{case}",
            "vpre_m": f"vpm_{case}", "vth_hi": f"vhi_{case}", "vth_lo": f"vlo_{case}", "vth_lm": f"vlm_{case}", "vdd": "vdd", "vss": "0"}
    return nets | {f"b{position}": f"b{position}" for position in range(3)}


def instance(text, cell, name, nets, model=None):
    """An X line for subcircuit `cell` of the text, each port placed on its net by name.

    The pump and bias are connected by port name, so a change of their port order or of the pins
    that they share moves with the subcircuits.
    """
    ports = subckt(text, cell).split("\n")[0].split()[2:]
    missing = [port for port in ports if port not in nets]
    if missing:
        raise OffsetError(f"no net for port {', '.join(missing)} of {cell}")
    return " ".join([name, *(nets[port] for port in ports), model or cell])


# seeded copies

def cell_text(setup):
    parents = [(ROOT / "spice" / f"{name}.sp").read_text() for name in ("det_pd", *duty.PARENT_FILES)]
    return "\n".join([setup.cells, *parents])


def seeded_die(text, seed, sigma_vt):
    """Seeded detector, pump, bias and both receivers of one seed, and the names of the copies."""
    definitions, names = [], {}
    for part, number in SEED_PARTS.items():
        names[part] = f"{part}_s{seed}"
        cell = "rx" if part.startswith("rx") else part
        definitions += duty.seeded_tree(text, cell, [seed, number], sigma_vt, names[part])
    path, path_names = duty.seeded_path(text, seed, sigma_vt)
    names["rx_fb"] = path_names["rx_fb"]
    definitions.append(subckt(path, path_names["rx_fb"]))
    return "\n".join(definitions), names


def part_names(names, part):
    """The names of a die with only one part's copies seeded, the rest nominal."""
    return {key: names[key] if key in PARTS[part] else NOMINAL[key] for key in NOMINAL}


# deck

def start_time(frequency):
    """The first rising edge of the reference."""
    return QUIET + ARM_LEAD / frequency


def stop_time(frequency):
    return start_time(frequency) + (FIRST + 1) / frequency + EDGE


def detector_deck(text, cells, cases, frequency, band, vctrl, vdd, data, guesses="", operating_point=False,
                  nodes=()):
    """Both receivers, detector, pump and bias for every (names, error) case, vctrl held by a source in each.

    The run starts from an
    operating point with the pump enabled, so that its units run and anything that settles with them
    has settled before the arm. With operating_point set the deck writes every node over the first
    2 ps alone.
    """
    period = 1 / frequency
    start = start_time(frequency)
    width = period / 2 - EDGE
    lines = [cells, guesses, "Vdd vdd 0 {vdd}", "Ven en 0 {vdd}",
             f"Vref sr 0 pulse(0 {{vdd}} {start:.6e} {EDGE} {EDGE} {width:.6e} {period:.6e})",
             f"Varm sa 0 pwl(0 0 {QUIET:.6e} 0 {QUIET + EDGE:.6e} {{vdd}})",
             "Vtrial st 0 0", "Vgate sg 0 {vdd}"]
    lines += [f"Vb{position} b{position} 0 {{vdd*{bit}}}" for position, bit in enumerate(bits(band))]

    # one feedback source for each error
    errors = sorted({error for _, error in cases})
    for number, error in enumerate(errors):
        lines.append(f"Vfb{number} sf{number} 0 pulse(0 {{vdd}} {start + period + error:.6e} {EDGE} {EDGE} "
                     f"{width:.6e} {period:.6e})")

    # one die for each case
    for index, (names, error) in enumerate(cases):
        case = f"c{index}"
        nets = pump_nets(case)
        lines += [
            f"* case {case}, e = {error * 1e12:.3f} ps",
            f"Rr_{case} sr ri_{case} 50",
            f"Xrr_{case} ri_{case} ref_{case} vdd 0 {names['rx_ref']}",
            f"Rf_{case} sf{errors.index(error)} fi_{case} 50",
            f"Xrf_{case} fi_{case} fb_{case} vdd 0 {names['rx_fb']}",
            f"Ra_{case} sa arm_{case} {LOGIC_OHMS}",
            f"Rt_{case} st trial_{case} {LOGIC_OHMS}",
            f"Rg_{case} sg gate_on_{case} {LOGIC_OHMS}",
            f"Xdet_{case} ref_{case} fb_{case} arm_{case} trial_{case} gate_on_{case} up_{case} dn_{case} vdd 0 "
            f"{names['det_pd']}",
            instance(text, "bias", f"Xbias_{case}", nets, names["bias"]),
            instance(text, "cp", f"Xpump_{case}", nets, names["cp"]),
            f"Vq_{case} vctrl_{case} 0 {vctrl:.6f}",
        ]
        lines += [f"Cw_{node}_{case} {node}_{case} 0 {{cwire}}" for node in NODES]
        lines.append(".ic " + " ".join(f"v(xdet_{case}.{node})={share * vdd:.4f}" for node, share in DISARMED.items()))

    if operating_point:
        return "\n".join(lines + [".option method=trap rshunt=1e12", ".control", "set num_threads=1",
                                  "set wr_singlescale", "set wr_vecnames", "tran 1p 2p 0 1p", f"wrdata {data} all",
                                  ".endc"])
    stop = stop_time(frequency)
    vectors = " ".join([*(f"i(Vq_c{index})" for index in range(len(cases))), *nodes])
    lines += [".option method=trap rshunt=1e12", ".control", "set num_threads=1", "set wr_singlescale",
              "set wr_vecnames", f"save {vectors}", f"tran 1p {stop:.6e} 0 {STEP:g}", f"wrdata {data} {vectors}",
              ".endc"]
    return "\n".join(lines)


def guess_lines(values, count):
    """.nodeset lines for cases c0 to c<count-1> from the node voltages of case c0.

    The release latches keep their .ic, and the devices' inner nodes are left to the simulator.
    """
    held = {f"xdet_c0.{node}" for node in DISARMED}
    nodes = {name: value for name, value in values.items()
             if CASE_NODE.search(name) and "#" not in name and name not in held}
    if not nodes:
        raise OffsetError("the operating point holds no node of case c0")
    return "\n".join(".nodeset " + " ".join(f"v({CASE_NODE.sub(f'_c{index}', name)})={value:.6g}"
                                            for name, value in nodes.items()) for index in range(count))


def pump_guesses(values):
    """A .nodeset line for the pump and bias of case c0 alone."""
    nets = {net for port, net in pump_nets("c0").items() if net.endswith("_c0") and port not in ("up", "dn")}
    nodes = {name: value for name, value in values.items()
             if "#" not in name and (name.split(".")[0] in ("xpump_c0", "xbias_c0") or name in nets)}
    if not any(name.startswith("xpump_c0.") for name in nodes):
        raise OffsetError("the operating point holds no node of the pump of case c0")
    return ".nodeset " + " ".join(f"v({name})={value:.6g}" for name, value in nodes.items())


def node_values(path):
    """Every node voltage at time zero of a wrdata file of all vectors, by lower-case name."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            first = [float(word) for word in handle.readline().split()]
    except (OSError, ValueError) as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    if len(header) != len(first) or not header or first[0] != 0:
        raise MeasureError(f"{path}: {len(header)} names for {len(first)} values, or no row at time zero")
    return {name.lower().removeprefix("v(").removesuffix(")"): value
            for name, value in zip(header[1:], first[1:]) if not name.lower().startswith("i(")}


# pump replay

def corners(time, wave, tolerance):
    """The fewest samples of a wave whose straight lines stay within `tolerance` of every sample."""
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 2:
        raise MeasureError("time and wave must be equal one-dimensional arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))) or np.any(np.diff(time) <= 0):
        raise MeasureError("the wave has a value that is not a number or a time that does not rise")
    if not tolerance > 0:
        raise OffsetError("the tolerance must be positive")
    kept, anchor = [0], 0
    for index in range(2, time.size):
        span = slice(anchor + 1, index)
        share = (time[span] - time[anchor]) / (time[index] - time[anchor])
        if np.any(np.abs(wave[anchor] + share * (wave[index] - wave[anchor]) - wave[span]) > tolerance):
            anchor = index - 1
            kept.append(anchor)
    kept.append(time.size - 1)
    return time[kept], wave[kept]


def replay_source(name, net, time, wave):
    """A PWL source that plays a wave onto a net, eight points a line."""
    pairs = [f"{moment:.6e} {level:.5f}" for moment, level in zip(time, wave)]
    rows = [" ".join(pairs[start:start + 8]) for start in range(0, len(pairs), 8)]
    return "\n".join([f"{name} {net} 0 pwl(", *(f"+ {row}" for row in rows), "+ )"])


def replay_waves(columns, frequency, vdd):
    """The recorded pump inputs from just before the read cycle on, moved to start at QUIET.

    A replay starts from the pump's operating point, so the inputs must rest until then.
    """
    period = 1 / frequency
    begin = start_time(frequency) + (FIRST - REPLAY_LEAD) * period
    time = np.asarray(columns["time"], float)
    waves = {}
    for net in ("up", "dn"):
        wave = np.asarray(columns[f"v({net}_c0)"], float)
        before = time <= begin
        if not np.any(before) or time[-1] < begin + period:
            raise OffsetError(f"the recorded {net} does not cover the read cycle")
        if np.ptp(wave[before]) > vdd / 20:
            raise OffsetError(f"{net} moves before the read cycle, so a replay would miss it")
        after = time > begin
        moments = np.concatenate([[begin], time[after]]) - begin + QUIET
        levels = np.concatenate([[np.interp(begin, time, wave)], wave[after]])
        waves[net] = corners(np.concatenate([[0.0], moments]), np.concatenate([[levels[0]], levels]),
                             REPLAY_TOLERANCE * vdd)
    return waves


def replay_deck(text, cells, names, waves, frequency, band, vctrl, vdd, data, guesses=""):
    """One pump and bias whose inputs replay the recorded waves, vctrl held by a source."""
    period = 1 / frequency
    nets = pump_nets("c0")
    lines = [cells, guesses, "Vdd vdd 0 {vdd}", "Ven en 0 {vdd}"]
    lines += [f"Vb{position} b{position} 0 {{vdd*{bit}}}" for position, bit in enumerate(bits(band))]
    lines += [replay_source(f"V{net}", nets[net], *waves[net]) for net in ("up", "dn")]
    lines += [instance(text, "bias", "Xbias_c0", nets, names["bias"]),
              instance(text, "cp", "Xpump_c0", nets, names["cp"]),
              f"Vq_c0 vctrl_c0 0 {vctrl:.6f}"]
    lines += [f"Cw_{node}_c0 {node}_c0 0 {{cwire}}" for node in ("up", "dn", "nbias", "pbias")]
    stop = QUIET + (REPLAY_LEAD + 1) * period + EDGE
    lines += [".option method=trap rshunt=1e12", ".control", "set num_threads=1", "set wr_singlescale",
              "set wr_vecnames", "save i(Vq_c0)", f"tran 1p {stop:.6e} 0 {STEP:g}", f"wrdata {data} i(Vq_c0)",
              ".endc"]
    return "\n".join(lines)


# measurements

def sort_points(error, charge):
    error, charge = np.asarray(error, float), np.asarray(charge, float)
    if error.shape != charge.shape:
        raise MeasureError("error and charge must be equal arrays")
    order = np.argsort(error)
    return error[order], charge[order]


def transfer_slope(error, charge):
    """Least-squares slope of the charge against the error, which must rise."""
    error, charge = check_transfer(*sort_points(error, charge))
    slope = float(np.polyfit(error, charge, 1)[0])
    if not slope > 0:
        raise OffsetError("the charge does not rise with the error, so the pump inputs are swapped")
    return slope


def line_slope(error, charge, first, second):
    return float((charge[second] - charge[first]) / (error[second] - error[first]))


def seed_zero(error, charge, slope, near=NEAR, slope_range=SLOPE_RANGE):
    """The zero of one die from its points so far, as (zero, None), or (None, the next error to read).

    One point steps to the zero along the nominal slope. More points place it on the secant through
    the two points of least charge, and the zero is taken once it lies within `near` of a point read.
    Where the secant leaves the bracket of opposite charges, or its slope lies outside slope_range
    times the nominal slope, the line through the bracket, or else the nominal slope from the point
    of least charge, is used instead.
    """
    if not slope > 0:
        raise OffsetError("the nominal slope must be positive")
    if len(np.atleast_1d(error)) == 1:
        error, charge = np.atleast_1d(np.asarray(error, float)), np.atleast_1d(np.asarray(charge, float))
        if error.shape != charge.shape or not (np.isfinite(error[0]) and np.isfinite(charge[0])):
            raise MeasureError("one error needs one finite charge")
        return (float(error[0]), None) if charge[0] == 0 else (None, float(error[0] - charge[0] / slope))
    error, charge = check_transfer(*sort_points(error, charge))
    if np.any(charge == 0):
        return float(error[np.argmax(charge == 0)]), None

    # secant through the two points of least charge
    nearest = np.argsort(np.abs(charge))
    line = line_slope(error, charge, *nearest[:2])
    trusted = slope_range[0] * slope <= line <= slope_range[1] * slope
    zero = float(error[nearest[0]] - charge[nearest[0]] / line) if trusted else None

    # bracket nearest the least charge
    changes = np.nonzero(charge[:-1] * charge[1:] < 0)[0]
    if changes.size:
        low = int(min(changes, key=lambda index: min(abs(index - nearest[0]), abs(index + 1 - nearest[0]))))
        if charge[low + 1] < charge[low]:
            raise OffsetError("the charge falls through zero, so the pump inputs are swapped")
        if not (trusted and error[low] < zero < error[low + 1]):
            zero = float(error[low] - charge[low] / line_slope(error, charge, low, low + 1))
            trusted = True

    if not trusted:
        return None, float(error[nearest[0]] - charge[nearest[0]] / slope)
    if np.min(np.abs(error - zero)) <= near:
        return zero, None
    return None, zero


def static_errors(zeros, splits):
    """Worst edge of each seed: |zero| plus half the line's edge split, since the loop balances both edges.

    With the falling edge delayed by split against the rising one, the rising edge settles at
    zero - split/2 and the falling edge at zero + split/2.
    """
    zeros, splits = np.asarray(zeros, float), np.asarray(splits, float)
    if zeros.ndim != 1 or zeros.shape != splits.shape or zeros.size == 0:
        raise OffsetError("zeros and splits must be equal lists of one seed or more")
    if not (np.all(np.isfinite(zeros)) and np.all(np.isfinite(splits))):
        raise OffsetError("a zero or a split is not a number")
    return np.maximum(np.abs(zeros - splits / 2), np.abs(zeros + splits / 2))


def worst_abs(values):
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise OffsetError("no values, or one that is not a number")
    return float(np.max(np.abs(values)))


def lock_band(delays, period):
    """The first band whose delay at vth_lm reaches the period, from {band: delay or None}, or None."""
    for band in sorted(delays):
        if delays[band] is None:
            raise OffsetError(f"band {band} loses edges at vth_lm")
        if delays[band] >= period:
            return band
    return None


def end_frequency(delay, low=2.0e9, high=FAST):
    """The frequency whose period equals the delay, held inside the specified range."""
    if delay is None or not delay > 0:
        raise OffsetError("no delay at a window end")
    return float(min(max(1 / delay, low), high))


# runs

def in_folder(setup, name):
    """A copy of the setup that runs in a folder of its own, so that the ends keep their own decks."""
    other = copy.copy(setup)
    other.folder = setup.folder / name
    other.folder.mkdir(parents=True, exist_ok=True)
    write_whole(other.folder / "cells.spice", setup.cells)
    if (setup.folder / ".spiceinit").exists():
        write_whole(other.folder / ".spiceinit", (setup.folder / ".spiceinit").read_text())
    return other


def window_levels(setup, text):
    """Window and preset levels of the nominal bias at the corner's supply (V)."""
    nets = pump_nets("") | {name: name for name in delay_range.LEVELS} | {"nbias": "nbias", "pbias": "pbias"}
    nets |= {f"b{position}": "0" for position in range(3)}
    body = "\n".join(["Vdd vdd 0 {vdd}", instance(text, "bias", "Xbias", nets), ".control", "set num_threads=1",
                      "op", *[f"let {name}_v = v({name})" for name in delay_range.LEVELS],
                      f"print {' '.join(f'{name}_v' for name in delay_range.LEVELS)}", ".endc"])
    text = setup.run("levels", "bias divider taps", body, parents=False)
    values = delay_range.read_values(text, [f"{name}_v" for name in delay_range.LEVELS])
    return {name: value for name, value in zip(delay_range.LEVELS, values.values())}


def lock_points(setup, levels):
    """The band that 3.2 GHz uses, and each window end's level and frequency in it."""
    period = 1 / FAST
    for band in range(BANDS):
        points = [(band, levels[end]) for end in ENDS]
        delays, _ = duty.nominal_delays(setup, f"band_{band}", FAST, points)
        shown = ", ".join("lost edges" if delay is None else f"{delay * 1e12:.1f} ps" for delay in delays)
        print(f"  band {band} at {', '.join(ENDS)}: {shown}", flush=True)
        if lock_band({band: delays[0]}, period) is not None:
            return band, {end: (levels[end], end_frequency(delay), delay) for end, delay in zip(ENDS, delays)}
    raise OffsetError(f"no band reaches {period * 1e12:.1f} ps at vth_lm")


def operating_point(setup, text, frequency, band, vctrl):
    """Node voltages of one nominal die at the start of a run, to guide every deck's operating point."""
    data = setup.folder / "operating_point.data"
    setup.run("operating_point", "nominal detector and pump, operating point",
              detector_deck(text, "", [(NOMINAL, 0.0)], frequency, band, vctrl, setup.vdd, data,
                            operating_point=True))
    values = node_values(data)
    armed = values.get("xdet_c0.xrelease.armed")
    if armed is None or armed > setup.vdd / 2:
        raise OffsetError(f"the operating point in {data} has the release armed")
    return values


def deck_charge(setup, name, text, cells, names, error, frequency, band, vctrl, values):
    """Charge per cycle of one die at one error, from a deck of its own."""
    data = setup.folder / f"{name}.data"
    setup.run(name, f"detector and pump with mismatch, {frequency / 1e9:.3f} GHz, band {band}",
              detector_deck(text, cells, [(names, error)], frequency, band, vctrl, setup.vdd, data,
                            guess_lines(values, 1)))
    columns = read_wrdata(data, ["i(Vq_c0)"])
    period = 1 / frequency
    start = start_time(frequency) + FIRST * period
    return charge_per_cycle(columns["time"], columns["i(Vq_c0)"], start, period, 1)


def charges(setup, name, text, definitions, cases, frequency, band, vctrl, values, jobs=1):
    """Charges of every (key, names, error) case, one case a deck and `jobs` decks at a time.

    Dice whose edges do not coincide share no time steps, so a deck of several dice takes every
    die's steps and costs more than the same dice run one a deck.
    """
    def run(item):
        number, (key, names, error) = item
        return deck_charge(setup, f"{name}_{number}", text, definitions.get(key, ""), names, error, frequency,
                           band, vctrl, values)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(run, enumerate(cases)))


def nominal_pulses(setup, text, error, frequency, band, vctrl, values):
    """Charge and pump inputs of the nominal die at one error."""
    data = setup.folder / "nominal_pulses.data"
    nodes = ("v(up_c0)", "v(dn_c0)")
    setup.run("nominal_pulses", f"nominal detector and pump, pump inputs, {frequency / 1e9:.3f} GHz, band {band}",
              detector_deck(text, "", [(NOMINAL, error)], frequency, band, vctrl, setup.vdd, data,
                            guess_lines(values, 1), nodes=nodes))
    columns = read_wrdata(data, ["i(Vq_c0)", *nodes])
    period = 1 / frequency
    start = start_time(frequency) + FIRST * period
    return charge_per_cycle(columns["time"], columns["i(Vq_c0)"], start, period, 1), columns


def replay_charges(setup, name, text, definitions, cases, waves, frequency, band, vctrl, values, jobs=1):
    """Charges of every (key, names) pump and bias replaying the waves, one a deck."""
    period = 1 / frequency

    def run(item):
        number, (key, names) = item
        label = f"{name}_{number}"
        data = setup.folder / f"{label}.data"
        setup.run(label, f"pump and bias with mismatch, replayed inputs, {frequency / 1e9:.3f} GHz, band {band}",
                  replay_deck(text, definitions.get(key, ""), names, waves, frequency, band, vctrl, setup.vdd, data,
                              pump_guesses(values)))
        columns = read_wrdata(data, ["i(Vq_c0)"])
        return charge_per_cycle(columns["time"], columns["i(Vq_c0)"], QUIET + REPLAY_LEAD * period, period, 1)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(run, enumerate(cases)))


def solve(setup, name, text, definitions, dice, points, slope, where, jobs=1):
    """Read each die at the error that seed_zero asks for until its zero is placed.

    At most ROUNDS runs are made. `where` is (frequency, band, vctrl, node values) of the end.
    """
    zeros = {}
    for number in range(ROUNDS + 1):
        wanted = {}
        for key in dice:
            if key in zeros:
                continue
            zero, following = seed_zero(*points[key], slope)
            if zero is None:
                wanted[key] = following
            else:
                zeros[key] = zero
        if not wanted:
            return zeros
        if number == ROUNDS:
            break
        cases = [(key, dice[key], error) for key, error in wanted.items()]
        values = charges(setup, f"{name}_{number}", text, definitions, cases, *where, jobs)
        for (key, _, error), value in zip(cases, values):
            points[key][0].append(error)
            points[key][1].append(value)
        print(f"  {name} round {number + 1}: {len(cases)} cases", flush=True)
    raise OffsetError(f"{', '.join(map(str, wanted))} did not place their zero in {ROUNDS} rounds")


def zero_errors(setup, text, frequency, band, vctrl, seeds, sigma_vt, jobs=1):
    """Zero of the nominal die and of every seed, and each part's shift of it."""
    values = operating_point(setup, text, frequency, band, vctrl)
    where = (frequency, band, vctrl, values)

    # nominal transfer
    cases = [("nominal", NOMINAL, float(error)) for error in NOMINAL_ERRORS]
    measured = charges(setup, "nominal", text, {}, cases, *where, jobs)
    slope = transfer_slope(NOMINAL_ERRORS, measured)
    points = {"nominal": (list(NOMINAL_ERRORS), measured)}
    nominal = solve(setup, "nominal_more", text, {}, {"nominal": NOMINAL}, points, slope, where, jobs)["nominal"]
    print(f"  nominal zero at {nominal * 1e12:+.2f} ps, slope {slope * 1e3:.3f} fC/ps", flush=True)

    # each die, and its detector alone, at the nominal zero
    definitions, dice = {}, {}
    for seed in seeds:
        definitions[seed], dice[seed] = seeded_die(text, seed, sigma_vt)
    cases = [(seed, dice[seed], nominal) for seed in seeds]
    cases += [(seed, part_names(dice[seed], "detector"), nominal) for seed in seeds]
    measured = charges(setup, "seeds", text, definitions, cases, *where, jobs)
    count = len(seeds)
    points = {seed: ([nominal], [value]) for seed, value in zip(seeds, measured[:count])}
    detector = [-value / slope for value in measured[count:]]

    # each pump and bias alone on the nominal die's pump inputs
    own, columns = nominal_pulses(setup, text, nominal, *where)
    waves = replay_waves(columns, frequency, setup.vdd)
    cases = [("nominal", NOMINAL)] + [(seed, part_names(dice[seed], "pump")) for seed in seeds]
    replayed = replay_charges(setup, "pumps", text, definitions, cases, waves, *where, jobs)
    if abs(replayed[0] - own) > REPLAY_MATCH * slope:
        raise OffsetError(f"the nominal pump's replay draws {replayed[0] * 1e15:+.3f} fC against "
                          f"{own * 1e15:+.3f} fC in its own die")
    print(f"  replayed nominal pump {replayed[0] * 1e15:+.3f} fC, own die {own * 1e15:+.3f} fC", flush=True)
    parts = {"pump": [-value / slope for value in replayed[1:]], "detector": detector}

    # each die's own zero
    zeros = solve(setup, "seeds_more", text, definitions, dice, points, slope, where, jobs)
    return {"nominal": nominal, "slope": slope, "zeros": [zeros[seed] for seed in seeds], "parts": parts,
            "points": points, "definitions": definitions, "dice": dice}


def receiver_shifts(setup, dice, definitions, frequency):
    """Delay of the reference receiver less that of the feedback receiver of every die, rising and falling
    edges averaged, each loaded as in the duty bench. This is the receivers' share of the zero."""
    period = 1 / frequency
    width = period / 2 - EDGE
    lines = ["Vdd vdd 0 {vdd}", f"Vs src 0 pulse(0 {{vdd}} {QUIET:.6e} {EDGE} {EDGE} {width:.6e} {period:.6e})"]
    keys = list(dice)
    for key in keys:
        for side in ("rx_ref", "rx_fb"):
            case = f"{side}_{key}"
            lines += [f"R_{case} src in_{case} 50", f"X_{case} in_{case} out_{case} vdd 0 {dice[key][side]}",
                      f"Cin_{case} in_{case} 0 {{cwire}}", f"Cout_{case} out_{case} 0 {duty.DETECTOR_LOAD}",
                      f"Cw_{case} out_{case} 0 {{cwire}}"]
    nodes = " ".join(f"v(in_{side}_{key}) v(out_{side}_{key})" for key in keys for side in ("rx_ref", "rx_fb"))
    data = setup.folder / "receivers.data"
    stop = QUIET + 3 * period
    lines += [".option method=trap", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"save {nodes}", f"tran 0.2p {stop:.6e} 0 0.5p", f"wrdata {data} {nodes}", ".endc"]
    cells = "\n".join(subckt(definitions[key], dice[key][side]) for key in keys for side in ("rx_ref", "rx_fb"))
    setup.run("receivers", "receivers with mismatch", "\n".join([cells, *lines]), parents=False)
    columns = read_wrdata(data, nodes.split())
    delays = {key: {side: receiver_delay(columns, f"in_{side}_{key}", f"out_{side}_{key}", setup.vdd)
                    for side in ("rx_ref", "rx_fb")} for key in keys}
    return [delays[key]["rx_ref"] - delays[key]["rx_fb"] for key in keys]


def receiver_delay(columns, start, end, vdd):
    """Mean of the last rising and falling delays from one node to another, which follows it."""
    time = columns["time"]
    delays = []
    for edge in ("rise", "fall"):
        starts = crossings(time, columns[f"v({start})"], vdd / 2, edge)
        ends = crossings(time, columns[f"v({end})"], vdd / 2, edge)
        if starts.size == 0 or ends.size == 0 or ends[-1] < starts[-1]:
            raise OffsetError(f"no {edge} edge from {start} to {end}")
        delays.append(float(np.min(ends[ends >= starts[-1]]) - starts[-1]))
    return float(np.mean(delays))


def measure_end(setup, text, end, band, level, frequency, seeds, sigma_vt, jobs=1):
    """Line split and zero of every seed at one window end."""
    where = in_folder(setup, end)
    print(f"{end}: band {band}, vctrl {level * 1e3:.1f} mV, {frequency / 1e9:.3f} GHz", flush=True)

    # line's edge split of the same seeds, on the duty bench's shorter runs, which read every split
    # within 0.01 ps of the longer ones at ss
    line = duty.duty_path(where, frequency, band, level, seeds, sigma_vt, duty.cell_text(where), duty.SHORT)
    splits = [figures["split"] for figures in line["seeds"]]
    print(f"  edge split {min(splits) * 1e12:+.2f} to {max(splits) * 1e12:+.2f} ps", flush=True)

    # detector, pump, bias and receivers of the same seeds
    result = zero_errors(where, text, frequency, band, level, seeds, sigma_vt, jobs)
    result["parts"]["receivers"] = receiver_shifts(where, result["dice"], result["definitions"], frequency)
    result |= {"band": band, "vctrl": level, "frequency": frequency, "splits": splits,
               "nominal_split": line["nominal"]["split"], "total": static_errors(result["zeros"], splits)}
    return result


def seed_table(seeds, result):
    """One line a seed: its zero, the parts, half its split and its static error, in ps."""
    lines = [f"  {'seed':>4} {'zero':>7} {'pump':>7} {'detector':>8} {'receivers':>9} {'half_duty':>9} {'static':>7}"]
    for index, seed in enumerate(seeds):
        values = [result["zeros"][index], result["parts"]["pump"][index], result["parts"]["detector"][index],
                  result["parts"]["receivers"][index], result["splits"][index] / 2, result["total"][index]]
        lines.append(f"  {seed:>4} " + " ".join(f"{value * 1e12:+{width}.2f}"
                                                for value, width in zip(values, (7, 7, 8, 9, 9, 7))))
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Static phase error over the mismatch seeds at one corner.")
    parser.add_argument("--corner", default="ss", help="corner for a hand run (signoff sets its own)")
    parser.add_argument("--folder", help="run folder for a hand run")
    parser.add_argument("--seeds", type=int, help="fewer seeds than the corner's, for a hand run")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at a time, one thread each")
    args = parser.parse_args()
    started = clock.process_time()
    setup = Setup(args.folder, args.corner)
    sigma_vt, count = mismatch_settings(setup.corner)
    count = min(count, args.seeds) if args.seeds else count
    seeds = list(range(count))
    print(f"offset bench at {setup.corner}, {setup.vdd} V, {setup.temp} C, {count} seeds, "
          f"sigma_vt = {sigma_vt * 1e3:.1f} mV, in {setup.folder}", flush=True)

    # lock points at both window ends
    text = cell_text(setup)
    levels = window_levels(setup, text)
    band, ends = lock_points(setup, levels)

    # every seed at each end
    worst = {}
    for end, (level, frequency, delay) in ends.items():
        result = measure_end(setup, text, end, band, level, frequency, seeds, sigma_vt, args.jobs)
        print(seed_table(seeds, result), flush=True)
        figures = {"static_error_ps": worst_abs(result["total"]),
                   "zero_ps": worst_abs(result["zeros"]),
                   **{f"{part}_ps": worst_abs(values) for part, values in result["parts"].items()},
                   "half_duty_ps": worst_abs(result["splits"]) / 2}
        print(f"band_{end} = {band}")
        print(f"vctrl_mv_{end} = {level * 1e3:.2f}")
        print(f"frequency_ghz_{end} = {frequency / 1e9:.4f}")
        print(f"nominal_delay_ps_{end} = {delay * 1e12:.2f}")
        print(f"nominal_zero_ps_{end} = {result['nominal'] * 1e12:.2f}")
        print(f"nominal_half_duty_ps_{end} = {result['nominal_split'] / 2 * 1e12:.2f}")
        print(f"slope_fc_per_ps_{end} = {result['slope'] * 1e3:.4f}")
        figures["zero_sigma_ps"] = float(np.std(result["zeros"], ddof=1)) if count > 1 else 0.0
        for name, value in figures.items():
            print(f"{name}_{end} = {value * 1e12:.2f}")
            worst[name] = max(worst.get(name, 0.0), value)

    # worst of both ends
    print(f"sigma_vt_mv = {sigma_vt * 1e3:g}")
    print(f"seeds = {count}")
    for name in ("zero_sigma_ps", "zero_ps", "pump_ps", "detector_ps", "receivers_ps", "half_duty_ps",
                 "static_error_ps"):
        print(f"{name} = {worst[name] * 1e12:.2f}")
    ngspice = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {ngspice.ru_utime + ngspice.ru_stime:.1f}")
    print(f"python_cpu_s = {clock.process_time() - started:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, MeasureError, duty.DutyError, OffsetError, MismatchError, OSError) as error:
        print(f"offset bench stopped: {error}")
        sys.exit(1)
