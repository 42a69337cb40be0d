"""Every operand pair through evelm_block, against Python's integer addition."""

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge

BITS = 8
LATENCY = 2
PERIOD_NS = 10


def expected(a, b):
    total = a + b
    return total & ((1 << BITS) - 1), total >> BITS


def read(handle):
    value = handle.value
    return int(value) if value.is_resolvable else str(value)


@cocotb.test()
async def every_operand_pair(dut):
    cocotb.start_soon(Clock(dut.clk, PERIOD_NS, unit="ns").start())
    dut.rst_n.value = 0
    dut.a.value = 0
    dut.b.value = 0
    await ClockCycles(dut.clk, 2)
    dut.rst_n.value = 1

    # operands change on the falling edge, so a result is read LATENCY falling edges later
    pairs = [(a, b) for a in range(1 << BITS) for b in range(1 << BITS)]
    wrong, checked = [], 0
    for cycle in range(len(pairs) + LATENCY):
        await FallingEdge(dut.clk)
        if cycle >= LATENCY:
            a, b = pairs[cycle - LATENCY]
            got = (read(dut.s), read(dut.cout))
            if got != expected(a, b):
                wrong.append(f"{a} + {b}: s, cout = {got}, expected {expected(a, b)}")
            checked += 1
        if cycle < len(pairs):
            dut.a.value, dut.b.value = pairs[cycle]

    dut._log.info("%d operand pairs checked, %d wrong", checked, len(wrong))
    assert checked == len(pairs) == 1 << (2 * BITS)
    assert not wrong, f"{len(wrong)} wrong, first: " + "; ".join(wrong[:5])
