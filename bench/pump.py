"""Current-matched pump bench"""

import argparse
import re
import resource
import sys
import time as clock
from pathlib import Path

import numpy as np

BENCH = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCH))
from measure import MeasureError, read_wrdata  # noqa: E402
from mismatch import MismatchError, mismatch_settings, seeded_subckt  # noqa: E402
from spicerun import Setup, SimulationError  # noqa: E402

PUMP = "cp_matched"
BIAS = "bias_banded"

# window levels as shares of vdd, from the bias divider
MIDDLE = 0.52
LEVELS = {"vth_lo": 0.29, "vth_hi": 0.64}

# The preset split of the matching loop's integrator puts it at 0.7 vdd at power-up.
PRESET = 0.7

BIAS_WAIT = 10e-6
HOLD = 10e-6
CLK_DIV = 8 / 3.2e9
PERIOD = 1 / 3.2e9
SLOW_STEP = 10e-9
FAST_STEP = 2e-12
EDGE = 15e-12

# Detector pulses at zero error are about 30 ps at the pump's inputs.
PULSE = 30e-12
LONG = 300e-12
ACQUIRE_PULSE = 100e-12
SETTLE_LIMIT = 0.1

# The spread seeds are fixed, apart from the sign-off seed, so the figure is the same in every run.
SPREAD_SEEDS = range(7001, 7021)
SEED_PARTS = {BIAS: 1, PUMP: 2}

SLOW_NODES = ("zi", "fo", "vdump")
BIAS_NODES = ("xbias.pg", "xbias.na", "nbias", "pbias")
LINE_STAGES = 8


class PumpError(RuntimeError):
    pass


# measurement

def window_mean(time, wave, start, stop):
    """Time average of a wave between start and stop."""
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    if time.shape != wave.shape or time.size < 2:
        raise MeasureError("time and wave must be equal arrays of two points or more")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:g} to {stop:g} s lies outside the run")
    if not np.all(np.isfinite(wave)):
        raise MeasureError("the wave holds a value that is not a number")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    return float(np.trapezoid(np.interp(grid, time, wave), grid) / (stop - start))


def window_charge(time, wave, start, stop):
    return window_mean(time, wave, start, stop) * (stop - start)


def shift_ps(mismatch, current, width):
    """Zero shift from an up-to-down mismatch current: its charge per pulse pair over the pump's slope."""
    for name, value in (("mismatch", mismatch), ("current", current), ("width", width)):
        if not np.isfinite(value):
            raise MeasureError(f"the {name} is not a number")
    if current <= 0 or width <= 0:
        raise MeasureError(f"the pump current {current:g} A and the pulse width {width:g} s must be positive")
    return mismatch * width / current * 1e12


def settle_time(time, shift, limit):
    """First time after which |shift| stays under limit to the end of the run, or None if it never does."""
    time, shift = np.asarray(time, float), np.asarray(shift, float)
    if time.shape != shift.shape or time.size < 2 or not np.all(np.isfinite(shift)):
        raise MeasureError("the shift trace is empty, uneven or not a number")
    outside = np.nonzero(np.abs(shift) >= limit)[0]
    if outside.size and outside[-1] == time.size - 1:
        return None
    return float(time[0] if not outside.size else time[outside[-1] + 1])


def headroom_pct(up, down):
    if not (np.isfinite(up) and np.isfinite(down)) or down <= 0 or up <= 0:
        raise MeasureError(f"up {up:g} A and down {down:g} A must be positive numbers")
    return (up - down) / down * 100


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(list(values), float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no values, or a value that is not a number")
    return float(values[np.argmax(np.abs(values))])


def spread_pct(currents, nominal):
    """3 sigma of the seeds' currents, in percent of the nominal current."""
    currents = np.asarray(list(currents), float)
    if currents.size < 3 or not np.all(np.isfinite(currents)) or not np.isfinite(nominal) or nominal <= 0:
        raise MeasureError("the spread needs three seeds or more and a positive nominal current")
    return float(3 * np.std(currents, ddof=1) / nominal * 100)


def filter_capacitance(cells):
    """The filter capacitor of the lf cell in farads, without its cscale factor."""
    body = re.search(r"(?ims)^\.subckt\s+lf\b(.*?)^\.ends", cells)
    if not body:
        raise MeasureError("the netlist holds no lf cell")
    found = re.findall(r"(?im)^C\w*\s+vctrl\s+(?:vss|0)\s+\{\s*cscale\s*\*\s*([0-9.eE+-]+)([pf]?)\s*\}", body.group(1))
    if len(found) != 1:
        raise MeasureError(f"the lf cell holds {len(found)} capacitors from vctrl to vss, not one")
    value, unit = found[0]
    return float(value) * {"p": 1e-12, "f": 1e-15, "": 1.0}[unit.lower()]


def header_parameter(header, name):
    """A .param value of the corner header."""
    match = re.search(rf"(?im)^\.param\b.*?\b{name}\s*=\s*([-+0-9.eE]+)", header)
    if not match:
        raise MeasureError(f"the corner header sets no {name}")
    return float(match.group(1))


# decks

def sources(vdd, band=0, en=1.0):
    bits = [(band >> bit) & 1 for bit in range(3)]
    lines = [f"Vdd vdd 0 {vdd}", f"Ven en 0 {en * vdd}"]
    lines += [f"Vb{bit} b{bit} 0 {value * vdd}" for bit, value in enumerate(bits)]
    return lines


def pump_lines(pump=PUMP, bias=BIAS):
    return [f"Xbias b0 b1 b2 nbias pbias vps vpl vpm vhi vlo vlm vdd 0 {bias}",
            f"Xpump up dn en vctrl nbias pbias vdd 0 {pump}"]


def initial(state, level, others=None):
    """.ic line for the matching loop's slow nodes and vctrl, and any other nodes given."""
    values = {"vctrl": level, **{f"xpump.{node}": value for node, value in state.items()}, **(others or {})}
    return ".ic " + " ".join(f"v({node})={value:.6f}" for node, value in values.items())


def latches_reset(vdd):
    """The window comparators' set-reset latches in their reset state.

    With the clock low both latches hold, and the operating point puts each at its metastable
    point. Left there, they resolve during the run, and the leakage deck stopped with a time step
    too small at ss, so they start from the state that vctrl inside the window leaves."""
    return {"xcomp.qh": 0.0, "xcomp.qh_n": vdd, "xcomp.ql": 0.0, "xcomp.ql_n": vdd}


def pwl(pulses, vdd):
    """A pwl source of pulses given as (start, width at half swing) pairs."""
    points = [(0.0, 0.0)]
    for start, width in pulses:
        points += [(start - EDGE / 2, 0.0), (start + EDGE / 2, vdd), (start + width - EDGE / 2, vdd),
                   (start + width + EDGE / 2, 0.0)]
    return "pwl(" + " ".join(f"{time:.6g} {value:g}" for time, value in points) + ")"


def mismatch_probe():
    """The net current of the units into the dump node, read from its two capacitors."""
    return ["let mismatch = @c.xpump.cdump[i] - @c.xpump.ccc[i]"]


def control(outfile, stop, step, vectors, extra=()):
    saves = " ".join(["@c.xpump.cdump[i]", "@c.xpump.ccc[i]", *extra])
    return [f".tran {step:g} {stop:g} 0 {step:g}", ".control", "set num_threads=1", "set wr_singlescale",
            "set wr_vecnames", f"save all {saves}", "run", *mismatch_probe(),
            f"wrdata {outfile} {' '.join(vectors)}", ".endc"]


def run_fast(setup, name, title, body, steps=None, shunts=True):
    """Run a deck of pulses, repeating it at shorter steps after a time step too small, with node shunts
    unless the deck reads a leakage.

    The 1 Gohm shunts draw a few tenths of a nanoamp from each node, far below the microamps of the pulse
    decks but not below a leakage."""
    tran = re.compile(r"(?m)^(\.tran\s+)(\S+)(\s+\S+\s+0\s+)(\S+)$")
    if len(tran.findall(body)) != 1:
        raise PumpError(f"{name}: the deck needs one transient line with a maximum step")

    steps = steps or [FAST_STEP, FAST_STEP / 2, FAST_STEP / 4]
    tries = [(step, ".option rshunt=1e9" if shunts and step < steps[0] else "") for step in steps]

    for index, (step, option) in enumerate(tries):
        text = tran.sub(lambda match: f"{match.group(1)}{step:g}{match.group(3)}{step:g}", body)
        try:
            return setup.run(name, title, text + ("\n" + option if option else ""), parents=False)
        except SimulationError:
            log = (setup.folder / f"{name}.log").read_text().lower()
            if "timestep too small" not in log or index == len(tries) - 1:
                raise
            print(f"    {name} stopped at a {step * 1e12:g} ps step{' with ' + option if option else ''}, "
                  "repeating", flush=True)


def slow_run(setup, name, level, state, stop, band=0, floating=False, extra_lines=()):
    """The pump without pulses at long steps, vctrl held at level or floating on the filter."""
    vdd = setup.vdd
    body = sources(vdd, band, 0.0) + pump_lines() + ["Vup up 0 0", "Vdn dn 0 0", *extra_lines]
    if floating:
        body += ["Xfilter vctrl 0 0 0 vps vpl vpm vdd 0 lf"]
    else:
        body += [f"Vc vctrl 0 {level:.6f}"]
    body.append(initial(state, level))
    outfile = setup.folder / f"{name}.data"
    nodes = [f"v(xpump.{node})" for node in SLOW_NODES] + [f"v({node})" for node in BIAS_NODES]
    body += control(outfile, stop, SLOW_STEP, ["mismatch", "v(vctrl)", *nodes])
    setup.run(name, f"Pump matching loop, {name}", "\n".join(body), parents=False)
    return read_wrdata(outfile, ["mismatch", "v(vctrl)", *nodes])


def final_state(columns):
    return {node: float(columns[f"v(xpump.{node})"][-1]) for node in SLOW_NODES}


def bias_state(columns):
    return {node: float(columns[f"v({node})"][-1]) for node in BIAS_NODES}


def pulse_window(setup, name, level, state, band=0):
    """Up and down pulses together for the mismatch, then each alone for its current and the pulse width,
    vctrl held.

    The mismatch is read while both units leave the dump node at once, as at lock. A pulse alone swings the
    dump node by tens of millivolts, which couples into nbias and moves both currents by a few percent."""
    vdd = setup.vdd
    start = 1e-9
    body = sources(vdd, band) + pump_lines() + [f"Vc vctrl 0 {level:.6f}"]
    both = start
    short_up, short_down, long_up, long_down = start + 1e-9, start + 1.5e-9, start + 2e-9, start + 3e-9
    body += [f"Vup up 0 {pwl([(both, LONG), (short_up, PULSE), (long_up, LONG)], vdd)}",
             f"Vdn dn 0 {pwl([(both, LONG), (short_down, PULSE), (long_down, LONG)], vdd)}"]
    body.append(initial(state, level))
    outfile = setup.folder / f"{name}.data"
    body += control(outfile, start + 3.4e-9, FAST_STEP, ["i(Vc)"])
    run_fast(setup, name, f"Pump currents and pulse width, {name}", "\n".join(body))
    data = read_wrdata(outfile, ["i(Vc)"])
    return pulse_currents(data["time"], data["i(Vc)"], both, short_up, short_down, long_up, long_down)


def pulse_currents(time, current, both, short_up, short_down, long_up, long_down):
    """Mismatch, up and down currents and pulse width from the current into a held vctrl."""
    quiet = 0.3e-9

    def base(edge):
        return window_mean(time, current, edge - quiet, edge - 0.05e-9)

    def late(edge):
        return window_mean(time, current, edge + LONG / 2, edge + LONG)

    mismatch = late(both) - base(both)
    up = late(long_up) - base(long_up)
    down = base(long_down) - late(long_down)
    up_charge = window_charge(time, current, short_up, short_up + 0.4e-9) - base(short_up) * 0.4e-9
    down_charge = base(short_down) * 0.4e-9 - window_charge(time, current, short_down, short_down + 0.4e-9)
    if up <= 0 or down <= 0:
        raise MeasureError(f"the up current {up:g} A and the down current {down:g} A must be positive")
    width = (up_charge / up + down_charge / down) / 2
    return {"mismatch": mismatch, "up": up, "down": down, "width": width}


def pulse_shift(currents):
    """Zero shift from the mismatch that up and down pulses together deliver to vctrl."""
    return shift_ps(currents["mismatch"], currents["down"], currents["width"])


def band_step(setup, state, level, first, second):
    """Band bits stepped with the loop settled, the mismatch read one clk_div cycle later."""
    vdd = setup.vdd
    step = 1e-9
    body = ["Vdd vdd 0 {}".format(vdd), f"Ven en 0 {vdd}", f"Vc vctrl 0 {level:.6f}", "Vup up 0 0", "Vdn dn 0 0"]
    for bit in range(3):
        before, after = (first >> bit) & 1, (second >> bit) & 1
        body.append(f"Vb{bit} b{bit} 0 pwl(0 {before * vdd} {step:g} {before * vdd} "
                    f"{step + 20e-12:g} {after * vdd})")
    body += pump_lines() + [initial(state, level)]
    outfile = setup.folder / "band_step.data"
    body += control(outfile, step + CLK_DIV + 0.5e-9, 5e-12, ["mismatch"])
    run_fast(setup, "band_step", f"Pump band step {first} to {second}", "\n".join(body), [5e-12, 2.5e-12, 1.25e-12])
    data = read_wrdata(outfile, ["mismatch"])
    return window_mean(data["time"], data["mismatch"], step + CLK_DIV, step + CLK_DIV + 0.5e-9)


def acquisition(setup, state, low, high, currents):
    """Up pulses carry vctrl on the filter from the low window end to the high one; the mismatch
    is read 32 reference cycles after the last pulse."""
    vdd = setup.vdd
    start = 0.5e-9
    charge = currents["up"] * (ACQUIRE_PULSE + currents["width"] - PULSE)
    count = int(np.ceil(1.3 * setup.filter * setup.cscale * (high - low) / charge))
    stop_pulses = start + count * PERIOD
    read = stop_pulses + 32 * PERIOD
    body = sources(vdd) + pump_lines() + ["Xfilter vctrl 0 0 0 vps vpl vpm vdd 0 lf", "Vdn dn 0 0"]
    body.append(f"Vup up 0 pulse(0 {vdd} {start:g} {EDGE:g} {EDGE:g} {ACQUIRE_PULSE - EDGE:g} {PERIOD:g} {count})")
    body.append(initial(state, low))
    outfile = setup.folder / "acquisition.data"
    body += control(outfile, read + 0.6e-9, FAST_STEP, ["mismatch", "v(vctrl)"])
    run_fast(setup, "acquisition", "Pump full-window acquisition", "\n".join(body))
    data = read_wrdata(outfile, ["mismatch", "v(vctrl)"])
    reached = float(data["v(vctrl)"][-1])
    if reached < high:
        raise PumpError(f"the acquisition stopped at {reached * 1e3:.1f} mV, below {high * 1e3:.1f} mV")
    return window_mean(data["time"], data["mismatch"], read, read + 0.5e-9), count, reached


def leakage(setup, state, level):
    """Current drawn from vctrl in hold by the pump, the filter, the line's footers and the comparators."""
    vdd = setup.vdd
    body = sources(vdd, 0, 0.0) + pump_lines() + ["Vup up 0 0", "Vdn dn 0 0", f"Vc vctrl 0 {level:.6f}",
                                                  "Xfilter vctrl 0 0 0 vps vpl vpm vdd 0 lf",
                                                  "Xcomp vctrl vhi vlo vlm 0 0 win_hi win_lo vdd 0 wcomp"]
    for stage in range(LINE_STAGES):
        node_in = "0" if stage == 0 else f"line{stage}"
        body.append(f"Xline{stage} {node_in} line{stage + 1} vctrl b0 b1 b2 vdd 0 vcdl_stage")
    body.append(initial(state, level, latches_reset(vdd)))
    outfile = setup.folder / f"leak_{level * 1e3:.0f}.data"
    body += control(outfile, 20e-9, 0.1e-9, ["i(Vc)"])
    run_fast(setup, outfile.stem, "Hold leakage of the vctrl net", "\n".join(body), [0.1e-9, 20e-12, 5e-12],
             shunts=False)
    data = read_wrdata(outfile, ["i(Vc)"])
    return window_mean(data["time"], data["i(Vc)"], 10e-9, 20e-9)


def seed_current(setup, text, seed, sigma_vt, level, state, bias):
    """Down current of a seeded bias and pump, read from vctrl with dn held high.

    The operating point starts from the nominal bias levels, since from nothing it found none for
    one seed at tt (gmin and source stepping failed)."""
    names = {}
    cells = []
    for cell, part in SEED_PARTS.items():
        names[cell] = f"{cell}_s{seed}"
        cells.append(seeded_subckt(text, cell, seed * 10 + part, sigma_vt, names[cell]))
    vdd = setup.vdd
    body = cells + sources(vdd) + pump_lines(names[PUMP], names[BIAS])
    body += ["Vup up 0 0", f"Vdn dn 0 {vdd}", f"Vc vctrl 0 {level:.6f}", initial(state, level),
             ".nodeset " + " ".join(f"v({node})={value:.6f}" for node, value in bias.items())]
    outfile = setup.folder / f"seed_{seed}.data"
    body += control(outfile, 0.6e-9, 5e-12, ["i(Vc)"])
    setup.run(f"seed_{seed}", f"Pump current, seed {seed}", "\n".join(body), parents=False)
    data = read_wrdata(outfile, ["i(Vc)"])
    return -window_mean(data["time"], data["i(Vc)"], 0.4e-9, 0.6e-9)


# bench

class Figures(dict):
    """Figures printed as they are found."""

    def __setitem__(self, name, value):
        super().__setitem__(name, value)
        print(f"{name} = {value:.4g}", flush=True)


def main():
    parser = argparse.ArgumentParser(description="Current-matched pump at one corner.")
    parser.add_argument("--corner", default="tt", help="corner for a hand run (signoff sets its own)")
    parser.add_argument("--folder", help="run folder for a hand run")
    parser.add_argument("--seeds", type=int, help="fewer spread seeds, for a hand run")
    parser.add_argument("--part", choices=("matching", "window"), required=True,
                        help="matching: power-up, band step and hold; window: ends, leakage, acquisition and spread")
    args = parser.parse_args()
    started = clock.process_time()
    setup = Setup(args.folder, args.corner)
    setup.cscale = header_parameter(setup.header, "cscale")
    setup.filter = filter_capacitance(setup.cells)
    vdd = setup.vdd
    middle = MIDDLE * vdd
    levels = {name: share * vdd for name, share in LEVELS.items()}
    print(f"pump bench at {setup.corner}, {vdd} V, {setup.temp} C, in {setup.folder}", flush=True)
    figures = Figures()

    # settle from power-up
    print("power-up", flush=True)
    preset = {"zi": PRESET * vdd, "fo": middle, "vdump": middle}
    start = slow_run(setup, "power_up", middle, preset, BIAS_WAIT)
    state = final_state(start)
    nominal = pulse_window(setup, "pulses_middle", middle, state)
    figures["current_ua"] = nominal["down"] * 1e6
    figures["pulse_width_ps"] = nominal["width"] * 1e12

    if args.part == "matching":
        shifts = [shift_ps(value, nominal["down"], nominal["width"]) for value in start["mismatch"]]
        figures["power_up_dump_shift_ps"] = window_mean(start["time"], shifts, BIAS_WAIT - 200e-9, BIAS_WAIT)
        figures["power_up_shift_ps"] = pulse_shift(nominal)
        settled = settle_time(start["time"], shifts, SETTLE_LIMIT)
        if settled is None:
            print(f"  the shift is not under {SETTLE_LIMIT} ps by the end of the bias wait", flush=True)
        else:
            figures["settle_ns"] = settled * 1e9
        matching(setup, state, middle, nominal, figures)
        return finish(started)

    window(setup, state, bias_state(start), middle, levels, nominal, figures, args.seeds)
    return finish(started)


def matching(setup, state, middle, nominal, figures):
    """Band step and hold after the matching loop has settled from power-up."""

    # band step, band 0 to the slowest band
    print("band step", flush=True)
    slowest = pulse_window(setup, "pulses_band7", middle, state, band=7)
    mismatch = band_step(setup, state, middle, 0, 7)
    figures["band_step_dump_shift_ps"] = shift_ps(mismatch, slowest["down"], slowest["width"])
    figures["band_step_shift_ps"] = worst([figures["band_step_dump_shift_ps"], pulse_shift(slowest)])

    # hold, vctrl floating on the filter
    print("hold", flush=True)
    hold = slow_run(setup, "hold", middle, state, HOLD, floating=True)
    figures["hold_dump_shift_ps"] = shift_ps(window_mean(hold["time"], hold["mismatch"], HOLD - 200e-9, HOLD),
                                             nominal["down"], nominal["width"])
    after_hold = pulse_window(setup, "pulses_hold", float(hold["v(vctrl)"][-1]), final_state(hold))
    figures["hold_shift_ps"] = worst([figures["hold_dump_shift_ps"], pulse_shift(after_hold)])
    figures["hold_droop_mv"] = (hold["v(vctrl)"][-1] - hold["v(vctrl)"][0]) * 1e3


def window(setup, state, bias, middle, levels, nominal, figures, seed_count):
    """Window ends, leakage, acquisition, headroom and spread."""

    # settle at both window ends
    ends = {}
    for name, level in levels.items():
        print(f"{name} at {level * 1e3:.1f} mV", flush=True)
        settled = slow_run(setup, f"settle_{name}", level, dict(state, fo=level, vdump=level), 4e-6)
        ends[name] = final_state(settled)

    # net leakage in hold at both window ends
    if setup.corner == "ss":
        print("leakage", flush=True)
        currents = {name: leakage(setup, ends[name], level) for name, level in levels.items()}
        for name, value in currents.items():
            figures[f"leakage_na_{name}"] = value * 1e9
        figures["leakage_na"] = abs(worst(currents.values())) * 1e9

    # full-window acquisition from the low end
    print("acquisition", flush=True)
    mismatch, count, reached = acquisition(setup, ends["vth_lo"], levels["vth_lo"], levels["vth_hi"], nominal)
    print(f"  {count} up pulses, vctrl {reached * 1e3:.1f} mV", flush=True)
    figures["acquisition_shift_ps"] = shift_ps(mismatch, nominal["down"], nominal["width"])

    # currents and headroom at both window ends
    for name, level in levels.items():
        currents = pulse_window(setup, f"pulses_{name}", level, ends[name])
        figures[f"headroom_pct_{name}"] = headroom_pct(currents["down"] + currents["mismatch"], currents["down"])
    figures["headroom_pct"] = worst(figures[f"headroom_pct_{name}"] for name in levels)

    # current spread with mismatch
    if setup.corner == "tt":
        sigma_vt, _ = mismatch_settings(setup.corner)
        seeds = list(SPREAD_SEEDS)[:seed_count] if seed_count else list(SPREAD_SEEDS)
        print(f"spread over {len(seeds)} seeds, sigma_vt {sigma_vt * 1e3:g} mV", flush=True)
        text = setup.cells
        nominal_down = nominal["down"]
        currents = [seed_current(setup, text, seed, sigma_vt, middle, state, bias) for seed in seeds]
        for seed, value in zip(seeds, currents):
            print(f"  seed {seed}: {value * 1e6:.2f} uA, {(value / nominal_down - 1) * 100:+.1f}%", flush=True)
        figures["spread_pct"] = spread_pct(currents, nominal_down)
        figures["spread_worst_pct"] = worst((np.asarray(currents) / nominal_down - 1) * 100)


def finish(started):
    """Print the CPU time of the bench and its simulations."""
    ngspice = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {ngspice.ru_utime + ngspice.ru_stime:.1f}")
    print(f"python_cpu_s = {clock.process_time() - started:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, MeasureError, MismatchError, PumpError, OSError) as error:
        print(f"pump bench stopped: {error}")
        sys.exit(1)
