"""Detector release bench"""

import argparse
import copy
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, read_wrdata  # noqa: E402
from spicerun import Setup, SimulationError  # noqa: E402

FREQUENCIES = (2.0e9, 2.6e9, 3.2e9)
MODES = ("low", "high")
CASES_PER_MODE = 14
LATE_PER_MODE = 4
PHASE_STEPS = 14
PHASE_STRIDE = 3
LATE_CYCLES = (2, 3)
LATE_LEADS = (0.5, 0.625, 0.75)
EDGE = 15e-12
SOURCE_OHMS = 50
LOGIC_OHMS = 1000
MIN_WIDTH = 5e-12
SIGN_NAMES = {1: "UP", -1: "DN", 0: "nothing"}

# Steps of up to 2 ps gave every case's first correction the sign that 1 ps steps gave, in 108 cases at ss,
# at 57% of the CPU time. A case that stops at 2 ps with a time step too small (one at tt) runs again at 1 ps.
MAX_STEP = 2e-12
RETRY_STEP = 1e-12

# A case stops 10 ps after its first up or dn edge past arm, which shows whether that pulse is wide
# enough to count. A case that shows no counted pulse by then runs again to its full length, so
# the sign is the one that the whole run gives.
SEEN = 2 * MIN_WIDTH


class WaveformError(RuntimeError):
    pass


@dataclass(frozen=True)
class Case:
    """One release: ref starts low and rises first at `start`, and fb follows ref by `delay`.

    With `gate` set, gate_on rises at that time and fb stays low until its first rising edge
    at `fb_start`. Otherwise gate_on is high throughout and fb first rises at start + delay.
    """

    frequency: float
    mode: str
    phase: float
    delay: float
    gate: float | None = None
    fb_start: float | None = None

    @property
    def period(self):
        return 1 / self.frequency

    @property
    def start(self):
        return self.period / 8

    @property
    def arm(self):
        return self.start + self.phase

    @property
    def fb_first(self):
        return self.start + self.delay if self.fb_start is None else self.fb_start

    @property
    def enabled(self):
        """Time from which arm and gate_on are both high."""
        return self.arm if self.gate is None else max(self.arm, self.gate)


def pulses(time, wave, level):
    """Start and end of every interval above level, with linear interpolation; an open pulse ends at the last point."""
    above = wave > level
    edges = np.flatnonzero(above[1:] != above[:-1])
    crossing = time[edges] + (level - wave[edges]) * (time[edges + 1] - time[edges]) / (wave[edges + 1] - wave[edges])
    starts = list(crossing[~above[edges]])
    ends = list(crossing[above[edges]])
    if above[0]:
        starts.insert(0, time[0])
    if above[-1]:
        ends.append(time[-1])
    return list(zip(starts, ends))


def first_correction(time, up, dn, level, after, min_width=MIN_WIDTH):
    """Sign of the first pulse at least min_width wide that starts after `after`: +1 for UP, -1 for DN, 0 for none.

    An UP and a DN pulse that start together give 0, since neither is the first.
    """
    time, up, dn = (np.asarray(values, dtype=float) for values in (time, up, dn))
    if not (time.shape == up.shape == dn.shape) or time.size < 2:
        raise WaveformError("time, up and dn must be vectors of one length")
    if not np.all(np.isfinite(up)) or not np.all(np.isfinite(dn)):
        raise WaveformError("up or dn holds non-finite values")
    firsts = {}
    for sign, wave in ((1, up), (-1, dn)):
        starts = [start for start, end in pulses(time, wave, level) if start >= after and end - start >= min_width]
        if starts:
            firsts[sign] = starts[0]
    if not firsts:
        return 0
    if len(firsts) == 2 and firsts[1] == firsts[-1]:
        return 0
    return min(firsts, key=firsts.get)


def expected_sign(mode, delay, period):
    """Sign of a right first correction: UP (+1) when fb is late, DN (-1) when it is early.

    Each mode is specified over its own range of start delays, and a delay outside it has no right answer.
    """
    if period <= 0:
        raise ValueError("the period must be positive")
    if mode == "low" and period / 2 < delay < 1.5 * period and delay != period:
        return 1 if delay > period else -1
    if mode == "high" and 0 < delay < period:
        return -1
    raise ValueError(f"a delay of {delay / period:.3f} T is outside the range of trial {mode!r}")


def delays(mode, period, count=CASES_PER_MODE):
    """Start delays of one mode, evenly spread.

    Trial low covers T/2 to 3T/2, half the delays on each side of T, kept T/12 clear of T and of
    both ends. Trial high covers 0.2 T to T/12 short of T.
    """
    gap = period / 12
    if mode == "low" and count >= 2 and count % 2 == 0:
        below = np.linspace(period / 2 + gap, period - gap, count // 2)
        return [float(delay) for delay in np.concatenate([below, below + period / 2])]
    if mode == "high" and count >= 2:
        return [float(delay) for delay in np.linspace(0.2 * period, period - gap, count)]
    raise ValueError(f"no set of {count} delays for trial {mode!r}")


def cases(frequency, mode):
    """One release for each start delay of a mode, with gate_on high throughout.

    The phase, the time from a rising ref edge to the rise of arm, steps through a period in
    fourteenths with a stride prime to fourteen, so that every phase meets a different delay.
    """
    period = 1 / frequency
    return [Case(frequency, mode, (number * PHASE_STRIDE % PHASE_STEPS) * period / PHASE_STEPS, delay)
            for number, delay in enumerate(delays(mode, period))]


def late_cases(frequency, mode):
    """Releases with gate_on rising two or three line cycles after arm.

    The gate opens on a falling line edge, so the first spine edge follows gate_on by half a
    period plus the buffer's delay. The lead of gate_on over the first fb edge is stepped from
    half a period to three quarters, which places gate_on at varied phases of ref.
    """
    period = 1 / frequency
    found = []
    for number, delay in enumerate(delays(mode, period, LATE_PER_MODE)):
        phase = (number * PHASE_STRIDE % PHASE_STEPS) * period / PHASE_STEPS
        cycles = LATE_CYCLES[number % len(LATE_CYCLES)]
        lead = LATE_LEADS[number % len(LATE_LEADS)] * period
        base = Case(frequency, mode, phase, delay)
        edge = base.start + delay
        edge += np.ceil((base.arm + cycles * period + lead - edge) / period) * period
        found.append(Case(frequency, mode, phase, delay, gate=float(edge - lead), fb_start=float(edge)))
    return found


def stop_time(case):
    """End of the run for one case, a bound on the first correction that the check enforces.

    The enable is caught on a falling ref edge within a period. Trial low releases the PET one
    period later and the NET half a period after that, so one of them sees its first edge
    within that half period. Trial high releases the PET a period and a half after the catch
    and sees fb within the period after that. A correction that starts later counts as wrong.
    """
    period = case.period
    first = 2.5 * period if case.mode == "low" else 2.5 * period + case.delay
    return case.enabled + first + 0.3 * period


def early_stop(case, level, stop):
    """Control lines that pause a one-case run at arm, at the first up or dn edge after it and SEEN later."""
    return [
        f"stop when time > {case.arm:.6g}",
        "delete all",
        f"stop when v(u0) > {level:.4f}",
        f"stop when v(d0) > {level:.4f}",
        "resume",
        "let last = time[length(time) - 1]",
        f"if last < {stop * (1 - 1e-6):.6g}",
        f"let seen = last + {SEEN:g}",
        "delete all",
        "stop when time > $&seen",
        "resume",
        "end",
    ]


def deck_body(table, wavefile, max_step=MAX_STEP, level=None):
    """The release deck of a table of cases; with a level, its one case stops early (see early_stop)."""
    frequency = table[0].frequency
    period = 1 / frequency
    stop = max(stop_time(case) for case in table)
    width = period / 2 - EDGE
    lines = [".option method=trap", "Vdd vdd 0 {vdd}", "Vss vss 0 0"]
    for index, case in enumerate(table):
        trial = "{vdd}" if case.mode == "high" else "0"
        if case.gate is None:
            gate = "dc {vdd}"
        else:
            gate = f"pwl(0 0 {case.gate:.6g} 0 {case.gate + EDGE:.6g} {{vdd}})"
        lines += [
            f"* case {index}",
            f"Vr{index} sr{index} vss pulse(0 {{vdd}} {case.start:.6g} {EDGE:g} {EDGE:g} {width:.6g} {period:.6g})",
            f"Rr{index} sr{index} r{index} {SOURCE_OHMS}",
            f"Vf{index} sf{index} vss pulse(0 {{vdd}} {case.fb_first:.6g} {EDGE:g} {EDGE:g} {width:.6g} {period:.6g})",
            f"Rf{index} sf{index} f{index} {SOURCE_OHMS}",
            f"Va{index} sa{index} vss pwl(0 0 {case.arm:.6g} 0 {case.arm + EDGE:.6g} {{vdd}})",
            f"Ra{index} sa{index} a{index} {LOGIC_OHMS}",
            f"Vg{index} sg{index} vss {gate}",
            f"Rg{index} sg{index} g{index} {LOGIC_OHMS}",
            f"Vt{index} st{index} vss dc {trial}",
            f"Rt{index} st{index} t{index} {LOGIC_OHMS}",
            f"X{index} r{index} f{index} a{index} t{index} g{index} u{index} d{index} vdd vss det_pd",
            f"Nlup{index} lu{index} u{index} vdd vdd pmos_lvt l=20n nfin=4",
            f"Nlun{index} lu{index} u{index} vss vss nmos_lvt l=20n nfin=4",
            f"Nldp{index} ld{index} d{index} vdd vdd pmos_lvt l=20n nfin=4",
            f"Nldn{index} ld{index} d{index} vss vss nmos_lvt l=20n nfin=4",
        ]
    probes = " ".join(f"v(u{index}) v(d{index})" for index in range(len(table)))
    tran = f"tran {max_step:.4g} {stop:.6g} 0 {max_step:.4g} uic"
    if level is None:
        run = [tran]
    elif len(table) == 1:
        pause = early_stop(table[0], level, stop)
        run = [pause[0], tran, *pause[1:]]
    else:
        raise ValueError("only a deck of one case can stop early")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *run,
              f"wrdata {wavefile} {probes}", ".endc"]
    return "\n".join(lines)


def group_signs(setup, name, table, level, early):
    """Run a group of cases in one deck; return the sign of each first correction and the CPU time."""
    wavefile = setup.folder / f"{name}.txt"
    if wavefile.exists():
        wavefile.unlink()
    frequency = table[0].frequency
    _, cpu, _ = setup.run_stepped(name, f"Detector release at {frequency / 1e9:.1f} GHz",
                                  lambda step: deck_body(table, wavefile, step, level if early else None),
                                  (MAX_STEP, RETRY_STEP))
    names = [f"v({kind}{index})" for index in range(len(table)) for kind in ("u", "d")]
    waves = read_wrdata(wavefile, names)
    time = waves["time"]
    signs = [first_correction(time, waves[f"v(u{index})"], waves[f"v(d{index})"], level, case.arm)
             for index, case in enumerate(table)]
    return signs, cpu


def run_group(setup, name, table):
    """Signs of the first corrections of a group and the CPU time.

    A one-case deck stops early. A counted pulse seen by then is the first of the whole run too, since
    the run is the same up to its stop and the pulse lasted MIN_WIDTH before it. Without one, the
    case runs again to its full length.
    """
    level = setup.vdd / 2
    if len(table) != 1:
        return group_signs(setup, name, table, level, False)
    signs, cpu = group_signs(setup, name, table, level, True)
    if signs[0] != 0:
        return signs, cpu
    print(f"    {name}: no counted pulse before the early stop, running the whole case", flush=True)
    signs, more = group_signs(setup, name, table, level, False)
    return signs, cpu + more


def groups(frequency, mode):
    """Decks of one frequency and mode, one case each.

    A case's edges force short steps on every case of its deck, so CPU grows faster than the
    number of cases in a deck, and one case a deck costs least.
    """
    tag = f"{round(frequency / 1e8)}_{mode}"
    found = [(f"release_{tag}_{number}", [case], "early") for number, case in enumerate(cases(frequency, mode))]
    found += [(f"release_{tag}_late{number}", [case], "late") for number, case in enumerate(late_cases(frequency, mode))]
    return found


def run_groups(setup, items, jobs=1):
    """Signs and CPU time of every (name, table) item, in the order given, `jobs` decks at a time.

    Each deck runs with its own copy of the setup, so that the CPU time read back is its own."""
    def run(item):
        name, table = item
        return run_group(copy.copy(setup), name, table)

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return list(pool.map(run, items))


def main():
    parser = argparse.ArgumentParser(description="Sign of the detector's first correction after release.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at a time, one thread each")
    args = parser.parse_args()
    setup = Setup(Path(args.folder).resolve() if args.folder else None, args.corner)
    print(f"release bench at {setup.corner} in {setup.folder}", flush=True)

    # count first corrections of the wrong sign
    counts = {(mode, kind): [0, 0] for mode in MODES for kind in ("early", "late")}
    cpu = 0.0
    try:
        decks = [(frequency, mode, name, table, kind) for frequency in FREQUENCIES for mode in MODES
                 for name, table, kind in groups(frequency, mode)]
        outcomes = run_groups(setup, [(name, table) for _, _, name, table, _ in decks], args.jobs)
        seconds = dict.fromkeys(((frequency, mode) for frequency in FREQUENCIES for mode in MODES), 0.0)
        for (frequency, mode, _, table, kind), (signs, used) in zip(decks, outcomes, strict=True):
            seconds[frequency, mode] += used
            for case, sign in zip(table, signs, strict=True):
                counts[mode, kind][0] += 1
                if sign != expected_sign(mode, case.delay, case.period):
                    counts[mode, kind][1] += 1
                    gate = "" if case.gate is None else f", gate_on {(case.gate - case.arm) / case.period:.2f} T after arm"
                    print(f"  {frequency / 1e9:.1f} GHz, trial {mode}, arm {case.phase / case.period:.3f} T after a ref edge"
                          f"{gate}, delay {case.delay / case.period:.3f} T gave {SIGN_NAMES[sign]} first", flush=True)
        for (frequency, mode), used in seconds.items():
            cpu += used
            print(f"{frequency / 1e9:.1f} GHz, trial {mode} done in {used:.0f} s of CPU", flush=True)
    except (SimulationError, MeasureError, WaveformError) as error:
        print(f"failed: {error}")
        return 1

    # report
    for mode in MODES:
        print(f"cases_{mode} = {counts[mode, 'early'][0] + counts[mode, 'late'][0]}")
        print(f"wrong_sign_{mode} = {counts[mode, 'early'][1] + counts[mode, 'late'][1]}")
    print(f"cases_late = {sum(counts[mode, 'late'][0] for mode in MODES)}")
    print(f"wrong_sign_late = {sum(counts[mode, 'late'][1] for mode in MODES)}")
    print(f"cases = {sum(count for count, _ in counts.values())}")
    print(f"wrong_sign = {sum(wrong for _, wrong in counts.values())}")
    own, ngspice = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice_cpu_s = {cpu:.1f}")
    print(f"cpu_s = {own.ru_utime + own.ru_stime + ngspice.ru_utime + ngspice.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
