"""Self-checking cases of the control logic"""

import json
import os
from pathlib import Path
from random import Random

import cocotb
from cocotb.triggers import Timer

from benches.harness import (AUTO_RECAL, BAND, BAND_OVERRIDE, CAL_FAIL, COUNT, CTRL, DIV, ENABLE, LOCKED,
                             LOST_LOCK, SEARCHING, STATUS, STRIKES, Harness, HarnessError, divide_code)
from model import pll

BANDS = 16
WINDOW_CYCLES = 4096
FB_SLOW_CYCLES = 16
TARGET_COUNT = WINDOW_CYCLES // FB_SLOW_CYCLES
QUANTISATION_COUNTS = 2
LOCK_WINDOWS = 4
NOMINAL_C = 25.0
WINDOW_LOW, WINDOW_HIGH = 0.3, 0.7

# Limits by count: bias wait, preset, five search windows and about five lock windows fit in 60,000 cycles
LOCK_LIMIT_CYCLES = 80_000
SEARCH_LIMIT_CYCLES = 40_000
HOLD_WINDOWS = 8
LONG_WINDOWS = 24
PINNED_SHORT = 0.003
SLIP_LIMIT_CYCLES = 4 * WINDOW_CYCLES

STRIKE_SEED = 3
STRIKE_PEAK_A = 1e-3
STRIKE_GAP_CYCLES = 3
STRIKE_SPREAD_CYCLES = 12
STRIKE_LEAD_CYCLES = 20
CLOSE_PHASES = 16
CLOSE_GAP_S = 3e-9

RESET_REGISTERS = {CTRL: 0, DIV: 0, BAND: 0, STATUS: 0, COUNT: 0, STRIKES: 0, 6: 0, 7: 0}
RESET_OUTPUTS = {"band": 0, "div_sel": 0, "vc_preset": 1, "cp_en": 0, "ring_en": 0, "dcc_en": 0, "locked": 0}


def check(condition, message):
    if not condition:
        raise HarnessError(message)


def outputs(dut):
    values = {}
    for name in RESET_OUTPUTS:
        value = getattr(dut, name).value
        check(value.is_resolvable, f"{name} is {value}")
        values[name] = int(value)
    return values


async def registers(harness):
    return {address: await harness.read(address) for address in RESET_REGISTERS}


# Cases without the loop

@cocotb.test()
async def reset_values(dut):
    harness = Harness(dut)
    await harness.start()
    try:
        # Check outputs and registers after reset
        check(outputs(dut) == RESET_OUTPUTS, f"outputs after reset are {outputs(dut)}")
        values = await registers(harness)
        check(values == RESET_REGISTERS, f"registers after reset read {values}")

        # Hold reset in a later cycle and check again
        await harness.write(DIV, 3)
        await harness.write(BAND, 9)
        await harness.write(CTRL, ENABLE | BAND_OVERRIDE)
        await harness.wait(10)
        check(outputs(dut)["ring_en"] == 1 and outputs(dut)["band"] == 9, f"outputs when enabled are {outputs(dut)}")
        dut.rst_n.value = 0
        await Timer(1, unit="ns")
        check(outputs(dut) == RESET_OUTPUTS, f"outputs during reset are {outputs(dut)}")
        await harness.reset()
        values = await registers(harness)
        check(values == RESET_REGISTERS, f"registers after a second reset read {values}")
    finally:
        harness.stop()


@cocotb.test()
async def register_access(dut):
    harness = Harness(dut)
    await harness.start()
    try:
        # Ignore reserved bits of CTRL
        await harness.write(CTRL, 0xF8)
        check(await harness.read(CTRL) == 0, "reserved CTRL bits read back")
        await harness.wait(4)
        check(outputs(dut)["ring_en"] == 0, "a write of reserved CTRL bits enabled the ring")

        # Keep two bits of DIV and four of BAND
        await harness.write(DIV, 0xFE)
        check(await harness.read(DIV) == 2, "DIV does not read 2 after a write of 0xFE")
        check(outputs(dut)["div_sel"] == 2, "div_sel does not follow DIV")
        await harness.write(BAND, 0xA5)
        check(await harness.read(BAND) == 0, "BAND reads the override before band_override is set")
        await harness.write(CTRL, BAND_OVERRIDE)
        await harness.wait(2)
        check(await harness.read(BAND) == 5, "BAND does not read the override band")
        check(outputs(dut)["band"] == 5, "band does not follow the override")
        check(await harness.read(CTRL) == BAND_OVERRIDE, "CTRL does not read band_override")

        # Leave read-only registers alone
        for address in (STATUS, COUNT, STRIKES):
            await harness.write(address, 0xFF)
            check(await harness.read(address) == 0, f"a write changed read-only address {address}")

        # Read zero from unused addresses and ignore writes to them
        for address in (6, 7):
            await harness.write(address, 0xFF)
            check(await harness.read(address) == 0, f"unused address {address} does not read zero")
        values = await registers(harness)
        expected = {**RESET_REGISTERS, CTRL: BAND_OVERRIDE, DIV: 2, BAND: 5}
        check(values == expected, f"registers after the unused writes read {values}")

        # Drive prdata to zero outside a read
        check(int(dut.prdata.value) == 0, "prdata is not zero with psel low")
        check(await harness.transfer(DIV, True, 2) == 0, "prdata is not zero during a write")
    finally:
        harness.stop()


# Cases around the model

def nominal_parameters():
    return pll.Parameters.load(os.environ["ROWVANE_LOGIC_PARAMETERS"])


def scaled_parameters(factor):
    """Nominal parameters with every band of the ring scaled in frequency."""
    data = json.loads(Path(os.environ["ROWVANE_LOGIC_PARAMETERS"]).read_text())
    for table in data["tuning"].values():
        table["frequencies_hz"] = [[value * factor for value in row] for row in table["frequencies_hz"]]
    return pll.Parameters.from_dict(data)


def new_harness(dut, parameters, ratio=16):
    return Harness(dut, pll.Loop(parameters, ratio, band=0))


def band_counts(parameters, ratio):
    """Window count of each band at the preset voltage."""
    target = ratio * parameters.reference_hz
    return [TARGET_COUNT * parameters.tuning.frequency(band, parameters.preset_v, NOMINAL_C) / target
            for band in range(BANDS)]


def right_bands(parameters, ratio):
    """Bands nearest the target by count, allowing the two counts of quantisation in each comparison."""
    distances = [abs(count - TARGET_COUNT) for count in band_counts(parameters, ratio)]
    best = min(distances)
    return {band for band, distance in enumerate(distances) if distance <= best + QUANTISATION_COUNTS}


async def acquire(harness, ratio, control=ENABLE):
    await harness.write(DIV, divide_code(ratio))
    await harness.write(CTRL, control)
    return await harness.wait_until(lambda: harness.locked, LOCK_LIMIT_CYCLES, f"lock at N = {ratio}")


async def check_locked_on_band(harness, parameters, ratio):
    band = await harness.read(BAND)
    status = await harness.read(STATUS)
    count = await harness.read(COUNT)
    expected = right_bands(parameters, ratio)
    check(band in expected, f"N = {ratio} locked on band {band}, not on one of {sorted(expected)}")
    check(status == LOCKED, f"STATUS reads {status:#04x} in lock, not {LOCKED:#04x}")
    check(count == TARGET_COUNT // 2, f"COUNT reads {count} in lock, not {TARGET_COUNT // 2}")
    window = (WINDOW_LOW * parameters.vdd, WINDOW_HIGH * parameters.vdd)
    vctrl = harness.loop.vctrl
    check(window[0] <= vctrl <= window[1], f"vctrl {vctrl:.3f} V in lock lies outside {window}")
    return band


def report(dut, message):
    dut._log.info(message)


@cocotb.test()
@cocotb.parametrize(ratio=[12, 14, 16, 18])
async def band_search(dut, ratio):
    parameters = nominal_parameters()
    harness = new_harness(dut, parameters, ratio)
    await harness.start()
    try:
        waited = await acquire(harness, ratio)
        band = await check_locked_on_band(harness, parameters, ratio)
        check(harness.searches == 1, f"{harness.searches} searches for one enable")
        check(harness.bands_seen >= {8, band}, f"search visited bands {sorted(harness.bands_seen)}")
        report(dut, f"N = {ratio}: band {band}, locked after {waited} cycles, vctrl {harness.loop.vctrl:.3f} V")
    finally:
        harness.stop()


@cocotb.test()
async def lock(dut):
    parameters = nominal_parameters()
    harness = new_harness(dut, parameters)
    await harness.start()
    try:
        await acquire(harness, 16)

        # Lock needs four whole windows after the loop closes
        closed_s = harness.closing_times[0]
        locked_s = harness.locked_rises[0]
        least_s = LOCK_WINDOWS * WINDOW_CYCLES / parameters.reference_hz
        check(locked_s - closed_s >= least_s,
              f"locked {1e6 * (locked_s - closed_s):.2f} us after closing, before four windows")

        # Hold lock over many windows
        slips = harness.loop.slips
        await harness.wait(HOLD_WINDOWS * WINDOW_CYCLES)
        check(not harness.locked_falls, f"lock fell at {harness.locked_falls} s")
        check(harness.loop.slips == slips, f"{harness.loop.slips - slips} slips in lock")
        check(await harness.read(STATUS) == LOCKED, "STATUS is not locked alone after the hold")
        report(dut, f"locked {1e6 * (locked_s - closed_s):.1f} us after closing, held {HOLD_WINDOWS} windows")
    finally:
        harness.stop()


@cocotb.test()
async def loss_of_lock(dut):
    parameters = nominal_parameters()
    harness = new_harness(dut, parameters)
    await harness.start()
    try:
        await acquire(harness, 16)
        band = await harness.read(BAND)
        await harness.wait(WINDOW_CYCLES)

        # Pin the ring short and wait for the slip and the loss of lock
        pinned_s = harness.time_s()
        harness.loop.pinned_hz = (1 - PINNED_SHORT) * 16 * parameters.reference_hz
        await harness.wait_until(lambda: harness.locked_falls and harness.slip_times, SLIP_LIMIT_CYCLES,
                                 "a slip and the loss of lock")
        fell_s = harness.locked_falls[0]
        slip_s = harness.slip_times[0]
        fb_slow_period_s = FB_SLOW_CYCLES / parameters.reference_hz
        check(fell_s > pinned_s, "lock fell before the ring was pinned")
        check(fell_s <= slip_s + fb_slow_period_s,
              f"lock fell {1e9 * (fell_s - slip_s):.1f} ns after the first slip, more than one fb_slow period")
        status = await harness.read(STATUS)
        check(status & (LOCKED | LOST_LOCK) == LOST_LOCK, f"STATUS reads {status:#04x} after the slip")

        # Keep the band frozen with auto_recal clear
        await harness.wait(WINDOW_CYCLES)
        check(harness.searches == 1, f"{harness.searches} searches after a loss of lock with auto_recal clear")
        check(await harness.read(BAND) == band, "the band moved after a loss of lock with auto_recal clear")

        # Clear lost_lock by writing one to it
        await harness.write(STATUS, 0xFD)
        check(await harness.read(STATUS) & LOST_LOCK, "a write of zero cleared lost_lock")
        await harness.write(STATUS, LOST_LOCK)
        check(not await harness.read(STATUS) & LOST_LOCK, "a write of one did not clear lost_lock")
        report(dut, f"slip {1e9 * (slip_s - pinned_s):.0f} ns after pinning, lock fell "
                    f"{1e9 * (fell_s - slip_s):+.0f} ns from it")
    finally:
        harness.stop()


@cocotb.test()
async def recalibration(dut):
    parameters = nominal_parameters()
    harness = new_harness(dut, parameters)
    await harness.start()
    try:
        await acquire(harness, 16, ENABLE | AUTO_RECAL)
        first = await harness.read(BAND)

        # Pin the ring short until lock falls, then free it
        harness.loop.pinned_hz = (1 - PINNED_SHORT) * 16 * parameters.reference_hz
        await harness.wait_until(lambda: harness.locked_falls, SLIP_LIMIT_CYCLES, "the loss of lock")
        harness.loop.pinned_hz = None
        await harness.wait_until(lambda: harness.searches == 2, 16, "a new search with auto_recal set", 1)

        # Lock again, with lost_lock kept until it is cleared
        await harness.wait_until(lambda: harness.locked, LOCK_LIMIT_CYCLES, "lock after the new search")
        second = await harness.read(BAND)
        status = await harness.read(STATUS)
        check(second in right_bands(parameters, 16), f"the new search chose band {second}")
        check(status == LOCKED | LOST_LOCK, f"STATUS reads {status:#04x} after the new lock")
        report(dut, f"band {first}, lost lock, searched again and locked on band {second}")
    finally:
        harness.stop()


@cocotb.test()
async def ratio_change(dut):
    parameters = nominal_parameters()
    harness = new_harness(dut, parameters, 12)
    await harness.start()
    try:
        await acquire(harness, 12)
        first = await check_locked_on_band(harness, parameters, 12)

        # Write a new ratio with auto_recal clear
        await harness.write(DIV, divide_code(18))
        await harness.wait_until(lambda: not harness.locked, 16, "the end of lock after a DIV write")
        await harness.wait_until(lambda: harness.locked, LOCK_LIMIT_CYCLES, "lock again at N = 18")
        second = await check_locked_on_band(harness, parameters, 18)
        check(harness.searches == 2, f"{harness.searches} searches for one enable and one DIV write")
        report(dut, f"band {first} at N = 12, band {second} after a write of N = 18")
    finally:
        harness.stop()


@cocotb.test()
@cocotb.parametrize((("ring", "ratio", "factor", "end_band"), [("slow", 18, 0.6, 15), ("fast", 12, 1.7, 0)]))
async def cal_fail(dut, ring, ratio, factor, end_band):
    parameters = scaled_parameters(factor)
    harness = new_harness(dut, parameters, ratio)
    await harness.start()
    try:
        await harness.write(DIV, divide_code(ratio))
        await harness.write(CTRL, ENABLE | AUTO_RECAL)
        await harness.wait_until(lambda: harness.closings, SEARCH_LIMIT_CYCLES, "the end of the search")
        await harness.wait(4)
        status = await harness.read(STATUS)
        band = await harness.read(BAND)
        check(status & CAL_FAIL, f"STATUS reads {status:#04x}, without cal_fail, for a {ring} ring")
        check(band == end_band, f"the loop closed on band {band}, not on end band {end_band}")

        # Run long with auto_recal set
        await harness.wait(LONG_WINDOWS * WINDOW_CYCLES)
        long_run = harness.searches
        check(long_run == 1, f"{long_run} searches in {LONG_WINDOWS} windows")
        check(not harness.locked_rises, "lock was declared on an unreachable target")
        check(await harness.read(STATUS) & CAL_FAIL, "cal_fail cleared by itself")

        # Clear cal_fail with a CTRL write, then set it again through a DIV write
        await harness.write(CTRL, ENABLE | AUTO_RECAL)
        check(not await harness.read(STATUS) & CAL_FAIL, "a CTRL write did not clear cal_fail")
        await harness.write(DIV, divide_code(ratio))
        await harness.wait_until(lambda: harness.closings == 2, SEARCH_LIMIT_CYCLES, "the second search")
        await harness.wait(4)
        check(await harness.read(STATUS) & CAL_FAIL, "the second search did not set cal_fail")
        check(harness.searches == 2, f"{harness.searches} searches after one DIV write")
        report(dut, f"{ring} ring at N = {ratio}: cal_fail on band {band}, {long_run} search in "
                    f"{LONG_WINDOWS} windows with auto_recal set, cal_fail again after a DIV write")
    finally:
        harness.stop()


def strike_times(start_s, strikes, random, period_s):
    """Strike times at random phases, each 3 to 15 reference periods after the last."""
    times = []
    moment = start_s
    for _ in range(strikes):
        moment += (STRIKE_GAP_CYCLES + random.uniform(0, STRIKE_SPREAD_CYCLES)) * period_s
        times.append(moment)
    return times


async def strike_train(harness, strikes, random):
    period_s = 1 / harness.loop.parameters.reference_hz
    times = strike_times(harness.loop.time + STRIKE_LEAD_CYCLES * period_s, strikes, random, period_s)
    for moment in times:
        harness.loop.strike(moment, random.choice((-1, 1)) * STRIKE_PEAK_A)
    await harness.wait(round((times[-1] - harness.loop.time) / period_s) + STRIKE_LEAD_CYCLES)


@cocotb.test()
async def strikes(dut):
    parameters = nominal_parameters()
    harness = new_harness(dut, parameters)
    random = Random(STRIKE_SEED)
    await harness.start()
    try:
        await acquire(harness, 16)

        # Count 100 strikes three or more cycles apart
        steps = len(harness.loop.divert_count_changes)
        await strike_train(harness, 100, random)
        steps = len(harness.loop.divert_count_changes) - steps
        counted = await harness.read(STRIKES)
        check(steps == 100, f"the limiter stepped divert_count {steps} times for 100 strikes")
        check(counted == 100, f"STRIKES reads {counted} after 100 strikes")

        # Saturate at 255
        await strike_train(harness, 200, random)
        counted = await harness.read(STRIKES)
        check(counted == 255, f"STRIKES reads {counted} after 300 strikes, not 255")

        # Count two strikes 1.5 cycles apart once
        await harness.write(STRIKES, 0)
        check(await harness.read(STRIKES) == 0, "a write did not clear STRIKES")
        period_s = 1 / parameters.reference_hz
        first_s = harness.loop.time + STRIKE_LEAD_CYCLES * period_s
        harness.loop.strike(first_s, STRIKE_PEAK_A)
        harness.loop.strike(first_s + 1.5 * period_s, -STRIKE_PEAK_A)
        await harness.wait(3 * STRIKE_LEAD_CYCLES)
        counted = await harness.read(STRIKES)
        check(counted == 1, f"STRIKES reads {counted} after two strikes 1.5 cycles apart")
        check(not harness.locked_falls, "lock fell during the strikes")
        report(dut, f"STRIKES counted 100, saturated at 255 and took a close pair as 1, in lock throughout")
    finally:
        harness.stop()


@cocotb.test()
async def close_diverts(dut):
    parameters = nominal_parameters()
    harness = new_harness(dut, parameters)
    await harness.start()
    try:
        await acquire(harness, 16)
        await harness.write(STRIKES, 0)
        period_s = 1 / parameters.reference_hz

        # Two strikes 3 ns apart at each of 16 phases of the reference clock
        counts, unsampled = [], 0
        for phase in range(CLOSE_PHASES):
            edge = round(harness.loop.time / period_s) + STRIKE_LEAD_CYCLES
            first_s = (edge + phase / CLOSE_PHASES) * period_s
            before = await harness.read(STRIKES)
            steps = len(harness.loop.divert_count_changes)
            polarity = 1 if phase % 2 else -1
            harness.loop.strike(first_s, polarity * STRIKE_PEAK_A)
            harness.loop.strike(first_s + CLOSE_GAP_S, -polarity * STRIKE_PEAK_A)
            await harness.wait(3 * STRIKE_LEAD_CYCLES)
            changes = harness.loop.divert_count_changes[steps:]
            check(len(changes) == 2, f"phase {phase}: {len(changes)} diverts from two strikes 3 ns apart, not 2")

            # A single toggle would have flipped back before a rising edge sampled it
            moments = [harness._sim_ps(time_s, "divert_count", value)[0] - harness.origin_ps
                       for time_s, value in changes]
            if moments[0] // harness.period_ps == moments[1] // harness.period_ps:
                unsampled += 1
            counts.append(await harness.read(STRIKES) - before)
        check(counts == [1] * CLOSE_PHASES, f"two diverts 3 ns apart counted {counts} at the 16 phases")
        check(unsampled > 0, "no pair fell between two samples, so the case does not test the count")
        check(not harness.locked_falls, "lock fell during the strikes")
        report(dut, f"two diverts 3 ns apart counted once at all {CLOSE_PHASES} phases, {unsampled} of them with no "
                    f"rising edge between the diverts")
    finally:
        harness.stop()


@cocotb.test()
async def divert_in_acquisition(dut):
    parameters = nominal_parameters()
    harness = new_harness(dut, parameters)
    await harness.start()
    try:
        await harness.write(DIV, divide_code(16))
        await harness.write(CTRL, ENABLE)
        await harness.wait_until(lambda: harness.closings, SEARCH_LIMIT_CYCLES, "the end of the search")

        # Strike while the loop acquires
        steps = len(harness.loop.divert_count_changes)
        period_s = 1 / parameters.reference_hz
        harness.loop.strike(harness.loop.time + STRIKE_LEAD_CYCLES * period_s, STRIKE_PEAK_A)
        await harness.wait(2 * STRIKE_LEAD_CYCLES)
        check(len(harness.loop.divert_count_changes) > steps, "the strike did not step divert_count")
        check(not harness.locked, "the loop locked before the strike")
        await harness.wait_until(lambda: harness.locked, LOCK_LIMIT_CYCLES, "lock after the strike")
        counted = await harness.read(STRIKES)
        check(counted == 0, f"STRIKES reads {counted} after a divert in acquisition")
        report(dut, "a divert before lock left STRIKES at 0")
    finally:
        harness.stop()


@cocotb.test()
async def reset_in_search(dut):
    parameters = nominal_parameters()
    harness = new_harness(dut, parameters, 14)
    await harness.start()
    try:
        await harness.write(DIV, divide_code(14))
        await harness.write(CTRL, ENABLE)
        await harness.wait_until(lambda: len(harness.bands_seen) >= 3, SEARCH_LIMIT_CYCLES, "the second step")

        # Reset in the middle of the search
        searching = await harness.read(STATUS)
        check(searching & SEARCHING, f"STATUS reads {searching:#04x}, not searching")
        dut.rst_n.value = 0
        await Timer(1, unit="ns")
        check(outputs(dut) == RESET_OUTPUTS, f"outputs in reset are {outputs(dut)}")
        await harness.reset()
        values = await registers(harness)
        check(values == RESET_REGISTERS, f"registers after the reset read {values}")

        # Start again and lock
        searches = harness.searches
        await acquire(harness, 14)
        band = await check_locked_on_band(harness, parameters, 14)
        check(harness.searches == searches + 1, "the restart did not run exactly one search")
        report(dut, f"reset in the search, then band {band} and lock")
    finally:
        harness.stop()


@cocotb.test()
async def band_override(dut):
    parameters = nominal_parameters()
    harness = new_harness(dut, parameters, 14)
    await harness.start()
    try:
        # Force a band next to the right one and skip the search
        forced = min(right_bands(parameters, 14)) - 1
        await harness.write(BAND, forced)
        await harness.write(CTRL, BAND_OVERRIDE)
        await harness.wait(2)
        harness.bands_seen.clear()
        await acquire(harness, 14, ENABLE | BAND_OVERRIDE)
        check(harness.bands_seen == {forced}, f"bands {sorted(harness.bands_seen)} were used, not {forced} alone")
        check(await harness.read(BAND) == forced, "BAND does not read the forced band")
        report(dut, f"locked on forced band {forced} without a search")
    finally:
        harness.stop()
