"""Sampled loop model"""

import bisect
import json
import math
import operator
from dataclasses import MISSING, dataclass, field, fields, replace
from pathlib import Path

from .closed_form import lock_cycles_det, lock_cycles_set, reduction_pct

LEVEL_KEYS = ("vth_hi", "vth_lo", "vth_lm", "vpre_s", "vpre_l", "vpre_m")
PRESET_KEYS = ("vpre_s", "vpre_l", "vpre_m")
OFFSET_KEYS = ("hi", "lo", "lm")
TAP_KEYS = ("tap2", "tap4")
LOCK_LIMIT = 15e-12

# The line's eight stages are alike, so tap2 and tap4 lie at 2/8 and 4/8 of the line's own delay.
LINE_STAGES = 8
TAP_SHARES = {"tap2": 2 / LINE_STAGES, "tap4": 4 / LINE_STAGES}

# Delay of obuf, the spine and the feedback receiver in the landed schematic. Block runs that don't
# measure the output path fall back on these, so their harm output is only as good as this figure.
OUTPUT_DELAY_FALLBACK = {"ff": 52e-12, "tt": 69e-12, "ss": 96e-12}

# Spine edges follow spine_en after two retiming flops, and gate_on is the same retimed enable.
SPINE_LATENCY = 2

# pd_release catches an enable raised after a rising ref edge on the next falling edge and is armed
# after the rising edge that follows. With trial low the PET is released on the next falling edge,
# so the first pair is at the rising edge one cycle later. With trial high it is released just after
# that rising edge, once that cycle's feedback edge has passed, so the first pair comes a cycle later
# still. The NET pair follows its PET pair by half a period in both modes.
RELEASE_CYCLES = {0: 2, 1: 3}

# sweeps of the bench helpers
GAIN_FREQUENCIES = [2.0e9 + 0.1e9 * step for step in range(13)]
PRESET_CYCLES = 8
ACQUIRE_CYCLES = 200
RELOCK_CYCLES = 64


class ModelError(ValueError):
    pass


def _finite(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{name} must be a finite number, not {value!r}")
    return float(value)


def _positive(name, value):
    value = _finite(name, value)
    if value <= 0:
        raise ModelError(f"{name} must be positive, not {value!r}")
    return value


def _ascending(name, values):
    if not isinstance(values, (list, tuple)) or len(values) < 2:
        raise ModelError(f"{name} must be a list of two numbers or more")
    values = [_finite(f"{name}[{index}]", value) for index, value in enumerate(values)]
    if any(right <= left for left, right in zip(values, values[1:])):
        raise ModelError(f"{name} must be strictly ascending")
    return values


def _interpolate(grid, values, x):
    """Linear in x between grid points, held at the ends."""
    if x <= grid[0]:
        return values[0]
    if x >= grid[-1]:
        return values[-1]
    index = bisect.bisect_right(grid, x) - 1
    share = (x - grid[index]) / (grid[index + 1] - grid[index])
    return values[index] + share * (values[index + 1] - values[index])


def _zero_crossing(errors, charges):
    """The error at which the charge changes sign, nearest to zero error."""
    found = []
    for index in range(len(errors) - 1):
        left, right = charges[index], charges[index + 1]
        if left == 0:
            found.append(errors[index])
        elif left * right < 0:
            share = left / (left - right)
            found.append(errors[index] + share * (errors[index + 1] - errors[index]))
    if charges[-1] == 0:
        found.append(errors[-1])
    if not found:
        raise ModelError("the detector-and-pump transfer never changes sign")
    return min(found, key=abs)


@dataclass
class BlockParams:
    corner: str
    temp: float
    vdd: float
    vctrl: list
    delay: list
    transfer_error: list
    transfer_charge: list
    transfer_band: int
    transfer_frequency: float
    transfer_vctrl: float
    i_up: list
    i_dn: list
    leakage: float
    c_lf: float
    levels: dict  # V
    comparator_offset: dict
    comparator_latency: float
    fine_window: float
    coarse_window: float
    preset_tau: float
    static_error: float
    output_delay: float = None
    tap_shares: dict = field(default=None)

    def __post_init__(self):
        self.check()

    def check(self):
        if not isinstance(self.corner, str) or not self.corner:
            raise ModelError("corner must be a name")
        self.temp = _finite("temp", self.temp)
        self.vdd = _positive("vdd", self.vdd)
        self.vctrl = _ascending("vctrl", self.vctrl)

        # line
        if not isinstance(self.delay, (list, tuple)) or not self.delay:
            raise ModelError("delay must hold one row a band")
        rows = []
        for band, row in enumerate(self.delay):
            if not isinstance(row, (list, tuple)) or len(row) != len(self.vctrl):
                raise ModelError(f"delay[{band}] must have one value for each of the {len(self.vctrl)} vctrl points")
            row = [math.nan if value is None else value for value in row]
            for index, value in enumerate(row):
                if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0 or value == math.inf:
                    raise ModelError(f"delay[{band}][{index}] must be a positive number or nan, not {value!r}")
            # A band with no point at all was not measured, because no search at this corner reaches it.
            finite = sum(1 for value in row if math.isfinite(value))
            if finite < 2 and (finite or band == 0):
                raise ModelError(f"delay[{band}] has fewer than two points with edges")
            rows.append([float(value) for value in row])
        self.delay = rows
        bands = len(rows)

        # detector and pump
        self.transfer_error = _ascending("transfer_error", self.transfer_error)
        if not isinstance(self.transfer_charge, (list, tuple)) or len(self.transfer_charge) != len(self.transfer_error):
            raise ModelError("transfer_charge must have one value for each transfer_error")
        self.transfer_charge = [_finite(f"transfer_charge[{index}]", value)
                                for index, value in enumerate(self.transfer_charge)]
        _zero_crossing(self.transfer_error, self.transfer_charge)
        if isinstance(self.transfer_band, bool) or not isinstance(self.transfer_band, int) \
                or not 0 <= self.transfer_band < bands:
            raise ModelError(f"transfer_band must be a band from 0 to {bands - 1}")
        self.transfer_frequency = _positive("transfer_frequency", self.transfer_frequency)
        self.transfer_vctrl = _finite("transfer_vctrl", self.transfer_vctrl)
        for name in ("i_up", "i_dn"):
            values = getattr(self, name)
            if not isinstance(values, (list, tuple)) or len(values) != bands:
                raise ModelError(f"{name} must have one current for each of the {bands} bands")
            setattr(self, name, [_positive(f"{name}[{band}]", value) for band, value in enumerate(values)])
        self.leakage = _finite("leakage", self.leakage)
        self.c_lf = _positive("c_lf", self.c_lf)

        # levels, comparators and windows
        for name, keys in (("levels", LEVEL_KEYS), ("comparator_offset", OFFSET_KEYS)):
            table = getattr(self, name)
            if not isinstance(table, dict) or set(table) != set(keys):
                raise ModelError(f"{name} must have exactly the keys {', '.join(keys)}")
            setattr(self, name, {key: _finite(f"{name}[{key}]", table[key]) for key in keys})
        if not 0 < self.levels["vth_lo"] < self.levels["vth_lm"] < self.levels["vth_hi"] < self.vdd:
            raise ModelError("levels must keep 0 < vth_lo < vth_lm < vth_hi < vdd, in volts")
        if not all(0 < self.levels[key] < self.vdd for key in PRESET_KEYS):
            raise ModelError("the preset levels must lie between 0 and vdd, in volts")
        self.comparator_latency = _finite("comparator_latency", self.comparator_latency)
        if self.comparator_latency < 0:
            raise ModelError("comparator_latency must not be negative")
        self.fine_window = _positive("fine_window", self.fine_window)
        self.coarse_window = _positive("coarse_window", self.coarse_window)
        if self.coarse_window < self.fine_window:
            raise ModelError("coarse_window must not be narrower than fine_window")
        self.preset_tau = _positive("preset_tau", self.preset_tau)
        self.static_error = _finite("static_error", self.static_error)

        # output path and line taps
        if self.output_delay is None:
            if self.corner not in OUTPUT_DELAY_FALLBACK:
                raise ModelError(f"output_delay is not given and corner {self.corner} has no fallback")
            self.output_delay = OUTPUT_DELAY_FALLBACK[self.corner]
        self.output_delay = _finite("output_delay", self.output_delay)
        if self.output_delay < 0:
            raise ModelError("output_delay must not be negative")
        if self.tap_shares is None:
            self.tap_shares = dict(TAP_SHARES)
        if not isinstance(self.tap_shares, dict) or set(self.tap_shares) != set(TAP_KEYS):
            raise ModelError(f"tap_shares must have exactly the keys {', '.join(TAP_KEYS)}")
        self.tap_shares = {key: _finite(f"tap_shares[{key}]", self.tap_shares[key]) for key in TAP_KEYS}
        if not all(0 < share < 1 for share in self.tap_shares.values()):
            raise ModelError("tap_shares must lie between 0 and 1 of the line's delay")

    @property
    def bands(self):
        return len(self.delay)

    def to_dict(self):
        data = {}
        for item in fields(self):
            value = getattr(self, item.name)
            if item.name == "delay":
                value = [[None if math.isnan(point) else point for point in row] for row in value]
            elif isinstance(value, list):
                value = list(value)
            elif isinstance(value, dict):
                value = dict(value)
            data[item.name] = value
        return data

    @classmethod
    def from_dict(cls, data):
        if not isinstance(data, dict):
            raise ModelError("block parameters must be a table")
        names = [item.name for item in fields(cls)]
        missing = [item.name for item in fields(cls)
                   if item.name not in data and item.default is MISSING and item.default_factory is MISSING]
        if missing:
            raise ModelError(f"block parameters lack {', '.join(missing)}")
        unknown = [name for name in data if name not in names]
        if unknown:
            raise ModelError(f"unknown block parameters {', '.join(unknown)}")
        return cls(**{name: data[name] for name in names if name in data})


def _resample(grid, values, new_grid):
    return [_interpolate(grid, values, x) for x in new_grid]


def _blend(low, high, weight):
    """Block parameters a share weight of the way from low to high."""
    if weight <= 0:
        return low
    if weight >= 1:
        return high

    def mix(a, b):
        return a + weight * (b - a)

    vctrl = sorted(set(low.vctrl) | set(high.vctrl))
    delay = [[mix(a, b) for a, b in zip(_resample(low.vctrl, row_low, vctrl), _resample(high.vctrl, row_high, vctrl))]
             for row_low, row_high in zip(low.delay, high.delay)]
    errors = sorted(set(low.transfer_error) | set(high.transfer_error))
    charges = [mix(a, b) for a, b in zip(_resample(low.transfer_error, low.transfer_charge, errors),
                                         _resample(high.transfer_error, high.transfer_charge, errors))]
    return BlockParams(
        corner=low.corner, temp=mix(low.temp, high.temp), vdd=mix(low.vdd, high.vdd),
        vctrl=vctrl, delay=delay, transfer_error=errors, transfer_charge=charges,
        transfer_band=low.transfer_band,
        transfer_frequency=mix(low.transfer_frequency, high.transfer_frequency),
        transfer_vctrl=mix(low.transfer_vctrl, high.transfer_vctrl),
        i_up=[mix(a, b) for a, b in zip(low.i_up, high.i_up)],
        i_dn=[mix(a, b) for a, b in zip(low.i_dn, high.i_dn)],
        leakage=mix(low.leakage, high.leakage), c_lf=mix(low.c_lf, high.c_lf),
        levels={key: mix(low.levels[key], high.levels[key]) for key in LEVEL_KEYS},
        comparator_offset={key: mix(low.comparator_offset[key], high.comparator_offset[key]) for key in OFFSET_KEYS},
        comparator_latency=mix(low.comparator_latency, high.comparator_latency),
        fine_window=mix(low.fine_window, high.fine_window),
        coarse_window=mix(low.coarse_window, high.coarse_window),
        preset_tau=mix(low.preset_tau, high.preset_tau),
        static_error=mix(low.static_error, high.static_error),
        output_delay=mix(low.output_delay, high.output_delay),
        tap_shares={key: mix(low.tap_shares[key], high.tap_shares[key]) for key in TAP_KEYS})


class CornerModel:
    def __init__(self, params_by_temp, corner_temp=None):
        if not isinstance(params_by_temp, dict) or not params_by_temp:
            raise ModelError("a corner model needs block parameters at one temperature or more")
        self.temps = sorted(_finite("temperature", temp) for temp in params_by_temp)
        if len(set(self.temps)) != len(self.temps):
            raise ModelError("two block parameter sets share a temperature")
        by_value = {float(temp): params for temp, params in params_by_temp.items()}
        self.params = [by_value[temp] for temp in self.temps]
        first = self.params[0]
        for temp, params in zip(self.temps, self.params):
            if not isinstance(params, BlockParams):
                raise ModelError(f"the parameters at {temp:g} C are not BlockParams")
            if abs(params.temp - temp) > 1e-9:
                raise ModelError(f"the parameters filed at {temp:g} C say {params.temp:g} C")
            if params.corner != first.corner or params.bands != first.bands \
                    or params.transfer_band != first.transfer_band:
                raise ModelError("every temperature must have the same corner, band count and transfer band")
        if corner_temp is None:
            corner_temp = self.temps[len(self.temps) // 2]
        self.corner_temp = _finite("corner_temp", corner_temp)
        self.corner = first.corner
        self.bands = first.bands

    def bracket(self, temp):
        """The indices of the measured temperatures around temp and the share toward the upper one."""
        temp = _finite("temp", temp)
        temps = self.temps
        if temp <= temps[0]:
            return 0, 0, 0.0
        if temp >= temps[-1]:
            return len(temps) - 1, len(temps) - 1, 0.0
        upper = bisect.bisect_right(temps, temp)
        lower = upper - 1
        return lower, upper, (temp - temps[lower]) / (temps[upper] - temps[lower])

    def at(self, temp):
        lower, upper, weight = self.bracket(temp)
        return _blend(self.params[lower], self.params[upper], weight)

    def to_dict(self):
        return {"corner": self.corner, "corner_temp": self.corner_temp,
                "params": [params.to_dict() for params in self.params]}

    @classmethod
    def from_dict(cls, data):
        if not isinstance(data, dict) or "params" not in data or not isinstance(data["params"], list):
            raise ModelError("a corner model file must hold a list of block parameters under 'params'")
        params = [BlockParams.from_dict(item) for item in data["params"]]
        return cls({item.temp: item for item in params}, corner_temp=data.get("corner_temp"))

    def to_json(self, path):
        Path(path).write_text(json.dumps(self.to_dict(), indent=1, allow_nan=False) + "\n")

    @classmethod
    def from_json(cls, path):
        try:
            data = json.loads(Path(path).read_text())
        except (OSError, ValueError) as error:
            raise ModelError(f"can't read the corner model {path}: {error}") from None
        return cls.from_dict(data)


@dataclass
class Outputs:
    win_hi: int
    win_lo: int
    in_fine: int
    in_coarse: int
    ref_ok: int
    error: float
    vctrl: float
    delay: float
    spine: int = 1
    harm: int = 0


class _Table:
    """One measured temperature, laid out for fast look-ups."""

    def __init__(self, params):
        self.params = params
        self.vctrl = params.vctrl
        self.delay = params.delay

        # Re-centre the transfer on the measured static error, so that the loop settles where the loop bench did.
        self.shift = params.static_error - _zero_crossing(params.transfer_error, params.transfer_charge)
        self.errors = params.transfer_error
        self.charges = params.transfer_charge
        reference = params.transfer_band
        self.up_scale = [current / params.i_up[reference] for current in params.i_up]
        self.dn_scale = [current / params.i_dn[reference] for current in params.i_dn]
        self.i_up = list(params.i_up)
        self.i_dn = list(params.i_dn)

        # scalars that the loop blends between temperatures
        self.scalars = {name: getattr(params, name) for name in (
            "vdd", "leakage", "c_lf", "fine_window", "coarse_window", "preset_tau", "comparator_latency",
            "static_error", "output_delay")}
        self.scalars.update(params.levels)
        self.scalars.update({"share_" + key: value for key, value in params.tap_shares.items()})
        self.scalars.update({"offset_" + key: value for key, value in params.comparator_offset.items()})

    def line(self, band, vctrl):
        return _interpolate(self.vctrl, self.delay[band], vctrl)

    def charge(self, band, error, period):
        """Detector-and-pump charge per reference cycle, both edges, at the error seen by the detector."""
        full_up = self.i_up[band] * period
        full_dn = self.i_dn[band] * period
        if error != error:
            return full_up
        x = error - self.shift
        half = period / 2
        if x >= half:
            return full_up
        if x <= -half:
            return -full_dn
        errors, charges = self.errors, self.charges
        if x > errors[-1]:
            end = charges[-1] * (self.up_scale[band] if charges[-1] > 0 else self.dn_scale[band])
            charge = end + (full_up - end) * (x - errors[-1]) / (half - errors[-1]) if errors[-1] < half else end
        elif x < errors[0]:
            end = charges[0] * (self.up_scale[band] if charges[0] > 0 else self.dn_scale[band])
            charge = end + (-full_dn - end) * (errors[0] - x) / (errors[0] + half) if errors[0] > -half else end
        else:
            charge = _interpolate(errors, charges, x)
            charge *= self.up_scale[band] if charge > 0 else self.dn_scale[band]
        return min(full_up, max(-full_dn, charge))


def tap_reads_high(delay, output_delay, share, period):
    """Whether a line tap reads high at a rising ref edge.

    The tap's edge left the line's input share * (delay - output_delay) before the sample, so the sampler
    sees ref as it was that long ago: high in the first half period after a rising edge.
    """
    if math.isnan(delay):
        return False
    back = share * (delay - output_delay)
    return (-back) % period < period / 2


def ideal_dual_edge(current):
    """Section 2.2's dual-edge characteristic, equations (7) and (9), as charge per cycle."""
    def characteristic(error, period, band):
        if math.isnan(error):
            return current * period
        return max(-current * period, min(current * period, 2 * current * error))
    return characteristic


def ideal_single_edge(current):
    """A single-edge detector, linear over a delay of 0 to 2T."""
    def characteristic(error, period, band):
        if math.isnan(error):
            return current * period
        return max(-current * period, min(current * period, current * error))
    return characteristic


class Loop:
    def __init__(self, model, frequency, temp, band=0, vctrl=None, split_edges=True, offset_sign=1,
                 characteristic=None, spine=True, fixed_pairing=False, instant_release=False):
        if not isinstance(model, CornerModel):
            raise ModelError("Loop needs a CornerModel")
        self.model = model
        self.frequency = _positive("frequency", frequency)
        self.period = 1 / self.frequency
        self.split_edges = bool(split_edges)
        if offset_sign not in (1, -1):
            raise ModelError("offset_sign is 1 (window narrowed) or -1 (widened)")
        self.offset_sign = offset_sign
        self.characteristic = characteristic
        self.fixed_pairing = bool(fixed_pairing)
        self.instant_release = bool(instant_release)
        self._tables = [_Table(params) for params in model.params]
        self.temp = None
        self._set_temp(temp)
        self.band = self._check_band(band)
        self.vctrl = self._scalar("vpre_s") if vctrl is None else _finite("vctrl", vctrl)

        # spine and detector state
        self._spine_history = [1 if spine else 0] * SPINE_LATENCY
        self._enabled = 0
        self._compare = False
        self._stopping = True
        self._pairing = None
        self._trial = 1
        self._fill_line(1 if spine else 0)
        self._last = None
        self._trial_input = 0
        self.cycle = 0

    def _fill_line(self, spine):
        """Edges already in the line at a steady vctrl, as (error, present)."""
        delay = self.line_delay(self.band, self.vctrl)
        self._launched = (delay, bool(spine))
        self._arriving = (delay - self.period, bool(spine))

    # temperature blend

    def _set_temp(self, temp):
        if type(temp) is float and temp == self.temp:
            return
        temp = _finite("temp", temp)
        if temp == self.temp:
            return
        self.temp = temp
        lower, upper, weight = self.model.bracket(temp)
        self._low, self._high, self._weight = self._tables[lower], self._tables[upper], weight
        low, high = self._low.scalars, self._high.scalars
        self._scalars = {key: value + weight * (high[key] - value) for key, value in low.items()}
        self._shares = [self._scalars["share_" + key] for key in TAP_KEYS]

    def _scalar(self, name):
        return self._scalars[name]

    def _check_band(self, band):
        try:
            number = operator.index(band)
        except TypeError:
            number = None
        if isinstance(band, bool) or number is None or not 0 <= number < self.model.bands:
            raise ModelError(f"band must be a whole number from 0 to {self.model.bands - 1}, not {band!r}")
        return number

    @property
    def comparator_latency(self):
        return self._scalar("comparator_latency")

    @property
    def params(self):
        return self.model.at(self.temp)

    def line_delay(self, band, vctrl):
        """Loop delay of a band at vctrl and the present temperature; nan where edges are lost."""
        table = self._low
        low = _interpolate(table.vctrl, table.delay[band], vctrl)
        weight = self._weight
        if weight == 0:
            return low
        table = self._high
        return low + weight * (_interpolate(table.vctrl, table.delay[band], vctrl) - low)

    def pump_charge(self, band, error):
        """Charge per reference cycle into vctrl at the error that the detector sees."""
        if self.characteristic is not None:
            return self.characteristic(error, self.period, band)
        period = self.period
        low = self._low.charge(band, error, period)
        weight = self._weight
        if weight == 0:
            return low
        return low + weight * (self._high.charge(band, error, period) - low)

    # one reference cycle

    def _pair(self, error):
        """Error of the edges that the detector pairs, offset by whole periods fixed at the first edge after release."""
        if self.fixed_pairing:
            return error
        if self._pairing is None:
            if math.isnan(error):
                return error
            high = 0.0 if self._trial else self.period / 2
            self._pairing = math.ceil((error - high) / self.period)
        return error - self._pairing * self.period

    def _slot(self, length, share, preset, pump_en, spine_now, kick):
        scalars = self._scalars
        vdd = scalars["vdd"]
        vctrl = self.vctrl
        band = self.band

        # correction of the edge that reaches the detector now
        edge = self._arriving
        self._arriving = None
        if edge is not None and edge[1] and self._compare and pump_en:
            error = self._pair(edge[0] - kick)
            if self.characteristic is None:
                period = self.period
                charge = self._low.charge(band, error, period)
                weight = self._weight
                if weight != 0:
                    charge = charge + weight * (self._high.charge(band, error, period) - charge)
            else:
                charge = self.characteristic(error, self.period, band)
            vctrl += share * charge / scalars["c_lf"]
        if not pump_en:
            vctrl += scalars["leakage"] * length / scalars["c_lf"]

        # preset settling
        if preset:
            target = scalars[preset]
            vctrl = target + (vctrl - target) * math.exp(-length / scalars["preset_tau"])
        vctrl = min(vdd, max(0.0, vctrl))
        self.vctrl = vctrl

        # edges in the line, as (error, present)
        table = self._low
        delay_now = _interpolate(table.vctrl, table.delay[band], vctrl)
        weight = self._weight
        if weight != 0:
            table = self._high
            delay_now = delay_now + weight * (_interpolate(table.vctrl, table.delay[band], vctrl) - delay_now)
        self._line_now = delay_now
        present = bool(spine_now)
        if self.split_edges:
            launched = self._launched
            self._launched = (delay_now, present)
            self._arriving = (0.5 * (launched[0] + delay_now) - self.period, launched[1])
        else:
            self._arriving = (delay_now - self.period, present)

    def step(self, band, pre_s, pre_l, pump_en, arm, trial, spine_en, temp=None, ref_present=True, phase_step=0.0,
             pre_m=0):
        """One reference cycle. A phase_step (s) makes the reference late from this cycle on, so the detector
        sees the edges that arrive in this cycle that much early, for this cycle only."""
        kick = phase_step if type(phase_step) is float and math.isfinite(phase_step) \
            else _finite("phase_step", phase_step)
        preset = None
        if pre_s or pre_l or pre_m:
            selects = [key for key, select in zip(PRESET_KEYS, (pre_s, pre_l, pre_m)) if select]
            if len(selects) > 1:
                raise ModelError(f"one preset at a time, not {' and '.join(selects)}")
            preset = selects[0]
        if temp is not None:
            self._set_temp(temp)
        self._trial_input = 1 if trial else 0
        if not ref_present:
            last = self._last or self._outputs(math.nan, 0)
            return replace(last, ref_ok=0, in_fine=0, in_coarse=0, harm=0)
        # A plain int in range is the usual band, so it skips the full check.
        self.band = band if type(band) is int and 0 <= band < self.model.bands else self._check_band(band)

        # spine gate and detector release
        spine_now = self._spine_history.pop(0)
        self._spine_history.append(1 if spine_en else 0)
        self._release(arm and spine_now, trial)

        # The rising pair at this cycle's ref edge is compared first, so its edge is the one reported.
        arriving = self._arriving
        if self.split_edges:
            self._slot(self.period / 2, 0.5, preset, pump_en, spine_now, kick)
            self._slot(self.period / 2, 0.5, preset, pump_en, spine_now, kick)
        else:
            self._slot(self.period, 1.0, preset, pump_en, spine_now, kick)
        self.cycle += 1
        self._last = self._outputs(arriving[0], spine_now, arriving[1], self._line_now)
        return self._last

    def _release(self, enable, trial):
        """Decide from pd_release's latches whether the detector compares the pairs of this cycle."""
        was_comparing = self._compare
        if enable:
            if not self._enabled:
                self._trial = 1 if trial else 0
            self._enabled += 1
            latency = 0 if self.instant_release else RELEASE_CYCLES[self._trial]
            self._compare = self._enabled > latency
        else:
            # A falling enable passes the same latches before the release cells reset, so the pairs of
            # this cycle still count.
            self._enabled = 0
            self._compare = was_comparing and not self._stopping
        self._stopping = not enable
        if self._compare and not was_comparing:
            self._pairing = None

    def _outputs(self, error, spine_now, present=None, line=None):
        scalars = self._scalars
        inward = self.offset_sign
        trip_hi = scalars["vth_hi"] - inward * abs(scalars["offset_hi"])
        if self._trial_input:
            trip_lo = scalars["vth_lm"] + inward * abs(scalars["offset_lm"])
        else:
            trip_lo = scalars["vth_lo"] + inward * abs(scalars["offset_lo"])
        # The lock detector samples fb at every ref edge, so it can't tell a harmonic from lock.
        seen = (spine_now if present is None else present) and not math.isnan(error)
        nearest = error - self.period * round(error / self.period) if seen else error

        # Its tap samplers read the line ahead of the spine gate, so harm needs no spine edge
        if line is None:
            line = self.line_delay(self.band, self.vctrl)
        harm = False
        output_delay, period = scalars["output_delay"], self.period
        for share in self._shares:
            if tap_reads_high(line, output_delay, share, period):
                harm = True
                break
        return Outputs(
            win_hi=int(self.vctrl > trip_hi), win_lo=int(self.vctrl < trip_lo),
            in_fine=int(seen and abs(nearest) < scalars["fine_window"]),
            in_coarse=int(seen and abs(nearest) < scalars["coarse_window"]),
            ref_ok=1, error=error, vctrl=self.vctrl, delay=error + self.period, spine=int(spine_now),
            harm=int(harm))

    def advance_hold(self, cycles, temp=None, spine_en=0):
        """Many reference cycles with the pump off and the detector disarmed: leakage only."""
        try:
            number = operator.index(cycles)
        except TypeError:
            number = 0
        if isinstance(cycles, bool) or number < 1:
            raise ModelError(f"cycles must be a whole number of one or more, not {cycles!r}")
        cycles = number
        if temp is not None:
            self._set_temp(temp)
        scalars = self._scalars
        self.vctrl = min(scalars["vdd"], max(0.0, self.vctrl + scalars["leakage"] * cycles * self.period
                                              / scalars["c_lf"]))
        self._enabled = 0
        self._compare = False
        self._stopping = True
        self._pairing = None
        self._spine_history = [1 if spine_en else 0] * SPINE_LATENCY
        self._fill_line(spine_en)
        self.cycle += cycles
        self._last = self._outputs(self._arriving[0], 1 if spine_en else 0)
        return self._last


# bench helpers

def settled_from(errors, limit=LOCK_LIMIT):
    """The first index from which every |error| stays below limit to the end, or None."""
    if not errors:
        raise ModelError("no cycles to judge")
    count = len(errors)
    for index in range(count - 1, -1, -1):
        error = errors[index]
        if math.isnan(error) or abs(error) >= limit:
            return index + 1 if index + 1 < count else None
    return 0


def lock_cycles(loop, preset_cycles=PRESET_CYCLES, cycles=ACQUIRE_CYCLES, limit=LOCK_LIMIT, trial=1):
    """Reference cycles from the sequencer's preset at the short-delay end to lock, or None if it never settles."""
    errors = []
    for _ in range(preset_cycles):
        errors.append(loop.step(loop.band, 1, 0, 0, 0, trial, 1).error)
    for _ in range(cycles):
        errors.append(loop.step(loop.band, 0, 0, 1, 1, trial, 1).error)
    return settled_from(errors, limit)


def band_for(model, frequency, temp=None, offset_sign=1):
    """The band that the search keeps, or None where every trial fails and cal_fail is set."""
    temp = model.corner_temp if temp is None else temp
    params = model.at(temp)
    period = 1 / _positive("frequency", frequency)
    target = period + params.static_error
    start = params.levels["vpre_s"]
    margin = params.levels["vth_lm"] + offset_sign * abs(params.comparator_offset["lm"])
    for band in range(params.bands):
        first = _interpolate(params.vctrl, params.delay[band], start)
        longest = _interpolate(params.vctrl, params.delay[band], margin)

        # A trial that starts above T pairs the wrong edges, pumps down and leaves as too fast.
        if first < period and longest >= target:
            return band
    return None


def lock_point(model, frequency, temp=None, band=None):
    """Band and vctrl at which the line gives T plus the static error, or (band, None) if the band can't reach it."""
    temp = model.corner_temp if temp is None else temp
    band = band_for(model, frequency, temp) if band is None else band
    if band is None:
        return None, None
    params = model.at(temp)
    target = 1 / _positive("frequency", frequency) + params.static_error
    grid, delays = params.vctrl, params.delay[band]
    for index in range(len(grid) - 1):
        left, right = delays[index], delays[index + 1]
        if not (math.isfinite(left) and math.isfinite(right)) or left == right:
            continue
        if min(left, right) <= target <= max(left, right):
            return band, grid[index] + (target - left) / (right - left) * (grid[index + 1] - grid[index])
    return band, None


def _segment_slopes(grid, values, low, high):
    """Absolute slopes of the segments of a curve that touch low to high."""
    slopes = []
    for index in range(len(grid) - 1):
        if grid[index + 1] < low or grid[index] > high:
            continue
        left, right = values[index], values[index + 1]
        if math.isfinite(left) and math.isfinite(right):
            slopes.append(abs((right - left) / (grid[index + 1] - grid[index])))
    return slopes


def _transfer_slope(params, band, frequency):
    """Largest incremental slope of the measured transfer within the linear range, scaled to the band."""
    half = 0.5 / frequency
    shift = params.static_error - _zero_crossing(params.transfer_error, params.transfer_charge)
    reference = params.transfer_band
    up = params.i_up[band] / params.i_up[reference]
    down = params.i_dn[band] / params.i_dn[reference]
    errors, charges = params.transfer_error, params.transfer_charge
    best = 0.0
    for index in range(len(errors) - 1):
        if errors[index + 1] + shift <= -half or errors[index] + shift >= half:
            continue
        slope = (charges[index + 1] - charges[index]) / (errors[index + 1] - errors[index])
        if charges[index] >= 0 and charges[index + 1] >= 0:
            scale = up
        elif charges[index] <= 0 and charges[index + 1] <= 0:
            scale = down
        else:
            scale = max(up, down)
        best = max(best, slope * scale)
    if best <= 0:
        raise ModelError("the measured transfer has no rising segment inside half a period")
    return best


def gain(model, band, frequency, vctrl, temp=None):
    """Loop gain g = K_vcdl * dQ/de / (2 C_LF), with the largest incremental slope of the transfer."""
    temp = model.corner_temp if temp is None else temp
    params = model.at(temp)
    if not 0 <= band < params.bands:
        raise ModelError(f"no band {band}")
    slopes = _segment_slopes(params.vctrl, params.delay[band], vctrl, vctrl)
    if not slopes:
        raise ModelError(f"band {band} has no delay slope at {vctrl:g} V")
    return max(slopes) * _transfer_slope(params, band, frequency) / (2 * params.c_lf)


def dual_edge_gain_max(model, frequencies=None):
    """Largest 2g over every measured band, 2.0 to 3.2 GHz, the measured temperatures and 0 V up to vth_hi."""
    frequencies = GAIN_FREQUENCIES if frequencies is None else frequencies
    temps = list(model.temps)
    temps += [(low + high) / 2 for low, high in zip(model.temps, model.temps[1:])]
    worst = 0.0
    for temp in temps:
        params = model.at(temp)
        top = params.levels["vth_hi"] + abs(params.comparator_offset["hi"])
        for band in range(params.bands):
            if not any(math.isfinite(value) for value in params.delay[band]):
                continue
            slopes = _segment_slopes(params.vctrl, params.delay[band], 0.0, top)
            if not slopes:
                raise ModelError(f"band {band} has no delay slope below vth_hi at {temp:g} C")
            for frequency in frequencies:
                worst = max(worst, 2 * max(slopes) * _transfer_slope(params, band, frequency) / (2 * params.c_lf))
    return worst


def relock_cycles(model, frequency, hold_s, temp=None, band=None, split_edges=True):
    """Reference cycles to |delay - T| < 15 ps after a hold, counted from the first spine edge after release."""
    temp = model.corner_temp if temp is None else temp
    band = band_for(model, frequency, temp) if band is None else band
    if band is None:
        raise ModelError(f"no band brackets {frequency / 1e9:g} GHz at {temp:g} C")
    loop = Loop(model, frequency, temp, band, split_edges=split_edges)
    if lock_cycles(loop) is None:
        raise ModelError(f"the loop does not lock at {frequency / 1e9:g} GHz before the hold")

    # pump and detector off first, then the spine gate
    loop.step(band, 0, 0, 0, 0, 0, 1)
    for _ in range(SPINE_LATENCY + 1):
        loop.step(band, 0, 0, 0, 0, 0, 0)
    cycles = round(_positive("hold_s", hold_s) * frequency)
    if cycles >= 1:
        outputs = loop.advance_hold(cycles, temp)

        # refresh a vctrl that has left the window, as the logic does before release
        if outputs.win_hi or outputs.win_lo:
            for _ in range(PRESET_CYCLES):
                loop.step(band, outputs.win_hi, outputs.win_lo, 0, 0, 0, 0)

    # release with trial low, counted from the first spine edge
    errors = []
    for _ in range(SPINE_LATENCY + RELOCK_CYCLES):
        outputs = loop.step(band, 0, 0, 1, 1, 0, 1)
        if outputs.spine:
            errors.append(outputs.error)
    return settled_from(errors)


def ideal_model(period, current=1e-4, c_lf=1e-12):
    """One band with a linear line from 2T at 0 V to 0 at 1 V, for the closed-form checks."""
    params = BlockParams(
        corner="ideal", temp=25.0, vdd=1.0, vctrl=[0.0, 1.0], delay=[[2 * period, 1e-18]],
        transfer_error=[-period / 2, period / 2], transfer_charge=[-current * period, current * period],
        transfer_band=0, transfer_frequency=1 / period, transfer_vctrl=0.5, i_up=[current], i_dn=[current],
        leakage=0.0, c_lf=c_lf,
        levels={"vth_hi": 0.9, "vth_lo": 0.1, "vth_lm": 0.2, "vpre_s": 0.8, "vpre_l": 0.2, "vpre_m": 0.5},
        comparator_offset={"hi": 0.0, "lo": 0.0, "lm": 0.0}, comparator_latency=0.0,
        fine_window=1e-12, coarse_window=2e-12, preset_tau=1e-9, static_error=0.0, output_delay=0.0)
    return CornerModel({25.0: params})


def ideal_lock_cycles(g, delay0_fraction, period, eps, dual_edge=True, limit_cycles=100000):
    """Cycles of the sampled loop on an ideal line, started at delay0_fraction * T, to |delay - T| < eps."""
    g = _positive("g", g)
    period = _positive("period", period)
    eps = _positive("eps", eps)
    if not 0 < delay0_fraction < 2:
        raise ModelError("the start delay must lie between 0 and 2T")
    model = ideal_model(period)
    params = model.params[0]
    line_gain = 2 * period
    current = g * params.c_lf / line_gain
    characteristic = ideal_dual_edge(current) if dual_edge else ideal_single_edge(current)
    loop = Loop(model, 1 / period, 25.0, 0, vctrl=1 - delay0_fraction / 2, split_edges=False,
                characteristic=characteristic, fixed_pairing=True, instant_release=True)
    for cycle in range(limit_cycles):
        if abs(loop.step(0, 0, 0, 1, 1, 1, 1).error) < eps:
            return cycle
    raise ModelError(f"the ideal loop did not settle within {limit_cycles} cycles")


def closed_form_points(g, delay0_fraction=0.3, frequency=3.2e9, eps=LOCK_LIMIT):
    """Difference in points between the ideal-line model's and the closed form's lock-time reduction."""
    period = 1 / _positive("frequency", frequency)
    delay0 = delay0_fraction * period
    closed = reduction_pct(lock_cycles_set(g, delay0, period, eps), lock_cycles_det(g, delay0, period, eps))
    single = ideal_lock_cycles(g, delay0_fraction, period, eps, dual_edge=False)
    dual = ideal_lock_cycles(g, delay0_fraction, period, eps, dual_edge=True)
    return abs(reduction_pct(single, dual) - closed)
