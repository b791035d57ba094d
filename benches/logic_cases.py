"""Self-checking cases of the control logic"""

import cocotb
from cocotb.triggers import Timer

from harness import (AUTO_RECAL, BAND, BAND_OVERRIDE, COUNT, CTRL, DIV, ENABLE, LOCKED, LOST_LOCK, CAL_FAIL,
                     SEARCHING, STATUS, STRIKES, Harness, HarnessError)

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
        check(await harness._transfer(DIV, True, 2) == 0, "prdata is not zero during a write")
    finally:
        harness.stop()
