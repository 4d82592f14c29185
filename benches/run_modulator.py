"""Modulator benches: run a deck with the modulator on transistors, then measure."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sumtrim.bitstream import ones_fraction, read_bits, select  # noqa: E402
from sumtrim.sinc2 import sinc2_mean  # noqa: E402
from sumtrim.spectrum import sndr  # noqa: E402

# Integration settings, tried in this order. ngspice stops some runs with 'timestep
# too small' on the strobe edge; such a run is repeated from the start with the
# next setting, and every attempt keeps its own log.
ATTEMPTS = [
    "reltol=2e-3 abstol=1e-10 rshunt=1e12",
    "method=gear itl4=100 abstol=1e-10 rshunt=1e12",
    "reltol=1e-3 abstol=1e-10 rshunt=1e12 itl4=100",
]
FAILED = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|interrupted due to error")
FIGURE = re.compile(r"(?m)^([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")

LEAD_IN = 49
SPECTRUM_CYCLES = 2048
TRANSFER_WINDOW = 200
TRANSFER_INPUTS = {"bit_m040.txt": -0.4, "bit_p000.txt": 0.0, "bit_p040.txt": 0.4}


def deck_text(template, header, netlist, options):
    """The bench deck with the corner's models and cells, whole paths, and one attempt's options."""
    lines = template.read_text().split("\n")
    body = []
    for line in lines[1:]:
        line = re.sub(r"^\.include (cells|benches)/", rf".include {ROOT}/\1/", line)
        if re.match(r"(?i)^\.option\b", line) and "abstol" in line:
            interp = " interp" if re.search(r"\binterp\b", line) else ""
            line = f".option{interp} {options}"
        body.append(line)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body])


def run_attempts(name, folder, deck_for):
    """Run deck_for(options) for each setting until one finishes. Returns the log of the run that did."""
    for attempt, options in enumerate(ATTEMPTS, 1):
        deck = folder / f"{name}{attempt}.sp"
        deck.write_text(deck_for(options))
        print(f"{name}: attempt {attempt} with {options}", flush=True)
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
        log = result.stdout + result.stderr
        (folder / f"{name}{attempt}.log").write_text(log)
        trouble = FAILED.search(log)
        if result.returncode == 0 and not trouble:
            return log
        print(f"{name}: attempt {attempt} failed: {trouble[0] if trouble else result.returncode}", flush=True)
    raise SystemExit(f"{name}: every attempt failed, see {folder}")


def simulate(template, folder):
    """Run the bench deck at the corner, with the settings tried in turn."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    return run_attempts(template.stem, folder, lambda options: deck_text(template, header, netlist, options))


def measure_spectrum(folder, vdd):
    bits = select(read_bits(folder / "bit.txt", vdd), LEAD_IN, SPECTRUM_CYCLES)
    result = sndr(bits, osr=64, tone_bin=5)
    print(f"sndr_db = {result.sndr_db:.3f}")
    print(f"signal_dbfs = {result.signal_dbfs:.3f}")
    print(f"ones_fraction = {ones_fraction(bits):.4f}")


def measure_transfer(folder, vdd):
    worst = None
    for name, level in TRANSFER_INPUTS.items():
        bits = select(read_bits(folder / name, vdd), LEAD_IN, TRANSFER_WINDOW)
        mean = sinc2_mean(bits, TRANSFER_WINDOW)
        print(f"mean_{name[4:8]} = {mean:.5f}")
        error = 100 * abs(mean - level)
        worst = error if worst is None else max(worst, error)
    print(f"error_pct = {worst:.4f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", type=Path)
    parser.add_argument("--measure", choices=["spectrum", "transfer"])
    arguments = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])

    # simulate, then pass on the deck's own figures
    log = simulate(ROOT / arguments.deck, folder)
    for name, value in FIGURE.findall(log):
        print(f"{name} = {value}")

    # measure the bitstream
    if arguments.measure == "spectrum":
        measure_spectrum(folder, vdd)
    elif arguments.measure == "transfer":
        measure_transfer(folder, vdd)


if __name__ == "__main__":
    main()
