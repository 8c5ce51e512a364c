"""Static phase error with mismatch"""

import argparse
import resource
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

BENCH = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCH))
import duty  # noqa: E402
from blocks import bits  # noqa: E402
import range as delay_range  # noqa: E402
from measure import MeasureError, read_wrdata  # noqa: E402
from mismatch import MismatchError, mismatch_settings  # noqa: E402
from spicerun import ROOT, Setup, SimulationError  # noqa: E402
from transfer import charge_per_cycle, check_transfer, zero_error  # noqa: E402

FREQUENCIES = (3.2e9,)
EDGE = 15e-12
START = 0.2e-9
LOGIC_OHMS = 1000

# Arm rises in the low half of the first reference cycle. The release follows about 2.6 cycles
# later through the synchroniser and its release cells, so the charge is read from cycle four on.
ARM_PHASE = 0.6
BEGIN_CYCLES = 4
MEASURE_CYCLES = 2

# The nominal transfer is swept first. Each seed then starts from a pair of points around the
# nominal zero and is widened until its charge changes sign.
NOMINAL_ERRORS = np.array([-12, -6, -2, 2, 6, 12]) * 1e-12
FIRST_SPAN = 4e-12
WIDEN = 10e-12
ROUNDS = 4
STRETCH_LIMIT_PS = 6
GROUP = 7
SEED_PARTS = {"det_pd": 10, "cp": 11, "bias": 12}
# The release latches are bistable with ref low, and the operating point converges only from
# their disarmed state.
DISARMED = {"xrelease.x1": 0, "xrelease.x1_n": 1, "xrelease.x1_b": 0, "xrelease.m1": 1, "xrelease.armed": 0,
            "xrelease.rel_f1": 1, "xrelease.kp": 0, "xrelease.rel_r1": 1, "xrelease.kn": 0, "xrelease.rel_f2": 1,
            "xrelease.kf": 0, "rst_pet": 1, "rst_net": 1}
NODES = ("ref", "fb", "up", "dn", "nbias", "pbias", "arm", "trial", "gate_on")


class OffsetError(ValueError):
    pass


# seeded copies

def cell_text(setup):
    return "\n".join([setup.cells, (ROOT / "spice" / "det_pd.sp").read_text()])


def seeded_detector(text, seed, sigma_vt):
    """Seeded detector, pump and bias of one seed, and the names of the copies."""
    definitions, names = [], {}
    for cell, part in SEED_PARTS.items():
        names[cell] = f"{cell}_s{seed}"
        definitions += duty.seeded_tree(text, cell, [seed, part], sigma_vt, names[cell])
    return "\n".join(definitions), names


NOMINAL = {cell: cell for cell in SEED_PARTS}


# deck

def detector_deck(setup, cells, cases, frequency, band, vctrl, data):
    """Detector, pump and bias for every (names, error) case, vctrl held by a source in each."""
    period = 1 / frequency
    arm_at = START + ARM_PHASE * period
    width = period / 2 - EDGE
    lines = [cells, "Vdd vdd 0 {vdd}", "Ven en 0 {vdd}",
             f"Vref sr 0 pulse(0 {{vdd}} {START:.6e} {EDGE} {EDGE} {width:.6e} {period:.6e})",
             f"Varm sa 0 pwl(0 0 {arm_at:.6e} 0 {arm_at + EDGE:.6e} {{vdd}})",
             "Vtrial st 0 0", "Vgate sg 0 {vdd}"]
    lines += [f"Vb{position} b{position} 0 {{vdd*{bit}}}" for position, bit in enumerate(bits(band))]

    # one feedback source for each error, shared by the cases at that error
    errors = sorted({error for _, error in cases})
    for number, error in enumerate(errors):
        lines.append(f"Vfb{number} sf{number} 0 pulse(0 {{vdd}} {START + period + error:.6e} {EDGE} {EDGE} "
                     f"{width:.6e} {period:.6e})")
    for index, (names, error) in enumerate(cases):
        case = f"c{index}"
        source = f"sf{errors.index(error)}"
        lines += [
            f"* case {case}, {names['det_pd']}, e = {error * 1e12:.3f} ps",
            f"Rr_{case} sr ri_{case} 50",
            f"Xrr_{case} ri_{case} ref_{case} vdd 0 rx",
            f"Rf_{case} {source} fi_{case} 50",
            f"Xrf_{case} fi_{case} fb_{case} vdd 0 rx",
            f"Ra_{case} sa arm_{case} {LOGIC_OHMS}",
            f"Rt_{case} st trial_{case} {LOGIC_OHMS}",
            f"Rg_{case} sg gate_on_{case} {LOGIC_OHMS}",
            f"Xdet_{case} ref_{case} fb_{case} arm_{case} trial_{case} gate_on_{case} up_{case} dn_{case} vdd 0 "
            f"{names['det_pd']}",
            f"Xbias_{case} nbias_{case} pbias_{case} vps_{case} vpl_{case} vhi_{case} vlo_{case} vlm_{case} vdd 0 "
            f"{names['bias']}",
            f"Xpump_{case} up_{case} dn_{case} en b0 b1 b2 vctrl_{case} nbias_{case} pbias_{case} vdd 0 {names['cp']}",
            f"Vq_{case} vctrl_{case} 0 {vctrl:.6f}",
        ]
        lines += [f"Cw_{node}_{case} {node}_{case} 0 {{cwire}}" for node in NODES]
        lines.append(".ic " + " ".join(f"v(xdet_{case}.{node})={share * setup.vdd:.4f}"
                                            for node, share in DISARMED.items()))

    stop = START + period * (BEGIN_CYCLES + MEASURE_CYCLES) + EDGE
    currents = " ".join(f"i(Vq_c{index})" for index in range(len(cases)))
    lines += [".option method=trap rshunt=1e12", ".control", "set num_threads=1", "set wr_singlescale",
              "set wr_vecnames", f"save {currents}", f"tran 1p {stop:.6e} 0 1p", f"wrdata {data} {currents}", ".endc"]
    return "\n".join(lines)


# measurements

def next_errors(error, charge, widen=WIDEN):
    """The next error to try for one case, or None once the charge changes sign.

    The charge rises with the error, so a case whose charges are all positive is tried below its
    lowest error and one whose charges are all negative above its highest. The first try lies
    around +- widen from the points, and beyond the linear estimate of the zero where that is further.
    """
    error, charge = check_transfer(*sort_points(error, charge))
    if np.any(charge == 0) or np.any(charge[:-1] * charge[1:] < 0):
        return None
    slope = (charge[-1] - charge[0]) / (error[-1] - error[0])
    if charge[0] > 0:
        estimate = error[0] - charge[0] / slope if slope > 0 else -np.inf
        return float(min(error[0] - widen, estimate - widen / 4) if np.isfinite(estimate) else error[0] - widen)
    estimate = error[-1] - charge[-1] / slope if slope > 0 else np.inf
    return float(max(error[-1] + widen, estimate + widen / 4) if np.isfinite(estimate) else error[-1] + widen)


def sort_points(error, charge):
    error, charge = np.asarray(error, float), np.asarray(charge, float)
    if error.shape != charge.shape:
        raise MeasureError("error and charge must be equal arrays")
    order = np.argsort(error)
    return error[order], charge[order]


def balanced_error(error, charge):
    """The error of zero charge from points of one case in any order, the charge rising through it."""
    error, charge = check_transfer(*sort_points(error, charge))
    if charge[-1] <= charge[0]:
        raise OffsetError("the charge does not rise with the error, so the pump inputs are swapped")
    return zero_error(error, charge)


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


# runs

def deck_charges(setup, name, cells, cases, frequency, band, vctrl):
    data = setup.folder / f"{name}.data"
    setup.run(name, f"detector and pump with mismatch, {frequency / 1e9:g} GHz, band {band}",
              detector_deck(setup, cells, cases, frequency, band, vctrl, data))
    columns = read_wrdata(data, [f"i(Vq_c{index})" for index in range(len(cases))])
    period = 1 / frequency
    begin = START + BEGIN_CYCLES * period
    return [charge_per_cycle(columns["time"], columns[f"i(Vq_c{index})"], begin, period, MEASURE_CYCLES)
            for index in range(len(cases))]


def group_charges(setup, name, cells, cases, frequency, band, vctrl):
    """Charges of a group of cases; a group whose transient fails is halved and run again.

    A large deck of released detectors can fail with a timestep too small where its parts run alone.
    """
    try:
        return deck_charges(setup, name, cells, cases, frequency, band, vctrl)
    except SimulationError:
        log = (setup.folder / f"{name}.log").read_text().lower()
        if len(cases) == 1 or "timestep too small" not in log:
            raise
        print(f"  {name}: timestep too small with {len(cases)} cases, running them in two halves", flush=True)
    half = len(cases) // 2
    return (group_charges(setup, f"{name}a", cells, cases[:half], frequency, band, vctrl)
            + group_charges(setup, f"{name}b", cells, cases[half:], frequency, band, vctrl))


def charges(setup, name, cells, cases, frequency, band, vctrl, jobs=1):
    """Charge per cycle of every case, in decks of GROUP cases, `jobs` decks at a time."""
    groups = [cases[start:start + GROUP] for start in range(0, len(cases), GROUP)]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        parts = pool.map(lambda item: group_charges(setup, f"{name}_{item[0]}", cells, item[1], frequency, band,
                                                    vctrl), enumerate(groups))
        return [value for part in parts for value in part]


def zero_errors(setup, frequency, band, vctrl, seeds, sigma_vt, jobs=1):
    """Zero-charge error of the nominal detector and pump, then of every seed."""
    text = cell_text(setup)
    suffix = duty.label(frequency)

    # nominal sweep
    cases = [(NOMINAL, float(error)) for error in NOMINAL_ERRORS]
    values = charges(setup, f"nominal_{suffix}", "", cases, frequency, band, vctrl, jobs)
    nominal = balanced_error(NOMINAL_ERRORS, values)
    print(f"  nominal zero at {nominal * 1e12:+.2f} ps", flush=True)

    # seeds, widened round by round until each brackets its zero
    definitions, names = {}, {}
    for seed in seeds:
        definitions[seed], names[seed] = seeded_detector(text, seed, sigma_vt)
    points = {seed: ([], []) for seed in seeds}
    wanted = {seed: [nominal - FIRST_SPAN, nominal + FIRST_SPAN] for seed in seeds}
    for number in range(ROUNDS):
        cases = [(names[seed], error) for seed, errors in wanted.items() for error in errors]
        owners = [seed for seed, errors in wanted.items() for _ in errors]
        cells = "\n".join(definitions[seed] for seed in wanted)
        values = charges(setup, f"seeds_{suffix}_{number}", cells, cases, frequency, band, vctrl, jobs)
        for seed, (_, error), value in zip(owners, cases, values):
            points[seed][0].append(error)
            points[seed][1].append(value)
        wanted = {}
        for seed, (errors, values_seed) in points.items():
            following = next_errors(errors, values_seed)
            if following is not None:
                wanted[seed] = [following]
        print(f"  round {number + 1}: {len(cases)} cases, {len(wanted)} seeds not bracketed",
              flush=True)
        if not wanted:
            break
    if wanted:
        raise OffsetError(f"seeds {', '.join(map(str, wanted))} did not bracket their zero in {ROUNDS} rounds")
    zeros = [balanced_error(*points[seed]) for seed in seeds]
    return {"nominal": nominal, "zeros": zeros, "points": points}


def measure_offset(setup, seeds, sigma_vt, frequencies=FREQUENCIES, jobs=1):
    levels = delay_range.levels(setup)
    points, cpu = duty.search(setup, levels, frequencies)
    results = {}
    for frequency in frequencies:
        band, vctrl = points[frequency]
        print(f"{frequency / 1e9:g} GHz: band {band}, vctrl {vctrl * 1e3:.1f} mV", flush=True)

        # line's edge split of the same seeds
        line = duty.duty_path(setup, frequency, band, vctrl, seeds, sigma_vt)
        cpu += line["cpu_seconds"]
        splits = [figures["split"] for figures in line["seeds"]]
        print(f"  edge split {min(splits) * 1e12:+.2f} to {max(splits) * 1e12:+.2f} ps, "
              f"{line['cpu_seconds']:.0f} s of CPU", flush=True)

        # detector and pump of the same seeds
        zeros = zero_errors(setup, frequency, band, vctrl, seeds, sigma_vt, jobs)
        total = static_errors(zeros["zeros"], splits)
        results[frequency] = {"band": band, "vctrl": vctrl, "splits": splits, "nominal_split": line["nominal"]["split"],
                              "total": total, **zeros}
    return results, cpu


def main():
    parser = argparse.ArgumentParser(description="Static phase error over the mismatch seeds at one corner.")
    parser.add_argument("--corner", default="ss", help="corner for a hand run (signoff sets its own)")
    parser.add_argument("--folder", help="run folder for a hand run")
    parser.add_argument("--both", action="store_true", help="also run 2.0 GHz")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at a time, one thread each")
    args = parser.parse_args()
    started = clock.process_time()
    setup = Setup(args.folder, args.corner)
    sigma_vt, count = mismatch_settings(setup.corner)
    frequencies = (2.0e9, 3.2e9) if args.both else FREQUENCIES
    print(f"offset bench at {setup.corner}, {setup.vdd} V, {setup.temp} C, {count} seeds, "
          f"sigma_vt = {sigma_vt * 1e3:.1f} mV, in {setup.folder}", flush=True)
    results, _ = measure_offset(setup, list(range(count)), sigma_vt, frequencies, args.jobs)

    worst = {}
    for frequency, result in results.items():
        suffix = duty.label(frequency)
        figures = {"static_error_ps": worst_abs(result["total"]) * 1e12,
                   "detector_pump_ps": worst_abs(result["zeros"]) * 1e12,
                   "half_duty_ps": worst_abs(result["splits"]) / 2 * 1e12}
        print(f"band_{suffix} = {result['band']}")
        print(f"vctrl_mv_{suffix} = {result['vctrl'] * 1e3:.2f}")
        print(f"nominal_zero_error_ps_{suffix} = {result['nominal'] * 1e12:.2f}")
        print(f"nominal_half_duty_ps_{suffix} = {result['nominal_split'] / 2 * 1e12:.2f}")
        for name, value in figures.items():
            print(f"{name}_{suffix} = {value:.2f}")
            worst[name] = max(worst.get(name, 0.0), value)
        worst.setdefault("nominal_zero_error_ps", result["nominal"] * 1e12)

    print(f"sigma_vt_mv = {sigma_vt * 1e3:g}")
    print(f"seeds = {count}")
    print(f"nominal_zero_error_ps = {worst['nominal_zero_error_ps']:.2f}")
    print(f"detector_pump_ps = {worst['detector_pump_ps']:.2f}")
    print(f"half_duty_ps = {worst['half_duty_ps']:.2f}")
    print(f"static_error_ps = {worst['static_error_ps']:.2f}")
    print(f"static_error_stretch_ps = {worst['static_error_ps']:.2f}")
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
