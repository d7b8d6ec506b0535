import math

import numpy as np

from tests.logic.closed_loop import (CONTROL, ENABLE, BYPASS, MANUAL_BAND, MANUAL_TRIM, OVERRIDE, RESULT,
                                     STATES, STATUS, WINDOW_THRESHOLD, ClosedLoop, state_name)
from tests.logic.tracking import STEP_WINDOW, TemperatureDrift, TrackingLoop, TrackingOffset
from tests.logic.waveforms import Constant, Ramp, Step

COLD_START_LIMIT = 80e-6      # calibration plus eight SETTLE windows at 122 MHz, with margin
LOCK_HOLD = 3e-6              # run kept going after lock to judge the phase error
LOCK_ERROR = 100e-12
LOCK_EDGES = 20


def locked(outputs):
    return outputs["locked"] == 1


def finished(outputs):
    return outputs["locked"] == 1 or outputs["cal_fail"] == 1


def reaches(params, band, trim, f_offset=0.0):
    vco = params.vco
    target = params.n * params.fref
    low = vco.frequency(band, trim, 0.5) + f_offset
    high = vco.frequency(band, trim, 1.3) + f_offset
    return low <= target <= high


def settled_error(loop, edges=LOCK_EDGES):
    _, error = loop.model.phase_errors()
    if len(error) < edges:
        return float("inf")
    return float(np.max(np.abs(error[-edges:])))


def visited(loop, name):
    return [t for t, code in loop.state_history if state_name(code) == name]


class Result:
    def __init__(self):
        self.failures = []
        self.figures = {}

    def check(self, condition, message):
        if not condition:
            self.failures.append(message)
        return condition


async def begin(dut, params, control=ENABLE, override=None, **options):
    loop = ClosedLoop(dut, params, **options)
    await loop.start()
    if override is not None:
        loop.write(OVERRIDE, override)
    loop.write(CONTROL, control)
    return loop


async def cold_start(loop, result, limit=COLD_START_LIMIT):
    """Run to lock and a little beyond; checks lock, band reach and the settled phase error."""
    params = loop.params
    await loop.run_for(limit, stop=finished)
    outputs = loop.outputs
    if not result.check(outputs["locked"] == 1, f"no lock within {limit * 1e6:.0f} us, "
                        f"state {state_name(outputs['state'])}, cal_fail {outputs['cal_fail']}"):
        return False
    await loop.run_for(LOCK_HOLD)
    band, trim = loop.outputs["band"], loop.outputs["trim"]
    error = settled_error(loop)
    result.figures.update(band=band, trim=trim, error_ps=round(error * 1e12, 1),
                          lock_time_us=round(lock_time(loop) * 1e6, 2))
    result.check(loop.outputs["locked"] == 1, "locked fell while the loop stayed closed")
    result.check(reaches(params, band, trim, offset_now(loop)),
                 f"band {band} at trim {trim} does not reach {params.n * params.fref / 1e9:.4f} GHz over 0.5 to 1.3 V")
    result.check(error <= LOCK_ERROR, f"phase error {error * 1e12:.0f} ps over the last {LOCK_EDGES} edges")
    return not result.failures


def offset_now(loop):
    offset = loop.model.f_offset
    return offset(loop.model.time) if callable(offset) else offset


def lock_time(loop):
    """The later of the locked flag and the last phase error over 100 ps, from enable."""
    last = loop.last_large_error(LOCK_ERROR)
    if loop.t_locked is None or last is None or loop.t_enable is None:
        return float("inf")
    return max(loop.t_locked, last) - loop.t_enable


# CASES
async def case_lock(dut, spec):
    result = Result()
    loop = await begin(dut, spec["params"])
    if await cold_start(loop, result) and "trim" in spec:
        result.check(loop.outputs["trim"] == spec["trim"], f"trim {loop.outputs['trim']}, expected {spec['trim']}")
    return result, loop


async def case_cold_start(dut, spec):
    result = Result()
    loop = await begin(dut, spec["params"], f_offset=spec.get("f_offset"),
                       comparator_delay=spec.get("comparator_delay", 136e-9),
                       window_threshold=spec.get("window_threshold", WINDOW_THRESHOLD))
    await cold_start(loop, result, limit=spec.get("t_stop", COLD_START_LIMIT))
    return result, loop


async def case_calibration_fails(dut, spec):
    """A reference outside every band, or amp_low set at the top code: cal_fail and no lock."""
    result = Result()
    loop = await begin(dut, spec["params"])
    await loop.run_for(COLD_START_LIMIT, stop=finished)
    outputs = loop.outputs
    result.check(outputs["locked"] == 0 and not visited(loop, "LOCKED"), "lock reported")
    result.check(outputs["cal_fail"] == 1, f"no cal_fail, state {state_name(outputs['state'])}")
    if outputs["cal_fail"]:
        # The state before FAIL is looked up once cal_fail has held, because a state read from the
        # status register (gate level) shows FAIL a cycle after cal_fail rises.
        await loop.run_for(2e-6)
        held = loop.outputs["cal_fail"] == 1
        codes = [state_name(code) for _, code in loop.state_history]
        first_fail = codes.index("FAIL") if "FAIL" in codes else 0
        failed_in = codes[max(first_fail - 1, 0):first_fail]
        result.figures["failed_after"] = failed_in[0] if failed_in else "?"
        expected = spec.get("fails_after")
        if expected:
            result.check(failed_in == [expected], f"failed after {failed_in}, expected {expected}")
        result.check(held, "cal_fail did not hold")
    return result, loop


async def case_pump_disabled(dut, spec):
    result = Result()
    loop = await begin(dut, spec["params"], pump_forced_off=True)
    await loop.run_for(COLD_START_LIMIT, stop=lambda o: o["cal_fail"] == 1)
    reports = visited(loop, "LOCKED")
    result.figures["lock_reports"] = len(reports)
    result.figures["wide_edges"] = loop.wide_edges
    result.check(not reports, f"lock reported {len(reports)} times with the pump disabled, "
                 f"first at {(reports[0] - loop.t_enable) * 1e6:.1f} us" if reports else "")
    result.figures["cal_fail"] = loop.outputs["cal_fail"]
    return result, loop


async def case_disturbance(dut, spec):
    """A frequency step beyond the band's reach: lock is lost, the search reruns, lock returns."""
    result = Result()
    loop = await begin(dut, spec["params"])
    if not await cold_start(loop, result):
        return result, loop
    t_step = loop.model.time + 1e-6
    loop.model.f_offset = Step(t_step, spec["step_hz"])
    lost = await loop.run_for(30e-6, stop=lambda o: o["locked"] == 0)
    if not result.check(lost, "locked held after the step"):
        return result, loop
    result.figures["lost_after_us"] = round((loop.model.time - t_step) * 1e6, 2)
    before = len(loop.state_history)
    relocked = await loop.run_for(COLD_START_LIMIT, stop=locked)
    result.check(relocked, "no lock after the step")
    result.check(any(state_name(code) == "SEARCH" for _, code in loop.state_history[before - 1:]),
                 "search did not rerun")
    if relocked:
        await loop.run_for(LOCK_HOLD)
        band, trim = loop.outputs["band"], loop.outputs["trim"]
        error = settled_error(loop)
        result.figures.update(band=band, trim=trim, error_ps=round(error * 1e12, 1))
        result.check(reaches(loop.params, band, trim, spec["step_hz"]), f"band {band} does not reach with the step")
        result.check(error <= LOCK_ERROR, f"phase error {error * 1e12:.0f} ps after relock")
    return result, loop


async def case_railed(dut, spec):
    """The oscillator pushed 0.1% beyond the band's reach while LOCKED: locked clears and SEARCH reruns.

    The phase window may lower the flag first, while the state stays LOCKED, so SEARCH is awaited
    on its own; it comes only from the stored-difference rule.
    """
    result = Result()
    params = spec["params"]
    loop = await begin(dut, params)
    if not await cold_start(loop, result):
        return result, loop
    band, trim = loop.outputs["band"], loop.outputs["trim"]
    target = params.n * params.fref
    top = params.vco.frequency(band, trim, float(params.vco.vctrl[-1]))
    offset = target * (1 - spec["beyond"]) - top
    t_start = loop.model.time + 0.5e-6
    loop.model.f_offset = Ramp(t_start, t_start + spec["ramp_s"], offset)
    t_ramp_end = t_start + spec["ramp_s"]
    t_end = t_ramp_end + spec["wait_s"]
    cleared = await loop.run_for(t_end - loop.model.time, stop=lambda o: o["locked"] == 0)
    result.figures["offset_mhz"] = round(offset / 1e6, 2)
    if not result.check(cleared, f"locked held {spec['wait_s'] * 1e6:.0f} us after the ramp"):
        return result, loop
    result.figures["flag_cleared_after_ramp_us"] = round((loop.model.time - t_ramp_end) * 1e6, 2)
    searching = await loop.run_for(max(t_end - loop.model.time, 0.0),
                                   stop=lambda o: state_name(o["state"]) == "SEARCH")
    if result.check(searching, f"state {state_name(loop.outputs['state'])} {spec['wait_s'] * 1e6:.0f} us "
                    "after the ramp, expected SEARCH"):
        result.figures["cleared_after_ramp_us"] = round((loop.model.time - t_ramp_end) * 1e6, 2)
        result.check(loop.outputs["locked"] == 0, "locked high in SEARCH")
    return result, loop


async def case_reset_mid_search(dut, spec):
    result = Result()
    params = spec["params"]
    loop = await begin(dut, params)
    in_search = await loop.run_for(COLD_START_LIMIT, stop=lambda o: state_name(o["state"]) == "SEARCH")
    if not result.check(in_search, "SEARCH never reached"):
        return result, loop
    await loop.run_for(3e-6)
    result.check(state_name(loop.outputs["state"]) == "SEARCH", "left SEARCH before the reset")

    # reset between clock edges, then check every output before the next edge
    loop.drive("reset_n", 0)
    await loop.run_edges(1)
    outputs = loop._read_outputs()
    expected = {"state": 0, "band": 8, "trim": 31, "en": 0, "start": 0, "ldo_bypass": 0, "preset": 1,
                "pump_en": 0, "rst_b": 0, "locked": 0, "cal_fail": 0}
    wrong = {key: outputs[key] for key, value in expected.items() if outputs[key] != value}
    result.check(not wrong, f"outputs after reset {wrong}")
    await loop.run_edges(6)
    loop.drive("reset_n", 1)
    loop.outputs = loop._read_outputs()
    loop.read(CONTROL)
    await loop.run_edges(8)
    result.check(loop.bus_reads and loop.bus_reads[-1] == (CONTROL, 0), f"control after reset {loop.bus_reads}")
    result.check(state_name(loop.outputs["state"]) == "OFF", "not OFF after reset")

    loop.t_enable = None
    loop.t_release = None
    loop.t_locked = None
    loop.write(CONTROL, ENABLE)
    await cold_start(loop, result)
    return result, loop


async def case_manual(dut, spec):
    result = Result()
    band, trim = spec["band"], spec["trim"]
    loop = await begin(dut, spec["params"], override=band | trim << 8,
                       control=ENABLE | BYPASS | MANUAL_BAND | MANUAL_TRIM)
    await loop.run_for(COLD_START_LIMIT, stop=finished)
    outputs = loop.outputs
    result.check(outputs["locked"] == 1, f"no lock on the override band, state {state_name(outputs['state'])}")
    result.check(outputs["band"] == band and outputs["trim"] == trim,
                 f"band {outputs['band']} trim {outputs['trim']}, overrides {band} and {trim}")
    result.check(outputs["ldo_bypass"] == 1, "ldo_bypass not set from the control register")
    codes = {(row["band"], row["trim"]) for row in loop.trace if row["state"] not in ("OFF", "START")}
    result.check(codes <= {(band, trim)}, f"codes other than the overrides were driven: {sorted(codes)}")
    for address in (OVERRIDE, STATUS, RESULT):
        loop.read(address)
    await loop.run_edges(12)
    reads = dict(loop.bus_reads)
    result.check(reads.get(OVERRIDE) == band | trim << 8, f"override reads {reads.get(OVERRIDE)}")
    status = reads.get(STATUS, -1)
    result.check(status & 0xF == STATES.index("LOCKED") and (status >> 8) & 1 == 1, f"status reads {status:#x}")
    result_word = reads.get(RESULT, -1)
    result.check(result_word & 0xF == band and (result_word >> 8) & 0x1F == trim, f"result reads {result_word:#x}")

    # back to calibration: clearing the manual bits must let the search choose
    loop.write(CONTROL, 0)
    loop.write(CONTROL, ENABLE)
    loop.t_enable = loop.t_release = loop.t_locked = None
    await loop.run_edges(8)
    if await cold_start(loop, result):
        result.check(loop.outputs["band"] != band, f"the search ended on the override band {band}")
    return result, loop


async def read_word(loop, address, edges=16):
    """The word at address through the bus, or None when no read came back within edges."""
    count = len(loop.bus_reads)
    loop.read(address)
    for _ in range(edges):
        await loop.run_edges(2)
        if len(loop.bus_reads) > count:
            return loop.bus_reads[count][1]
    return None


def status_bits(word):
    return {"state": state_name(word & 0xF), "locked": word >> 8 & 1, "cal_fail": word >> 9 & 1,
            "amp_low": word >> 10 & 1}


async def case_oscillator_stop(dut, spec):
    """The oscillator stands still while LOCKED, as when vreg collapses: START and a new lock, with no enable write."""
    result = Result()
    loop = await begin(dut, spec["params"])
    if not await cold_start(loop, result):
        return result, loop
    writes = len(loop.bus_writes)
    t_stop = loop.model.time + 0.5e-6
    t_resume = t_stop + spec["stop_s"]
    loop.stop_oscillator(t_stop, t_resume)
    lost = await loop.run_for(t_resume - loop.model.time, stop=lambda o: o["locked"] == 0)
    if not result.check(lost, "locked held with the oscillator stopped"):
        return result, loop
    result.figures["lost_after_us"] = round((loop.model.time - t_stop) * 1e6, 2)
    before = len(loop.state_history)
    restarted = await loop.run_for(t_resume - loop.model.time, stop=lambda o: state_name(o["state"]) == "START")
    if result.check(restarted, f"state {state_name(loop.outputs['state'])} at the end of the stop, expected START"):
        result.figures["start_after_us"] = round((loop.model.time - t_stop) * 1e6, 2)
    await loop.run_for(t_resume - loop.model.time)

    loop.t_locked = None
    relocked = await loop.run_for(COLD_START_LIMIT, stop=finished)
    states = [state_name(code) for _, code in loop.state_history[before:]]
    result.figures["states"] = "-".join(dict.fromkeys(states))
    result.check(loop.outputs["cal_fail"] == 0, f"cal_fail after the stop, states {states}")
    result.check("FAIL" not in states, "FAIL on the way back to lock")
    if result.check(relocked and loop.outputs["locked"] == 1,
                    f"no lock {COLD_START_LIMIT * 1e6:.0f} us after the oscillator came back, "
                    f"state {state_name(loop.outputs['state'])}"):
        result.figures["relock_after_us"] = round((loop.t_locked - t_resume) * 1e6, 2)
        await loop.run_for(LOCK_HOLD)
        band, trim = loop.outputs["band"], loop.outputs["trim"]
        error = settled_error(loop)
        result.figures.update(band=band, trim=trim, error_ps=round(error * 1e12, 1))
        result.check(loop.outputs["locked"] == 1, "locked fell after the new lock")
        result.check(reaches(loop.params, band, trim), f"band {band} at trim {trim} does not reach the target")
        result.check(error <= LOCK_ERROR, f"phase error {error * 1e12:.0f} ps after the new lock")
    result.check(len(loop.bus_writes) == writes, f"bus writes after lock {loop.bus_writes[writes:]}")
    return result, loop


async def search_counts(loop, write_at=None, override=None):
    """Counts of one band search as the result register gives them, with an override written write_at into SEARCH.

    The result register is read each time the band moves in SEARCH and once SEARCH is left, when the
    count of the window just ended is already there. Returns the counts, the codes driven in SEARCH
    and the outputs after the last read.
    """
    entered = await loop.run_for(COLD_START_LIMIT, stop=lambda o: state_name(o["state"]) == "SEARCH")
    if not entered:
        return None, set(), loop.outputs
    t_write = loop.model.time + write_at if write_at is not None else None
    counts = []
    codes = set()
    band = loop.outputs["band"]
    written = False
    while state_name(loop.outputs["state"]) == "SEARCH":
        codes.add((loop.outputs["band"], loop.outputs["trim"]))
        if loop.outputs["band"] != band:
            band = loop.outputs["band"]
            counts.append(await read_word(loop, RESULT))
            continue
        if t_write is not None and not written and loop.model.time >= t_write:
            loop.write(OVERRIDE, override)
            written = True
        await loop.run_edges(2)
    counts.append(await read_word(loop, RESULT))
    return [None if word is None else word >> 16 & 0x3FF for word in counts], codes, dict(loop.outputs)


async def case_override_mid_search(dut, spec):
    """With manual trim, a new trim written to the override inside a count window of SEARCH.

    The counts must be those of the same search with no write, and the new trim must come with the
    next state.
    """
    result = Result()
    params = spec["params"]
    first = spec["trim"] << 8 | spec["band"]
    second = spec["new_trim"] << 8 | spec["new_band"]
    control = ENABLE | MANUAL_TRIM

    loop = await begin(dut, params, control=control, override=first)
    expected, _, _ = await search_counts(loop)
    if not result.check(expected is not None, "SEARCH never reached in the search left alone"):
        return result, loop

    loop = await begin(dut, params, control=control, override=first)
    counts, codes, after = await search_counts(loop, spec["write_at_s"], second)
    result.figures["counts"] = "/".join(str(count) for count in counts or [])
    result.check(counts == expected, f"counts {counts}, {expected} with no write")
    trims = {trim for _, trim in codes}
    result.check(trims == {spec["trim"]}, f"trims {sorted(trims)} driven in SEARCH, expected {spec['trim']} alone")
    result.check(after["trim"] == spec["new_trim"],
                 f"trim {after['trim']} in {state_name(after['state'])} after SEARCH, expected {spec['new_trim']}")
    await cold_start(loop, result)
    result.check(loop.outputs["trim"] == spec["new_trim"], f"locked at trim {loop.outputs['trim']}")
    return result, loop


async def case_amp_low_locked(dut, spec):
    """amp_low raised while LOCKED: status flag set and held, lock, state, band and trim kept."""
    result = Result()
    loop = await begin(dut, spec["params"])
    if not await cold_start(loop, result):
        return result, loop
    word = await read_word(loop, STATUS)
    result.check(word is not None and status_bits(word)["amp_low"] == 0,
                 f"status {word} at lock, the trims' amp_low must leave the flag clear")
    band, trim = loop.outputs["band"], loop.outputs["trim"]

    def steady(outputs):
        return (state_name(outputs["state"]) == "LOCKED" and outputs["locked"] == 1 and outputs["cal_fail"] == 0
                and outputs["band"] == band and outputs["trim"] == trim)

    loop.force_amp_low(1)
    moved = await loop.run_for(spec["high_s"] / 2, stop=lambda o: not steady(o))
    high = await read_word(loop, STATUS)
    moved = moved or await loop.run_for(spec["high_s"] / 2, stop=lambda o: not steady(o))
    loop.force_amp_low(None)
    moved = moved or await loop.run_for(1e-6, stop=lambda o: not steady(o))
    held = await read_word(loop, STATUS)
    result.check(not moved, f"left lock with amp_low: state {state_name(loop.outputs['state'])}, "
                 f"locked {loop.outputs['locked']}, band {loop.outputs['band']}, trim {loop.outputs['trim']}")
    result.check(high is not None and status_bits(high) == {"state": "LOCKED", "locked": 1, "cal_fail": 0, "amp_low": 1},
                 f"status {status_bits(high) if high is not None else None} with amp_low high")
    result.check(held is not None and status_bits(held)["amp_low"] == 1, "the flag fell with amp_low")
    error = settled_error(loop)
    result.figures["error_ps"] = round(error * 1e12, 1)
    result.check(error <= LOCK_ERROR, f"phase error {error * 1e12:.0f} ps after amp_low")

    # a write of 1 clears the flag, and a clear of enable clears it too
    loop.write(STATUS, 1 << 10)
    cleared = await read_word(loop, STATUS)
    result.check(cleared is not None and status_bits(cleared)["amp_low"] == 0, "the flag held after a write of 1")
    loop.force_amp_low(1)
    await loop.run_for(0.5e-6)
    again = await read_word(loop, STATUS)
    result.check(again is not None and status_bits(again)["amp_low"] == 1, "the flag did not set a second time")
    loop.force_amp_low(None)
    loop.write(CONTROL, 0)
    await loop.run_edges(8)
    off = await read_word(loop, STATUS)
    result.check(off is not None and status_bits(off) == {"state": "OFF", "locked": 0, "cal_fail": 0, "amp_low": 0},
                 f"status {status_bits(off) if off is not None else None} after enable was cleared")
    return result, loop


# BAND TRACKING
TRACK_OFF = 16
VCTRL_LOW = 0.5
VCTRL_HIGH = 1.3


def band_frequencies(params):
    vco = params.vco
    return [vco.frequency(band, vco.trim_ref, 0.9) for band in range(16)]


async def begin_tracking(dut, spec, drift, control=ENABLE):
    params = spec["params"]
    offset = TrackingOffset(drift, spec["slew"], band_frequencies(params))
    loop = TrackingLoop(dut, params, offset, spec["window"])
    await loop.start()
    loop.write(CONTROL, control)
    return loop


def tracking_figures(loop, result):
    errors = loop.step_errors()
    worst = max(errors) if errors else math.nan
    result.figures.update(unlocked_cycles=loop.unlocked_edges, steps=len(errors),
                          vctrl_min=round(loop.vctrl_range[0], 4), vctrl_max=round(loop.vctrl_range[1], 4),
                          step_error_ps=round(worst * 1e12, 2), band=loop.outputs["band"],
                          bands="-".join(str(band) for band in dict.fromkeys(s[1] for s in loop.samples)))
    return errors


def write_samples(loop, path, temperature):
    """One row a sample, with the phase error of largest magnitude since the sample before."""
    t_fb, error = loop.model.phase_errors()
    t_fb, error = np.asarray(t_fb), np.asarray(error)
    previous = -math.inf
    with open(path, "w") as handle:
        handle.write("time_us,temperature_c,band,vctrl_v,locked,phase_error_ps\n")
        for t, band, vctrl, locked_flag in loop.samples:
            inside = error[(t_fb > previous) & (t_fb <= t)]
            worst = float(inside[np.argmax(np.abs(inside))]) if inside.size else math.nan
            previous = t
            handle.write(f"{t * 1e6:.3f},{temperature(t):.2f},{band},{vctrl:.4f},{locked_flag},{worst * 1e12:.2f}\n")


async def case_temperature_ramp(dut, spec):
    """Calibration at one end of the temperature range, then a ramp to the other with lock held."""
    result = Result()
    drift = TemperatureDrift(spec["drift"], Constant(spec["t_from"]))
    loop = await begin_tracking(dut, spec, drift)
    if not await cold_start(loop, result):
        return result, loop
    t_ramp = loop.model.time + 1e-6
    drift.temperature = Ramp(t_ramp, t_ramp + spec["ramp_s"], spec["t_to"], before=spec["t_from"])
    await loop.run_for(t_ramp + spec["ramp_s"] + spec["hold_s"] - loop.model.time)
    errors = tracking_figures(loop, result)
    if spec.get("samples"):
        write_samples(loop, spec["samples"], drift.temperature)
    result.check(loop.unlocked_edges == 0, f"locked clear for {loop.unlocked_edges} reference cycles")
    result.check(VCTRL_LOW <= loop.vctrl_range[0] and loop.vctrl_range[1] <= VCTRL_HIGH,
                 f"vctrl from {loop.vctrl_range[0]:.3f} to {loop.vctrl_range[1]:.3f} V")
    result.check(all(error <= LOCK_ERROR for error in errors), f"phase error {max(errors, default=0) * 1e12:.1f} ps "
                 "in a band step")
    return result, loop


async def case_track(dut, spec):
    """A frequency drift while locked: one band step the expected way, or none at an end or when disabled."""
    result = Result()
    drift = Ramp(0.0, 0.0, 0.0)
    control = ENABLE | (TRACK_OFF if spec.get("disabled") else 0)
    loop = await begin_tracking(dut, spec, drift, control=control)
    if not await cold_start(loop, result):
        return result, loop
    band = loop.outputs["band"]
    t_ramp = loop.model.time + 1e-6
    drift.t_start, drift.t_end, drift.value = t_ramp, t_ramp + spec["ramp_s"], spec["drift_hz"]
    await loop.run_for(spec["ramp_s"] + STEP_WINDOW / 2)
    errors = tracking_figures(loop, result)
    expected = band + spec["band_change"]
    result.check(loop.outputs["band"] == expected, f"band {loop.outputs['band']} after the drift, expected {expected}")
    result.check(len(errors) == abs(spec["band_change"]), f"{len(errors)} band steps")
    result.check(loop.unlocked_edges == 0, f"locked clear for {loop.unlocked_edges} reference cycles")
    result.check(all(error <= LOCK_ERROR for error in errors), f"phase error {max(errors, default=0) * 1e12:.1f} ps "
                 "in a band step")
    word = await read_word(loop, STATUS)
    limit = None if word is None else word >> 11 & 1
    result.check(limit == int(spec.get("limit", False)), f"track_limit {limit}")
    return result, loop


CASES = {
    "lock": case_lock,
    "cold_start": case_cold_start,
    "calibration_fails": case_calibration_fails,
    "pump_disabled": case_pump_disabled,
    "disturbance": case_disturbance,
    "railed": case_railed,
    "reset_mid_search": case_reset_mid_search,
    "manual": case_manual,
    "oscillator_stop": case_oscillator_stop,
    "override_mid_search": case_override_mid_search,
    "amp_low_locked": case_amp_low_locked,
    "temperature_ramp": case_temperature_ramp,
    "track": case_track,
}
