"""Cocotb harness around the loop model"""

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer
from cocotb.utils import get_sim_time

CTRL, DIV, BAND, STATUS, COUNT, STRIKES = range(6)
ENABLE, AUTO_RECAL, BAND_OVERRIDE = 1, 2, 4
LOCKED, LOST_LOCK, CAL_FAIL, SEARCHING = 1, 2, 4, 8
RATIOS = (12, 14, 16, 18)
REFERENCE_HZ = 250e6


class HarnessError(AssertionError):
    pass


def divide_code(ratio):
    if ratio not in RATIOS:
        raise HarnessError(f"ratio {ratio} is not one of {RATIOS}")
    return RATIOS.index(ratio)


class Harness:
    """Runs the reference clock and, with a loop, the model one reference period at a time.

    At 1 ps after each rising edge the logic's registered outputs are copied to the loop's controls, the
    loop is advanced to 1 ps after the next rising edge, and the fb_slow and divert_count changes it made
    on the way are driven at their own times.

    With a stride above one, the outputs are copied and the loop advanced every `stride` periods instead. The
    fb_slow and divert_count changes are still driven at their own times, so this only suits stretches in
    which the logic's outputs to the loop hold still, such as a locked loop with its band frozen.
    """

    def __init__(self, dut, loop=None, stride=1):
        self.dut = dut
        self.loop = loop
        if isinstance(stride, bool) or not isinstance(stride, int) or stride < 1:
            raise HarnessError(f"stride {stride!r} is not a whole number of periods")
        self.stride = stride
        reference_hz = loop.parameters.reference_hz if loop is not None else REFERENCE_HZ
        self.period_ps = round(1e12 / reference_hz)
        if self.period_ps % 2:
            raise HarnessError(f"reference period {self.period_ps} ps is not a whole number of ps pairs")
        self.origin_ps = None
        self.cycles = 0
        self.controls = {}
        self.searches = 0
        self.closings = 0
        self.closing_times = []
        self.bands_seen = set()
        self.locked = False
        self.locked_rises = []
        self.locked_falls = []
        self.slip_times = []
        self._slips = 0
        self._fb_index = 0
        self._count_index = 0
        self._pending = []
        self._running = None
        self._clock = None

    # Start and stop

    async def start(self):
        """Drive every input idle, hold reset, start the clock on a rising edge and the model with it."""
        dut = self.dut
        dut.rst_n.value = 0
        for name in ("psel", "penable", "pwrite", "paddr", "pwdata", "fb_slow", "divert_count"):
            getattr(dut, name).value = 0
        now = get_sim_time("ps")
        self.origin_ps = now + self.period_ps
        await Timer(self.period_ps, unit="ps")
        self._clock = Clock(dut.ref_clk, self.period_ps, unit="ps", impl="gpi")
        self._clock.start(start_high=True)
        self._running = cocotb.start_soon(self._run())
        await self.reset()

    def stop(self):
        if self._running is not None:
            self._running.cancel()
        if self._clock is not None:
            self._clock.stop()

    async def reset(self, cycles=4):
        """Assert rst_n for a few cycles and release it between clock edges."""
        self.dut.rst_n.value = 0
        await self.wait(cycles)
        await FallingEdge(self.dut.ref_clk)
        self.dut.rst_n.value = 1

    def time_s(self):
        """Simulated time since the loop's origin."""
        return (get_sim_time("ps") - self.origin_ps) * 1e-12

    # Couple the loop to the logic

    def _read_controls(self):
        dut = self.dut
        return {
            "band": int(dut.band.value),
            "div_sel": int(dut.div_sel.value),
            "cp_en": int(dut.cp_en.value),
            "vc_preset": int(dut.vc_preset.value),
            "ring_en": int(dut.ring_en.value),
            "locked": int(dut.locked.value),
        }

    def _follow(self, controls, now):
        previous = self.controls

        # Tally searches, loop closings and lock changes
        started = controls["ring_en"] and controls["vc_preset"]
        if started and not (previous.get("ring_en") and previous.get("vc_preset")):
            self.searches += 1
        if controls["cp_en"] and not previous.get("cp_en"):
            self.closings += 1
            self.closing_times.append(now)
        self.bands_seen.add(controls["band"])
        if controls["locked"] and not previous.get("locked"):
            self.locked_rises.append(now)
        if previous.get("locked") and not controls["locked"]:
            self.locked_falls.append(now)
        self.locked = bool(controls["locked"])
        self.controls = controls

        # Set the loop's controls
        loop = self.loop
        if loop is None:
            return
        loop.band = controls["band"]
        loop.ratio = RATIOS[controls["div_sel"]]
        loop.cp_en = bool(controls["cp_en"])
        loop.vc_preset = bool(controls["vc_preset"])
        loop.ring_en = bool(controls["ring_en"])

    def _collect(self):
        """Queue the loop's new fb_slow and divert_count changes in time order."""
        loop = self.loop
        changes = []
        for time_s, level in loop.fb_slow_changes[self._fb_index:]:
            changes.append((time_s, "fb_slow", level))
        self._fb_index = len(loop.fb_slow_changes)
        for time_s, value in loop.divert_count_changes[self._count_index:]:
            changes.append((time_s, "divert_count", value))
        self._count_index = len(loop.divert_count_changes)

        # The loop restarts its slip count each time it closes
        if loop.slips > self._slips:
            self.slip_times.append(loop.time)
        self._slips = loop.slips
        self._pending.extend(self._sim_ps(time_s, name, level) for time_s, name, level in changes)
        self._pending.sort()

    def _sim_ps(self, time_s, name, level):
        # Move an edge that falls on a clock edge 1 ps later, because the order of two writes in one
        # time step is not defined.
        moment = self.origin_ps + round(time_s * 1e12)
        if (moment - self.origin_ps) % (self.period_ps // 2) == 0:
            moment += 1
        return moment, name, int(level)

    def _drive_due(self, now):
        while self._pending and self._pending[0][0] <= now:
            _, name, level = self._pending.pop(0)
            getattr(self.dut, name).value = level

    async def _run(self):
        wake = self.origin_ps + 1
        while True:
            now = get_sim_time("ps")
            if wake > now:
                await Timer(wake - now, unit="ps")
            now = get_sim_time("ps")
            self._drive_due(now)
            self._follow(self._read_controls(), (now - self.origin_ps) * 1e-12)
            self.cycles += self.stride
            wake += self.period_ps * self.stride
            if self.loop is None:
                continue

            # Advance the loop to the next wake and drive its edges at their own times
            self.loop.advance((wake - self.origin_ps) * 1e-12)
            self._collect()
            while self._pending and self._pending[0][0] < wake:
                moment = self._pending[0][0]
                now = get_sim_time("ps")
                if moment > now:
                    await Timer(moment - now, unit="ps")
                self._drive_due(moment)

    # Waits

    async def wait(self, cycles):
        await Timer(cycles * self.period_ps, unit="ps")

    async def wait_until(self, condition, limit_cycles, what, step_cycles=16):
        """Wait until condition() holds, checked every step_cycles, and fail past limit_cycles."""
        waited = 0
        while not condition():
            if waited >= limit_cycles:
                raise HarnessError(f"{what} did not happen within {limit_cycles} cycles")
            await self.wait(step_cycles)
            waited += step_cycles
        return waited

    # APB transfers, driven on falling edges

    async def transfer(self, address, write, data=0):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.psel.value = 1
        dut.penable.value = 0
        dut.pwrite.value = int(write)
        dut.paddr.value = address
        dut.pwdata.value = data
        await FallingEdge(dut.ref_clk)
        dut.penable.value = 1
        await FallingEdge(dut.ref_clk)
        value = dut.prdata.value
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        if not value.is_resolvable:
            raise HarnessError(f"prdata is {value} at address {address}")
        return int(value)

    async def write(self, address, data):
        await self.transfer(address, True, data)

    async def read(self, address):
        return await self.transfer(address, False)
