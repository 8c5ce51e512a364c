"""Lock detector windows with mismatch"""

import argparse
import math
import sys
import time as clock
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, crossings, read_wrdata  # noqa: E402
from mismatch import MismatchError, mismatch_settings, seeded_subckt, subckt  # noqa: E402
from spicerun import Setup, SimulationError  # noqa: E402

CELL = "lockdet"
EDGE = 15e-12
SOURCE_OHMS = 50
LOAD = "0.5f"
FREQUENCY = 3.2e9

# The time step is held to 1 ps, since 2 ps moved window edges by up to half a ps.
MAX_STEP = 1e-12

# Every node starts at zero, and an fb edge 26 ps in was seen to find the delay chains still
# settling. The first ref edge comes 300 ps in, so fb's first edge comes 175 ps in or later.
START = 300e-12

# A decision is read 0.95 T after its ref edge, while the output latch is transparent. A sampler
# clocked within a fraction of a ps of its window edge can still be resolving then, and such a
# sample is read as outside, since the lock logic could not count it as inside. Each error is held
# for one cycle only, so a sampler whose output creeps over several cycles near its edge is read
# at its first cycle, and its edges then depend on the cycles before.
SAMPLE_AT = 0.95
DECIDED = 0.25

# Every window edge is bracketed to 0.5 ps. A nominal search starts from two guesses a window, and
# a seed from one guess at the nominal edge, stepping 1 ps out or back from there.
RESOLUTION = 0.5e-12
NOMINAL_SPAN = 8e-12
NOMINAL_GUESSES = {"fine": (12e-12, 24e-12), "coarse": (40e-12, 70e-12)}
SEED_SPAN = 1e-12
MAX_ROUNDS = 12
LARGEST_ERROR = 0.4

# Every device of a deck shares its time steps and costs more to load in a larger matrix, while
# every run has a fixed start, so the seeds run two to a deck. That measured cheapest per seed,
# about four fifths of a seed's cost in a deck of five.
GROUP = 2

WINDOWS = ("fine", "coarse")
SIDES = ("early", "late")
EDGES = tuple((window, side) for window in WINDOWS for side in SIDES)
SIGN = {"early": -1, "late": 1}


class SearchError(RuntimeError):
    pass


@dataclass
class Bracket:
    """One window edge in |e|: the largest |e| seen inside and the smallest seen outside."""

    inside: float = 0.0
    outside: float | None = None
    centre: float = 0.0
    span: float = NOMINAL_SPAN
    guesses: list = field(default_factory=list)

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

    def next_points(self):
        """The |e| to try next: the first guesses, then a step from the bound nearer the centre, then the midpoint.

        The other window's tests bound this edge as well, far from it, so a wide bracket is narrowed
        by steps that double from the bound nearer the expected edge.
        """
        if self.guesses:
            points, self.guesses = self.guesses, []
            return points
        outside = math.inf if self.outside is None else self.outside
        if outside - self.inside <= 2 * self.span:
            return [(self.inside + outside) / 2]
        if self.centre - self.inside <= outside - self.centre:
            point = self.inside + self.span
        else:
            point = outside - self.span
        self.span *= 2
        return [point]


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


def window_deck(instances, vdd, period, data):
    """One seeded copy of the cell per instance, each driven through its own 50 ohm sources."""
    cycles = {len(errors) for _, errors in instances}
    if len(cycles) != 1:
        raise SearchError("every instance needs the same number of cycles")
    stop = START + cycles.pop() * period
    lines, probes = [], []
    for number, (cell, errors) in enumerate(instances):
        lines += [
            f"Vref{number} refsrc{number} 0 pulse(0 {vdd} {START:.5e} {EDGE:.4e} {EDGE:.4e} "
            f"{period / 2 - EDGE:.5e} {period:.5e})",
            f"Rref{number} refsrc{number} ref{number} {SOURCE_OHMS}",
            f"Vfb{number} fbsrc{number} 0 {fb_source(errors, period, vdd)}",
            f"Rfb{number} fbsrc{number} fb{number} {SOURCE_OHMS}",
            f"X{number} ref{number} fb{number} fine{number} coarse{number} vdd 0 {cell}",
            f"Cf{number} fine{number} 0 {LOAD}",
            f"Cc{number} coarse{number} 0 {LOAD}",
        ]
        probes += [f"v(ref{number})", f"v(fb{number})", f"v(fine{number})", f"v(coarse{number})"]
    lines = ["Vdd vdd 0 {vdd}", *lines, ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"tran 1p {stop:.5e} 0 {MAX_STEP:.0e} uic", f"wrdata {data} {' '.join(probes)}", ".endc"]
    return "\n".join(lines)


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
    """Brackets the four window edges of several parts at once, one test cycle per open edge a run."""

    def __init__(self, setup, cells, period, name, group=GROUP):
        self.setup, self.cells, self.period, self.name, self.group = setup, cells, period, name, group
        self.edges = [{edge: Bracket(centre=sum(NOMINAL_GUESSES[edge[0]]) / 2,
                                     guesses=list(NOMINAL_GUESSES[edge[0]])) for edge in EDGES} for _ in cells]
        self.skew = [0.0] * len(cells)
        self.rounds = 0
        self.cpu = 0.0

    def start_near(self, nominal):
        """Begin each edge with one test at the nominal part's edge."""
        for part in self.edges:
            for edge, bracket in part.items():
                middle = (nominal[edge].inside + nominal[edge].outside) / 2
                bracket.centre, bracket.span, bracket.guesses = middle, SEED_SPAN, [middle]

    def plan(self, number):
        """Errors of one part's next run: the early tests, then the late tests, each in rising order.

        The first run puts a zero error cycle between them, which gives the skew of the part's pins.
        """
        tests = []
        for (window, side), bracket in self.edges[number].items():
            if not bracket.done():
                tests += [SIGN[side] * point for point in bracket.next_points()]
        zero = [0.0] if self.rounds == 1 else []
        return sorted(error for error in tests if error < 0) + zero + sorted(error for error in tests if error > 0)

    def run(self):
        while True:
            open_parts = [number for number, part in enumerate(self.edges)
                          if not all(bracket.done() for bracket in part.values())]
            if not open_parts:
                return self.edges
            if self.rounds == MAX_ROUNDS:
                raise SearchError(f"the window edges are still open after {MAX_ROUNDS} runs")
            self.rounds += 1
            plans = {number: self.plan(number) for number in open_parts}
            groups = deck_groups({number: len(plan) for number, plan in plans.items()}, self.group)
            for count, numbers in enumerate(groups, 1):
                label, title = f"{self.name}_{self.rounds}", f"Lock windows, {self.name}, run {self.rounds}"
                if len(groups) > 1:
                    label, title = f"{label}_{count}", f"{title}, deck {count} of {len(groups)}"
                self.run_deck(label, title, numbers, [plans[number] for number in numbers])

    def run_deck(self, label, title, numbers, plans):
        cycles = max(len(plan) for plan in plans)

        # pad short plans with zero error ahead
        plans = [[0.0] * (cycles - len(plan)) + plan for plan in plans]
        sources = [[error - self.skew[number] for error in plan] for number, plan in zip(numbers, plans)]
        data = self.setup.folder / f"{label}.data"
        cells = [self.cells[number] for number in numbers]
        deck = window_deck(list(zip(cells, sources)), self.setup.vdd, self.period, data)
        self.setup.run(label, title, deck, parents=False)
        self.cpu += self.setup.cpu_seconds
        print(f"  {label}: {len(numbers)} parts, {cycles} cycles, {self.setup.cpu_seconds:.1f} s", flush=True)
        self.read(data, numbers, plans, sources)

    def read(self, data, numbers, plans, sources):
        cycles = len(sources[0])
        names = [f"v({kind}{slot})" for slot in range(len(numbers)) for kind in ("ref", "fb", "fine", "coarse")]
        columns = read_wrdata(data, names)
        for slot, number in enumerate(numbers):
            part = self.edges[number]
            errors, inside = cycle_results(columns["time"], *(columns[f"v({kind}{slot})"]
                                                              for kind in ("ref", "fb", "fine", "coarse")),
                                           self.setup.vdd, self.period, cycles)
            if self.rounds == 1:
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
        cpu = search.cpu
        print_edges(f"nominal, {search.rounds} runs", nominal)

        # seeded windows
        names, texts = seeded_cells(setup.cells, range(1, seeds + 1), sigma_vt)
        (setup.folder / "seeded.spice").write_text("\n".join(texts) + "\n")
        setup.cells += "\n" + "\n".join(texts) + "\n"
        (setup.folder / "cells.spice").write_text(setup.cells)
        search = WindowSearch(setup, names, period, "seeds")
        search.start_near(nominal)
        edges = search.run()
        cpu += search.cpu
        print(f"{seeds} seeds bracketed in {search.rounds} runs", flush=True)
        for seed, part in zip(range(1, seeds + 1), edges):
            print_edges(f"seed {seed}", part)
        figures = summary(edges)
        typical = summary([nominal])
    except (SimulationError, MeasureError, MismatchError, SearchError) as error:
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
    print(f"cpu_s = {cpu + clock.process_time() - begun:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
