"""Typed-in parameter sets of the logic bench"""

# Every figure here is typed in from the datasheet, the README or the design review of the first closed loop,
# or derived from one of them by the rule written beside it. Figures marked "assumed" have no measurement yet and
# stand until the model bench measures them at each corner.

# Shares of vdd from the bias block's divider (126k, 17.5k, 49k, 10.5k, 7k, 140k from vdd to vss)
LEVELS = {"vth_hi": 224 / 350, "vpre_s": 206.5 / 350, "vpre_l": 157.5 / 350, "vth_lm": 147 / 350, "vth_lo": 140 / 350}

# Band k loads every stage with k unit capacitors, so delays grow by a fixed share of band 1's per band.
# The share of 12% per band at tt and ss is derived: it is the least that lets band 7 reach 10% past 500 ps at tt.
BAND_STEP = 0.12

# Assumed line delay change with temperature, +0.1% per degree, until the line is measured at 0 and 105 C
TEMP_COEFFICIENT = 1e-3

# tt, band 1: 238 ps at the short-delay preset and 330 ps at the long-delay edge (datasheet, block figures)
TT_BAND1 = (238.0, 330.0)

# Pump current per band: 281 uA in band 0, 257.9 uA in band 1, 118 uA in band 7 (datasheet, block figures);
# bands 2 to 6 are interpolated linearly between bands 1 and 7.
PUMP_UA = [281.0, 257.9] + [257.9 + (118.0 - 257.9) * (band - 1) / 6 for band in range(2, 7)] + [118.0]

TEMPS = (0.0, 105.0)


def _band_scale(band, step=BAND_STEP):
    return 1 + step * (band - 1)


def _by_temp(delays, corner_temp):
    """Delays per band at 0 C, the corner's temperature and 105 C, scaled by the assumed coefficient."""
    rows = {}
    for temp in sorted({*TEMPS, corner_temp}):
        scale = 1 + TEMP_COEFFICIENT * (temp - corner_temp)
        rows[temp] = [round(delay * scale, 3) for delay in delays]
    return rows


def _table(corner, vdd, temp, shorts, longs, c_lf_pf, static_error_ps):
    return {
        "corner": corner, "vdd": vdd, "temp": temp,
        "short_ps": _by_temp(shorts, temp), "long_ps": _by_temp(longs, temp),
        "pump_ua": list(PUMP_UA),

        # about 1 nA into vctrl with the pump disabled at ss, 105 C (design failures); a droop, so negative
        "leakage_na": -1.0,
        "c_lf_pf": c_lf_pf,
        "levels": dict(LEVELS),

        # trip within 0.3 mV of the threshold at tt, no mismatch (datasheet)
        "comparator_offset_mv": 0.3,

        # assumed: the clocked comparators decide well inside one clk_div period
        "comparator_latency_ns": 1.0,

        # lock windows at tt: fine +-17.5 ps, coarse +-47 ps (datasheet)
        "fine_window_ps": 17.5,
        "coarse_window_ps": 47.0,

        # assumed from the rule that a preset settles within one clk_div cycle (2.5 ns) at the fastest clock
        "preset_tau_ns": 0.5,

        # settled mean of delay - T with no mismatch (design review, L6)
        "static_error_ps": static_error_ps,

        # during acquisition the first loop matched the designed charge per picosecond (design review, L1)
        "transfer_slope": 1.0,
    }


def tt():
    shorts = [TT_BAND1[0] * _band_scale(band) for band in range(8)]
    longs = [TT_BAND1[1] * _band_scale(band) for band in range(8)]
    return _table("tt", 0.7, 25.0, shorts, longs, 1.0, 4.3)


def ss():
    # ss, 105 C: band 0 ends at 339 ps and band 1 starts at 359 ps at the short-delay preset (design review, V4).
    # Band 0's short end and band 1's long end keep tt's ratio of long to short end; bands 2 to 7 grow from band 1
    # by the band step.
    ratio = TT_BAND1[1] / TT_BAND1[0]
    shorts = [339.0 / ratio] + [359.0 * _band_scale(band) for band in range(1, 8)]
    longs = [339.0] + [359.0 * ratio * _band_scale(band) for band in range(1, 8)]
    return _table("ss", 0.665, 105.0, shorts, longs, 1.15, 6.4)


def ff():
    # ff, 0 C: band 3 locks at 3.2 GHz 10 mV above vth_lo (design review, L4), so band 3's long end lies about
    # 323 ps (312.5 ps plus 10 mV at tt's 0.61 ps/mV), and band 7 reaches 540 ps at its long end (design review,
    # L5). The band step is fitted to both, and the short ends keep tt's ratio of long to short end.
    step = (540.0 - 323.0) / (323.0 * 6 - 540.0 * 2)
    long_band1 = 323.0 / _band_scale(3, step)
    ratio = TT_BAND1[1] / TT_BAND1[0]
    longs = [long_band1 * _band_scale(band, step) for band in range(8)]
    shorts = [delay / ratio for delay in longs]
    return _table("ff", 0.735, 0.0, shorts, longs, 0.85, 3.5)


def ss_rising():
    # The ss set with the leakage's sign reversed, so that a hold leaks toward the short-delay edge
    table = ss()
    table["leakage_na"] = -table["leakage_na"]
    return table


TABLES = {"tt": tt, "ss": ss, "ff": ff, "ss_rising": ss_rising}
