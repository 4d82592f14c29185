"""The spectrum bench at tt, outside signoff, with its plot.

It writes build/demo/run.sp from the kit's typical corner and the project's cells,
runs ngspice once (about three hours of one core at 5 s a cycle), and hands the
bitstream to benches/spectrum_post.py, which prints SNDR and draws
build/demo/spectrum_tt.png. A run that stops ends the demo with an error.
"""

import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "demo"
VDD = 1.2

# the kit's typical corner at 1.2 V and 27 C, as the tt corner of the limits file
CORNER = [
    ("cornerMOSlv.lib", "mos_tt"),
    ("cornerMOShv.lib", "mos_tt"),
    ("cornerRES.lib", "res_typ"),
    ("cornerCAP.lib", "cap_typ"),
    ("cornerHBT.lib", "hbt_typ"),
    ("cornerDIO.lib", "dio_tt"),
]


def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("demo: PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (folder / "models").is_dir() or not (folder / "osdi").is_dir():
        raise SystemExit(f"demo: no ngspice models or OSDI libraries under {folder}")
    return folder


def leaves():
    """The leaf cells that the configuration lists; the decks include the levels above."""
    library = tomllib.loads((ROOT / "signoff" / "sumtrim.toml").read_text()).get("library", {})
    if not library.get("cells"):
        raise SystemExit("demo: signoff/sumtrim.toml lists no cells")
    return library["cells"]


def deck(kit):
    lines = [f"* sumtrim spectrum at tt, {VDD} V, 27 C, written by benches/demo.py"]
    lines += [f".lib {kit}/models/{name} {section}" for name, section in CORNER]
    lines += [".temp 27", f".param vdd={VDD}"]
    lines += [f".include {ROOT}/cells/{leaf}.spice" for leaf in leaves()]
    body = (ROOT / "benches" / "spectrum.sp").read_text().splitlines()
    # the bench's title line stays first
    return "\n".join(body[:1] + lines + body[1:]) + "\n"


def spiceinit(kit):
    osdi = [f"osdi {kit}/osdi/{name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    return "\n".join(["set num_threads=1", "set ng_nomodcheck", *osdi, f"setcs sourcepath = ( $sourcepath {ROOT} )"]) + "\n"


def main():
    kit = kit_folder()
    if shutil.which("ngspice") is None:
        raise SystemExit("demo: ngspice is not on PATH")
    FOLDER.mkdir(parents=True, exist_ok=True)
    (FOLDER / "run.sp").write_text(deck(kit))
    (FOLDER / ".spiceinit").write_text(spiceinit(kit))
    # a bitstream left by an earlier run must not pass for this one
    (FOLDER / "bit.txt").unlink(missing_ok=True)
    print(f"demo: running {FOLDER / 'run.sp'} (2096 cycles)", flush=True)
    with open(FOLDER / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=FOLDER, stdout=log, stderr=subprocess.STDOUT)
    text = (FOLDER / "run.log").read_text(errors="replace")
    if result.returncode != 0 or "simulation(s) aborted" in text or not (FOLDER / "bit.txt").exists():
        stop = [line for line in text.splitlines() if "too small" in line]
        raise SystemExit(f"demo: ngspice did not finish ({stop[0] if stop else result.returncode}), see {FOLDER / 'run.log'}")
    env = dict(os.environ, SIGNOFF_VDD=str(VDD), SIGNOFF_DIR=str(FOLDER))
    post = [sys.executable, str(ROOT / "benches" / "spectrum_post.py"), "--plot", str(FOLDER / "spectrum_tt.png")]
    return subprocess.run(post, env=env).returncode


if __name__ == "__main__":
    sys.exit(main())
