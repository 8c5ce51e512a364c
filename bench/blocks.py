"""Pump, filter and lock detector figures for the loop model"""

import copy
import math
import re

import numpy as np

import range as delay_range
from measure import MeasureError, crossings, read_wrdata
from spicerun import set_max_step, write_whole

BANDS = 8
LEVELS = ("vth_hi", "vpre_s", "vpre_m", "vpre_l", "vth_lm", "vth_lo")

# The follower in cp runs out of headroom at vth_lo, where the operating point of the disabled pump
# fails to converge at 0 C, so the lowest leakage point is vth_lm, below which no lock point lies
# after a search.
LEAK_LEVELS = ("vth_lm", "mid", "vth_hi")
EDGE = 15e-12

# preset run
PRESET_START = 1e-9
PRESET_LENGTH = 4e-9
CHARGE_CURRENT = 100e-6
CHARGE_START = 1e-9
CHARGE_LENGTH = 1e-9

# One filter a driver and start, named v<level>_<start>
PRESET_NODES = ("vs_low", "vs_high", "vl_low", "vl_high", "vm_low", "vm_high")

# The presets settle smoothly with a time constant near 0.5 ns, so steps of up to 10 ps read it to
# under 1% with the crossing interpolated, at about a third of the CPU of 2 ps steps. Near the charge
# pulse a long step can stop with a time step too small (10 ps at ss and at ff, 105 C, 4 ps at tt, 0 C),
# so a run that stops is repeated at the next shorter step.
PRESET_STEPS = (10e-12, 4e-12, 2e-12)

# The lock detector run slides fb 2 ps a cycle against ref, which halves its CPU time against
# 1 ps and places each window edge within 1 ps.
SLIDE_PERIOD = 312.5e-12
SLIDE_FROM = -80e-12
SLIDE_STEP = 2e-12
SLIDE_CYCLES = 83

# Steps of up to 2 ps leave every window edge where 1 ps steps put it, at a fifth less CPU time.
SLIDE_MAX_STEP = 2e-12

# Steps of up to 2 ps move the line's delays by about 0.1 ps against 1 ps steps, at half the CPU time.
LINE_STEP = 2e-12

FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.I)


def bits(band):
    return [(band >> position) & 1 for position in range(3)]


def read_figures(text, names):
    """The values of the 'name = number' lines of a log, for each of names. A missing or garbled one raises."""
    found = {}
    for line in text.split("\n"):
        match = FIGURE.match(line)
        if match and match.group(1).lower() in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{match.group(1)} is not a number: {match.group(2)!r}") from None
            if not math.isfinite(value):
                raise MeasureError(f"{match.group(1)} is {value}")
            found[match.group(1).lower()] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"the log has no {', '.join(missing)}")
    return found


def at_temperature(setup, temp):
    """A copy of the setup whose header runs at temp, working in a folder of its own."""
    header, count = re.subn(r"(?im)^[ \t]*\.temp[ \t]+\S+[ \t]*$", f".temp {temp:g}", setup.header)
    if count != 1:
        raise MeasureError(f"the header has {count} .temp lines, not one")
    other = copy.copy(setup)
    other.header = header
    other.temp = float(temp)
    other.folder = setup.folder / f"temp_{temp:g}C"
    other.folder.mkdir(parents=True, exist_ok=True)

    # Workers measure one temperature side by side in this folder, so its files are replaced whole.
    write_whole(other.folder / "cells.spice", setup.cells)
    if (setup.folder / ".spiceinit").exists():
        write_whole(other.folder / ".spiceinit", (setup.folder / ".spiceinit").read_text())
    return other


# line ramps

def line_samples(setup, ramp, name, title, max_step=LINE_STEP):
    """Delay samples of one ramp of the range bench's open path, or None where the edges can't be read."""
    data = setup.folder / f"{name}.data"
    setup.run(name, title, set_max_step(delay_range.line_deck(setup, [ramp], data), max_step))
    names = [f"v({kind}_{ramp.name})" for kind in ("ref", "fb", "ctl")]
    columns = read_wrdata(data, names)
    try:
        return delay_range.ramp_samples(columns["time"], *(columns[name] for name in names), ramp, setup.vdd / 2)
    except MeasureError as error:
        print(f"  {ramp.name}: {error}")
        return None


# pump currents, leakage and levels

# Start the bias lines near their levels, because the beta multiplier's operating point does not
# converge from zero at 0 C.
def bias_nodeset(vdd, suffixes=("",)):
    return ".nodeset " + " ".join(f"v(nbias{suffix})={0.59 * vdd:.4f} v(pbias{suffix})={0.40 * vdd:.4f}"
                                  for suffix in suffixes)


DOWN_SWEEP_STEPS = 10


def pump_deck(vdd):
    """Operating points of bias, pump and filter with vctrl held by a source."""
    # Shunt every node with 100 Gohm, because with the larger pump the disabled operating
    # point at mid window did not converge at 0 C with 1 Tohm. It moves the leakage by about 10 pA.
    lines = [
        ".option rshunt=1e11",
        "Vdd vdd 0 {vdd}",
        "Xbias nbias pbias vpre_s vpre_l vpre_m vth_hi vth_lo vth_lm vdd 0 bias",
        bias_nodeset(vdd),
        "Xpump up dn en b0 b1 b2 vctrl nbias pbias vdd 0 cp",
        "Xfilter vctrl pre_s pre_l pre_m vpre_s vpre_l vpre_m vdd 0 lf",
        "Cw_nbias nbias 0 {cwire}",
        "Cw_pbias pbias 0 {cwire}",
        f"Vc vctrl 0 {0.52 * vdd:.4f}",
    ]
    lines += [f"V{node} {node} 0 0" for node in ("up", "dn", "b0", "b1", "b2", "pre_s", "pre_l", "pre_m")]
    lines += [f"Ven en 0 {vdd}"]
    lines += [".control", "set num_threads=1", "op"]
    lines += [f'echo "level_{level} = $&v({level})"' for level in LEVELS]
    # Keep mid as a string, since each op starts a plot that no longer holds the vector.
    lines += ["let mid = (v(vth_hi) + v(vth_lo)) / 2", 'set mid = "$&mid"', 'echo "level_mid = $mid"',
              "alter Vc dc = $mid"]

    # up and down currents per band at mid window
    # Each down current is the end of a sweep of dn from 0 to vdd, because at ss and 0 C the
    # operating point of band 0 with dn high did not converge from scratch, and the sweep carries
    # each point from the last.
    for band in range(BANDS):
        lines += [f"alter Vb{position} dc = {vdd * bit}" for position, bit in enumerate(bits(band))]
        lines += [f"alter Vup dc = {vdd}", "alter Vdn dc = 0", "op", f'echo "i_up_{band} = $&i(Vc)"',
                  "alter Vup dc = 0", f"dc Vdn 0 {vdd} {vdd / DOWN_SWEEP_STEPS:.6g}",
                  "let idn = -i(Vc)[length(i(Vc)) - 1]", f'echo "i_dn_{band} = $&idn"']

    # leakage with the pump disabled, across the window
    lines += ["alter Ven dc = 0", "alter Vb0 dc = 0", f"alter Vb1 dc = {vdd}", "alter Vb2 dc = 0"]
    for level in LEAK_LEVELS:
        if level == "mid":
            lines.append("alter Vc dc = $mid")
        else:
            lines += [f"let held = v({level})", "alter Vc dc = $&held"]
        lines += ["op", f'echo "leak_{level} = $&i(Vc)"']
    lines.append(".endc")
    return "\n".join(lines)


def pump_names():
    names = [f"level_{level}" for level in LEVELS] + ["level_mid"]
    names += [f"i_{side}_{band}" for band in range(BANDS) for side in ("up", "dn")]
    return names + [f"leak_{level}" for level in LEAK_LEVELS]


def pump_figures(figures):
    """Levels, currents per band and the leakage that moves vctrl most, from the pump deck's figures."""
    levels = {level: figures[f"level_{level}"] for level in LEVELS}
    order = [levels[level] for level in LEVELS]
    if any(high <= low for high, low in zip(order, order[1:])):
        raise MeasureError(f"the levels are out of order: {levels}")
    i_up = [figures[f"i_up_{band}"] for band in range(BANDS)]
    i_dn = [figures[f"i_dn_{band}"] for band in range(BANDS)]
    if min(i_up + i_dn) <= 0:
        raise MeasureError("a pump current has the wrong sign")
    leaks = [figures[f"leak_{level}"] for level in LEAK_LEVELS]
    leakage = max(leaks, key=abs)
    return {"levels": levels, "mid": figures["level_mid"], "i_up": i_up, "i_dn": i_dn, "leakage": leakage,
            "leakage_by_level": dict(zip(LEAK_LEVELS, leaks))}


def measure_pump(setup):
    text = setup.run("pump", "Pump currents, leakage and levels", pump_deck(setup.vdd))
    return pump_figures(read_figures(text, pump_names()))


# preset settling and filter capacitance

def preset_deck(vdd, levels, data, max_step=PRESET_STEPS[-1]):
    """Six presets, from each window end to each preset level, and one filter charged by a known current."""
    on, off = PRESET_START, PRESET_START + PRESET_LENGTH
    stop = off + 0.5e-9
    charge_on, charge_off = CHARGE_START, CHARGE_START + CHARGE_LENGTH
    lines = [
        "Vdd vdd 0 {vdd}",
        "Xbias nbias pbias vpre_s vpre_l vpre_m vth_hi vth_lo vth_lm vdd 0 bias",
        bias_nodeset(vdd),
        "Cw_nbias nbias 0 {cwire}",
        "Cw_pbias pbias 0 {cwire}",
        f"Vgo go 0 pwl(0 0 {on:.4e} 0 {on + EDGE:.4e} {vdd} {off:.4e} {vdd} {off + EDGE:.4e} 0)",
        "Vidle idle 0 0",
        "Xs_low vs_low go idle idle vpre_s vpre_l vpre_m vdd 0 lf",
        "Xs_high vs_high go idle idle vpre_s vpre_l vpre_m vdd 0 lf",
        "Xl_low vl_low idle go idle vpre_s vpre_l vpre_m vdd 0 lf",
        "Xl_high vl_high idle go idle vpre_s vpre_l vpre_m vdd 0 lf",
        "Xm_low vm_low idle idle go vpre_s vpre_l vpre_m vdd 0 lf",
        "Xm_high vm_high idle idle go vpre_s vpre_l vpre_m vdd 0 lf",
        "Xc vc idle idle idle vpre_s vpre_l vpre_m vdd 0 lf",
        "Xcp idle idle idle idle idle idle vc nbias pbias vdd 0 cp",
        f"Ic 0 vc pwl(0 0 {charge_on - EDGE / 2:.4e} 0 {charge_on + EDGE / 2:.4e} {CHARGE_CURRENT:g} "
        f"{charge_off - EDGE / 2:.4e} {CHARGE_CURRENT:g} {charge_off + EDGE / 2:.4e} 0)",
    ]
    low, high = levels["vth_lo"], levels["vth_hi"]
    lines.append(f".ic v(vs_low)={low:.4f} v(vl_low)={low:.4f} v(vm_low)={low:.4f} v(vs_high)={high:.4f} "
                 f"v(vl_high)={high:.4f} v(vm_high)={high:.4f} v(vc)={low:.4f}")
    saved = " ".join(f"v({node})" for node in PRESET_NODES) + " v(vc)"
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"save {saved}",
              f"tran 1p {stop:.4e} 0 {max_step:g}", f"wrdata {data} {saved}", ".endc"]
    return "\n".join(lines)


def settling_tau(time, wave, start, stop):
    """Time constant of a settling step: a third of the time from start until the error to the final value stays
    below e^-3 of its size at start. The final value is the wave at stop."""
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the step from {start:g} to {stop:g} s lies outside the run")
    final = np.interp(stop, time, wave)
    error = np.abs(wave - final)
    first = error[np.searchsorted(time, start)]
    if first <= 0:
        raise MeasureError("the wave starts at its final value")
    inside = (time >= start) & (time <= stop)
    limit = first * math.exp(-3)
    outside = np.nonzero(inside & (error > limit))[0]
    if outside.size == 0 or time[outside[-1]] >= stop - 0.1 * (stop - start):
        raise MeasureError("the wave has not settled before the step ends")

    # interpolate the crossing, since the steps can be long
    last = outside[-1]
    above, below = error[last], error[last + 1]
    if below > limit:
        raise MeasureError("the wave has no point after its settling crossing")
    crossing = time[last] + (above - limit) / (above - below) * (time[last + 1] - time[last])
    return (crossing - start) / 3


def charged_capacitance(time, wave, charge, before, after):
    """C from a known charge and the voltage step it made between two times."""
    step = np.interp(after, time, wave) - np.interp(before, time, wave)
    if step <= 0:
        raise MeasureError(f"the charge of {charge:g} C raised the node by {step:g} V")
    return charge / step


def measure_preset(setup, levels):
    data = setup.folder / "preset.data"
    setup.run_stepped("preset", "Preset settling and filter capacitance",
                      lambda step: preset_deck(setup.vdd, levels, data, step), PRESET_STEPS)
    columns = read_wrdata(data, [f"v({node})" for node in PRESET_NODES] + ["v(vc)"])
    time = columns["time"]
    stop = PRESET_START + PRESET_LENGTH
    taus = {name: settling_tau(time, columns[f"v({name})"], PRESET_START, stop)
            for name in PRESET_NODES}
    final = {f"vpre_{name[1]}": np.interp(stop, time, columns[f"v({name})"]) for name in PRESET_NODES
             if name.endswith("_low")}
    charge = CHARGE_CURRENT * CHARGE_LENGTH
    capacitance = charged_capacitance(time, columns["v(vc)"], charge, CHARGE_START - 0.1e-9,
                                      CHARGE_START + CHARGE_LENGTH + 0.1e-9)
    return {"tau": max(taus.values()), "taus": taus, "final": final, "c_lf": capacitance}


# lock windows

def lockdet_deck(vdd, data):
    period = SLIDE_PERIOD
    start = 100e-12
    slid = period + SLIDE_STEP
    stop = start + period * SLIDE_CYCLES
    lines = [
        "Vdd vdd 0 {vdd}",
        f"Vref refsrc 0 pulse(0 {vdd} {start:.4e} {EDGE:.4e} {EDGE:.4e} {period / 2 - EDGE:.4e} {period:.4e})",
        "Rref refsrc ref 50",
        f"Vfb fbsrc 0 pulse(0 {vdd} {start + SLIDE_FROM:.4e} {EDGE:.4e} {EDGE:.4e} {slid / 2 - EDGE:.4e} {slid:.4e})",
        "Rfb fbsrc fb 50",
        "Xlock ref fb 0 0 fine coarse harm vdd 0 lockdet",
        "Cf fine 0 0.5f",
        "Cc coarse 0 0.5f",
        "Ch harm 0 0.5f",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "save v(ref) v(fb) v(fine) v(coarse)",
        f"tran 1p {stop:.4e} 0 {SLIDE_MAX_STEP:g} uic",
        f"wrdata {data} v(ref) v(fb) v(fine) v(coarse)",
        ".endc",
    ]
    return "\n".join(lines)


def window_edges(errors, inside):
    """The earliest and latest error of the one run of cycles inside a window, which must hold zero error."""
    errors, inside = np.asarray(errors, float), np.asarray(inside, bool)
    if errors.size != inside.size or errors.size < 3:
        raise MeasureError("errors and decisions must be equal arrays of three or more")
    if np.any(np.diff(errors) <= 0):
        raise MeasureError("the errors must rise from cycle to cycle")
    runs = np.nonzero(np.diff(np.concatenate([[0], inside.astype(int), [0]])))[0].reshape(-1, 2)
    if len(runs) != 1:
        raise MeasureError(f"the window is open in {len(runs)} runs of cycles, not one")
    first, last = runs[0][0], runs[0][1] - 1
    if first == 0 or last == errors.size - 1:
        raise MeasureError("the window reaches the end of the sweep")
    early, late = errors[first], errors[last]
    if not early < 0 < late:
        raise MeasureError(f"the window from {early:g} to {late:g} s does not hold zero error")
    return float(early), float(late)


def half_width(edges):
    """The narrower side of a window, which both the lock assert and the drop see first."""
    early, late = edges
    if not early < 0 < late:
        raise MeasureError(f"the window from {early:g} to {late:g} s does not hold zero error")
    return min(-early, late)


def window_decisions(time, ref, fb, fine, coarse, vdd, period):
    """Error of each cycle, and the latched window outputs read just before the next ref edge."""
    ref_edges = crossings(time, ref, vdd / 2, "rise")
    fb_edges = crossings(time, fb, vdd / 2, "rise")
    ref_edges = ref_edges[ref_edges + period < time[-1]]
    errors, fine_in, coarse_in = [], [], []
    for edge in ref_edges:
        nearest = fb_edges[np.argmin(np.abs(fb_edges - edge))] if fb_edges.size else np.inf
        if abs(nearest - edge) >= period / 2:
            continue
        errors.append(nearest - edge)
        sample = edge + 0.95 * period
        fine_in.append(np.interp(sample, time, fine) > vdd / 2)
        coarse_in.append(np.interp(sample, time, coarse) > vdd / 2)
    return np.array(errors), np.array(fine_in), np.array(coarse_in)


def measure_lockdet(setup):
    data = setup.folder / "lockdet.data"
    setup.run("lockdet", "Lock windows, fb sliding against ref", lockdet_deck(setup.vdd, data))
    columns = read_wrdata(data, ["v(ref)", "v(fb)", "v(fine)", "v(coarse)"])
    errors, fine, coarse = window_decisions(columns["time"], columns["v(ref)"], columns["v(fb)"], columns["v(fine)"],
                                            columns["v(coarse)"], setup.vdd, SLIDE_PERIOD)
    fine_edges = window_edges(errors, fine)
    coarse_edges = window_edges(errors, coarse)
    return {"fine_edges": fine_edges, "coarse_edges": coarse_edges,
            "fine_window": half_width(fine_edges), "coarse_window": half_width(coarse_edges)}
