"""Block runs for the model's parameters."""

import json
import math
import re
import subprocess
import sys
from collections import deque
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from sumtrim.gaincurve import GainCurveError, fit_gain_curve, local_gain  # noqa: E402
from sumtrim.model import TRIM_BITS, UNITS, coefficients  # noqa: E402

FAILED = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted"
                    r"|interrupted due to error|operating point could not be simulated")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
KELVIN = 273.15
PERIOD = 125e-9

# the clocked benches' one setting (design notes, solver stops)
CLOCKED = ".option method=gear chgtol=1e-16 itl4=100 rshunt=1e12"
# Quiet nets of the extraction (dummies, shields) hold only capacitors, so every
# deck keeps the shunt; .noise needs the Sparse solver because KLU breaks it.
STATIC = ".option sparse rshunt=1e12"

CAP_HZ = 1e6
# the estimated wiring on each output of the schematic first OTA in its loop run
OTA1_OUT_WIRE = "50f"
# A choke this large is a short at the operating point and open above a millihertz.
CHOKE = "1e9"
# A transient cannot take the choke: its branch equation scales with L over the
# step and stops the first step. A resistor this large holds a node at DC against
# gate leakage to about a millivolt and leaves it open for the run's 60 ns.
HOLD_OHM = "1g"
# The differential output load of the DC sweep, as in the first OTA's gain bench.
SWEEP_LOAD = "1p"
SWEEP_STEP_V = 0.005
SWEEP_END_V = 1.5
# The sweep's own loop drives the input through 0.1 tanh(), so a point whose input
# passes half of that bound has left the OTA's range.
SWEEP_DRIVE_V = 0.1
FIT_SPAN_V = 0.4
SWING_GAIN_SHARE = 0.1
STEP_V = 2.0
NOISE_BAND_HZ = (10.0, 10e6)
COMPARATOR_RANGE_V = 0.06
COMPARATOR_STEPS = 16


# Netlist text

def logical_lines(text):
    """SPICE lines with continuations joined and comments removed, lower case."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[;$]", " " + raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [line.lower() for line in lines]


def subcircuit(text, name, where):
    """(ports, body lines) of the first definition of a subcircuit, as ngspice takes it."""
    lines = logical_lines(text)
    for index, line in enumerate(lines):
        tokens = line.split()
        if tokens[0] == ".subckt" and len(tokens) > 1 and tokens[1] == name:
            ports = [token for token in tokens[2:] if "=" not in token]
            body = []
            for inner in lines[index + 1:]:
                if inner.split()[0] == ".ends":
                    return ports, body
                body.append(inner)
            raise SystemExit(f"blockruns: {where}: subcircuit {name} has no .ends")
    raise SystemExit(f"blockruns: {where}: no subcircuit {name}")


def instance(name, cell_ports, nodes, cell):
    """An instance line that connects a cell by its port names."""
    missing = [port for port in cell_ports if port not in nodes]
    if missing:
        raise SystemExit(f"blockruns: {cell} has port(s) {', '.join(missing)} that the deck does not drive")
    return f"{name} " + " ".join(nodes[port] for port in cell_ports) + f" {cell}"


def cmim_instances(body):
    """Every cap_cmim instance of a subcircuit body as (name, plus, minus, parameters)."""
    found = []
    for line in body:
        tokens = line.split()
        if len(tokens) >= 4 and tokens[0].startswith("x") and tokens[3] == "cap_cmim":
            found.append((tokens[0], tokens[1], tokens[2], " ".join(tokens[4:])))
    return found


def cap_group(caps, near, far, where):
    """The capacitors between near and far, through capacitor-only middle nodes.

    The walk starts at far and never continues through near, so parallel units and
    units in series (a bridged trim bit) are both found.
    """
    group, seen, queue = [], {far}, deque([far])
    reached = False
    while queue:
        node = queue.popleft()
        for cap in caps:
            if cap in group or node not in cap[1:3]:
                continue
            group.append(cap)
            other = cap[2] if cap[1] == node else cap[1]
            if other == near:
                reached = True
            elif other not in seen:
                seen.add(other)
                queue.append(other)
    if not group or not reached:
        raise SystemExit(f"blockruns: {where}: no cap_cmim between {near} and {far}")
    return group


def bias_diode(top_body, where):
    """Device and sizes of the top level's bias diode (xbias ibias ibias vdd vdd ...)."""
    for line in top_body:
        tokens = line.split()
        if tokens[0] == "xbias":
            if tokens[1:5] != ["ibias", "ibias", "vdd", "vdd"]:
                raise SystemExit(f"blockruns: {where}: xbias is not a diode from ibias to vdd: {line}")
            return " ".join(tokens[5:])
    raise SystemExit(f"blockruns: {where}: no bias diode xbias")


def fixture_lines(text, names, where):
    """The lines of a deck whose first word is one of names, in the deck's order."""
    lines = [line for line in logical_lines(text) if line.split()[0] in names]
    found = {line.split()[0] for line in lines}
    missing = [name for name in names if name not in found]
    if missing:
        raise SystemExit(f"blockruns: {where}: no line(s) {', '.join(missing)}")
    return lines


def header_value(header_text, pattern, what, where):
    """One number from the header, such as the .temp or the vdd parameter."""
    values = {float(match) for match in re.findall(pattern, header_text, flags=re.IGNORECASE | re.MULTILINE)}
    if len(values) != 1:
        raise SystemExit(f"blockruns: {where}: {'no' if not values else 'conflicting'} {what}")
    return values.pop()


def temperature_k(header_text, where):
    return header_value(header_text, rf"^\s*\.temp\s+({NUMBER})\s*$", ".temp", where) + KELVIN


def supply_v(header_text, where):
    return header_value(header_text, rf"^\s*\.param\s+vdd\s*=\s*({NUMBER})\s*$", ".param vdd", where)


# Results

def figures(log, names, where):
    """name = value lines of an ngspice log, each read once and checked finite."""
    values = {}
    for name in names:
        matches = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log)
        if not matches:
            raise SystemExit(f"blockruns: {where}: no figure {name}")
        try:
            value = float(matches[-1])
        except ValueError:
            raise SystemExit(f"blockruns: {where}: {name} = {matches[-1]} is not a number") from None
        if not math.isfinite(value):
            raise SystemExit(f"blockruns: {where}: {name} = {matches[-1]} is not finite")
        values[name] = value
    return values


def table(path, columns, where):
    """A wrdata file of numbers, at least one row of exactly columns values."""
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"blockruns: {where}: no result file {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            row = [float(word) for word in words]
        except ValueError:
            if number == 1 and not rows:
                continue
            raise SystemExit(f"blockruns: {where}: {path.name} line {number} is not numbers") from None
        if len(row) != columns:
            raise SystemExit(f"blockruns: {where}: {path.name} line {number} has {len(row)} values, need {columns}")
        rows.append(row)
    data = np.array(rows, dtype=float)
    if data.size == 0:
        raise SystemExit(f"blockruns: {where}: {path.name} holds no data")
    if not np.all(np.isfinite(data)):
        raise SystemExit(f"blockruns: {where}: {path.name} holds NaN or infinite values")
    return data


def complex_row(data, where):
    """The values of a one-frequency AC wrdata row (frequency, re, im, re, im, ...)."""
    if data.shape[0] != 1 or (data.shape[1] - 1) % 2:
        raise SystemExit(f"blockruns: {where}: expected one AC point of complex values")
    row = data[0]
    return row[1::2] + 1j * row[2::2]


def sweep(up, down, where):
    """Join the two halves of a DC sweep into one increasing run of (vid, vod).

    Points whose input passed half of the loop's bound have left the OTA's range,
    and the run stops at the first of them on either side.
    """
    if up.shape[1] != 2 or down.shape[1] != 2:
        raise SystemExit(f"blockruns: {where}: a sweep table needs two columns, vid and vod")
    vid = np.concatenate([down[::-1, 0], up[1:, 0]])
    vod = np.concatenate([down[::-1, 1], up[1:, 1]])
    centre = down.shape[0] - 1
    inside = np.abs(vid - vid[centre]) < SWEEP_DRIVE_V / 2
    first = centre
    while first > 0 and inside[first - 1] and vid[first - 1] < vid[first]:
        first -= 1
    last = centre
    while last < vid.size - 1 and inside[last + 1] and vid[last + 1] > vid[last]:
        last += 1
    if last - first < 20:
        raise SystemExit(f"blockruns: {where}: the sweep holds only {last - first + 1} usable points")
    return vid[first:last + 1], vod[first:last + 1]


def swing_of(vid, vod, a0, share=SWING_GAIN_SHARE, where="sweep"):
    """The smaller |vod| of the two sides at which dVod/dVid first falls to share of a0."""
    vo, gain = local_gain(vid, vod)
    centre = int(np.argmin(np.abs(vo)))
    limit = share * a0
    sides = []
    for direction in (1, -1):
        index = centre
        while 0 <= index + direction < vo.size and gain[index + direction] > limit:
            index += direction
        beyond = index + direction
        if not 0 <= beyond < vo.size:
            raise SystemExit(
                f"blockruns: {where}: the gain stays above {share:g} of A0 to the end of the sweep "
                f"({vo[index]:+.3f} V)")
        # interpolate between the last point above and the first below
        fraction = (gain[index] - limit) / (gain[index] - gain[beyond])
        sides.append(abs(vo[index] + fraction * (vo[beyond] - vo[index])))
    return min(sides)


def fit_noise(frequency, density, band=NOISE_BAND_HZ, where="noise"):
    """(white V^2/Hz, flicker V^2, rms relative residual) of S(f) = white + flicker / f.

    density is the input-referred spectrum in V/sqrt(Hz); the fit weighs every point
    by its own level, so the flicker region and the white floor count alike.
    """
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    chosen = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(chosen) < 10:
        raise SystemExit(f"blockruns: {where}: fewer than 10 noise points in {band[0]:g} .. {band[1]:g} Hz")
    if np.any(power[chosen] <= 0):
        raise SystemExit(f"blockruns: {where}: the noise spectrum holds zero or negative values")
    f, s = frequency[chosen], power[chosen]
    design = np.column_stack([1 / s, 1 / (f * s)])
    (white, flicker), *_ = np.linalg.lstsq(design, np.ones_like(s), rcond=None)
    if white <= 0 or flicker < 0:
        raise SystemExit(f"blockruns: {where}: the fit gave white {white:.3g} and flicker {flicker:.3g}")
    residual = float(np.sqrt(np.mean((design @ np.array([white, flicker]) - 1) ** 2)))
    return float(white), float(flicker), residual


def crossing(time, value, level, rising, after, where):
    """The first time after `after` at which value crosses level in the given sense."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    above = value > level
    edges = np.flatnonzero((above[1:] != above[:-1]) & (above[1:] == rising) & (time[1:] > after))
    if edges.size == 0:
        sense = "rising" if rising else "falling"
        raise SystemExit(f"blockruns: {where}: no {sense} crossing after {after * 1e9:g} ns")
    index = edges[0]
    share = (level - value[index]) / (value[index + 1] - value[index])
    return float(time[index] + share * (time[index + 1] - time[index]))


def slew_toward(time, value, start, where):
    """The largest rate at which value moves toward its final level after start.

    Only the part of the response between 10 % and 90 % of the way from the level
    before start to the last level counts. The step's kick through the capacitors
    lands on the wrong side first, and its recovery is not the OTA's slew.
    """
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    before = np.flatnonzero(time < start)
    if before.size == 0:
        raise SystemExit(f"blockruns: {where}: no time point before the step")
    initial, final = value[before[-1]], value[-1]
    change = final - initial
    if change == 0:
        raise SystemExit(f"blockruns: {where}: the output did not move")
    progress = (value - initial) / change
    chosen = (time > start) & (progress >= 0.1) & (progress <= 0.9)
    if np.count_nonzero(chosen) < 5:
        raise SystemExit(f"blockruns: {where}: fewer than 5 time points between 10 % and 90 % of the step")
    slope = np.gradient(value, time) * math.copysign(1.0, change)
    return float(np.max(slope[chosen]))


def threshold_of(log, vdd, where):
    """The comparator's threshold from the search's lines, each decision checked complete."""
    steps = re.findall(rf"(?m)^search ({NUMBER}) ({NUMBER}) ({NUMBER})\s*$", log)
    if len(steps) != COMPARATOR_STEPS:
        raise SystemExit(f"blockruns: {where}: {len(steps)} comparator decisions logged, expected {COMPARATOR_STEPS}")
    for level, q, qb in steps:
        if abs(float(q) - float(qb)) < vdd / 2:
            raise SystemExit(f"blockruns: {where}: no full decision at {float(level) * 1e3:+.4f} mV (q {q}, qb {qb})")
    threshold = figures(log, ["threshold"], where)["threshold"]
    resolution = 2 * COMPARATOR_RANGE_V / 2 ** COMPARATOR_STEPS
    if abs(threshold) > COMPARATOR_RANGE_V - 2 * resolution:
        raise SystemExit(f"blockruns: {where}: threshold {threshold * 1e3:+.3f} mV at the edge of the search range")
    return threshold


def summing_capacitance(current, summing, output, feedback, omega):
    """Capacitance at a summing node beside its feedback capacitor, from one AC point."""
    admittance = (current - 1j * omega * feedback * (summing - output)) / summing
    return float(admittance.imag / omega)


# Decks and runs

class BlockRuns:
    def __init__(self, folder, header, netlist, root):
        self.folder = Path(folder)
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.root = Path(root).resolve()
        self.header_text = self.header.read_text()
        self.netlist_text = self.netlist.read_text()
        self.vdd = supply_v(self.header_text, f"header {self.header}")
        self.params = {}

    def path_of(self, relative):
        path = self.root / relative
        if not path.is_file():
            raise SystemExit(f"blockruns: no file {path}")
        return path

    def cell(self, name):
        return subcircuit(self.netlist_text, name, f"netlist {self.netlist}")

    def set(self, name, value, source):
        if isinstance(value, (list, tuple)):
            value = [float(item) for item in value]
            bad = [item for item in value if not math.isfinite(item)]
        else:
            value = float(value)
            bad = [] if math.isfinite(value) else [value]
        if bad:
            raise SystemExit(f"blockruns: {name} is not finite ({bad}), from {source}")
        self.params[name] = {"value": value, "unit": UNITS[name], "source": source}

    def deck_head(self, title):
        return f"{title}\n.include {self.header}\n.include {self.netlist}\n"

    def run(self, name, deck):
        """Run one deck in its own subfolder and return its log."""
        where = self.folder / name
        where.mkdir(parents=True, exist_ok=True)
        (where / f"{name}.sp").write_text(deck)
        print(f"blocks: {name}", flush=True)
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=where, capture_output=True, text=True)
        log = result.stdout + result.stderr
        (where / f"{name}.log").write_text(log)
        trouble = FAILED.search(log)
        if result.returncode or trouble:
            raise SystemExit(f"blockruns: ngspice failed in {name} "
                             f"({trouble[0].strip() if trouble else result.returncode}), see {where / name}.log")
        return log

    def label(self, name):
        return f"{self.folder.name}/{name}/{name}.sp"

    # References and temperature

    def references(self):
        fixture = self.path_of("benches/modulator.inc")
        sources = fixture_lines(fixture.read_text(),
                                ["vvcm", "rvcm", "vvcmi", "rvcmi", "vrefp", "rrefp", "vrefn", "rrefn"],
                                "benches/modulator.inc")
        prints = "\n".join(f"print v({node})" for node in ("vcm", "vcmi", "vrefp", "vrefn"))
        deck = self.deck_head("sumtrim references of the modulator fixture") + ".param powerup=0\n" \
            + "\n".join(sources) + f"\n.control\nop\n{prints}\n.endc\n.end\n"
        log = self.run("refs", deck)
        levels = figures(log, ["v(vcm)", "v(vcmi)", "v(vrefp)", "v(vrefn)"], "refs")
        self.levels = levels
        self.vcmi = levels["v(vcmi)"]
        source = self.label("refs")
        self.set("full_scale_v", levels["v(vrefp)"] - levels["v(vrefn)"],
                 f"{source}: VREFP - VREFN at the operating point of the modulator fixture's sources")

        # find the references of the positive trim bus
        _, body = self.cell("sumtrim_trim")
        ends = {line.split()[2] for line in body
                if "sumtrim_tg" in line.split() and line.split()[1] == "posp"}
        if len(ends) != 2 or not ends <= {"vcm", "vrefp", "vrefn"}:
            raise SystemExit(f"blockruns: sumtrim_trim: the bus posp is switched to {sorted(ends)}, "
                             "expected two of vcm, vrefp and vrefn")
        first, second = sorted(ends)
        swing = abs(levels[f"v({first})"] - levels[f"v({second})"])
        self.set("trim_swing_v", swing,
                 f"{source}: |V({first}) - V({second})|, the references of sumtrim_trim's bus posp")

        self.set("temp_k", temperature_k(self.header_text, f"header {self.header}"),
                 f"header {self.header.name}: .temp + 273.15")

    # Capacitors

    def capacitor_groups(self):
        """Name, near node, far node and instances of every measured capacitor."""
        groups = []
        _, int1 = self.cell("sumtrim_int1")
        caps = cmim_instances(int1)
        for name, near, far in [("cs1_p", "topp", "botp"), ("cs1_n", "topn", "botn"),
                                ("ci1_p", "v1p", "summ"), ("ci1_n", "v1n", "sump"),
                                ("cr_p", "topp", "crn"), ("cr_n", "topn", "crp")]:
            groups.append((name, "sumtrim_int1 ($SIGNOFF_NETLIST)", near, far,
                           cap_group(caps, near, far, f"sumtrim_int1 {name}")))
        _, trim = self.cell("sumtrim_trim")
        caps = cmim_instances(trim)
        for side in "pn":
            for bit in range(TRIM_BITS):
                name = f"ctrim_{side}{bit}"
                groups.append((name, "sumtrim_trim ($SIGNOFF_NETLIST)", f"top{side}", f"b{bit}{side}",
                               cap_group(caps, f"top{side}", f"b{bit}{side}", f"sumtrim_trim {name}")))
        int2_path = self.path_of("cells/sumtrim_int2.spice")
        _, int2 = subcircuit(int2_path.read_text(), "sumtrim_int2", str(int2_path))
        caps = cmim_instances(int2)
        for name, near, far in [("cs2a_p", "top2p", "bap"), ("cs2a_n", "top2n", "ban"),
                                ("cs2b_p", "top2p", "bbp"), ("cs2b_n", "top2n", "bbn"),
                                ("ci2_p", "v2p", "summ"), ("ci2_n", "v2n", "sump")]:
            groups.append((name, f"sumtrim_int2 ({int2_path})", near, far,
                           cap_group(caps, near, far, f"sumtrim_int2 {name}")))
        return groups

    def capacitors(self):
        groups = self.capacitor_groups()
        lines = []
        for name, _, near, far, members in groups:
            lines += [f"vd{name} {name}_a 0 dc 0 ac 1", f"vs{name} {name}_b 0 dc 0"]
            for index, (_, plus, minus, parameters) in enumerate(members):
                nodes = [f"{name}_a" if node == near else f"{name}_b" if node == far else f"{name}_{node}"
                         for node in (plus, minus)]
                lines.append(f"xc{name}_{index} {nodes[0]} {nodes[1]} cap_cmim {parameters}")
        prints = "\n".join(f"let c_{name} = imag(i(vs{name}))/(2*pi*{CAP_HZ:g})\nprint c_{name}"
                           for name, *_ in groups)
        deck = self.deck_head("sumtrim capacitors at the corner and sample") + "\n".join(lines) \
            + f"\n{STATIC}\n.ac lin 1 {CAP_HZ:g} {CAP_HZ:g}\n.control\nrun\n{prints}\n.endc\n.end\n"
        log = self.run("caps", deck)
        values = figures(log, [f"c_{name}" for name, *_ in groups], "caps")

        source = self.label("caps")
        self.caps = {}
        for name, cell, near, far, members in groups:
            value = values[f"c_{name}"]
            if not 1e-16 < value < 1e-10:
                raise SystemExit(f"blockruns: caps: {name} reads {value:.4g} F")
            self.caps[name] = value
        for name, cell, near, far, members in groups:
            if name.startswith("ctrim"):
                continue
            self.set(name, self.caps[name], f"{source}: AC admittance at {CAP_HZ / 1e6:g} MHz of the "
                     f"{len(members)} cap_cmim of {cell} from {near} to {far}, copied with their w and l")
        for side in "pn":
            self.set(f"ctrim_{side}", [self.caps[f"ctrim_{side}{bit}"] for bit in range(TRIM_BITS)],
                     f"{source}: AC admittance at {CAP_HZ / 1e6:g} MHz of each bit's cap_cmim of sumtrim_trim "
                     f"($SIGNOFF_NETLIST) from top{side} to b<bit>{side}, copied with their w and l")

    # First integrator's summing node

    def fixture_int1(self):
        """The drawn first integrator and the trim array with phases, reset and references held."""
        ports, body = self.cell("sumtrim_int1")
        nodes_used = {token for line in body for token in line.split()[1:]}
        for node in ("summ", "sump", "cmfb", "cmr", "x1p", "x1m"):
            if node not in nodes_used:
                raise SystemExit(f"blockruns: sumtrim_int1 has no internal node {node}, which the deck reaches")
        trim_ports, _ = self.cell("sumtrim_trim")
        _, top = subcircuit(self.path_of("cells/sumtrim.spice").read_text(), "sumtrim", "cells/sumtrim.spice")
        nodes = {port: port for port in ports}
        nodes.update(vss="0", vbp="ibias")
        held = {"ph1": "(1-ph2on)", "ph1b": "ph2on", "ph1d": "(1-ph2on)", "ph1db": "ph2on",
                "ph2": "ph2on", "ph2b": "(1-ph2on)", "ph2d": "ph2on", "ph2db": "(1-ph2on)",
                "dp": "ph2on", "dpb": "(1-ph2on)", "dn": "0", "dnb": "1", "rst": "0", "rstb": "1",
                "cal": "0", "calb": "1"}
        trim_nodes = {port: port for port in trim_ports}
        trim_nodes.update(vss="0", trim5="vdd", vrefp="vrefpt", vrefn="vrefnt")
        for bit in range(TRIM_BITS - 1):
            trim_nodes[f"trim{bit}"] = "0"
        lines = [
            f".param ph2on=0 vcmi={self.vcmi:.6g}",
            "vdd vdd 0 {vdd}",
            f"vvcm vcm 0 {self.levels['v(vcm)']:.6g}",
            "vvcmi vcmi 0 {vcmi}",
            f"vrefp vrefp 0 {self.levels['v(vrefp)']:.6g}",
            f"vrefn vrefn 0 {self.levels['v(vrefn)']:.6g}",
            f"vrefpt vrefpt 0 {self.levels['v(vrefp)']:.6g}",
            f"vrefnt vrefnt 0 {self.levels['v(vrefn)']:.6g}",
            "iibias ibias 0 10u",
            f"xbias ibias ibias vdd vdd {bias_diode(top, 'cells/sumtrim.spice')}",
            "vinp inp 0 {vdd/2}", "vinn inn 0 {vdd/2}", "vv2p v2p 0 {vdd/2}", "vv2n v2n 0 {vdd/2}",
        ]
        lines += [f"v{node} {node} 0 {{vdd*{level}}}" for node, level in held.items()]
        lines += [instance("xint1", ports, nodes, "sumtrim_int1"),
                  instance("xtrim", trim_ports, trim_nodes, "sumtrim_trim"),
                  "* summing nodes and CMFB node defined at DC only",
                  "bfbm fbm 0 v = v(v1p) - v(vcm) + {vcmi}",
                  f"lfbm fbm xint1.summ {CHOKE}",
                  "bfbp fbp 0 v = v(v1n) - v(vcm) + {vcmi}",
                  f"lfbp fbp xint1.sump {CHOKE}",
                  "bcm cmref 0 v = 0.5*(v(v1p) + v(v1n)) + v(xint1.cmr) - v(vcm)",
                  f"lcm cmref xint1.cmfb {CHOKE}"]
        return "\n".join(lines) + "\n"

    def summing_node(self):
        """cp1, and the capacitance that ph2 adds, with only the drawn block's summing nodes moving."""
        deck = self.deck_head("sumtrim first integrator summing-node capacitance") + self.fixture_int1() + f"""
* hold outputs and first-stage outputs at AC ground
cgp v1p 0 1u
cgn v1n 0 1u
cgxp xint1.x1p 0 1u
cgxm xint1.x1m 0 1u
iinjm 0 xint1.summ dc 0 ac 0.5
iinjp 0 xint1.sump dc 0 ac 0.5 180
{STATIC}
.ac lin 1 {CAP_HZ:g} {CAP_HZ:g}
.control
run
set wr_singlescale
wrdata ph1.txt v(xint1.summ) v(xint1.sump)
alterparam ph2on=1
reset
run
wrdata ph2.txt v(xint1.summ) v(xint1.sump)
.endc
.end
"""
        self.run("int1_summing", deck)
        omega = 2 * math.pi * CAP_HZ
        where = self.folder / "int1_summing"
        totals = {}
        for state in ("ph1", "ph2"):
            summ, sump = complex_row(table(where / f"{state}.txt", 5, f"int1_summing {state}"), "int1_summing")
            totals[state] = (summing_capacitance(0.5, summ, 0, 0, omega),
                             summing_capacitance(-0.5, sump, 0, 0, omega))
        parasitic = [totals["ph1"][0] - self.caps["ci1_p"], totals["ph1"][1] - self.caps["ci1_n"]]
        switched = [totals["ph2"][0] - totals["ph1"][0], totals["ph2"][1] - totals["ph1"][1]]
        if not all(0 < value < 2e-12 for value in parasitic):
            raise SystemExit(f"blockruns: int1_summing: summing-node parasitic reads {parasitic}")
        if not all(0.5e-12 < value < 3e-12 for value in switched):
            raise SystemExit(f"blockruns: int1_summing: capacitance switched in by ph2 reads {switched}")
        self.switched_ph2 = float(np.mean(switched))
        self.set("cp1", float(np.mean(parasitic)),
                 f"{self.label('int1_summing')}: AC at {CAP_HZ / 1e6:g} MHz into both summing nodes of the drawn "
                 "sumtrim_int1 in ph1 with outputs and first-stage outputs AC-grounded, less Ci1 of caps "
                 f"(P {parasitic[0]:.4g} F, N {parasitic[1]:.4g} F, mean)")

    # First OTA

    def ota_lines(self, cell, ph2on=1, rst=0, transient=False):
        ports, _ = self.cell(cell)
        _, top = subcircuit(self.path_of("cells/sumtrim.spice").read_text(), "sumtrim", "cells/sumtrim.spice")
        nodes = {port: port for port in ports}
        nodes.update(vss="0", rst="0")
        return "\n".join([
            f".param vcmi={self.vcmi:.6g}",
            "vdd vdd 0 {vdd}",
            "vvcm vcm 0 {vdd/2}",
            "ibias vbp 0 10u",
            f"xbias vbp vbp vdd vdd {bias_diode(top, 'cells/sumtrim.spice')}",
            f"vph1 ph1 0 {{vdd*{1 - ph2on}}}",
            f"vph1b ph1b 0 {{vdd*{ph2on}}}",
            f"vph2 ph2 0 {{vdd*{ph2on}}}",
            f"vph2b ph2b 0 {{vdd*{1 - ph2on}}}",
            f"vrst rst 0 {{vdd*{rst}}}",
            f"vrstb rstb 0 {{vdd*{1 - rst}}}",
            instance("xdut", ports, nodes, cell),
            "bcmo cmref 0 v = 0.5*(v(outp) + v(outm)) + v(xdut.cmr) - v(vcm)",
            f"rcmo cmref cmo {HOLD_OHM}" if transient else f"lcmo cmref cmo {CHOKE}",
            "vcmloop cmo cmi 0",
        ]) + "\n"

    def gain_sweep(self, cell, name):
        """A0, q2, q4, span and swing of an OTA from a DC sweep of its output."""
        deck = self.deck_head(f"sumtrim {cell} open-loop gain curve") + self.ota_lines(cell) + f"""
cwp outp 0 {SWEEP_LOAD}
cwm outm 0 {SWEEP_LOAD}
* a bench loop steps the output, and records the input that the OTA needs for it
vtarget target 0 0
bvid vid 0 v = {SWEEP_DRIVE_V}*tanh({1 / SWEEP_DRIVE_V * 100:g}*(v(target) - (v(outp) - v(outm))))
binp inp 0 v = {{vcmi}} + 0.5*v(vid)
binm inm 0 v = {{vcmi}} - 0.5*v(vid)
{STATIC}
.control
set wr_singlescale
dc vtarget 0 {SWEEP_END_V} {SWEEP_STEP_V}
let vod = v(outp) - v(outm)
let vidv = v(vid)
setscale vidv
wrdata up.txt vod
dc vtarget 0 {-SWEEP_END_V} {-SWEEP_STEP_V}
let vod = v(outp) - v(outm)
let vidv = v(vid)
setscale vidv
wrdata down.txt vod
.endc
.end
"""
        self.run(name, deck)
        where = self.folder / name
        vid, vod = sweep(table(where / "up.txt", 2, name), table(where / "down.txt", 2, name), name)
        try:
            fit = fit_gain_curve(vid, vod, span_v=FIT_SPAN_V)
        except GainCurveError as error:
            raise SystemExit(f"blockruns: {name}: {error}") from None
        swing = swing_of(vid, vod, fit.a0, where=name)
        return fit, swing

    def ota1_gain(self):
        fit, swing = self.gain_sweep("sumtrim_ota1", "ota1_dc")
        source = self.label("ota1_dc")
        how = (f"DC sweep of sumtrim_ota1 ($SIGNOFF_NETLIST), A(Vo) = A0 (1 - q2 Vo^2 - q4 Vo^4) fitted over "
               f"|Vod| <= {FIT_SPAN_V:g} V ({fit.points} points, residual {fit.residual_rms:.3g})")
        self.set("a0_1", fit.a0, f"{source}: {how}")
        self.set("q2_1", fit.q2, f"{source}: {how}")
        self.set("q4_1", fit.q4, f"{source}: {how}")
        self.set("span_1", fit.span_v, f"{source}: largest |Vod| fitted; the model holds the gain flat beyond it")
        self.set("swing_1", swing, f"{source}: smaller |Vod| of the two sides where dVod/dVid falls to "
                 f"{SWING_GAIN_SHARE:g} of A0")

    def ota2_gain(self):
        fit, swing = self.gain_sweep("sumtrim_ota2", "ota2_dc")
        source = self.label("ota2_dc")
        self.set("a0_2", fit.a0, f"{source}: DC sweep of sumtrim_ota2 ($SIGNOFF_NETLIST), A0 of the fit over "
                 f"|Vod| <= {FIT_SPAN_V:g} V ({fit.points} points); capacitive loads do not enter a DC sweep")
        self.set("swing_2", swing, f"{source}: smaller |Vod| of the two sides where dVod/dVid falls to "
                 f"{SWING_GAIN_SHARE:g} of A0")

    def ota1_gate(self):
        """The schematic OTA's own input capacitance, measured as the drawn block's summing node is."""
        deck = self.deck_head("sumtrim first OTA input capacitance") + self.ota_lines("sumtrim_ota1", ph2on=0) + f"""
bfbp fbp 0 v = v(outp) - v(vcm) + {{vcmi}}
bfbm fbm 0 v = v(outm) - v(vcm) + {{vcmi}}
lfbp fbp inm {CHOKE}
lfbm fbm inp {CHOKE}
cgp outp 0 1u
cgm outm 0 1u
cgxp xdut.x1p 0 1u
cgxm xdut.x1m 0 1u
iinjm 0 inm dc 0 ac 0.5
iinjp 0 inp dc 0 ac 0.5 180
{STATIC}
.ac lin 1 {CAP_HZ:g} {CAP_HZ:g}
.control
run
set wr_singlescale
wrdata gate.txt v(inm) v(inp)
.endc
.end
"""
        self.run("ota1_gate", deck)
        omega = 2 * math.pi * CAP_HZ
        inm, inp = complex_row(table(self.folder / "ota1_gate" / "gate.txt", 5, "ota1_gate"), "ota1_gate")
        gate = float(np.mean([summing_capacitance(0.5, inm, 0, 0, omega),
                              summing_capacitance(-0.5, inp, 0, 0, omega)]))
        if not 0 < gate < 1e-12:
            raise SystemExit(f"blockruns: ota1_gate: input capacitance reads {gate:.4g} F")
        self.gate = gate

    def stb_loads(self):
        """Loads of the stability deck: the measured capacitors, the OTA's own gate left to the OTA."""
        fixed = self.params["cp1"]["value"] - self.gate
        if fixed < 0:
            raise SystemExit(f"blockruns: the drawn summing node ({self.params['cp1']['value']:.4g} F) holds less "
                             f"than the schematic OTA's own input ({self.gate:.4g} F)")
        return {
            "ci": 0.5 * (self.caps["ci1_p"] + self.caps["ci1_n"]),
            "cs_ph2": self.switched_ph2,
            "cin_fixed": fixed,
            "cout_wire": OTA1_OUT_WIRE,
            "cnext_ph1": 0.5 * (self.caps["cs2a_p"] + self.caps["cs2a_n"]),
        }

    def ota1_loop(self):
        """Loop unity-gain frequency in ph2, as the stability bench measures it, with this run's loads."""
        loads = self.stb_loads()
        values = " ".join(f"{key}={value:.6g}" if isinstance(value, float) else f"{key}={value}"
                          for key, value in loads.items())
        ports, _ = self.cell("sumtrim_ota1")
        nodes = {port: port for port in ports}
        nodes.update(vss="0", rst="0")
        deck = self.deck_head("sumtrim first OTA loop with its integrator loads") + \
            f".param vcmi={self.vcmi:.6g}\n.param {values}\n.include {self.path_of('benches/stb_loop.inc')}\n" \
            f"{instance('xdut', ports, nodes, 'sumtrim_ota1')}\n.end\n"
        log = self.run("ota1_loop", deck)
        loop = figures(log, ["dm_ugf_mhz", "dm_pm_ph2_deg", "dm_loop_gain_ph2_db"], "ota1_loop")
        if loop["dm_ugf_mhz"] <= 0 or loop["dm_pm_ph2_deg"] <= -900:
            raise SystemExit(f"blockruns: ota1_loop: no unity-gain crossing in ph2 ({loop})")
        self.loop = loop
        self.loads = loads

    def ota1_step(self):
        """Slew rate of the first OTA with its integrator loads, from one large step."""
        loads = self.stb_loads()
        deck = self.deck_head("sumtrim first OTA slewing with its integrator loads") \
            + self.ota_lines("sumtrim_ota1", transient=True) + f"""
.param ci={loads['ci']:.6g} cs={loads['cs_ph2']:.6g} cin={loads['cin_fixed']:.6g} cout={loads['cout_wire']}
cip outp inm {{ci}}
cim outm inp {{ci}}
csp inp bp {{cs}}
csm inm bm {{cs}}
cfp inp 0 {{cin}}
cfm inm 0 {{cin}}
cwp outp 0 {{cout}}
cwm outm 0 {{cout}}
* bottom plates step by {STEP_V:g} V differential
vbp bp 0 pwl(0 0 5n 0 5.05n {STEP_V / 2:g})
vbm bm 0 pwl(0 0 5n 0 5.05n {-STEP_V / 2:g})
bfbp fbp 0 v = v(outp) - v(vcm) + {{vcmi}}
bfbm fbm 0 v = v(outm) - v(vcm) + {{vcmi}}
rfbp fbp inm {HOLD_OHM}
rfbm fbm inp {HOLD_OHM}
{CLOCKED}
.save v(outp) v(outm)
.tran 10p 60n
.control
run
set wr_singlescale
wrdata step.txt v(outp) v(outm)
.endc
.end
"""
        self.run("ota1_step", deck)
        data = table(self.folder / "ota1_step" / "step.txt", 3, "ota1_step")
        time, vod = data[:, 0], data[:, 1] - data[:, 2]
        moved = abs(vod[-1] - vod[0])
        if moved < 0.25:
            raise SystemExit(f"blockruns: ota1_step: the output moved {moved:.3f} V, too little to slew")
        slew = slew_toward(time, vod, 5e-9, "ota1_step")
        self.set("slew_1", slew, f"{self.label('ota1_step')}: largest d(Vod)/dt toward the final level, between "
                 f"10 % and 90 % of the way, after a {STEP_V:g} V differential step on Cs of sumtrim_ota1 with "
                 f"this run's Ci1, switched and summing-node loads (output moves {moved:.3f} V)")

    def ota1_noise(self):
        """Input-referred noise of the first OTA, open loop at its nulled operating point (an estimate)."""
        deck = self.deck_head("sumtrim first OTA input-referred noise") + self.ota_lines("sumtrim_ota1") + f"""
cwp outp 0 {SWEEP_LOAD}
cwm outm 0 {SWEEP_LOAD}
* null the output at DC only, so the noise analysis sees the open loop
bnull nraw 0 v = -0.05*tanh(20000*(v(outp) - v(outm)))
lnull nraw vnull 1meg
rnull vnull 0 1
vsig vid vnull dc 0 ac 1
binp inp 0 v = {{vcmi}} + 0.5*v(vid)
binm inm 0 v = {{vcmi}} - 0.5*v(vid)
{STATIC}
.control
op
let vod_mv = 1000*(v(outp) - v(outm))
print vod_mv
noise v(outp,outm) vsig dec 10 1 1g
setplot noise1
set wr_singlescale
wrdata noise.txt inoise_spectrum
.endc
.end
"""
        log = self.run("ota1_noise", deck)
        vod = figures(log, ["vod_mv"], "ota1_noise")["vod_mv"]
        if abs(vod) > 1:
            raise SystemExit(f"blockruns: ota1_noise: output not nulled ({vod:.3f} mV)")
        data = table(self.folder / "ota1_noise" / "noise.txt", 2, "ota1_noise")
        white, flicker, residual = fit_noise(data[:, 0], data[:, 1], where="ota1_noise")
        how = (f"{self.label('ota1_noise')}: .noise of sumtrim_ota1, open loop, input-referred, "
               f"S = white + flicker/f fitted over {NOISE_BAND_HZ[0]:g} Hz to {NOISE_BAND_HZ[1] / 1e6:g} MHz "
               f"(residual {residual:.2g}); an estimate, ngspice has no periodic noise analysis")
        self.set("en_white_1", white, how)
        self.set("en_flicker_1", flicker, how)

    def phase_timing(self):
        """Integration time of the first integrator from the phase generator's edges."""
        ports, _ = self.cell("sumtrim_phases")
        nodes = {port: port for port in ports}
        nodes.update(vss="0", rst="0")
        fixture = self.path_of("benches/modulator.inc").read_text()
        clock = fixture_lines(fixture, ["vclk", "rclk"], "benches/modulator.inc")
        loads = re.findall(r"(?im)^c\d+\s+\w+\s+0\s+\S+\s*$", self.path_of("benches/phases.sp").read_text())
        if len(loads) < 12:
            raise SystemExit("blockruns: benches/phases.sp: fewer than 12 phase loads found")
        deck = self.deck_head("sumtrim phase edges at the corner") + "vdd vdd 0 {vdd}\n" + "\n".join(clock) + f"""
vbit bit 0 {{vdd}}
vbitb bitb 0 0
{instance('xph', ports, nodes, 'sumtrim_phases')}
""" + "\n".join(loads) + f"""
{CLOCKED}
.save v(ph2) v(dp)
.tran 20p 300n
.control
run
set wr_singlescale
wrdata edges.txt v(ph2) v(dp)
.endc
.end
"""
        self.run("phases", deck)
        data = table(self.folder / "phases" / "edges.txt", 3, "phases")
        time, ph2, dp = data[:, 0], data[:, 1], data[:, 2]
        start = crossing(time, dp, self.vdd / 2, True, PERIOD, "phases dp")
        end = crossing(time, ph2, self.vdd / 2, False, start, "phases ph2")
        t_int = end - start
        if not 20e-9 < t_int < PERIOD / 2:
            raise SystemExit(f"blockruns: phases: integration time {t_int * 1e9:.2f} ns")
        self.set("t_int_1", t_int, f"{self.label('phases')}: from dp rising to ph2 falling (VDD/2) in the "
                 "second cycle of sumtrim_phases with the modulator fixture's clock and the phases bench's loads")

    def bandwidth(self):
        """gbw_1 from the loop's unity-gain frequency and the model's own feedback factor."""
        values = {name: entry["value"] for name, entry in self.params.items()}
        beta = coefficients(values).beta1
        unity = self.loop["dm_ugf_mhz"] * 1e6
        self.set("gbw_1", unity / beta,
                 f"{self.label('ota1_loop')}: ph2 loop unity-gain frequency {unity / 1e6:.4g} MHz "
                 f"(phase margin {self.loop['dm_pm_ph2_deg']:.1f} deg) of sumtrim_ota1 through benches/stb_loop.inc "
                 f"with ci {self.loads['ci']:.4g}, cs_ph2 {self.loads['cs_ph2']:.4g} (drawn block, ph2 less ph1), "
                 f"cin_fixed {self.loads['cin_fixed']:.4g} F, divided by the model's beta1 {beta:.4f}")

    def comparator(self):
        """The comparator's offset from a bisection of single decisions."""
        ports, _ = self.cell("sumtrim_comp")
        nodes = {port: port for port in ports}
        nodes.update(vss="0", rst="0")
        deck = self.deck_head("sumtrim comparator offset") + f"""vdd vdd 0 {{vdd}}
vstb stb 0 pulse(0 {{vdd}} 2n 0.1n 0.1n 40n 100n)
vinp inps 0 {{vdd/2}}
vinm inms 0 {{vdd/2}}
rinp inps inp 2k
rinm inms inm 2k
cinp inp 0 0.5p
cinm inm 0 0.5p
{instance('xcmp', ports, nodes, 'sumtrim_comp')}
cq q 0 10f
cqb qb 0 10f
{CLOCKED}
.control
let half = @vdd[dc]/2
let low = {-COMPARATOR_RANGE_V}
let high = {COMPARATOR_RANGE_V}
let step = 0
while step < {COMPARATOR_STEPS}
  let level = (low + high)/2
  let plus = half + level/2
  let minus = half - level/2
  alter vinp dc = plus
  alter vinm dc = minus
  tran 20p 30n
  let qend = v(q)[length(v(q)) - 1]
  let qbend = v(qb)[length(v(qb)) - 1]
  echo "search $&level $&qend $&qbend"
  if qend > qbend
    let high = level
  else
    let low = level
  end
  destroy all
  let step = step + 1
end
let threshold = (low + high)/2
print threshold
.endc
.end
"""
        log = self.run("comp_offset", deck)
        threshold = threshold_of(log, self.vdd, "comp_offset")
        self.set("comp_offset_v", -threshold,
                 f"{self.label('comp_offset')}: minus the input (inp - inm at VCM) where sumtrim_comp's decision "
                 f"changes, {COMPARATOR_STEPS} single strobes by bisection over +-{COMPARATOR_RANGE_V * 1e3:g} mV")

    def write(self):
        missing = [name for name in UNITS if name not in self.params]
        if missing:
            raise SystemExit(f"blockruns: no value for {', '.join(missing)}")
        path = self.folder / "params.json"
        path.write_text(json.dumps({name: self.params[name] for name in UNITS}, indent=1) + "\n")
        return path


def measure(folder, header, netlist, root):
    """Run every block at the header's corner and sample and write folder/params.json."""
    blocks = BlockRuns(folder, header, netlist, root)
    blocks.folder.mkdir(parents=True, exist_ok=True)

    # measure references and capacitors, which the OTA runs take as loads
    blocks.references()
    blocks.capacitors()
    blocks.summing_node()

    # first OTA
    blocks.ota1_gain()
    blocks.ota1_gate()
    blocks.ota1_loop()
    blocks.ota1_step()
    blocks.ota1_noise()

    # second OTA, phases and comparator
    blocks.ota2_gain()
    blocks.phase_timing()
    blocks.comparator()

    # convert the loop's unity-gain frequency with the model's own feedback factor
    blocks.bandwidth()
    return blocks.write()
