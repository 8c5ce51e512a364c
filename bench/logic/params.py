"""Parameter sets of the logic bench"""

# Figures come from schematic runs, named beside each group:
#   model stage, tt: `.venv/bin/python bench/loop.py --stage model --corner tt`, run in build/loopbench/model_tt_final,
#   every block at 0, 25 and 105 C
#   range bench: `.venv/bin/python bench/range.py --corner CORNER --folder build/range/cli_CORNER`, band curves at
#   the corner's temperature and comparator trip points of 20 seeds at sigma_vt 15 mV
# A figure that no run gives is derived from them by the rule written beside it, or marked as assumed.

# Shares of vdd from the bias divider (126k, 14k, 70k, 14k, 14k, 112k from vdd to vss); the model stage at tt
# read 448.0, 420.0, 280.0, 252.0 and 224.0 mV at 0.7 V
LEVELS = {"vth_hi": 0.64, "vpre_s": 0.60, "vpre_l": 0.40, "vth_lm": 0.36, "vth_lo": 0.32}

# Loop delay in ps at vpre_s (short end) and at vth_lo (long end), bands 0 to 7, model stage, tt.
# None marks a point where the run lost edges (bands clocked at 2.0 GHz with a delay well past 600 ps).
TT_SHORT = {
    0.0: [198.1, 243.9, 293.4, 343.9, 394.9, 445.9, 496.9, 547.6],
    25.0: [202.3, 248.7, 298.8, 350.2, 402.0, 453.8, 505.6, 556.9],
    105.0: [210.9, 258.1, 309.1, 361.7, 415.1, 468.2, 521.0, 572.9],
}
TT_LONG = {
    0.0: [290.8, 373.0, 455.0, 542.6, 632.9, 718.5, None, None],
    25.0: [294.4, 376.8, 459.2, 547.3, 638.1, 725.3, None, None],
    105.0: [295.5, 375.8, 456.7, 542.9, 631.7, None, None, None],
}

# Range bench at ss, 105 C, bands 0 and 1 (the search stops at band 1, whose long end passes 500 ps)
SS_SHORT = [294.5, 375.5]
SS_LONG = [414.5, 554.5]

# Range bench at ff, 0 C, every band
FF_SHORT = [144.0, 169.7, 197.5, 226.2, 255.2, 284.6, 313.9, 343.2]
FF_LONG = [211.5, 259.6, 309.5, 360.2, 411.2, 462.2, 513.3, 564.0]

# Worst trip point minus threshold over 20 seeds (mV) and latency at 3 mV of overdrive (ns), from the model
# stage at tt and ss and from the range bench at ff
OFFSETS_MV = {
    "tt": {"hi": 8.12, "lo": -8.12, "lm": 8.50},
    "ss": {"hi": 8.1, "lo": -6.9, "lm": -7.3},
    "ff": {"hi": -9.77, "lo": -7.42, "lm": -7.80},
}
LATENCY_NS = {"tt": 0.0979, "ss": 0.1333, "ff": 0.0746}

# Model stage, tt, per temperature: pump current per band (mean of up and down, uA), leakage with the pump
# disabled (nA), preset settling tau (ns), settled static error (ps), and the detector-and-pump slope within
# +-10 ps of zero error over twice the band's pump current (transfer in band 1 at 3.2 GHz)
TT_PUMP_UA = {
    0.0: [264.9, 242.9, 220.9, 198.9, 176.9, 154.9, 132.8, 110.7],
    25.0: [288.6, 264.7, 240.7, 216.8, 192.8, 168.8, 144.7, 120.7],
    105.0: [363.9, 333.9, 303.8, 273.7, 243.5, 213.3, 183.1, 152.8],
}
# The pump, leakage, preset tau and C_LF figures of tt and ss are from the model stage of `signoff run
# signoff/deskew.toml` (build/signoff/deskew/spec/model/tt and ss), after the pump's sources were widened and
# the filter went to 1.75 pF. The static errors and slopes are from later model-stage runs, after the
# detector's pulse-ending devices were widened, with each slope taken as the chord from -10 to +10 ps about
# the transfer's zero.
TT_LEAKAGE_NA = {0.0: -0.472, 25.0: -0.492, 105.0: -0.952}
TT_PRESET_TAU_NS = {0.0: 0.544, 25.0: 0.566, 105.0: 0.655}
TT_STATIC_ERROR_PS = {0.0: -0.67, 25.0: -0.72, 105.0: -2.14}
TT_TRANSFER_SLOPE = {0.0: 0.968, 25.0: 0.976, 105.0: 0.979}

# Model stage, tt: C_LF from the preset run (pF) and the lock detector's windows (half widths, ps), the
# windows from a later model-stage run on the lock detector with MOS-loaded resistor stages
TT_C_LF_PF = 1.763
FINE_WINDOW_PS = 22.0
COARSE_WINDOW_PS = 56.0

# Model stage at ss, 105 C, from the same signoff run, with the windows from a later model-stage run on the
# lock detector with MOS-loaded resistor stages.
SS_FIGURES = {
    "pump_ua": [297.3, 272.8, 248.2, 223.6, 199.0, 174.3, 149.6, 124.9],
    "leakage_na": -0.897, "preset_tau_ns": 0.939, "static_error_ps": 0.55, "c_lf_pf": 2.025,
    "transfer_slope": 1.041, "fine_window_ps": 24.0, "coarse_window_ps": 66.0,
}

# Delay of the output path (obuf, the 100 fF spine and the feedback receiver) in ps, from the landed
# schematic at each corner's own temperature, typed in for every temperature of the set. The taps sit at
# the line's share of the rest of the loop delay, up to the second and fourth of its eight alike stages.
OUTPUT_DELAY_PS = {"tt": 69.0, "ss": 96.0, "ff": 52.0}
TAP_SHARES = {"tap2": 2 / 8, "tap4": 4 / 8}

# Capacitor scale of the ff corner, applied to tt's C_LF
CSCALE = {"ff": 0.85}

# Assumed line delay change with temperature of the drift set, per degree
DRIFT_COEFFICIENT = 1e-3


def fill_lost(rows, short):
    """Fill the points where edges were lost.

    Band k's delay steps from band k - 1 by the last measured step at that level, scaled by the ratio of
    the two steps at the short end, where every band was measured.
    """
    filled = list(rows)
    for band, delay in enumerate(filled):
        if delay is not None:
            continue
        if band < 2 or filled[band - 1] is None or filled[band - 2] is None:
            raise ValueError(f"band {band} can't be filled from the bands below it")
        last = filled[band - 1] - filled[band - 2]
        scale = (short[band] - short[band - 1]) / (short[band - 1] - short[band - 2])
        filled[band] = round(filled[band - 1] + last * scale, 1)
    return filled


def extend_bands(measured, shape):
    """Bands past the measured ones, with the band steps of shape scaled to the first measured step."""
    if len(measured) < 2:
        raise ValueError("two measured bands are needed to extend")
    step = measured[1] - measured[0]
    base = shape[1] - shape[0]
    return list(measured) + [round(measured[1] + step * (shape[band] - shape[1]) / base, 1)
                             for band in range(len(measured), len(shape))]


def tt_delays():
    """Short and long ends of every band at 0, 25 and 105 C, the lost points filled."""
    shorts = {temp: list(row) for temp, row in TT_SHORT.items()}
    longs = {temp: fill_lost(TT_LONG[temp], TT_SHORT[temp]) for temp in TT_LONG}
    return shorts, longs


def move_temperature(delays, source, target):
    """Delays at the target temperature, with tt's measured ratio per band between the two temperatures."""
    shorts, longs = tt_delays()
    ratios = {"short": (shorts[target], shorts[source]), "long": (longs[target], longs[source])}
    return {end: [round(delay * after / before, 1) for delay, after, before in zip(delays[end], *ratios[end])]
            for end in delays}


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
    shorts, longs = tt_delays()
    return _table("tt", 0.7, 25.0, shorts, longs, tt_figures(25.0))


def ss():
    # Bands 2 to 7 take tt's band steps at 105 C scaled to ss's step from band 0 to 1, and 0 C takes tt's
    # ratio of 0 C to 105 C.
    shorts, longs = tt_delays()
    hot = {"short": extend_bands(SS_SHORT, shorts[105.0]), "long": extend_bands(SS_LONG, longs[105.0])}
    cold = move_temperature(hot, 105.0, 0.0)
    figures = dict(SS_FIGURES)
    return _table("ss", 0.665, 105.0, {0.0: cold["short"], 105.0: hot["short"]},
                  {0.0: cold["long"], 105.0: hot["long"]}, figures)


def ff():
    # 105 C takes tt's ratio of 105 C to 0 C. The pump, leakage, tau, static error, slope and windows are
    # tt's at 0 C, assumed for ff until the model stage runs there.
    cold = {"short": list(FF_SHORT), "long": list(FF_LONG)}
    hot = move_temperature(cold, 0.0, 105.0)
    figures = dict(tt_figures(0.0), c_lf_pf=round(TT_C_LF_PF * CSCALE["ff"], 3))
    return _table("ff", 0.735, 0.0, {0.0: cold["short"], 105.0: hot["short"]},
                  {0.0: cold["long"], 105.0: hot["long"]}, figures)


def tt_drift():
    # A stress set for drift tracking, not a corner. The measured long ends move by less than 5 ps over 0 to
    # 105 C, so no ramp takes a locked loop across a band edge. This set scales every delay of the tt set by
    # an assumed 0.1% per degree about 25 C, which puts one band edge across a cooling ramp.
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


TABLES = {"tt": tt, "ss": ss, "ff": ff, "ss_rising": ss_rising, "tt_drift": tt_drift}
