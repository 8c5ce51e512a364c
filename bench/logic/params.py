"""Parameter sets of the logic bench"""

# Figures come from schematic runs of the model stage, `signoff sim signoff/deskew.toml model --corner C`
# with the 1.7 pF filter, each corner's blocks at 0 C and 105 C and, at tt, at 25 C too. The comparator trip
# points are the worst of 20 seeds at sigma_vt 15 mV. A figure that no run gives is derived from them by the
# rule written beside it, or marked as assumed.

# Shares of vdd from the bias divider (126k, 14k, 35k, 35k, 24.5k, 14k, 101.5k from vdd to vss), typed from
# the resistor ratios; the model stage at tt reads vth_lo at 203.0 mV at 0.7 V.
LEVELS = {"vth_hi": 0.64, "vpre_s": 0.60, "vpre_m": 0.50, "vpre_l": 0.40, "vth_lm": 0.33, "vth_lo": 0.29}

# Loop delay in ps at vpre_s (short end) and at vth_lo (long end), bands 0 to 4, model stage, tt, with the
# 1.7 pF filter. The model tunes no band past the one whose long end passes 500 ps, so bands 5 to 7 are
# extended by steps_beyond. The long ends were typed again at vth_lo = 0.29 vdd from the model stage runs
# `signoff sim signoff/deskew.toml model --corner C` made once the window's low end moved; the short ends
# are from the earlier runs, since the line and vpre_s did not change.
TT_SHORT = {
    0.0: [163.0, 200.7, 247.4, 292.3, 340.8],
    25.0: [166.3, 204.4, 251.8, 297.2, 346.3],
    105.0: [173.3, 211.7, 259.8, 305.8, 356.0],
}
TT_LONG = {
    0.0: [264.7, 348.5, 442.4, 531.7, 626.5],
    25.0: [268.2, 352.2, 446.8, 536.5, 631.8],
    105.0: [269.0, 350.1, 443.0, 530.9, 624.4],
}

# Model stage at ss, 0 and 105 C: bands 0 to 3 at the short end and 0 to 2 at the long end
SS_SHORT = {0.0: [241.9, 309.4, 390.7, 467.0], 105.0: [251.4, 317.5, 398.8, 475.3]}
SS_LONG = {0.0: [390.0, 531.9, 683.5], 105.0: [393.8, 531.1, 679.5]}

# Model stage at ff, 0 and 105 C, every band
FF_SHORT = {
    0.0: [115.3, 136.5, 163.7, 189.5, 218.2, 244.6, 273.0, 299.4],
    105.0: [124.3, 146.6, 175.3, 202.4, 232.7, 260.8, 290.7, 318.7],
}
FF_LONG = {
    0.0: [185.8, 235.4, 291.7, 345.0, 403.8, 457.9, 514.5, 568.5],
    105.0: [189.9, 238.6, 293.6, 346.6, 404.9, 458.1, 514.0, 569.0],
}

# Worst trip point minus threshold over 20 seeds (mV) and latency at 3 mV of overdrive (ns)
OFFSETS_MV = {
    "tt": {"hi": 8.12, "lo": -8.12, "lm": 8.50},
    "ss": {"hi": 8.13, "lo": -6.88, "lm": -7.25},
    "ff": {"hi": 9.37, "lo": -8.12, "lm": 8.50},
}
LATENCY_NS = {"tt": 0.0979, "ss": 0.1333, "ff": 0.0746}

# Model stage, tt, per temperature: pump current per band (mean of up and down, uA), leakage with the pump
# disabled (nA), preset settling tau (ns), settled static error (ps), and the detector-and-pump slope over
# twice the band's pump current, taken as the chord from -10 to +10 ps about the transfer's zero (band 1 at
# 3.2 GHz)
TT_PUMP_UA = {
    0.0: [264.9, 242.9, 220.9, 198.9, 176.9, 154.9, 132.8, 110.7],
    25.0: [288.6, 264.7, 240.7, 216.8, 192.8, 168.8, 144.7, 120.7],
    105.0: [363.9, 333.9, 303.8, 273.7, 243.5, 213.3, 183.1, 152.8],
}
# The leakage, preset settling and C_LF of every set come from the model stage's pump and preset decks
# (bench/blocks.py) run by hand with the middle preset driver on vctrl, at the corner and temperature. The
# driver adds 0.05 to 0.11 nA of leakage, and its preset from vth_lo is the slowest at tt and ff. The other
# figures were read before the driver was added.
TT_LEAKAGE_NA = {0.0: -0.519, 25.0: -0.539, 105.0: -1.059}
TT_PRESET_TAU_NS = {0.0: 0.571, 25.0: 0.591, 105.0: 0.652}
TT_STATIC_ERROR_PS = {0.0: -1.22, 25.0: -1.27, 105.0: -3.35}
TT_TRANSFER_SLOPE = {0.0: 0.951, 25.0: 0.964, 105.0: 0.955}

# Model stage, tt: C_LF from the preset run (pF) and the lock detector's windows (half widths, ps)
TT_C_LF_PF = 1.715
FINE_WINDOW_PS = 22.0
COARSE_WINDOW_PS = 56.0

# Model stage at ss, 105 C (transfer in band 0)
SS_FIGURES = {
    "pump_ua": [297.3, 272.8, 248.2, 223.6, 199.0, 174.3, 149.6, 124.9],
    "leakage_na": -0.993, "preset_tau_ns": 0.923, "static_error_ps": -0.66, "c_lf_pf": 1.969,
    "transfer_slope": 1.037, "fine_window_ps": 24.0, "coarse_window_ps": 66.0,
}

# Model stage at ff, 0 C (transfer in band 3)
FF_FIGURES = {
    "pump_ua": [321.3, 294.6, 267.9, 241.2, 214.5, 187.8, 161.0, 134.2],
    "leakage_na": -0.827, "preset_tau_ns": 0.373, "static_error_ps": -2.83, "c_lf_pf": 1.460,
    "transfer_slope": 0.938, "fine_window_ps": 20.0, "coarse_window_ps": 52.0,
}

# Delay of the output path (obuf, the 100 fF spine and the feedback receiver) in ps, from the landed
# schematic at each corner's own temperature, typed in for every temperature of the set. The taps sit at
# the line's share of the rest of the loop delay, up to the second and fourth of its eight alike stages.
OUTPUT_DELAY_PS = {"tt": 69.0, "ss": 96.0, "ff": 52.0}
TAP_SHARES = {"tap2": 2 / 8, "tap4": 4 / 8}

# Assumed output delay of the late-error set, below every measured coarse window
LATE_OUTPUT_DELAY_PS = 40.0

# Assumed line delay change with temperature of the drift set, per degree
DRIFT_COEFFICIENT = 2e-3
BANDS = 8


def steps_beyond(row, bands=BANDS):
    """The row extended to every band, each band past the measured ones stepping by the mean of the last
    two measured steps."""
    if len(row) < 3:
        raise ValueError("three measured bands are needed to extend")
    if len(row) > bands:
        raise ValueError(f"{len(row)} bands measured, more than the line's {bands}")
    step = (row[-1] - row[-3]) / 2
    if step <= 0:
        raise ValueError("the measured band ends must grow with the band")
    return list(row) + [round(row[-1] + step * count, 1) for count in range(1, bands - len(row) + 1)]


def extended(rows):
    return {temp: steps_beyond(row) for temp, row in rows.items()}


def tt_figures(temp):
    """The tt block figures at one measured temperature."""
    return {"pump_ua": list(TT_PUMP_UA[temp]), "leakage_na": TT_LEAKAGE_NA[temp],
            "preset_tau_ns": TT_PRESET_TAU_NS[temp], "static_error_ps": TT_STATIC_ERROR_PS[temp],
            "transfer_slope": TT_TRANSFER_SLOPE[temp], "c_lf_pf": TT_C_LF_PF, "fine_window_ps": FINE_WINDOW_PS,
            "coarse_window_ps": COARSE_WINDOW_PS}


def _table(corner, vdd, temp, shorts, longs, figures):
    table = {"corner": corner, "vdd": vdd, "temp": temp, "short_ps": shorts, "long_ps": longs,
             "levels": dict(LEVELS), "comparator_offset_mv": dict(OFFSETS_MV[corner]),
             "comparator_latency_ns": LATENCY_NS[corner], "output_delay_ps": OUTPUT_DELAY_PS[corner],
             "tap_shares": dict(TAP_SHARES)}
    table.update(figures)
    return table


def tt():
    return _table("tt", 0.7, 25.0, extended(TT_SHORT), extended(TT_LONG), tt_figures(25.0))


def ss():
    return _table("ss", 0.665, 105.0, extended(SS_SHORT), extended(SS_LONG), dict(SS_FIGURES))


def ff():
    return _table("ff", 0.735, 0.0, extended(FF_SHORT), extended(FF_LONG), dict(FF_FIGURES))


def tt_drift():
    # A stress set for drift tracking, not a corner. The measured long ends move by under 10 ps over 0 to
    # 105 C, so no ramp takes a locked loop across a band edge. This set scales every delay of the tt set by
    # an assumed 0.2% per degree about 25 C, which puts one band edge across a cooling ramp.
    table = tt()
    for key in ("short_ps", "long_ps"):
        table[key] = {temp: [round(delay * (1 + DRIFT_COEFFICIENT * (temp - 25.0)), 1) for delay in row]
                      for temp, row in table[key].items()}
    return table


def ss_rising():
    # The ss set with the leakage's sign reversed, so that a hold leaks toward the short-delay edge
    table = ss()
    table["leakage_na"] = -table["leakage_na"]
    return table


def ff_late():
    # The ff set with the output path's delay below the measured coarse window. The typed 52 ps equals ff's
    # 52 ps coarse window, which leaves no late error that lies inside the window and past the output delay.
    table = ff()
    table["output_delay_ps"] = LATE_OUTPUT_DELAY_PS
    return table


TABLES = {"tt": tt, "ss": ss, "ff": ff, "ss_rising": ss_rising, "tt_drift": tt_drift, "ff_late": ff_late}
