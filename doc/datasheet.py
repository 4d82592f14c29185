"""Datasheet from signoff runs."""

import argparse
import csv
import json
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from demo import MODEL_TONE_BIN, OSR, read_model_bits  # noqa: E402
from rst import list_table  # noqa: E402
from sumtrim.bitstream import read_wrdata  # noqa: E402
from sumtrim.gaincurve import fit_gain_curve, local_gain, read_sweep  # noqa: E402
from sumtrim.model import TRIM_BITS, Parameters, coefficients, trim_of  # noqa: E402
from sumtrim.sinc2 import offset_mv  # noqa: E402
from sumtrim.spectrum import sndr  # noqa: E402

LIMITS = ROOT / "signoff" / "sumtrim.limits.toml"
CONFIG = ROOT / "signoff" / "sumtrim.toml"
DRAWN = ROOT / "signoff" / "sumtrim_int1.toml"
OUTSIDE_CI = (ROOT / "trim" / "trim.toml",)
PENDING = ROOT / "signoff" / "pending"
README = ROOT / "README.md"
RTL = ROOT / "rtl" / "sumtrim_cal.sv"
DOC = ROOT / "doc"
CLOCK_HZ = 8e6
EXTRACTED_MARK = "* sumtrim_int1, extracted by"
SETTLE_WAVE = "settle_wave.txt"

# sources of the benches that are not a plain transistor run
EXTRACTED = "extracted first integrator"
SCHEMATIC = "schematic"
SPECIAL_SOURCES = {
    "model": "model fed by block runs on the extracted first integrator",
    "agree": "model and extracted first integrator",
    "settle_int1": "extracted first integrator alone",
    "cal": "logic (Icarus) around the model",
    "reset": "logic (Icarus)",
    "flow": "OpenROAD flow",
}
SOURCE_MEANINGS = [
    ("model fed by block runs on the extracted first integrator",
     "the Python model (``sumtrim/model.py``), whose parameters come from block runs that its bench "
     "makes at the same corner and mismatch sample, on the extracted first integrator"),
    (EXTRACTED, "transistors, with the first integrator extracted from its layout (capacitance only) and "
     "every other block as schematic"),
    ("extracted first integrator alone", "transistors of the extracted first integrator with ideal phases "
     "that have the phase generator's edges, and its neighbours' loads"),
    (SCHEMATIC, "transistors of the block alone, from its schematic with the kit's junction areas and "
     "estimated wire loads"),
    ("model and extracted first integrator", "the model's sinc2 means against a transistor run on the "
     "extracted first integrator"),
    ("logic (Icarus) around the model", "``rtl/sumtrim_cal.sv`` in Icarus, reading the bitstream of the "
     "model fed by block runs at tt"),
    ("first integrator's schematic", "transistors of the modulator, every block from its schematic"),
    ("logic (Icarus)", "``rtl/sumtrim_cal.sv`` alone in Icarus"),
    ("OpenROAD flow", "``rtl/sumtrim_cal.sv`` through the kit's OpenROAD flow, timed at its own slow and "
     "fast corners with a 5 % derate"),
]

# meaning of each port of the calibration logic
LOGIC_PORTS = {
    "clk": "the modulator's 8 MHz CLK",
    "rst_n": "low resets the logic at once, and its release takes effect at the second rising edge of clk",
    "bit_in": "BIT of the modulator, sampled on every rising edge of clk",
    "rst_mod": "drives RST, high for the first cycles after reset",
    "cal": "drives CAL, high from reset until the code is final",
    "trim": "drives TRIM[5:0], 32 in reset and the selected code once done is high",
    "done": "high once trim holds the selected code",
}


class DatasheetError(Exception):
    pass


@dataclass
class Run:
    name: str
    spec: Path
    verdict: str
    benches: set = field(default_factory=set)


@dataclass
class Figure:
    value: float
    where: str
    sample: int | None
    run: Run


def progress(text):
    print(f"datasheet: {text}", file=sys.stderr, flush=True)


def read_toml(path):
    return tomllib.loads(path.read_text())


def spec_rows():
    """Every row of the specification and of the project's own, in file order."""
    rows = []
    for path in (LIMITS, CONFIG, DRAWN):
        rows += read_toml(path).get("spec", [])
    return rows


def corners():
    return read_toml(LIMITS)["corner"]


def benches():
    """Every bench of the configuration and of the runs kept outside CI."""
    found = {}
    for path in (CONFIG, DRAWN, *OUTSIDE_CI):
        for bench in read_toml(path).get("bench", []):
            found.setdefault(bench["name"], bench)
    return found


def read_run(folder, name, corner_names):
    """A run's figures as (row, corner) -> [Figure], and the run."""
    folder = Path(folder)
    spec = folder if (folder / "values.csv").is_file() else folder / "spec"
    values = spec / "values.csv"
    if not values.is_file():
        raise DatasheetError(f"no values.csv in {folder} or {folder / 'spec'}")
    report = spec.parent / "report.json"
    verdict = f"SIGNOFF {json.loads(report.read_text())['verdict']}" if report.is_file() else "none (signoff sim)"
    run = Run(name=name, spec=spec, verdict=verdict)
    figures = {}
    with values.open(newline="") as handle:
        for record in csv.DictReader(handle):
            match = re.fullmatch(r"(\w+)(?: sample (\d+))?", record["where"])
            if not match or match[1] not in corner_names:
                raise DatasheetError(f"{values}: row {record['row']} at {record['where']!r}, "
                                     f"which is none of the corners {', '.join(corner_names)}")
            sample = int(match[2]) if match[2] else None
            figures.setdefault((record["row"], match[1]), []).append(
                Figure(float(record["value"]), record["where"], sample, run))
    if not figures:
        raise DatasheetError(f"{values}: no values")
    run.benches = {path.name for path in spec.iterdir() if path.is_dir()}
    progress(f"{name}: {sum(len(v) for v in figures.values())} values from {values}, {verdict}")
    return run, figures


def merge(loaded):
    """The first run given that holds a row at a corner supplies all its samples there."""
    table = {}
    for _, figures in loaded:
        for key, found in figures.items():
            table.setdefault(key, found)
    return table


def worst(row, found):
    """The sample nearest to failing: lowest for a lower limit, highest for an upper one."""
    if "min" in row and "max" in row:
        return min(found, key=lambda figure: min(figure.value - row["min"], row["max"] - figure.value))
    if "min" in row:
        return min(found, key=lambda figure: figure.value)
    return max(found, key=lambda figure: figure.value)


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = [f"{sign} {row[key]:g}{unit}" for key, sign in (("min", "≥"), ("max", "≤")) if key in row]
    return " and ".join(parts) + (" (stretch)" if row.get("stretch") else "")


def number(value, unit=""):
    text = f"{value:.0f}" if abs(value) >= 1e4 else f"{value:.4g}"
    return f"{text} {unit}".rstrip()


def figure_text(row, found):
    figure = worst(row, found)
    text = number(figure.value, row.get("unit", ""))
    if row.get("samples"):
        count = len(found)
        of = f"{count}" if count == row["samples"] else f"{count} of {row['samples']}"
        text += f", worst of {of} samples (sample {figure.sample})"
    return text


def source_of(bench_name, bench_table, run_folders):
    """What a bench simulates, from its deck or cells and from the netlist its runs were given."""
    bench = bench_table.get(bench_name)
    if bench is None and bench_name not in SPECIAL_SOURCES:
        raise DatasheetError(f"bench {bench_name} is in no configuration")
    if bench is None:
        holds = False
    elif "deck" in bench:
        holds = any(key in (ROOT / bench["deck"]).read_text() for key in ("sumtrim_int1", "cells/sumtrim.spice"))
    else:
        holds = "sumtrim_int1" in bench.get("cell", [])

    # a run made with --schematic holds the first integrator's schematic
    schematic = []
    if holds:
        for folder in run_folders:
            schematic += [cells for cells in sorted(folder.glob("*/cells.spice"))
                          if EXTRACTED_MARK not in cells.read_text(errors="replace")]
    for cells in schematic:
        progress(f"{cells} holds no extracted first integrator")

    label = SPECIAL_SOURCES.get(bench_name, EXTRACTED if holds else SCHEMATIC)
    if schematic:
        return label.replace("extracted first integrator", "first integrator's schematic")
    return label


def read_pending():
    """(key, reason) of every line of the pending list."""
    rows = []
    for line in PENDING.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        rows.append((key, reason.strip()))
    return rows


def signoff_status(runs, rows):
    """Each row's status in the words of signoff's table of each run, by row name."""
    by_about = {row["about"]: row["name"] for row in rows}
    status = {}
    for run in runs:
        table = run.spec / "table.md"
        if not table.is_file():
            continue
        for line in table.read_text().splitlines()[2:]:
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            if len(cells) < 8 or cells[0] not in by_about:
                continue

            # signoff sim calls every netlist a schematic, so keep only its verdict
            words = re.sub(r" on the [^(]*", " ", cells[7]).replace("  ", " ").strip()
            status.setdefault(by_about[cells[0]], {})[run.name] = words
    return status


def markdown_section(title):
    """A section of the README, its table as a list-table and its code spans as literals."""
    text = README.read_text()
    match = re.search(rf"^## {re.escape(title)}\n(.*?)(?=^## )", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise DatasheetError(f"no section {title} in {README}")
    out, table = [], []
    for line in match[1].strip().splitlines() + [""]:
        if line.startswith("|"):
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            if not all(set(cell) <= set("-: ") for cell in cells):
                table.append(cells)
            continue
        if table:
            out += list_table(table[0], table[1:])
            table = []
        out.append(re.sub(r"`([^`]+)`", r"``\1``", line))
    return out


def logic_ports():
    """Ports of the calibration logic from its RTL, each with its meaning."""
    text = RTL.read_text()
    header = re.search(r"module sumtrim_cal\s*\((.*?)\);", text, re.DOTALL)
    if not header:
        raise DatasheetError(f"no module sumtrim_cal in {RTL}")
    rows = []
    for direction, width, name in re.findall(r"(input|output)\s+logic\s*(\[[^\]]+\])?\s*(\w+)", header[1]):
        if name not in LOGIC_PORTS:
            raise DatasheetError(f"port {name} of sumtrim_cal has no meaning in the datasheet")
        rows.append([f"{name}{width}", direction, LOGIC_PORTS[name]])
    missing = set(LOGIC_PORTS) - {row[0].split("[")[0] for row in rows}
    if missing:
        raise DatasheetError(f"sumtrim_cal has no port {', '.join(sorted(missing))}")
    return rows


def logic_timing():
    """The logic's cycle counts from its RTL."""
    text = RTL.read_text()
    found = dict(re.findall(r"localparam int (\w+) = (\d+);", text))
    names = ("HOLD_CYCLES", "WAIT_CYCLES", "SETTLE_CYCLES", "WINDOW")
    if any(name not in found for name in names):
        raise DatasheetError(f"{RTL} lacks one of {', '.join(names)}")
    return {name: int(found[name]) for name in names}


def plot_style():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.linewidth": 0.3})
    return plt


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    progress(f"wrote {path}, {path.stat().st_size} bytes")


def spectrum_plot(runs, out):
    """The model's spectrum at its worst run; None when no run holds the model bench."""
    from spectrum_post import plot

    results = []
    for run in runs:
        for path in sorted((run.spec / "model").glob("*/bits.txt")):
            bits = read_model_bits(path)
            results.append((sndr(bits, OSR, MODEL_TONE_BIN), run, path.parent.name, bits))
    if not results:
        progress("no model runs, so no spectrum")
        return None
    result, run, where, bits = min(results, key=lambda entry: entry[0].sndr_db)
    plot(bits, result, OSR, out)
    progress(f"wrote {out}, {out.stat().st_size} bytes")
    return result, run, where.replace("_", " "), len(results)


def gain_plot(runs, out, corner_names):
    """ota1's gain against its output at every corner of the first run that has them."""
    for run in runs:
        folders = [run.spec / "ota1_gain" / corner for corner in corner_names]
        folders = [folder for folder in folders if (folder / "gain_curve.txt").is_file()]
        if folders:
            break
    else:
        progress("no ota1_gain runs, so no gain curve")
        return None
    plt = plot_style()
    figure, axes = plt.subplots(figsize=(6, 3.2))
    fits = []
    for folder, colour in zip(folders, ("C0", "C3", "C2")):
        vid, vod = read_sweep(folder / "gain_curve.txt")
        fit = fit_gain_curve(vid, vod)
        vo, gain = local_gain(vid, vod)
        line = np.linspace(-fit.span_v, fit.span_v, 201)
        axes.plot(vo, gain, "o", color=colour, markersize=2, alpha=0.3, label=f"{folder.name}, DC sweep")
        axes.plot(line, fit.a0 * (1 - fit.q2 * line ** 2 - fit.q4 * line ** 4), color=colour, linewidth=1.2,
                  label=f"{folder.name}, fit A0 {fit.a0:.0f}, q2 {fit.q2:.3g}, q4 {fit.q4:.3g}")
        fits.append((folder.name, fit))
    axes.set_xlabel("differential output (V)")
    axes.set_ylabel("gain dVo/dVi")
    axes.legend(fontsize=6)
    save(figure, out)
    plt.close(figure)
    return run, fits


def cal_rows(folder):
    """The cal bench's printed table: offset in mV, logic, reference, best and rule codes, done in us."""
    log = folder / "command.log"
    if not log.is_file():
        raise DatasheetError(f"no command.log in {folder}")
    rows = re.findall(r"^cal:\s+(-?\d+\.\d+)\s+(\d+)\s+(\d+)\s+(\d+)\s+(\d+)\s+(\d+\.\d+)$",
                      log.read_text(errors="replace"), re.MULTILINE)
    if not rows:
        raise DatasheetError(f"{log} holds no table of codes")
    return [(float(row[0]), *map(int, row[1:5]), float(row[5])) for row in rows]


def trim_plot(runs, out):
    """The trim each code adds, from one run's parameters, with the codes the logic chose."""
    params_path, codes, run = None, None, None
    for candidate in runs:
        folder = candidate.spec / "cal" / "tt"
        if (folder / "blocks" / "params.json").is_file():
            params_path, codes, run = folder / "blocks" / "params.json", cal_rows(folder), candidate
            break
    if params_path is None:
        for candidate in runs:
            found = sorted((candidate.spec / "model").glob("tt*/blocks/params.json"))
            if found:
                params_path, run = found[0], candidate
                break
    if params_path is None:
        progress("no cal or model runs at tt, so no trim transfer")
        return None

    params = Parameters.load(params_path)
    weights = coefficients(params).weights
    code = np.arange(2 ** TRIM_BITS)
    cancelled = np.array([-offset_mv(trim_of(int(value), weights), params["full_scale_v"]) for value in code])
    plt = plot_style()
    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.step(code, cancelled, where="mid", linewidth=1, label="offset that each code cancels (model)")
    if codes:
        axes.plot([row[1] for row in codes], [row[0] for row in codes], "o", markersize=4, fillstyle="none",
                  color="C3", label="codes selected by the logic in the cal bench")
    axes.set_xlabel("TRIM code")
    axes.set_ylabel("input offset (mV)")
    axes.legend(fontsize=7)
    save(figure, out)
    plt.close(figure)
    lsb = offset_mv(weights[0], params["full_scale_v"])
    return run, params_path.parent.parent.name, codes, lsb, cancelled


def settle_plot(runs, out):
    """The extracted first integrator's settling at tt, when the settle bench wrote its waveform."""
    for run in runs:
        wave = run.spec / "settle" / "tt" / SETTLE_WAVE
        if wave.is_file():
            break
    else:
        progress(f"no settle run at tt wrote {SETTLE_WAVE}, so no settling plot")
        return None
    names, table = read_wrdata(wave)
    time, v1d, ph2 = table[:, 0], table[:, 1], table[:, -1]
    # find ph2 rising after the reset, as the bench does
    half = ph2.max() / 2
    start = np.flatnonzero((time[1:] > 1050e-9) & (ph2[:-1] < half) & (ph2[1:] >= half))
    if not start.size:
        raise DatasheetError(f"{wave}: ph2 never rises after 1050 ns")
    index = start[0]
    t0 = np.interp(half, ph2[index:index + 2], time[index:index + 2])
    final = np.interp(t0 + 500e-9, time, v1d)
    step = final - np.interp(t0, time, v1d)
    window = (time > t0 - 20e-9) & (time < t0 + 300e-9)

    plt = plot_style()
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 3.8), sharex=True)
    upper.plot((time[window] - t0) * 1e9, v1d[window], linewidth=1)
    upper.set_ylabel("v1p - v1n (V)")
    error = np.abs(v1d - final) / abs(step) * 100
    after = window & (time >= t0)
    lower.semilogy((time[after] - t0) * 1e9, np.maximum(error[after], 1e-5), linewidth=1)
    for axes in (upper, lower):
        axes.axvline(50, color="C3", linestyle="--", linewidth=0.8)
    lower.axhline(0.1, color="C3", linewidth=0.8, label="0.1 % limit")
    lower.set_ylabel("error (% of step)")
    lower.set_xlabel("time after ph2 rises (ns)")
    lower.legend(fontsize=7)
    save(figure, out)
    plt.close(figure)
    return run, step, float(np.interp(t0 + 50e-9, time, error))


def results_table(rows, table, corner_names, bench_table, runs, status, pending_rows):
    header = ["Row", "Limit"] + corner_names + ["Source", "Run", "Status"]
    body = []
    for row in rows:
        bench = row["figure"].split(".")[0]
        specified = row.get("corners", corner_names)
        cells, names = [], []
        for corner in corner_names:
            found = table.get((row["name"], corner))
            if corner not in specified:
                cells.append("not specified")
            elif not found:
                cells.append("not run")
            else:
                cells.append(figure_text(row, found))
                names.append(found[0].run.name)
        names = list(dict.fromkeys(names))
        folders = [run.spec / bench for run in runs if run.name in names]
        words = [status.get(row["name"], {}).get(name) for name in names]
        words = "; ".join(dict.fromkeys(word for word in words if word)) or ("not run" if not names else "")
        if row["name"] in pending_rows:
            words = f"{words}, pending" if words else "pending"
        body.append([f"{row['name']}: {row['about']}", limit_text(row), *cells,
                     source_of(bench, bench_table, folders), ", ".join(names) or "none", words])
    used = {line[-3] for line in body}
    meanings = [list(pair) for pair in SOURCE_MEANINGS if pair[0] in used]
    return list_table(header, body) + list_table(["Source", "Meaning"], meanings)


def pending_table(rows, table, corner_names, pending):
    by_name = {row["name"]: row for row in rows}
    body = []
    for key, reason in pending:
        name = key.split(":")[-1] if key.startswith("sumtrim:spec:") else None
        figure = "none in these runs"
        if name in by_name:
            found = [(corner, table[(name, corner)]) for corner in corner_names if (name, corner) in table]
            if found:
                figure = ", ".join(f"{corner} {figure_text(by_name[name], figures)}" for corner, figures in found)
        body.append([f"``{key}``", figure, reason])
    return list_table(["Item", "Figure in these runs", "Reason"], body)


def paragraph(text):
    return textwrap.wrap(text, width=100) + [""]


def heading(title):
    return [title, "-" * len(title), ""]


def page(arguments, runs, table, plots):
    rows = spec_rows()
    corner_list = corners()
    corner_names = [corner["name"] for corner in corner_list]
    bench_table = benches()
    pending = read_pending()
    pending_rows = {key.split(":")[-1] for key, _ in pending if key.startswith("sumtrim:spec:")}
    status = signoff_status(runs, rows)
    timing = logic_timing()
    cycles = timing["HOLD_CYCLES"] + timing["WAIT_CYCLES"] + TRIM_BITS * (timing["SETTLE_CYCLES"] + timing["WINDOW"])
    vdds = [corner["vdd"] for corner in corner_list]
    temps = [corner["temp"] for corner in corner_list]
    # name each run folder from build/ on, since a clean clone's path says nothing
    shown = [(str(folder)[str(folder).find("build/"):] if "build/" in str(folder) else folder, name)
             for folder, name in arguments.run]
    command = " ".join(["python3 doc/datasheet.py"] + [f"--run {folder} '{name}'" for folder, name in shown])

    # title and description
    out = [f".. Generated by {command}; do not edit.", "", "sumtrim datasheet", "=================", ""]
    out += paragraph("This datasheet is generated by ``doc/datasheet.py`` from the runs "
                     + ", ".join(f"*{run.name}*" for run in runs) + ", which are listed under Runs.")
    out += paragraph(
        "sumtrim is a second-order switched-capacitor delta-sigma modulator for the baseband of a zero-IF "
        "receiver on IHP SG13G2. It samples at 8 MHz with an oversampling ratio of 64, which gives a band of "
        "62.5 kHz, and is designed for 70 dB SNDR. At start-up its calibration logic (``sumtrim_cal``) shorts "
        "the input to common mode and trims the input offset with a 6-bit capacitor array at the first "
        "summing nodes. Every analog block is hand-written SPICE on sg13_lv MOS, cap_cmim and rppd, simulated "
        "in ngspice with the kit's models, and the first integrator is drawn and simulated from its "
        "extraction. The calibration logic is SystemVerilog and goes through the kit's OpenROAD flow.")

    # ports of the modulator and of the logic
    out += heading("Ports") + paragraph("The modulator has the following ports.")
    out += markdown_section("Ports") + [""]
    out += paragraph("The calibration logic drives the modulator's RST, CAL and TRIM[5:0] and reads its BIT.")
    out += list_table(["Port", "Direction", "Meaning"], logic_ports())

    # calibration sequence
    out += heading("Calibration")
    out += paragraph(
        "You start a calibration by holding rst_n low and releasing it, and you can start one again at any "
        "time the same way. The logic then holds the modulator in reset (rst_mod high) for "
        f"{timing['HOLD_CYCLES']} cycles with cal high and trim at 32, and waits {timing['WAIT_CYCLES']} "
        "cycles with the input shorted. It decides one trim bit a step, from bit 5 down. Each step waits "
        f"{timing['SETTLE_CYCLES']} cycles for the trial code to settle, takes the sinc2 (triangle-weighted) "
        f"mean of {timing['WINDOW']} cycles of bit_in and clears the trial bit when the mean is positive, "
        "because raising TRIM raises the mean of BIT. After the sixth step cal falls, done rises and trim "
        f"holds the selected code. The sequence takes {cycles} cycles of clk after the release of rst_n, "
        f"about {cycles / CLOCK_HZ * 1e6:.0f} µs at 8 MHz.")

    # operating range
    out += heading("Operating range")
    out += paragraph(
        f"The design covers a supply of {min(vdds):g} to {max(vdds):g} V and a temperature of "
        f"{min(temps):g} to {max(temps):g} °C. Every row is judged at the three corners below unless it "
        "names fewer. ``doc/crossings.rst`` runs the block benches at the other crossings of these ranges.")
    out += list_table(
        ["Corner", "MOS", "Supply", "Temperature", "Resistors, capacitors and HBT"],
        [[corner["name"], corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} °C",
          ", ".join(dict.fromkeys(corner.get(key, "typical") for key in ("res", "cap", "hbt")))]
         for corner in corner_list])

    # every row, then the pending list
    out += heading("Specification")
    out += paragraph(
        "Each row gives its limit, its figure at every corner and the source of the figure. A row with "
        "mismatch samples shows the worst sample against its limit, the lowest for a lower limit and the "
        "highest for an upper one. The status is that of signoff in the run named. A stretch row is "
        "printed and gates nothing.")
    out += results_table(rows, table, corner_names, bench_table, runs, status, pending_rows)
    out += heading("Pending")
    out += paragraph(
        "The items below stand in ``signoff/pending``, which signoff prints. Each reason gives the item's "
        "best figure and what was run.")
    out += pending_table(rows, table, corner_names, pending)

    # plots and runs
    out += figures_section(plots)
    out += heading("Runs")
    out += list_table(["Run", "Benches", "Verdict"],
                      [[run.name, ", ".join(sorted(run.benches)), run.verdict] for run in runs])
    return re.sub(r"\n{3,}", "\n\n", "\n".join(out)).rstrip() + "\n"


def figures_section(plots):
    out = heading("Plots")
    spectrum = plots.get("spectrum")
    if spectrum:
        result, run, where, count = spectrum
        out += [
            ".. figure:: datasheet_spectrum.png",
            "",
            f"   The model's spectrum at its worst run of {count} ({where} of *{run.name}*), "
            f"{result.sndr_db:.2f} dB SNDR at {result.signal_dbfs:.2f} dBFS.",
            "",
        ]
    gain = plots.get("gain")
    if gain:
        run, fits = gain
        out += [
            ".. figure:: datasheet_gain.png",
            "",
            f"   ota1's gain against its differential output, from the DC sweep of the ota1_gain bench in "
            f"*{run.name}*, with the fit A(Vo) = A0 (1 - q2 Vo² - q4 Vo⁴) over "
            f"±{fits[0][1].span_v:.2f} V that the model uses.",
            "",
        ]
    trim = plots.get("trim")
    if trim:
        run, where, codes, lsb, cancelled = trim
        text = (f"   The offset that each TRIM code cancels, from the model's trim array with the parameters "
                f"of the block runs of the {'cal' if codes else 'model'} bench at {where.replace('_', ' ')} "
                f"in *{run.name}* (LSB {lsb:.3f} mV, {cancelled.min():.1f} to {cancelled.max():.1f} mV).")
        if codes:
            text += " The points are the codes that the logic selected for the cal bench's offsets."
        out += [".. figure:: datasheet_trim.png", "", text, ""]
        if codes:
            out += ["The cal bench runs the logic in Icarus on the model for each offset below.", ""]
            out += list_table(["Offset (mV)", "Logic's code", "Best code", "Trim bench's rule", "DONE (µs)"],
                              [[f"{row[0]:.3f}", row[1], row[3], row[4], f"{row[5]:.2f}"] for row in codes])
    settle = plots.get("settle")
    if settle:
        run, step, error = settle
        out += [
            ".. figure:: datasheet_settle.png",
            "",
            f"   The extracted first integrator's output after a full-scale step at tt, from the settle bench "
            f"in *{run.name}* (step {step:.3f} V, {error:.4f} % left at 50 ns).",
            "",
        ]

    # say which plots these runs cannot draw
    missing = {
        "spectrum": "no run of the model bench, so the model's spectrum",
        "gain": "no run of the ota1_gain bench, so ota1's gain curve",
        "trim": "no run of the cal or model bench at tt, so the trim transfer",
        "settle": f"no waveform of the settle bench at tt ({SETTLE_WAVE}), so the settling plot",
    }
    for key, text in missing.items():
        if not plots.get(key):
            out += [f"These runs hold {text} is left out.", ""]
    for name, text in (("sumtrim_int1_layout.png", "The first integrator's layout, 487 µm by 204 µm."),
                       ("sumtrim_cal_routed.png", "The calibration logic as routed by the OpenROAD flow.")):
        if not (DOC / name).is_file():
            raise DatasheetError(f"no {DOC / name}")
        out += [f".. figure:: {name}", "", f"   {text}", ""]
    return out


def main():
    parser = argparse.ArgumentParser(description="Write doc/datasheet.rst and its plots doc/datasheet_*.png.")
    parser.add_argument("--run", nargs=2, action="append", required=True, metavar=("FOLDER", "NAME"),
                        help="output folder of a signoff run or sim (the one holding spec/values.csv) and the "
                             "name that the datasheet gives it; the first run given that holds a row at a "
                             "corner supplies it there")
    arguments = parser.parse_args()
    corner_names = [corner["name"] for corner in corners()]

    # read the runs
    loaded = [read_run(folder, name, corner_names) for folder, name in arguments.run]
    runs = [run for run, _ in loaded]
    if len({run.name for run in runs}) != len(runs):
        raise DatasheetError("two runs have the same name")
    table = merge(loaded)
    known = {row["name"] for row in spec_rows()}
    for name in sorted({name for name, _ in table} - known):
        progress(f"row {name} of the runs is in no configuration, so it is left out")

    # draw the plots
    plots = {
        "spectrum": spectrum_plot(runs, DOC / "datasheet_spectrum.png"),
        "gain": gain_plot(runs, DOC / "datasheet_gain.png", corner_names),
        "trim": trim_plot(runs, DOC / "datasheet_trim.png"),
        "settle": settle_plot(runs, DOC / "datasheet_settle.png"),
    }

    # drop the plots that these runs cannot draw, so that none is left from other runs
    for name, drawn in plots.items():
        path = DOC / f"datasheet_{name}.png"
        if drawn is None and path.exists():
            path.unlink()
            progress(f"removed {path}")

    # write the page
    target = DOC / "datasheet.rst"
    target.write_text(page(arguments, runs, table, plots))
    progress(f"wrote {target}")


if __name__ == "__main__":
    try:
        main()
    except (DatasheetError, OSError, ValueError, KeyError) as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        sys.exit(1)
