"""Stability of the first OTA's loops on the first integrator that the netlist holds, in the whole modulator.

The first integrator is the drawn one's extraction (or, under --schematic, its schematic). A copy of
it breaks the common-mode feedback loop between the CMFB node and the gates of the output stage's
sources, and the differential loop between the summing nodes and the input pair's gates, with a
voltage and a current injection at each break (Middlebrook). The rest of the top level is as it
is: phase generator, comparator, second integrator, trim array at code 32, CAL high, RST low,
10 uA into IBIAS, references and common modes through 50 ohm with 200 pF at the pin, and the
flip-flop's input on BIT. CLK is held low for the integration phase (ph2 switches closed) and high
for the sampling phase (ph1). The switched loops hold the summing nodes at VCMI and the CMFB node at
the outputs' common mode less VCM plus the replica node; servos through 10 Mohm hold the operating
point there, in the first integrator and likewise in the second, and are open at the loops'
unity-gain frequencies. Each loop's phase margin is printed for each phase state, and the rows read
the worse of the two.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from segments import FIXTURE, logical_lines, modulator_head  # noqa: E402

CELL = "sumtrim_int1"
# break nodes on the receiving side: the sources' gates and the input pair's gates
CMI, GATE_P, GATE_M = "stb_cmi", "stb_gp", "stb_gm"
SERVO_OHM = "10meg"
AC = "ac dec 50 1k 20g"
PHASES = {"ph2": 0, "ph1": 1}        # CLK level in units of VDD
INJECTIONS = ("dmv", "dmi", "cmv", "cmi")

BREAK = f"""* stability bench: loop breaks and operating-point servos (benches/stb_ota1.py)
vinjc {CMI} cmfb dc 0 ac 0
iinjc 0 {CMI} dc 0 ac 0
vinjp {GATE_P} sump dc 0 ac 0
vinjm {GATE_M} summ dc 0 ac 0
iinjp 0 {GATE_P} dc 0 ac 0
iinjm 0 {GATE_M} dc 0 ac 0
bfbp stb_fbp 0 v = v(v1p) - v(vcm) + v(vcmi)
rfbp stb_fbp summ {SERVO_OHM}
bfbm stb_fbm 0 v = v(v1n) - v(vcm) + v(vcmi)
rfbm stb_fbm sump {SERVO_OHM}
bcmo stb_cmref 0 v = 0.5*(v(v1p) + v(v1n)) + v(cmr) - v(vcm)
rcmo stb_cmref cmfb {SERVO_OHM}
"""

SECOND = f"""* stability bench: operating-point servos (benches/stb_ota1.py)
bfbp stb_fbp 0 v = v(v2p) - v(vcm) + v(vcmi)
rfbp stb_fbp summ {SERVO_OHM}
bfbm stb_fbm 0 v = v(v2n) - v(vcm) + v(vcmi)
rfbm stb_fbm sump {SERVO_OHM}
bcmo stb_cmref 0 v = 0.5*(v(v2p) + v(v2n)) + v(xota.cmr) - v(vcm)
rcmo stb_cmref cmfb {SERVO_OHM}
"""


class BenchError(Exception):
    pass


def subckt_span(lines, name):
    """First and last line index of a subcircuit in a list of logical lines."""
    start = next((k for k, line in enumerate(lines)
                  if line.split()[:2] == [".subckt", name]), None)
    if start is None:
        raise BenchError(f"the netlist holds no subcircuit {name}")
    end = next(k for k in range(start, len(lines)) if lines[k].split()[0] == ".ends")
    return start, end


def broken(body):
    """The integrator's lines with both loops broken: the extraction's devices or the schematic's OTA."""
    out, moved = [], {"sources": 0, "pair": 0}
    for line in body:
        words = line.split()
        name = words[0].lower()
        if name == "xota" and words[-1] == "sumtrim_ota1_core":
            # schematic: ports inp inm outp outm cmo cmi; inp and inm reach only the pair's gates,
            # cmi only the sources' gates
            if words[1:7] != ["sump", "summ", "v1p", "v1n", "cmfb", "cmfb"]:
                raise BenchError(f"unexpected OTA instance: {line}")
            words[1], words[2], words[6] = GATE_P, GATE_M, CMI
            moved["sources"] += 2
            moved["pair"] += 2
        elif name.startswith("x") and len(words) > 5 and words[5] == "sg13_lv_pmos":
            drain, gate, source = words[1:4]
            ends = {drain, source}
            if gate == "cmfb" and "vdd" in ends and ends & {"v1p", "v1n"}:
                words[2] = CMI
                moved["sources"] += 1
            elif gate in ("sump", "summ") and "tail" in ends:
                words[2] = GATE_P if gate == "sump" else GATE_M
                moved["pair"] += 1
        out.append(" ".join(words))
    if moved != {"sources": 2, "pair": 2}:
        raise BenchError(f"expected two sources on cmfb and two input devices on the summing nodes, found {moved}")
    return out


def broken_netlist(text):
    """The netlist with the first integrator replaced by its copy with the loops broken; the rest
    of the text is kept as it is."""
    found = re.search(rf"(?ims)^[ \t]*\.subckt[ \t]+{CELL}\b.*?^[ \t]*\.ends\b[^\n]*\n?", text)
    if not found:
        raise BenchError(f"the netlist holds no subcircuit {CELL}")
    lines = logical_lines(found.group(0))
    body = broken(lines[1:-1])
    copy = "\n".join(lines[:1] + body + BREAK.splitlines() + lines[-1:]) + "\n"
    return text[:found.start()] + copy + text[found.end():]


def held_second(text):
    """The second integrator with servos that hold its summing and CMFB nodes, which its switched
    loops hold in the clocked modulator and which float at DC with the clock held."""
    lines = logical_lines(text)
    start, end = subckt_span(lines, "sumtrim_int2")
    return "\n".join(lines[start:end] + SECOND.splitlines() + [lines[end]]) + "\n"


def held_fixture():
    """The modulator's fixture with CLK, RST and the inputs held at DC."""
    held = {"vclk": "vclk clks 0 dc {clk*vdd}", "vrst": "vrst rsts 0 dc 0",
            "vinp": "vinp inps 0 dc {vdd/2}", "vinn": "vinn inns 0 dc {vdd/2}"}
    lines = []
    for line in FIXTURE.read_text().splitlines():
        word = line.split()[0] if line.split() else ""
        lines.append(held.pop(word) if word in held else line)
    if held:
        raise BenchError(f"the fixture has no source {', '.join(held)}")
    return "\n".join(lines) + "\n"


def control(folder):
    """Each phase state: the operating point, then the four injections, each written to a file."""
    sources = {"dmv": ("v", ["vinjp", "vinjm"], 0.5), "dmi": ("i", ["iinjp", "iinjm"], 0.5),
               "cmv": ("v", ["vinjc"], 1), "cmi": ("i", ["iinjc"], 1)}
    vectors = {"dmv": f"v(xdut.xint1.sump) v(xdut.xint1.summ) v(xdut.xint1.{GATE_P}) v(xdut.xint1.{GATE_M})",
               "dmi": "i(v.xdut.xint1.vinjp) i(v.xdut.xint1.vinjm)",
               "cmv": f"v(xdut.xint1.cmfb) v(xdut.xint1.{CMI})",
               "cmi": "i(v.xdut.xint1.vinjc)"}
    text = ["* a floating piece of metal in the extraction needs a path to ground", ".option rshunt=1e12",
            ".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames", "option numdgt=10"]
    for phase, clk in PHASES.items():
        text += [f"alterparam clk = {clk}", "reset", "op",
                 "let out_cm_mv = 1000*(0.5*(v(xdut.v1p) + v(xdut.v1n)) - v(vcm))",
                 "let out_dm_mv = 1000*(v(xdut.v1p) - v(xdut.v1n))",
                 "let sum_cm_mv = 1000*(0.5*(v(xdut.xint1.sump) + v(xdut.xint1.summ)) - v(vcmi))",
                 "let cmfb_mv = 1000*v(xdut.xint1.cmfb)",
                 "let idd_ua = -1e6*i(vdd)",
                 f"echo \"stbop {phase} $&out_cm_mv $&out_dm_mv $&sum_cm_mv $&cmfb_mv $&idd_ua\""]
        for injection in INJECTIONS:
            kind, names, size = sources[injection]
            on = [f"alter @{kind}.xdut.xint1.{n}[acmag] = {size}" for n in names]
            off = [f"alter @{kind}.xdut.xint1.{n}[acmag] = 0" for n in names]
            if len(names) == 2:
                on.append(f"alter @{kind}.xdut.xint1.{names[1]}[acphase] = 180")
            text += on + [AC, f"wrdata {folder}/{phase}_{injection}.txt {vectors[injection]}"] + off
    text += [".endc", ".end"]
    return "\n".join(text) + "\n"


def read_wrdata(path):
    """Complex columns of a wrdata file with one frequency scale: frequency and the vectors."""
    data = np.loadtxt(path, skiprows=1)
    freq = data[:, 0]
    values = data[:, 1:]
    return freq, values[:, 0::2] + 1j * values[:, 1::2]


def middlebrook(tv, ti):
    """The loop gain from the voltage and current injection ratios."""
    return (tv * ti - 1) / (tv + ti + 2)


def margin(freq, loop):
    """Unity-gain frequency and phase margin at the first fall of |T| through 1, or None."""
    mag = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if mag[0] <= 0:
        return None
    k = int(np.argmax(mag <= 0))
    if mag[k] > 0:
        return None
    x = mag[k - 1] / (mag[k - 1] - mag[k])
    logf = np.log10(freq[k - 1]) + x * (np.log10(freq[k]) - np.log10(freq[k - 1]))
    ph = phase[k - 1] + x * (phase[k] - phase[k - 1])
    return 10 ** logf, 180 + ph, mag[0]


def loops(folder, phase):
    """Differential and common-mode loop gains of one phase state."""
    freq, dmv = read_wrdata(folder / f"{phase}_dmv.txt")
    sump, summ, gp, gm = dmv.T
    # the summing nodes drive the gates: T_v = -v(driver)/v(receiver)
    tv = -(sump - summ) / (gp - gm)
    _, dmi = read_wrdata(folder / f"{phase}_dmi.txt")
    drive = -(dmi[:, 0] - dmi[:, 1])
    ti = -drive / (drive + 1)
    _, cmv = read_wrdata(folder / f"{phase}_cmv.txt")
    tvc = -cmv[:, 0] / cmv[:, 1]
    _, cmi = read_wrdata(folder / f"{phase}_cmi.txt")
    drivec = -cmi[:, 0]
    tic = -drivec / (drivec + 1)
    return freq, middlebrook(tv, ti), middlebrook(tvc, tic)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    try:
        copy = folder / "int1_broken.spice"
        copy.write_text(broken_netlist(Path(netlist).read_text()))
        second = folder / "int2_held.spice"
        second.write_text(held_second((ROOT / "cells" / "sumtrim_int2.spice").read_text()))
        deck = modulator_head("sumtrim first OTA loops in the modulator", header, copy,
                              fixture=held_fixture(), cal=1, clk=0)
        include = f".include {ROOT}/cells/sumtrim_int2.spice"
        if deck.count(include) != 1:
            raise BenchError("the modulator's deck head does not include the second integrator once")
        deck = deck.replace(include, f".include {second}") + control(folder)
    except BenchError as error:
        raise SystemExit(f"stb_ota1: {error}") from None
    (folder / "stb_ota1.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "stb_ota1.sp"], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / "stb_ota1.log").write_text(log)
    if run.returncode or re.search(r"(?im)^\s*error|singular|aborted", log):
        raise SystemExit("stb_ota1: ngspice failed, see stb_ota1.log")

    ops = {m.group(1): [float(x) for x in m.group(2).split()]
           for m in re.finditer(r"(?m)^stbop (\w+) (.+)$", log)}
    if set(ops) != set(PHASES):
        raise SystemExit("stb_ota1: the operating point of a phase state is missing from the log")
    figures = {}
    for phase in PHASES:
        out_cm, out_dm, sum_cm, cmfb, idd = ops[phase]
        print(f"stb_ota1: op {phase}: outputs' common mode {out_cm:+.2f} mV from VCM, difference {out_dm:+.2f} mV, "
              f"summing nodes {sum_cm:+.2f} mV from VCMI, CMFB node {cmfb:.1f} mV, supply {idd:.1f} uA")
        freq, dm, cm = loops(folder, phase)
        for loop, values in (("dm", dm), ("cm", cm)):
            found = margin(freq, values)
            if found is None:
                raise SystemExit(f"stb_ota1: the {loop} loop in {phase} does not cross unity gain")
            fu, pm, gain0 = found
            figures[f"{loop}_pm_{phase}_deg"] = pm
            figures[f"{loop}_ugf_{phase}_mhz"] = fu / 1e6
            figures[f"{loop}_loop_gain_{phase}_db"] = gain0
        figures[f"out_cm_err_{phase}_mv"] = out_cm
    figures["dm_pm_deg"] = min(figures[f"dm_pm_{p}_deg"] for p in PHASES)
    figures["cm_pm_deg"] = min(figures[f"cm_pm_{p}_deg"] for p in PHASES)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
