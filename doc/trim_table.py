"""Trim table: every run of the trim bench from a signoff sim of trim/trim.toml."""

import argparse
import re
import subprocess
import sys
import tomllib
from datetime import date
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
sys.path.insert(0, str(ROOT / "benches"))

from rst import read_figures  # noqa: E402
from trim import LEFT_OUT, table_runs  # noqa: E402

CORNERS = ("tt", "slow", "fast")
FIGURES = ("code", "untrimmed_mv", "predicted_mv", "offset_signed_mv", "offset_mv")
NETLISTS = {"extracted": "the first integrator's extraction and the other blocks' schematics",
            "schematic": "the schematics"}
# what must be the same at every commit whose runs one table holds
CIRCUITS = ["cells", "layout", "benches/modulator.inc"]
SETTING = re.compile(r"\.option [^\"\n]*")
ADOPTED = re.compile(r"(?ms)^ADOPTED = Setting\(.*?\)$")


def row():
    """The max and the samples of row offset_trimmed in the locked limits file."""
    specs = tomllib.loads((ROOT / "signoff" / "sumtrim.limits.toml").read_text()).get("spec", [])
    for spec in specs:
        if spec["name"] == "offset_trimmed":
            return float(spec["max"]), int(spec["samples"])
    raise SystemExit("trim_table: no row offset_trimmed in signoff/sumtrim.limits.toml")


def seed_of(folder):
    return int(folder.name.rsplit("_", 1)[1])


def read_run(folder):
    """The figures of one run, or the reason it printed none."""
    values, reason, _ = read_figures(folder, FIGURES, "trim.log")
    return values, reason


def netlist_of(folder):
    """Which first integrator a run simulated, from the netlist that signoff wrote for it."""
    cells = folder / "cells.spice"
    if not cells.exists():
        raise SystemExit(f"trim_table: no cells.spice in {folder}")
    return "extracted" if "* sumtrim_int1, extracted by" in cells.read_text(errors="replace") else "schematic"


def runs(builds, commit, today):
    """Every run under the build folders, one corner and seed once, made at the given commit and date."""
    folders = {}
    for build in builds:
        spec = build / "spec" / "trim"
        if not spec.is_dir():
            raise SystemExit(f"trim_table: no trim runs under {spec}")
        for folder in spec.glob("*_sample_*"):
            key = (folder.name.split("_sample_")[0], seed_of(folder))
            if key in folders:
                raise SystemExit(f"trim_table: {key[0]} seed {key[1]} is in {folders[key]} and {folder}")
            folders[key] = folder
    return {key: (commit, today, netlist_of(folder), *read_run(folder)) for key, folder in folders.items()}


def kept_runs(path):
    """The runs of an earlier table, with the commit, date and netlist that each ran at."""
    text = path.read_text()
    made = {}
    for found, day, netlist in re.findall(r"(?m)^- commit (\w+) on (\S+), on (.+?):", text):
        made[found] = (day, netlist)
    if not made:
        # a table of one run of make trim names its commit, date and netlist in one sentence
        found = re.search(r"ran \d+ times at commit (\w+) on (\S+),", text)
        netlist = re.search(r"one ngspice run for each seed and corner on (.+)$", text, re.MULTILINE)
        if not (found and netlist):
            raise SystemExit(f"trim_table: {path} names no commit, date or netlist for its runs")
        made[found[1]] = (found[2], netlist[1])
    kinds = {phrase: kind for kind, phrase in NETLISTS.items()}
    kept = {}
    for key, cells in table_runs(text).items():
        ran_at = cells[4] if len(cells) == 5 else next(iter(made))
        if ran_at not in made or made[ran_at][1] not in kinds:
            raise SystemExit(f"trim_table: {path} gives {key[0]} seed {key[1]} no known commit and netlist")
        day, netlist = made[ran_at][0], kinds[made[ran_at][1]]
        if cells[0]:
            values = {"code": float(cells[0]), "untrimmed_mv": float(cells[1]), "predicted_mv": float(cells[2]),
                      "offset_signed_mv": float(cells[3]), "offset_mv": abs(float(cells[3]))}
            kept[key] = (ran_at, day, netlist, values, "")
        else:
            kept[key] = (ran_at, day, netlist, None, cells[3])
    return kept


def setting_at(commit):
    """The solver setting of the trim bench at a commit: in benches/trim.py, or later the driver's adopted one."""
    for path, pattern in (("benches/trim.py", SETTING), ("benches/segments.py", ADOPTED)):
        shown = subprocess.run(["git", "show", f"{commit}:{path}"], cwd=ROOT, capture_output=True, text=True)
        setting = pattern.search(shown.stdout) if not shown.returncode else None
        if setting:
            marks = subprocess.run(["git", "show", f"{commit}:benches/marks.inc"], cwd=ROOT, capture_output=True,
                                   text=True)
            return setting[0] + (marks.stdout if path == "benches/segments.py" and "marks=True" in setting[0] else "")
    raise SystemExit(f"trim_table: no solver setting in benches/trim.py or benches/segments.py at {commit}")


def same_circuits(commits):
    """Whether the circuits, the fixture and the solver setting are the same at every commit."""
    first = commits[0]
    for other in commits[1:]:
        result = subprocess.run(["git", "diff", "--quiet", first, other, "--", *CIRCUITS], cwd=ROOT)
        if result.returncode not in (0, 1):
            raise SystemExit(f"trim_table: git cannot compare commits {first} and {other}")
        if result.returncode:
            return False
    return len({setting_at(commit) for commit in commits}) == 1


def commit():
    """The last commit that changed a circuit or a bench."""
    paths = ["cells", "benches", "trim", "layout"]
    result = subprocess.run(["git", "log", "-1", "--format=%h", "--", *paths], capture_output=True, text=True,
                            cwd=ROOT)
    if result.returncode or not result.stdout.strip():
        raise SystemExit("trim_table: git names no commit for the circuits and benches")
    return result.stdout.strip()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("builds", nargs="+", type=Path, help="run folders of signoff sim of trim/trim.toml")
    parser.add_argument("--keep", type=Path, help="an earlier table whose runs the bench did not simulate again")
    parser.add_argument("--commit", help="the tree the runs simulated (default: the last commit of a circuit or bench)")
    args = parser.parse_args()
    made = runs(args.builds, args.commit or commit(), date.today().isoformat())

    # a run the bench left out stands as the kept table has it
    kept = kept_runs(args.keep) if args.keep else {}
    for key, run in list(made.items()):
        left_out = run[3] is None and LEFT_OUT in run[4]
        if key in kept and not left_out:
            raise SystemExit(f"trim_table: {key[0]} seed {key[1]} ran again though {args.keep} keeps it")
        if key not in kept and left_out:
            raise SystemExit(f"trim_table: {key[0]} seed {key[1]} was left out but {args.keep} does not list it")
        if left_out:
            del made[key]
    every = {**kept, **made}
    table = [(corner, seed, *every[(corner, seed)]) for corner in CORNERS
             for seed in sorted(seed for c, seed in every if c == corner)]
    for corner in CORNERS:
        if not any(run[0] == corner for run in table):
            raise SystemExit(f"trim_table: no runs at {corner}")
    print(f"trim_table: {len(table)} runs, {len(kept)} kept", file=sys.stderr)
    limit, samples = row()

    # header
    def named(found):
        if found == list(range(found[0], found[0] + len(found))):
            return f"seeds {found[0]} to {found[-1]}" if len(found) > 1 else f"seed {found[0]}"
        return "seeds " + ", ".join(str(seed) for seed in found)

    def extent(runs_of):
        seeds = {corner: [run[1] for run in runs_of if run[0] == corner] for corner in CORNERS}
        return ", ".join(f"{named(seeds[c])} at {c}" for c in CORNERS if seeds[c])

    seeds = {corner: [run[1] for run in table if run[0] == corner] for corner in CORNERS}
    if all(found == list(range(1, samples + 1)) for found in seeds.values()):
        covered = f"the row's {samples} seeds at each of {', '.join(CORNERS)}"
    else:
        covered = f"{extent(table)}, against the row's {samples} at each corner"
    commits = list(dict.fromkeys(run[2] for run in table))
    title = "Trimmed offset over its seeds"
    out = [
        ".. Generated by doc/trim_table.py from signoff sim runs of trim/trim.toml; do not edit.",
        "",
        title,
        "=" * len(title),
        "",
        f"The trim bench ran {len(table)} times, for {covered}, one ngspice run for each seed and corner:",
        "",
    ]
    for found in commits:
        mine = [run for run in table if run[2] == found]
        source = (f"run folders {' '.join(map(str, args.builds))}" if (mine[0][0], mine[0][1]) in made
                  else "rows kept from an earlier trim table, whose run folders are not kept")
        out.append(f"- commit {found} on {mine[0][3]}, on {NETLISTS[mine[0][4]]}: {len(mine)} runs, "
                   f"{extent(mine)} ({source})")
    out.append("")
    if len(commits) > 1:
        same = same_circuits(commits)
        out += [f"The cells, the layout, the modulator fixture (benches/modulator.inc) and the trim bench's "
                f"solver setting are {'the same' if same else 'not the same'} at "
                f"{' and '.join(commits)}.", ""]
    out += [
        "Each run selects its code from a 128-cycle sinc2 mean at code 32, applies it, and reads the",
        "offset from a 200-cycle sinc2 mean at that code. Predicted is the code-32 offset plus the trim",
        "that the netlist's capacitors give the selected code. The solver setting is the one of the",
        "trim bench at the run's commit (in benches/trim.py, or the adopted setting of benches/segments.py",
        "once the bench runs in segments).",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Seed",
        "     - Code",
        "     - Untrimmed (mV)",
        "     - Predicted (mV)",
        "     - Trimmed (mV)",
        "     - Commit",
    ]

    # one row a run
    worst = {}
    stops = []
    for corner, seed, found, _day, _netlist, values, reason in table:
        if values is None:
            stops.append((corner, seed, reason))
            cells = ["", "", "", reason]
        else:
            cells = [f"{values['code']:.0f}", f"{values['untrimmed_mv']:+.3f}",
                     f"{values['predicted_mv']:+.3f}", f"{values['offset_signed_mv']:+.3f}"]
            if values["offset_mv"] > worst.get(corner, (-1.0, 0))[0]:
                worst[corner] = (values["offset_mv"], seed)
        out += [f"   * - {corner}", f"     - {seed}"] + [f"     - {cell}" for cell in cells + [found]]

    # summary
    out.append("")
    for corner in CORNERS:
        if corner in worst:
            magnitude, seed = worst[corner]
            verdict = "within" if magnitude <= limit else "over"
            stopped = sum(1 for stop in stops if stop[0] == corner)
            line = (f"The worst trimmed offset at {corner} is {magnitude:.3f} mV (seed {seed}), "
                    f"{verdict} {limit:g} mV")
            if stopped:
                line += f", of the runs that finished; {stopped} run(s) at {corner} printed no figure, which fails the row"
            out.append(line + ".")
    out.append("")
    if stops:
        out.append(f"Runs that printed no figure ({len(stops)}): "
                   + ", ".join(f"{corner} seed {seed} ({reason})" for corner, seed, reason in stops) + ".")
    else:
        out.append("Every run finished without a solver stop.")
    print("\n".join(out))
    return 1 if stops else 0


if __name__ == "__main__":
    sys.exit(main())
