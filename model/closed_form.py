"""Closed-form lock time of the sampled loop"""

import math


class ClosedFormError(ValueError):
    pass


def _check(g, delay0, period, eps, g_max):
    for name, value in (("g", g), ("delay0", delay0), ("period", period), ("eps", eps)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ClosedFormError(f"{name} must be a positive number, not {value!r}")
    if g >= g_max:
        raise ClosedFormError(f"g must stay below {g_max:g} for the error to shrink every cycle")
    if delay0 >= 2 * period:
        raise ClosedFormError("the start delay must lie between 0 and 2T")


def _cycles_below(error, ratio, eps):
    """Least whole m with |ratio|^m * |error| < eps."""
    error, ratio = abs(error), abs(ratio)
    if error < eps:
        return 0
    if ratio == 0:
        return 1
    cycles = max(0, math.floor(math.log(eps / error) / math.log(ratio)))

    # correct the rounding of the logarithms
    while error * ratio ** cycles >= eps:
        cycles += 1
    while cycles > 0 and error * ratio ** (cycles - 1) < eps:
        cycles -= 1
    return cycles


def boundary_cycles(g, delay0, period):
    """Equation (14): cycles of constant output before the linear region, and the delay reached."""
    step = g * period
    if delay0 < period / 2:
        count = math.ceil((period / 2 - delay0) / step)
        return count, delay0 + count * step
    if delay0 > 3 * period / 2:
        count = math.ceil((delay0 - 3 * period / 2) / step)
        return count, delay0 - count * step
    return 0, delay0


def lock_cycles_det(g, delay0, period, eps):
    """Equations (12) to (14): dual-edge detector, least n with |delay[n] - T| < eps."""
    _check(g, delay0, period, eps, 0.5)
    count, delay = boundary_cycles(g, delay0, period)
    return count + _cycles_below(delay - period, 1 - 2 * g, eps)


def lock_cycles_set(g, delay0, period, eps):
    """Equation (15): single-edge detector, linear from 0 to 2T."""
    _check(g, delay0, period, eps, 1.0)
    return _cycles_below(delay0 - period, 1 - g, eps)


def det_from_set(g, delay0, period, n_set):
    """Equation (16): dual-edge cycles, as a real number, that match n_set single-edge cycles.

    The printed equation gives the cycles after n_B and writes n_B * T for n_B * g * T; this is the corrected form,
    with n_B added.
    """
    _check(g, delay0, period, 1.0, 0.5)
    if isinstance(n_set, bool) or not isinstance(n_set, (int, float)) or not math.isfinite(n_set) or n_set < 0:
        raise ClosedFormError(f"n_set must be a number of cycles, not {n_set!r}")
    count, delay = boundary_cycles(g, delay0, period)
    if delay == period:
        raise ClosedFormError("the constant part ends exactly at T, so the linear part has no error to shrink")
    linear = (n_set * math.log(1 - g) + math.log(abs(delay0 - period) / abs(delay - period))) / math.log(1 - 2 * g)
    return count + linear


def reduction_pct(n_set, n_det):
    """Lock-time reduction of the dual-edge detector against the single-edge one, in percent."""
    for name, value in (("n_set", n_set), ("n_det", n_det)):
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise ClosedFormError(f"{name} must be a whole number of cycles, not {value!r}")
    if n_set == 0:
        raise ClosedFormError("the single-edge loop starts locked, so there is no reduction to give")
    return 100.0 * (n_set - n_det) / n_set
