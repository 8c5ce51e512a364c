"""Loop model and closed loop at one corner"""

import argparse
import contextlib
import csv
import io
import json
import math
import resource
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

BENCH = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCH))
sys.path.insert(1, str(BENCH.parent))
import blocks  # noqa: E402
import ctrl_sim  # noqa: E402
import range as delay_range  # noqa: E402
import transfer  # noqa: E402
from measure import (MeasureError, average_power, crossings, lock_cycle, phase_errors,  # noqa: E402
                     read_wrdata, worst_error)
from model import BlockParams, CornerModel, Loop, ModelError, band_for, dual_edge_gain_max, gain  # noqa: E402
from model import lock_cycles, relock_cycles  # noqa: E402
from model.deskew_model import closed_form_points  # noqa: E402
from spicerun import Setup, SimulationError  # noqa: E402

FREQUENCY = 3.2e9
PERIOD = 1 / FREQUENCY
LOCK_FREQUENCIES = (2.0e9, 2.6e9, 3.2e9)
MARGIN_FREQUENCIES = tuple(2.0e9 + 0.1e9 * step for step in range(13))
TEMPS = (0.0, 105.0)
LOCK_LIMIT = 15e-12
HOLD = 10e-6
RAMP_US = 200
BANDS = 8

# The block measurements of a corner are independent ngspice runs, so they run in worker
# processes, one thread each. Four workers keep a corner's model under about ten minutes.
WORKERS = 4

# The transfer costs about 20 s of CPU an error point. The corner's own temperature gets points only
# where the lock ripple lives and at the ends, because the charge is close to a straight line beyond
# 4 ps. At tt the line from 4 to 40 ps missed the charge at 10 and 20 ps by under 1%, and no model
# figure moved without those points. The other temperatures get five points.
MAIN_ERRORS = tuple(value * 1e-12 for value in (-40, -4, 0, 4, 40))
SIDE_ERRORS = tuple(value * 1e-12 for value in (-30, -10, 0, 10, 30))

# Each band is clocked near the period that it serves, since a slow band loses edges at a fast clock.
FASTEST = 3.2e9
SLOWEST = 2.0e9
GRID_SHARES = (0.0, 0.15, 0.25, 0.29, 0.33, 0.37, 0.41, 0.45, 0.49, 0.53, 0.57, 0.61, 0.65, 0.69)

# Steps of up to 3 ps moved band 1's tuning curve at tt by under 0.4 ps against 2 ps steps, at about
# 40% less CPU. Steps of 4 ps moved it by up to 0.8 ps, which shifts the lock points by about 1 mV.
TUNING_STEP = 3e-12

# closed loop on transistors
EDGE = 15e-12
LOGIC_EDGE = 20e-12
SPINE_LOAD = 100e-15
STEP_CYCLE = 50
STEP_UI = 0.1
COMPARED = 20

# Stop once the compared cycles after the step have passed, since no figure reads a later cycle.
END_CYCLE = STEP_CYCLE + COMPARED

FIRST_EDGE = 0.1e-9
SUPPLY_RAMP = 50e-12
PRESET_ON = 0.2e-9

# Steps of up to 2 ps moved the errors of the locked loop at tt by up to 0.3 ps against 1 ps steps.
# At 3 ps the ripple at ff fell from 0.55 to 0.38 ps, and at 4 ps the deck stopped with a time step
# too small.
LOOP_STEP = 2e-12

# The loop stage reads its transfer at 2 ps steps. Against 1 ps at tt this moved the charges by up
# to 3.4% and the largest slope by 2.4%, with 56% of the time points.
LOOP_TRANSFER_STEP = 2e-12

# The detector is armed 40 reference cycles (five clk_div cycles, 12.5 ns) after power-up, which
# covers pbias settling at the worst corner (about 9 ns at ss). The arm follows a reference edge
# by the divider's delay, as the logic's output does.
ARM_CYCLES = 40
CLOCK_DELAY = 0.15e-9
ARM_AT = FIRST_EDGE + ARM_CYCLES * PERIOD + CLOCK_DELAY
PRESET_OFF = ARM_AT - 0.2e-9

# Comparators and lock windows play no part in the error comparison, so the loop stage does not
# measure them and fills the model with the specification's lock limit and zero offset.
UNMEASURED_MONITORS = {"comparator_offset": {"hi": 0.0, "lo": 0.0, "lm": 0.0}, "comparator_latency": 0.0,
                       "fine_window": LOCK_LIMIT, "coarse_window": 2 * LOCK_LIMIT}


def bits(band):
    return [(band >> position) & 1 for position in range(3)]


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# block figures

def vctrl_grid(vdd):
    return [round(share * vdd, 5) for share in GRID_SHARES]


def tuning_rows(result, bands, count):
    """Delays per band as lists of floats, nan where the line lost an edge."""
    try:
        table = dict(zip(result["bands"], result["delay"], strict=True))
    except (KeyError, TypeError, ValueError):
        raise MeasureError("the tuning sweep gives no delay row for each band") from None
    rows = {}
    for band in bands:
        row = table.get(band)
        if row is None:
            raise MeasureError(f"the tuning sweep has no band {band}")
        if len(row) != count:
            raise MeasureError(f"band {band} has {len(row)} delays for {count} vctrl points")
        values = [math.nan if value is None else float(value) for value in row]
        if any(value <= 0 or value == math.inf for value in values if not math.isnan(value)):
            raise MeasureError(f"band {band} has a delay that is not a positive number")
        rows[band] = values
    return rows


def finite_delay(grid, row, level):
    """Delay of a band at one vctrl level from the points with edges, or nan."""
    points = [(volts, value) for volts, value in zip(grid, row) if not math.isnan(value)]
    if len(points) < 2:
        return math.nan
    return float(np.interp(level, [volts for volts, _ in points], [value for _, value in points]))


def band_clock(rows, grid, levels):
    """Clock for the next band: its long end estimated one span past the last band's, held to 2.0 to 3.2 GHz."""
    if not rows:
        return FASTEST
    short = finite_delay(grid, rows[-1], levels["vth_hi"])
    long = finite_delay(grid, rows[-1], levels["vth_lo"])
    if math.isnan(short) or math.isnan(long):
        return SLOWEST
    return 1 / float(np.clip(2 * long - short, 1 / FASTEST, 1 / SLOWEST))


def tuning(setup, bands, grid, frequency):
    """Loop delay per band against vctrl, from one ramp a band as in the range bench, at the line's own step."""
    grid = np.asarray(grid, dtype=float)
    if grid.size < 2 or np.any(np.diff(grid) <= 0):
        raise MeasureError("the vctrl grid must ascend with two points or more")
    table = []
    for band in bands:
        ramp = delay_range.Ramp(f"tune{band}", band, frequency, float(grid[0]), float(grid[-1]),
                                delay_range.ramp_cycles(float(grid[0]), float(grid[-1]), float(np.min(np.diff(grid)))))
        samples = blocks.line_samples(setup, ramp, ramp.name, f"tuning of band {band}", TUNING_STEP)
        rising = samples and samples["rise"]
        table.append([math.nan if (value := delay_range.delay_at(rising, level)) is None else value for level in grid])
    return {"vctrl": grid.tolist(), "delay": table, "frequency": frequency, "bands": list(bands)}


def measure_tuning(setup, grid, levels, count=None, rows=None, longest=1 / SLOWEST, spare=1):
    """Tuning curves band by band, each clocked near the period that it serves.

    Without a count the sweep stops one band (spare bands) past the first whose delay at vth_lm reaches
    the longest period (500 ps), because a search at 2.0 GHz never tries a band after it. Bands past
    the sweep stay unmeasured (nan).
    """
    rows = list(rows or [])
    stop = next((band for band, row in enumerate(rows) if finite_delay(grid, row, levels["vth_lm"]) >= longest),
                None)
    for band in range(len(rows), BANDS):
        if count is not None and band >= count:
            break
        if count is None and stop is not None and band > stop + spare:
            break
        frequency = band_clock(rows, grid, levels)
        result = tuning(setup, [band], grid, frequency)
        rows.append(tuning_rows(result, [band], len(grid))[band])
        if stop is None and finite_delay(grid, rows[-1], levels["vth_lm"]) >= longest:
            stop = band
    return rows + [[math.nan] * len(grid) for _ in range(BANDS - len(rows))]


def crossing_vctrl(grid, delays, period, low, high):
    """The vctrl between low and high at which the delay equals period, or None."""
    points = [low] + [value for value in grid if low < value < high] + [high]
    values = np.interp(points, grid, delays)
    for index in range(len(points) - 1):
        left, right = values[index] - period, values[index + 1] - period
        if left == 0:
            return points[index]
        if left * right < 0:
            return points[index] + left / (left - right) * (points[index + 1] - points[index])
    if values[-1] == period:
        return points[-1]
    return None


def lock_band(grid, delays, levels, period):
    """The first band that starts below T at vpre_s and reaches T before vth_lm, with its lock point."""
    for band, row in enumerate(delays):
        start = np.interp(levels["vpre_s"], grid, row)
        margin = np.interp(levels["vth_lm"], grid, row)
        if start <= period <= margin:
            return band, crossing_vctrl(grid, row, period, levels["vth_lm"], levels["vpre_s"])
    return None, None


def transfer_vctrl(grid, row, levels, period):
    """The band's lock point, or the nearer window end where T lies outside the band."""
    point = crossing_vctrl(grid, row, period, levels["vth_lo"], levels["vth_hi"])
    if point is not None:
        return point
    return levels["vth_hi"] if np.interp(levels["vth_hi"], grid, row) > period else levels["vth_lo"]


def preset_overlap(grid, delays, start, margin, longest_period=1 / 2.0e9):
    """Least of band k at the margin level less band k+1 at the start level, over the bands that a search
    tries. The search stops at the first band whose delay at the margin reaches the longest period."""
    gaps = []
    for band in range(len(delays) - 1):
        longest = np.interp(margin, grid, delays[band])
        if math.isnan(longest):
            raise MeasureError(f"band {band} has no delay at the margin")
        if longest >= longest_period:
            break
        first = np.interp(start, grid, delays[band + 1])
        if math.isnan(first):
            raise MeasureError(f"band {band + 1} has no delay at the preset")
        gaps.append(longest - first)
    if not gaps:
        raise MeasureError("no pair of bands that a search tries")
    return float(min(gaps))


def captured(function, *args):
    """Call function in a worker, keeping its progress lines to print in order."""
    buffer = io.StringIO()
    with contextlib.redirect_stdout(buffer):
        try:
            return function(*args), buffer.getvalue(), None
        except (SimulationError, MeasureError, ModelError, ValueError) as failure:
            return None, buffer.getvalue(), f"{type(failure).__name__}: {failure}"


def in_parallel(calls, workers=WORKERS):
    """Run (function, args) pairs in worker processes; print their lines in call order and return the results."""
    with ProcessPoolExecutor(max_workers=max(1, min(workers, len(calls)))) as pool:
        futures = [pool.submit(captured, function, *args) for function, args in calls]
        outcomes = [future.result() for future in futures]
    failures = []
    for _, text, failure in outcomes:
        print(text, end="")
        if failure:
            failures.append(failure)
    if failures:
        raise SimulationError("; ".join(failures))
    return [result for result, _, _ in outcomes]


def worst_offsets(trips):
    """The trip point offset of largest size for each comparator."""
    result = {}
    for name in ("hi", "lo", "lm"):
        values = [float(value) for value in trips[name]]
        if not values or not all(math.isfinite(value) for value in values):
            raise MeasureError(f"the {name} comparator has no trip point offsets")
        result[name] = max(values, key=abs)
    return result


def measure_blocks(setup, temp, longest=1 / SLOWEST, count=None, spare=1):
    """Pump, levels, preset and tuning curves at one temperature, for searches up to the longest period,
    or of the first count bands."""
    here = blocks.at_temperature(setup, temp)
    print(f"blocks at {temp:g} C in {here.folder}")

    print("  pump currents, leakage and levels")
    pump = blocks.measure_pump(here)
    levels = pump["levels"]
    print("  " + ", ".join(f"{name} {value * 1e3:.1f} mV" for name, value in levels.items()))
    print(f"  pump {pump['i_up'][0] * 1e6:.1f} uA up and {pump['i_dn'][0] * 1e6:.1f} uA down in band 0, leakage "
          f"{pump['leakage'] * 1e9:.3f} nA")

    print("  preset settling and filter capacitance")
    preset = blocks.measure_preset(here, levels)
    print(f"  preset tau {preset['tau'] * 1e12:.0f} ps, C_LF {preset['c_lf'] * 1e12:.3f} pF")

    print("  tuning curves")
    grid = vctrl_grid(here.vdd)
    rows = measure_tuning(here, grid, levels, count, longest=longest, spare=spare)
    print_tuning(rows)
    return {"temp": float(temp), "pump": pump, "preset": preset, "grid": grid, "rows": rows}


def print_tuning(rows):
    for number, row in enumerate(rows):
        if all(math.isnan(value) for value in row):
            print(f"  band {number}: not tuned, past the bands that the search tries")
            continue
        print(f"  band {number}: " + " ".join("--" if math.isnan(value) else f"{value * 1e12:.0f}" for value in row))


def tuned_count(rows):
    return sum(1 for row in rows if not all(math.isnan(value) for value in row))


def transfer_part(setup, temp, band, errors, vctrl, part, max_step=1e-12):
    """Net charge per cycle at some of the transfer's errors, in a deck of its own."""
    here = blocks.at_temperature(setup, temp)
    return transfer.transfer_charges(here, band, FREQUENCY, list(errors), vctrl, f"transfer_b{band}_{part}",
                                     max_step)


def block_params(setup, measured, rows, band, lock_point, error, charge, monitors):
    """BlockParams at one temperature from its measurements."""
    result = transfer.summarize(error, charge)
    print(f"  {measured['temp']:g} C: transfer in band {band} at {lock_point * 1e3:.1f} mV, largest slope "
          f"{result['slope_max'] * 1e6:.1f} uC/s, zero at {result['zero_error'] * 1e12:.2f} ps")
    pump, preset = measured["pump"], measured["preset"]
    return BlockParams(
        corner=setup.corner, temp=measured["temp"], vdd=setup.vdd, vctrl=list(measured["grid"]), delay=rows,
        transfer_error=[float(value) for value in error], transfer_charge=[float(value) for value in charge],
        transfer_band=band, transfer_frequency=FREQUENCY, transfer_vctrl=float(lock_point),
        i_up=pump["i_up"], i_dn=pump["i_dn"], leakage=pump["leakage"], c_lf=float(preset["c_lf"]),
        levels=dict(pump["levels"]), preset_tau=float(preset["tau"]), static_error=float(result["zero_error"]),
        **monitors)


def measure_trips(setup):
    print("comparator trip points, at the corner's temperature only")
    trips = delay_range.comparator_trips(setup)
    offsets = worst_offsets(trips["offsets"])
    print("  worst offsets " + ", ".join(f"{name} {value * 1e3:+.1f} mV" for name, value in offsets.items())
          + f", latency {trips['latency'] * 1e12:.0f} ps")
    return {"comparator_offset": offsets, "comparator_latency": float(trips["latency"])}


def measure_windows(setup):
    print("lock windows, at the corner's temperature only")
    windows = blocks.measure_lockdet(setup)
    print(f"  fine {windows['fine_edges'][0] * 1e12:.1f} to {windows['fine_edges'][1] * 1e12:.1f} ps, coarse "
          f"{windows['coarse_edges'][0] * 1e12:.1f} to {windows['coarse_edges'][1] * 1e12:.1f} ps")
    return {"fine_window": windows["fine_window"], "coarse_window": windows["coarse_window"]}


def write_tuning(path, params):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["vctrl_v"] + [f"band{band}_s" for band in range(params.bands)])
        for index, level in enumerate(params.vctrl):
            writer.writerow([f"{level:.5f}"] + ["" if math.isnan(row[index]) else f"{row[index]:.6e}"
                                                for row in params.delay])


def side_blocks(setup, temp, count, band):
    """Blocks at another temperature in the corner temperature's bands, and its transfer in the given band."""
    measured = measure_blocks(setup, temp, count=count)
    point = transfer_vctrl(measured["grid"], measured["rows"][band], measured["pump"]["levels"], PERIOD)
    charges = transfer_part(setup, temp, band, SIDE_ERRORS, point, 0)
    return measured, point, charges


def fit_model(setup, temps, monitors=None, longest=1 / SLOWEST, transfer_step=1e-12, spare=1):
    """Measure the blocks at the corner's temperature and at temps, and fit the corner model.

    Without monitors the comparators and lock windows are measured as well. The bands are tuned up to
    the search for the longest period and spare bands past it. The corner's transfer runs at steps of
    at most transfer_step.
    """
    order = [setup.temp] + [temp for temp in temps if temp != setup.temp]
    calls = [(measure_blocks, (setup, setup.temp, longest, None, spare))]
    if monitors is None:
        calls += [(measure_trips, (setup,)), (measure_windows, (setup,))]
    results = in_parallel(calls)
    own = results[0]
    if monitors is None:
        monitors = results[1] | results[2]

    # The corner's temperature picks the transfer's band and the count of bands.
    band, lock_point = lock_band(own["grid"], own["rows"], own["pump"]["levels"], PERIOD)
    if band is None:
        raise MeasureError(f"no band brackets {FREQUENCY / 1e9:g} GHz at {setup.temp:g} C")
    count = tuned_count(own["rows"])

    # Tune the other temperatures only in those bands, since the model keeps no more. Their runs
    # go beside the corner's transfer.
    print(f"other temperatures in bands 0 to {count - 1}, and detector-and-pump transfers")
    calls = [(side_blocks, (setup, temp, count, band)) for temp in order[1:]]
    calls.append((transfer_part, (setup, setup.temp, band, MAIN_ERRORS, lock_point, 0, transfer_step)))
    results = in_parallel(calls)
    measured, points = {setup.temp: own}, {setup.temp: lock_point}
    transfers = {setup.temp: (list(MAIN_ERRORS), results[-1])}
    for temp, (blocks_at, point, charges) in zip(order[1:], results):
        measured[temp], points[temp], transfers[temp] = blocks_at, point, (list(SIDE_ERRORS), charges)

    by_temp = {}
    for temp in order:
        error, charge = np.array(sorted(zip(*transfers[temp]))).T
        by_temp[temp] = block_params(setup, measured[temp], measured[temp]["rows"], band, points[temp], error, charge,
                                     monitors)

    for temp, params in by_temp.items():
        write_tuning(setup.folder / f"tuning_{temp:g}C.csv", params)
    model = CornerModel(by_temp, corner_temp=setup.temp)
    path = setup.folder / f"model_{setup.corner}.json"
    model.to_json(path)
    print(f"corner model in {path}")
    return model, path


# model figures

def window_distance(vctrl, levels):
    """Distance of vctrl from the nearer window threshold, negative outside the window."""
    return min(levels["vth_hi"] - vctrl, vctrl - levels["vth_lo"])


def settle(model, frequency, temp):
    """Band, lock count from the preset and settled vctrl at one frequency."""
    band = band_for(model, frequency, temp)
    if band is None:
        raise ModelError(f"no band brackets {frequency / 1e9:g} GHz at {temp:g} C")
    loop = Loop(model, frequency, temp, band)
    cycles = lock_cycles(loop)
    if cycles is None:
        raise ModelError(f"the model does not lock at {frequency / 1e9:g} GHz")
    return band, cycles, loop.vctrl


def ramp(model_path, folder):
    """Temperature ramp of the logic around the model; returns the result table."""
    result = folder / "ramp.json"
    status = ctrl_sim.run("test_ramp", model_path, result, folder / "ramp",
                          {"DESKEW_FREQUENCIES": ",".join(f"{value:g}" for value in LOCK_FREQUENCIES),
                           "DESKEW_RAMP_US": str(RAMP_US)})
    if not result.exists():
        raise MeasureError(f"the ramp wrote no result (status {status})")
    data = json.loads(result.read_text())
    if status != 0:
        print(f"the ramp test failed its own checks (status {status}); its figures follow")
    return data


def model_stage(setup):
    model, path = fit_model(setup, TEMPS)
    figures = model_figures(model, path, setup.folder)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


def model_figures(model, path, folder):
    """The model bench's figures from a fitted corner model, at the corner's temperature."""
    temp = model.corner_temp
    params = model.at(temp)
    figures = {}

    print("lock from the preset")
    counts = {}
    for frequency in LOCK_FREQUENCIES:
        band, counts[frequency], _ = settle(model, frequency, temp)
        print(f"  {frequency / 1e9:g} GHz: band {band}, {counts[frequency]} cycles")
    figures["lock_cycles"] = max(counts.values())

    band, _, lock_point = settle(model, FREQUENCY, temp)
    figures["gain_3g2"] = gain(model, band, FREQUENCY, lock_point, temp)
    figures["dual_edge_gain_max"] = dual_edge_gain_max(model)
    print(f"  gain at 3.2 GHz in band {band} at {lock_point * 1e3:.1f} mV")

    print("closed form, ideal line from 0.3 T")
    figures["closed_form_pi20_pts"] = closed_form_points(math.pi / 20)
    figures["closed_form_pi10_pts"] = closed_form_points(math.pi / 10)
    print(f"  {figures['closed_form_pi20_pts']:.2f} points at pi/20, {figures['closed_form_pi10_pts']:.2f} at pi/10")

    print("relock after a 10 us hold")
    relocks = {}
    for frequency in LOCK_FREQUENCIES:
        relocks[frequency] = relock_cycles(model, frequency, HOLD, temp)
        if relocks[frequency] is None:
            raise ModelError(f"no relock at {frequency / 1e9:g} GHz")
        print(f"  {frequency / 1e9:g} GHz: {relocks[frequency]} cycles")
    figures["relock_cycles"] = max(relocks.values())

    print("lock point against the window")
    distances = []
    for frequency in MARGIN_FREQUENCIES:
        band, _, settled = settle(model, frequency, temp)
        distances.append(window_distance(settled, params.levels))
        print(f"  {frequency / 1e9:.1f} GHz: band {band}, vctrl {settled * 1e3:.1f} mV, {distances[-1] * 1e3:.1f} mV "
              "from the nearer threshold")
    figures["lock_margin_mv"] = min(distances) * 1e3

    overlaps = []
    for each in model.params:
        margin = each.levels["vth_lm"] + abs(each.comparator_offset["lm"])
        overlaps.append(preset_overlap(each.vctrl, each.delay, each.levels["vpre_s"], margin))
    figures["preset_overlap_ps"] = min(overlaps) * 1e12

    print(f"temperature ramp 0 to 105 C over {RAMP_US} us at 2.0, 2.6 and 3.2 GHz")
    result = ramp(path, folder)
    figures["ramp_peak_ui"] = float(result["peak_ui"])
    figures["ramp_lock_drops"] = int(result["lock_drops"])
    figures["ramp_band_steps"] = int(result["band_steps"])
    return figures


# closed loop on transistors

def reference_edges():
    """Rising edge times at the source, with the phase step from cycle STEP_CYCLE after the arm."""
    first = int(np.ceil((ARM_AT - FIRST_EDGE) / PERIOD))
    count = first + END_CYCLE + 2
    edges = FIRST_EDGE + PERIOD * np.arange(count)
    edges[first + STEP_CYCLE:] += STEP_UI * PERIOD
    return edges, first


def loop_stop(edges, first):
    """End of the run, one period after the source edge of the last measured cycle.

    A feedback edge pairs with a received reference edge only within half a period, so every edge
    that a figure reads has crossed by then."""
    return float(edges[first + END_CYCLE - 1] + PERIOD)


def reference_pwl(edges, vdd):
    points = [(0.0, 0.0)]
    for rise in edges:
        fall = rise + PERIOD / 2
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd), (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)]
    return " ".join(f"{time:.6e} {level:.4f}" for time, level in points)


def logic_pwl(start, stop, vdd):
    points = [(0.0, 0.0), (start, 0.0), (start + LOGIC_EDGE, vdd)]
    if stop is not None:
        points += [(stop, vdd), (stop + LOGIC_EDGE, 0.0)]
    return " ".join(f"{time:.6e} {level:.4f}" for time, level in points)


def loop_deck(setup, band, edges, stop, levels, data):
    vdd = setup.vdd
    code = bits(band)
    # The run starts from zero with the supply ramped, because the operating point of the whole
    # deck, dynamic latches and all, does not converge. The divider taps carry 1 pF and take about
    # 0.4 us to settle from power-up, which the sequencer waits out, so they start at their levels.
    lines = [
        f"Vdd vdd 0 pwl(0 0 {SUPPLY_RAMP} {{vdd}})",
        f"Vref src 0 pwl({reference_pwl(edges, vdd)})",
        "Rref src ref_in 50",
        "Xdut ref_in spine b0 b1 b2 pre_s pre_l pre_m pump_en arm trial spine_en clk_div win_hi win_lo in_fine in_coarse ref_ok harm vdd 0 deskew_analog",
        f"Cspine spine 0 {SPINE_LOAD}",
        ".ic " + " ".join(f"v(xdut.{tap})={level:.4f}" for tap, level in levels.items()),
    ]

    # logic outputs, from sources with real edges through a gate's output resistance
    drives = {f"b{position}": f"dc {vdd * bit}" for position, bit in enumerate(code)}
    drives |= {"pre_s": f"pwl({logic_pwl(PRESET_ON, PRESET_OFF, vdd)})", "pre_l": "dc 0", "pre_m": "dc 0",
               "pump_en": f"pwl({logic_pwl(ARM_AT, None, vdd)})", "arm": f"pwl({logic_pwl(ARM_AT, None, vdd)})",
               "trial": f"dc {vdd}", "spine_en": f"dc {vdd}"}
    for node, value in drives.items():
        lines += [f"V{node} drive_{node} 0 {value}", f"R{node} drive_{node} {node} 1k"]

    # logic inputs, one flop each
    for node in ("clk_div", "win_hi", "win_lo", "in_fine", "in_coarse", "harm", "ref_ok"):
        lines.append(f"Cload_{node} {node} 0 0.5f")

    saved = "v(xdut.ref) v(xdut.fb) v(xdut.vctrl) v(xdut.pbias) v(spine) i(vdd)"
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"save {saved}",
              f"tran 1p {stop:.6e} 0 {LOOP_STEP:g} uic", f"wrdata {data} {saved}", ".endc"]
    return "\n".join(lines)


def settling_time(time, wave, until, within):
    """The last time before until at which the wave lies further than within from its value at until."""
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    if not time[0] < until <= time[-1]:
        raise MeasureError(f"{until:g} s lies outside the run")
    final = np.interp(until, time, wave)
    away = np.nonzero((time < until) & (np.abs(wave - final) > within))[0]
    return float(time[away[-1]]) if away.size else float(time[0])


def follow_model(model, band, vctrl, cycles, step_cycle, kick, frequency=FREQUENCY):
    """The model from the transistor run's band and preset, armed with trial high, with the step of the bench."""
    loop = Loop(model, frequency, model.corner_temp, band, vctrl=vctrl)
    errors, levels = [], []
    for cycle in range(cycles):
        shift = kick if cycle == step_cycle else 0.0
        out = loop.step(band, 0, 0, 1, 1, 1, 1, phase_step=shift)

        # The bench measures t_fb - t_ref, which the late reference edge shortens in this one cycle.
        errors.append(out.error - shift)
        levels.append(out.vctrl)
    return np.array(errors), np.array(levels)


def largest_difference_pct(model_errors, errors, step):
    """Largest |model error - transistor error| in percent of the step; a missing cycle fails."""
    model_errors, errors = np.asarray(model_errors, float), np.asarray(errors, float)
    if model_errors.shape != errors.shape or errors.size == 0:
        raise MeasureError("the model and the transistors must give the same cycles")
    if np.any(np.isnan(model_errors)) or np.any(np.isnan(errors)):
        raise MeasureError("a cycle has no error to compare")
    return float(np.max(np.abs(model_errors - errors)) / step * 100)


def loop_stage(setup):
    # Tune only the bands that a search at 3.2 GHz tries, because the comparison runs in one band.
    model, _ = fit_model(setup, (), UNMEASURED_MONITORS, longest=PERIOD, transfer_step=LOOP_TRANSFER_STEP, spare=0)
    print("comparators and lock windows are not measured in this stage, since they do not enter the comparison")
    band = band_for(model, FREQUENCY)
    if band is None:
        print(f"no band brackets {FREQUENCY / 1e9:g} GHz, so the loop can't start")
        return 1
    levels = model.at(setup.temp).levels
    print(f"band {band} brackets T; arm after {ARM_CYCLES} reference cycles, at {ARM_AT * 1e9:.2f} ns")

    # close the loop
    edges, first = reference_edges()
    stop = loop_stop(edges, first)
    data = setup.folder / "loop.data"
    print(f"running the closed loop to {stop * 1e9:.2f} ns")
    setup.run("loop", "closed loop at 3.2 GHz", loop_deck(setup, band, edges, stop, levels, data))

    # measure the loop: delay - T is fb - ref between the receivers' outputs, the detector's inputs, not at the pins
    columns = read_wrdata(data, ["v(xdut.ref)", "v(xdut.fb)", "v(xdut.vctrl)", "v(xdut.pbias)", "i(vdd)"])
    time = columns["time"]
    half = setup.vdd / 2
    ref_edges = crossings(time, columns["v(xdut.ref)"], half, "rise")
    fb_edges = crossings(time, columns["v(xdut.fb)"], half, "rise")
    arm_edge = edges[first]
    ref_edges = ref_edges[ref_edges > arm_edge][:END_CYCLE]
    if ref_edges.size < END_CYCLE:
        raise MeasureError(f"only {ref_edges.size} reference edges after the arm")
    errors = phase_errors(ref_edges, fb_edges, PERIOD)
    vctrl = np.interp(ref_edges, time, columns["v(xdut.vctrl)"])
    settled_bias = settling_time(time, columns["v(xdut.pbias)"], ARM_AT, 3e-3)
    print(f"pbias is within 3 mV of its level at the arm from {settled_bias * 1e9:.2f} ns")

    # follow the model
    preset = float(np.interp(ARM_AT, time, columns["v(xdut.vctrl)"]))
    model_errors, model_vctrl = follow_model(model, band, preset, END_CYCLE, STEP_CYCLE, STEP_UI * PERIOD)
    with open(setup.folder / "loop_errors.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle", "time_s", "error_s", "vctrl_v", "model_error_s", "model_vctrl_v"])
        writer.writerows([number, f"{edge:.6e}", f"{error:.6e}", f"{level:.5f}", f"{guess:.6e}", f"{guess_level:.5f}"]
                         for number, (edge, error, level, guess, guess_level)
                         in enumerate(zip(ref_edges, errors, vctrl, model_errors, model_vctrl)))

    locked = lock_cycle(errors[:STEP_CYCLE], LOCK_LIMIT)
    if locked is None:
        print(f"no lock before the step; last error {errors[STEP_CYCLE - 1] * 1e12:.1f} ps")
        return 1
    settled = worst_error(errors[locked:STEP_CYCLE])
    before = errors[STEP_CYCLE - COMPARED:STEP_CYCLE]
    if np.any(np.isnan(before)):
        raise MeasureError("a cycle before the step has no feedback edge")
    power = average_power(time, -columns["i(vdd)"], setup.vdd, ref_edges[STEP_CYCLE - 10], ref_edges[STEP_CYCLE])
    step = STEP_UI * PERIOD
    after = slice(STEP_CYCLE, STEP_CYCLE + COMPARED)
    step_error = largest_difference_pct(model_errors[after], errors[after], step)
    lock_error = largest_difference_pct(model_errors[:STEP_CYCLE], errors[:STEP_CYCLE], step)

    print(f"band_used = {band}")
    print(f"lock_cycles = {locked}")
    print(f"settled_error_ps = {settled * 1e12:.3f}")
    print(f"settled_mean_ps = {np.mean(before) * 1e12:.3f}")
    print(f"ripple_pp_ps = {np.ptp(before) * 1e12:.3f}")
    print(f"step_peak_ps = {np.nanmax(np.abs(errors[after])) * 1e12:.3f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"step_error_pct = {step_error:.2f}")
    print(f"lock_error_pct = {lock_error:.2f}")
    return 0


def main():
    parser = argparse.ArgumentParser(description="Fit the loop model from block benches, or lock the transistor deck.")
    parser.add_argument("--stage", choices=("model", "loop"), required=True)
    parser.add_argument("--corner", default="tt", help="corner for a hand run (signoff sets its own)")
    parser.add_argument("--folder", help="run folder for a hand run")
    args = parser.parse_args()
    setup = Setup(Path(args.folder).resolve() if args.folder else None, args.corner)
    print(f"{args.stage} bench at {setup.corner}, {setup.vdd} V, {setup.temp:g} C, in {setup.folder}")
    status = (model_stage if args.stage == "model" else loop_stage)(setup)
    print(f"cpu_s = {cpu_seconds():.1f}")
    return status


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, MeasureError, ModelError, ValueError) as failure:
        print(f"loop bench stopped: {failure}")
        sys.exit(1)
