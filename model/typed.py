"""Corner model from datasheet figures"""

import math

from .deskew_model import LEVEL_KEYS, OFFSET_KEYS, BlockParams, CornerModel, ModelError

KEYS = ("corner", "vdd", "temp", "short_ps", "long_ps", "pump_ua", "leakage_na", "c_lf_pf", "levels",
        "comparator_offset_mv", "comparator_latency_ns", "fine_window_ps", "coarse_window_ps", "preset_tau_ns",
        "static_error_ps", "transfer_slope", "output_delay_ps", "tap_shares")

TRANSFER_BAND = 0
TRANSFER_FREQUENCY = 3.2e9
TRANSFER_SPAN = 250e-12
SHORTEST_DELAY = 1e-12


def _number(table, key):
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{key} must be a finite number, not {value!r}")
    return float(value)


def _per_band(name, values, bands):
    if not isinstance(values, (list, tuple)) or len(values) != bands:
        raise ModelError(f"{name} must have one value for each of the {bands} bands")
    for band, value in enumerate(values):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ModelError(f"{name}[{band}] must be a positive number, not {value!r}")
    return [float(value) for value in values]


def _by_temp(name, rows):
    if not isinstance(rows, dict) or not rows:
        raise ModelError(f"{name} must map each temperature to one delay a band")
    by_temp = {}
    for temp, values in rows.items():
        try:
            temp = float(temp)
        except (TypeError, ValueError):
            raise ModelError(f"{name} has a temperature {temp!r} that is not a number") from None
        if not math.isfinite(temp) or temp in by_temp:
            raise ModelError(f"{name} has a bad or repeated temperature {temp!r}")
        by_temp[temp] = values
    return by_temp


def _line(vdd, levels, short, long):
    """Delay through the short end at vpre_s and the long end at vth_lo, straight over 0 V to vdd."""
    low, high = levels["vth_lo"], levels["vpre_s"]
    slope = (long - short) / (high - low)
    grid = [0.0, low, high, vdd]
    delays = [long + slope * low, long, short, short - slope * (vdd - high)]
    return grid, [max(SHORTEST_DELAY, delay) for delay in delays]


def corner_from_table(table):
    if not isinstance(table, dict):
        raise ModelError("a typed corner must be a table")
    missing = [key for key in KEYS if key not in table]
    if missing:
        raise ModelError(f"the typed corner lacks {', '.join(missing)}")
    unknown = [key for key in table if key not in KEYS]
    if unknown:
        raise ModelError(f"unknown keys in the typed corner: {', '.join(map(str, unknown))}")

    # scalars
    vdd = _number(table, "vdd")
    corner_temp = _number(table, "temp")
    pump = [current * 1e-6 for current in _per_band("pump_ua", table["pump_ua"], len(table["pump_ua"]))]
    bands = len(pump)
    levels = table["levels"]
    if not isinstance(levels, dict) or set(levels) != set(LEVEL_KEYS):
        raise ModelError(f"levels must give exactly {', '.join(LEVEL_KEYS)} as shares of vdd")
    for key in LEVEL_KEYS:
        share = levels[key]
        if isinstance(share, bool) or not isinstance(share, (int, float)) or not 0 < share < 1:
            raise ModelError(f"levels[{key}] must be a share of vdd between 0 and 1, not {share!r}")
    levels = {key: share * vdd for key, share in levels.items()}
    if not levels["vth_lo"] < levels["vpre_s"]:
        raise ModelError("vpre_s must lie above vth_lo")
    offset = table["comparator_offset_mv"]
    if not isinstance(offset, dict):
        offset = {key: offset for key in OFFSET_KEYS}
    offset = {key: value * 1e-3 if isinstance(value, (int, float)) and not isinstance(value, bool) else value
              for key, value in offset.items()}
    slope = _number(table, "transfer_slope")
    if slope <= 0:
        raise ModelError("transfer_slope must be positive")

    # detector and pump, linear through zero at the typed slope
    current = pump[TRANSFER_BAND]
    transfer_error = [-TRANSFER_SPAN, 0.0, TRANSFER_SPAN]
    transfer_charge = [2 * slope * current * error for error in transfer_error]

    # one block parameter set for each typed temperature
    shorts, longs = _by_temp("short_ps", table["short_ps"]), _by_temp("long_ps", table["long_ps"])
    if set(shorts) != set(longs):
        raise ModelError("short_ps and long_ps must give the same temperatures")
    params = {}
    for temp in sorted(shorts):
        short = _per_band(f"short_ps at {temp:g} C", shorts[temp], bands)
        long = _per_band(f"long_ps at {temp:g} C", longs[temp], bands)
        grid, delay = None, []
        for band in range(bands):
            if long[band] <= short[band]:
                raise ModelError(f"band {band} at {temp:g} C: long_ps must exceed short_ps")
            grid, row = _line(vdd, levels, short[band] * 1e-12, long[band] * 1e-12)
            delay.append(row)
        params[temp] = BlockParams(
            corner=table["corner"], temp=temp, vdd=vdd, vctrl=grid, delay=delay,
            transfer_error=transfer_error, transfer_charge=transfer_charge, transfer_band=TRANSFER_BAND,
            transfer_frequency=TRANSFER_FREQUENCY,
            transfer_vctrl=(levels["vth_hi"] + levels["vth_lo"]) / 2,
            i_up=list(pump), i_dn=list(pump), leakage=_number(table, "leakage_na") * 1e-9,
            c_lf=_number(table, "c_lf_pf") * 1e-12, levels=levels, comparator_offset=offset,
            comparator_latency=_number(table, "comparator_latency_ns") * 1e-9,
            fine_window=_number(table, "fine_window_ps") * 1e-12,
            coarse_window=_number(table, "coarse_window_ps") * 1e-12,
            preset_tau=_number(table, "preset_tau_ns") * 1e-9,
            static_error=_number(table, "static_error_ps") * 1e-12,
            output_delay=_number(table, "output_delay_ps") * 1e-12, tap_shares=table["tap_shares"])
    if corner_temp not in params:
        raise ModelError(f"the corner's temperature {corner_temp:g} C has no delays")
    return CornerModel(params, corner_temp=corner_temp)
