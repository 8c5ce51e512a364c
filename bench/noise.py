"""Added jitter of the spine at 3.2 GHz"""

import argparse
import copy
import csv
import math
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

BENCH = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCH))
import blocks  # noqa: E402
import range as delay_range  # noqa: E402
from measure import MeasureError, crossings, read_wrdata  # noqa: E402
from mismatch import MismatchError, subckt  # noqa: E402
from spicerun import Setup, SimulationError  # noqa: E402

FREQUENCY = 3.2e9
PERIOD = 1 / FREQUENCY
BAND_LOW = 1e6
BAND_HIGH = 1.6e9
EDGE = 15e-12
SPINE_LOAD = 100e-15
DETECTOR_LOAD = 1e-15
BANDS = 8

# tuning ramps at 3.2 GHz, over the levels that the band search reads
RAMP_MARGIN = 0.03
RAMP_STEP = 0.03

# kick runs
QUIET = 0.1e-9
WARM = 8
TAIL = 2
OFFSETS = 14
HOLD_OFFSETS = 4
KICK_RISE = 0.5e-12
KICK_FLAT = 1e-12
SETTLED = 40e-12
HOLD_STEP = 4e-12
LATE = 15e-12
LINEARITY_NODES = ("n4", "n5")
LINEARITY_LIMITS = (1.8, 2.2)
LINEARITY_STRIDE = 2
OPTIONS = ".options method=trap"

# Run at steps of up to 1 ps. At 1.5 ps the edges' timing floor at ff reached 41 fs, and a kick's
# own time steps moved n4's rise by tens of femtoseconds whatever its charge, so the doubled kicks
# read 1.70 times the single ones. At 1 ps the floor is 16 fs and the estimate at ff is within 0.2%
# of a 0.75 ps run.
MAX_STEP = 1e-12

# .noise at the instants of the kicks
NOISE_SWEEP = "dec 1 1e6 1e9"
CONTROL_SWEEP = "dec 4 1e6 1e9"

# Pump pulses in lock at each of the two detector edges of a cycle, with the pump's own widening.
# The bench has no detector, so the on-time is a fixed, generous width.
PUMP_PULSE = 40e-12
CAPACITANCE_FREQUENCY = 10e6
FIT_TOLERANCE = 0.5

# Seeded white noise on two line nodes, to set a transient's edge jitter against the ISF's prediction.
# The PWL holds one Gaussian sample every CHECK_STEP, so its one-sided PSD is 2 sigma^2 CHECK_STEP.
CHECK_NODES = ("n4", "n5")
CHECK_CYCLES = 70
CHECK_PSD = 1e-15
CHECK_STEP = 2e-12
CHECK_SEED = 1

# offset grid of the phase-noise table
POINTS_PER_DECADE = 50


class NoiseError(ValueError):
    pass


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# flattened cells

def flatten(cells, name, prefix, nets):
    """The devices of one leaf subcircuit at the top level. Ports and any inner node named in nets go
    on those nets, every other node and device takes the prefix, so that a deck can reach inner nodes."""
    block = subckt(cells, name).split("\n")
    ports = block[0].split()[2:]
    missing = [port for port in ports if port not in nets]
    if missing:
        raise NoiseError(f"the deck gives no net for port {', '.join(missing)} of {name}")
    count = {"N": 4, "C": 2, "R": 2}
    lines = []
    for line in block[1:-1]:
        code = line.split("$")[0].split(";")[0].split()
        if not code or code[0].startswith("*"):
            continue
        if code[0].startswith("+"):
            raise NoiseError(f"continuation lines are not supported in {name}")
        kind = code[0][0].upper()
        if kind not in count or len(code) < count[kind] + 2:
            raise NoiseError(f"{name} has a line that the bench can't place: {line.strip()!r}")
        nodes = [nets[node] if node in nets else node if node == "0" else f"{prefix}_{node}"
                 for node in code[1:count[kind] + 1]]
        lines.append(" ".join([f"{kind}{prefix}_{code[0][1:]}", *nodes, *code[count[kind] + 1:]]))
    return lines


# signal path and its nodes

@dataclass(frozen=True)
class Node:
    """A node that takes kicks: its group, its sign against ref, the edge that shows its kicks and the
    charge of one kick (about 10 mV on the node)."""
    name: str
    group: str
    sign: int
    seen_at: str
    charge: float


NODES = (
    Node("rr_mid", "receiver", -1, "ref", 0.03e-15),
    Node("ref", "receiver", 1, "ref", 0.02e-15),
    Node("n4", "line", 1, "spine", 0.08e-15),
    Node("n5", "line", -1, "spine", 0.08e-15),
    Node("ob_and_n", "buffer", -1, "spine", 0.016e-15),
    Node("ob_t1", "buffer", 1, "spine", 0.04e-15),
    Node("ob_t2_n", "buffer", -1, "spine", 0.12e-15),
    Node("spine", "buffer", 1, "spine", 1e-15),
    Node("rf_mid", "feedback", -1, "fb", 0.03e-15),
    Node("fb", "feedback", 1, "fb", 0.012e-15),
)
NODE_BY_NAME = {node.name: node for node in NODES}
GROUPS = ("line", "buffer", "receiver", "feedback", "control")
WAVES = ("rise", "fall")

# Stages 2 to 7 drive the same load and the last stage a similar one, so the eight stage outputs
# take the ISF and the noise of n4 (with ref) and n5 (against ref), four each.
COPIES = {"n4": 4, "n5": 4}

# The receiver and the buffer's later stages carry little of the jitter, so they take five kicks
# through their transition in place of ten. Dropping every other one from a tt run's kicks moved the
# estimate by under 0.1%.
SPARSE_NODES = ("rr_mid", "ref", "ob_t1", "ob_t2_n", "spine")
SPARSE_DENSE = 5

# fb follows the spine, which passes a shift on to fb within 1% at tt, so a wave can carry a kick
# seen at fb beside one seen at ref or the spine, and fb's shift less the spine's is the fb kick's
# own. A shift of ref reaches the spine only within 6%. That error doubled the white part of
# ob_t2_n, whose ISF is small where the node is held, so kicks seen at ref and at the spine never
# share a wave.
SEEN_ORDER = ("ref", "spine", "fb")
SAVED = ("in", "rr_mid", "ref", "n3", "n4", "n5", "line", "ob_gate", "ob_and_n", "ob_t1", "ob_t2_n", "spine",
         "rf_mid", "fb", "vctrl")


def clock_pwl(cycles, vdd):
    points = [(0.0, 0.0)]
    for number in range(cycles):
        rise = QUIET + number * PERIOD
        fall = rise + PERIOD / 2
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    return " ".join(f"{moment:.6e} {level:.4f}" for moment, level in points)


def cell_lines(cells, band):
    """rx, eight line stages, obuf, the 100 fF spine and the feedback rx, flattened, on vctrl."""
    lines = [*flatten(cells, "rx", "rr", {"in": "in", "out": "ref", "vdd": "vdd", "vss": "0", "mid": "rr_mid"}),
             f"Cdet_ref ref 0 {DETECTOR_LOAD:g}"]
    stage_nets = ["ref", *[f"n{number}" for number in range(1, 8)], "line"]
    for number in range(8):
        nets = {"in": stage_nets[number], "out": stage_nets[number + 1], "vctrl": "vctrl", "vdd": "vdd", "vss": "0"}
        nets |= {f"b{position}": ("vdd" if bit else "0") for position, bit in enumerate(blocks.bits(band))}
        lines += flatten(cells, "vcdl_stage", f"s{number + 1}", nets)
    lines += [f"Cw_n{number} n{number} 0 {{cwire}}" for number in range(1, 8)]
    buffer_nets = {"in": "line", "en": "vdd", "out": "spine", "gate_on": "gate_on", "vdd": "vdd", "vss": "0",
                   "and_n": "ob_and_n", "t1": "ob_t1", "t2_n": "ob_t2_n", "gate": "ob_gate"}
    lines += [*flatten(cells, "obuf", "ob", buffer_nets), f"Cspine spine 0 {SPINE_LOAD:g}",
              *flatten(cells, "rx", "rf", {"in": "spine", "out": "fb", "vdd": "vdd", "vss": "0", "mid": "rf_mid"}),
              f"Cdet_fb fb 0 {DETECTOR_LOAD:g}", "Cw_gate_on gate_on 0 {cwire}"]
    return lines


def stop_time(cycles):
    return QUIET + (cycles + TAIL) * PERIOD


def kick_pwl(moments, charge):
    """Trapezoid current pulses of the given charge, each starting at one of the moments."""
    height = charge / (KICK_RISE + KICK_FLAT)
    points = [(0.0, 0.0)]
    for moment in sorted(moments):
        points += [(moment, 0.0), (moment + KICK_RISE, height), (moment + KICK_RISE + KICK_FLAT, height),
                   (moment + 2 * KICK_RISE + KICK_FLAT, 0.0)]
    return " ".join(f"{moment:.7e} {level:.6e}" for moment, level in points)


def path_deck(cells, band, vctrl, vdd, cycles, kicks, data, sources=()):
    """The path clocked for `cycles` periods through 50 ohm, vctrl through 1 kohm, with current kicks and
    any further sources. kicks maps a node to a list of (moment, charge)."""
    lines = ["Vdd vdd 0 {vdd}", f"Vsrc src 0 pwl({clock_pwl(cycles, vdd)})", "Rsrc src in 50",
             *cell_lines(cells, band), f"Vctl drive 0 {vctrl:.5f}", "Rctl drive vctrl 1k", *sources]
    for node, pulses in sorted(kicks.items()):
        for charge in sorted({charge for _, charge in pulses}):
            moments = [moment for moment, each in pulses if each == charge]
            lines.append(f"Ik_{node}_{len(lines)} 0 {node} pwl({kick_pwl(moments, charge)})")
    names = " ".join(f"v({node})" for node in SAVED)
    lines += [OPTIONS, ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"save {names}", f"tran 0.1p {stop_time(cycles):.6e} 0 {MAX_STEP:g}", f"wrdata {data} {names}", ".endc"]
    return "\n".join(lines)


def run_path(setup, name, band, vctrl, cycles, kicks, sources=()):
    data = setup.folder / f"{name}.data"
    setup.run(name, f"Path with {sum(len(pulses) for pulses in kicks.values())} kicks",
              path_deck(setup.cells, band, vctrl, setup.vdd, cycles, kicks, data, sources), parents=False)
    return read_wrdata(data, [f"v({node})" for node in SAVED])


# waves and edges

def wave_edges(time, wave, level, polarity, cycles, first=WARM - 2):
    """Crossing times of one node for waves 0 to cycles-1, counted back from the last crossing, since the
    clock stops and the path empties; nan for waves that the node never showed. The crossings from wave
    `first` on must be a period apart."""
    found = crossings(time, wave, level, polarity)
    if found.size < cycles - first:
        raise MeasureError(f"{found.size} {polarity} crossings for {cycles - first} waves")
    edges = np.full(cycles, np.nan)
    count = min(found.size, cycles)
    edges[cycles - count:] = found[-count:]
    steps = np.diff(edges[first:])
    if np.any(np.abs(steps - PERIOD) > PERIOD / 4):
        raise MeasureError(f"{polarity} crossings are not a period apart: {np.round(steps * 1e12, 1)} ps")
    return edges


def node_polarity(sign, wave):
    return wave if sign > 0 else {"rise": "fall", "fall": "rise"}[wave]


def kick_offsets(previous, first, last, seen, dense=OFFSETS - HOLD_OFFSETS):
    """Offsets from the node's crossing: sparse from just after its previous, opposite crossing, where a
    kick decays through the device that holds the node, and `dense` through its transition, up to the
    crossing of the edge that shows it."""
    start = previous + SETTLED
    end = min(last + LATE, seen + HOLD_STEP)
    if not start < first - HOLD_STEP < first < end:
        raise MeasureError(f"no room for kicks between {start * 1e12:.1f} and {end * 1e12:.1f} ps")
    early = first - np.geomspace(first - start, HOLD_STEP, HOLD_OFFSETS)
    return np.concatenate([early, np.linspace(first, end, dense)])


def windows(columns, vdd, cycles, reference_wave):
    """Kick offsets for each node and wave, and the node's crossing in the reference wave."""
    time = columns["time"]
    result = {}
    for node in NODES:
        values = columns[f"v({node.name})"]
        for wave in WAVES:
            polarity = node_polarity(node.sign, wave)
            other = node_polarity(node.sign, WAVES[1 - WAVES.index(wave)])
            middle = wave_edges(time, values, vdd / 2, polarity, cycles)[reference_wave]
            low = wave_edges(time, values, 0.1 * vdd, polarity, cycles)[reference_wave]
            high = wave_edges(time, values, 0.9 * vdd, polarity, cycles)[reference_wave]
            opposite = wave_edges(time, values, vdd / 2, other, cycles)
            seen_at = NODE_BY_NAME[node.seen_at]
            seen = wave_edges(time, columns[f"v({seen_at.name})"], vdd / 2, node_polarity(seen_at.sign, wave), cycles)
            first, last = sorted((low - middle, high - middle))
            if np.isnan(middle) or not -PERIOD / 4 < first <= 0 <= last < PERIOD / 4:
                raise MeasureError(f"{node.name} has no clean {polarity} edge in wave {reference_wave}")
            before = opposite[opposite < middle]
            after = seen[seen >= middle - 1e-15]
            if before.size == 0 or after.size == 0:
                raise MeasureError(f"{node.name} has no crossing before or edge after its {polarity} edge")
            dense = SPARSE_DENSE if node.name in SPARSE_NODES else OFFSETS - HOLD_OFFSETS
            offsets = kick_offsets(before[-1] - middle, first, last, after[0] - middle, dense)
            result[node.name, wave] = (middle, offsets)
    return result


def kick_wave(slot):
    """Every fourth wave after the warm-up carries no kick, for the baseline."""
    return WARM + slot + slot // 3


def lane(name):
    """Kicks of one lane take a wave each, and the two lanes share waves."""
    return "fb" if NODE_BY_NAME[name].seen_at == "fb" else "path"


def schedule(spans, reference_wave, names, doubled=()):
    """One kick per wave, edge direction and lane, on the named nodes, and again at twice the charge on
    the doubled ones. Returns the kicks by node, the list of (wave, edge, node, offset, charge) and the
    number of cycles."""
    plans = {}
    for name in names:
        for wave in WAVES:
            _, offsets = spans[name, wave]
            plans.setdefault((wave, lane(name)), []).extend(
                (name, offset, NODE_BY_NAME[name].charge) for offset in offsets)
    for name in doubled:
        for wave in WAVES:
            _, offsets = spans[name, wave]
            plans.setdefault((wave, lane(name)), []).extend(
                (name, offset, 2 * NODE_BY_NAME[name].charge) for offset in offsets[::LINEARITY_STRIDE])
    slots = max(len(plan) for plan in plans.values())
    kicks, table = {}, []
    for (wave, _), plan in plans.items():
        for slot, (name, offset, charge) in enumerate(plan):
            number = kick_wave(slot)
            middle, _ = spans[name, wave]
            moment = middle + (number - reference_wave) * PERIOD + offset
            kicks.setdefault(name, []).append((moment, charge))
            table.append((number, wave, name, offset, charge))
    cycles = kick_wave(slots) + 2
    return kicks, table, cycles


def baseline_waves(cycles, table):
    kicked = {number for number, *_ in table}
    return [number for number in range(WARM - 2, cycles - 1) if number not in kicked]


def edge_shifts(edges, kicked, quiet):
    """Shift of each kicked wave's edge from a baseline drawn through the quiet waves' edges, so that the
    slow settling of the run does not read as a shift."""
    edges = np.asarray(edges, float)
    quiet = [number for number in quiet if not np.isnan(edges[number])]
    if len(quiet) < 2:
        raise MeasureError("fewer than two quiet waves for the baseline")
    residue = edges[quiet] - np.asarray(quiet) * PERIOD
    kicked = np.asarray(kicked)
    if kicked.min() < min(quiet) or kicked.max() > max(quiet):
        raise MeasureError("a kicked wave lies outside the quiet waves")
    baseline = np.interp(kicked, quiet, residue) + kicked * PERIOD
    shifts = edges[kicked] - baseline
    if np.any(np.isnan(shifts)):
        raise MeasureError("a kicked wave has no edge")
    return shifts


def isf_table(columns, vdd, cycles, table):
    """Gamma in s/C for each (node, wave) at its offsets, with the doubled kicks kept apart. Where a wave
    also kicks a node seen at an earlier edge, the shift of that earlier edge is taken off."""
    time = columns["time"]
    quiet = baseline_waves(cycles, table)
    edges = {}
    for seen in SEEN_ORDER:
        for wave in WAVES:
            polarity = node_polarity(NODE_BY_NAME[seen].sign, wave)
            edges[seen, wave] = wave_edges(time, columns[f"v({seen})"], vdd / 2, polarity, cycles)
    shown = {}
    for number, wave, name, _, _ in table:
        shown.setdefault((number, wave), set()).add(NODE_BY_NAME[name].seen_at)
    single, double = {}, {}
    for number, wave, name, offset, charge in table:
        node = NODE_BY_NAME[name]
        shift = edge_shifts(edges[node.seen_at, wave], [number], quiet)[0]
        place = SEEN_ORDER.index(node.seen_at)
        if shown[number, wave] & set(SEEN_ORDER[:place]):
            shift -= edge_shifts(edges[SEEN_ORDER[place - 1], wave], [number], quiet)[0]
        target = single if charge == node.charge else double
        target.setdefault((name, wave), []).append((offset, shift / charge))
    floor = max(float(np.std(np.diff(edges[key][quiet] - PERIOD * np.asarray(quiet), 2))) / math.sqrt(6)
                for key in edges)
    isf = {key: np.array(sorted(values)) for key, values in single.items()}
    return isf, {key: np.array(sorted(values)) for key, values in double.items()}, floor


def linearity(isf, doubled):
    """Shift of the doubled kicks against the single ones, as the ratio of charges seen (2 when linear)."""
    ratios = {}
    for key, values in doubled.items():
        if key not in isf:
            raise MeasureError(f"the doubled kicks of {key} have no single ones")
        match = [np.flatnonzero(np.isclose(isf[key][:, 0], offset, rtol=0, atol=1e-16)) for offset in values[:, 0]]
        if any(found.size != 1 for found in match):
            raise MeasureError(f"the doubled kicks of {key} sit at offsets without single kicks")
        single, twice = isf[key][[found[0] for found in match], 1], 2 * values[:, 1]
        weight = float(np.dot(single, single))
        if weight <= 0:
            raise MeasureError(f"the kicks of {key} moved no edge")
        ratios[key] = float(np.dot(single, twice)) / weight
    return ratios


# device noise at the instants of the kicks

def noise_devices(lines, name):
    """Transistors whose drain or source lies on the node, or on an inner node reached through them
    (a footer behind its switch, a series pair), with the nets held and the nets left free."""
    devices = [line.split() for line in lines if line[:1].upper() == "N"]
    rails = {"vdd", "0"}
    chosen, free, todo = [], set(), [name]
    while todo:
        node = todo.pop()
        for device in devices:
            if node in (device[1], device[3]) and device not in chosen:
                chosen.append(device)
                for other in (device[1], device[3]):
                    if other not in rails | free | set(SAVED) | {name}:
                        free.add(other)
                        todo.append(other)
    if not chosen:
        raise NoiseError(f"no transistor drives {name}")
    held = sorted({net for device in chosen for net in device[1:5]} - rails - free - {name})
    missing = [net for net in held if net not in SAVED]
    if missing:
        raise NoiseError(f"the devices on {name} need {', '.join(missing)}, which the path run does not save")
    return chosen, held, free


def instants(columns, spans):
    """Node voltages at each kick instant of the probe run, by node and wave."""
    time = columns["time"]
    result = {}
    for (name, wave), (middle, offsets) in spans.items():
        moments = middle + offsets
        result[name, wave] = {net: np.interp(moments, time, columns[f"v({net})"]) for net in SAVED}
    return result


def spectrum_names(count):
    return [f"psd_{number}_{point}" for number in range(count) for point in range(len(spectrum_frequencies()))]


def spectrum_frequencies(sweep=NOISE_SWEEP):
    kind, per_decade, start, stop = sweep.split()
    if kind != "dec":
        raise NoiseError(f"the sweep {sweep!r} is not by decades")
    decades = round(math.log10(float(stop) / float(start)))
    return [float(start) * 10 ** (step / int(per_decade)) for step in range(decades * int(per_decade) + 1)]


def read_spectrum(name, sweep=NOISE_SWEEP):
    """Control lines that print the last .noise run's output PSD as name_0, name_1 and so on, then drop
    its plots so that the next run's plots take the same names."""
    lines = ["setplot previous"]
    for point in range(len(spectrum_frequencies(sweep))):
        lines += [f"let value = onoise_spectrum[{point}]", f'echo "{name}_{point} = $&value"']
    return lines + ["destroy all"]


def noise_deck(lines, voltages, vdd):
    """Every kicked node held through a current probe, its devices' other nets held at the instant's voltages.
    One .noise run per node, wave and offset; returns the deck and the order of the runs."""
    body = ["Vdd vdd 0 {vdd}"]
    order = []
    control = [".control", "set num_threads=1", "set sqrnoise"]
    for index, node in enumerate(NODES):
        chosen, held, free = noise_devices(lines, node.name)

        def rename(net):
            if net == node.name:
                return f"x{index}"
            if net in free:
                return f"f{index}_{net}"
            return net if net in ("vdd", "0") else f"h{index}_{net}"

        for device in chosen:
            body.append(" ".join([f"N{index}_{device[0][1:]}", *map(rename, device[1:5]), *device[5:]]))
        body += [f"Vs{index} x{index} xs{index} 0", f"Vx{index} xs{index} 0 dc 0 ac 1", f"Hp{index} p{index} 0 Vs{index} 1"]
        body += [f"Vh{index}_{net} h{index}_{net} 0 dc 0" for net in held]
        for wave in WAVES:
            levels = voltages[node.name, wave]
            for offset in range(len(levels[node.name])):
                control.append(f"alter Vx{index} dc = {levels[node.name][offset]:.6f}")
                control += [f"alter Vh{index}_{net} dc = {levels[net][offset]:.6f}" for net in held]
                control.append(f"noise v(p{index}) Vx{index} {NOISE_SWEEP}")
                control += read_spectrum(f"psd_{len(order)}")
                order.append((node.name, wave, offset))
    control.append(".endc")
    return "\n".join(body + control), order


def control_deck(vdd, band, vctrl):
    """Bias, pump and filter with vctrl held through a current probe: the noise into vctrl between pulses
    and with both pump switches on, and the capacitance on vctrl."""
    body = [
        "Vdd vdd 0 {vdd}",
        "Xbias nbias pbias vpre_s vpre_l vpre_m vth_hi vth_lo vth_lm vdd 0 bias",
        blocks.bias_nodeset(vdd),
        "Cw_nbias nbias 0 {cwire}",
        "Cw_pbias pbias 0 {cwire}",
        "Xpump up dn en b0 b1 b2 vctrl nbias pbias vdd 0 cp",
        "Xfilter vctrl 0 0 0 vpre_s vpre_l vpre_m vdd 0 lf",
        "Vs vctrl vs 0",
        f"Vc vs 0 dc {vctrl:.5f} ac 1",
        "Hp probe 0 Vs 1",
        "Vup up 0 dc 0",
        "Vdn dn 0 dc 0",
        f"Ven en 0 dc {vdd}",
        *[f"Vb{position} b{position} 0 dc {vdd * bit}" for position, bit in enumerate(blocks.bits(band))],
        ".option rshunt=1e12",
        ".control", "set num_threads=1", "set sqrnoise",
        f"ac lin 1 {CAPACITANCE_FREQUENCY:g} {CAPACITANCE_FREQUENCY:g}",
        "let farads = abs(imag(i(Vc))) / (2 * pi * frequency)",
        "let value = farads",
        'echo "vctrl_farads = $&value"',
        "destroy all",
    ]
    for state in ("off", "on"):
        if state == "on":
            body += [f"alter Vup dc = {vdd}", f"alter Vdn dc = {vdd}"]
        body.append(f"noise v(probe) Vc {CONTROL_SWEEP}")
        body += read_spectrum(f"pump_{state}", CONTROL_SWEEP)
    body.append(".endc")
    return "\n".join(body)


def fit_psd(frequencies, values):
    """White and flicker parts of a noise current PSD, S(f) = white + flicker / f, fitted with the relative
    error weighted equally at every frequency; a part that the fit makes negative is dropped."""
    frequencies, values = np.asarray(frequencies, float), np.asarray(values, float)
    if frequencies.size < 2 or frequencies.shape != values.shape:
        raise MeasureError("a PSD fit needs matching frequencies and values, two or more")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasureError(f"a noise PSD is not a positive number: {values}")
    basis = np.column_stack([np.ones_like(frequencies), 1 / frequencies]) / values[:, None]
    white, flicker = np.linalg.lstsq(basis, np.ones_like(values), rcond=None)[0]
    if white < 0:
        shape = 1 / frequencies
        white, flicker = 0.0, np.sum(shape / values) / np.sum((shape / values) ** 2)
    elif flicker < 0:
        white, flicker = np.sum(1 / values) / np.sum(1 / values ** 2), 0.0
    misfit = float(np.max(np.abs((white + flicker / frequencies) / values - 1)))
    if misfit > FIT_TOLERANCE:
        raise MeasureError(f"white and flicker noise miss the PSD by {100 * misfit:.0f}%: {values}")
    return float(white), float(flicker)


# timing noise, loop shaping and integration

def timing_psd(offsets, isf, white, flicker):
    """Edge timing PSD of one node, one-sided, as S_t(f) = level + slope / f in s^2/Hz.

    White current noise reaches the edge through the whole of Gamma^2 and folds into the band from 0
    to F/2 from every harmonic, so it is flat there at T times the integral of Gamma^2 S. Flicker is
    slow against the edge and adds coherently through the integral of Gamma sqrt(S), taken on |Gamma|,
    which bounds it for node noise that sums several devices."""
    offsets, isf = np.asarray(offsets, float), np.asarray(isf, float)
    white, flicker = np.asarray(white, float), np.asarray(flicker, float)
    if not offsets.size == isf.size == white.size == flicker.size >= 2:
        raise MeasureError("offsets, ISF and noise must be equal arrays of two or more")
    if np.any(np.diff(offsets) <= 0):
        raise MeasureError("the offsets must ascend")
    if np.any(white < 0) or np.any(flicker < 0) or not np.all(np.isfinite(isf)):
        raise MeasureError("a noise part is negative or an ISF value is not a number")
    level = PERIOD * np.trapezoid(isf ** 2 * white, offsets)
    slope = np.trapezoid(np.abs(isf) * np.sqrt(flicker), offsets) ** 2
    return float(level), float(slope)


def loop_response(frequency, gain):
    """Common-mode closed loop of the sampled first-order loop, H(z) = 2g / (z - 1 + 2g)."""
    if not 0 < gain < 1:
        raise MeasureError(f"a loop gain of {gain} is outside 0 to 1")
    z = np.exp(2j * np.pi * np.asarray(frequency, float) / FREQUENCY)
    return 2 * gain / (z - 1 + 2 * gain)


def loop_bandwidth(gain):
    """Frequency at which |H| falls to 1/sqrt(2), by bisection below F/2."""
    low, high = 0.0, FREQUENCY / 2
    if abs(loop_response(high, gain)) ** 2 >= 0.5:
        raise MeasureError(f"the loop with g = {gain} has no -3 dB point below F/2")
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if abs(loop_response(middle, gain)) ** 2 > 0.5 else (low, middle)
    return (low + high) / 2


def shaping(group, frequency, gain):
    """|coefficient|^2 of a group's noise on an edge from the same edge and from the other edge.

    The dual-edge detector corrects the mean of the rising and falling errors, so each edge's own
    path noise leaves through 1 - H/2 and the other edge's through H/2."""
    response = loop_response(frequency, gain)
    z = np.exp(2j * np.pi * np.asarray(frequency, float) / FREQUENCY)
    if group in ("line", "buffer"):
        same, other = 1 - response / 2, -response / 2
    elif group == "receiver":
        same, other = 1 + (z - 1) * response / 2, (z - 1) * response / 2
    elif group == "feedback":
        same, other = -response / 2, -response / 2
    else:
        raise MeasureError(f"no shaping for group {group!r}")
    return np.abs(same) ** 2, np.abs(other) ** 2


def control_psd(frequency, gain, line_gain, capacitance, current):
    """Edge timing PSD from a current noise PSD into vctrl, integrated on C and held by the loop:
    S_t = (K T / (2 g C))^2 |H|^2 S_i."""
    if capacitance <= 0 or line_gain <= 0:
        raise MeasureError("the line gain and the capacitance on vctrl must be positive")
    return (line_gain * PERIOD / (2 * gain * capacitance)) ** 2 * np.abs(loop_response(frequency, gain)) ** 2 * current


def integrate(frequency, psd, low=BAND_LOW, high=BAND_HIGH):
    """Integral of a one-sided PSD from low to high, trapezoids on the given grid."""
    frequency, psd = np.asarray(frequency, float), np.asarray(psd, float)
    if frequency.shape != psd.shape or frequency.size < 2:
        raise MeasureError("frequencies and PSD must be equal arrays of two or more")
    if not np.all(np.isfinite(psd)) or np.any(psd < 0):
        raise MeasureError("a PSD value is negative or not a number")
    if np.any(np.diff(frequency) <= 0) or frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise MeasureError(f"the grid does not ascend over {low:g} to {high:g} Hz")
    inside = (frequency >= low) & (frequency <= high)
    return float(np.trapezoid(psd[inside], frequency[inside]))


def offset_grid(low=BAND_LOW, high=BAND_HIGH, per_decade=POINTS_PER_DECADE):
    count = int(math.ceil(math.log10(high / low) * per_decade)) + 1
    return np.geomspace(low, high, count)


def phase_noise_dbc(psd):
    """L(f) in dBc/Hz at the carrier from a one-sided timing PSD in s^2/Hz."""
    psd = np.asarray(psd, float)
    if np.any(psd <= 0):
        raise MeasureError("phase noise needs a positive timing PSD")
    return 10 * np.log10((2 * math.pi * FREQUENCY) ** 2 * psd / 2)


def budget(variances):
    """Rms of each source in ps, the total and each share of the total variance in percent."""
    if not variances or any(not math.isfinite(value) or value < 0 for value in variances.values()):
        raise MeasureError(f"a source variance is negative or not a number: {variances}")
    total = sum(variances.values())
    if total <= 0:
        raise MeasureError("the sources add to no jitter")
    return {"total_ps": math.sqrt(total) * 1e12,
            "rms_ps": {name: math.sqrt(value) * 1e12 for name, value in variances.items()},
            "share_pct": {name: 100 * value / total for name, value in variances.items()}}


def worst_edge(results):
    """The edge with the larger total, from a mapping of edge to budget."""
    if not results:
        raise MeasureError("no edge to judge")
    return max(results, key=lambda edge: results[edge]["total_ps"])


# time-domain check of the ISF

def noise_pwl(seed, stop, step, psd):
    """Seeded Gaussian current samples with a one-sided PSD of psd (A^2/Hz) below 1 / (2 step)."""
    times = np.arange(0.0, stop, step)
    values = np.random.default_rng(seed).normal(0.0, math.sqrt(psd / (2 * step)), times.size)
    return " ".join(f"{moment:.6e} {value:.5e}" for moment, value in zip(times, values))


def predicted_jitter(isf, names, psd):
    """Rms edge jitter on each wave from stationary white noise of the given PSD on the named nodes."""
    result = {}
    for wave in WAVES:
        variance = sum(0.5 * psd * np.trapezoid(isf[name, wave][:, 1] ** 2, isf[name, wave][:, 0]) for name in names)
        result[wave] = math.sqrt(variance)
    return result


def detrended_jitter(edges):
    """Rms of edge times about a quadratic through them, which removes the run's slow settling."""
    edges = np.asarray(edges, float)
    if edges.size < 10 or np.any(np.isnan(edges)):
        raise MeasureError("the check needs ten or more edges, each present")
    waves = np.arange(edges.size)
    residue = edges - np.polyval(np.polyfit(waves, edges, 2), waves)
    return float(np.sqrt(np.sum(residue ** 2) / (edges.size - 3)))


def time_domain_check(setup, band, vctrl, isf):
    """Edge jitter of a transient with seeded white noise on n4 and n5, and the ISF's prediction of it."""
    stop = stop_time(CHECK_CYCLES)
    sources = [f"Inoise_{name} 0 {name} pwl({noise_pwl(CHECK_SEED + number, stop, CHECK_STEP, CHECK_PSD)})"
               for number, name in enumerate(CHECK_NODES)]
    columns = run_path(setup, "check", band, vctrl, CHECK_CYCLES, {}, sources)
    measured = {}
    for wave in WAVES:
        edges = wave_edges(columns["time"], columns["v(spine)"], setup.vdd / 2, wave, CHECK_CYCLES)
        measured[wave] = detrended_jitter(edges[WARM:])
    return measured, predicted_jitter(isf, CHECK_NODES, CHECK_PSD)


# operating point at 3.2 GHz

def local_slope(samples, volts):
    """|d delay / d vctrl| from the three ramp samples nearest to volts."""
    levels, delays = (np.asarray(values, float) for values in samples)
    if levels.size < 3:
        raise MeasureError("fewer than three ramp samples")
    nearest = np.argsort(np.abs(levels - volts))[:3]
    slope = float(np.polyfit(levels[nearest], delays[nearest], 1)[0])
    if slope >= 0:
        raise MeasureError(f"the delay rises with vctrl near {volts:.3f} V")
    return -slope


def find_lock(setup, levels):
    """The band that the search picks at 3.2 GHz (the first that starts below T at vpre_s and reaches T
    by vth_lm), its lock point and the line gain there, from one vctrl ramp a band."""
    vdd = setup.vdd
    low, high = levels["vth_lm"] - RAMP_MARGIN * vdd, levels["vpre_s"] + RAMP_MARGIN * vdd

    # Nothing is read above vpre_s, which the last ramp cycle passes, so the ramps take the range
    # bench's band timing: no hold and a short tail.
    for band in range(BANDS):
        ramp = delay_range.Ramp(f"band{band}", band, FREQUENCY, low, high,
                                delay_range.ramp_cycles(low, high, RAMP_STEP * vdd), delay_range.BAND_HOLD,
                                delay_range.BAND_TAIL_PERIODS, delay_range.BAND_WARM)
        samples = blocks.line_samples(setup, ramp, f"band{band}", f"loop delay of band {band} at 3.2 GHz")
        rising = samples and samples["rise"]
        start = delay_range.delay_at(rising, levels["vpre_s"])
        margin = delay_range.delay_at(rising, levels["vth_lm"])
        if start is None or margin is None:
            raise NoiseError(f"band {band} lost edges between vth_lm and vpre_s at 3.2 GHz")
        print(f"  band {band}: {start * 1e12:.1f} ps at vpre_s, {margin * 1e12:.1f} ps at vth_lm", flush=True)
        if start > PERIOD:
            raise NoiseError(f"band {band} starts above the period, so no band brackets 3.2 GHz")
        if margin >= PERIOD:
            vctrl = delay_range.vctrl_at(rising, PERIOD)
            if vctrl is None:
                raise NoiseError(f"band {band} has no lock point on its ramp")
            return band, vctrl, local_slope(rising, vctrl)
    raise NoiseError("no band reaches the period by vth_lm")


# the whole estimate

# Another kick's time steps move an edge in the same wave by some femtoseconds, so the feedback kicks
# ride with the buffer's later stages and ref, and the line's nodes and ob_and_n keep their waves.
# The line's kicks follow rr_mid's, where the run's slow settling has eased. With n4 and n5 in the
# first waves the line's part read 2% higher at tt.
KICK_RUNS = ((("rr_mid", "n5", "n4"), LINEARITY_NODES),
             (("ob_t1", "ob_t2_n", "spine", "ref", "ob_and_n", "rf_mid", "fb"), ()))


def kick_runs(setup, band, vctrl, spans):
    """ISF of every node, from two kick runs side by side, and the ratios of the doubled kicks."""
    plans = [schedule(spans, WARM, names, doubled) for names, doubled in KICK_RUNS]

    def run(number):
        own = copy.copy(setup)
        kicks, table, cycles = plans[number]
        columns = run_path(own, f"kicks{number}", band, vctrl, cycles, kicks)
        return isf_table(columns, setup.vdd, cycles, table)

    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(run, range(len(plans))))
    isf, doubled, floor = {}, {}, 0.0
    for single, twice, noise_floor in results:
        isf |= single
        doubled |= twice
        floor = max(floor, noise_floor)
    missing = [(node.name, wave) for node in NODES for wave in WAVES if (node.name, wave) not in isf]
    if missing:
        raise MeasureError(f"no ISF for {missing}")
    return isf, linearity(isf, doubled), floor, sum(plan[2] for plan in plans)


def node_noise(setup, band, probe, spans):
    """White and flicker noise current into each node at each kick instant."""
    voltages = instants(probe, spans)
    deck, order = noise_deck(cell_lines(setup.cells, band), voltages, setup.vdd)
    text = setup.run("noise", "Noise current into each node at the kick instants", deck, parents=False)
    figures = blocks.read_figures(text, spectrum_names(len(order)))
    frequencies = spectrum_frequencies()
    parts = {}
    for number, (name, wave, offset) in enumerate(order):
        values = [figures[f"psd_{number}_{point}"] for point in range(len(frequencies))]
        parts.setdefault((name, wave), []).append(fit_psd(frequencies, values))
    return {key: np.array(values) for key, values in parts.items()}


def control_noise(setup, band, vctrl):
    """Capacitance on vctrl and the noise current into it between pulses and with both switches on."""
    text = setup.run("control", "Noise current into vctrl and its capacitance", control_deck(setup.vdd, band, vctrl))
    frequencies = spectrum_frequencies(CONTROL_SWEEP)
    names = ["vctrl_farads"] + [f"pump_{state}_{point}" for state in ("off", "on") for point in range(len(frequencies))]
    figures = blocks.read_figures(text, names)
    spectra = {state: np.array([figures[f"pump_{state}_{point}"] for point in range(len(frequencies))])
               for state in ("off", "on")}
    return figures["vctrl_farads"], np.array(frequencies), spectra


def spectrum_at(frequency, measured, values):
    """A measured PSD on another grid, log-log between its points and held flat past its ends."""
    measured, values = np.asarray(measured, float), np.asarray(values, float)
    if measured.size < 2 or measured.shape != values.shape or np.any(np.diff(measured) <= 0):
        raise MeasureError("a spectrum needs two or more ascending frequencies with a value each")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasureError(f"a noise PSD is not a positive number: {values}")
    return np.exp(np.interp(np.log(frequency), np.log(measured), np.log(values)))


def group_psd(isf, parts, frequency):
    """Timing PSD of each group on each edge's own path, and each node's level and slope."""
    psd = {(group, wave): np.zeros_like(frequency) for group in GROUPS[:-1] for wave in WAVES}
    terms = {}
    for node in NODES:
        for wave in WAVES:
            offsets, gamma = isf[node.name, wave][:, 0], isf[node.name, wave][:, 1]
            white, flicker = parts[node.name, wave][:, 0], parts[node.name, wave][:, 1]
            level, slope = timing_psd(offsets, gamma, white, flicker)
            copies = COPIES.get(node.name, 1)
            terms[node.name, wave] = (level, slope)
            psd[node.group, wave] += copies * (level + slope / frequency)
    return psd, terms


def edge_budgets(psd, control, frequency, gain):
    """Spine timing PSD by source on each edge, with the loop's shaping, and its budget."""
    sources, budgets = {}, {}
    for wave in WAVES:
        other = WAVES[1 - WAVES.index(wave)]
        shaped = {}
        for group in GROUPS[:-1]:
            same, across = shaping(group, frequency, gain)
            shaped[group] = same * psd[group, wave] + across * psd[group, other]
        shaped["receiver"] = shaped["receiver"] + shaped.pop("feedback")
        shaped["control"] = control
        sources[wave] = shaped
        budgets[wave] = budget({name: integrate(frequency, values) for name, values in shaped.items()})
    return sources, budgets


def write_phase_noise(path, frequency, shaped):
    names = list(shaped)
    total = sum(shaped.values())
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["offset_hz"] + [f"{name}_dbc_hz" for name in names] + ["total_dbc_hz"])
        columns = [phase_noise_dbc(shaped[name]) for name in names] + [phase_noise_dbc(total)]
        for index, offset in enumerate(frequency):
            writer.writerow([f"{offset:.6e}"] + [f"{column[index]:.3f}" for column in columns])


def estimate(setup, check=False):
    started = cpu_seconds()
    print("This figure is an estimate. ngspice has no periodic noise analysis and its devices are silent in "
          "transient, so the jitter comes from .noise at the cycle's bias points and simulated sensitivities.")

    # pump currents and levels
    print("pump currents and levels", flush=True)
    pump = blocks.measure_pump(setup)
    levels = pump["levels"]

    # band and lock point at 3.2 GHz
    print("band search at 3.2 GHz, one vctrl ramp a band", flush=True)
    band, vctrl, line_gain = find_lock(setup, levels)
    current = (pump["i_up"][band] + pump["i_dn"][band]) / 2
    print(f"  band {band}, lock point {vctrl * 1e3:.1f} mV, line gain {line_gain * 1e9:.3f} ps/mV, "
          f"pump {current * 1e6:.1f} uA", flush=True)

    # edge windows from a quiet run
    print("quiet run for the edge windows and bias points", flush=True)
    probe_cycles = WARM + 2
    probe = run_path(setup, "probe", band, vctrl, probe_cycles, {})
    spans = windows(probe, setup.vdd, probe_cycles, WARM)

    # impulse sensitivity
    print("impulse sensitivity, two kick runs side by side", flush=True)
    isf, ratios, floor, cycles = kick_runs(setup, band, vctrl, spans)
    print(f"  {cycles} cycles in all, edge timing floor of the noiseless runs {floor * 1e15:.2f} fs")
    for key, ratio in ratios.items():
        print(f"  doubled kicks on {key[0]}, {key[1]} wave: shift ratio {ratio:.3f}")
    low, high = LINEARITY_LIMITS
    if any(not low <= ratio <= high for ratio in ratios.values()):
        raise MeasureError(f"the kicks are not linear: doubling the charge moved the edges by {ratios}")
    checked = {}
    if check:
        print(f"time-domain check, seeded white noise of {CHECK_PSD:g} A^2/Hz on {' and '.join(CHECK_NODES)}",
              flush=True)
        measured, predicted = time_domain_check(setup, band, vctrl, isf)
        for wave in WAVES:
            print(f"  spine {wave} edges: {measured[wave] * 1e15:.1f} fs rms in the transient, "
                  f"{predicted[wave] * 1e15:.1f} fs from the ISF")
            checked[f"check_{wave}_ratio"] = measured[wave] / predicted[wave]

    # device noise
    print(f"device noise at {sum(offsets.size for _, offsets in spans.values())} bias points", flush=True)
    parts = node_noise(setup, band, probe, spans)
    capacitance, pump_frequencies, pump_noise = control_noise(setup, band, vctrl)
    gain = current * line_gain / capacitance
    bandwidth = loop_bandwidth(gain)
    print(f"  vctrl carries {capacitance * 1e12:.3f} pF, loop gain g = {gain:.4f}, bandwidth {bandwidth / 1e6:.1f} MHz "
          f"(g F / pi = {gain * FREQUENCY / math.pi / 1e6:.1f} MHz)")

    # timing noise by source
    frequency = offset_grid()
    psd, terms = group_psd(isf, parts, frequency)
    for node in NODES:
        for wave in WAVES:
            gamma = isf[node.name, wave][:, 1]
            level, slope = terms[node.name, wave]
            print(f"  {node.name:9s} {wave} wave: ISF peak {np.max(np.abs(gamma)) * 1e-3:.2f} ps/fC, ends at "
                  f"{abs(gamma[0]) / np.max(np.abs(gamma)):.2f} and {abs(gamma[-1]) / np.max(np.abs(gamma)):.2f} "
                  f"of the peak, white {math.sqrt(level * FREQUENCY / 2) * 1e15:.1f} fs rms, "
                  f"flicker {math.sqrt(slope) * 1e15:.2f} fs/sqrt(Hz) at 1 Hz")
    # The pump noise is weighted by its on-time, as if white within each pulse with every alias
    # counted, which bounds the coherent part of its slow noise.
    duty = 2 * PUMP_PULSE / PERIOD
    current = (duty * spectrum_at(frequency, pump_frequencies, pump_noise["on"])
               + (1 - duty) * spectrum_at(frequency, pump_frequencies, pump_noise["off"]))
    control = control_psd(frequency, gain, line_gain, capacitance, current)
    for state in ("on", "off"):
        print(f"  vctrl noise current with the switches {state}: "
              + ", ".join(f"{math.sqrt(value) * 1e12:.3g}" for value in pump_noise[state][::4])
              + " pA/sqrt(Hz) at " + ", ".join(f"{value:g}" for value in pump_frequencies[::4]) + " Hz")
    print(f"  the switches are on for {100 * duty:.0f}% of a cycle, two pulses of {PUMP_PULSE * 1e12:.0f} ps")
    sources, budgets = edge_budgets(psd, control, frequency, gain)

    # worse edge and its sources
    edge = worst_edge(budgets)
    result = budgets[edge]
    for wave in WAVES:
        print(f"  spine {wave} edge: {budgets[wave]['total_ps']:.3f} ps rms")
    write_phase_noise(setup.folder / "phase_noise.csv", frequency, sources[edge])
    print(f"phase noise by source on the {edge} edge in {setup.folder / 'phase_noise.csv'}")
    print("estimate from .noise at the cycle's bias points and simulated sensitivities, "
          f"{BAND_LOW / 1e6:g} MHz to {BAND_HIGH / 1e9:g} GHz at {FREQUENCY / 1e9:g} GHz, spine {edge} edge")
    figures = {"added_rms_ps": result["total_ps"]}
    figures |= {f"{name}_rms_ps": value for name, value in result["rms_ps"].items()}
    figures |= {f"{name}_share_pct": value for name, value in result["share_pct"].items()}
    figures |= {"other_edge_rms_ps": budgets[WAVES[1 - WAVES.index(edge)]]["total_ps"], "band": band,
                "lock_vctrl_mv": vctrl * 1e3, "loop_gain": gain, "loop_bandwidth_mhz": bandwidth / 1e6,
                "kick_ratio_min": min(ratios.values()), "kick_ratio_max": max(ratios.values()),
                **checked, "cpu_s": cpu_seconds() - started}
    return figures


def main():
    parser = argparse.ArgumentParser(description="Added jitter of the spine at 3.2 GHz, an estimate from .noise "
                                                 "and simulated sensitivities.")
    parser.add_argument("--corner", default="tt", help="corner for a hand run (signoff sets its own)")
    parser.add_argument("--folder", help="run folder for a hand run")
    parser.add_argument("--check", action="store_true",
                        help="also run the path with seeded white noise on two line nodes and compare its jitter")
    args = parser.parse_args()
    try:
        setup = Setup(args.folder, args.corner)
        print(f"noise bench at {setup.corner}, {setup.vdd} V, {setup.temp} C, in {setup.folder}", flush=True)
        figures = estimate(setup, args.check)
    except (MeasureError, SimulationError, MismatchError, NoiseError) as error:
        print(f"failed: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
