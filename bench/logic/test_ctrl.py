"""Controller tests around the loop model"""

import json
import logging
import math
import os
import sys
from collections import deque
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from model.deskew_model import CornerModel, Loop  # noqa: E402

STATES = ["WAIT", "TRIAL_PRESET", "TRIAL", "ACQ_PRESET", "ACQUIRE", "TRACK", "STEP_PRESET", "HOLD_STOP", "HOLD",
          "HOLD_PRESET", "FAIL"]
OUTPUTS = ["band", "pre_s", "pre_l", "pre_m", "pump_en", "arm", "trial", "spine_en", "lock", "cal_fail"]
REFERENCE_CYCLES = 8
HOLD_CHUNK = 256
LOCK_ERROR = 15e-12
BIAS_WAIT = 4000
LOCK_N_MAX = 128
START_LIMIT = BIAS_WAIT + 1500
ADDR_STATUS, ADDR_BAND, ADDR_OVERRIDE, ADDR_LOCK_N, ADDR_LOCK_M = range(5)
ADDR_COMMAND = 6
OVERRIDE_ENABLE = 0x8
LOG = logging.getLogger("cocotb.deskew")


class Harness:
    """deskew_ctrl in Icarus closed around the sampled loop, one clk_div cycle per eight reference cycles."""

    def __init__(self, dut, model, frequency, temp):
        self.dut = dut
        self.model = model
        self.frequency = frequency
        self.period = 1 / frequency
        self.temp = temp
        self.loop = Loop(model, frequency, temp)
        self.clock_fs = 2 * round(REFERENCE_CYCLES / frequency * 0.5e15)
        params = model.at(temp)
        self.depth = 1 + int(params.comparator_latency * frequency / REFERENCE_CYCLES)
        self.decisions = deque([(0, 0)] * self.depth)
        self.clock = None
        self.cycle = 0
        self.ref_present = True
        self.force_window = None
        self.ramp = None
        self.records = []
        self.keep = True
        self.errors = []
        self.trace_errors = False
        self.trial_starts = []
        self.last = None
        self.last_peak = 0.0
        self.previous = None

    # Drive and read the pins
    def drive(self, **values):
        for name, value in values.items():
            getattr(self.dut, name).value = int(value)

    def read(self):
        out = {name: int(getattr(self.dut, name).value) for name in OUTPUTS}
        out["state"] = int(self.dut.state.value)
        return out

    def temperature(self):
        return self.ramp(self.cycle) if self.ramp else self.temp

    async def start_clock(self):
        self.clock = Clock(self.dut.clk, self.clock_fs, unit="fs")
        self.clock.start(start_high=False)
        await FallingEdge(self.dut.clk)

    def stop_clock(self):
        self.clock.stop()
        self.clock = None

    async def reset(self):
        """Reset with the loop powered and the reference present, then release."""
        self.drive(gate_req=0, win_hi=0, win_lo=0, in_fine=0, in_coarse=0, harm=0, ref_ok=1, reg_addr=0,
                   reg_wdata=0, reg_we=0, rst_n=0)
        await Timer(1, unit="ns")
        await self.start_clock()
        await self.run(4)
        self.drive(rst_n=1)

    async def reset_and_settle(self):
        """Reset, then wait out the two cycles of the reset synchroniser so that register writes take."""
        await self.reset()
        await self.run(4)

    def apply_window(self, decision):
        self.decisions.append(decision)
        hi, lo = self.decisions.popleft()
        if self.force_window is not None:
            hi, lo = self.force_window
        self.drive(win_hi=hi, win_lo=lo)

    # One clk_div cycle: the logic's outputs held over eight reference cycles of the model
    async def step(self):
        out = self.read()
        temp = self.temperature()
        armed_now = out["arm"] and not (self.previous or {}).get("arm", 0)
        peak = 0.0
        first = None
        harm_seen = 0
        for _ in range(REFERENCE_CYCLES):
            result = self.loop.step(out["band"], out["pre_s"], out["pre_l"], out["pump_en"], out["arm"], out["trial"],
                                    out["spine_en"], temp=temp, ref_present=self.ref_present, pre_m=out["pre_m"])
            if first is None:
                first = result
            if out["spine_en"] and math.isfinite(result.error):
                peak = max(peak, abs(result.error))
            harm_seen |= result.harm
            if self.trace_errors:
                self.errors.append(result.error)
        if armed_now and out["trial"]:
            self.trial_starts.append((out["band"], first.delay))
        self.apply_window((int(result.win_hi), int(result.win_lo)))
        self.drive(in_fine=result.in_fine, in_coarse=result.in_coarse, harm=result.harm, ref_ok=result.ref_ok)
        self.last = result
        self.last_peak = peak
        self.record(out, result, peak, temp, harm_seen)
        self.previous = out
        self.cycle += 1
        await Timer(self.clock_fs, unit="fs")

    def record(self, out, result, peak, temp, harm_seen=0):
        if self.keep:
            entry = dict(out)
            entry.update(cycle=self.cycle, error=result.error, peak=peak, vctrl=result.vctrl, delay=result.delay,
                         temp=temp, gate=int(self.dut.gate_req.value), win_hi=int(self.dut.win_hi.value),
                         win_lo=int(self.dut.win_lo.value), harm=result.harm, harm_seen=harm_seen)
            self.records.append(entry)

    def static_hold(self, out):
        return (not out["pump_en"] and not out["arm"] and not out["pre_s"] and not out["pre_l"] and not out["pre_m"]
                and not out["spine_en"] and out["state"] == STATES.index("HOLD") and self.force_window is None
                and all(decision == (0, 0) for decision in self.decisions) and self.ref_present)

    async def run(self, cycles, bulk=False):
        """Run clk_div cycles; a quiet hold is advanced in chunks with the leakage only."""
        while cycles > 0:
            out = self.read()
            if bulk and self.static_hold(out):
                chunk = min(cycles, HOLD_CHUNK)
                temp = self.temperature()
                self.loop.advance_hold(REFERENCE_CYCLES * chunk - 1, temp=temp)
                result = self.loop.step(out["band"], 0, 0, 0, 0, out["trial"], 0, temp=temp)
                decision = (int(result.win_hi), int(result.win_lo))
                self.decisions = deque([decision] * self.depth)
                self.drive(win_hi=decision[0], win_lo=decision[1], in_fine=result.in_fine,
                           in_coarse=result.in_coarse, harm=result.harm, ref_ok=result.ref_ok)
                self.last = result
                self.record(out, result, 0.0, temp, result.harm)
                self.previous = out
                self.cycle += chunk
                cycles -= chunk
                await Timer(self.clock_fs * chunk, unit="fs")
            else:
                await self.step()
                cycles -= 1

    async def run_until(self, condition, limit):
        """Run until condition(outputs) holds at a clk_div cycle; returns the cycles taken, or None."""
        for taken in range(limit):
            if condition(self.read()):
                return taken
            await self.step()
        return None

    async def write(self, address, data):
        self.drive(reg_addr=address, reg_wdata=data, reg_we=1)
        await self.step()
        self.drive(reg_we=0, reg_addr=ADDR_STATUS)

    async def read_register(self, address):
        self.drive(reg_addr=address)
        await Timer(1, unit="ps")
        value = int(self.dut.reg_rdata.value)
        self.drive(reg_addr=ADDR_STATUS)
        return value

    # Figures of the band and the window
    def level(self, name, temp=None):
        """A bias level in volts."""
        params = self.model.at(self.temp if temp is None else temp)
        return params.levels[name]

    def band_range(self, band, temp=None):
        """Shortest and longest loop delay of a band inside the window, at the comparators' thresholds."""
        params = self.model.at(self.temp if temp is None else temp)
        grid = params.vctrl
        delays = params.delay[band]
        low, high = self.level("vth_lo", temp), self.level("vth_hi", temp)
        inside = [delay for volt, delay in zip(grid, delays) if low <= volt <= high and math.isfinite(delay)]
        inside += [interpolate(grid, delays, low), interpolate(grid, delays, high)]
        return min(inside), max(inside)


def interpolate(grid, values, x):
    for index in range(len(grid) - 1):
        if grid[index] <= x <= grid[index + 1]:
            share = (x - grid[index]) / (grid[index + 1] - grid[index])
            return values[index] + share * (values[index + 1] - values[index])
    raise ValueError(f"{x} lies outside the grid")


class Result:
    """Checks and figures of one case, written as JSON for the logic bench."""

    def __init__(self, name):
        self.name = name
        self.checks = []
        self.figures = {}

    def check(self, name, passed, detail=""):
        self.checks.append({"name": name, "passed": bool(passed), "detail": detail})
        LOG.info("%s %s %s", "pass" if passed else "FAIL", name, detail)

    def figure(self, name, value):
        self.figures[name] = value
        LOG.info("%s = %s", name, value)

    @property
    def passed(self):
        return bool(self.checks) and all(check["passed"] for check in self.checks)

    def save(self, extra=None, path=None):
        data = {"case": self.name, "passed": self.passed, "checks": self.checks, "figures": self.figures}
        data.update(extra or {})
        Path(path or os.environ["DESKEW_RESULT"]).write_text(json.dumps(data, indent=1))
        assert self.passed, f"{self.name}: " + "; ".join(
            f"{check['name']} {check['detail']}" for check in self.checks if not check["passed"])


def load_model():
    path = os.environ.get("DESKEW_PARAMS")
    if not path:
        raise RuntimeError("DESKEW_PARAMS is not set")
    return CornerModel.from_json(Path(path))


def env_float(name, default=None):
    value = os.environ.get(name)
    if value is None:
        if default is None:
            raise RuntimeError(f"{name} is not set")
        return default
    return float(value)


def state_of(name):
    return STATES.index(name)


def visited_states(records):
    return {STATES[record["state"]] for record in records}


async def cold_start(harness, limit=START_LIMIT, override=None):
    """Reset and run the sequencer to lock or to cal_fail; returns the cycle of either, or None.

    With an override band the search is skipped and the acquisition runs on that band.
    """
    harness.trace_errors = True
    await harness.reset()
    if override is not None:
        await harness.run(4)
        await harness.write(ADDR_OVERRIDE, OVERRIDE_ENABLE | override)
    return await harness.run_until(lambda out: out["lock"] or out["cal_fail"], limit)


async def hand_samples(harness, fine, coarse, cycles, harm=0):
    """Drive the lock detector's samples by hand for some clk_div cycles, with the loop model out of the way;
    returns lock after each cycle."""
    flags = []
    for _ in range(cycles):
        harness.drive(in_fine=fine, in_coarse=coarse, harm=harm, win_hi=0, win_lo=0)
        await Timer(harness.clock_fs, unit="fs")
        flags.append(int(harness.dut.lock.value))
    return flags


async def restart_clock(harness):
    """Start clk_div again on its own, at a falling edge, for hand-driven samples."""
    harness.clock = Clock(harness.dut.clk, harness.clock_fs, unit="fs")
    harness.clock.start(start_high=False)
    await FallingEdge(harness.dut.clk)


def settle_index(errors):
    """Index from which every error is finite and under 15 ps, or None if the last one is not."""
    settled = len(errors)
    while settled > 0 and math.isfinite(errors[settled - 1]) and abs(errors[settled - 1]) < LOCK_ERROR:
        settled -= 1
    return settled if settled < len(errors) else None


def acquisition_cycles(harness):
    """Reference cycles from the start of the acquisition preset until |delay - T| stays under 15 ps up to lock."""
    records = harness.records
    starts = [record["cycle"] for record in records if STATES[record["state"]] == "ACQ_PRESET"]
    locks = [record["cycle"] for record in records if record["lock"]]
    if harness.read()["lock"]:
        locks.append(harness.cycle)
    if not starts or not locks:
        return None
    first = starts[0] * REFERENCE_CYCLES
    last = max(locks[0] * REFERENCE_CYCLES, first + 32)
    return settle_index(harness.errors[first:last])


def check_search(result, harness):
    """Checks shared by every search that should lock: trials below T, band brackets T, settled error."""
    period = harness.period
    late = [(band, delay) for band, delay in harness.trial_starts if not delay < period]
    result.check("every_trial_starts_below_T", not late and harness.trial_starts,
                 f"trials (band, delay ps) {[(b, round(d * 1e12, 1)) for b, d in harness.trial_starts]}, "
                 f"T {period * 1e12:.1f} ps")
    out = harness.read()
    shortest, longest = harness.band_range(out["band"])
    result.check("band_brackets_T", shortest <= period <= longest,
                 f"band {out['band']} covers {shortest * 1e12:.1f} to {longest * 1e12:.1f} ps, T {period * 1e12:.1f} ps")
    result.figure("band", out["band"])
    cycles = acquisition_cycles(harness)
    result.figure("acquisition_cycles", cycles)
    result.check("acquisition_settles", cycles is not None, "reference cycles from the acquisition preset")


async def settled_error(harness, cycles=32):
    """Largest |delay - T| over the next clk_div cycles, and whether any band step happened."""
    band = harness.read()["band"]
    peak = 0.0
    steps = 0
    for _ in range(cycles):
        await harness.step()
        record = harness.records[-1]
        peak = max(peak, record["peak"])
        steps += record["band"] != band
        band = record["band"]
    return peak, steps


# Cold start at one frequency
@cocotb.test()
async def test_cold_start(dut):
    frequency = env_float("DESKEW_FREQUENCY")
    result = Result(f"cold_start_{frequency / 1e9:.1f}GHz")
    harness = Harness(dut, load_model(), frequency, env_float("DESKEW_TEMP", 25.0))
    taken = await cold_start(harness)
    out = harness.read()
    result.figure("cycles_to_lock_flag", taken)
    result.check("lock_asserted", taken is not None and out["lock"] == 1, f"after {taken} clk_div cycles")
    result.check("no_cal_fail", out["cal_fail"] == 0)
    check_search(result, harness)
    peak, steps = await settled_error(harness)
    result.check("trial_low_in_lock", harness.read()["trial"] == 0)
    result.figure("settled_error_ps", round(peak * 1e12, 2))
    result.check("settled_within_15ps", peak < LOCK_ERROR, f"{peak * 1e12:.2f} ps")
    result.check("no_band_step_after_lock", steps == 0, f"{steps} steps")
    result.save()


# Calibration that can't succeed
@cocotb.test()
async def test_cal_fail(dut):
    model = load_model()
    temp = env_float("DESKEW_TEMP", 25.0)
    override = os.environ.get("DESKEW_OVERRIDE_BAND")
    override = None if override is None else int(override)
    multiple = int(env_float("DESKEW_HARMONIC", 0.0))
    if multiple:
        frequency = harmonic_frequency(model, override, multiple, temp)
        result = Result(f"cal_fail_{multiple}T_band_{override}")
        result.figure("frequency_ghz", round(frequency / 1e9, 4))
    else:
        frequency = env_float("DESKEW_FREQUENCY")
        result = Result(f"cal_fail_{frequency / 1e9:.2f}GHz")
    harness = Harness(dut, model, frequency, temp)
    taken = await cold_start(harness, override=override)
    result.figure("cycles_to_cal_fail", taken)
    await harness.run(200)
    out = harness.read()
    result.figure("trials", [(band, round(delay * 1e12, 1)) for band, delay in harness.trial_starts])
    result.figure("state", STATES[out["state"]].lower())
    if override is not None:
        visited = visited_states(harness.records)
        result.check("override_skips_search", "TRIAL" not in visited and "ACQUIRE" in visited,
                     f"states {sorted(visited)}")
    if multiple:
        failed = next((index for index, record in enumerate(harness.records) if record["cal_fail"]), None)
        before = harness.records[failed - 1] if failed else None
        result.check("failed_from_acquire", before is not None and STATES[before["state"]] == "ACQUIRE",
                     f"state before cal_fail {STATES[before['state']] if before else None}")
        delay = before["delay"] if before else math.nan
        result.figure("delay_over_T", round(delay / harness.period, 3))
        result.check(f"acquired_at_{multiple}T", abs(delay - multiple * harness.period) < LOCK_ERROR * 2,
                     f"delay {delay * 1e12:.1f} ps, {multiple}T {multiple * harness.period * 1e12:.1f} ps")
    result.check("cal_fail_set", out["cal_fail"] == 1)
    result.check("no_lock", not any(record["lock"] for record in harness.records))
    result.check("loop_held", out["pump_en"] == 0 and out["arm"] == 0 and out["pre_s"] == 0 and out["pre_l"] == 0
                 and out["pre_m"] == 0, f"pump_en {out['pump_en']} arm {out['arm']}")
    result.check("stays_failed", all(record["cal_fail"] for record in harness.records[-200:]))
    result.save()


def harmonic_frequency(model, band, multiple, temp):
    """A frequency whose multiple of T lies midway between the band's preset and its trial margin."""
    params = model.at(temp)
    start = interpolate(params.vctrl, params.delay[band], params.levels["vpre_s"])
    margin = interpolate(params.vctrl, params.delay[band],
                         params.levels["vth_lm"] + abs(params.comparator_offset["lm"]))
    return multiple * 2 / (start + margin)


# Search with a trial that starts below T/2
@cocotb.test()
async def test_search_below_half_period(dut):
    frequency = env_float("DESKEW_FREQUENCY")
    result = Result("search_below_half_period")
    harness = Harness(dut, load_model(), frequency, env_float("DESKEW_TEMP", 25.0))
    taken = await cold_start(harness)
    out = harness.read()
    below = [delay for band, delay in harness.trial_starts if delay < harness.period / 2]
    result.check("a_trial_starts_below_half_T", bool(below),
                 f"first trial at {harness.trial_starts[0][1] * 1e12:.1f} ps, T/2 {harness.period * 0.5e12:.1f} ps"
                 if harness.trial_starts else "no trial")
    result.check("lock_asserted", taken is not None and out["lock"] == 1)
    result.check("no_cal_fail", out["cal_fail"] == 0)
    check_search(result, harness)
    peak, _ = await settled_error(harness)
    result.check("settled_within_15ps", peak < LOCK_ERROR, f"{peak * 1e12:.2f} ps")
    result.save()


# Search near a band boundary
@cocotb.test()
async def test_search_band_boundary(dut):
    model = load_model()
    temp = env_float("DESKEW_TEMP", 25.0)
    band = int(env_float("DESKEW_BAND", 0.0))
    offset = env_float("DESKEW_OFFSET_PS") * 1e-12
    # The edge is the lower comparator's worst trip point in trial mode, which the model places inward of vth_lm.
    # The loop settles the static error late, so the band's lock point reaches it that much earlier.
    params = model.at(temp)
    trip = params.levels["vth_lm"] + abs(params.comparator_offset["lm"])
    edge = interpolate(params.vctrl, params.delay[band], trip) - params.static_error
    frequency = 1 / (edge + offset)
    result = Result(f"search_band_boundary_{offset * 1e12:+.0f}ps")
    result.figure("frequency_ghz", round(frequency / 1e9, 4))
    harness = Harness(dut, model, frequency, temp)
    taken = await cold_start(harness)
    out = harness.read()
    result.check("lock_asserted", taken is not None and out["lock"] == 1)
    result.check("no_cal_fail", out["cal_fail"] == 0)
    check_search(result, harness)
    peak, steps = await settled_error(harness)
    result.check("settled_within_15ps", peak < LOCK_ERROR, f"{peak * 1e12:.2f} ps")
    result.check("no_band_step_after_lock", steps == 0, f"{steps} steps")
    result.save()


# Reference absent at start, then present
@cocotb.test()
async def test_reference_absent_at_start(dut):
    frequency = env_float("DESKEW_FREQUENCY")
    result = Result("reference_absent_at_start")
    harness = Harness(dut, load_model(), frequency, env_float("DESKEW_TEMP", 25.0))
    harness.ref_present = False
    harness.drive(gate_req=0, win_hi=0, win_lo=0, in_fine=0, in_coarse=0, harm=0, ref_ok=0, reg_addr=0,
                  reg_wdata=0, reg_we=0, rst_n=0)
    dut.clk.value = 0
    await Timer(100, unit="ns")
    harness.drive(rst_n=1)
    await Timer(2, unit="us")
    out = harness.read()
    result.check("held_without_reference",
                 out["lock"] == 0 and out["pump_en"] == 0 and out["arm"] == 0 and out["spine_en"] == 0
                 and out["pre_s"] == 0 and out["pre_l"] == 0 and out["pre_m"] == 0, str(out))
    harness.ref_present = True
    harness.drive(ref_ok=1)
    harness.trace_errors = True
    await harness.start_clock()
    taken = await harness.run_until(lambda out: out["lock"] or out["cal_fail"], START_LIMIT)
    out = harness.read()
    result.check("locks_once_reference_arrives", taken is not None and out["lock"] == 1, f"after {taken} cycles")
    result.check("no_cal_fail", out["cal_fail"] == 0)
    result.save()


# Reference lost while locked, then back
@cocotb.test()
async def test_reference_lost(dut):
    frequency = env_float("DESKEW_FREQUENCY")
    result = Result("reference_lost_while_locked")
    harness = Harness(dut, load_model(), frequency, env_float("DESKEW_TEMP", 25.0))
    taken = await cold_start(harness)
    result.check("locked_before_loss", taken is not None and harness.read()["lock"] == 1)
    await harness.run(16)

    # Stop the reference; clk_div stops with it
    harness.stop_clock()
    harness.ref_present = False
    lost = harness.loop.step(0, 0, 0, 0, 0, 0, 0, ref_present=False)
    harness.drive(ref_ok=lost.ref_ok)
    await Timer(1, unit="ns")
    result.check("ref_ok_low_from_model", lost.ref_ok == 0)
    result.check("lock_cleared_without_clock", int(dut.lock.value) == 0)
    await Timer(1, unit="us")
    result.check("lock_stays_clear", int(dut.lock.value) == 0)

    # Bring it back and relock from the sequencer
    harness.ref_present = True
    harness.records.clear()
    harness.errors.clear()
    harness.trial_starts.clear()
    await harness.start_clock()
    taken = await harness.run_until(lambda out: out["lock"] or out["cal_fail"], START_LIMIT)
    result.check("sequencer_restarted", "WAIT" in visited_states(harness.records)
                 and "TRIAL" in visited_states(harness.records))
    result.check("relocked", taken is not None and harness.read()["lock"] == 1, f"after {taken} cycles")
    result.save()


def check_hold_order(result, records, label="hold"):
    """At every hold the pump and arm fall a cycle before spine_en, and at every release spine_en and arm rise
    together with trial low."""
    entries = releases = 0
    for before, after in zip(records, records[1:]):
        if before["spine_en"] and not after["spine_en"]:
            entries += 1
            result.check(f"{label}_{entries}_pump_first",
                         before["pump_en"] == 0 and before["arm"] == 0 and STATES[before["state"]] == "HOLD_STOP",
                         f"before the gate closes: pump_en {before['pump_en']} arm {before['arm']}")
        if not before["spine_en"] and after["spine_en"] and STATES[before["state"]] in ("HOLD", "HOLD_PRESET"):
            releases += 1
            result.check(f"{label}_release_{releases}_together", after["arm"] == 1 and after["trial"] == 0
                         and after["pump_en"] == 1, f"arm {after['arm']} trial {after['trial']}")
    return entries, releases


async def hold_case(dut, name, hold_s):
    frequency = env_float("DESKEW_FREQUENCY")
    temp = env_float("DESKEW_TEMP", 25.0)
    result = Result(name)
    harness = Harness(dut, load_model(), frequency, temp)
    taken = await cold_start(harness)
    result.check("locked_before_hold", taken is not None and harness.read()["lock"] == 1)
    await harness.run(16)
    harness.trace_errors = False
    band = harness.read()["band"]
    start = len(harness.records)

    # Hold
    harness.drive(gate_req=1)
    hold_cycles = round(hold_s * frequency / REFERENCE_CYCLES)
    await harness.run(hold_cycles, bulk=True)
    at_release = harness.last.vctrl
    harness.drive(gate_req=0)
    await harness.run_until(lambda out: out["spine_en"] == 1, 16)

    # Relock from the release edge
    harness.errors = []
    harness.trace_errors = True
    await harness.run(24)
    records = harness.records[start:]
    entries, releases = check_hold_order(result, records)
    result.check("one_hold_and_one_release", entries == 1 and releases == 1, f"{entries} holds, {releases} releases")
    refreshes = sum(1 for before, after in zip(records, records[1:])
                    if STATES[after["state"]] == "HOLD_PRESET" and STATES[before["state"]] == "HOLD")
    result.figure("refresh_presets", refreshes)
    result.figure("vctrl_at_release_mv", round(at_release * 1e3, 1))
    low, high = harness.level("vth_lo"), harness.level("vth_hi")
    result.check("vctrl_inside_window_at_release", low < at_release < high,
                 f"{at_release * 1e3:.1f} mV, window {low * 1e3:.1f} to {high * 1e3:.1f} mV")
    relock = settle_index(harness.errors)
    result.figure("relock_reference_cycles", relock)
    result.check("relocked_within_15ps", relock is not None and relock <= 16,
                 f"reference cycles from the release edge until |delay - T| stays under 15 ps: {relock}")
    out = harness.read()
    result.check("lock_flag_held", all(record["lock"] for record in records), "lock through hold and release")
    result.check("band_kept", out["band"] == band, f"band {band} before, {out['band']} after")
    result.check("no_cal_fail", out["cal_fail"] == 0)
    return result, refreshes


# Short hold with the leakage
@cocotb.test()
async def test_hold_short(dut):
    result, _ = await hold_case(dut, "hold_10us", env_float("DESKEW_HOLD_US", 10.0) * 1e-6)
    result.save()


# Long hold: the window comparators refresh vctrl
@cocotb.test()
async def test_hold_long(dut):
    result, refreshes = await hold_case(dut, "hold_1ms", env_float("DESKEW_HOLD_US", 1000.0) * 1e-6)
    result.check("refresh_in_hold", refreshes >= 1, f"{refreshes} presets in hold")
    result.save()


# Release of the gate
@cocotb.test()
async def test_gate_release(dut):
    frequency = env_float("DESKEW_FREQUENCY")
    result = Result("gate_release")
    harness = Harness(dut, load_model(), frequency, env_float("DESKEW_TEMP", 25.0))
    taken = await cold_start(harness)
    result.check("locked_before_hold", taken is not None)
    harness.trace_errors = False
    start = len(harness.records)
    for hold_cycles in (1, 3, 40):
        harness.drive(gate_req=1)
        await harness.run_until(lambda out: out["spine_en"] == 0, 32)
        await harness.run(hold_cycles)
        harness.drive(gate_req=0)
        await harness.run_until(lambda out: out["spine_en"] == 1, 16)
        await harness.run(12)
    records = harness.records[start:]
    entries, releases = check_hold_order(result, records)
    result.check("three_holds", entries == 3 and releases == 3, f"{entries} holds, {releases} releases")
    early = [record["cycle"] for record in records if record["arm"] and not record["spine_en"]]
    result.check("never_armed_with_spine_gated", not early, f"cycles {early[:5]}")
    result.check("lock_flag_held", all(record["lock"] for record in records))
    peak = max(record["peak"] for record in records[-8:])
    result.check("settled_after_release", peak < LOCK_ERROR, f"{peak * 1e12:.2f} ps")
    result.save()


# gate_req raised in every sequencer state
@cocotb.test()
async def test_gate_every_state(dut):
    frequency = env_float("DESKEW_FREQUENCY")
    fail_frequency = env_float("DESKEW_FAIL_FREQUENCY")
    result = Result("gate_in_every_state")
    model = load_model()
    temp = env_float("DESKEW_TEMP", 25.0)
    for target in STATES:
        harness = Harness(dut, model, fail_frequency if target == "FAIL" else frequency, temp)
        harness.trace_errors = True
        await harness.reset()

        # Reach the state; the hold states are reached through a request raised in TRACK
        reached = True
        if target in ("TRACK", "STEP_PRESET", "HOLD_STOP", "HOLD", "HOLD_PRESET"):
            reached = await harness.run_until(lambda out: out["state"] == state_of("TRACK"), START_LIMIT) is not None
            await harness.run(8)
        if target == "STEP_PRESET":
            harness.force_window = (0, 1)
        if target in ("HOLD_STOP", "HOLD", "HOLD_PRESET"):
            harness.drive(gate_req=1)
        if target == "HOLD_PRESET":
            await harness.run_until(lambda out: out["state"] == state_of("HOLD"), 32)
            await harness.run(4)
            harness.force_window = (0, 1)
        start = len(harness.records)
        found = reached and await harness.run_until(lambda out: out["state"] == state_of(target), START_LIMIT) is not None
        harness.force_window = None
        if not found:
            result.check(f"{target}_reached", False, "state never reached")
            harness.stop_clock()
            continue

        # Raise the request, or drop it in the hold states, and run to lock again
        if target == "FAIL":
            harness.drive(gate_req=1)
            await harness.run(40)
            harness.drive(gate_req=0)
            await harness.run(8)
            records = harness.records[start:]
            gated = {record["spine_en"] for record in records[-40:-8]}
            out = harness.read()
            result.check("FAIL_gates_spine", gated == {0} and out["spine_en"] == 1 and out["cal_fail"] == 1,
                         f"spine_en while requested {gated}, after {out['spine_en']}")
            harness.stop_clock()
            continue
        if target in ("HOLD_STOP", "HOLD", "HOLD_PRESET"):
            await harness.run(0 if target == "HOLD_STOP" else 6)
            harness.drive(gate_req=0)
        else:
            harness.drive(gate_req=1)
            await harness.run_until(lambda out: out["state"] == state_of("HOLD"), START_LIMIT)
            await harness.run(40)
            harness.drive(gate_req=0)
        await harness.run_until(lambda out: out["state"] == state_of("TRACK") and out["spine_en"], START_LIMIT)
        await harness.run_until(lambda out: out["lock"], START_LIMIT)
        await harness.run(24)

        records = harness.records[start:]
        entries, releases = check_hold_order(result, records, target)
        hold_from = [STATES[before["state"]] for before, after in zip(records, records[1:])
                     if STATES[after["state"]] == "HOLD_STOP" and STATES[before["state"]] != "HOLD_STOP"]
        result.check(f"{target}_hold_only_from_track", all(state == "TRACK" for state in hold_from),
                     f"hold entered from {hold_from}")
        result.check(f"{target}_one_hold_and_release", releases == 1 and entries == (
            0 if target == "HOLD_PRESET" else 1), f"{entries} holds entered, {releases} releases")
        if target not in ("TRACK", "HOLD_STOP", "HOLD", "HOLD_PRESET"):
            first_track = next((index for index, record in enumerate(records) if STATES[record["state"]] == "TRACK"),
                               len(records))
            early = [STATES[record["state"]] for record in records[:first_track]
                     if STATES[record["state"]] in ("HOLD_STOP", "HOLD", "HOLD_PRESET")
                     or (not record["spine_en"] and STATES[record["state"]] != "WAIT")]
            result.check(f"{target}_deferred", first_track < len(records) and not early,
                         f"hold states or a closed gate before TRACK: {early[:3]}")
        out = harness.read()
        result.check(f"{target}_relocks", out["lock"] == 1 and out["cal_fail"] == 0,
                     f"lock {out['lock']} cal_fail {out['cal_fail']}")
        shortest, longest = harness.band_range(out["band"])
        result.check(f"{target}_band_brackets_T", shortest <= harness.period <= longest, f"band {out['band']}")
        harness.stop_clock()
    result.save()


# Exactly one band step per window crossing
@cocotb.test()
async def test_one_step_per_crossing(dut):
    frequency = env_float("DESKEW_FREQUENCY")
    start_temp = env_float("DESKEW_TEMP_START")
    end_temp = env_float("DESKEW_TEMP_END")
    ramp_us = env_float("DESKEW_RAMP_US", 20.0)
    override = os.environ.get("DESKEW_OVERRIDE_BAND")
    override = None if override is None else int(override)
    result = Result("one_step_per_crossing" if override is None else "drift_with_override")
    harness = Harness(dut, load_model(), frequency, start_temp)
    taken = await cold_start(harness, override=override)
    result.check("locked_before_ramp", taken is not None and harness.read()["lock"] == 1)
    if override is not None:
        visited = visited_states(harness.records)
        result.check("override_skips_search", "TRIAL" not in visited and harness.read()["band"] == override,
                     f"states {sorted(visited)}, band {harness.read()['band']}")
    harness.trace_errors = False
    band_start = harness.read()["band"]
    cycles = round(ramp_us * 1e-6 * frequency / REFERENCE_CYCLES)
    origin = harness.cycle
    harness.ramp = lambda cycle: start_temp + (end_temp - start_temp) * min(1.0, (cycle - origin) / cycles)
    start = len(harness.records)
    await harness.run(cycles + 64)
    records = harness.records[start:]
    steps = [(before["band"], after["band"], after["cycle"]) for before, after in zip(records, records[1:])
             if before["band"] != after["band"]]
    band_end = harness.read()["band"]
    expected = expected_crossings(harness, band_start, start_temp, end_temp)
    result.figure("band_steps", len(steps))
    result.figure("expected_crossings", expected)
    result.check("steps_of_one_band", all(abs(a - b) == 1 for a, b, _ in steps), f"steps {steps}")
    result.check("one_step_per_crossing", len(steps) == expected and expected >= 1,
                 f"{len(steps)} steps for {expected} crossings, band {band_start} to {band_end}")
    directions = {b - a for a, b, _ in steps}
    result.check("no_hunting", len(directions) <= 1, f"directions {directions}")
    shortest, longest = harness.band_range(band_end, end_temp)
    result.check("final_band_brackets_T", shortest <= harness.period <= longest, f"band {band_end}")
    peak = max(record["peak"] for record in records)
    result.figure("peak_ui", round(peak / harness.period, 3))
    result.check("peak_below_quarter_ui", peak < 0.25 * harness.period, f"{peak / harness.period:.3f} UI")
    result.check("lock_held", all(record["lock"] for record in records))
    result.save()


def expected_crossings(harness, band, start_temp, end_temp, samples=200):
    """Band steps that drift tracking needs as T leaves the current band's window through the ramp."""
    crossings = 0
    for index in range(samples + 1):
        temp = start_temp + (end_temp - start_temp) * index / samples
        shortest, longest = harness.band_range(band, temp)
        if harness.period > longest and band < 7:
            band += 1
            crossings += 1
        elif harness.period < shortest and band > 0:
            band -= 1
            crossings += 1
    return crossings


# Band step sequence at the short-delay edge, with the comparator held high
@cocotb.test()
async def test_step_sequence(dut):
    frequency = env_float("DESKEW_FREQUENCY")
    result = Result("step_sequence_short_edge")
    harness = Harness(dut, load_model(), frequency, env_float("DESKEW_TEMP", 25.0))
    taken = await cold_start(harness)
    result.check("locked_before_step", taken is not None and harness.read()["lock"] == 1)
    await harness.run(16)
    band = harness.read()["band"]
    result.check("room_for_two_steps", band >= 2, f"band {band}")

    # Hold win_hi for longer than the blanking, then let the loop find its band again
    start = len(harness.records)
    harness.force_window = (1, 0)
    await harness.run(10)
    harness.force_window = None
    forced = harness.records[start:]
    await harness.run(96)

    steps = [index for index in range(1, len(forced)) if forced[index]["band"] != forced[index - 1]["band"]]
    result.check("one_step_while_held_high", len(steps) == 1, f"steps at forced cycles {steps}")
    if steps:
        at, after = forced[steps[0]], forced[min(steps[0] + 1, len(forced) - 1)]
        result.check("one_band_faster", at["band"] == band - 1, f"band {band} to {at['band']}")
        result.check("band_and_middle_preset_together", at["pre_m"] == 1 and at["pre_s"] == 0 and at["pre_l"] == 0,
                     f"pre_m {at['pre_m']} pre_s {at['pre_s']} pre_l {at['pre_l']} in the step cycle")
        result.check("pump_held_and_disarmed_in_preset", at["pump_en"] == 0 and at["arm"] == 0,
                     f"pump_en {at['pump_en']} arm {at['arm']}")
        result.check("rearmed_with_trial_low", after["pre_m"] == 0 and after["arm"] == 1 and after["pump_en"] == 1
                     and after["trial"] == 0, f"next cycle: pre_m {after['pre_m']} arm {after['arm']} "
                                              f"trial {after['trial']}")
    out = harness.read()
    shortest, longest = harness.band_range(out["band"])
    result.check("back_in_a_band_that_brackets_T", out["lock"] == 1 and shortest <= harness.period <= longest,
                 f"band {out['band']} lock {out['lock']}")

    # A comparator stuck high steps on after the blanking and the outside count, never faster
    start = len(harness.records)
    harness.force_window = (1, 0)
    await harness.run(40)
    harness.force_window = None
    stuck = harness.records[start:]
    cycles = [stuck[index]["cycle"] for index in range(1, len(stuck)) if stuck[index]["band"] != stuck[index - 1]["band"]]
    gaps = [later - earlier for earlier, later in zip(cycles, cycles[1:])]
    result.figure("cycles_between_steps_when_stuck", gaps)
    result.check("stuck_high_steps_on_slowly", len(cycles) >= 2 and min(gaps) >= 12, f"steps at cycles {cycles}")
    await harness.run(160)
    out = harness.read()
    shortest, longest = harness.band_range(out["band"])
    result.figure("final_band", out["band"])
    result.check("walks_back_to_a_band_that_brackets_T", out["lock"] == 1 and shortest <= harness.period <= longest,
                 f"band {out['band']} lock {out['lock']}")
    result.save()


# Lock point margin after the search
@cocotb.test()
async def test_lock_margin(dut):
    frequency = env_float("DESKEW_FREQUENCY")
    result = Result("lock_point_margin")
    model = load_model()
    temp = env_float("DESKEW_TEMP", 25.0)
    harness = Harness(dut, model, frequency, temp)
    taken = await cold_start(harness)
    out = harness.read()
    result.check("lock_asserted", taken is not None and out["lock"] == 1)
    check_search(result, harness)
    await harness.run(64)
    vctrl = [record["vctrl"] for record in harness.records[-32:]]
    margin = harness.level("vth_lm") - harness.level("vth_lo")
    low_room = min(vctrl) - harness.level("vth_lo")
    high_room = harness.level("vth_hi") - max(vctrl)
    result.figure("margin_mv", round(margin * 1e3, 2))
    result.figure("room_to_vth_lo_mv", round(low_room * 1e3, 2))
    result.figure("room_to_vth_hi_mv", round(high_room * 1e3, 2))
    offset = model.at(temp).comparator_offset
    result.check("lock_point_above_margin", low_room >= margin - abs(offset.get("lm", 0.0)),
                 f"{low_room * 1e3:.1f} mV above vth_lo, margin {margin * 1e3:.1f} mV")
    result.check("lock_point_below_vth_hi", high_room > abs(offset.get("hi", 0.0)), f"{high_room * 1e3:.1f} mV")
    steps = sum(before["band"] != after["band"] for before, after in zip(harness.records, harness.records[1:])
                if before["lock"])
    result.check("no_step_in_lock", steps == 0, f"{steps} steps")
    result.save()


# Register block
@cocotb.test()
async def test_registers(dut):
    frequency = env_float("DESKEW_FREQUENCY")
    result = Result("register_access")
    harness = Harness(dut, load_model(), frequency, env_float("DESKEW_TEMP", 25.0))
    await harness.reset_and_settle()
    defaults = {ADDR_OVERRIDE: 0, ADDR_LOCK_N: 4, ADDR_LOCK_M: 4}
    for address, value in defaults.items():
        read = await harness.read_register(address)
        result.check(f"default_{address}", read == value, f"read {read:#04x}, expected {value:#04x}")
    for address, value in ((ADDR_LOCK_N, 0x5A), (ADDR_LOCK_M, 0xA5), (ADDR_OVERRIDE, 0x0D)):
        await harness.write(address, value)
        read = await harness.read_register(address)
        result.check(f"write_read_{address}", read == value, f"read {read:#04x}, wrote {value:#04x}")
    for address in [5] + list(range(7, 16)) + [ADDR_COMMAND]:
        read = await harness.read_register(address)
        result.check(f"reserved_{address}_reads_zero", read == 0, f"read {read:#04x}")

    # Override the band, restart and skip the search
    await harness.write(ADDR_LOCK_N, 4)
    await harness.write(ADDR_LOCK_M, 4)
    harness.trace_errors = True
    await harness.write(ADDR_OVERRIDE, OVERRIDE_ENABLE | 2)
    await harness.write(ADDR_COMMAND, 1)
    harness.records.clear()
    taken = await harness.run_until(lambda out: out["lock"] or out["cal_fail"], START_LIMIT)
    await harness.run(2)
    visited = visited_states(harness.records)
    band = await harness.read_register(ADDR_BAND)
    status = await harness.read_register(ADDR_STATUS)
    result.check("override_skips_search", "TRIAL" not in visited and "ACQUIRE" in visited, f"states {sorted(visited)}")
    result.check("override_band_read_back", band == 2, f"band register {band}")
    result.check("status_shows_lock", taken is not None and status & 1 == 1 and status >> 4 == state_of("TRACK"),
                 f"status {status:#04x}")
    wait_cycles = sum(1 for record in harness.records if STATES[record["state"]] == "WAIT")
    # The first record still shows the state before the restart took effect
    result.figure("bias_wait_cycles", wait_cycles)
    result.check("bias_wait_length", BIAS_WAIT <= wait_cycles <= BIAS_WAIT + 1,
                 f"{wait_cycles} cycles in WAIT, {BIAS_WAIT} expected")
    result.save()


# Lock counts N and M with the lock detector's samples driven directly
@cocotb.test()
async def test_lock_counts(dut):
    frequency = env_float("DESKEW_FREQUENCY")
    result = Result("lock_counts")
    harness = Harness(dut, load_model(), frequency, env_float("DESKEW_TEMP", 25.0))
    await harness.reset_and_settle()
    await harness.write(ADDR_LOCK_N, 6)
    await harness.write(ADDR_LOCK_M, 3)
    await harness.write(ADDR_OVERRIDE, OVERRIDE_ENABLE | 1)
    await harness.write(ADDR_COMMAND, 1)
    found = await harness.run_until(lambda out: out["state"] == state_of("ACQUIRE"), START_LIMIT)
    result.check("acquire_reached", found is not None)
    harness.stop_clock()

    # Drive the samples by hand, one per clk_div cycle
    def sample(fine, coarse, cycles):
        return hand_samples(harness, fine, coarse, cycles)

    await restart_clock(harness)
    await sample(0, 0, 8)
    # Five fine samples and a miss inside the coarse window, then a run of fine samples
    broken = await sample(1, 1, 5) + await sample(0, 1, 1)
    flags = await sample(1, 1, 10)
    result.check("five_fine_samples_do_not_lock", not any(broken) and not flags[0], f"lock {broken} {flags[:1]}")
    first = flags.index(1) if 1 in flags else None
    result.figure("clk_div_cycles_to_lock", first)
    result.check("six_fine_samples_lock", first == 7, f"lock {flags}, expected at index 7 (six samples, two synchroniser cycles)")
    await sample(1, 1, 6)
    short = await sample(0, 0, 2) + await sample(1, 1, 4)
    result.check("two_coarse_misses_keep_lock", all(short), f"lock {short}")
    flags = await sample(0, 0, 8)
    drop = flags.index(0) if 0 in flags else None
    result.check("three_coarse_misses_drop_lock", drop == 4, f"lock {flags}, expected to fall at index 4")
    result.figure("clk_div_cycles_to_drop", drop)
    result.save()


def vctrl_for_delay(loop, band, delay, low, high):
    """The vctrl between low and high at which the band's loop delay equals delay, by bisection."""
    if not loop.line_delay(band, high) <= delay <= loop.line_delay(band, low):
        raise ValueError(f"{delay * 1e12:.1f} ps lies outside band {band} between {low:.3f} and {high:.3f} V")
    for _ in range(60):
        middle = (low + high) / 2
        if loop.line_delay(band, middle) > delay:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# A late error past the output path's delay in a band step or a relock, which must not read as a harmonic
@cocotb.test()
async def test_late_error(dut):
    kind = os.environ["DESKEW_LATE"]
    model = load_model()
    temp = env_float("DESKEW_TEMP", 25.0)
    band = int(env_float("DESKEW_OVERRIDE_BAND"))
    params = model.at(temp)
    late = (params.output_delay + params.coarse_window) / 2
    result = Result(f"late_error_{kind}")

    # Place T that far below the next faster band's step preset, or take the frequency given
    if kind == "step":
        preset = interpolate(params.vctrl, params.delay[band - 1], params.levels["vpre_m"])
        frequency = 1 / (preset - late)
    else:
        frequency = env_float("DESKEW_FREQUENCY")
    result.figure("frequency_ghz", round(frequency / 1e9, 4))
    result.figure("output_delay_ps", round(params.output_delay * 1e12, 1))
    result.figure("coarse_window_ps", round(params.coarse_window * 1e12, 1))
    harness = Harness(dut, model, frequency, temp)
    taken = await cold_start(harness, override=band)
    out = harness.read()
    result.check("locked_before", taken is not None and out["lock"] == 1 and out["cal_fail"] == 0,
                 f"lock {out['lock']} cal_fail {out['cal_fail']}")
    await harness.run(16)
    start = len(harness.records)
    harness.errors = []
    harness.trace_errors = True

    # Step one band faster on a held win_hi, or hold with vctrl moved to the late error and release
    if kind == "step":
        harness.force_window = (1, 0)
        await harness.run_until(lambda out: out["band"] != band, 16)
        harness.force_window = None
    else:
        harness.drive(gate_req=1)
        await harness.run_until(lambda out: out["state"] == state_of("HOLD"), 32)
        low, high = harness.level("vth_lo", temp), harness.level("vth_hi", temp)
        harness.loop.vctrl = vctrl_for_delay(harness.loop, band, harness.period + late, low, high)
        result.figure("vctrl_in_hold_mv", round(harness.loop.vctrl * 1e3, 1))
        await harness.run(4)
        harness.drive(gate_req=0)
    await harness.run(48)

    records = harness.records[start:]
    errors = [error for error in harness.errors if math.isfinite(error)]
    latest = max(errors) if errors else math.nan
    result.figure("latest_error_ps", round(latest * 1e12, 1))
    result.check("late_past_output_delay", latest > params.output_delay,
                 f"{latest * 1e12:.1f} ps against {params.output_delay * 1e12:.1f} ps")
    result.check("inside_coarse_window", latest < params.coarse_window,
                 f"{latest * 1e12:.1f} ps against {params.coarse_window * 1e12:.1f} ps")
    driven = sum(record["harm"] for record in records)
    result.figure("cycles_with_harm_high", driven)
    result.check("harm_driven_high_meanwhile", driven > 0, "clk_div cycles with harm high at the controller's input")
    if kind == "step":
        bands = [record["band"] for record in records]
        result.check("one_band_faster", bands[-1] == band - 1 and len(set(bands)) == 2, f"bands {sorted(set(bands))}")
    else:
        entries, releases = check_hold_order(result, records)
        result.check("one_hold_and_one_release", entries == 1 and releases == 1, f"{entries} holds, {releases} releases")
        refreshes = sum(1 for record in records if STATES[record["state"]] == "HOLD_PRESET")
        result.check("no_refresh_in_hold", refreshes == 0, f"{refreshes} presets")
    result.check("cal_fail_stays_low", not any(record["cal_fail"] for record in records)
                 and all(STATES[record["state"]] != "FAIL" for record in records))
    result.check("lock_held", all(record["lock"] for record in records))
    peak = max(record["peak"] for record in records[-8:])
    result.check("settled_after", peak < LOCK_ERROR, f"{peak * 1e12:.2f} ps")
    result.save()


# ref_ok returning at several phases of clk_div, with lock set by a single fine sample
RETURN_OFFSETS_PS = (-1100, -600, -100, 100, 600)
SYNCHRONISERS = ("gate_pipe", "hi_pipe", "lo_pipe", "fine_pipe", "coarse_pipe")


@cocotb.test()
async def test_reference_return(dut):
    frequency = env_float("DESKEW_FREQUENCY")
    result = Result("reference_return_phases")
    harness = Harness(dut, load_model(), frequency, env_float("DESKEW_TEMP", 25.0))
    await harness.reset_and_settle()
    await harness.write(ADDR_LOCK_N, 1)
    period = harness.clock_fs
    for offset in RETURN_OFFSETS_PS:
        label = f"{'before' if offset < 0 else 'after'}_{abs(offset)}ps"
        taken = await harness.run_until(lambda out: out["lock"], START_LIMIT)
        await harness.run(8)
        result.check(f"{label}_locked_before_loss", taken is not None and harness.read()["lock"] == 1
                     and int(dut.in_fine.value) == 1)

        # Stop the reference; clk_div stops with it
        harness.stop_clock()
        harness.ref_present = False
        harness.loop.step(0, 0, 0, 0, 0, 0, 0, ref_present=False)
        harness.drive(ref_ok=0)
        await Timer(1, unit="us")
        stale = {name: str(getattr(dut, name).value) for name in SYNCHRONISERS if int(getattr(dut, name).value)}
        result.check(f"{label}_lock_cleared", int(dut.lock.value) == 0)
        result.check(f"{label}_synchronisers_cleared", not stale, f"still set {stale}")

        # Return ref_ok the offset away from the first rising clk_div edge
        harness.ref_present = True
        harness.clock = Clock(dut.clk, period, unit="fs")
        harness.clock.start(start_high=False)
        returns = period // 2 + offset * 1000
        await Timer(returns, unit="fs")
        harness.drive(ref_ok=1)
        await Timer(period - returns, unit="fs")
        start = len(harness.records)
        await harness.run(16)
        records = harness.records[start:]
        flags = [record["lock"] for record in records]
        result.check(f"{label}_no_lock_from_stale_samples", not any(flags), f"lock {flags}")
        result.check(f"{label}_restarts_from_wait", all(STATES[record["state"]] == "WAIT" for record in records[1:]),
                     f"states {[STATES[record['state']] for record in records[:4]]}")
    taken = await harness.run_until(lambda out: out["lock"], START_LIMIT)
    result.check("relocked_at_the_end", taken is not None)
    result.save()


async def write_by_hand(harness, address, data):
    """A register write while the loop model is out of the way."""
    harness.drive(reg_addr=address, reg_wdata=data, reg_we=1)
    await Timer(harness.clock_fs, unit="fs")
    harness.drive(reg_we=0, reg_addr=ADDR_STATUS)


# The largest and smallest lock counts
@cocotb.test()
async def test_lock_count_limits(dut):
    frequency = env_float("DESKEW_FREQUENCY")
    result = Result("lock_count_limits")
    harness = Harness(dut, load_model(), frequency, env_float("DESKEW_TEMP", 25.0))
    await harness.reset_and_settle()

    # Counts out of range are clamped as they are written
    for address, written, expected in ((ADDR_LOCK_N, 0, 1), (ADDR_LOCK_M, 0, 1), (ADDR_LOCK_N, 255, LOCK_N_MAX),
                                       (ADDR_LOCK_N, LOCK_N_MAX + 1, LOCK_N_MAX), (ADDR_LOCK_N, LOCK_N_MAX, LOCK_N_MAX),
                                       (ADDR_LOCK_M, 255, 255)):
        await harness.write(address, written)
        read = await harness.read_register(address)
        result.check(f"write_{address}_{written}_reads_{expected}", read == expected, f"read {read}")

    # The largest N still locks a good part within the acquisition limit
    await harness.write(ADDR_LOCK_N, 255)
    harness.trace_errors = True
    harness.records.clear()
    taken = await harness.run_until(lambda out: out["lock"] or out["cal_fail"], START_LIMIT)
    out = harness.read()
    acquiring = sum(1 for record in harness.records if STATES[record["state"]] == "ACQUIRE")
    result.figure("acquire_cycles_at_largest_n", acquiring)
    result.check("largest_n_locks", taken is not None and out["lock"] == 1 and out["cal_fail"] == 0,
                 f"lock {out['lock']} cal_fail {out['cal_fail']} after {acquiring} cycles in ACQUIRE")
    result.check("largest_n_counts_every_sample", acquiring > LOCK_N_MAX, f"{acquiring} cycles in ACQUIRE")

    # N = 0 and M = 255, then M = 0, with the samples driven by hand
    await harness.write(ADDR_LOCK_N, 0)
    await harness.write(ADDR_LOCK_M, 255)
    await harness.write(ADDR_OVERRIDE, OVERRIDE_ENABLE | out["band"])
    await harness.write(ADDR_COMMAND, 1)
    found = await harness.run_until(lambda out: out["state"] == state_of("ACQUIRE"), START_LIMIT)
    result.check("acquire_reached", found is not None)
    harness.stop_clock()
    await restart_clock(harness)
    await hand_samples(harness, 0, 1, 4)
    flags = await hand_samples(harness, 1, 1, 1) + await hand_samples(harness, 0, 1, 4)
    result.check("n_0_locks_on_one_sample", flags[2:] == [1, 1, 1] and not any(flags[:2]), f"lock {flags}")
    await hand_samples(harness, 1, 1, 8)
    flags = await hand_samples(harness, 0, 0, 260)
    drop = flags.index(0) if 0 in flags else None
    result.figure("misses_to_drop_at_m_255", drop)
    result.check("m_255_drops_on_the_255th_miss", drop == 256, f"lock fell at index {drop}, expected 256")
    flags = await hand_samples(harness, 1, 1, 4)
    await write_by_hand(harness, ADDR_LOCK_M, 0)
    flags += await hand_samples(harness, 0, 0, 4)
    result.check("m_0_drops_on_one_miss", flags == [0, 0, 1, 1, 1, 1, 0, 0], f"lock {flags}")
    result.save()


# A restart written in each hold state waits for gate_req to fall
@cocotb.test()
async def test_restart_in_hold(dut):
    frequency = env_float("DESKEW_FREQUENCY")
    result = Result("restart_in_hold")
    harness = Harness(dut, load_model(), frequency, env_float("DESKEW_TEMP", 25.0))
    holds = ("HOLD_STOP", "HOLD", "HOLD_PRESET")
    await cold_start(harness)
    for target in holds:
        taken = await harness.run_until(lambda out: out["lock"] and out["state"] == state_of("TRACK"), START_LIMIT)
        result.check(f"{target}_locked_before", taken is not None)
        await harness.run(8)
        harness.drive(gate_req=1)
        if target == "HOLD_PRESET":
            await harness.run_until(lambda out: out["state"] == state_of("HOLD"), 32)
            await harness.run(4)
            harness.force_window = (0, 1)

        # Write the restart in the cycle that enters the target, so the sequencer sees it there
        found = await harness.run_until(lambda out: int(dut.state_d.value) == state_of(target), 64)
        result.check(f"{target}_reached", found is not None)
        start = len(harness.records)
        await harness.write(ADDR_COMMAND, 1)
        harness.force_window = None
        await harness.run(40)
        held = harness.records[start + 1:]
        states = sorted({STATES[record["state"]] for record in held})
        result.check(f"{target}_restart_waits_in_hold", all(state in holds for state in states), f"states {states}")
        result.check(f"{target}_spine_stays_stopped", not any(record["spine_en"] for record in held[1:]))

        # Drop the request, and the restart runs
        harness.drive(gate_req=0)
        found = await harness.run_until(lambda out: out["state"] == state_of("WAIT"), 16)
        result.check(f"{target}_restarts_after_release", found is not None)
        taken = await harness.run_until(lambda out: out["lock"] or out["cal_fail"], START_LIMIT)
        out = harness.read()
        result.check(f"{target}_relocks", taken is not None and out["lock"] == 1 and out["cal_fail"] == 0)
    result.save()


# Temperature ramp at each frequency, for the model bench
@cocotb.test()
async def test_ramp(dut):
    frequencies = [float(value) for value in os.environ["DESKEW_FREQUENCIES"].split(",")]
    ramp_us = env_float("DESKEW_RAMP_US", 200.0)
    model = load_model()
    result = Result("ramp")
    per_frequency = {}
    for frequency in frequencies:
        harness = Harness(dut, model, frequency, 0.0)
        taken = await cold_start(harness)
        lock_cycles = acquisition_cycles(harness)
        harness.trace_errors = False
        harness.keep = False
        cycles = round(ramp_us * 1e-6 * frequency / REFERENCE_CYCLES)
        origin = harness.cycle
        harness.ramp = lambda cycle, origin=origin, cycles=cycles: 105.0 * min(1.0, (cycle - origin) / cycles)
        peak = 0.0
        drops = steps = 0
        out = harness.read()
        locked, band = out["lock"], out["band"]
        for _ in range(cycles):
            await harness.step()
            out = harness.read()
            peak = max(peak, harness.last_peak)
            drops += locked and not out["lock"]
            steps += out["band"] != band
            locked, band = out["lock"], out["band"]
        per_frequency[f"{frequency:.6g}"] = {"peak_ui": peak / harness.period, "lock_drops": drops, "band_steps": steps,
                                             "lock_cycles": lock_cycles, "locked_at_start": taken is not None}
        LOG.info("ramp at %.3f GHz: %s", frequency / 1e9, per_frequency[f"{frequency:.6g}"])
        harness.stop_clock()
    runs = per_frequency.values()
    result.check("locked_before_every_ramp", all(run["locked_at_start"] for run in runs))
    cycles = [run["lock_cycles"] for run in runs]
    result.save({"frequencies": frequencies, "per_frequency": per_frequency,
                 "peak_ui": max(run["peak_ui"] for run in runs),
                 "lock_drops": sum(run["lock_drops"] for run in runs),
                 "band_steps": sum(run["band_steps"] for run in runs),
                 "lock_cycles": None if None in cycles else max(cycles)})
