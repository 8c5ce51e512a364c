"""Detector-and-pump transfer"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import range as delay_range  # noqa: E402
from blocks import bias_nodeset  # noqa: E402
from measure import MeasureError, read_wrdata  # noqa: E402
from spicerun import Setup, SimulationError  # noqa: E402

EDGE = 15e-12

# The deck holds its operating point until the first edge, so a short quiet start is enough.
START = 0.05e-9
SETTLE_CYCLES = 3
MEASURE_CYCLES = 4
OUTER = 25e-12
ERRORS = np.array([-50, -40, -30, -25, -20, -15, -10, -6, -4, -2, 0,
                   2, 4, 6, 10, 15, 20, 25, 30, 40, 50]) * 1e-12


def bits(band):
    return [(band >> position) & 1 for position in range(3)]


def charge_per_cycle(time, current, start, period, cycles):
    """Mean charge per cycle of a current waveform over whole cycles from start."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 2:
        raise MeasureError("time and current must be equal one-dimensional arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise MeasureError("a time or current value is not a number")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("the time column is not strictly ascending")
    if period <= 0 or int(cycles) != cycles or cycles < 1:
        raise MeasureError("the period must be positive and the cycles a whole number of one or more")
    stop = start + cycles * period
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the cycles from {start:g} to {stop:g} s lie outside the run")

    # integrate on the simulator's own points, cut at the window's ends
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(grid, time, current)
    return float(np.trapezoid(values, grid) / cycles)


def check_transfer(error, charge):
    error, charge = np.asarray(error, float), np.asarray(charge, float)
    if error.ndim != 1 or error.shape != charge.shape or error.size < 2:
        raise MeasureError("error and charge must be equal one-dimensional arrays of two points or more")
    if not (np.all(np.isfinite(error)) and np.all(np.isfinite(charge))):
        raise MeasureError("an error or charge value is not a number")
    if np.any(np.diff(error) <= 0):
        raise MeasureError("the errors must be strictly ascending")
    return error, charge


def incremental_slopes(error, charge):
    """dQ/de between neighbouring points, in C/s."""
    error, charge = check_transfer(error, charge)
    return np.diff(charge) / np.diff(error)


def zero_error(error, charge):
    """The error at which the net charge is zero, by linear interpolation nearest to e = 0."""
    error, charge = check_transfer(error, charge)
    crossings = list(error[charge == 0])
    change = np.nonzero(charge[:-1] * charge[1:] < 0)[0]
    for index in change:
        share = charge[index] / (charge[index] - charge[index + 1])
        crossings.append(error[index] + share * (error[index + 1] - error[index]))
    if not crossings:
        raise MeasureError("the charge does not change sign over the errors")
    return float(min(crossings, key=abs))


def slope_at_zero(error, charge):
    """Slope between the nearest points on either side of e = 0, the point at zero left out."""
    error, charge = check_transfer(error, charge)
    below, above = np.nonzero(error < 0)[0], np.nonzero(error > 0)[0]
    if below.size == 0 or above.size == 0:
        raise MeasureError("the errors do not reach both sides of zero")
    low, high = below[-1], above[0]
    return float((charge[high] - charge[low]) / (error[high] - error[low]))


def outer_slope(error, charge, beyond=OUTER):
    """Slope of the line fitted by least squares to the points with |e| >= beyond."""
    error, charge = check_transfer(error, charge)
    outer = np.abs(error) >= beyond * (1 - 1e-9)
    if np.count_nonzero(error[outer] < 0) < 1 or np.count_nonzero(error[outer] > 0) < 1:
        raise MeasureError(f"the line needs points beyond {beyond * 1e12:g} ps on both sides")
    return float(np.polyfit(error[outer], charge[outer], 1)[0])


def summarize(error, charge):
    error, charge = check_transfer(error, charge)
    slopes = incremental_slopes(error, charge)
    line = outer_slope(error, charge)
    if line <= 0:
        raise MeasureError("the charge does not rise with the error away from zero")
    return {"slope_max": float(np.max(slopes)), "slope_zero": slope_at_zero(error, charge),
            "slope_outer": line, "zero_error": zero_error(error, charge),
            "linearity": float(np.max(slopes) / line)}


# Deck nodes of the bias divider's taps, by level
TAP_NODES = {"vpre_s": "vps", "vpre_l": "vpl", "vpre_m": "vpm", "vth_hi": "vhi", "vth_lo": "vlo", "vth_lm": "vlm"}


def transfer_deck(setup, band, frequency, errors, vctrl, data, max_step=1e-12, taps=None):
    """One detector pair, merge, pump and bias for each error, side by side.

    taps, the divider's levels in V by name, start each case's divider at its levels where given.
    """
    period = 1 / frequency

    # Release each detector half a period from its own edges, so that it pairs them the right
    # way round for any error below T/2 in size, as the reference-domain release does.
    release_pet = START + period / 2
    release_net = START + period
    lines = [
        "Vdd vdd 0 {vdd}",
        "Ven en 0 {vdd}",
        f"Vrst_pet rst_pet 0 pwl(0 {{vdd}} {release_pet:.6e} {{vdd}} {release_pet + EDGE:.6e} 0)",
        f"Vrst_net rst_net 0 pwl(0 {{vdd}} {release_net:.6e} {{vdd}} {release_net + EDGE:.6e} 0)",
    ]
    lines += [f"Vb{position} b{position} 0 {{vdd*{bit}}}" for position, bit in enumerate(bits(band))]
    for index, error in enumerate(errors):
        case = f"c{index}"
        lines += [
            f"* case {case}, e = {error * 1e12:g} ps",
            f"Vr_{case} sr_{case} 0 pulse(0 {{vdd}} {START:.6e} {EDGE} {EDGE} {period / 2 - EDGE:.6e} {period:.6e})",
            f"Rr_{case} sr_{case} ri_{case} 50",
            f"Xrr_{case} ri_{case} ref_{case} vdd 0 rx",
            f"Vf_{case} sf_{case} 0 pulse(0 {{vdd}} {START + period + error:.6e} {EDGE} {EDGE} "
            f"{period / 2 - EDGE:.6e} {period:.6e})",
            f"Rf_{case} sf_{case} fi_{case} 50",
            f"Xrf_{case} fi_{case} fb_{case} vdd 0 rx",
            f"Xpet_{case} ref_{case} fb_{case} pu_{case} pd_{case} rst_pet vdd 0 pet_pd",
            f"Xnet_{case} ref_{case} fb_{case} nu_{case} nd_{case} rst_net vdd 0 net_pd",
            f"Xmerge_{case} pu_{case} pd_{case} nu_{case} nd_{case} up_{case} dn_{case} vdd 0 pd_merge",
            f"Xbias_{case} nbias_{case} pbias_{case} vps_{case} vpl_{case} vpm_{case} vhi_{case} vlo_{case} vlm_{case} vdd 0 bias",
            f"Xpump_{case} up_{case} dn_{case} en b0 b1 b2 vctrl_{case} nbias_{case} pbias_{case} vdd 0 cp",
            f"Vq_{case} vctrl_{case} 0 {vctrl:.6f}",
        ]
        lines += [f"Cw_{node}_{case} {node}_{case} 0 {{cwire}}"
                  for node in ("ref", "fb", "pu", "pd", "nu", "nd", "up", "dn", "nbias", "pbias")]
    lines += ["Cw_rst_pet rst_pet 0 {cwire}", "Cw_rst_net rst_net 0 {cwire}"]

    # Start every bias near its levels, because the operating point failed at tt for a lock point
    # 0.16 mV away from one that converged.
    lines.append(bias_nodeset(setup.vdd, [f"_c{index}" for index in range(len(errors))]))

    # Start the receivers low, as their sources are, because with the repeated receivers the
    # operating point failed at ff, 0 C in band 3 at the first receiver's input.
    lines.append(".nodeset " + " ".join(f"v({node}_c{index})=0" for index in range(len(errors))
                                        for node in ("ri", "fi", "ref", "fb")))

    # Start the divider at its levels, because with vth_lo at 0.29 of vdd the operating point failed
    # at tt, 0 C in band 1 at the first receiver's input, and converged with the taps started there
    # or with vctrl 20 uV away.
    if taps is not None:
        missing = [name for name in TAP_NODES if name not in taps]
        if missing:
            raise MeasureError(f"no level for the taps {', '.join(missing)}")
        lines.append(".nodeset " + " ".join(f"v({node}_c{index})={taps[name]:.5f}" for index in range(len(errors))
                                            for name, node in TAP_NODES.items()))

    stop = START + period * (1.5 + SETTLE_CYCLES + MEASURE_CYCLES) + EDGE
    currents = " ".join(f"i(Vq_c{index})" for index in range(len(errors)))
    lines += [".option method=trap rshunt=1e12", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"save {currents}", f"tran 1p {stop:.6e} 0 {max_step:g}", f"wrdata {data} {currents}", ".endc"]
    return "\n".join(lines)


def transfer_charges(setup, band, frequency, errors, vctrl, name=None, max_step=1e-12):
    """Net charge per reference cycle into a held vctrl at each error, from one deck."""
    errors = np.asarray(errors, float)
    if errors.ndim != 1 or errors.size < 1 or np.any(np.diff(errors) <= 0):
        raise MeasureError("the errors must be a strictly ascending list")
    period = 1 / frequency
    if np.max(np.abs(errors)) >= period / 2 - 2 * EDGE:
        raise MeasureError("every error must lie well inside half a period")
    name = name or f"transfer_b{band}"
    data = setup.folder / f"{name}.data"
    taps = delay_range.levels(setup)
    setup.run(name, f"detector and pump transfer, band {band}, {frequency / 1e9:g} GHz",
              transfer_deck(setup, band, frequency, errors, vctrl, data, max_step, taps))

    # measure after the pulses have settled, over whole cycles
    columns = read_wrdata(data, [f"i(Vq_c{index})" for index in range(len(errors))])
    begin = START + period * (1.5 + SETTLE_CYCLES)
    return [charge_per_cycle(columns["time"], columns[f"i(Vq_c{index})"], begin, period, MEASURE_CYCLES)
            for index in range(len(errors))]


def measure_transfer(setup, band, frequency=3.2e9, errors=None, vctrl=None):
    """Charge per reference cycle into a held vctrl against e = t_fb - t_ref, both detector edges."""
    errors = ERRORS if errors is None else np.asarray(errors, float)
    if errors.ndim != 1 or errors.size < 2 or np.any(np.diff(errors) <= 0):
        raise MeasureError("the errors must be a strictly ascending list of two or more")
    vctrl = 0.52 * setup.vdd if vctrl is None else float(vctrl)
    charge = np.array(transfer_charges(setup, band, frequency, errors, vctrl))
    result = {"error": errors, "charge": charge, "band": band, "frequency": frequency, "vctrl": vctrl,
              "cpu_seconds": setup.cpu_seconds}
    result.update(summarize(errors, charge))
    return result


def main():
    parser = argparse.ArgumentParser(description="Measure the detector-and-pump transfer on transistors.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--band", type=int, default=1)
    parser.add_argument("--frequency", type=float, default=3.2e9)
    parser.add_argument("--vctrl", type=float, help="held vctrl in V, mid window if left out")
    parser.add_argument("--folder")
    args = parser.parse_args()
    folder = Path(args.folder).resolve() if args.folder else None
    setup = Setup(folder, args.corner)
    print(f"transfer at {setup.corner}, band {args.band}, {args.frequency / 1e9:g} GHz, in {setup.folder}")

    try:
        result = measure_transfer(setup, args.band, args.frequency, vctrl=args.vctrl)
    except (SimulationError, MeasureError) as error:
        print(f"failed: {error}")
        return 1

    # print the table
    slopes = incremental_slopes(result["error"], result["charge"])
    print(f"vctrl held at {result['vctrl']:.4f} V")
    print(f"{'error_ps':>9} {'charge_fc':>10} {'slope_ua':>9}")
    for index, (error, charge) in enumerate(zip(result["error"], result["charge"])):
        slope = f"{slopes[index] * 1e6:9.1f}" if index < slopes.size else ""
        print(f"{error * 1e12:9.1f} {charge * 1e15:10.3f} {slope}")
    print(f"slope_max = {result['slope_max'] * 1e6:.1f} uA")
    print(f"slope_zero = {result['slope_zero'] * 1e6:.1f} uA")
    print(f"slope_outer = {result['slope_outer'] * 1e6:.1f} uA")
    print(f"zero_error_ps = {result['zero_error'] * 1e12:.2f}")
    print(f"linearity = {result['linearity']:.3f}")
    print(f"cpu_seconds = {result['cpu_seconds']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
