"""Lock detector windows with mismatch"""

import argparse
import math
import resource
import sys
import time as clock
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import duty  # noqa: E402
import range as delay_range  # noqa: E402
from blocks import bits  # noqa: E402
from measure import MeasureError, crossings, read_wrdata  # noqa: E402
from mismatch import MismatchError, mismatch_settings, seeded_subckt, subckt  # noqa: E402
from spicerun import Setup, SimulationError  # noqa: E402

CELL = "lockdet"
EDGE = 15e-12
SOURCE_OHMS = 50
LOAD = "0.5f"
FREQUENCY = 3.2e9

# The window runs take steps of up to 2 ps. Against 1 ps at tt, the nominal windows and every flip
# time stayed and four seeds' edges moved by at most 0.3 ps, one bracket step, at 0.6 of the CPU.
# The path runs of the harmonic cases take 2 ps as the duty bench's paths do, and repeat at 1 ps
# if a run stops with a timestep too small.
MAX_STEP = 2e-12
PATH_STEPS = (2e-12, 1e-12)

# Every node starts at zero, and an fb edge 26 ps in was seen to find the delay chains still
# settling. The first ref edge comes 200 ps in, so fb's first edge comes 75 ps in or later. With
# the first ref edge at 150 ps and fb 70 ps early, every output edge kept its time against 300 ps.
START = 200e-12

# A decision is read 0.95 T after its ref edge, while the output latch is transparent. A sampler
# clocked within a fraction of a ps of its window edge can still be resolving then, and such a
# sample is read as outside, since the lock logic could not count it as inside. Each error is held
# for one cycle only, so a sampler whose output creeps over several cycles near its edge is read
# at its first cycle, and its edges then depend on the cycles before.
SAMPLE_AT = 0.95
DECIDED = 0.25

# Every window edge and flip time is bracketed to 0.5 ps by halving within a reach of the value
# expected, which is the nominal part's for a seed and the middle of the corners' values for the
# nominal part. A seed's edge within eight strides of the nominal one closes in four runs of one
# test each, which costs fewer cycles than more tests a run in fewer runs. A bound at the end of
# the reach has the end tested and then the reach doubled. The stride stays just under the
# resolution, because the errors at the pins differ from the planned ones by a few fs.
RESOLUTION = 0.5e-12
STRIDE = 0.49e-12
NOMINAL_EDGES = {"fine": 22.5e-12, "coarse": 59.5e-12}
NOMINAL_REACH = {"fine": 8 * STRIDE, "coarse": 16 * STRIDE}
SEED_REACH = 8 * STRIDE
MAX_ROUNDS = 16
LARGEST_ERROR = 0.4

# A run has four cycles or more, since every cycle also moves the flip time tests. Where a part has
# fewer open edges than that, the spare cycles split the brackets of those edges into more parts.
MIN_CYCLES = 4

# Every device of a deck shares its time steps, so a part in a deck with others also takes the
# steps of their edges. The seeds run one to a deck. At tt two seeds run alone took 3,000 and 3,100
# iterations and 9.9 s of CPU together, and 3,500 iterations and 11.4 s in one deck.
GROUP = 1

WINDOWS = ("fine", "coarse")
SIDES = ("early", "late")
EDGES = tuple((window, side) for window in WINDOWS for side in SIDES)
SIGN = {"early": -1, "late": 1}


# Harmonic cases: name, loop delay in periods and the expected harm. T is the 3.2 GHz lock point
# of the duty bench's band search, read at the fine window's error either way.
HARMONIC_CASES = (("t", 1, False), ("2t", 2, True), ("3t", 3, True))
LOCK_FREQUENCY = 3.2e9

# 2T and 3T are tried in the slowest band first and then one band faster at a time, until the path
# carries the clock over the whole fit. A starved stage swallows the pulses of a clock whose half
# period is only about twice its delay, so a slow band may carry no harmonic at all, and a case
# that no band carries can't lock at that corner. The runs sit at the top of the window, where
# a band's stages are fastest, and the band delays that set the trial frequencies are read at 2 GHz.
HARMONIC_LEVEL = "vth_hi"
HARMONIC_OFFSETS = (-0.02, -0.01, 0.0)
DELAY_FREQUENCY = 2.0e9

# The T case runs the path at these vctrl offsets from its lock point, and every tap edge is fitted
# against the loop delay, so that the lock with the fine window's error either way is read off the fit.
# The upper offset is twice the lower, because the line gains less delay per volt near the top of the
# window, and at ss +50 mV did not reach T less the fine error.
# Only the middle path carries a lock detector, which reads harm there, since one costs more than
# ten paths; the others carry its tap load as one inverter.
OFFSETS = (-0.05, 0.0, 0.1)
HARMONIC_WARM = 4
HARMONIC_MEASURED = 2
DETECTOR_LOAD = "1f"
TAPS = ("tap2", "tap4")
TAP_KINDS = ("rise", "fall")
SAMPLER = {"tap2": "h2_q", "tap4": "h4_q"}

# The harmonic samplers' flip times ride in the window runs: every even cycle moves each tap's
# rising edge near the ref edge and every odd one its falling edge, so a tap runs at half the
# clock. The test edges are as slow as a line stage's.
TAP_EDGE = 30e-12
NOMINAL_FLIPS = {"rise": 6.5e-12, "fall": 10e-12}
LARGEST_SKEW = 0.3


class SearchError(RuntimeError):
    pass


class HarmonicError(ValueError):
    pass


def reached(low, high, centre, reach):
    """The part of (low, high) to split next, within reach of the centre, and the reach.

    Where a bound comes within a stride of the reach's end, the part is widened so that the end is
    tested next. Once a bound lies at the end, the reach doubles until it passes the bound and the
    new end is tested, so that a far edge costs a few runs more rather than a search over the gap.
    """
    tested = 0.1 * STRIDE
    start, end = max(low, centre - reach), min(high, centre + reach)
    if end - start > STRIDE + tested or (start == low and end == high):
        return start, end, reach

    # low bound near the end of reach above
    if end < high:
        if low < centre + reach - tested:
            return start, 2 * end - start, reach
        while centre + reach < low + STRIDE:
            reach *= 2
        end = min(high, centre + reach)
        return (low, high, reach) if end == high else (low, 2 * end - low, reach)

    # high bound near the end of reach below
    if high > centre - reach + tested:
        return 2 * start - end, end, reach
    while centre - reach > high - STRIDE:
        reach *= 2
    start = max(low, centre - reach)
    return (low, high, reach) if start == low else (2 * start - high, high, reach)


@dataclass
class Bracket:
    """One window edge in |e|: the largest |e| seen inside and the smallest seen outside."""

    inside: float = 0.0
    outside: float | None = None
    centre: float = 0.0
    reach: float = SEED_REACH

    def add(self, error, is_inside):
        error = abs(error)
        if is_inside:
            self.inside = max(self.inside, error)
        else:
            self.outside = error if self.outside is None else min(self.outside, error)
        if self.outside is not None and self.outside <= self.inside:
            raise SearchError(f"the window is inside at {self.inside * 1e12:.2f} ps and outside at "
                              f"{self.outside * 1e12:.2f} ps, so it is not one run around zero error")

    def done(self):
        return self.outside is not None and self.outside - self.inside <= RESOLUTION * (1 + 1e-9)

    def next_points(self, count=1):
        """count |e| to try next, splitting the bracket evenly within reach of the centre.

        The other window's tests bound this edge as well, far from it, so the reach keeps the
        first tests near the expected edge.
        """
        outside = math.inf if self.outside is None else self.outside
        low, high, self.reach = reached(self.inside, outside, self.centre, self.reach)
        return list(np.linspace(low, high, count + 2)[1:-1])


@dataclass
class FlipBracket:
    """One sampler's flip time: the latest tap edge seen to pass the sample and the earliest seen not to."""

    passed: float | None = None
    held: float | None = None
    centre: float = 0.0
    reach: float = SEED_REACH

    def add(self, skew, has_passed):
        if has_passed:
            self.passed = skew if self.passed is None else max(self.passed, skew)
        else:
            self.held = skew if self.held is None else min(self.held, skew)
        if self.passed is not None and self.held is not None and self.held <= self.passed:
            raise SearchError(f"a tap edge passed the sample at {self.passed * 1e12:.2f} ps but not at "
                              f"{self.held * 1e12:.2f} ps")

    def done(self):
        return self.passed is not None and self.held is not None and self.held - self.passed <= RESOLUTION * (1 + 1e-9)

    def value(self):
        if not self.done():
            raise SearchError("a flip time is still open")
        return (self.passed + self.held) / 2

    def next_points(self, count):
        """count skews to try, splitting the bracket evenly within reach of the centre."""
        if count < 1:
            return []
        low = -math.inf if self.passed is None else self.passed
        high = math.inf if self.held is None else self.held
        low, high, self.reach = reached(low, high, self.centre, self.reach)
        return list(np.linspace(low, high, count + 2)[1:-1])


def tap_source(skews, period, vdd):
    """PWL text for a tap: a rising edge near every even ref edge and a falling one near every odd one."""
    points = [(0.0, 0.0)]
    for cycle, skew in enumerate(skews):
        if abs(skew) > LARGEST_SKEW * period:
            raise SearchError(f"a tap skew of {skew * 1e12:.1f} ps is too near half the period")
        start = START + cycle * period + EDGE / 2 + skew - TAP_EDGE / 2
        low, high = (0.0, vdd) if cycle % 2 == 0 else (vdd, 0.0)
        points += [(start, low), (start + TAP_EDGE, high)]
    return "pwl(" + " ".join(f"{time:.5e} {level:g}" for time, level in points) + ")"


def fb_source(errors, period, vdd):
    """PWL text for fb, one pulse a cycle with ref's edges, each rising edge shifted by its cycle's error.

    A cycle at zero or late error ends half a period before the next rising edge, so that the early
    samplers see the falling edge that a steady error would give them. An early cycle ends half a
    period after its own rising edge for the late samplers' sake, so early cycles must come first.
    """
    errors = list(errors)
    rises = [START + cycle * period + error for cycle, error in enumerate(errors)]
    points = []
    for cycle, (error, rise) in enumerate(zip(errors, rises)):
        if abs(error) > LARGEST_ERROR * period:
            raise SearchError(f"an error of {error * 1e12:.1f} ps is too near half the period")
        if cycle + 1 < len(errors) and error > -RESOLUTION / 4:
            if errors[cycle + 1] < -RESOLUTION / 4 and error > RESOLUTION / 4:
                raise SearchError("a late cycle is followed by an early one")
            fall = rises[cycle + 1] - period / 2
        else:
            fall = rise + period / 2
        points += [(rise, 0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0)]
    times = [time for time, _ in points][::2]
    if np.any(np.diff(times) < period / 4):
        raise SearchError("an fb pulse or gap is shorter than a quarter period")
    return "pwl(0 0 " + " ".join(f"{time:.5e} {level:g}" for time, level in points) + ")"


def window_deck(instances, vdd, period, data, definitions=None):
    """One seeded copy of the cell per instance (cell, fb errors, tap skews), each with its own 50 ohm sources.

    definitions holds the text of each cell that the shared cell file lacks.
    """
    cycles = {len(errors) for _, errors, _ in instances} | {len(skews) for *_, taps in instances
                                                             for skews in taps.values()}
    if len(cycles) != 1:
        raise SearchError("every instance needs the same number of cycles")
    stop = START + cycles.pop() * period
    lines, probes = [], []
    for number, (cell, errors, taps) in enumerate(instances):
        lines += [
            f"Vref{number} refsrc{number} 0 pulse(0 {vdd} {START:.5e} {EDGE:.4e} {EDGE:.4e} "
            f"{period / 2 - EDGE:.5e} {period:.5e})",
            f"Rref{number} refsrc{number} ref{number} {SOURCE_OHMS}",
            f"Vfb{number} fbsrc{number} 0 {fb_source(errors, period, vdd)}",
            f"Rfb{number} fbsrc{number} fb{number} {SOURCE_OHMS}",
        ]
        for tap in TAPS:
            lines += [f"V{tap}{number} {tap}src{number} 0 {tap_source(taps[tap], period, vdd)}",
                      f"R{tap}{number} {tap}src{number} {tap}{number} {SOURCE_OHMS}"]
        lines += [
            f"X{number} ref{number} fb{number} tap2{number} tap4{number} fine{number} coarse{number} harm{number} "
            f"vdd 0 {cell}",
            f"Cf{number} fine{number} 0 {LOAD}",
            f"Cc{number} coarse{number} 0 {LOAD}",
            f"Ch{number} harm{number} 0 {LOAD}",
        ]
        probes += [f"v(ref{number})", f"v(fb{number})", f"v(fine{number})", f"v(coarse{number})"]
        probes += [f"v({tap}{number})" for tap in TAPS] + [f"v(x{number}.{SAMPLER[tap]})" for tap in TAPS]
    definitions = definitions or {}
    texts = [definitions[cell] for cell in dict.fromkeys(cell for cell, _, _ in instances) if cell in definitions]
    lines = [*texts, "Vdd vdd 0 {vdd}", *lines, ".control", "set num_threads=1", "set wr_singlescale",
             "set wr_vecnames", f"save {' '.join(probes)}", f"tran 1p {stop:.5e} 0 {MAX_STEP:.0e} uic",
             f"wrdata {data} {' '.join(probes)}", ".endc"]
    return "\n".join(lines)


def tap_results(time, ref, tap, sampled, vdd, period, cycles):
    """Skew of each cycle's test edge from its ref edge at the pins, and whether it passed the sample."""
    ref_edges = crossings(time, ref, vdd / 2, "rise")
    if ref_edges.size != cycles:
        raise MeasureError(f"{ref_edges.size} ref edges for {cycles} cycles")
    rises, falls = crossings(time, tap, vdd / 2, "rise"), crossings(time, tap, vdd / 2, "fall")
    if rises.size != (cycles + 1) // 2 or falls.size != cycles // 2:
        raise MeasureError(f"{rises.size} rising and {falls.size} falling tap edges for {cycles} cycles")
    skews = np.empty(cycles)
    skews[0::2] = rises - ref_edges[0::2]
    skews[1::2] = falls - ref_edges[1::2]
    if np.any(np.abs(skews) > 0.4 * period):
        raise MeasureError("a tap edge is far from its ref edge")
    high = decide(np.interp(ref_edges + SAMPLE_AT * period, time, sampled), vdd)
    passed = high.copy()
    passed[1::2] = ~high[1::2]
    return skews, passed


def decide(wave_at, vdd):
    """Inside for each sampled output that is high; a level off the supply or not a number raises."""
    wave_at = np.asarray(wave_at, float)
    if np.any(~np.isfinite(wave_at)) or np.any(wave_at < -DECIDED * vdd) or np.any(wave_at > (1 + DECIDED) * vdd):
        raise MeasureError(f"an output sample of {wave_at.round(3).tolist()} V is off the supply")
    return wave_at > (1 - DECIDED) * vdd


def cycle_results(time, ref, fb, fine, coarse, vdd, period, cycles):
    """Error at the pins and the two latched decisions of each cycle."""
    ref_edges = crossings(time, ref, vdd / 2, "rise")
    fb_edges = crossings(time, fb, vdd / 2, "rise")
    if ref_edges.size != cycles:
        raise MeasureError(f"{ref_edges.size} ref edges for {cycles} cycles")
    if fb_edges.size != cycles:
        raise MeasureError(f"{fb_edges.size} fb edges for {cycles} cycles")
    if np.shape(fine) != np.shape(time) or np.shape(coarse) != np.shape(time):
        raise MeasureError("the outputs and the time column differ in length")
    errors = fb_edges - ref_edges
    if np.any(np.abs(errors) >= period / 2):
        raise MeasureError("an fb edge is half a period or more from its ref edge")
    samples = ref_edges + SAMPLE_AT * period
    if samples[-1] > time[-1]:
        raise MeasureError("the run ends before the last decision")
    inside = {"fine": decide(np.interp(samples, time, fine), vdd),
              "coarse": decide(np.interp(samples, time, coarse), vdd)}
    return errors, inside


def half_windows(brackets, row):
    """A window edge for one row: the last |e| inside for a least width, the first |e| outside for a widest."""
    if not brackets:
        raise SearchError("no window edges")
    if row not in ("min", "max"):
        raise SearchError(f"the row is min or max, not {row!r}")
    values = []
    for bracket in brackets:
        if not bracket.done():
            raise SearchError(f"a window edge is open between {bracket.inside * 1e12:.2f} and "
                              f"{bracket.outside if bracket.outside is None else bracket.outside * 1e12} ps")
        values.append(bracket.inside if row == "min" else bracket.outside)
    return min(values) if row == "min" else max(values)


def coarse_ratios(edges):
    """Coarse over fine half window of each part and side, with the narrow coarse and the wide fine ends."""
    ratios = []
    for part in edges:
        for side in SIDES:
            fine, coarse = part["fine", side], part["coarse", side]
            if not (fine.done() and coarse.done()):
                raise SearchError(f"a {side} window edge is still open")
            ratios.append(coarse.inside / fine.outside)
    if not ratios:
        raise SearchError("no parts")
    return ratios


def summary(edges):
    """The printed figures from the window edges of every part, in ps."""
    if not edges:
        raise SearchError("no parts")
    figures = {}
    for window in WINDOWS:
        brackets = [part[window, side] for part in edges for side in SIDES]
        figures[f"{window}_min_ps"] = half_windows(brackets, "min") * 1e12
        figures[f"{window}_max_ps"] = half_windows(brackets, "max") * 1e12
    figures["coarse_ratio_min"] = min(coarse_ratios(edges))
    figures["coarse_ratio_across"] = figures["coarse_min_ps"] / figures["fine_max_ps"]
    return figures


def deck_groups(lengths, size):
    """Part numbers in decks of at most size parts and of near equal counts, with plans of like length together."""
    if size < 1 or not lengths:
        raise SearchError("a deck needs one part or more")
    order = sorted(lengths, key=lambda number: (lengths[number], number))
    count = math.ceil(len(order) / size)
    return [[int(number) for number in group] for group in np.array_split(order, count)]


class WindowSearch:
    """Brackets the four window edges and the harmonic samplers' flip times of several parts at once."""

    def __init__(self, setup, cells, period, name, group=GROUP, definitions=None):
        self.setup, self.cells, self.period, self.name, self.group = setup, cells, period, name, group
        self.definitions = definitions or {}
        self.edges = [{edge: Bracket(centre=NOMINAL_EDGES[edge[0]], reach=NOMINAL_REACH[edge[0]]) for edge in EDGES}
                      for _ in cells]
        self.flips = [{(tap, kind): FlipBracket(centre=NOMINAL_FLIPS[kind], reach=NOMINAL_REACH["fine"])
                       for tap in TAPS for kind in TAP_KINDS} for _ in cells]
        self.skew = [0.0] * len(cells)
        self.skew_known = False
        self.rounds = 0
        self.cpu = 0.0

    def start_near(self, nominal, nominal_flips, skew):
        """Halve every edge and flip time within reach of the nominal part's, starting at the nominal one.

        Every seed takes the nominal part's pin skew, which its window runs then need not measure.
        """
        self.skew, self.skew_known = [skew] * len(self.cells), True
        for part in self.edges:
            for edge, bracket in part.items():
                bracket.centre, bracket.reach = (nominal[edge].inside + nominal[edge].outside) / 2, SEED_REACH
        for part in self.flips:
            for key, bracket in part.items():
                bracket.centre, bracket.reach = nominal_flips[key].value(), SEED_REACH

    def open(self, number):
        return not (all(bracket.done() for bracket in self.edges[number].values())
                    and all(bracket.done() for bracket in self.flips[number].values()))

    def tap_plan(self, number, cycles):
        """Skews of each tap's test edges for a run of `cycles` cycles, rising edges in even cycles."""
        plans = {}
        for tap in TAPS:
            skews = np.zeros(cycles)
            for start, kind in enumerate(TAP_KINDS):
                count = len(range(start, cycles, 2))
                bracket = self.flips[number][tap, kind]
                points = [] if bracket.done() else bracket.next_points(count)
                limit = LARGEST_SKEW * self.period
                points = np.clip(points + [bracket.centre] * (count - len(points)), -limit, limit)
                skews[start::2] = points
            plans[tap] = list(skews)
        return plans

    def plan(self, number):
        """Errors of one part's next run: the early tests, then the late tests, each in rising order.

        The first run puts a zero error cycle between them, which gives the skew of the part's pins,
        unless that skew is known.
        """
        zero = [0.0] if self.rounds == 1 and not self.skew_known else []
        open_edges = [(edge, bracket) for edge, bracket in self.edges[number].items() if not bracket.done()]
        counts = {edge: 1 for edge, _ in open_edges}

        # share the cycles of a short run among the open brackets
        for turn in range(MIN_CYCLES - len(open_edges) - len(zero)):
            if open_edges:
                counts[open_edges[turn % len(open_edges)][0]] += 1
        tests = []
        for (window, side), bracket in open_edges:
            tests += [SIGN[side] * point for point in bracket.next_points(counts[window, side])]
        return sorted(error for error in tests if error < 0) + zero + sorted(error for error in tests if error > 0)

    def run(self):
        while True:
            open_parts = [number for number in range(len(self.cells)) if self.open(number)]
            if not open_parts:
                return self.edges
            if self.rounds == MAX_ROUNDS:
                raise SearchError(f"the window edges or flip times are still open after {MAX_ROUNDS} runs")
            self.rounds += 1
            plans = {number: self.plan(number) for number in open_parts}
            groups = deck_groups({number: len(plan) for number, plan in plans.items()}, self.group)
            for count, numbers in enumerate(groups, 1):
                label, title = f"{self.name}_{self.rounds}", f"Lock windows, {self.name}, run {self.rounds}"
                if len(groups) > 1:
                    label, title = f"{label}_{count}", f"{title}, deck {count} of {len(groups)}"
                self.run_deck(label, title, numbers, [plans[number] for number in numbers])

    def run_deck(self, label, title, numbers, plans):
        cycles = max(MIN_CYCLES, *(len(plan) for plan in plans))

        # pad short plans with zero error ahead
        plans = [[0.0] * (cycles - len(plan)) + plan for plan in plans]
        sources = [[error - self.skew[number] for error in plan] for number, plan in zip(numbers, plans)]
        taps = [self.tap_plan(number, cycles) for number in numbers]
        data = self.setup.folder / f"{label}.data"
        cells = [self.cells[number] for number in numbers]
        deck = window_deck(list(zip(cells, sources, taps)), self.setup.vdd, self.period, data, self.definitions)
        self.setup.run(label, title, deck, parents=False)
        self.cpu += self.setup.cpu_seconds
        print(f"  {label}: {len(numbers)} parts, {cycles} cycles, {self.setup.cpu_seconds:.1f} s", flush=True)
        self.read(data, numbers, plans, sources)

    def read(self, data, numbers, plans, sources):
        cycles = len(sources[0])
        names = [f"v({kind}{slot})" for slot in range(len(numbers)) for kind in ("ref", "fb", "fine", "coarse")]
        names += [f"v({tap}{slot})" for slot in range(len(numbers)) for tap in TAPS]
        names += [f"v(x{slot}.{SAMPLER[tap]})" for slot in range(len(numbers)) for tap in TAPS]
        columns = read_wrdata(data, names)
        for slot, number in enumerate(numbers):
            part = self.edges[number]

            # every cycle narrows one flip time of each tap
            for tap in TAPS:
                skews, passed = tap_results(columns["time"], columns[f"v(ref{slot})"], columns[f"v({tap}{slot})"],
                                            columns[f"v(x{slot}.{SAMPLER[tap]})"], self.setup.vdd, self.period,
                                            cycles)
                for cycle, (skew, has_passed) in enumerate(zip(skews, passed)):
                    bracket = self.flips[number][tap, TAP_KINDS[cycle % 2]]
                    if not bracket.done():
                        bracket.add(skew, has_passed)

            errors, inside = cycle_results(columns["time"], *(columns[f"v({kind}{slot})"]
                                                              for kind in ("ref", "fb", "fine", "coarse")),
                                           self.setup.vdd, self.period, cycles)
            if self.rounds == 1 and not self.skew_known:
                zero = len(plans[slot]) - 1 - sum(error > 0 for error in plans[slot])
                if not (inside["fine"][zero] and inside["coarse"][zero]):
                    raise SearchError(f"part {number} is outside a window at {errors[zero] * 1e12:.2f} ps, "
                                      f"near zero error")
                self.skew[number] = errors[zero] - sources[slot][zero]

            # every cycle narrows all four edges on its own side
            for error, fine_in, coarse_in in zip(errors, inside["fine"], inside["coarse"]):
                side = "late" if error > 0 else "early"
                if abs(error) < RESOLUTION / 4:
                    continue
                part["fine", side].add(error, fine_in)
                part["coarse", side].add(error, coarse_in)


# harmonic margin

def harmonic_deck(cases, frequency, vdd, data, largest_step=PATH_STEPS[0]):
    """Paths of one frequency, each case (band, vctrl, multiple, detector) with the detector's receiver.

    A case with detector set carries a lock detector; the others load each tap with one inverter.
    """
    cycles = max(case[2] for case in cases.values()) + HARMONIC_WARM + HARMONIC_MEASURED
    period = 1 / frequency
    lines = [f"Vdd vdd 0 pwl(0 0 {duty.SUPPLY_RAMP} {vdd})",
             f"Vclk src 0 pwl({delay_range.clock_pwl(frequency, cycles, vdd)})"]
    probes = []
    for case, (band, vctrl, _, detector) in cases.items():
        code = " ".join("vdd" if bit else "0" for bit in bits(band))
        lines += duty.path_lines(case, duty.NOMINAL, code, f"dc {vctrl:.6f}")
        lines += [f"Xrxd_{case} in_{case} ref_{case}_d vdd 0 rx", f"Cdet_d_{case} ref_{case}_d 0 {DETECTOR_LOAD}"]
        probes += [f"v(ref_{case}_d)", f"v(fb_{case})", f"v(tap2_{case})", f"v(tap4_{case})"]
        if detector:
            lines += [f"Xlock_{case} ref_{case}_d fb_{case} tap2_{case} tap4_{case} fine_{case} coarse_{case} "
                      f"harm_{case} vdd 0 {CELL}",
                      f"Cf_{case} fine_{case} 0 {LOAD}", f"Cc_{case} coarse_{case} 0 {LOAD}",
                      f"Ch_{case} harm_{case} 0 {LOAD}"]
            probes.append(f"v(harm_{case})")
            continue
        for tap in TAPS:
            lines += [f"Nlp_{tap}_{case} load_{tap}_{case} {tap}_{case} vdd vdd pmos_lvt l=20n nfin=1",
                      f"Nln_{tap}_{case} load_{tap}_{case} {tap}_{case} 0 0 nmos_lvt l=20n nfin=1"]
    stop = delay_range.QUIET + (cycles + 0.8 + max(case[2] for case in cases.values())) * period
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"save {' '.join(probes)}",
              f"tran 1p {stop:.6e} 0 {largest_step:.0e} uic", f"wrdata {data} {' '.join(probes)}", ".endc"]
    return "\n".join(lines), probes


def last_delays(starts, ends, count):
    """Delays of the last `count` edges, paired from the last edge backwards after the clock stops."""
    starts, ends = np.asarray(starts, float), np.asarray(ends, float)
    if starts.size < count or ends.size < count:
        raise HarmonicError(f"{starts.size} start and {ends.size} end edges, fewer than {count}")
    delays = ends[-count:] - starts[-count:]
    if np.any(delays <= 0):
        raise HarmonicError("an end edge comes before its start edge")
    return delays


def path_edges(time, ref, fb, taps, vdd, period, multiple, count=HARMONIC_MEASURED):
    """Loop delay, ref's high time and each tap's rise and fall delay from ref, over the last edges."""
    level = vdd / 2
    rises = crossings(time, ref, level, "rise")
    falls = crossings(time, ref, level, "fall")
    loop = last_delays(rises, crossings(time, fb, level, "rise"), count)
    if np.ptp(loop) > 0.02 * period or abs(loop.mean() - multiple * period) > 0.4 * period:
        raise HarmonicError(f"loop delays {np.round(loop * 1e12, 1).tolist()} ps are not {multiple} periods "
                            f"of {period * 1e12:.1f} ps, so an edge was lost or added")
    edges = {"loop": float(loop.mean()), "high": float(np.mean(last_delays(rises, falls, count)))}
    for name, wave in taps.items():
        for edge, starts in (("rise", rises), ("fall", falls)):
            delays = last_delays(starts, crossings(time, wave, level, edge), count)
            if np.ptp(delays) > 0.02 * period:
                raise HarmonicError(f"{name} {edge} delays {np.round(delays * 1e12, 1).tolist()} ps differ")
            edges[name, edge] = float(delays.mean())
    return edges


def fit_at(loops, values, target):
    """A value at the target loop delay, from a straight line through (loop delay, value); no extrapolation."""
    loops, values = np.asarray(loops, float), np.asarray(values, float)
    if loops.size < 2 or loops.shape != values.shape or not np.all(np.isfinite(values)):
        raise HarmonicError("two points or more are needed")
    if not loops.min() <= target <= loops.max():
        raise HarmonicError(f"a loop delay of {target * 1e12:.1f} ps lies outside the runs' "
                            f"{loops.min() * 1e12:.1f} to {loops.max() * 1e12:.1f} ps")
    slope, offset = np.polyfit(loops, values, 1)
    return float(slope * target + offset)


def tap_state(rise, fall, high, period, flip_rise, flip_fall):
    """A tap's level at a ref edge and its margin, from its edge delays and the sampler's flip times.

    A tap that rises `rise` after each ref rise and falls `fall` after each ref fall crosses the
    sampling edge at rise - j*T and high + fall - j*T for every whole j. An edge counts as passed
    when it comes before its flip time, and the level is that of the last passed edge. The margin
    is the distance of that edge, or of the next edge to pass, from its flip time.
    """
    if not period > 0:
        raise HarmonicError("the period must be positive")
    before, after = [], []
    for level, delay, flip in ((True, rise, flip_rise), (False, high + fall, flip_fall)):
        slack = (delay - flip) % period
        before.append((period - slack, level) if slack > 0 else (0.0, level))
        after.append(slack)
    last = min(before)
    return last[1], min(last[0], min(after))


def harm_margin(states, expected):
    """Signed margin of harm, the OR of the taps' levels: positive while it reads as expected.

    Expected high, harm holds while any high tap holds; expected low, every tap must stay low.
    """
    if not states:
        raise HarmonicError("no taps")
    high = [margin for level, margin in states if level]
    if expected:
        return max(high) if high else -min(margin for _, margin in states)
    return -max(high) if high else min(margin for _, margin in states)


def run_paths(setup, name, cases, frequency, multiple):
    """Tap edges of each path, one path a deck, and harm where a detector reads it.

    A path that loses the clock raises HarmonicError.

    Paths at different vctrl share no edges, so each runs alone and takes only its own time steps.
    """
    period = 1 / frequency
    runs, cpu = [], 0.0
    for case, spec in cases.items():
        label = name if len(cases) == 1 else f"{name}_{case}"
        data = setup.folder / f"{label}.data"
        probes = harmonic_deck({case: spec}, frequency, setup.vdd, data)[1]
        _, used, _ = setup.run_stepped(label, f"Harmonic taps, {multiple} periods at {frequency / 1e9:.3f} GHz, "
                                       f"band {spec[0]}",
                                       lambda step: harmonic_deck({case: spec}, frequency, setup.vdd, data, step)[0],
                                       PATH_STEPS)
        cpu += used
        columns = read_wrdata(data, probes)
        edges = path_edges(columns["time"], columns[f"v(ref_{case}_d)"], columns[f"v(fb_{case})"],
                           {tap: columns[f"v({tap}_{case})"] for tap in TAPS}, setup.vdd, period, multiple)
        if spec[3]:
            ref_rises = crossings(columns["time"], columns[f"v(ref_{case}_d)"], setup.vdd / 2, "rise")
            moment = ref_rises[-1] + SAMPLE_AT * period
            edges["harm"] = bool(decide(np.interp([moment], columns["time"], columns[f"v(harm_{case})"]),
                                        setup.vdd)[0])
        runs.append(edges)
    return runs, cpu


def lock_case(setup, levels):
    """The T case: the 3.2 GHz lock point, with paths either side of it."""
    lock, cpu = duty.search(setup, levels, (LOCK_FREQUENCY,))
    band, vctrl = lock[LOCK_FREQUENCY]
    cases = {f"t_{number}": (band, vctrl + offset, 1, offset == 0) for number, offset in enumerate(OFFSETS)}
    runs, used = run_paths(setup, "harm_t", cases, LOCK_FREQUENCY, 1)
    return {"frequency": LOCK_FREQUENCY, "band": band, "vctrl": vctrl, "runs": runs}, cpu + used


def band_delay(setup, delays, band, level):
    """A band's nominal loop delay at the level, at DELAY_FREQUENCY, run once and kept in delays."""
    if band not in delays:
        (delays[band],), _ = duty.nominal_delays(setup, f"harm_band{band}", DELAY_FREQUENCY, [(band, level)])
        shown = "lost edges" if delays[band] is None else f"{delays[band] * 1e12:.1f} ps"
        print(f"  band {band} at {HARMONIC_LEVEL}{HARMONIC_OFFSETS[1] * 1e3:+.0f} mV: {shown}, "
              f"{setup.cpu_seconds:.1f} s", flush=True)
        return delays[band], setup.cpu_seconds
    return delays[band], 0.0


def band_case(setup, name, multiple, delays, top, band):
    """The fit of one band at `multiple` periods, or None where its path loses the clock.

    A single path at the middle offset checks the band and gives its loop delay at the harmonic clock,
    which sets the frequency of the full deck.
    """
    middle = top + HARMONIC_OFFSETS[1]
    delay, cpu = band_delay(setup, delays, band, middle)
    if delay is None:
        return None, cpu

    # check the middle path alone
    try:
        (check,), used = run_paths(setup, f"harm_{name}_band{band}", {f"{name}_c": (band, middle, multiple, False)},
                                   multiple / delay, multiple)
    except (HarmonicError, MeasureError) as error:
        print(f"  {name}: band {band} at {multiple / delay / 1e9:.3f} GHz loses the clock: {error}", flush=True)
        return None, cpu + setup.cpu_seconds
    cpu += used

    # fit at the frequency that the check path locks to
    frequency = multiple / check["loop"]
    cases = {f"{name}_{number}": (band, top + offset, multiple, offset == HARMONIC_OFFSETS[1])
             for number, offset in enumerate(HARMONIC_OFFSETS)}
    try:
        runs, used = run_paths(setup, f"harm_{name}_band{band}_fit", cases, frequency, multiple)
    except (HarmonicError, MeasureError) as error:
        print(f"  {name}: band {band} at {frequency / 1e9:.3f} GHz loses the clock over the fit: {error}", flush=True)
        return None, cpu + setup.cpu_seconds
    return {"frequency": frequency, "band": band, "vctrl": middle, "runs": runs}, cpu + used


def harmonic_case(setup, name, multiple, delays, top, slowest=duty.BANDS - 1):
    """The slowest band up to `slowest` whose path carries `multiple` periods over the fit, or None.

    A faster band carries a harmonic at least as well as a slower one, since the output path takes
    a larger share of its loop delay, so the bands are halved rather than tried in turn.
    """
    cpu, best = 0.0, None
    low, high = 0, slowest
    while low <= high:
        band = (low + high) // 2
        result, used = band_case(setup, name, multiple, delays, top, band)
        cpu += used
        if result is None:
            high = band - 1
        else:
            best, low = result, band + 1
    return best, cpu


def harmonic_paths(setup):
    """Tap edges of the nominal path at every case that the path carries, and harm as read there."""
    levels = delay_range.levels(setup)
    cpu = setup.cpu_seconds
    top = levels[HARMONIC_LEVEL]
    delays = {}
    results = {}
    slowest = duty.BANDS - 1
    for name, multiple, expected in HARMONIC_CASES:
        if multiple == 1:
            result, used = lock_case(setup, levels)
        else:
            result, used = harmonic_case(setup, name, multiple, delays, top, slowest)

            # start 3T where 2T was carried
            # Each pulse is narrower against a stage's delay at 3T than at 2T in the same band, so a band
            # that swallows 2T swallows 3T too, and its runs are skipped to save their time.
            if result is not None:
                slowest = result["band"]
        cpu += used
        if result is None:
            results[name] = None
            print(f"  {name}: no band carries the clock at {multiple} periods, so this case can't lock here",
                  flush=True)
            continue
        result |= {"multiple": multiple, "expected": expected}
        results[name] = result
        loops = ", ".join(f"{run['loop'] * 1e12:.1f}" for run in result["runs"])
        read = [run["harm"] for run in result["runs"] if "harm" in run]
        print(f"  {name}: {result['frequency'] / 1e9:.3f} GHz, band {result['band']}, vctrl "
              f"{result['vctrl'] * 1e3:.1f} mV, loop delays {loops} ps, harm reads "
              f"{'high' if read[0] else 'low'} at the middle path", flush=True)
    return results, cpu


def case_targets(result, fine_error):
    """Loop delays at which a case is read: T with the fine window's error either way, else N periods."""
    period = 1 / result["frequency"]
    if result["multiple"] == 1:
        return [period - fine_error, period + fine_error]
    return [result["multiple"] * period]


def harmonic_margins(result, flips, fine_error):
    """Signed harm margin of each part (its flip times) at the case's loop delays, the worst target each."""
    period = 1 / result["frequency"]
    loops = [run["loop"] for run in result["runs"]]
    margins = [math.inf] * len(flips)
    for target in case_targets(result, fine_error):
        high = fit_at(loops, [run["high"] for run in result["runs"]], target)
        edges = {key: fit_at(loops, [run[key] for run in result["runs"]], target)
                 for key in ((tap, kind) for tap in TAPS for kind in TAP_KINDS)}
        for number, part in enumerate(flips):
            states = [tap_state(edges[tap, "rise"], edges[tap, "fall"], high, period,
                                part[tap, "rise"], part[tap, "fall"]) for tap in TAPS]
            margins[number] = min(margins[number], harm_margin(states, result["expected"]))
    return margins


def check_reading(paths, flips, allowance=2e-12):
    """The nominal detector's harm on the path must agree with the margin read from its flip times."""
    for name, result in paths.items():
        if result is None:
            continue
        period = 1 / result["frequency"]
        for run in result["runs"]:
            if "harm" not in run:
                continue
            states = [tap_state(run[tap, "rise"], run[tap, "fall"], run["high"], period,
                                flips[tap, "rise"], flips[tap, "fall"]) for tap in TAPS]
            margin = harm_margin(states, run["harm"])
            if margin < -allowance:
                raise HarmonicError(f"{name}: the detector read harm {'high' if run['harm'] else 'low'} on the "
                                    f"path, while its flip times give the other level by {-margin * 1e12:.1f} ps")


def print_flips(label, flips):
    print(f"  {label}: flip times " + ", ".join(f"{tap} {kind} {flips[tap, kind] * 1e12:.1f}"
                                                 for tap in TAPS for kind in TAP_KINDS) + " ps", flush=True)


def seeded_cells(cells, seeds, sigma_vt):
    """One seeded copy of the cell per seed; the cell must be flat so that every device gets its draw."""
    body = subckt(cells, CELL)
    if any(line.split() and line.split()[0][0].lower() == "x" for line in body.split("\n")):
        raise MismatchError(f"{CELL} holds subcircuit instances, which one seeded copy would share")
    names = [f"{CELL}_seed{seed}" for seed in seeds]
    texts = [seeded_subckt(cells, CELL, seed, sigma_vt, name) for seed, name in zip(seeds, names)]
    return names, texts


def print_edges(label, part):
    print(f"  {label}: fine {-part['fine', 'early'].inside * 1e12:.1f} to {part['fine', 'late'].inside * 1e12:.1f} ps, "
          f"coarse {-part['coarse', 'early'].inside * 1e12:.1f} to {part['coarse', 'late'].inside * 1e12:.1f} ps",
          flush=True)


def main():
    parser = argparse.ArgumentParser(description="Fine and coarse lock windows over fixed mismatch seeds.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder")
    parser.add_argument("--frequency", type=float, default=FREQUENCY)
    parser.add_argument("--seeds", type=int, help="fewer seeds than the corner's count, for a hand run")
    args = parser.parse_args()
    begun = clock.process_time()
    try:
        setup = Setup(Path(args.folder).resolve() if args.folder else None, args.corner)
        sigma_vt, seeds = mismatch_settings(setup.corner)
        if args.seeds is not None:
            seeds = min(seeds, args.seeds)
        print(f"lockdet bench at {setup.corner} in {setup.folder}, {seeds} seeds of {sigma_vt * 1e3:g} mV", flush=True)

        # nominal windows
        period = 1 / args.frequency
        search = WindowSearch(setup, [CELL], period, "nominal")
        nominal = search.run()[0]
        nominal_flips = search.flips[0]
        print_edges(f"nominal, {search.rounds} runs, {search.cpu:.0f} s", nominal)

        # seeded windows
        names, texts = seeded_cells(setup.cells, range(1, seeds + 1), sigma_vt)
        # keep each seed's copy in its own decks, and the other decks free of them all
        (setup.folder / "seeded.spice").write_text("\n".join(texts) + "\n")
        nominal_skew = search.skew[0]
        search = WindowSearch(setup, names, period, "seeds", definitions=dict(zip(names, texts)))
        search.start_near(nominal, nominal_flips, nominal_skew)
        edges = search.run()
        print(f"{seeds} seeds bracketed in {search.rounds} runs, {search.cpu:.0f} s", flush=True)
        for seed, part in zip(range(1, seeds + 1), edges):
            print_edges(f"seed {seed}", part)
        figures = summary(edges)
        typical = summary([nominal])
        flips = [{key: bracket.value() for key, bracket in part.items()} for part in search.flips]
        nominal_flip = {key: bracket.value() for key, bracket in nominal_flips.items()}
        print_flips("nominal", nominal_flip)
        for seed, part in zip(range(1, seeds + 1), flips):
            print_flips(f"seed {seed}", part)

        # harmonic margins from the real path
        print("harmonic cases on the nominal path", flush=True)
        paths, used = harmonic_paths(setup)
        print(f"harmonic cases ran in {used:.0f} s", flush=True)
        fine_error = figures["fine_max_ps"] * 1e-12
        margins = {name: harmonic_margins(result, [nominal_flip, *flips], fine_error)
                   for name, result in paths.items() if result is not None}
        check_reading(paths, nominal_flip)
    except (SimulationError, MeasureError, MismatchError, SearchError, HarmonicError) as error:
        print(f"failed: {error}")
        return 1

    # report
    print(f"sigma_vt_mv = {sigma_vt * 1e3:g}")
    print(f"seeds = {seeds}")
    print(f"frequency_ghz = {args.frequency / 1e9:g}")
    for name, value in typical.items():
        if not name.startswith("coarse_ratio"):
            print(f"nominal_{name} = {value:.2f}")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if "ratio" in name else f"{name} = {value:.2f}")
    spread = {key: np.std([part[key] for part in flips], ddof=1) for key in nominal_flip}
    for (tap, kind), value in nominal_flip.items():
        print(f"nominal_flip_{tap}_{kind}_ps = {value * 1e12:.2f}")
        print(f"flip_sigma_{tap}_{kind}_ps = {spread[tap, kind] * 1e12:.2f}")
    print(f"flip_sigma_ps = {max(spread.values()) * 1e12:.2f}")
    print(f"fine_error_ps = {fine_error * 1e12:.2f}")
    for name, result in paths.items():
        if result is None:
            print(f"case {name} can't lock at {setup.corner}: the path loses the clock in every band, "
                  f"so harm_margin_ps leaves it out")
            continue
        print(f"harm_frequency_ghz_{name} = {result['frequency'] / 1e9:.3f}")
        print(f"harm_band_{name} = {result['band']}")
        print(f"nominal_harm_margin_{name}_ps = {margins[name][0] * 1e12:.2f}")
        print(f"harm_margin_{name}_ps = {min(margins[name][1:]) * 1e12:.2f}")
    print(f"harm_cases_measured = {len(margins)}")
    print(f"harm_cases_absent = {len(paths) - len(margins)}")
    print(f"harm_margin_ps = {min(min(values[1:]) for values in margins.values()) * 1e12:.2f}")
    # every ngspice run, failed tries included
    ngspice = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice_cpu_s = {ngspice.ru_utime + ngspice.ru_stime:.0f}")
    print(f"cpu_s = {ngspice.ru_utime + ngspice.ru_stime + clock.process_time() - begun:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
