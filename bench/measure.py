"""Edge times, phase error per cycle, lock count and power"""

import numpy as np


class MeasureError(ValueError):
    pass


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            table = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    if len(header) != table.shape[1] or table.shape[0] < 2:
        raise MeasureError(f"{path}: {len(header)} names for {table.shape[1]} columns in {table.shape[0]} rows")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) < 0):
        raise MeasureError(f"{path}: the time column is not ascending, or a value is not a number")
    lower = [name.lower() for name in header]
    columns = {}
    for name in ["time", *names]:
        if name.lower() not in lower:
            raise MeasureError(f"{path} has no column {name}; it has {', '.join(header)}")
        columns[name] = table[:, lower.index(name.lower())]
    return columns


def crossings(time, wave, level, edge):
    """Times at which the wave crosses level, rising or falling, by linear interpolation."""
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    if time.shape != wave.shape or time.size < 2:
        raise MeasureError("time and wave must be equal arrays of two points or more")
    above = wave >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasureError(f"edge is rise or fall, not {edge!r}")
    left, right = wave[index], wave[index + 1]
    share = (level - left) / (right - left)
    return time[index] + share * (time[index + 1] - time[index])


def phase_errors(ref_edges, fb_edges, period):
    """For each ref edge, the fb edge nearest to it within half a period, as t_fb - t_ref.

    A positive error means fb is late. A ref edge with no fb edge near it gives nan.
    """
    ref_edges, fb_edges = np.asarray(ref_edges, float), np.asarray(fb_edges, float)
    if period <= 0:
        raise MeasureError("the period must be positive")
    errors = np.full(ref_edges.size, np.nan)
    if fb_edges.size == 0:
        return errors
    for number, edge in enumerate(ref_edges):
        nearest = fb_edges[np.argmin(np.abs(fb_edges - edge))]
        if abs(nearest - edge) < period / 2:
            errors[number] = nearest - edge
    return errors


def lock_cycle(errors, limit):
    """The first cycle from which every |error| stays below limit to the end, or None."""
    errors = np.asarray(errors, float)
    if errors.size == 0:
        raise MeasureError("no cycles to judge")
    inside = np.abs(errors) < limit
    inside[np.isnan(errors)] = False
    if not inside[-1]:
        return None
    outside = np.nonzero(~inside)[0]
    return int(outside[-1] + 1) if outside.size else 0


def worst_error(errors):
    """The largest |error|; a missing cycle makes the figure unknown."""
    errors = np.asarray(errors, float)
    if errors.size == 0 or np.any(np.isnan(errors)):
        raise MeasureError("a cycle has no feedback edge near its reference edge")
    return float(np.max(np.abs(errors)))


def average_power(time, current, volts, start, stop):
    """Mean supply power between start and stop, from the current drawn out of the supply."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:g} to {stop:g} s lies outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(grid, time, current)
    return float(volts * np.trapezoid(values, grid) / (stop - start))
