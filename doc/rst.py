"""Pieces of the generated pages."""

import re


def list_table(header, rows):
    """An RST list-table with one header row."""
    out = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        out.append(f"   * - {row[0]}")
        out += [f"     - {cell}" for cell in row[1:]]
    return out + [""]


def read_figures(folder, names, simulator_log):
    """The named figures of one command-bench run, or None and the reason it printed none.

    Returns (values, reason, text of command.log). A solver stop is read from the
    simulator's own log when the run has one.
    """
    log = folder / "command.log"
    if not log.exists():
        return None, "no command.log", ""
    text = log.read_text(errors="replace")
    values = {}
    for name in names:
        match = re.search(rf"(?m)^{name} = (\S+)$", text)
        if match:
            values[name] = float(match[1])
    if len(values) == len(names):
        return values, "", text
    detail = (folder / simulator_log).read_text(errors="replace") if (folder / simulator_log).exists() else text
    stop = re.search(r"(?i)timestep too small; time = ([-+.\deE]+)", detail)
    if stop:
        return None, f"solver stop at {float(stop[1]) * 1e6:.3f} us", text
    lines = [line for line in text.splitlines() if line.strip()]
    return None, lines[-1] if lines else "empty command.log", text
