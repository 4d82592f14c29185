"""Offset after trim, at the code the calibration rule selects."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sumtrim.bitstream import read_bits, select  # noqa: E402
from sumtrim.sinc2 import offset_mv, sinc2_mean  # noqa: E402

LEAD_IN = 49
FIRST_WINDOW = 128
FINAL_WINDOW = 200
PERIOD = 125e-9
REFERENCE_STEP = 0.35


def cmim_farads(text, instance):
    """Capacitance of one cap_cmim instance line from its drawn w and l."""
    match = re.search(rf"(?im)^{instance}\s.*\bcap_cmim\b.*\bw=([\d.]+)u\s+l=([\d.]+)u", text)
    if not match:
        raise SystemExit(f"trim: no cap_cmim instance {instance} found")
    width, length = float(match[1]), float(match[2])
    return (1.5e-15 * width * length + 40e-18 * 2 * (width + length))


def subcircuit(text, name):
    match = re.search(rf"(?ims)^\.subckt\s+{name}\b(.*?)^\.ends", text)
    if not match:
        raise SystemExit(f"trim: subcircuit {name} is missing from the netlist")
    return match[1]


def bit_weights(netlist, int1):
    """Weight of each trim bit in units of full scale, from the netlist's capacitors."""
    sampling = cmim_farads(int1, "xcsp")
    array = subcircuit(netlist, "sumtrim_trim")
    weights = []
    for bit in range(6):
        units = re.findall(rf"(?im)^(xc{bit}p\w*)\s+(\S+)\s+(\S+)\s+cap_cmim", array)
        if not units:
            raise SystemExit(f"trim: bit {bit} has no capacitors on the P side")
        values = [cmim_farads(array, name) for name, _, _ in units]

        # bridged bit: units in series, else in parallel
        in_series = any(top.lower() != "topp" for _, top, _ in units)
        capacitance = 1 / sum(1 / value for value in values) if in_series else sum(values)
        weights.append(capacitance / sampling)
    return weights


def trim_of(code, weights):
    """Trim in units of full scale, positive as TRIM rises (offset binary, inverted MSB)."""
    total = sum(weights[bit] for bit in range(5) if code >> bit & 1)
    return total - (0 if code >> 5 & 1 else weights[5])


def select_code(mean_at_32, weights):
    """Successive approximation with the calibration logic's rule: a positive mean clears the bit."""
    code = 32
    for bit in range(5, -1, -1):
        code |= 1 << bit
        predicted = mean_at_32 + trim_of(code, weights) - trim_of(32, weights)
        if predicted > 0:
            code &= ~(1 << bit)
    return code


def run(folder, name, code, window, header, netlist):
    cycles = LEAD_IN + window - 1
    deck = f"""sumtrim trim run at code {code}
.include {header}
.include {netlist}
.include {ROOT}/cells/sumtrim_int1.spice
.include {ROOT}/cells/sumtrim_int2.spice
.include {ROOT}/cells/sumtrim.spice
.param vin_dc=0 vin_amp=0 vin_bin=5 cal=1 code={code} powerup=0
.include {ROOT}/benches/modulator.inc
.option interp method=gear
.save v(bit)
.tran 125n {cycles * PERIOD:.6e}
.control
run
wrdata {name}.txt v(bit)
.endc
.end
"""
    (folder / f"{name}.sp").write_text(deck)
    print(f"trim: running {name} ({LEAD_IN + window} cycles)", flush=True)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"(?im)^\s*error", result.stdout + result.stderr):
        raise SystemExit(f"trim: ngspice failed on {name}, see {folder / (name + '.log')}")
    bits = read_bits(folder / f"{name}.txt", float(os.environ["SIGNOFF_VDD"]))
    return sinc2_mean(select(bits, LEAD_IN, window), window)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    weights = bit_weights(Path(netlist).read_text(), (ROOT / "cells/sumtrim_int1.spice").read_text())

    # measure at no trim, pick the code, measure again
    mean_at_32 = run(folder, "code32", 32, FIRST_WINDOW, header, netlist)
    code = select_code(mean_at_32, weights)
    mean = run(folder, "selected", code, FINAL_WINDOW, header, netlist)

    lsb_mv = offset_mv(weights[0])
    print(f"code = {code}")
    print(f"untrimmed_mv = {offset_mv(mean_at_32):.4f}")
    print(f"predicted_mv = {offset_mv(mean_at_32 + trim_of(code, weights)):.4f}")
    print(f"offset_signed_mv = {offset_mv(mean):.4f}")
    print(f"offset_mv = {abs(offset_mv(mean)):.4f}")
    print(f"lsb_mv = {lsb_mv:.4f}")
    print(f"span_low_mv = {offset_mv(trim_of(0, weights)):.3f}")
    print(f"span_high_mv = {offset_mv(trim_of(63, weights)):.3f}")


if __name__ == "__main__":
    main()
