"""Model sweep of ota1's gain."""

import argparse
import math
import subprocess
import sys
import textwrap
from datetime import date
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "doc"))

from sumtrim.distortion import AMPLITUDE_DBFS, CLOCK_HZ, POINTS, TONE_BIN, model_hd3  # noqa: E402
from sumtrim.model import IDEAL, LEAD_IN, ModelError, Parameters, sndr_run  # noqa: E402
from rst import list_table  # noqa: E402

A0_VALUES = (10, 20, 30, 50, 70, 100, 150, 200, 300, 500, 1e3, 2e3, 5e3, 1e4, 2e4, 5e4, 1e5)
Q2_SCALES = (0.1, 0.2, 0.5, 1, 2, 2.5, 5, 10, 30)
SEEDS = tuple(range(1, 33))
SNDR_POINTS = 16384
SNDR_BIN = 41
SNDR_DBFS = -6.0
DROP_DB = 1.0
HD3_BUDGET_DBC = -88.0
WIDTH = 100


def commit():
    head = subprocess.run(["git", "log", "-1", "--format=%h"], cwd=ROOT, capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--", "sumtrim", "doc/gain_sweep.py"],
                             cwd=ROOT, capture_output=True, text=True)
    text = head.stdout.strip() or "unknown"
    return text + (" with uncommitted changes in sumtrim/ or doc/gain_sweep.py" if changed.stdout.strip() else "")


def relative(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def paragraph(*sentences):
    return textwrap.fill(" ".join(sentences), WIDTH).splitlines() + [""]


def point(params, label):
    """SNDR over the seeds with noise on, the gain term, and HD3 with noise off."""
    runs = [sndr_run(params, seed=seed, n=SNDR_POINTS, tone_bin=SNDR_BIN, amplitude_dbfs=SNDR_DBFS)
            for seed in SEEDS]
    sndr = np.array([run.sndr_db for run in runs])
    gain_term = np.array([run.term_db["gain"] for run in runs])
    harmonic = model_hd3(params)
    result = {"sndr": float(np.mean(sndr)), "low": float(np.min(sndr)), "high": float(np.max(sndr)),
              "error": float(np.std(sndr, ddof=1) / math.sqrt(len(sndr))),
              "gain_term": float(np.mean(gain_term)), "hd3": harmonic.dbc, "counted": harmonic.counted}
    print(f"gain_sweep: {label}: SNDR {result['sndr']:.2f} dB ({result['low']:.2f} to {result['high']:.2f}), "
          f"gain term {result['gain_term']:.1f} dB, HD3 {harmonic.dbc:.1f} dBc "
          f"({'counted' if harmonic.counted else 'not counted'})", file=sys.stderr, flush=True)
    return result


def sndr_crossing(points, level):
    """A0 at which the mean SNDR first falls below level, coming down from high gain.

    Interpolated in log A0 between the two points around the crossing. None when every
    point stays at or above level, the highest A0 when even that one lies below.
    """
    ordered = sorted(points, reverse=True)
    if ordered[0][1]["sndr"] < level:
        return ordered[0][0]
    for (a0_high, high), (a0_low, low) in zip(ordered, ordered[1:]):
        if low["sndr"] < level:
            share = (high["sndr"] - level) / (high["sndr"] - low["sndr"])
            return 10 ** (math.log10(a0_high) + share * (math.log10(a0_low) - math.log10(a0_high)))
    return None


def hd3_crossing(points, level):
    """A0 from which HD3 stays below level, interpolated in log A0.

    None when the highest A0 is still at or above level, the lowest A0 when every
    point lies below.
    """
    ordered = sorted(points, reverse=True)
    if ordered[0][1]["hd3"] >= level:
        return None
    for (a0_high, high), (a0_low, low) in zip(ordered, ordered[1:]):
        if low["hd3"] >= level:
            share = (level - high["hd3"]) / (low["hd3"] - high["hd3"])
            return 10 ** (math.log10(a0_high) + share * (math.log10(a0_low) - math.log10(a0_high)))
    return ordered[-1][0]


def hd3_cell(result):
    return f"{result['hd3']:.1f}" + ("" if result["counted"] else " (bound)")


def hd3_reading(result):
    return f"{result['hd3']:.1f} dBc" if result["counted"] else f"at most {result['hd3']:.1f} dBc"


def plot(path, a0_points, reference, q2_points, fitted_a0):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    accepted = [(scale, result) for scale, _, result in q2_points if result is not None]
    every = [result for _, result in a0_points] + [result for _, result in accepted]
    sndr_limits = (math.floor(min(result["sndr"] for result in every)) - 1,
                   math.ceil(max(result["sndr"] for result in every)) + 1)
    hd3_limits = (math.floor(min(result["hd3"] for result in every) / 10) * 10,
                  math.ceil(max(result["hd3"] for result in every) / 10) * 10)
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), dpi=90)

    def draw(axis, x, results, label):
        axis.semilogx(x, [result["sndr"] for result in results], "o-", color="tab:blue")
        axis.set_ylim(*sndr_limits)
        axis.set_xlabel(label)
        axis.set_ylabel("SNDR (dB)", color="tab:blue")
        twin = axis.twinx()
        twin.semilogx(x, [result["hd3"] for result in results], "s-", color="tab:red")
        twin.axhline(HD3_BUDGET_DBC, color="tab:red", linestyle=":")
        twin.set_ylim(*hd3_limits)
        twin.set_ylabel("HD3 (dBc)", color="tab:red")

    # draw both against A0, with the 1 dB drop and the file's A0
    draw(axes[0], [a0 for a0, _ in a0_points], [result for _, result in a0_points], "A0 of ota1 (V/V)")
    axes[0].axhline(reference["sndr"] - DROP_DB, color="tab:blue", linestyle=":")
    axes[0].axvline(fitted_a0, color="grey", linestyle="--")

    # draw both against q2
    draw(axes[1], [scale for scale, _ in accepted], [result for _, result in accepted],
         "q2 / q2 of the parameter file")

    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", nargs="?", default=str(ROOT / "tests" / "cases" / "model_tt_nominal.json"),
                        help="model parameter file (JSON)")
    parser.add_argument("--out", default=str(ROOT / "doc" / "gain_sweep.rst"))
    parser.add_argument("--png", default=str(ROOT / "doc" / "gain_sweep.png"),
                        help="picture of the sweep, or an empty string for none")
    args = parser.parse_args()

    try:
        base = Parameters.load(args.params)
    except ModelError as error:
        raise SystemExit(f"gain_sweep: {error}") from None
    fitted_a0, fitted_q2, fitted_q4 = base["a0_1"], base["q2_1"], base["q4_1"]
    source = relative(args.params)
    print(f"gain_sweep: {source}, A0 {fitted_a0:g}, q2 {fitted_q2:g}, q4 {fitted_q4:g}, "
          f"{len(SEEDS)} seeds a point", file=sys.stderr, flush=True)

    # sweep A0 alone, with the ideal set's A0 standing for infinite gain
    reference = point(base.replace(a0_1=IDEAL["a0_1"]), f"A0 {IDEAL['a0_1']:g}")
    own = point(base, f"A0 {fitted_a0:g} (parameter file)")
    a0_points = [(a0, point(base.replace(a0_1=a0), f"A0 {a0:g}")) for a0 in A0_VALUES if a0 != fitted_a0]
    a0_points = sorted(a0_points + [(fitted_a0, own)])
    level = reference["sndr"] - DROP_DB
    sndr_limit = sndr_crossing(a0_points, level)
    hd3_limit = hd3_crossing(a0_points, HD3_BUDGET_DBC)

    # sweep q2 alone, keeping the points that the model refuses
    q2_points = []
    for scale in Q2_SCALES:
        try:
            params = base.replace(q2_1=fitted_q2 * scale)
        except ModelError as error:
            print(f"gain_sweep: q2 x{scale:g}: refused ({error})", file=sys.stderr, flush=True)
            q2_points.append((scale, str(error).split(": ", 1)[-1], None))
            continue
        q2_points.append((scale, "", own if scale == 1 else point(params, f"q2 x{scale:g}")))
    accepted = [(scale, result) for scale, _, result in q2_points if result is not None]
    refused = [(scale, reason) for scale, reason, result in q2_points if result is None]
    errors = [result["error"] for _, result in a0_points] + [result["error"] for _, result in accepted]

    # open the page
    run_date = date.today().isoformat()
    revision = commit()
    title = "Gain of the first OTA in the model"
    tone_hz = TONE_BIN / POINTS * CLOCK_HZ
    sndr_hz = SNDR_BIN / SNDR_POINTS * CLOCK_HZ
    out = [f".. Generated by doc/gain_sweep.py from {source} at commit {revision} on {run_date}; do not edit.",
           "", title, "=" * len(title), ""]
    out += paragraph(
        "The first integrator transfers its charge through ota1, so a finite A0 leaves part of each step",
        "behind, and a gain that falls with the output, A(Vo) = A0 (1 - q2 Vo^2 - q4 Vo^4), bends the",
        "transfer with the swing. This page sweeps the model in A0 and in q2, one at a time, with every",
        f"other value from {source}. It was generated by doc/gain_sweep.py on {run_date} at commit {revision}.",
        "The file gives ota1 these values.")
    rows = [[name, f"{base[name]:g} {base.unit(name)}", base.source(name)]
            for name in ("a0_1", "q2_1", "q4_1", "span_1", "swing_1", "temp_k")]
    out += list_table(["Parameter", "Value", "Source"], rows)

    # describe the method
    out += ["Method", "------", ""]
    out += paragraph(
        f"SNDR is the mean over seeds {SEEDS[0]} to {SEEDS[-1]} of ``sumtrim.model.sndr_run`` with every noise",
        f"source on, a {SNDR_DBFS:g} dBFS tone at bin {SNDR_BIN} of {SNDR_POINTS} ({sndr_hz / 1e3:.1f} kHz) and",
        f"{LEAD_IN} cycles dropped after reset. The same seeds are used at every point. The lowest and",
        "highest seed are given beside the mean, and the standard error of a mean is",
        f"{min(errors):.2f} to {max(errors):.2f} dB, so means that differ by a few tenths of a dB are not",
        "told apart. The gain term is the in-band power of the error that the finite and bending gain",
        "leaves in the first integrator, in dB below the signal, as the model rates it.")
    out += paragraph(
        f"HD3 is ``sumtrim.distortion.model_hd3`` with the noise off and a {AMPLITUDE_DBFS:g} dBFS tone at bin",
        f"{TONE_BIN} of {POINTS} ({tone_hz / 1e3:.2f} kHz). A reading marked bound did not stand clear of the",
        "bins around it, so the harmonic lies at or below it. Infinite gain is taken as",
        f"A0 = {IDEAL['a0_1']:g}, the value of the ideal parameter set.")

    # state the verdict on A0
    out += ["Results", "-------", ""]
    if sndr_limit is None:
        sndr_text = (f"The mean SNDR at infinite gain is {reference['sndr']:.2f} dB, and it stays within "
                     f"{DROP_DB:g} dB of that down to A0 = {min(A0_VALUES):g}, the lowest point swept. The file's "
                     f"A0 of {fitted_a0:g} is therefore more than {fitted_a0 / min(A0_VALUES):.0f} times what "
                     "the SNDR needs.")
    else:
        factor = fitted_a0 / sndr_limit
        sndr_text = (f"The mean SNDR at infinite gain is {reference['sndr']:.2f} dB, and it falls {DROP_DB:g} dB "
                     f"below that ({level:.2f} dB) at A0 = {sndr_limit:.0f}, interpolated in log A0 between the "
                     f"points around it. The file's A0 of {fitted_a0:g} is "
                     f"{'enough' if factor > 1 else 'not enough'} for the SNDR, by a factor of {factor:.1f} "
                     f"({20 * math.log10(factor):.1f} dB), and gives {own['sndr']:.2f} dB.")
    hd3_sentence = (f"At the file's A0 the model's HD3 reads {hd3_reading(own)}, against the "
                    f"{-HD3_BUDGET_DBC:g} dB below the signal that the SNDR budget gives HD3 (sumtrim "
                    "architecture, Budgets).")
    if hd3_limit is None:
        hd3_sentence += f" HD3 lies at or above {HD3_BUDGET_DBC:g} dBc even at the highest A0 swept."
    else:
        tighter = sndr_limit is None or hd3_limit > sndr_limit
        hd3_sentence += (f" HD3 stays below {HD3_BUDGET_DBC:g} dBc from A0 = {hd3_limit:.0f} upwards, so by that "
                         f"measure the file's A0 is {fitted_a0 / hd3_limit:.1f} times what is needed, a "
                         f"{'tighter' if tighter else 'looser'} bound than the SNDR's.")
    out += paragraph(sndr_text, hd3_sentence)

    # state the verdict on q2
    if accepted:
        low = min(accepted, key=lambda entry: entry[1]["sndr"])[1]["sndr"]
        high = max(accepted, key=lambda entry: entry[1]["sndr"])[1]["sndr"]
        largest, largest_result = max(accepted, key=lambda entry: entry[0])
        q2_text = (f"With A0 as in the file, q2 from {min(scale for scale, _ in accepted):g} to {largest:g} times "
                   f"its value leaves the mean SNDR between {low:.2f} and {high:.2f} dB, and at {largest:g} times "
                   f"HD3 reads {hd3_reading(largest_result)}.")
        if refused:
            q2_text += (f" The model refuses the scales listed below the table, because with q4 = {fitted_q4:g} "
                        f"1/V^4 the gain curve then reaches zero inside its {base['span_1']:g} V span (span_1).")
    else:
        q2_text = "The model refuses every q2 of the sweep."
    out += paragraph(q2_text)
    if args.png:
        out += [f".. image:: {Path(args.png).name}", "   :alt: SNDR and HD3 against A0 and against q2", ""]
        out += paragraph(
            "In the picture the dotted lines mark the 1 dB drop of the SNDR and the HD3 budget, and the",
            "dashed line marks the file's A0.")

    # tabulate A0
    out += ["Against A0", "~~~~~~~~~~", ""]
    out += paragraph(f"q2 = {fitted_q2:g} 1/V^2 and q4 = {fitted_q4:g} 1/V^4 at every point.")
    rows = []
    for a0, result in a0_points + [(IDEAL["a0_1"], reference)]:
        mark = " (file)" if a0 == fitted_a0 else (" (infinite)" if a0 == IDEAL["a0_1"] else "")
        rows.append([f"{a0:g}{mark}", f"{result['sndr']:.2f}", f"{result['low']:.2f}", f"{result['high']:.2f}",
                     f"{result['sndr'] - reference['sndr']:+.2f}", f"{result['gain_term']:.1f}", hd3_cell(result)])
    out += list_table(["A0 (V/V)", "SNDR mean (dB)", "SNDR lowest (dB)", "SNDR highest (dB)",
                  "Against infinite gain (dB)", "Gain term (dB)", "HD3 (dBc)"], rows)

    # tabulate q2
    out += ["Against q2", "~~~~~~~~~~", ""]
    out += paragraph(f"A0 = {fitted_a0:g} and q4 = {fitted_q4:g} 1/V^4 at every point.")
    rows = [[f"{scale:g}", f"{fitted_q2 * scale:.4g}", f"{result['sndr']:.2f}", f"{result['low']:.2f}",
             f"{result['high']:.2f}", f"{result['gain_term']:.1f}", hd3_cell(result)] for scale, result in accepted]
    out += list_table(["q2 scale", "q2 (1/V^2)", "SNDR mean (dB)", "SNDR lowest (dB)", "SNDR highest (dB)",
                  "Gain term (dB)", "HD3 (dBc)"], rows)
    if refused:
        out += paragraph("The model refused these scales of q2.")
        out += [f"- {scale:g} (q2 = {fitted_q2 * scale:.4g} 1/V^2): {reason}" for scale, reason in refused] + [""]

    Path(args.out).write_text("\n".join(out).rstrip() + "\n")
    print(f"gain_sweep: wrote {args.out}", file=sys.stderr)
    if args.png:
        plot(args.png, a0_points, reference, q2_points, fitted_a0)
        print(f"gain_sweep: wrote {args.png}", file=sys.stderr)

    # print the key figures
    print(f"sndr_infinite_db = {reference['sndr']:.2f}")
    print(f"sndr_file_db = {own['sndr']:.2f}")
    print(f"a0_file = {fitted_a0:g}")
    print(f"a0_sndr_1db_drop = {sndr_limit:.0f}" if sndr_limit else "a0_sndr_1db_drop = below the sweep")
    print(f"hd3_file_dbc = {own['hd3']:.1f}")
    print(f"a0_hd3_budget = {hd3_limit:.0f}" if hd3_limit else "a0_hd3_budget = above the sweep")


if __name__ == "__main__":
    main()
