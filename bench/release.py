"""Detector release bench"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import read_wrdata  # noqa: E402
from spicerun import Setup  # noqa: E402

FREQUENCIES = (2.0e9, 2.6e9, 3.2e9)
PHASE_STEPS = 8
DELAY_STEPS = 6
EDGE = 15e-12
SOURCE_OHMS = 50
MIN_WIDTH = 5e-12


class WaveformError(RuntimeError):
    pass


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


def cases(frequency):
    """Release phase and start delay of every case at one frequency, in seconds.

    The phase is the time from a rising ref edge to the rise of arm.
    """
    period = 1 / frequency
    phases = [step * period / PHASE_STEPS for step in range(PHASE_STEPS)]
    delays = [period * (0.5 + (step + 0.5) / DELAY_STEPS) for step in range(DELAY_STEPS)]
    return [(phase, delay) for phase in phases for delay in delays]


def arm_time(frequency, phase):
    """Time at which arm rises in a case.

    Every reference starts low and rises first at an eighth of a period, which lets the synchroniser
    settle into reset before arm rises.
    """
    return 1 / frequency / 8 + phase


def deck_body(frequency, table, wavefile):
    period = 1 / frequency
    start = period / 8
    # An arm that just misses a ref edge is sampled a period later, and the PET then sees its
    # first edge up to a period after that, so the first correction starts within 2 periods of arm.
    stop = arm_time(frequency, max(phase for phase, _ in table)) + 2.5 * period
    step = 1e-12 * (3.2e9 / frequency)
    width = period / 2 - EDGE
    lines = [".option method=trap", "Vdd vdd 0 {vdd}", "Vss vss 0 0"]
    for index, (phase, delay) in enumerate(table):
        arm = arm_time(frequency, phase)
        lines += [
            f"* case {index}",
            f"Vr{index} sr{index} vss pulse(0 {{vdd}} {start:.6g} {EDGE:g} {EDGE:g} {width:.6g} {period:.6g})",
            f"Rr{index} sr{index} r{index} {SOURCE_OHMS}",
            f"Vf{index} sf{index} vss pulse(0 {{vdd}} {start + delay:.6g} {EDGE:g} {EDGE:g} {width:.6g} {period:.6g})",
            f"Rf{index} sf{index} f{index} {SOURCE_OHMS}",
            f"Va{index} a{index} vss pwl(0 0 {arm:.6g} 0 {arm + EDGE:.6g} {{vdd}})",
            f"X{index} r{index} f{index} a{index} vss vdd u{index} d{index} vdd vss det_pd",
        ]
    probes = " ".join(f"v(u{index}) v(d{index})" for index in range(len(table)))
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {step:.4g} {stop:.6g} 0 {step:.4g} uic",
        f"wrdata {wavefile} {probes}",
        ".endc",
    ]
    return "\n".join(lines)


def run_phase(setup, frequency, table):
    """Run the cases of one release phase in one deck; return the sign of each first correction."""
    phase = table[0][0]
    name = f"release_{round(frequency / 1e8)}_{round(phase * frequency * PHASE_STEPS)}"
    wavefile = setup.folder / f"{name}.txt"
    if wavefile.exists():
        wavefile.unlink()
    setup.run(name, f"Detector release at {frequency / 1e9:.1f} GHz", deck_body(frequency, table, wavefile))
    names = [f"v({kind}{index})" for index in range(len(table)) for kind in ("u", "d")]
    waves = read_wrdata(wavefile, names)
    time = waves["time"]
    level = setup.vdd / 2
    return [first_correction(time, waves[f"v(u{index})"], waves[f"v(d{index})"], level, arm_time(frequency, phase))
            for index in range(len(table))]


def run_frequency(setup, frequency):
    """Run one frequency, one deck for each release phase; return (phase, delay, sign) for each case and the CPU time.

    Small decks with their own stop time cost less CPU per case than one large deck.
    """
    results = []
    cpu = 0.0
    table = cases(frequency)
    for phase in sorted({phase for phase, _ in table}):
        group = [case for case in table if case[0] == phase]
        signs = run_phase(setup, frequency, group)
        cpu += setup.cpu_seconds
        results += [(phase, delay, sign) for (_, delay), sign in zip(group, signs)]
    return results, cpu


def main():
    parser = argparse.ArgumentParser(description="Sign of the detector's first correction after release.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder")
    args = parser.parse_args()
    setup = Setup(args.folder, args.corner)
    print(f"release bench at {setup.corner} in {setup.folder}", flush=True)

    # count first corrections of the wrong sign
    wrong = 0
    count = 0
    cpu = 0.0
    for frequency in FREQUENCIES:
        period = 1 / frequency
        results, seconds = run_frequency(setup, frequency)
        cpu += seconds
        for phase, delay, sign in results:
            expected = 1 if delay > period else -1
            count += 1
            if sign != expected:
                wrong += 1
                found = {1: "UP", -1: "DN", 0: "nothing"}[sign]
                print(f"  {frequency / 1e9:.1f} GHz, arm {phase / period:.3f} T after a ref edge, delay {delay / period:.3f} T "
                      f"gave {found} first", flush=True)
        print(f"{frequency / 1e9:.1f} GHz done, {len(results)} cases in {seconds:.0f} s of CPU", flush=True)

    # report
    print(f"cases = {count}")
    print(f"wrong_sign = {wrong}")
    print(f"ngspice CPU time {cpu:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
