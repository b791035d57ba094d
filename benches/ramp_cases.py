"""Cocotb cases of the logic around one corner's model"""

import json
import os
from pathlib import Path

import cocotb

from benches import ramp_mode
from benches.harness import BAND, CAL_FAIL, COUNT, CTRL, DIV, ENABLE, LOCKED, STATUS, Harness, HarnessError, divide_code
from model import analysis, pll

WINDOW_LOW, WINDOW_HIGH = 0.3, 0.7
LOCK_LIMIT_CYCLES = 80_000
RAMP_S = 1e-3
SAMPLE_CYCLES = 250
RAMP_STRIDE = 16
HOLD_WINDOWS = 2
# Stop the first window's sample this many cycles short of each end, inside the band's own window
WINDOW_GUARD = 8


def ratios(variable):
    text = os.environ.get(variable, "")
    try:
        return [int(word) for word in text.split(",")]
    except ValueError:
        raise RuntimeError(f"${variable} is '{text}', not a list of ratios") from None


COLD_START_RATIOS = ratios("ROWVANE_COLD_START_RATIOS")
RAMPS = [(direction, ratio) for ratio in ratios("ROWVANE_RAMP_RATIOS") for direction in ramp_mode.DIRECTIONS]
RETURN_RATIOS = ratios("ROWVANE_RETURN_RATIOS")


def check(condition, message):
    if not condition:
        raise HarnessError(message)


def corner_parameters():
    return pll.Parameters.load(os.environ["ROWVANE_RAMP_PARAMETERS"])


def corner_temperature():
    return float(os.environ["ROWVANE_RAMP_TEMPERATURE"])


def write_record(name, record):
    folder = Path(os.environ["ROWVANE_RAMP_RECORDS"])
    (folder / f"{name}.json").write_text(json.dumps(record, indent=1) + "\n")


def window(parameters):
    return WINDOW_LOW * parameters.vdd, WINDOW_HIGH * parameters.vdd


def predicted_bands(parameters, ratio, temperature):
    """Bands the search can choose, from the model's own tuning at the preset."""
    outcomes, missing = ramp_mode.predicted_searches(parameters.tuning, [(ratio, temperature)], parameters.preset_v,
                                                     parameters.reference_hz)
    check(not missing, f"the tuning lacks bands {sorted(missing)} that the search at N = {ratio} counts")
    return {outcome.chosen for outcome in outcomes[(ratio, temperature)]}


async def acquire(harness, ratio):
    """Enable with auto_recal clear and wait for lock; report cal_fail if the search ended in it."""
    await harness.write(DIV, divide_code(ratio))
    await harness.write(CTRL, ENABLE)
    return await wait_for_lock(harness, ratio)


async def wait_for_lock(harness, ratio):
    try:
        return await harness.wait_until(lambda: harness.locked, LOCK_LIMIT_CYCLES, f"lock at N = {ratio}")
    except HarnessError as failure:
        status = await harness.read(STATUS)
        band = await harness.read(BAND)
        raise HarnessError(f"{failure}: STATUS {status:#04x}, cal_fail {bool(status & CAL_FAIL)}, band {band}, "
                           f"vctrl {harness.loop.vctrl:.4f} V") from None


async def first_window(harness, parameters, ratio, temperature):
    """The first search window's count, and its error in counts against the ring held at the preset.

    The error comes from the model's ring cycles over the window, so it keeps the fraction of a count that the
    logic's whole count drops.
    """
    trial = ramp_mode.FIRST_TRIAL
    await harness.wait_until(lambda: harness.controls.get("band") == trial, LOCK_LIMIT_CYCLES,
                             f"the first trial band at N = {ratio}", step_cycles=1)

    # Sample the ring across the window
    loop = harness.loop
    await harness.wait(ramp_mode.SETTLE_CYCLES + WINDOW_GUARD)
    start_s, start_cycles = loop.time, loop.ring_cycles
    await harness.wait(ramp_mode.WINDOW_CYCLES - 2 * WINDOW_GUARD)
    span_s, cycles = loop.time - start_s, loop.ring_cycles - start_cycles
    check(harness.controls["band"] == trial, f"band {harness.controls['band']} replaced band {trial} within its window")
    held = parameters.tuning.frequency(trial, parameters.preset_v, temperature) * span_s
    scale = ramp_mode.WINDOW_CYCLES / (span_s * parameters.reference_hz * ramp_mode.FB_SLOW_DIVIDE * ratio)
    error = (cycles - held) * scale

    # Read the count once the window has closed
    await harness.wait(2 * WINDOW_GUARD)
    return int(harness.dut.count.value), error


async def check_lock(harness, parameters, ratio, temperature):
    band = await harness.read(BAND)
    status = await harness.read(STATUS)
    count = await harness.read(COUNT)
    expected = predicted_bands(parameters, ratio, temperature)
    low, high = window(parameters)
    vctrl = harness.loop.vctrl
    check(status == LOCKED, f"STATUS reads {status:#04x} in lock, not {LOCKED:#04x}")
    check(band in expected, f"N = {ratio} locked on band {band}, not on one of {sorted(expected)}")
    check(count == ramp_mode.TARGET_COUNT // 2, f"COUNT reads {count} in lock")
    check(low <= vctrl <= high, f"vctrl {vctrl:.4f} V in lock lies outside {low:.4f} to {high:.4f} V")
    return band


def ramp_temperature(start_s, first_c, last_c, length_s):
    rate = (last_c - first_c) / length_s

    def temperature(time_s):
        if time_s <= start_s:
            return first_c
        if time_s >= start_s + length_s:
            return last_c
        return first_c + rate * (time_s - start_s)

    return temperature


@cocotb.test()
@cocotb.parametrize(ratio=COLD_START_RATIOS)
async def cold_start(dut, ratio):
    parameters = corner_parameters()
    harness = Harness(dut, pll.Loop(parameters, ratio, ramp_mode.IDLE_BAND, temperature=ramp_mode.NOMINAL_C))
    await harness.start()
    try:
        waited = await acquire(harness, ratio)
        band = await check_lock(harness, parameters, ratio, ramp_mode.NOMINAL_C)
        check(harness.searches == 1, f"{harness.searches} searches for one enable")
        dut._log.info(f"N = {ratio} at 25 C: band {band}, locked after {waited} cycles, "
                      f"vctrl {harness.loop.vctrl:.4f} V, no cal_fail")
    finally:
        harness.stop()


@cocotb.test()
@cocotb.parametrize((("direction", "ratio"), RAMPS))
async def ramp(dut, direction, ratio):
    first_c, last_c = ramp_mode.DIRECTIONS[direction]
    parameters = corner_parameters()
    model = pll.Loop(parameters, ratio, ramp_mode.IDLE_BAND, temperature=first_c)
    harness = Harness(dut, model)
    low, high = window(parameters)
    record = {"case": f"ramp_{direction}_n{ratio}", "direction": direction, "ratio": ratio, "band": -1,
              "ramp_done": False, "slips": 0, "counted_slips": 0, "vctrl_low_v": None, "vctrl_high_v": None,
              "vctrl_first_v": None, "vctrl_last_v": None, "window_low_v": low, "window_high_v": high}
    await harness.start()
    try:
        # Search and lock at the first temperature
        await acquire(harness, ratio)
        band = record["band"] = await check_lock(harness, parameters, ratio, first_c)
        falls = len(harness.locked_falls)

        # Ramp with the band frozen, then hold the last temperature. The logic's outputs to the loop hold still
        # while it stays locked, so the harness may wake once every few periods.
        harness.stride = RAMP_STRIDE
        start_s = model.time
        slips = model.slips
        references, feedbacks = len(model.reference_edges), len(model.fb_edges)
        model.temperature = ramp_temperature(start_s, first_c, last_c, RAMP_S)
        samples = [model.vctrl]
        for _ in range(round(RAMP_S * parameters.reference_hz) // SAMPLE_CYCLES):
            await harness.wait(SAMPLE_CYCLES)
            samples.append(model.vctrl)
        record.update(ramp_done=True, vctrl_low_v=min(samples), vctrl_high_v=max(samples),
                      vctrl_first_v=samples[0], vctrl_last_v=samples[-1])
        await harness.wait(HOLD_WINDOWS * ramp_mode.WINDOW_CYCLES)
        record["slips"] = model.slips - slips
        record["counted_slips"] = analysis.count_slips(model.reference_edges[references:], model.fb_edges[feedbacks:])

        # Judge the slips, the lock and the frozen band
        status = await harness.read(STATUS)
        check(record["slips"] == 0 and record["counted_slips"] == 0,
              f"the model slipped {record['slips']} times by the PFD and {record['counted_slips']} by whole cycles")
        check(len(harness.locked_falls) == falls, f"lock fell at {harness.locked_falls[falls:]} s")
        check(status == LOCKED, f"STATUS reads {status:#04x} after the ramp, not {LOCKED:#04x}")
        check(await harness.read(BAND) == band and harness.searches == 1, "the band moved during the ramp")
        dut._log.info(f"{direction} ramp at N = {ratio}: band {band}, vctrl {samples[0]:.4f} to {samples[-1]:.4f} V, "
                      f"{min(samples):.4f} to {max(samples):.4f} V over the ramp, no slip, lock held")
    finally:
        write_record(record["case"], record)
        harness.stop()


@cocotb.test()
async def ratio_return(dut):
    low, high = RETURN_RATIOS
    temperature = corner_temperature()
    trial = ramp_mode.FIRST_TRIAL
    parameters = corner_parameters()
    harness = Harness(dut, pll.Loop(parameters, low, ramp_mode.IDLE_BAND, temperature=temperature))
    await harness.start()
    try:
        # Cold start at the lower ratio
        await harness.write(DIV, divide_code(low))
        await harness.write(CTRL, ENABLE)
        cold_count, cold_error = await first_window(harness, parameters, low, temperature)
        await wait_for_lock(harness, low)
        cold = await check_lock(harness, parameters, low, temperature)
        dut._log.info(f"cold start at N = {low}, {temperature:g} C: band {trial} counted {cold_count} "
                      f"({cold_error:+.5f} against the preset), locked on band {cold}")

        # Lock at the higher ratio
        await harness.write(DIV, divide_code(high))
        await harness.wait_until(lambda: not harness.locked, 16, "the end of lock after a DIV write")
        await wait_for_lock(harness, high)
        middle = await check_lock(harness, parameters, high, temperature)
        dut._log.info(f"N = {high}: locked on band {middle}, vctrl {harness.loop.vctrl:.4f} V")
        check(middle != trial, f"N = {high} locked on the first trial band, so its window cannot be told apart")

        # Return to the lower ratio from the higher ratio's lock voltage
        vctrl = harness.loop.vctrl
        await harness.write(DIV, divide_code(low))
        count, error = await first_window(harness, parameters, low, temperature)
        dut._log.info(f"back at N = {low} from vctrl {vctrl:.4f} V: band {trial} counted {count} "
                      f"({error:+.5f} against the preset)")
        await wait_for_lock(harness, low)
        back = await check_lock(harness, parameters, low, temperature)
        dut._log.info(f"back at N = {low}: locked on band {back}, cold start chose band {cold}")

        # Judge the band and the first window
        check(back == cold, f"N = {low} locked on band {back} after N = {high}, on band {cold} from a cold start")
        check(abs(error) < ramp_mode.COUNT_SLACK,
              f"the first window after the return read {error:+.4f} counts off the preset's count, "
              f"beyond the {ramp_mode.COUNT_SLACK} that the search prediction allows")
        check(harness.searches == 3, f"{harness.searches} searches for one enable and two DIV writes")
    finally:
        harness.stop()
