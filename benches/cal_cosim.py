"""Calibration logic against the model, in Icarus."""

import json
import os
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

from sumtrim.model import NO_TRIM, TRIM_BITS, Parameters, coefficients, simulate, trim_of
from sumtrim.sinc2 import sinc2_mean

PERIOD_NS = 125
RESET_CYCLES = 3
AFTER_DONE = 32
WAIT = 64
SETTLE = 16
WINDOW = 256


class ModelLoop:
    """The model run by run, so that BIT at each cycle follows the TRIM of the cycles before.

    The trim enters the model as an input, so a changed code reruns the whole horizon
    with the same seed and length. The noise depends only on both, so the bits already
    driven must come out again, and that is checked at every rerun.
    """

    def __init__(self, params, offset, seed, cycles):
        self.params, self.offset, self.seed = params, offset, seed
        weights = coefficients(params).weights
        self.trims = np.array([trim_of(code, weights) for code in range(2 ** TRIM_BITS)])
        self.codes = np.full(cycles, NO_TRIM)
        self.reruns = 0
        self.bits = self.run()

    def run(self):
        x = self.offset + self.trims[self.codes] - self.trims[NO_TRIM]
        return simulate(self.params, x, code=NO_TRIM, seed=self.seed).bits

    def bit(self, cycle, code):
        if cycle >= self.codes.size:
            raise AssertionError(f"no DONE within the model's {self.codes.size} cycles")
        if self.codes[cycle] != code:
            self.codes[cycle:] = code
            bits = self.run()
            self.reruns += 1
            if not np.array_equal(bits[:cycle + 1], self.bits[:cycle + 1]):
                raise AssertionError(f"rerun at cycle {cycle} changed bits already driven")
            self.bits = bits
        return 1 if self.bits[cycle] > 0 else 0

    def replay(self):
        """Count the steps whose code or decision differs from the sinc2 mean of the bits driven."""
        code, wrong = NO_TRIM, 0
        for step, bit in enumerate(range(TRIM_BITS - 1, -1, -1)):
            start = WAIT + step * (SETTLE + WINDOW)
            if np.any(self.codes[start:start + SETTLE + WINDOW] != code):
                wrong += 1
            if sinc2_mean(self.bits[start + SETTLE:start + SETTLE + WINDOW], WINDOW) > 0:
                code &= ~(1 << bit)
            if bit:
                code |= 1 << (bit - 1)
        return code, wrong


def read(signal, name, cycle):
    value = signal.value
    if not value.is_resolvable:
        raise AssertionError(f"{name} is {value} at cycle {cycle}")
    return int(value)


async def calibrate(dut, params, offset, seed, cycles):
    """Reset the logic and run it to DONE on the model; return (code, done_ns, reruns, reference, wrong)."""
    loop = ModelLoop(params, offset, seed, cycles)
    idle_bit = 1 if params["comp_offset_v"] >= 0 else 0

    # assert reset, release it on a falling edge
    await FallingEdge(dut.clk)
    dut.rst_n.value = 0
    dut.bit_in.value = idle_bit
    for _ in range(RESET_CYCLES):
        await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    released = get_sim_time("ns")

    held = 0
    cycle = 0
    clock_cycle = 0
    done_ns = None
    after_done = 0
    while True:

        # sample the outputs just after the rising edge
        await RisingEdge(dut.clk)
        await ReadOnly()
        clock_cycle += 1
        rst_mod = read(dut.rst_mod, "rst_mod", clock_cycle)
        cal = read(dut.cal, "cal", clock_cycle)
        code = read(dut.trim, "trim", clock_cycle)
        done = read(dut.done, "done", clock_cycle)
        if done and done_ns is None:
            done_ns = get_sim_time("ns") - released
            final = code
        if done_ns is not None:
            if not done or cal or rst_mod or code != final:
                raise AssertionError(f"cycle {clock_cycle}: after DONE, done={done} cal={cal} "
                                     f"rst_mod={rst_mod} trim={code} (final {final})")
            after_done += 1
            if after_done > AFTER_DONE:
                break
        elif not cal:
            raise AssertionError(f"cycle {clock_cycle}: CAL low before DONE")

        # drive the model's bit for this cycle
        await FallingEdge(dut.clk)
        if rst_mod:
            if cycle:
                raise AssertionError(f"cycle {clock_cycle}: RST raised again after its release")
            held += 1
            dut.bit_in.value = idle_bit
        else:
            dut.bit_in.value = loop.bit(cycle, code)
            cycle += 1

    if not 8 <= held <= 10:
        raise AssertionError(f"RST held for {held} cycles after reset, expected 8 and the two of the synchroniser")
    reference, wrong = loop.replay()
    return final, done_ns, loop.reruns, reference, wrong


@cocotb.test()
async def calibration(dut):
    job = json.loads(Path(os.environ["CAL_JOB"]).read_text())
    params = Parameters.load(job["params"])
    cocotb.start_soon(Clock(dut.clk, PERIOD_NS, unit="ns").start())

    # run every offset from its own reset
    results = []
    for index, (offset, seed) in enumerate(zip(job["offsets"], job["seeds"])):
        code, done_ns, reruns, reference, wrong = await calibrate(dut, params, offset, seed, job["cycles"])
        dut._log.info("offset %d of %d: %.6f FS, code %d (reference %d), DONE after %.1f us, %d model reruns",
                      index + 1, len(job["offsets"]), offset, code, reference, done_ns / 1000, reruns)
        results.append({"offset": offset, "seed": seed, "code": code, "done_ns": done_ns,
                        "reference": reference, "wrong_steps": wrong})

    Path(job["results"]).write_text(json.dumps(results, indent=1))
