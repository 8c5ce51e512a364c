"""Delay range of the line, band overlap and window comparator trip points"""

import argparse
import re
import resource
import sys
import time as clock
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, crossings, read_wrdata  # noqa: E402
from mismatch import MismatchError, mismatch_settings, seeded_subckt, subckt  # noqa: E402
from spicerun import Setup, SimulationError  # noqa: E402

FAST = 3.2e9
SLOW = 2.0e9
BANDS = 8
EDGE = 15e-12
# A trial accepts a band only if the loop settles inside the window, and a loop that settles long by
# its static error sits lower in vctrl, so a band must reach the slowest period plus the static
# phase error limit at the margin level.
SETTLED_OFFSET = 12e-12
SPINE_LOAD = 100e-15
SUPPLY_RAMP = 50e-12

# clock of a ramp: quiet start, warm-up cycles that open the spine gate and charge the band
# plates, the ramp itself, and a hold at its top level
QUIET = 0.2e-9
WARM = 3
HOLD = 2
DROPPED = 2
TAIL_PERIODS = 2.2
# A band's ramp reads nothing above its last ramp cycle, since the short end lies 0.03 vdd below the
# ramp's top and a cycle climbs at most 0.02 vdd, so it has no hold. Its last edges pass at the short
# end's delay, under a period, so a shorter tail still lets the line empty. With two warm-up cycles
# in place of three the band ends moved by under 0.01 ps at ff.
BAND_HOLD = 0
BAND_TAIL_PERIODS = 1.5
BAND_WARM = 2
# A 2 ps largest step moves the band ends by under 0.2 ps against 1 ps and takes about a third
# less CPU. A run that stops with a timestep too small is repeated at 1 ps.
LINE_STEPS = (2e-12, 1e-12)

LEVELS = ("vth_hi", "vpre_s", "vpre_m", "vpre_l", "vth_lm", "vth_lo")

# ramps of vctrl, in shares of vdd
RAMP_MARGIN = 0.03
RAMP_STEP = 0.02
SLOPE_SPAN = 0.03

# comparator trip points
CLOCK = 400e6
TRIP_SPAN = 0.02
TRIP_STEPS = 5
MARGIN_SPAN = 0.006
MARGIN_STEPS = 4
COMPARATORS = ("hi", "lo", "lm")
CLOCK_START = 0.3e-9
DECISION_READ = 0.6e-9
DECISION_STOP = 0.62e-9
# A decision can fail with a timestep too small at one corner and pass with a shorter largest step.
DECISION_STEPS = (5e-12, 3e-12, 2e-12, 1e-12)
# A comparator copy costs more in a large deck. At ff a deck of 40 copies took 36 s where one of 20
# took 14.5 s, and in another pair of runs 20 copies took 17.5 s and 10 took 9.2 s. The cases run
# ten to a deck, which also bounds the cost of a deck that stops at its first step.
DECISION_GROUP = 10
LATENCY_OVERDRIVE = 3e-3


class RangeError(ValueError):
    pass


def bits(band):
    return [(band >> position) & 1 for position in range(3)]


@dataclass(frozen=True)
class Ramp:
    """One open path: a band clocked at one frequency while vctrl ramps from low to high."""
    name: str
    band: int
    frequency: float
    low: float
    high: float
    cycles: int
    hold: int = HOLD
    tail: float = TAIL_PERIODS
    warm: int = WARM


def ramp_cycles(low, high, step):
    return max(2, int(np.ceil((high - low) / step)))


def ramp_times(ramp):
    period = 1 / ramp.frequency
    start = QUIET + ramp.warm * period
    stop = start + ramp.cycles * period
    return start, stop, stop + ramp.hold * period


def clock_pwl(frequency, cycles, vdd):
    """A clock of `cycles` periods from QUIET, low before and after, with 15 ps edges."""
    period = 1 / frequency
    points = [(0.0, 0.0)]
    for number in range(cycles):
        rise = QUIET + number * period
        fall = rise + period / 2
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    return " ".join(f"{moment:.6e} {level:.4f}" for moment, level in points)


def stop_time(ramps):
    return max(ramp_times(ramp)[2] + ramp.tail / ramp.frequency for ramp in ramps)


def line_deck(setup, ramps, data, largest_step=LINE_STEPS[0]):
    """Open paths of rx, line, spine driver, 100 fF spine and feedback rx, each with its own clock and vctrl."""
    vdd = setup.vdd
    lines = [f"Vdd vdd 0 pwl(0 0 {SUPPLY_RAMP} {vdd})"]
    for ramp in ramps:
        name = ramp.name
        code = " ".join("vdd" if bit else "0" for bit in bits(ramp.band))
        start, stop, _ = ramp_times(ramp)
        total = ramp.warm + ramp.cycles + ramp.hold
        lines += [
            f"Vclk_{name} src_{name} 0 pwl({clock_pwl(ramp.frequency, total, vdd)})",
            f"Rin_{name} src_{name} in_{name} 50",
            f"Xrx_{name} in_{name} ref_{name} vdd 0 rx",
            f"Vc_{name} drive_{name} 0 pwl(0 {ramp.low:.5f} {start:.6e} {ramp.low:.5f} {stop:.6e} {ramp.high:.5f})",
            f"Rc_{name} drive_{name} ctl_{name} 1k",
            f"Xline_{name} ref_{name} line_{name} tap2_{name} tap4_{name} ctl_{name} {code} vdd 0 vcdl",
            f"Xbuf_{name} line_{name} vdd spine_{name} gate_on_{name} vdd 0 obuf",
            f"Cspine_{name} spine_{name} 0 {SPINE_LOAD}",
            f"Xfb_{name} spine_{name} fb_{name} vdd 0 rx",
            f"Cdet_ref_{name} ref_{name} 0 1f",
            f"Cdet_fb_{name} fb_{name} 0 1f",
        ]
    nodes = " ".join(f"v(ref_{ramp.name}) v(fb_{ramp.name}) v(ctl_{ramp.name})" for ramp in ramps)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"save {nodes}", f"tran {largest_step:.3g} {stop_time(ramps):.6e} 0 {largest_step:.3g} uic", f"wrdata {data} {nodes}", ".endc"]
    return "\n".join(lines)


def paired_delays(starts, ends, period):
    """Delays of the edges that passed, pairing from the last edge backwards.

    The clock stops and the run goes on until the line is empty, so the last edges pair exactly.
    Going back in time, a lost or added edge shows as a jump of the delay by about a period, and
    every edge before it is dropped. Returns the start times and delays of the paired edges.
    """
    starts, ends = np.asarray(starts, float), np.asarray(ends, float)
    count = min(starts.size, ends.size)
    if count < 2:
        raise MeasureError(f"{ends.size} feedback edges for {starts.size} reference edges")
    delays = ends[-count:] - starts[-count:]
    keep = 1
    while keep < count:
        later, earlier = delays[-keep], delays[-keep - 1]
        if not 0 < earlier < 3 * period or abs(earlier - later) > period / 4:
            break
        keep += 1
    if not 0 < delays[-1] < 3 * period:
        raise MeasureError(f"last delay of {delays[-1] * 1e12:.1f} ps is out of reach")
    return starts[-keep:], delays[-keep:]


def ramp_samples(time, ref, fb, ctl, ramp, level):
    """Loop delay against vctrl for rising and falling edges, vctrl read when the edge is halfway through.

    The first warm-up edges are dropped, since the first edges run slow while the band plates charge.
    """
    period = 1 / ramp.frequency
    total = ramp.warm + ramp.cycles + ramp.hold
    samples = {}
    for edge in ("rise", "fall"):
        starts = crossings(time, ref, level, edge)
        if starts.size != total:
            raise MeasureError(f"{starts.size} reference {edge} edges, not {total}")
        ends = crossings(time, fb, level, edge)
        if ends.size and ends[-1] > time[-1] - 0.05 * period:
            raise MeasureError("the last feedback edge reached the end of the run")
        paired, delays = paired_delays(starts, ends, period)
        useful = paired >= starts[DROPPED]
        volts = np.interp(paired[useful] + delays[useful] / 2, time, ctl)
        samples[edge] = (volts, delays[useful])
    return samples


def run_ramps(setup, ramps, name, title):
    """Delay samples of every ramp; a ramp that can't be read gets None, with the reason printed."""
    data = setup.folder / f"{name}.data"
    _, cpu, _ = setup.run_stepped(name, title, lambda step: line_deck(setup, ramps, data, step), LINE_STEPS)
    names = [f"v({kind}_{ramp.name})" for ramp in ramps for kind in ("ref", "fb", "ctl")]
    columns = read_wrdata(data, names)
    results = {}
    for ramp in ramps:
        try:
            results[ramp.name] = ramp_samples(columns["time"], columns[f"v(ref_{ramp.name})"],
                                              columns[f"v(fb_{ramp.name})"], columns[f"v(ctl_{ramp.name})"],
                                              ramp, setup.vdd / 2)
        except MeasureError as error:
            print(f"  {ramp.name}: {error}")
            results[ramp.name] = None
    return results, cpu


def delay_at(samples, volts):
    """Delay at one vctrl by linear interpolation; None outside the reach of the passed edges."""
    if samples is None:
        return None
    levels, delays = samples
    order = np.argsort(levels)
    levels, delays = levels[order], delays[order]
    if levels.size < 2 or not levels[0] <= volts <= levels[-1]:
        return None
    return float(np.interp(volts, levels, delays))


def vctrl_at(samples, delay):
    """The vctrl at which the delay samples reach a given delay, by linear interpolation; None outside."""
    if samples is None:
        return None
    levels, delays = samples
    order = np.argsort(delays)
    delays, levels = delays[order], levels[order]
    if delays.size < 2 or not delays[0] <= delay <= delays[-1]:
        return None
    return float(np.interp(delay, delays, levels))


def slope_at(samples, volts, span):
    """Least-squares ds/dV of the samples within span of volts."""
    levels, delays = samples
    near = np.abs(levels - volts) <= span
    if np.count_nonzero(near) < 3:
        raise MeasureError(f"fewer than three samples within {span * 1e3:.0f} mV of {volts:.3f} V")
    return float(np.polyfit(levels[near], delays[near], 1)[0])


def read_values(text, names):
    """Values printed as `name = number` by the deck; a missing one raises."""
    values = {}
    for line in text.split("\n"):
        words = line.split()
        if len(words) >= 3 and words[1] == "=":
            try:
                values[words[0].lower()] = float(words[2])
            except ValueError:
                continue
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise MeasureError(f"the deck printed no {', '.join(missing)}")
    return {name: values[name.lower()] for name in names}


def levels(setup):
    """Tap voltages of the bias divider at the corner's supply (V)."""
    body = "\n".join([f"Vdd vdd 0 {setup.vdd}", "Xbias nbias pbias vpre_s vpre_l vpre_m vth_hi vth_lo vth_lm vdd 0 bias",
                      ".control", "set num_threads=1", "op",
                      *[f"let {name}_v = v({name})" for name in LEVELS],
                      f"print {' '.join(f'{name}_v' for name in LEVELS)}", ".endc"])
    text = setup.run("levels", "bias divider taps", body, parents=False)
    return {name: value for name, value in
            zip(LEVELS, read_values(text, [f"{name}_v" for name in LEVELS]).values())}


def divider(cells):
    """The resistors and capacitors of the bias cell alone, as subcircuit bias_taps with the same pins."""
    block = subckt(cells, "bias").split("\n")
    resistors = [line for line in block[1:-1] if line.strip()[:1].upper() == "R"]
    if not resistors:
        raise MeasureError("the bias cell has no divider")
    # keep only the capacitors on divider nodes, since the others would float
    nodes = {node for line in resistors for node in line.split()[1:3]}
    kept = resistors + [line for line in block[1:-1] if line.strip()[:1].upper() == "C"
                        and set(line.split()[1:3]) <= nodes | {"vss", "0"}]
    words = block[0].split()
    return "\n".join([" ".join([words[0], "bias_taps", *words[2:]]), *kept, ".ends bias_taps"])


def trip_deck(setup, cells, levels_now, cases, trips_at, largest_step=DECISION_STEPS[0]):
    """One decision of every comparator copy at the vctrl given for it, read 0.8 ns after the clock rises."""
    vdd = setup.vdd
    period = 1 / CLOCK
    lines = [cells, f"Vdd vdd 0 {vdd}", "Vtrial_low trial_low 0 0", f"Vtrial_high trial_high 0 {vdd}"]
    for name, (seed, comparator) in cases.items():
        trial = "trial_high" if comparator == "lm" else "trial_low"
        lines += [
            f"Xtaps_{name} 0 0 vpre_s_{name} vpre_l_{name} vpre_m_{name} vth_hi_{name} vth_lo_{name} vth_lm_{name} vdd 0 bias_taps",
            f"Vclk_{name} clock_source_{name} 0 pulse(0 {vdd} {CLOCK_START} {EDGE} {EDGE} {period / 2 - EDGE} {period})",
            f"Rclk_{name} clock_source_{name} clock_{name} 50",
            f"Vc_{name} drive_{name} 0 dc {trips_at[name]:.6f}",
            f"Rc_{name} drive_{name} vctrl_{name} 1k",
            f"Cc_{name} vctrl_{name} 0 1p",
            f"X_{name} vctrl_{name} vth_hi_{name} vth_lo_{name} vth_lm_{name} {trial} clock_{name} "
            f"hi_{name} lo_{name} vdd 0 wcomp_{seed}",
            f"Chi_{name} hi_{name} 0 0.5f",
            f"Clo_{name} lo_{name} 0 0.5f",
        ]
    # Start from the levels with uic, because an operating point leaves the set-reset latches
    # balanced at their metastable point. The taps and vctrl start at their levels, the rest settles
    # while the clock is low.
    starts = [f"v(vctrl_{name})={trips_at[name]:.6f}" for name in cases]
    starts += [f"v({tap}_{name})={levels_now[tap]:.6f}" for name in cases for tap in LEVELS]
    starts += [f"v(x_{name}.in_l)={trips_at[name]:.6f}" for name in cases]
    starts += [f"v(x_{name}.ref_l)={levels_now['vth_lm' if comparator == 'lm' else 'vth_lo']:.6f}"
               for name, (seed, comparator) in cases.items()]
    lines += [".ic " + " ".join(starts), ".control", "set num_threads=1", f"tran 1p {DECISION_STOP:.4g} 0 {largest_step:.4g} uic"]
    for name, (seed, comparator) in cases.items():
        output, sense = ("hi", "oh") if comparator == "hi" else ("lo", "ol")
        lines.append(f"meas tran out_{name} find v({output}_{name}) at={DECISION_READ:.4g}")
        for side in ("n", "p"):
            lines.append(f"meas tran sense_{side}_{name} find v(x_{name}.{sense}_{side}) at={DECISION_READ:.4g}")
    lines.append(".endc")
    return "\n".join(lines)


def decision_groups(cases, size=DECISION_GROUP):
    """The cases in decks of at most size, in their own order."""
    if size < 1:
        raise RangeError("a deck needs room for one case or more")
    names = list(cases)
    return [{name: cases[name] for name in names[start:start + size]} for start in range(0, len(names), size)]


def decision_key(volts):
    """A vctrl rounded to 0.1 uV, so that the same grid point reached by another bracket matches."""
    return round(volts * 1e7)


def bisect(setup, cells, taps, cases, low, high, steps, known=None):
    """Trip point of every case by bisection of single decisions, each run one clock edge for its group of cases.

    Once a deck has stopped at a step, the later decks of the bisection start at the shorter one.
    known maps a case to the decisions already made, by decision_key of vctrl, and takes the new ones;
    a case is not run again at a vctrl where it has decided.
    """
    choices = list(DECISION_STEPS)
    low, high = dict(low), dict(high)
    known = {} if known is None else known
    cpu = 0.0
    for step in range(steps):
        middle = {name: (low[name] + high[name]) / 2 for name in cases}
        pending = {name: case for name, case in cases.items()
                   if decision_key(middle[name]) not in known.get(name, {})}
        groups = decision_groups(pending) if pending else []
        outputs = {}
        for number, group in enumerate(groups, 1):
            label = "trips" if len(groups) == 1 else f"trips_{number}"
            text, used, ran = setup.run_stepped(
                label, "window comparator decisions",
                lambda largest, group=group: trip_deck(setup, cells, taps, group, middle, largest),
                choices, parents=False)
            cpu += used
            choices = choices[choices.index(ran):]
            outputs |= read_values(text, [f"{kind}_{name}" for name in group for kind in ("out", "sense_n", "sense_p")])
        for name, (seed, comparator) in pending.items():
            decided, sense = outputs[f"out_{name}"], outputs[f"sense_n_{name}"] - outputs[f"sense_p_{name}"]
            if not (decided < 0.2 * setup.vdd or decided > 0.8 * setup.vdd) or abs(sense) < 0.5 * setup.vdd:
                raise MeasureError(f"comparator {name} gave {decided:.3f} V, no decision")
            raised = decided > setup.vdd / 2
            # The sense nodes show this clock's decision, and the output must follow it rather
            # than hold the latch's state from the start.
            if (sense < 0) != raised:
                raise MeasureError(f"comparator {name} output does not follow its decision")
            known.setdefault(name, {})[decision_key(middle[name])] = raised
        for name, (seed, comparator) in cases.items():
            # win_hi rises above the trip point, win_lo below it
            if (comparator == "hi") == known[name][decision_key(middle[name])]:
                high[name] = middle[name]
            else:
                low[name] = middle[name]
    return {name: (low[name] + high[name]) / 2 for name in cases}, cpu


def widening_bisect(setup, cells, taps, cases, centres, span, steps, bisector=bisect):
    """Trip points on the grid of a bisection over centre +- span in `steps` steps, begun over half the span.

    Half the span in one step fewer ends on the same grid, since the whole span's second step only
    confirms that the trip lies inside the half. A case that ends in the outermost step of the half
    is bisected again over the whole span, reusing the decisions of the half wherever the two meet.
    """
    narrow = span / 2
    known = {}
    trips, cpu = bisector(setup, cells, taps, cases, {name: centres[name] - narrow for name in cases},
                          {name: centres[name] + narrow for name in cases}, steps - 1, known)
    reach = narrow * (1 - 0.5 ** (steps - 1)) - 1e-7
    outer = {name: case for name, case in cases.items() if abs(trips[name] - centres[name]) > reach}
    if outer:
        print(f"  {', '.join(outer)} at the edge of {narrow * 1e3:g} mV, bisected again over {span * 1e3:g} mV",
              flush=True)
        again, used = bisector(setup, cells, taps, outer, {name: centres[name] - span for name in outer},
                               {name: centres[name] + span for name in outer}, steps, known)
        trips |= again
        cpu += used
    return trips, cpu


def comparator_trips(setup, seeds=None, sigma_vt=None):
    """Trip point of vctrl minus the threshold tap, per comparator and seed, by bisection of single decisions.

    Every seed is one die: a seeded copy of wcomp placed twice, for the upper comparator and for the
    lower one. The lower one is bisected against vth_lo first and then, with trial high, against
    vth_lm in a narrow bracket around its vth_lo result, since both levels reach the same input
    devices. Each copy has its own bias divider for its thresholds and 1 pF on vctrl.
    """
    if seeds is None or sigma_vt is None:
        sigma_vt, count = mismatch_settings(setup.corner)
        seeds = range(count)
    taps = levels(setup)
    cells = "\n".join([divider(setup.cells)] + [seeded_subckt(setup.cells, "wcomp", seed, sigma_vt, f"wcomp_{seed}")
                                                for seed in seeds])
    threshold = {"hi": taps["vth_hi"], "lo": taps["vth_lo"], "lm": taps["vth_lm"]}

    # upper comparator and lower comparator against vth_lo
    cases = {f"{comparator}{seed}": (seed, comparator) for seed in seeds for comparator in ("hi", "lo")}
    trips, cpu = widening_bisect(setup, cells, taps, cases,
                                 {name: threshold[comparator] for name, (seed, comparator) in cases.items()},
                                 TRIP_SPAN, TRIP_STEPS)

    # lower comparator against vth_lm
    shift = threshold["lm"] - threshold["lo"]
    cases = {f"lm{seed}": (seed, "lm") for seed in seeds}
    centres = {f"lm{seed}": trips[f"lo{seed}"] + shift for seed in seeds}
    margin, used = widening_bisect(setup, cells, taps, cases, centres, MARGIN_SPAN, MARGIN_STEPS)
    trips |= margin
    cpu += used

    offsets = {comparator: [] for comparator in COMPARATORS}
    for seed in seeds:
        for comparator in COMPARATORS:
            span = MARGIN_SPAN if comparator == "lm" else TRIP_SPAN
            centre = trips[f"lo{seed}"] + shift if comparator == "lm" else threshold[comparator]
            trip = trips[f"{comparator}{seed}"]
            # a trip point beyond the bracket ends in its outermost step
            if abs(trip - centre) > span * (1 - 0.5 ** (MARGIN_STEPS if comparator == "lm" else TRIP_STEPS)) - 1e-7:
                raise MeasureError(f"comparator {comparator}{seed} trips at the edge of its bracket")
            offsets[comparator].append(trip - threshold[comparator])
    latency, latency_cpu = comparator_latency(setup, taps)
    return {"offsets": offsets, "levels": taps, "latency": latency, "cpu": cpu + latency_cpu,
            "sigma_vt": sigma_vt, "seeds": list(seeds)}


def worst_trips(offsets):
    """Most negative and most positive offset per comparator, from per-seed lists."""
    worst = {}
    for comparator in COMPARATORS:
        values = offsets.get(comparator)
        if not values:
            raise RangeError(f"no trip points for comparator {comparator}")
        values = np.asarray(values, dtype=float)
        if not np.all(np.isfinite(values)):
            raise RangeError(f"comparator {comparator} has a trip point that is not a number")
        worst[comparator] = (float(values.min()), float(values.max()))
    return worst


def comparator_latency(setup, taps):
    """Worst delay from the clock's rising edge to win_hi or win_lo at 3 mV of overdrive, both ways."""
    vdd = setup.vdd
    period = 1 / CLOCK
    cycles = 3
    data = setup.folder / "latency.data"
    lines = [divider(setup.cells), f"Vdd vdd 0 {vdd}", "Vtrial trial 0 0",
             f"Vclk clock_source 0 pulse(0 {vdd} {CLOCK_START} {EDGE} {EDGE} {period / 2 - EDGE} {period})",
             "Rclk clock_source clock 50"]
    for comparator, tap in (("hi", taps["vth_hi"]), ("lo", taps["vth_lo"])):
        points = [(0.0, tap - LATENCY_OVERDRIVE)]
        for number in range(1, cycles + 1):
            change = CLOCK_START + (number - 0.5) * period
            level = tap + (LATENCY_OVERDRIVE if number % 2 else -LATENCY_OVERDRIVE)
            points += [(change, points[-1][1]), (change + 20e-12, level)]
        wave = " ".join(f"{moment:.6e} {level:.6f}" for moment, level in points)
        lines += [f"Xtaps_{comparator} 0 0 vpre_s_{comparator} vpre_l_{comparator} vpre_m_{comparator} "
                  f"vth_hi_{comparator} vth_lo_{comparator} vth_lm_{comparator} vdd 0 bias_taps",
                  f"Vc_{comparator} drive_{comparator} 0 pwl({wave})",
                  f"Rc_{comparator} drive_{comparator} vctrl_{comparator} 100",
                  f"Cc_{comparator} vctrl_{comparator} 0 1p",
                  f"X_{comparator} vctrl_{comparator} vth_hi_{comparator} vth_lo_{comparator} vth_lm_{comparator} "
                  f"trial clock hi_{comparator} lo_{comparator} vdd 0 wcomp",
                  f"Chi_{comparator} hi_{comparator} 0 0.5f", f"Clo_{comparator} lo_{comparator} 0 0.5f"]
    nodes = "v(clock) v(hi_hi) v(lo_lo)"
    stop = CLOCK_START + (cycles + 0.6) * period
    starts = [f"v(vctrl_{comparator})={taps[f'vth_{comparator}'] - LATENCY_OVERDRIVE:.6f}" for comparator in ("hi", "lo")]
    starts += [f"v({tap}_{comparator})={taps[tap]:.6f}" for comparator in ("hi", "lo") for tap in LEVELS]
    starts += [f"v(x_{comparator}.in_l)={taps[f'vth_{comparator}'] - LATENCY_OVERDRIVE:.6f}" for comparator in ("hi", "lo")]
    starts += [f"v(x_{comparator}.ref_l)={taps['vth_lo']:.6f}" for comparator in ("hi", "lo")]
    lines += [".ic " + " ".join(starts), ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"save {nodes}", f"tran 2p {stop:.6e} 0 5p uic", f"wrdata {data} {nodes}", ".endc"]
    setup.run("latency", "window comparator latency", "\n".join(lines), parents=False)
    columns = read_wrdata(data, ["v(clock)", "v(hi_hi)", "v(lo_lo)"])
    return decision_latency(columns["time"], columns["v(clock)"], [columns["v(hi_hi)"], columns["v(lo_lo)"]],
                            vdd / 2, cycles), setup.cpu_seconds


def decision_latency(time, clock_wave, outputs, level, changes):
    """Largest time from a clock rise to the output edge that follows it, over every output edge.

    Each output must change at every one of the last `changes` clock rises, or a decision was missed.
    """
    rises = crossings(time, clock_wave, level, "rise")
    if rises.size < changes:
        raise MeasureError(f"{rises.size} clock rises, not {changes}")
    worst = 0.0
    for wave in outputs:
        edges = np.sort(np.concatenate([crossings(time, wave, level, "rise"), crossings(time, wave, level, "fall")]))
        for rise in rises[-changes:]:
            following = edges[(edges > rise) & (edges < rise + 0.5 / CLOCK)]
            if following.size != 1:
                raise MeasureError(f"{following.size} output edges after the clock rise at {rise * 1e9:.2f} ns")
            worst = max(worst, float(following[0] - rise))
    return worst


def worst_levels(taps, worst):
    """vctrl at the band ends and presets with the comparators' worst trip points.

    The short end is where the upper comparator trips first (its most negative offset) and the long
    end where the lower one trips first (its most positive), since both give the band the least reach.
    """
    for name in ("vth_hi", "vth_lo", "vth_lm", "vpre_s"):
        if name not in taps:
            raise RangeError(f"no level {name}")
    return {"short": taps["vth_hi"] + worst["hi"][0], "long": taps["vth_lo"] + worst["lo"][1],
            "margin": taps["vth_lm"] + worst["lm"][1], "preset": taps["vpre_s"],
            "middle": (taps["vth_hi"] + taps["vth_lo"]) / 2}


def search_stops(margin):
    """Whether a 2.0 GHz search stops at a band with this delay at the margin level (s), with the
    settled offset to spare."""
    return margin >= 1 / SLOW + SETTLED_OFFSET


def next_period(ends):
    """Clock period for the next band: its long end estimated one span past the last band's long end."""
    if not ends:
        return 1 / FAST
    last = ends[-1]
    guess = last["long"] + (last["long"] - last["short"])
    return float(np.clip(guess, 1 / FAST, 1 / SLOW))


def band_figures(ends):
    """Overlap figures from band ends in s (dicts with short, long, margin and preset).

    The overlap of bands k and k+1 is the long end of k minus the short end of k+1, in percent of the
    wider of the two spans. The preset overlap is band k at the margin level minus band k+1 at the
    short-end preset. The longest delay at the margin level is the last band's, the slowest that a
    2.0 GHz search tries, which a trial accepts only if it reaches the period there.
    """
    if len(ends) < 1:
        raise RangeError("no band ends")
    for number, band in enumerate(ends):
        for key in ("short", "long", "margin", "preset"):
            value = band.get(key)
            if number == 0 and key == "preset":
                continue
            if value is None or not np.isfinite(value) or value <= 0:
                raise RangeError(f"band {number} has no {key} delay")
        if band["long"] <= band["short"]:
            raise RangeError(f"band {number} is no longer at its long end than at its short end")
    overlaps, percents, presets = [], [], []
    for band, following in zip(ends, ends[1:]):
        overlap = band["long"] - following["short"]
        span = max(band["long"] - band["short"], following["long"] - following["short"])
        overlaps.append(overlap)
        percents.append(100 * overlap / span)
        presets.append(band["margin"] - following["preset"])
    figures = {"shortest_ps": ends[0]["short"] * 1e12, "longest_ps": ends[-1]["long"] * 1e12,
               "margin_longest_ps": ends[-1]["margin"] * 1e12}
    if overlaps:
        figures |= {"overlap_pct": min(percents), "min_overlap_ps": min(overlaps) * 1e12,
                    "preset_overlap_ps": min(presets) * 1e12}
    return figures


def overlap_volts(ends, curves, at):
    """Overlap in vctrl on both sides of every band boundary (V).

    The lower side runs from the long end of band k up to where band k meets the short end of band
    k+1, and the lower comparator's offset must fit in it. The upper side runs from the short end of
    band k+1 down to where band k+1 meets the long end of band k, for the upper comparator.
    A boundary that the curves do not reach counts as no overlap.
    """
    lower, upper = [], []
    for number in range(len(ends) - 1):
        meets = vctrl_at(curves[number], ends[number + 1]["short"])
        lower.append(-np.inf if meets is None else meets - at["long"])
        meets = vctrl_at(curves[number + 1], ends[number]["long"])
        upper.append(-np.inf if meets is None else at["short"] - meets)
    return lower, upper


def lock_point(ends, curves, at, span, period=1 / FAST):
    """Band, vctrl and line gain at the lock point of one period, as the band search finds it.

    The search keeps the first band whose delay at the margin level reaches the period. The gain
    is the least-squares slope of the rising-edge samples within span (V) of the lock point, in ps
    per mV, positive when the delay falls as vctrl rises.
    """
    for band, (end, curve) in enumerate(zip(ends, curves)):
        if end["margin"] is None or end["margin"] < period:
            continue
        if curve is None:
            raise RangeError(f"band {band} has no delay curve")
        volts = vctrl_at(curve["rise"], period)
        if volts is None:
            raise RangeError(f"band {band} does not reach {period * 1e12:.1f} ps on its ramp")
        gain = -slope_at(curve["rise"], volts, span) * 1e9
        if gain <= 0:
            raise RangeError(f"band {band} has a delay that rises with vctrl at the lock point")
        return {"lock_band": band, "lock_vctrl_mv": volts * 1e3, "k_vcdl_lock_ps_per_mv": gain,
                "band_span_mv": (at["short"] - at["long"]) * 1e3}
    raise RangeError(f"no band reaches {period * 1e12:.1f} ps at the margin level")


def doubled_wire(header, factor=2.0):
    """The corner's header with its cwire parameter multiplied by factor; a header without one fails."""
    pattern = re.compile(r"^(\s*\.param\s+cwire\s*=\s*)(\S+)\s*$", re.I | re.M)
    found = pattern.findall(header)
    if len(found) != 1:
        raise RangeError(f"the header sets cwire {len(found)} times, not once")
    try:
        value = float(found[0][1])
    except ValueError:
        raise RangeError(f"the header's cwire of {found[0][1]} is not a number") from None
    if not value > 0:
        raise RangeError(f"the header's cwire of {value} is not positive")
    return pattern.sub(lambda match: f"{match.group(1)}{value * factor:.6e}", header), value * factor


def band_ramp(name, band, period, at, vdd):
    low = at["long"] - RAMP_MARGIN * vdd
    high = at["short"] + RAMP_MARGIN * vdd
    return Ramp(name, band, 1 / period, low, high, ramp_cycles(low, high, RAMP_STEP * vdd),
                BAND_HOLD, BAND_TAIL_PERIODS, BAND_WARM)


def measure_range(setup, trips=None):
    """Band ends at the comparators' worst trip points, each band clocked near the period that it serves.

    Band 0 runs at 3.2 GHz. Each later band runs at its estimated long-end delay, held to 2.0 to
    3.2 GHz. The search never tries a band after the first whose delay at the margin level reaches
    500 ps with the settled offset to spare, so the bands stop there and the longest delay is that
    band's long end.
    """
    trips = trips or comparator_trips(setup)
    worst = worst_trips(trips["offsets"])
    at = worst_levels(trips["levels"], worst)
    vdd = setup.vdd
    cpu = 0.0
    ends, slopes, curves = [], [], []
    for band in range(BANDS):
        period = next_period(ends)
        ramp = band_ramp(f"band{band}", band, period, at, vdd)
        print(f"  band {band} at {1e-9 / period:.2f} GHz, vctrl {ramp.low:.3f} to {ramp.high:.3f} V", flush=True)
        samples, used = run_ramps(setup, [ramp], f"band{band}", f"loop delay of band {band}")
        cpu += used
        print(f"  band {band}: {ramp.cycles} ramp cycles, {used:.1f} CPU s", flush=True)
        rising = samples[ramp.name] and samples[ramp.name]["rise"]
        end = {key: delay_at(rising, at[key]) for key in ("short", "long", "margin", "preset")}
        end["frequency"] = 1 / period
        ends.append(end)
        curves.append(samples[ramp.name])
        missing = [key for key in ("short", "long", "margin", "preset") if end[key] is None]
        if missing:
            raise RangeError(f"band {band} lost edges or fell short at its {', '.join(missing)} level")
        slopes.append(-slope_at(rising, at["middle"], SLOPE_SPAN * vdd))
        print(f"  band {band}: {end['short'] * 1e12:.1f} to {end['long'] * 1e12:.1f} ps, "
              f"{end['margin'] * 1e12:.1f} ps at the margin, {end['preset'] * 1e12:.1f} ps at the preset", flush=True)
        if search_stops(end["margin"]):
            break
    figures = band_figures(ends)

    if len(ends) > 1:
        lower, upper = overlap_volts(ends, [curve["rise"] for curve in curves], at)
        figures["min_overlap_lo_mv"] = 1e3 * min(lower)
        figures["min_overlap_hi_mv"] = 1e3 * min(upper)

    figures |= lock_point(ends, curves, at, SLOPE_SPAN * vdd)

    # longest delay with vctrl at zero, in the slowest band that a 2.0 GHz search can try
    stall = Ramp("stall", len(ends) - 1, SLOW, 0.0, 0.0, 2)
    samples, used = run_ramps(setup, [stall], "stall", "loop delay at vctrl = 0")
    cpu += used
    if samples["stall"] is None:
        raise RangeError(f"band {stall.band} loses edges at vctrl = 0 and 2.0 GHz")
    passed = samples["stall"]["rise"][1].size
    if passed < stall.cycles + stall.hold:
        raise RangeError(f"only {passed} edges passed band {stall.band} at vctrl = 0")
    figures["stall_ps"] = 1e12 * max(float(np.max(samples["stall"][edge][1])) for edge in ("rise", "fall"))
    return {**figures, "figures": figures, "short": [end["short"] for end in ends],
            "long": [end["long"] for end in ends], "ends": ends, "k_vcdl": slopes, "levels": at, "taps": trips["levels"],
            "worst": worst, "curves": curves, "stall_band": stall.band, "cpu": cpu + trips["cpu"],
            "latency": trips["latency"]}


def tuning(setup, bands, vctrl_grid, frequency):
    """Loop delay per band against vctrl at one frequency, from one ramp a band; nan where edges are lost."""
    grid = np.asarray(vctrl_grid, dtype=float)
    if grid.size < 2 or np.any(np.diff(grid) <= 0):
        raise RangeError("the vctrl grid must ascend with two points or more")
    step = float(np.min(np.diff(grid)))
    table = []
    for band in bands:
        ramp = Ramp(f"tune{band}", band, frequency, float(grid[0]), float(grid[-1]),
                    ramp_cycles(float(grid[0]), float(grid[-1]), step))
        samples, _ = run_ramps(setup, [ramp], f"tune{band}", f"tuning of band {band}")
        rising = samples[ramp.name] and samples[ramp.name]["rise"]
        table.append([np.nan if (value := delay_at(rising, level)) is None else value for level in grid])
    return {"vctrl": grid.tolist(), "delay": table, "frequency": frequency, "bands": list(bands)}


def write_curves(path, result):
    """Rising-edge loop delay against vctrl of every measured band, as measured on its ramp."""
    with open(path, "w") as handle:
        handle.write("band,frequency_hz,vctrl_v,delay_s\n")
        for band, (end, curve) in enumerate(zip(result["ends"], result["curves"])):
            levels, delays = curve["rise"]
            for level, delay in sorted(zip(levels, delays)):
                handle.write(f"{band},{end['frequency']:.6e},{level:.5f},{delay:.6e}\n")


def main():
    parser = argparse.ArgumentParser(description="Delay range, band overlap and comparator trip points at one corner.")
    parser.add_argument("--corner", default="tt", help="corner for a hand run (signoff sets its own)")
    parser.add_argument("--folder", help="run folder for a hand run")
    parser.add_argument("--double-wire", action="store_true", help="double the header's cwire on every net")
    args = parser.parse_args()
    started = clock.process_time()
    setup = Setup(args.folder, args.corner)
    print(f"range bench at {setup.corner}, {setup.vdd} V, {setup.temp} C, in {setup.folder}")

    # doubled wire loads
    if args.double_wire:
        setup.header, wire = doubled_wire(setup.header)
        print(f"wire load doubled to {wire * 1e15:.3f} fF on every net", flush=True)

    # trip points over the seeds
    sigma_vt, count = mismatch_settings(setup.corner)
    print(f"comparator trip points, {count} seeds, sigma_vt = {sigma_vt * 1e3:.1f} mV", flush=True)
    trips = comparator_trips(setup, range(count), sigma_vt)
    for comparator in COMPARATORS:
        values = np.asarray(trips["offsets"][comparator]) * 1e3
        print(f"  {comparator}: offset {values.min():+.2f} to {values.max():+.2f} mV, sigma {values.std(ddof=1):.2f} mV")

    # band ends and overlaps
    print("band ends at the worst trip points", flush=True)
    result = measure_range(setup, trips)
    write_curves(setup.folder / "tuning.csv", result)
    figures = result["figures"]
    for name, value in result["taps"].items():
        print(f"{name}_share = {value / setup.vdd:.4f}")
    for band, (end, slope) in enumerate(zip(result["ends"], result["k_vcdl"])):
        print(f"band{band}_short_ps = {end['short'] * 1e12:.2f}")
        print(f"band{band}_long_ps = {end['long'] * 1e12:.2f}")
        print(f"band{band}_k_vcdl_ps_per_mv = {slope * 1e9:.4f}")
    for comparator in COMPARATORS:
        low, high = result["worst"][comparator]
        print(f"offset_{comparator}_min_mv = {low * 1e3:.2f}")
        print(f"offset_{comparator}_max_mv = {high * 1e3:.2f}")
    print(f"comparator_latency_ps = {result['latency'] * 1e12:.1f}")
    print(f"lock_band = {figures['lock_band']}")
    print(f"lock_vctrl_mv = {figures['lock_vctrl_mv']:.1f}")
    print(f"k_vcdl_lock_ps_per_mv = {figures['k_vcdl_lock_ps_per_mv']:.4f}")
    print(f"band_span_mv = {figures['band_span_mv']:.1f}")
    print(f"stall_band = {result['stall_band']}")
    print(f"stall_ps = {figures['stall_ps']:.2f}")
    for name in ("shortest_ps", "longest_ps", "margin_longest_ps", "overlap_pct", "preset_overlap_ps",
                 "min_overlap_ps"):
        if name not in figures:
            raise RangeError(f"no {name}: a single band covers the range, so no overlap was measured")
        print(f"{name} = {figures[name]:.3f}")
    for comparator in COMPARATORS:
        print(f"offset_{comparator}_3sigma_mv = {3e3 * np.std(trips['offsets'][comparator], ddof=1):.2f}")
    print(f"min_overlap_lo_mv = {figures['min_overlap_lo_mv']:.2f}")
    print(f"min_overlap_hi_mv = {figures['min_overlap_hi_mv']:.2f}")
    ngspice = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {ngspice.ru_utime + ngspice.ru_stime:.1f}")
    print(f"python_cpu_s = {clock.process_time() - started:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, MeasureError, RangeError, MismatchError) as error:
        print(f"range bench stopped: {error}")
        sys.exit(1)
