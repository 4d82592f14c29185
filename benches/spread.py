"""Spread of the long benches' figures between parted runs."""

import math
import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import transfer  # noqa: E402
import trim as trim_bench  # noqa: E402
from agree import MODEL_LEAD_IN, RESET_CYCLES  # noqa: E402
from blockruns import measure  # noqa: E402
from sumtrim.model import NO_TRIM, OSR, ModelError, Parameters, coefficients, simulate  # noqa: E402
from sumtrim.sinc2 import Sinc2Error, offset_mv, sinc2_mean  # noqa: E402
from sumtrim.spectrum import SpectrumError, sndr  # noqa: E402

RUNS = 64
# Small input errors do not part the model's runs: 1e-9 FS rms over a whole run parts
# none of 64. Each start is stirred with 0.05 FS rms over its first 32 cycles instead,
# which parts the runs by the time the windows open, and no window sees the stir itself.
PERTURBATION_RMS = 0.05
PERTURBED_CYCLES = 32

# tone of the spectrum bench, whose transistor run drops 48 cycles
TONE_BIN = 5
TONE_AMPLITUDE = 0.5
SPECTRUM_CYCLES = 2048
SPECTRUM_SKIP = 48

# offsets of the trim sweep, over one LSB
TRIM_CENTRE_MV = -10.0
TRIM_OFFSETS = 16


class SpreadError(ValueError):
    pass


# the share of pairs of parted runs whose difference a setting's figure must stay within
PAIR_SHARE = 0.99


@dataclass(frozen=True)
class Summary:
    range: float
    mean: float
    deviation: float
    pairs: float


def summarize(values):
    """Range (largest minus smallest), mean and standard deviation of one figure over the runs."""
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise SpreadError(f"figures must be numbers, got {values!r}") from None
    if array.ndim != 1:
        raise SpreadError(f"figures must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise SpreadError("no figures to spread")
    if not np.all(np.isfinite(array)):
        raise SpreadError("figures hold NaN or infinite values")
    difference = np.abs(array[:, None] - array[None, :])[np.triu_indices(array.size, 1)]
    return Summary(range=float(np.max(array) - np.min(array)), mean=float(np.mean(array)),
                   deviation=float(np.std(array)),
                   pairs=float(np.quantile(difference, PAIR_SHARE, method="higher")) if difference.size else 0.0)


def perturbation(run, cycles):
    """The seeded stir of one start, zero after PERTURBED_CYCLES."""
    if isinstance(run, bool) or int(run) != run or run < 0:
        raise SpreadError(f"run index must be a non-negative integer, got {run!r}")
    sequence = np.zeros(cycles)
    stirred = min(cycles, PERTURBED_CYCLES)
    sequence[:stirred] = np.random.default_rng(int(run)).standard_normal(PERTURBED_CYCLES)[:stirred]
    return sequence * PERTURBATION_RMS


def parting(bits, reference):
    """First cycle at which a run's bits leave the reference's, or None."""
    bits, reference = np.asarray(bits), np.asarray(reference)
    if bits.shape != reference.shape:
        raise SpreadError(f"runs of {bits.shape} and {reference.shape} bits cannot be compared")
    differing = np.flatnonzero(bits != reference)
    return int(differing[0]) if differing.size else None


def trim_offsets_mv(centre_mv, lsb_mv, count):
    """count offsets evenly over one LSB, centred on centre_mv."""
    if isinstance(count, bool) or int(count) != count or count < 1:
        raise SpreadError(f"count must be a positive integer, got {count!r}")
    if not (math.isfinite(lsb_mv) and lsb_mv > 0):
        raise SpreadError(f"LSB must be positive, got {lsb_mv!r}")
    return centre_mv + lsb_mv * ((np.arange(count) + 0.5) / count - 0.5)


def code_of(bits):
    return sum(bit << index for index, bit in enumerate(bits))


def perturbed(params, x, code=NO_TRIM):
    """Bits of the unperturbed run, then of each perturbed start."""
    reference = simulate(params, x, code=code, noise=False).bits
    runs = [simulate(params, x + perturbation(run, x.size), code=code, noise=False).bits for run in range(RUNS)]
    return reference, runs


def report_parting(label, reference, runs, window_start):
    cycles = [parting(bits, reference) for bits in runs]
    parted = [cycle for cycle in cycles if cycle is not None]
    early = sum(cycle < window_start for cycle in parted)
    last = f", the last at cycle {max(parted)}" if parted else ""
    print(f"spread: {label}: {len(parted)} of {len(runs)} runs left the unperturbed run, "
          f"{early} before the window at cycle {window_start}{last}", flush=True)


def transfer_spread(params, level):
    """Range, mean and deviation of the 200-cycle sinc2 mean at one DC input."""
    window = transfer.WINDOW
    x = np.full(MODEL_LEAD_IN + window, float(level))
    reference, runs = perturbed(params, x)
    report_parting(f"transfer at {level:+.2f} FS", reference, runs, MODEL_LEAD_IN)
    return summarize([sinc2_mean(bits[MODEL_LEAD_IN:], window) for bits in runs])


def sndr_spread(params):
    """Range, mean and deviation of the tone run's SNDR."""
    skip = SPECTRUM_SKIP - RESET_CYCLES
    cycles = np.arange(skip + SPECTRUM_CYCLES)

    # phase 0 at the transistor run's time 0, which is RESET_CYCLES before the model's start
    x = TONE_AMPLITUDE * np.sin(2 * np.pi * TONE_BIN * (cycles + RESET_CYCLES) / SPECTRUM_CYCLES)
    reference, runs = perturbed(params, x)
    report_parting("tone", reference, runs, skip)
    return summarize([sndr(bits[skip:].astype(float), OSR, TONE_BIN).sndr_db for bits in runs])


@dataclass(frozen=True)
class TrimSpread:
    offset_mv: float
    codes: Summary
    final_mv: Summary
    lowest_code: int
    highest_code: int


def trim_spread(params, offset):
    """Selected code and final offset over the starts, at one input offset in mV.

    The first window runs at code 32 and the final one in a second run at the selected
    code from its own start. The model's state is not carried across the code change,
    which does not matter for a spread between starts.
    """
    full_scale = params["full_scale_v"]
    weights = coefficients(params).weights
    lead_in = trim_bench.LEAD_IN - RESET_CYCLES
    first_cycles = lead_in + trim_bench.FIRST_WINDOW
    final_start = first_cycles + trim_bench.SETTLE
    x = np.full(final_start + trim_bench.FINAL_WINDOW, offset / (1000 * full_scale))

    codes, finals = [], []
    for run in range(RUNS):
        start = x + perturbation(run, x.size)

        # select from the code-32 window
        first = simulate(params, start[:first_cycles], code=NO_TRIM, noise=False).bits
        code = code_of(trim_bench.select_bits(sinc2_mean(first[lead_in:], trim_bench.FIRST_WINDOW), weights))

        # read the selected code's window
        bits = simulate(params, start, code=code, noise=False).bits
        finals.append(offset_mv(sinc2_mean(bits[final_start:], trim_bench.FINAL_WINDOW), full_scale))
        codes.append(code)
    return TrimSpread(offset_mv=float(offset), codes=summarize(codes), final_mv=summarize(finals),
                      lowest_code=min(codes), highest_code=max(codes))


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"spread: {name} is not set")
    return value


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    started = time.monotonic()

    # load parameters from this corner's own block runs
    try:
        params = Parameters.load(measure(folder / "blocks", header, netlist, ROOT))
    except (ModelError, OSError) as error:
        raise SystemExit(f"spread: {error}") from None
    for line in params.lines():
        print(f"param {line}")
    print(f"spread: block runs took {time.monotonic() - started:.1f} s", flush=True)

    try:
        # measure the transfer means
        for name, level in transfer.INPUTS.items():
            summary = transfer_spread(params, level)
            print(f"spread: transfer at {level:+.2f} FS, mean {summary.mean:+.5f}, "
                  f"deviation {100 * summary.deviation:.4f} %", flush=True)
            print(f"transfer_spread_{name}_pct = {100 * summary.range:.4f}")
            print(f"transfer_pairs_{name}_pct = {100 * summary.pairs:.4f}")

        # measure the tone's SNDR
        summary = sndr_spread(params)
        print(f"spread: SNDR deviation {summary.deviation:.3f} dB", flush=True)
        print(f"sndr_spread_db = {summary.range:.3f}")
        print(f"sndr_pairs_db = {summary.pairs:.3f}")
        print(f"sndr_mean_db = {summary.mean:.3f}")

        # sweep the trim over one LSB
        lsb = offset_mv(coefficients(params).weights[0], params["full_scale_v"])
        trims = []
        for offset in trim_offsets_mv(TRIM_CENTRE_MV, lsb, TRIM_OFFSETS):
            result = trim_spread(params, offset)
            trims.append(result)
            print(f"spread: trim at {offset:+.3f} mV, codes {result.lowest_code} to {result.highest_code} "
                  f"(mean {result.codes.mean:.2f}, deviation {result.codes.deviation:.2f}), final offset mean "
                  f"{result.final_mv.mean:+.4f} mV, deviation {result.final_mv.deviation:.4f} mV, "
                  f"range {result.final_mv.range:.4f} mV", flush=True)
    except (ModelError, Sinc2Error, SpectrumError, SpreadError) as error:
        raise SystemExit(f"spread: {error}") from None
    print(f"trim_code_spread = {max(result.codes.range for result in trims):.0f}")
    print(f"trim_offset_spread_mv = {max(result.final_mv.range for result in trims):.4f}")
    print(f"trim_code_pairs = {max(result.codes.pairs for result in trims):.0f}")
    print(f"trim_offset_pairs_mv = {max(result.final_mv.pairs for result in trims):.4f}")
    print(f"spread: {time.monotonic() - started:.1f} s in all", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
