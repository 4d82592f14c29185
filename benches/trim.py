"""Offset after trim, at the code the calibration rule selects."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from segments import PERIOD, RunError, modulator_head, modulator_run, print_cost  # noqa: E402
from sumtrim.bitstream import read_bits, select  # noqa: E402
from sumtrim.sinc2 import offset_mv, sinc2_mean  # noqa: E402

# RST for 8 cycles and 40 more, as the start-up row needs
LEAD_IN = 49
# A 128-cycle sinc2 mean reads the code-32 offset to within 0.93 LSB in the ideal loop
# (tests/test_sinc2.py), so the selected code lands within 1.5 LSB (1.1 mV) of the
# offset; a 96-cycle window allows 1.85 LSB and would leave the 3 mV row under 1 mV.
FIRST_WINDOW = 128
SETTLE = 8
FINAL_WINDOW = 200
# a trim table whose runs this run of the bench keeps instead of simulating them again
KEEP = "TRIM_KEEP"
# how a bench's line for a seed that it leaves out ends, which the tables read
LEFT_OUT = "so it is not simulated"
TABLE_ROW = re.compile(r"(?m)^   \* - (tt|slow|fast)\n     - (\d+)\n((?:     - .*\n?)+)")


def cmim_of(line):
    """Capacitance of a cap_cmim instance line from its drawn w and l."""
    width, length = re.search(r"(?i)\bw=([\d.]+)u", line), re.search(r"(?i)\bl=([\d.]+)u", line)
    if not (width and length):
        raise SystemExit(f"trim: cannot read w and l of: {line.strip()}")
    width, length = float(width[1]), float(length[1])
    return 1.5e-15 * width * length + 40e-18 * 2 * (width + length)


def cmim_farads(text, instance):
    """Capacitance of one cap_cmim instance from its drawn w and l."""
    match = re.search(rf"(?im)^{instance}\s.*\bcap_cmim\b.*$", text)
    if not match:
        raise SystemExit(f"trim: no cap_cmim instance {instance} found")
    return cmim_of(match[0])


def sampling_farads(int1):
    """Cs1 of the P side: every unit between topp and botp, schematic or extracted."""
    units = re.findall(r"(?im)^x\S*\s+topp\s+botp\s+cap_cmim\b.*$", int1)
    if not units:
        raise SystemExit("trim: no sampling capacitor between topp and botp")
    return sum(cmim_of(line) for line in units)


def subcircuit(text, name):
    match = re.search(rf"(?ims)^\.subckt\s+{name}\b(.*?)^\.ends", text)
    if not match:
        raise SystemExit(f"trim: subcircuit {name} is missing from the netlist")
    return match[1]


def bit_weights(netlist, int1):
    """Magnitude of each trim bit in units of full scale, from the netlist's capacitors."""
    sampling = sampling_farads(int1)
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


def trim_of(bits, weights):
    """Trim in units of full scale; raising TRIM raises the mean of BIT (offset binary, inverted MSB)."""
    return sum(weights[bit] * bits[bit] for bit in range(5)) - weights[5] * (1 - bits[5])


def select_bits(mean_at_32, weights):
    """Successive approximation with the calibration logic's rule: a positive mean clears the bit."""
    bits = [0, 0, 0, 0, 0, 1]
    for bit in range(5, -1, -1):
        bits[bit] = 1
        if mean_at_32 + trim_of(bits, weights) > 0:
            bits[bit] = 0
    return bits


def table_runs(text):
    """Each run in a trim table (doc/trim_table.py's page): (corner, seed) to its cells.

    The cells are code, untrimmed, predicted and trimmed offset, then the commit that ran it
    where the table has that column; a run that printed no figure has its reason fourth.
    """
    header = re.search(r"(?m)^   \* - Corner\n((?:     - .*\n)+)", text)
    if not header or len(header[1].splitlines()) not in (5, 6):
        raise SystemExit("trim: the table has no header row of six or seven columns")
    columns = len(header[1].splitlines()) - 1
    runs = {}
    for corner, seed, rest in TABLE_ROW.findall(text):
        cells = [line[len("     - "):].strip() for line in rest.splitlines()]
        if len(cells) != columns:
            raise SystemExit(f"trim: the table's row for {corner} seed {seed} has {len(cells)} cells after the seed, "
                             f"its header {columns}")
        if (corner, int(seed)) in runs:
            raise SystemExit(f"trim: the table lists {corner} seed {seed} twice")
        runs[(corner, int(seed))] = cells
    if not runs:
        raise SystemExit("trim: the table lists no run")
    return runs


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    text = Path(netlist).read_text()
    weights = bit_weights(text, subcircuit(text, "sumtrim_int1"))

    # signoff sim runs seeds 1 to N; a run that the kept table lists is not simulated again
    corner, seed = os.environ.get("SIGNOFF_CORNER", ""), os.environ.get("SIGNOFF_SEED", "")
    if os.environ.get(KEEP) and seed:
        if (corner, int(seed)) in table_runs(Path(os.environ[KEEP]).read_text()):
            print(f"trim: {corner} seed {seed} is kept from {os.environ[KEEP]}, {LEFT_OUT}")
            return
    cycles = LEAD_IN + FIRST_WINDOW + SETTLE + FINAL_WINDOW - 1
    print(f"trim: {corner or 'nominal'} seed {seed or '-'}, {cycles} cycles", flush=True)

    # run code 32 to the end of the first window, select, then run the selected code
    run = modulator_run(folder / "run", netlist)
    selection = LEAD_IN + FIRST_WINDOW - 1
    try:
        run.advance(selection, lambda start: modulator_head("sumtrim offset trim", header, netlist, start, cal=1))
        run.write_bits(folder / "bits.txt")
        mean_at_32 = sinc2_mean(select(read_bits(folder / "bits.txt", vdd, skip=LEAD_IN), 0, FIRST_WINDOW),
                                FIRST_WINDOW)
        chosen = select_bits(mean_at_32, weights)
        code = sum(bit << index for index, bit in enumerate(chosen))
        print(f"trim: code {code} from a code-32 mean of {offset_mv(mean_at_32):+.3f} mV", flush=True)
        run.advance(cycles, lambda start: modulator_head("sumtrim offset trim", header, netlist, start, cal=1,
                                                         code=code))
    except RunError as error:
        raise SystemExit(f"trim: {error}") from None
    run.write_bits(folder / "bits.txt")
    bits = read_bits(folder / "bits.txt", vdd, skip=LEAD_IN)

    # measure at the selected code
    final = select(bits, FIRST_WINDOW + SETTLE, FINAL_WINDOW)
    mean = sinc2_mean(final, FINAL_WINDOW)
    print(f"code = {code}")
    print(f"untrimmed_mv = {offset_mv(mean_at_32):.4f}")
    print(f"predicted_mv = {offset_mv(mean_at_32 + trim_of(chosen, weights)):.4f}")
    print(f"offset_signed_mv = {offset_mv(mean):.4f}")
    print(f"offset_mv = {abs(offset_mv(mean)):.4f}")
    print(f"lsb_mv = {offset_mv(weights[0]):.4f}")
    print(f"span_low_mv = {offset_mv(trim_of([0] * 6, weights)):.3f}")
    print(f"span_high_mv = {offset_mv(trim_of([1] * 6, weights)):.3f}")
    print_cost([run], "trim")


if __name__ == "__main__":
    main()
