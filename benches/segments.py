"""Long modulator runs in segments that survive a solver stop."""

import math
import os
import re
import resource
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 125e-9
SEGMENT = 32
# RST falls 1020 ns after the start, so a leg from a kept state starts after it
RELEASED = 9
TONE_PERIOD_CYCLES = 2048
# Output points a quarter cycle apart: the bit at each boundary (mid-ph2) and the probes at
# 93.75 ns, where the clock starts to fall, so that a time point lands there. Both outputs
# are held then, late in ph1, while the second integrator takes v1.
GRID = 4
PROBE_ROW = 3

FAILED = re.compile(r"(?im)^[ \t]*(error|fatal)\b.*|timestep too small|simulation\(s\) aborted|interrupted due to error|"
                    r"^too (few|many) parameters for subcircuit.*|^undefined parameter.*|unable to open input file.*|"
                    r"no such command.*")
STOPPED = re.compile(r'time = ([-\d.eE+]+), timestep = [-\d.eE+]+(?:: trouble with (\w+) "?([^"\n]+))?')
COUNTS = {"iterations": r"Total iterations = (\d+)", "accepted": r"Accepted timepoints = (\d+)",
          "rejected": r"Rejected timepoints = (\d+)"}
STATE_TITLE = "* sumtrim state at cycle"
# the kit's devices other than its MOS transistors, which hold no PSP instance
KIT_DEVICES = frozenset({"bondpad", "cap_cmim", "cap_rfcmim", "cparasitic", "dantenna", "dpantenna", "ntap1",
                         "ptap1", "rhigh", "rparasitic", "rppd", "rsil", "sg13_hv_svaricap"})


class RunError(RuntimeError):
    pass


@dataclass(frozen=True)
class Setting:
    name: str
    option: str
    marks: bool = False
    max_step: float = PERIOD / 2


def marks_file():
    return (ROOT / "benches" / "marks.inc").read_text()


# the solver settings of the long benches
SAFE = Setting("safe", ".option interp method=gear chgtol=1e-16 itl4=100 rshunt=1e12")
FINE = Setting("safe with a 0.25 ns step", SAFE.option, max_step=0.25e-9)
ADOPTED = Setting("adopted", ".option interp method=gear trtol=15 reltol=1.5e-3 itl4=100 rshunt=1e12", marks=True,
                  max_step=5e-9)
SETTINGS = {"adopted": ADOPTED, "safe": SAFE}
# the environment variable that runs a long bench at another setting, to compare it
SETTING = "SUMTRIM_SETTING"
PROBES = {"v1": ("xdut.v1p", "xdut.v1n"), "v2": ("xdut.v2p", "xdut.v2n")}
FIXTURE = ROOT / "benches" / "modulator.inc"


def sources(start, tone_bin=0):
    """Fixture parameters for a leg that starts at cycle `start`: RST's release and the tone's phase."""
    if 0 < start < RELEASED:
        raise RunError(f"a leg cannot start at cycle {start}, inside the reset")

    # The tone runs vin_bin periods in 2048 cycles, so its phase is exact in whole cycles.
    phase = 360.0 * ((tone_bin * start) % TONE_PERIOD_CYCLES) / TONE_PERIOD_CYCLES
    return {"resumed": int(start > 0), "phase": phase}


def modulator_head(title, header, netlist, start=0, fixture=None, **values):
    """A modulator deck's first lines for a leg from cycle `start`: kit, cells, parameters and fixture."""
    params = {"vin_dc": 0, "vin_amp": 0, "vin_bin": 5, "cal": 0, "code": 32, "powerup": 0} | values
    params |= sources(start, params["vin_bin"])
    return f"""{title}
.include {header}
.include {netlist}
.include {ROOT}/cells/sumtrim_int2.spice
.include {ROOT}/cells/sumtrim.spice
.param {' '.join(f'{name}={value}' for name, value in params.items())}
{FIXTURE.read_text() if fixture is None else fixture}"""


def chosen_setting():
    """The adopted setting, or the one that SUMTRIM_SETTING names."""
    name = os.environ.get(SETTING) or "adopted"
    if name not in SETTINGS:
        raise RunError(f"{SETTING}={name!r} is none of {', '.join(SETTINGS)}")
    return SETTINGS[name]


def modulator_run(folder, netlist, setting=None, segment=SEGMENT, say=None):
    """A segmented run of the modulator, its transistors counted from the netlist and the top cells."""
    texts = [Path(netlist).read_text()] + [(ROOT / "cells" / f"{cell}.spice").read_text()
                                           for cell in ("sumtrim_int2", "sumtrim")]
    return SegmentedRun(folder, setting or chosen_setting(), devices=transistors(texts), segment=segment,
                        probes=PROBES, say=say)


def driven_nodes(text):
    """Nodes of the deck's top-level voltage sources, which a kept state must not hold."""
    nodes, depth = set(), 0
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            depth += 1
        elif words[0] == ".ends":
            depth -= 1
        elif depth == 0 and words[0][0] == "v" and len(words) >= 3:
            nodes |= {words[1], words[2]}
    return nodes - {"0", "gnd"}


def logical_lines(text):
    """A netlist's lines in lower case, comments removed and continuations joined."""
    lines = []
    for line in text.lower().splitlines():
        line = re.split(r"\s\$|;", line)[0].rstrip()
        if line.startswith("*") or not line.strip():
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def transistors(texts, top="sumtrim"):
    """PSP transistors in one instance of `top`, from the subcircuits in the given netlists."""
    bodies = {}
    for text in texts:
        name = None
        for line in logical_lines(text):
            words = line.split()
            if words[0] == ".subckt":
                name = words[1]
                bodies[name] = []
            elif words[0] == ".ends":
                name = None
            elif name and words[0][0] == "x":
                bodies[name].append([word for word in words[1:] if "=" not in word][-1])

    def count(cell, seen=()):
        if cell not in bodies:
            raise RunError(f"subcircuit {cell} is missing from the netlists")
        if cell in seen:
            raise RunError(f"subcircuit {cell} contains itself")
        total = 0
        for model in bodies[cell]:
            if re.fullmatch(r"sg13_(lv|hv)_[np]mos", model):
                total += 1
            elif model not in KIT_DEVICES:
                total += count(model, (*seen, cell))
        return total

    return count(top.lower())


def read_raw(path):
    """Names and values (points by vectors) of an ngspice binary raw file."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no raw file")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RunError(f"{path}: not a binary raw file")
    header = data[:marker].decode(errors="replace")
    count = re.search(r"No\. Variables: (\d+)", header)
    points = re.search(r"No\. Points: (\d+)", header)
    names = re.findall(r"(?m)^[ \t]+\d+[ \t]+(\S+)[ \t]+\S+", header.split("\nVariables:\n", 1)[-1])
    if not (count and points) or len(names) != int(count[1]):
        raise RunError(f"{path}: unreadable header")
    values = np.frombuffer(data[marker + len("Binary:\n"):], dtype="<f8")
    if values.size != int(count[1]) * int(points[1]):
        raise RunError(f"{path}: {values.size} values for {count[1]} vectors of {points[1]} points")
    return [name.lower() for name in names], values.reshape(int(points[1]), int(count[1]))


def write_state(path, cycle, state):
    lines = [f"{STATE_TITLE} {cycle}"] + [f"{node} {value!r}" for node, value in sorted(state.items())]
    Path(path).write_text("\n".join(lines) + "\n")


def read_state(path, cycle):
    """Node voltages kept at a cycle boundary; anything missing or garbled fails."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no kept state for cycle {cycle}")
    lines = path.read_text().splitlines()
    if not lines or lines[0] != f"{STATE_TITLE} {cycle}":
        raise RunError(f"{path}: does not start with '{STATE_TITLE} {cycle}'")
    state = {}
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            if len(words) != 2:
                raise ValueError
            value = float(words[1])
        except ValueError:
            raise RunError(f"{path}:{number}: not a node and a voltage: {line!r}") from None
        if not math.isfinite(value) or words[0] in state:
            raise RunError(f"{path}:{number}: {line!r} is not finite or names its node twice")
        state[words[0]] = value
    if not state:
        raise RunError(f"{path}: holds no node")
    return state


@dataclass
class Leg:
    setting: Setting
    start: int
    end: int
    ok: bool
    counts: dict
    cpu: float
    trouble: str = ""
    stopped_in: int = None


class SegmentedRun:
    """A modulator run advanced in segments of whole cycles from kept states.

    head(cycle) gives a deck's lines up to its solver setting for a leg that starts at that
    cycle: title, models, cells, parameters and the fixture with its sources shifted there.
    A segment that stops is run again from the last kept state with the safe setting, and
    then with the safe setting and a short maximum step, after which the run fails.
    """

    def __init__(self, folder, setting=ADOPTED, devices=0, segment=SEGMENT, probes=None,
                 command=("ngspice", "-b"), say=None):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.setting, self.devices, self.segment = setting, devices, segment
        self.probes = dict(probes or {})
        self.command = list(command)
        self.say = say or (lambda text: print(text, flush=True))
        self.escalation = list(dict.fromkeys((setting, SAFE, FINE)))
        self.cycle = self.first = 0
        self.bits, self.sampled = [], []
        self.legs = []

    def state_path(self, cycle):
        return self.folder / f"state_{cycle:05d}.txt"

    def start_from(self, other, cycle):
        """Start at a cycle from the state that another run of the same bench kept there."""
        write_state(self.state_path(cycle), cycle, read_state(other.state_path(cycle), cycle))
        self.cycle = self.first = cycle

    def advance(self, to_cycle, head):
        """Run from the present cycle to to_cycle, each segment at the first setting that finishes it."""
        if to_cycle <= self.cycle:
            raise RunError(f"cannot advance from cycle {self.cycle} to {to_cycle}")
        while self.cycle < to_cycle:
            end = min(self.cycle + self.segment, to_cycle)
            if self.cycle == 0:
                end = max(end, min(RELEASED, to_cycle))
            self._segment(end, head)

    def _segment(self, end, head):
        for setting in self.escalation:
            leg = self._leg(setting, self.cycle, end, head)
            self.legs.append(leg)
            if leg.ok:
                return
            after = self.escalation.index(setting) + 1
            following = self.escalation[after].name if after < len(self.escalation) else "nothing left"
            self.say(f"segments: cycles {leg.start} to {leg.end} at the {setting.name} setting stopped "
                     f"({leg.trouble}); next: {following}")

            # Run again only to the cycle after a stop, since the rest of the segment can go back
            # to the run's own setting; a leg from the start must still reach the release.
            if setting == self.setting and leg.stopped_in is not None:
                end = min(end, max(leg.stopped_in + 1, RELEASED if leg.start == 0 else 0))
        raise RunError(f"cycles {self.cycle} to {end} failed at every setting, the last: {self.legs[-1].trouble}")

    def _deck(self, setting, start, end, head):
        lines = [head(start).rstrip()]
        if setting.marks:
            lines.append(marks_file().rstrip())
        lines.append(setting.option)
        if start:
            text = "\n".join(lines)
            held = driven_nodes(text)
            state = read_state(self.state_path(start), start)
            lines += [f".ic v({node})={value!r}" for node, value in state.items() if node not in held]
        lines.append(f".tran {PERIOD / GRID:.6e} {(end - start) * PERIOD:.6e} 0 {setting.max_step:.6e}")
        lines += [".control", "run", "rusage totiter accept rejected", "set filetype=binary",
                  "write segment.raw", ".endc", ".end", ""]
        return "\n".join(lines)

    def _leg(self, setting, start, end, head):
        deck = self._deck(setting, start, end, head)
        (self.folder / "segment.sp").write_text(deck)
        raw = self.folder / "segment.raw"
        raw.unlink(missing_ok=True)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        result = subprocess.run([*self.command, "segment.sp"], cwd=self.folder, capture_output=True, text=True)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        log = result.stdout + result.stderr
        (self.folder / "segment.log").write_text(log)
        counts = {name: int(match[1]) if (match := re.search(pattern, log)) else 0 for name, pattern in COUNTS.items()}

        # a stop, an error or a missing count fails the leg
        trouble, stopped_in = "", None
        if (found := FAILED.search(log)) or result.returncode:
            trouble = found[0] if found else f"ngspice exited with {result.returncode}"
            if stop := STOPPED.search(log):
                when = float(stop[1]) / PERIOD
                cycle = stopped_in = start + int(when)
                trouble = (f"timestep too small in cycle {cycle}, {(when - int(when)) * PERIOD * 1e9:.2f} ns "
                           f"into it, {f'{stop[2]} {stop[3].strip()}' if stop[2] else 'cause unrecorded'}")
        elif not all(re.search(pattern, log) for pattern in COUNTS.values()):
            trouble = "ngspice printed no iteration counts"
        if not trouble:
            try:
                self._keep(raw, start, end)
            except RunError as error:
                trouble = str(error)
        raw.unlink(missing_ok=True)
        if trouble:
            for suffix in ("sp", "log"):
                (self.folder / f"stop_{start:05d}_{self.escalation.index(setting)}.{suffix}").write_text(
                    (self.folder / f"segment.{suffix}").read_text())
        with (self.folder / "segments.txt").open("a") as journal:
            journal.write(f"{start} {end} {setting.name!r} {counts['iterations']} {counts['accepted']} "
                          f"{counts['rejected']} {cpu:.2f} {trouble or 'ok'}\n")
        return Leg(setting, start, end, not trouble, counts, cpu, trouble, stopped_in)

    def _keep(self, raw, start, end):
        """Take the bits, the probes and the final state of a finished leg."""
        names, values = read_raw(raw)
        cycles = end - start
        if values.shape[0] != GRID * cycles + 1:
            raise RunError(f"{raw}: {values.shape[0]} points, expected {GRID * cycles + 1} on the output grid")
        expected = np.arange(GRID * cycles + 1) * PERIOD / GRID
        if not np.allclose(values[:, 0], expected, rtol=0, atol=1e-15):
            raise RunError(f"{raw}: time points off the output grid")
        column = {name: index for index, name in enumerate(names)}
        wanted = ["v(bit)"] + [f"v({node})" for pair in self.probes.values() for node in pair]
        if missing := [name for name in wanted if name not in column]:
            raise RunError(f"{raw}: no vector {', '.join(missing)}")

        # every circuit node at the end; internal device nodes hold '#'
        state = {name[2:-1]: float(values[-1, index]) for name, index in column.items()
                 if name.startswith("v(") and "#" not in name}
        if not all(math.isfinite(value) for value in state.values()):
            raise RunError(f"{raw}: the final state is not finite")

        # bits at every cycle boundary, the first of a kept state already taken
        bits = values[0::GRID, column["v(bit)"]]
        self.bits.extend(bits if start == self.first and not self.bits else bits[1:])
        for row in range(PROBE_ROW, GRID * cycles, GRID):
            self.sampled.append([values[row, column[f"v({p})"]] - values[row, column[f"v({n})"]]
                                 for p, n in self.probes.values()])
        write_state(self.state_path(end), end, state)
        self.cycle = end

    def write_bits(self, path):
        """The bitstream as ngspice's wrdata writes it, a row a cycle boundary."""
        rows = [f"{cycle * PERIOD:.6e} {value:.6e}" for cycle, value in enumerate(self.bits, start=self.first)]
        Path(path).write_text("\n".join(rows) + "\n")

    def write_probes(self, path):
        """Probe differences late in ph1 of each cycle, a row a cycle."""
        rows = [" ".join([f"{(cycle + PROBE_ROW / GRID) * PERIOD:.6e}"] + [f"{value:.9e}" for value in values])
                for cycle, values in enumerate(self.sampled, start=self.first)]
        Path(path).write_text("# time " + " ".join(self.probes) + "\n" + "\n".join(rows) + "\n")



def cost(runs):
    """Cost of whole runs, reruns included: counts a cycle over every leg that ran."""
    legs = [(run, leg) for run in runs for leg in run.legs]
    cycles = sum(run.cycle - run.first for run in runs)
    if not cycles:
        raise RunError("no cycle has run")
    total = {name: sum(leg.counts[name] for _, leg in legs) for name in COUNTS}
    return {
        "cycles": cycles,
        "segments": sum(1 for _, leg in legs if leg.ok),
        "segments_rerun": sum(1 for run, leg in legs if leg.setting != run.setting),
        "stops": sum(1 for _, leg in legs if not leg.ok),
        "iterations_per_cycle": total["iterations"] / cycles,
        "device_iterations_per_cycle": sum(run.devices * leg.counts["iterations"] for run, leg in legs) / cycles,
        "points_per_cycle": (total["accepted"] + total["rejected"]) / cycles,
        "cpu_s_per_cycle": sum(leg.cpu for _, leg in legs) / cycles,
    }


def print_cost(runs, name):
    """The bench's cost figures beside its own, and the setting they ran at."""
    settings = sorted({run.setting.name for run in runs})
    print(f"{name}: setting {', '.join(settings)}: {', '.join(sorted({run.setting.option for run in runs}))}"
          f"{' with time marks' if any(run.setting.marks for run in runs) else ''}")
    for key, value in cost(runs).items():
        print(f"{key} = {value:.0f}" if isinstance(value, int) or value >= 1000 else f"{key} = {value:.4g}")
