"""Calibration logic bench around the model."""

import argparse
import json
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from blockruns import measure  # noqa: E402
from sumtrim.model import LEAD_IN, NO_TRIM, TRIM_BITS, ModelError, Parameters, coefficients, simulate, trim_of  # noqa: E402
from sumtrim.sinc2 import offset_mv, sinc2_mean  # noqa: E402
import trim as rule  # noqa: E402

OFFSETS = 11
# 1704 cycles reach DONE after RST; the rest is margin for a slow logic to show
MODEL_CYCLES = 2048
RULE_WINDOW = 128


def parameters(folder, given):
    """The model's parameters and where they came from."""
    if given:
        path, origin = Path(given).resolve(), f"parameter file {given}"
    else:
        header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
        if not (header and netlist):
            raise SystemExit("cal: no SIGNOFF_HEADER and SIGNOFF_NETLIST for block runs, and no --params")
        started = time.monotonic()
        path = measure(folder / "blocks", header, netlist, ROOT)
        origin = f"block runs at corner {os.environ.get('SIGNOFF_CORNER', '?')} in {time.monotonic() - started:.1f} s"
    try:
        params = Parameters.load(path)
    except ModelError as error:
        raise SystemExit(f"cal: {error}") from None
    print(f"cal: parameters from {origin} ({path})", flush=True)
    for line in params.lines():
        print(f"param {line}")
    return path, params


def rule_weights(params):
    """The trim bench's weights from the netlist's capacitors, or the model's without a netlist."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        print("cal: no netlist, so the rule uses the model's trim weights", flush=True)
        return list(coefficients(params).weights)
    text = Path(netlist).read_text()
    return rule.bit_weights(text, rule.subcircuit(text, "sumtrim_int1"))


def rule_code(params, offset, seed, weights):
    """The trim bench's code: one sinc2 mean at code 32 after the lead-in, then its search."""
    run = simulate(params, np.full(LEAD_IN + RULE_WINDOW, offset), code=NO_TRIM, seed=seed)
    mean = sinc2_mean(run.bits[LEAD_IN:], RULE_WINDOW)
    return sum(bit << index for index, bit in enumerate(rule.select_bits(mean, weights)))


def cosimulate(folder, job):
    """Run the logic in Icarus against the model for every offset of the job."""
    from cocotb_tools.check_results import get_results
    from cocotb_tools.runner import get_runner

    job_path = folder / "cal_job.json"
    job_path.write_text(json.dumps(job, indent=1))
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / "sumtrim_cal.sv"], hdl_toplevel="sumtrim_cal",
                 build_dir=folder / "sim_build", timescale=("1ns", "1ps"), always=True)
    results_xml = runner.test(test_module="cal_cosim", hdl_toplevel="sumtrim_cal", seed=1,
                              build_dir=folder / "sim_build", test_dir=folder,
                              results_xml=str(folder / "cal_results.xml"), extra_env={"CAL_JOB": str(job_path)})
    tests, failed = get_results(Path(results_xml))
    if tests == 0 or failed:
        raise SystemExit(f"cal: the co-simulation failed ({failed} of {tests} tests), see its log above")
    return json.loads(Path(job["results"]).read_text())


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", help="parameter file in place of block runs")
    parser.add_argument("--out", help="run folder when not run by signoff")
    arguments = parser.parse_args()
    folder = Path(arguments.out or os.environ.get("SIGNOFF_DIR", ".")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()

    path, params = parameters(folder, arguments.params)
    weights = coefficients(params).weights
    trims = np.array([trim_of(code, weights) for code in range(2 ** TRIM_BITS)])
    weights_of_rule = rule_weights(params)
    lsb_mv = offset_mv(weights[0], params["full_scale_v"])

    # spread the offsets over the span the trim can cancel, ends included
    offsets = np.linspace(-trims[-1], -trims[0], OFFSETS)
    seeds = list(range(1, OFFSETS + 1))
    print(f"cal: {OFFSETS} offsets from {offset_mv(offsets[0], params['full_scale_v']):.3f} to "
          f"{offset_mv(offsets[-1], params['full_scale_v']):.3f} mV, LSB {lsb_mv:.4f} mV, "
          f"seeds {seeds[0]} to {seeds[-1]}", flush=True)

    # run the logic on the model
    job = {"params": str(path), "offsets": offsets.tolist(), "seeds": seeds, "cycles": MODEL_CYCLES,
           "results": str(folder / "cal_codes.json")}
    results = cosimulate(folder, job)
    if len(results) != OFFSETS:
        raise SystemExit(f"cal: {len(results)} results for {OFFSETS} offsets")

    # compare each code with the best and with the rule's
    print("cal: offset_mv  logic  reference  best  rule  done_us")
    errors, differences, done, astray = [], [], [], 0
    for result in results:
        offset = result["offset"]
        best = int(np.argmin(np.abs(offset + trims)))
        code_of_rule = rule_code(params, offset, result["seed"], weights_of_rule)
        errors.append(abs(result["code"] - best))
        differences.append(abs(result["code"] - code_of_rule))
        done.append(result["done_ns"] / 1000)
        astray += result["wrong_steps"] + (result["code"] != result["reference"])
        print(f"cal: {offset_mv(offset, params['full_scale_v']):9.3f}  {result['code']:5d}  {result['reference']:9d}  "
              f"{best:4d}  {code_of_rule:4d}  {done[-1]:7.2f}")

    # The reference replays each step's sinc2 mean of the bits the model gave; a logic
    # that strays from it still prints its figures, so that the code row judges it.
    print(f"cal: {astray} step codes or final codes differ from the sinc2 reference", flush=True)
    print(f"cal: took {time.monotonic() - started:.1f} s", flush=True)
    print(f"code_error_lsb = {max(errors)}")
    print(f"done_us = {max(done):.3f}")
    print(f"rule_difference_codes = {max(differences)}")


if __name__ == "__main__":
    main()
