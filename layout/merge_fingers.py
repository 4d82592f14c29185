"""The netlist that the benches simulate for the drawn first integrator.

Magic extracts every finger of a transistor as a device of its own, which would make the
modulator's 290 transistors about 405 and each cycle that much dearer. This joins the
fingers (and the halves of a matched pair, which share all four nets) back into one
instance with ng fingers, as the schematic has it: widths, areas and perimeters add up,
the capacitances stay as extracted. It also drops the array's dummy capacitors, whose
plates are tied together, and the ties of the nets that only they touched. Couplings under
1 fF (about 870 of Magic's 1250 capacitors, 4 % of the wiring's capacitance) go to vss at
both ends, one capacitor a net, which keeps each net's load and thins the matrix.

    python3 layout/merge_fingers.py build/extracted/sumtrim_int1.spice build/layout/sumtrim_int1.pex.spice
"""

import re
import sys
from collections import OrderedDict

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise SystemExit(f"merge_fingers: cannot read the value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def lines_of(path):
    """Logical lines, with continuation lines joined."""
    joined = []
    for line in open(path).read().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def merge(lines):
    head, body, tail = [], [], []
    groups = OrderedDict()
    part = head
    for line in lines:
        words = line.split()
        if line.lower().startswith(".subckt"):
            head.append(line)
            part = body
            continue
        if line.lower().startswith(".ends"):
            part = tail
        if part is not body or not words or words[0][0] not in "Xx":
            part.append(line)
            continue
        nets = [w for w in words[1:] if "=" not in w]
        params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        model = nets[-1]
        if model == "cap_cmim" and nets[0] == nets[1]:
            continue  # a dummy unit: both plates on one net, no effect
        if model not in MOS:
            body.append(line)
            continue
        drain, gate, source, bulk = nets[:4]
        key = (model, gate, bulk, frozenset((drain, source)), params["l"])
        groups.setdefault(key, []).append((drain, source, params))
    merged = []
    for (model, gate, bulk, _, length), fingers in groups.items():
        drain, source = fingers[0][0], fingers[0][1]
        width = ad = as_ = pd = ps = 0.0
        count = 0
        for d, s, p in fingers:
            same = (d, s) == (drain, source)
            width += number(p["w"])
            count += int(p.get("ng", "1"))
            ad += number(p["ad" if same else "as"])
            as_ += number(p["as" if same else "ad"])
            pd += number(p["pd" if same else "ps"])
            ps += number(p["ps" if same else "pd"])
        merged.append(
            f"XM{len(merged)} {drain} {gate} {source} {bulk} {model} w={width:.6g} l={length} ng={count} "
            f"ad={ad:.6g} as={as_:.6g} pd={pd:.6g} ps={ps:.6g} pre_layout=0"
        )
    # ties of nets that no element touches any more
    used = set()
    for line in merged + body:
        words = line.split()
        if words and not words[0].lower().startswith("rfloat"):
            used.update(w for w in words[1:] if "=" not in w)
    body = [line for line in body if not (line.split() and line.split()[0].lower().startswith("rfloat")
                                          and line.split()[1] not in used)]
    return head + merged + body + tail


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    source, target = sys.argv[1:]
    out = merge(lines_of(source))
    if not any(line.lower().startswith(".ends") for line in out):
        raise SystemExit(f"merge_fingers: {source} has no .ends")
    with open(target, "w") as f:
        f.write(f"* {target}: written by layout/merge_fingers.py from {source}\n")
        f.write("\n".join(out) + "\n")


if __name__ == "__main__":
    main()
