"""Reset state of the calibration logic."""

import json
import os
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

ROOT = Path(__file__).resolve().parent.parent
OUTPUTS = ("rst_mod", "cal", "trim", "done")
PERIOD_NS = 125
HELD_CYCLES = 4
RELEASED_CYCLES = 16


def unknown_bits(dut):
    """Names of the output bits that are X or Z, as name[bit] for a vector."""
    found = []
    for name in OUTPUTS:
        text = str(getattr(dut, name).value)
        for position, level in enumerate(text):
            if level not in "01":
                found.append(f"{name}[{len(text) - 1 - position}]" if len(text) > 1 else name)
    return found


@cocotb.test()
async def reset_state(dut):
    cocotb.start_soon(Clock(dut.clk, PERIOD_NS, unit="ns").start())
    dut.bit_in.value = 0
    dut.rst_n.value = 1
    unknown = set()

    # run two cycles from power-up with reset off
    for _ in range(2):
        await FallingEdge(dut.clk)
    dut._log.info("before reset: %s", ", ".join(unknown_bits(dut)) or "no unknown outputs")

    # assert reset away from any clock edge
    await Timer(PERIOD_NS // 4, unit="ns")
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    found = unknown_bits(dut)
    dut._log.info("1 ns after reset, before a clock edge: %s", ", ".join(found) or "none unknown")
    unknown.update(found)

    # hold reset for a few clock edges
    for _ in range(HELD_CYCLES):
        await RisingEdge(dut.clk)
        await ReadOnly()
        unknown.update(unknown_bits(dut))
    dut._log.info("after %d cycles in reset: rst_mod=%s cal=%s trim=%s done=%s", HELD_CYCLES,
                  dut.rst_mod.value, dut.cal.value, dut.trim.value, dut.done.value)

    # release reset and watch the first cycles
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    for _ in range(RELEASED_CYCLES):
        await RisingEdge(dut.clk)
        await ReadOnly()
        unknown.update(unknown_bits(dut))
    dut._log.info("after %d cycles out of reset: rst_mod=%s cal=%s trim=%s done=%s", RELEASED_CYCLES,
                  dut.rst_mod.value, dut.cal.value, dut.trim.value, dut.done.value)

    Path(os.environ["RESET_RESULT"]).write_text(json.dumps(sorted(unknown)))


def main():
    from cocotb_tools.check_results import get_results
    from cocotb_tools.runner import get_runner

    folder = Path(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else ".")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    result = folder / "reset_unknown.json"
    result.unlink(missing_ok=True)

    # build the logic and run the test in Icarus
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / "sumtrim_cal.sv"], hdl_toplevel="sumtrim_cal",
                 build_dir=folder / "sim_build", timescale=("1ns", "1ps"), always=True)
    results_xml = runner.test(test_module="reset", hdl_toplevel="sumtrim_cal", seed=1, build_dir=folder / "sim_build",
                              test_dir=folder, results_xml=str(folder / "reset_results.xml"),
                              extra_env={"RESET_RESULT": str(result)})
    tests, failed = get_results(Path(results_xml))
    if tests == 0 or failed or not result.is_file():
        raise SystemExit(f"reset: the simulation failed ({failed} of {tests} tests), see its log above")

    unknown = json.loads(result.read_text())
    print(f"reset: unknown after reset: {', '.join(unknown) or 'none'}")
    print(f"unknown_outputs = {len(unknown)}")


if __name__ == "__main__":
    main()
