"""Spine duty cycle with mismatch"""

import argparse
import re
import resource
import sys
import time as clock
from dataclasses import dataclass
from pathlib import Path

import numpy as np

BENCH = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCH))
import range as delay_range  # noqa: E402
from blocks import bits  # noqa: E402
from measure import MeasureError, crossings, read_wrdata  # noqa: E402
from mismatch import MismatchError, device_line, mismatch_settings, seeded, subckt  # noqa: E402
from spicerun import ROOT, Setup, SimulationError  # noqa: E402

FREQUENCIES = (2.0e9, 3.2e9)
BANDS = 8
SPINE_LOAD = 100e-15
DETECTOR_LOAD = 1e-15
SUPPLY_RAMP = 50e-12
QUIET = delay_range.QUIET

# The lock band's delay is read at this many held vctrl levels from vth_lm to vpre_s.
LEVELS = 5

# The plates of every band and the spine gate settle in the warm-up cycles. The last edges of the
# run are measured after the clock stops, so that each feedback edge pairs with its own reference edge.
# The offset and lockdet benches run their paths with these settings.
WARM = 3
MEASURED = 2
TAIL_PERIODS = 1.7

# A path held at its lock point has a delay within a quarter period of T, so its last feedback
# edge comes by 1.25 periods after the clock's last edge, and its run stops 1.2 periods after the
# last clock period. A run that stops too early loses that edge, which the delay pairing refuses.
LOCKED_TAIL = 1.2


@dataclass(frozen=True)
class Timing:
    """Warm-up cycles and the tails, in periods after the last clock period, of the search readings
    and of the paths held at a lock point. A checked run must hold the last clock edge at fb."""
    warm: int
    tail: float
    locked_tail: float
    checked: bool


FULL = Timing(WARM, TAIL_PERIODS, LOCKED_TAIL, False)

# The duty bench's own runs are shorter. The spine gate retimes its enable with two flops on the
# line's falling edge, so it passes the line from the third cycle at the latest, and its first pulse
# already agrees with the later ones to 0.002% of duty. Search readings take rising edges only,
# with delays up to T plus one band step, so they stop 0.6 periods after the last clock period and
# catch a feedback rise up to 1.6 T late. A locked path's last fall comes by 0.75 periods after it.
SHORT = Timing(2, 0.6, 0.85, True)

# A band that read below this share of T at a faster clock is too fast at T as well, because a
# held band's delay moves by about 1 ps between 3.2 and 2.0 GHz.
FASTER_CLOCK_MARGIN = 0.95

# Steps of up to 2 ps move the line's edges by about 0.1 ps against 1 ps steps, at half the CPU time.
MAX_STEP = 2e-12

PATH_CELLS = ("rx", "vcdl", "obuf")
PARENT_FILES = ("vcdl",)


class DutyError(ValueError):
    pass


def label(frequency):
    """Figure suffix of a frequency, e.g. 2g0 for 2.0 GHz."""
    whole, tenth = divmod(round(frequency / 1e8), 10)
    return f"{whole}g{tenth}"


# seeded copies

def instance_child(line):
    """Subcircuit name of an X line, or None for any other line."""
    code = line.split("$")[0].split(";")[0].split()
    if not code or not code[0].upper().startswith("X"):
        return None
    names = [word for word in code[1:] if "=" not in word]
    if len(names) < 2:
        raise MismatchError(f"instance line without nodes and a subcircuit: {line.strip()!r}")
    return names[-1]


def seeded_tree(text, name, seed, sigma_vt, new_name):
    """Seeded copies of a subcircuit and of every instance below it, each with its own draws.

    The devices of the block take default_rng(seed), and instance number k of the block takes
    seed + [k], so every transistor of every instance has its own draw. Returns the definitions,
    children first, with the top renamed to new_name and each child to new_name_<instance>.
    """
    seed = list(np.atleast_1d(seed).astype(int))
    lines = subckt(text, name).split("\n")
    definitions = []
    number = 0
    for index, line in enumerate(lines[1:-1], start=1):
        child = instance_child(line)
        if child is None:
            continue
        instance = line.split()[0].lower()
        child_name = f"{new_name}_{instance}"
        definitions += seeded_tree(text, child, seed + [number], sigma_vt, child_name)
        number += 1
        code, _, comment = line.partition("$")
        words = code.split()
        position = max(place for place, word in enumerate(words) if word == child)
        words[position] = child_name
        lines[index] = " ".join(words) + (f" ${comment}" if comment else "")
    words = lines[0].split()
    lines[0] = " ".join([words[0], new_name, *words[2:]])
    lines[-1] = f".ends {new_name}"
    block = "\n".join(lines)
    if any(device_line(line) for line in lines if not line.lstrip().startswith("+")):
        block = seeded(block, seed, sigma_vt)
    return definitions + [block]


def cell_text(setup):
    """The leaf cells of the run and the parent levels of the path."""
    parents = [(ROOT / "spice" / f"{name}.sp").read_text() for name in PARENT_FILES]
    return "\n".join([setup.cells, *parents])


def seeded_path(text, seed, sigma_vt):
    """Seeded cells of one path (input receiver, line, spine driver, feedback receiver) and their names."""
    names = {"rx_in": f"rx_in_s{seed}", "vcdl": f"vcdl_s{seed}", "obuf": f"obuf_s{seed}",
             "rx_fb": f"rx_fb_s{seed}"}
    cells = {"rx_in": "rx", "vcdl": "vcdl", "obuf": "obuf", "rx_fb": "rx"}
    definitions = []
    for number, part in enumerate(names):
        definitions += seeded_tree(text, cells[part], [seed, number], sigma_vt, names[part])
    return "\n".join(definitions), names


NOMINAL = {"rx_in": "rx", "vcdl": "vcdl", "obuf": "obuf", "rx_fb": "rx"}

# Device groups for a hand run that seeds one group alone (--group), each a part of the path and a
# pattern of device names. The spine's duty does not see the feedback receiver.
GROUPS = {
    "receiver": ("rx_in", r"n"),
    "pullups": ("stage", r"nup$"),
    "inputs": ("stage", r"ndn$"),
    "footers": ("stage", r"nstarve$"),
    "keepers": ("stage", r"nkeep$"),
    "switches": ("stage", r"nsw\d$"),
    "taps": ("vcdl", r"n"),
    "gate": ("obuf", r"na[pn]\d$"),
    "taper": ("obuf", r"nt\d[pn]$"),
    "enable": ("obuf", r"n(?!a[pn]\d$|t\d[pn]$)"),
}
COPY = re.compile(r"^(rx_in|rx_fb|vcdl|obuf)_s\d+(_xs\d+)?$", re.I)
DRAW = re.compile(r"\s+delvtrand=\S+", re.I)


def only_group(definitions, group):
    """Seeded path definitions with the draws of every device outside one group of GROUPS removed."""
    if group not in GROUPS:
        raise DutyError(f"no device group {group}; the groups are {', '.join(GROUPS)}")
    part, pattern = GROUPS[group]
    blocks, kept, name = [], 0, None
    for line in definitions.split("\n"):
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt":
            match = COPY.match(words[1])
            if not match:
                raise DutyError(f"{words[1]} is not a seeded copy of a path part")
            name = "stage" if match.group(2) else match.group(1).lower()
        elif words[:1] and words[0].lower() == ".ends":
            name = None
        elif name is not None and DRAW.search(line.split("$")[0]):
            if name == part and re.match(pattern, words[0], re.I):
                kept += 1
            else:
                line = DRAW.sub("", line, count=1)
        blocks.append(line)
    if not kept:
        raise DutyError(f"group {group} matches no device of the path")
    return "\n".join(blocks)


# decks

def path_lines(case, names, code, drive):
    """One path from a 50 ohm source to the feedback receiver, with vctrl from a source through 1k."""
    return [
        f"Rin_{case} src in_{case} 50",
        f"Xrx_{case} in_{case} ref_{case} vdd 0 {names['rx_in']}",
        f"Vc_{case} drive_{case} 0 {drive}",
        f"Rc_{case} drive_{case} ctl_{case} 1k",
        f"Xline_{case} ref_{case} line_{case} tap2_{case} tap4_{case} ctl_{case} {code} vdd 0 {names['vcdl']}",
        f"Xbuf_{case} line_{case} vdd spine_{case} gate_on_{case} vdd 0 {names['obuf']}",
        f"Cspine_{case} spine_{case} 0 {SPINE_LOAD}",
        f"Xfb_{case} spine_{case} fb_{case} vdd 0 {names['rx_fb']}",
        f"Cdet_ref_{case} ref_{case} 0 {DETECTOR_LOAD}",
        f"Cdet_fb_{case} fb_{case} 0 {DETECTOR_LOAD}",
        f"Cw_gate_on_{case} gate_on_{case} 0 {{cwire}}",
    ]


def held_deck(setup, cells, cases, frequency, data, tail=TAIL_PERIODS, warm=WARM):
    """Paths side by side from one clock source, each case (names, band, vctrl) with its own band and vctrl."""
    vdd = setup.vdd
    period = 1 / frequency
    total = warm + MEASURED
    lines = [cells, f"Vdd vdd 0 pwl(0 0 {SUPPLY_RAMP} {vdd})",
             f"Vclk src 0 pwl({delay_range.clock_pwl(frequency, total, vdd)})"]

    # one band code and vctrl source per path
    for case, (names, band, vctrl) in cases.items():
        code = " ".join("vdd" if bit else "0" for bit in bits(band))
        lines += path_lines(case, names, code, f"dc {vctrl:.6f}")
    nodes = " ".join(f"v(ref_{case}) v(line_{case}) v(spine_{case}) v(fb_{case})" for case in cases)
    stop = QUIET + (total + tail) * period
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"save {nodes}",
              f"tran 1p {stop:.6e} 0 {MAX_STEP:g} uic", f"wrdata {data} {nodes}", ".endc"]
    return "\n".join(lines)


# measurements

def high_times(time, wave, level, period, count):
    """Widths of the last `count` high pulses of a wave, each rise paired with the fall after it."""
    rises, falls = crossings(time, wave, level, "rise"), crossings(time, wave, level, "fall")
    if rises.size < count or count < 1:
        raise DutyError(f"{rises.size} rising edges, fewer than the {count} measured")
    if falls.size == 0 or falls[-1] < rises[-1]:
        raise DutyError("the wave ends high, so its last pulse is not whole")
    widths = []
    for rise in rises[-count:]:
        later = falls[falls > rise]
        widths.append(later[0] - rise)
    widths = np.array(widths)
    spacing = np.diff(rises[-count:])
    if np.any(np.abs(spacing - period) > 0.1 * period):
        raise DutyError("rising edges are not one period apart, so an edge was lost or added")
    if np.any(widths <= 0) or np.any(widths >= period):
        raise DutyError("a high pulse is not shorter than a period")
    return widths


def duty_pct(time, wave, level, period, count):
    """Mean duty cycle in percent over the last `count` pulses."""
    return float(100 * np.mean(high_times(time, wave, level, period, count)) / period)


def mean_delay(time, ref, fb, level, period, count, edge):
    """Mean delay from ref to fb over the last `count` edges of one direction."""
    starts, ends = crossings(time, ref, level, edge), crossings(time, fb, level, edge)
    _, delays = delay_range.paired_delays(starts, ends, period)
    if delays.size < count:
        raise DutyError(f"{delays.size} paired {edge} edges, fewer than the {count} measured")
    return float(np.mean(delays[-count:]))


def edge_split(time, ref, fb, level, period, count):
    """Mean falling-edge delay less mean rising-edge delay from ref to fb, over the last `count` edges."""
    rise = mean_delay(time, ref, fb, level, period, count, "rise")
    return mean_delay(time, ref, fb, level, period, count, "fall") - rise, rise


def whole_run(columns, case, level, cycles, edges=("rise", "fall")):
    """Refuse a run that stopped before the last clock edge of each direction reached fb.

    The line has no gate, so it shows every clock edge, and the spine and fb must each show the last
    one after the line does. An edge that is still in flight would leave an earlier one last. The
    line's output pulses while the supply ramps, so only its edges after ref's first are counted."""
    time = columns["time"]
    for edge in edges:
        ref, line, spine, fb = (crossings(time, columns[f"v({kind}_{case})"], level, edge)
                                for kind in ("ref", "line", "spine", "fb"))
        if ref.size != cycles:
            raise DutyError(f"ref of path {case} shows {ref.size} {edge} edges of {cycles}")
        line = line[line > ref[0]]
        if line.size != cycles:
            raise DutyError(f"the line of path {case} shows {line.size} {edge} edges of {cycles}")
        if spine.size == 0 or fb.size == 0 or not line[-1] < spine[-1] < fb[-1]:
            raise DutyError(f"path {case} ends before its last {edge} edge reaches fb")


def path_figures(columns, case, vdd, period, count=MEASURED, timing=FULL):
    if timing.checked:
        whole_run(columns, case, vdd / 2, timing.warm + MEASURED)
    time = columns["time"]
    spine = columns[f"v(spine_{case})"]
    split, delay = edge_split(time, columns[f"v(ref_{case})"], columns[f"v(fb_{case})"], vdd / 2, period, count)
    return {"duty_pct": duty_pct(time, spine, vdd / 2, period, count), "split": split, "delay": delay}


def rise_delay(columns, case, vdd, period, count=MEASURED, timing=SHORT):
    """Mean rising-edge delay of a search reading, whose run may end before the last falls."""
    whole_run(columns, case, vdd / 2, timing.warm + MEASURED, ("rise",))
    return mean_delay(columns["time"], columns[f"v(ref_{case})"], columns[f"v(fb_{case})"], vdd / 2, period, count,
                      "rise")


def locked_figures(columns, case, vdd, period, count=MEASURED, timing=FULL):
    """Figures of a path held at its lock point, whose delay must be near one period."""
    figures = path_figures(columns, case, vdd, period, count, timing)
    if abs(figures["delay"] - period) > period / 4:
        raise DutyError(f"path {case} has a delay of {figures['delay'] * 1e12:.1f} ps, far from "
                        f"{period * 1e12:.1f} ps, so an edge was paired with the wrong cycle")
    return figures


def worst_duty(per_frequency):
    """min_pct and max_pct over every seed of every frequency, from {frequency: [duty_pct, ...]}."""
    values = [float(value) for duties in per_frequency.values() for value in duties]
    if not values or not all(np.isfinite(values)):
        raise DutyError("no duty cycles, or one that is not a number")
    return min(values), max(values)


def crossing(levels, delays, period):
    """The vctrl at which a band's delay, falling as vctrl rises, equals period; linear between points."""
    levels, delays = np.asarray(levels, float), np.asarray(delays, float)
    if levels.ndim != 1 or levels.shape != delays.shape or levels.size < 2:
        raise DutyError("levels and delays must be equal lists of two points or more")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(delays))):
        raise DutyError("a level or delay is not a number")
    order = np.argsort(levels)
    levels, delays = levels[order], delays[order]
    if np.any(np.diff(levels) <= 0) or np.any(np.diff(delays) >= 0):
        raise DutyError("the delay does not fall as vctrl rises")
    if not delays[-1] <= period <= delays[0]:
        raise DutyError(f"the delays {delays[-1] * 1e12:.1f} to {delays[0] * 1e12:.1f} ps do not reach "
                        f"{period * 1e12:.1f} ps")
    return float(np.interp(period, delays[::-1], levels[::-1]))


# runs

def held_runs(setup, name, title, definitions, cases, frequency, tail=TAIL_PERIODS, warm=WARM):
    """Run every case of held_deck in a deck of its own; returns the columns of each case.

    Paths whose edges do not coincide share no time steps, so a deck of several paths takes
    every path's steps, and one path a deck costs the least.
    """
    columns, cpu = {}, 0.0
    for case, spec in cases.items():
        label = name if len(cases) == 1 else f"{name}_{case}"
        data = setup.folder / f"{label}.data"
        setup.run(label, title, held_deck(setup, definitions.get(case, ""), {case: spec}, frequency, data, tail, warm))
        cpu += setup.cpu_seconds
        columns[case] = read_wrdata(data, [f"v({kind}_{case})" for kind in ("ref", "line", "spine", "fb")])
    return columns, cpu


def nominal_delays(setup, name, frequency, points, timing=FULL):
    """Rising delay of the nominal path at each (band, vctrl) point; None where edges are lost or misplaced."""
    cases = {f"p{number}": (NOMINAL, band, vctrl) for number, (band, vctrl) in enumerate(points)}
    columns, cpu = held_runs(setup, name, f"nominal path delay, {frequency / 1e9:g} GHz", {}, cases, frequency,
                             timing.tail, timing.warm)
    delays = []
    for case in cases:
        try:
            if timing.checked:
                delays.append(rise_delay(columns[case], case, setup.vdd, 1 / frequency, timing=timing))
            else:
                delays.append(path_figures(columns[case], case, setup.vdd, 1 / frequency)["delay"])
        except (DutyError, MeasureError) as error:
            print(f"  {name}, {case}: {error}")
            delays.append(None)
    return delays, cpu


def first_band(readings, period, start):
    """The band to try first at a period: after every band that read below FASTER_CLOCK_MARGIN T at a
    faster clock, and never below start."""
    fast = [band for band, delay in readings.items() if delay < FASTER_CLOCK_MARGIN * period]
    return max([start, *[band + 1 for band in fast]])


def search(setup, levels, frequencies=FREQUENCIES, timing=FULL):
    """Band and vctrl that the loop uses at each frequency, on the nominal path.

    The band search keeps the first band whose delay reaches T at vth_lm, and the delay rises
    with the band, so the bands are tried in turn from band 0, or past the bands that a faster
    clock read well below T, until one reaches T. The band's delay falls as vctrl rises, so it is
    read at levels upward from vth_lm until it lies below T, where vpre_s is the last level, and
    the lock point is interpolated between that level and the one before.
    """
    for name in ("vpre_s", "vth_lm"):
        if name not in levels:
            raise DutyError(f"no level {name}")
    low, high = levels["vth_lm"], levels["vpre_s"]
    points, cpu, first, readings = {}, 0.0, 0, {}
    for frequency in sorted(frequencies, reverse=True):
        period = 1 / frequency
        suffix = label(frequency)
        band = first_band(readings, period, first)
        while True:
            if band >= BANDS:
                raise DutyError(f"no band reaches {period * 1e12:.1f} ps at vth_lm")
            (delay,), used = nominal_delays(setup, f"band_{suffix}_{band}", frequency, [(band, low)], timing)
            cpu += used
            shown = "lost edges" if delay is None else f"{delay * 1e12:.1f} ps"
            print(f"  {frequency / 1e9:g} GHz, band {band} at vth_lm: {shown}", flush=True)
            if delay is None or delay >= period:
                break
            readings[band] = delay
            band += 1
        if delay is None:
            raise DutyError(f"band {band} loses edges at vth_lm and {frequency / 1e9:g} GHz")
        readings[band] = delay

        # read upward to the first level below T
        volts, delays = list(np.linspace(low, high, LEVELS)), [delay]
        for number, level in enumerate(volts[1:], start=1):
            (value,), used = nominal_delays(setup, f"lock_{suffix}_{number}", frequency, [(band, level)], timing)
            cpu += used
            if value is None:
                raise DutyError(f"band {band} loses edges between vth_lm and vpre_s at {frequency / 1e9:g} GHz")
            print(f"  {frequency / 1e9:g} GHz, band {band} at {level * 1e3:.1f} mV: {value * 1e12:.1f} ps", flush=True)
            delays.append(value)
            if value <= period:
                break
        points[frequency] = (band, crossing(volts[:len(delays)], delays, period))
        first = band
    return points, cpu


def duty_path(setup, frequency, band, vctrl, seeds, sigma_vt, text=None, timing=FULL, group=None):
    """Figures of the nominal path and of every seed at one frequency, band and vctrl, one path a deck."""
    text = cell_text(setup) if text is None else text
    cases, definitions = {"nominal": (NOMINAL, band, vctrl)}, {}
    for seed in seeds:
        cells, names = seeded_path(text, seed, sigma_vt)
        definitions[f"s{seed}"] = cells if group is None else only_group(cells, group)
        cases[f"s{seed}"] = (names, band, vctrl)
    columns, cpu = held_runs(setup, f"duty_{label(frequency)}",
                             f"spine duty with mismatch, {frequency / 1e9:g} GHz, band {band}",
                             definitions, cases, frequency, timing.locked_tail, timing.warm)
    period = 1 / frequency
    figures = {case: locked_figures(columns[case], case, setup.vdd, period, timing=timing) for case in cases}
    return {"nominal": figures["nominal"], "seeds": [figures[f"s{seed}"] for seed in seeds],
            "cpu_seconds": cpu}


def measure_duty(setup, seeds, sigma_vt, group=None):
    """Lock points, then the duty of every seed at each frequency."""
    levels = delay_range.levels(setup)
    points, cpu = search(setup, levels, timing=SHORT)
    results = {}
    for frequency in FREQUENCIES:
        band, vctrl = points[frequency]
        print(f"  {frequency / 1e9:g} GHz: band {band}, vctrl {vctrl * 1e3:.1f} mV", flush=True)
        result = duty_path(setup, frequency, band, vctrl, seeds, sigma_vt, timing=SHORT, group=group)
        cpu += result["cpu_seconds"]
        results[frequency] = {"band": band, "vctrl": vctrl, **result}
    return results, cpu


def main():
    parser = argparse.ArgumentParser(description="Spine duty cycle over the mismatch seeds at one corner.")
    parser.add_argument("--corner", default="tt", help="corner for a hand run (signoff sets its own)")
    parser.add_argument("--folder", help="run folder for a hand run")
    parser.add_argument("--group", choices=GROUPS, help="seed this device group alone, for a hand run")
    args = parser.parse_args()
    setup = Setup(args.folder, args.corner)
    sigma_vt, count = mismatch_settings(setup.corner)
    print(f"duty bench at {setup.corner}, {setup.vdd} V, {setup.temp} C, {count} seeds, "
          f"sigma_vt = {sigma_vt * 1e3:.1f} mV, in {setup.folder}", flush=True)
    if args.group:
        print(f"seeding the {args.group} group alone", flush=True)

    # lock points and duty per frequency
    print("band search of the nominal path", flush=True)
    results, _ = measure_duty(setup, range(count), sigma_vt, args.group)
    for frequency, result in results.items():
        suffix = label(frequency)
        duties = [figures["duty_pct"] for figures in result["seeds"]]
        splits = np.array([figures["split"] for figures in result["seeds"]])
        print(f"band_{suffix} = {result['band']}")
        print(f"vctrl_mv_{suffix} = {result['vctrl'] * 1e3:.2f}")
        print(f"nominal_delay_ps_{suffix} = {result['nominal']['delay'] * 1e12:.2f}")
        print(f"nominal_pct_{suffix} = {result['nominal']['duty_pct']:.3f}")
        print(f"min_pct_{suffix} = {min(duties):.3f}")
        print(f"max_pct_{suffix} = {max(duties):.3f}")
        print(f"sigma_pct_{suffix} = {np.std(duties, ddof=1):.3f}")
        print(f"duty_error_ps_{suffix} = {np.max(np.abs(splits)) * 1e12:.2f}")
        print(f"nominal_duty_error_ps_{suffix} = {result['nominal']['split'] * 1e12:.2f}")

    # worst over both frequencies
    low, high = worst_duty({frequency: [figures["duty_pct"] for figures in result["seeds"]]
                            for frequency, result in results.items()})
    print(f"sigma_vt_mv = {sigma_vt * 1e3:g}")
    print(f"seeds = {count}")
    print(f"min_pct = {low:.3f}")
    print(f"max_pct = {high:.3f}")
    ngspice = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = clock.process_time()
    print(f"ngspice_cpu_s = {ngspice.ru_utime + ngspice.ru_stime:.1f}")
    print(f"cpu_s = {ngspice.ru_utime + ngspice.ru_stime + own:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, MeasureError, DutyError, MismatchError, OSError) as error:
        print(f"duty bench stopped: {error}")
        sys.exit(1)
