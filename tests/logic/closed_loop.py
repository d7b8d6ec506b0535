import bisect
import heapq
import math
import os

from cocotb.triggers import ReadOnly, Timer
from cocotb.utils import get_sim_time

from model.loop_model import EdgeLoop
from tests.logic.waveforms import Delayed

STATES = ["OFF", "START", "TRIM0", "SEARCH", "TRIM", "RECOUNT", "SETTLE", "LOCKED", "FAIL"]

# BUS ADDRESSES
CONTROL = 0
OVERRIDE = 1
STATUS = 2
RESULT = 3

# CONTROL BITS
ENABLE = 1
BYPASS = 2
MANUAL_BAND = 4
MANUAL_TRIM = 8

PS = 1e-12
TRACE_EVERY = 64          # reference edges between periodic trace rows
LOCK_ERROR = 100e-12      # phase error that still counts as settling
WINDOW_THRESHOLD = 1e-9   # phase error that sets the lock_window latch


# GATE-LEVEL RUNS
def harness_settings(environ):
    """Where the state is read, and how long after a rising edge the outputs are read.

    A netlist keeps no sequencer to look into, so its state is read from the status register,
    which the bus addresses whenever it is idle. Its flops switch a unit delay after the clock.
    """
    source = environ.get("LOGIC_STATE_SOURCE", "sequencer")
    if source not in ("sequencer", "status"):
        raise ValueError(f"LOGIC_STATE_SOURCE is {source!r}, expected sequencer or status")
    delay = int(environ.get("LOGIC_OUTPUT_DELAY_PS", "0"))
    if delay < 0:
        raise ValueError(f"LOGIC_OUTPUT_DELAY_PS is {delay}, expected 0 or more")
    return source, delay


STATE_SOURCE, OUTPUT_DELAY_PS = harness_settings(os.environ)


def ps(t):
    return int(round(t / PS))


def state_name(code):
    return STATES[code] if 0 <= code < len(STATES) else f"invalid {code}"


class StoppingLoop(EdgeLoop):
    """The edge loop with windows in which the oscillator stands still, as when vreg collapses.

    A segment of the model that starts inside a window gains no phase, so the ends of a window fall
    on the model's next event, at most one reference period late.
    """

    def __init__(self, *args, **options):
        super().__init__(*args, **options)
        self.stops = []

    def stopped_at(self, t):
        return any(start <= t < end for start, end in self.stops)

    def _frequency_function(self):
        if self.stopped_at(self.time):
            return lambda v: 0.0
        return super()._frequency_function()

    def _offset_integral(self, t_start, dt):
        return 0.0 if self.stopped_at(t_start) else super()._offset_integral(t_start, dt)

    def _offset_at(self, t):
        return 0.0 if self.stopped_at(t) else super()._offset_at(t)


class ClosedLoop:
    """The logic in the simulator and the edge-by-edge loop model, advanced edge by edge together.

    The logic's clock toggles at every reference edge of the model, so it runs at half the
    reference frequency. Feedback edges go to fb at their model times rounded to 1 ps, and
    amp_low follows the oscillator table after the comparator's delay.
    """

    def __init__(self, dut, params, comparator_delay=136e-9, f_offset=None, pump_forced_off=False,
                 window_threshold=WINDOW_THRESHOLD):
        self.dut = dut
        self.params = params
        self.comparator_delay = comparator_delay
        self.pump_forced_off = pump_forced_off
        self.window_threshold = window_threshold
        self.window_set = False
        self.clearing = False
        self.clear_end = -math.inf
        self.fb_paired = 0
        self.wide_edges = 0
        self.model = None
        self.events = []
        self.sequence = 0
        self.clk = 0
        self.trace = []
        self.bus_queue = []
        self.bus_active = None
        self.bus_reads = []
        self.bus_writes = []
        self.amp_forced = None
        self.resume_pending = []
        self.edges_seen = 0
        self.t_enable = None
        self.t_release = None
        self.t_locked = None
        self.f_offset = f_offset
        self.outputs = {}
        self.state_history = []
        self.read_only = False
        self.status_state = STATE_SOURCE == "status"
        self.bus_address = CONTROL
        self.sampled_address = CONTROL
        self.state = 0

    # SIMULATOR SIDE
    def _push(self, t_ps, name, value):
        heapq.heappush(self.events, (t_ps, self.sequence, name, value))
        self.sequence += 1

    async def _advance_to(self, t_ps):
        now = get_sim_time("ps")
        if t_ps > now:
            await Timer(t_ps - now, unit="ps")
            self.read_only = False
        elif self.read_only:
            # An event that rounds onto the clock edge already read comes 1 ps later, because
            # nothing can be written in that time step any more.
            await Timer(1, unit="ps")
            self.read_only = False

    def _read_outputs(self):
        dut = self.dut
        values = {}
        for name in ("band", "trim", "en", "start", "ldo_bypass", "preset", "pump_en", "rst_b",
                     "lock_clear", "locked", "cal_fail"):
            value = getattr(dut, name).value
            if not value.is_resolvable:
                raise AssertionError(f"output {name} is unknown ({value}) at {self.now():.3f} us")
            values[name] = int(value)
        values["state"] = self._read_state()
        return values

    def _read_state(self):
        if not self.status_state:
            state = self.dut.sequencer.state.value
            return int(state) if state.is_resolvable else -1

        # The status word is registered, so it trails the state by a cycle, as the outputs do. A
        # cycle in which the bus read another address keeps the last state.
        if self.sampled_address == STATUS:
            word = self.dut.bus_read_data.value
            self.state = int(word) & 0xF if word.is_resolvable else -1
        return self.state

    def now(self):
        return get_sim_time("ps") * PS * 1e6

    async def start(self, reset_cycles=4):
        """Initial drive, a fresh model at the current time and an asynchronous reset."""
        dut = self.dut

        # leave the read-only phase in which an earlier case may have ended
        await Timer(1, unit="ns")
        dut.fb.value = 0
        dut.amp_low.value = 0
        dut.phase_wide.value = 0
        dut.vctrl_high.value = 0
        dut.vctrl_low.value = 0
        self.bus_address = STATUS if self.status_state else CONTROL
        dut.bus_address.value = self.bus_address
        dut.bus_write_data.value = 0
        dut.bus_write_enable.value = 0
        dut.clk.value = 0
        self.clk = 0
        await Timer(1, unit="ns")
        dut.reset_n.value = 0
        # the reset clears the read register, which then holds the status word of OFF
        self.sampled_address = self.bus_address
        await Timer(1, unit="ns")
        self.model = StoppingLoop(self.params, band=8, trim=31, t0=get_sim_time("ps") * PS)
        # start-up waveforms run from the enable write
        if self.f_offset is not None:
            self.model.f_offset = Delayed(self.f_offset, math.inf)
        self.model.preset = True
        self.model.pump_enable = False
        self.amp_forced = None
        self.resume_pending = []
        self.window_set = False
        self.clearing = False
        self.clear_end = -math.inf
        self.fb_paired = 0
        self.outputs = self._read_outputs()
        self._apply_outputs(self.outputs, get_sim_time("ps") * PS, first=True)
        await self.run_edges(2 * reset_cycles)

        # the synchronised release takes two clock cycles inside the logic
        self.drive("reset_n", 1)
        await self.run_edges(2 * reset_cycles)

    def _apply_outputs(self, outputs, t, first=False):
        model = self.model
        changed = first or outputs["band"] != model.band or outputs["trim"] != model.trim
        model.band = outputs["band"]
        model.trim = outputs["trim"]
        model.preset = bool(outputs["preset"])
        model.pump_enable = bool(outputs["pump_en"]) and not self.pump_forced_off
        if changed:
            self._push(ps(t + self.comparator_delay), "amp_low", self._amp_low(t))

    def _amp_low(self, t):
        if self.amp_forced is not None:
            return int(self.amp_forced)
        model = self.model
        return int(self.params.vco.amp_low(model.band, model.trim) or model.stopped_at(t))

    def stop_oscillator(self, t_start, t_end):
        """No oscillator phase from t_start to t_end, and amp_low high meanwhile."""
        self.model.stops.append((t_start, t_end))
        self._push(max(ps(t_start + self.comparator_delay), get_sim_time("ps")), "amp_low", 1)
        self.resume_pending.append(t_end)

    def force_amp_low(self, value):
        """Hold the comparator's output at value from the next events on, or follow the table again for None."""
        self.amp_forced = value
        self.drive("amp_low", self._amp_low(self.model.time))

    def drive(self, name, value):
        """Set an input with the next events, after the clock edge that was read last."""
        self._push(get_sim_time("ps"), name, value)

    # BUS
    def write(self, address, data):
        self.bus_queue.append(("write", address, data))

    def read(self, address):
        self.bus_queue.append(("read", address, None))

    def _bus_step(self):
        """At a falling clock edge: finish the operation of the last cycle and start the next."""
        dut = self.dut
        if self.bus_active is not None:
            kind, address, _ = self.bus_active
            if kind == "read":
                self.bus_reads.append((address, int(dut.bus_read_data.value)))
            dut.bus_write_enable.value = 0
            self.bus_active = None
        if self.bus_queue:
            kind, address, data = self.bus_queue.pop(0)
            dut.bus_address.value = address
            self.bus_address = address
            if kind == "write":
                self.bus_writes.append((get_sim_time("ps") * PS, address, data))
                dut.bus_write_data.value = data
                dut.bus_write_enable.value = 1
                if address == CONTROL and data & ENABLE and self.t_enable is None:
                    self.t_enable = get_sim_time("ps") * PS + 1 / self.model.fref
                    if self.f_offset is not None:
                        self.model.f_offset = Delayed(self.f_offset, self.t_enable)
            self.bus_active = (kind, address, data)
        elif self.status_state:
            dut.bus_address.value = STATUS
            self.bus_address = STATUS

    def bus_idle(self):
        return not self.bus_queue and self.bus_active is None

    # EDGE LOOP
    async def run_edges(self, count, stop=None):
        """Advance by count reference edges, or until stop(outputs) is true at a rising clock edge."""
        for _ in range(count):
            if await self._edge() and stop is not None and stop(self.outputs):
                return True
        return False

    async def run_for(self, seconds, stop=None):
        edges = int(math.ceil(seconds * self.model.fref))
        return await self.run_edges(edges, stop)

    async def _edge(self):
        """One reference edge: model first, then the logic's events up to and including the clock."""
        model = self.model
        t_ref = model._next_ref
        divider_running = self.outputs.get("rst_b", 0) and self.outputs.get("en", 0)
        half = ps(0.5 / model.fref)
        for t_fb in model.run_until(t_ref):
            if divider_running:
                self._push(ps(t_fb), "fb", 1)
                self._push(ps(t_fb) + half, "fb", 0)
        for t_end in [t for t in self.resume_pending if t <= t_ref]:
            self.resume_pending.remove(t_end)
            self._push(max(ps(t_end + self.comparator_delay), get_sim_time("ps")), "amp_low",
                       self._amp_low(t_end))
        self._phase_window()
        self.clk ^= 1
        t_clock = ps(t_ref)
        self._push(t_clock, "clk", self.clk)
        dut = self.dut
        while self.events and self.events[0][0] <= t_clock:
            t_event, _, name, value = heapq.heappop(self.events)
            await self._advance_to(t_event)
            if name == "clk" and value == 0:
                self._bus_step()
            if name == "clk" and value == 1:
                self.sampled_address = self.bus_address
            getattr(dut, name).value = value
        self.edges_seen += 1
        if self.clk == 0:
            return False

        if OUTPUT_DELAY_PS:
            await Timer(OUTPUT_DELAY_PS, unit="ps")
        await ReadOnly()
        self.read_only = True
        outputs = self._read_outputs()
        before = self.outputs
        self.outputs = outputs
        self._apply_outputs(outputs, t_ref)
        self._window_clear(outputs, t_ref)
        if before.get("preset", 1) and not outputs["preset"] and self.t_release is None:
            self.t_release = t_ref
        if outputs["locked"] and not before.get("locked", 0):
            self.t_locked = t_ref
        watched = ("state", "band", "trim", "locked", "preset", "cal_fail")
        if any(before.get(key) != outputs[key] for key in watched) or self.edges_seen % (2 * TRACE_EVERY) == 1:
            self._trace_row(t_ref, outputs)
        if before.get("state") != outputs["state"]:
            self.state_history.append((t_ref, outputs["state"]))
        return True

    # LOCK WINDOW CELL
    def _phase_window(self):
        """Set the latch on any paired phase error over the threshold since the last clear.

        A feedback edge is judged once the reference edges on both sides of it are known. The
        latch sets when the earlier edge's pulse has lasted the threshold, and a set that falls
        before the end of the last clear is void, because the clear holds the cell's set gate off.
        """
        model = self.model
        if not model.ref_edges:
            return
        half = 0.5 / model.fref
        last_ref = model.ref_edges[-1]
        while self.fb_paired < len(model.fb_edges):
            t_fb = model.fb_edges[self.fb_paired]
            if t_fb + half > last_ref:
                break
            self.fb_paired += 1
            after = bisect.bisect_left(model.ref_edges, t_fb)
            nearest = min(model.ref_edges[max(after - 1, 0):after + 1], key=lambda r: abs(r - t_fb))
            error = t_fb - nearest
            # an edge with no reference within half a period is a slip, a wide phase as well
            if abs(error) <= self.window_threshold and abs(error) <= half:
                continue
            t_set = min(t_fb, nearest) + self.window_threshold
            self.wide_edges += 1
            if self.window_set or self.clearing or t_set < self.clear_end:
                continue
            self.window_set = True
            self._push(max(ps(t_set), get_sim_time("ps")), "phase_wide", 1)

    def _window_clear(self, outputs, t):
        if outputs["lock_clear"]:
            self.clearing = True
            self.window_set = False
            self.drive("phase_wide", 0)
        elif self.clearing:
            self.clearing = False
            self.clear_end = t

    def _trace_row(self, t, outputs):
        model = self.model
        f_osc = self.params.vco.frequency(outputs["band"], outputs["trim"], model.vctrl)
        offset = model.f_offset(t) if callable(model.f_offset) else model.f_offset
        error = float("nan")
        if model.fb_edges and model.ref_edges:
            fb = model.fb_edges[-1]
            nearest = min(model.ref_edges[-3:], key=lambda r: abs(r - fb))
            if abs(fb - nearest) <= 0.5 / model.fref:
                error = fb - nearest
        self.trace.append({
            "time_us": t * 1e6, "state": state_name(outputs["state"]), "band": outputs["band"],
            "trim": outputs["trim"], "locked": outputs["locked"], "preset": outputs["preset"],
            "vctrl_v": model.vctrl, "f_osc_hz": f_osc + offset, "phase_error_ps": error * 1e12,
        })

    # RESULTS
    def last_large_error(self, threshold=LOCK_ERROR):
        """Time of the last feedback edge after release whose phase error exceeds the threshold."""
        t_fb, error = self.model.phase_errors()
        if self.t_release is None:
            return None
        late = [t for t, e in zip(t_fb, error) if t >= self.t_release and abs(e) > threshold]
        # edges without a reference within half a period are slips, counted as large errors
        paired = set(float(t) for t in t_fb)
        late += [t for t in self.model.fb_edges if t >= self.t_release and t not in paired]
        return max(late) if late else self.t_release
