"""Every operand pair through each adder of evelm_block, against Python's integer addition."""

import json
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge

BITS = 8
LATENCY = 2
PERIOD_NS = 10
SHOWN = 5


def plain_sum(a, b, cin):
    return a + b


def carried_sum(a, b, cin):
    return a + b + cin


EXPECTED = {
    "hybrid": plain_sum,
    "hybrid_x1": plain_sum,
    "static": plain_sum,
    "kit": plain_sum,
    "yosys": plain_sum,
    "ripple": carried_sum,
}

# the other adders have no carry-in, so the cin = 1 pass checks only these
CARRY_IN = ("ripple",)


def read(sum_port, carry_port):
    """{cout, s} as a whole number, or as its bits when any of them is X or Z."""
    total, carry = sum_port.value, carry_port.value
    try:
        return int(carry) << BITS | int(total)
    except ValueError:
        return f"{carry}{total}"


@cocotb.test()
async def every_operand_pair(dut):
    summary_path = os.environ.get("ADDER_SUMMARY")
    assert summary_path, "ADDER_SUMMARY is not set: it names the JSON file this run writes its counts to"

    # reset
    cocotb.start_soon(Clock(dut.clk, PERIOD_NS, unit="ns").start())
    dut.rst_n.value = 0
    dut.a.value = 0
    dut.b.value = 0
    dut.cin.value = 0
    await ClockCycles(dut.clk, 2)
    dut.rst_n.value = 1

    # every pair with cin = 0, then every pair with cin = 1
    operands = [(a, b, cin) for cin in (0, 1) for a in range(1 << BITS) for b in range(1 << BITS)]
    ports = {name: (getattr(dut, f"s_{name}"), getattr(dut, f"cout_{name}")) for name in EXPECTED}
    checked_on = {0: tuple(EXPECTED), 1: CARRY_IN}
    checked = dict.fromkeys(EXPECTED, 0)
    wrong = dict.fromkeys(EXPECTED, 0)
    first_wrong = {name: [] for name in EXPECTED}

    # operands change on the falling edge, so a result is read LATENCY falling edges later
    for cycle in range(len(operands) + LATENCY):
        await FallingEdge(dut.clk)
        if cycle >= LATENCY:
            a, b, cin = operands[cycle - LATENCY]
            for name in checked_on[cin]:
                got = read(*ports[name])
                want = EXPECTED[name](a, b, cin)
                checked[name] += 1
                if got != want:
                    wrong[name] += 1
                    if len(first_wrong[name]) < SHOWN:
                        first_wrong[name].append({"a": a, "b": b, "cin": cin, "got": got, "expected": want})
        if cycle < len(operands):
            dut.a.value, dut.b.value, dut.cin.value = operands[cycle]

    # summary
    summary = {name: {"checked": checked[name], "wrong": wrong[name], "first_wrong": first_wrong[name]}
               for name in EXPECTED}
    with open(summary_path, "w") as file:
        json.dump(summary, file, indent=1)
    for name in EXPECTED:
        dut._log.info("%s: %d operand pairs checked, %d wrong", name, checked[name], wrong[name])

    failing = {name: first_wrong[name] for name in EXPECTED if wrong[name]}
    assert not failing, f"wrong sums, first of each: {failing}"
