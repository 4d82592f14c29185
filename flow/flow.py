"""Calibration logic through the OpenROAD flow."""

import json
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
RTL = ROOT / "rtl" / "sumtrim_cal.sv"
CORES = int(os.environ.get("FLOW_CORES", "2"))

FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM = FLOW_HOME / "platforms" / "ihp-sg13g2"
RULES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/librelane/openrcx"
CORNERS = {
    "slow": (PLATFORM / "lib/sg13g2_stdcell_slow_1p08V_125C.lib", RULES / "ihp-sg13g2.max.magic.rules"),
    "fast": (PLATFORM / "lib/sg13g2_stdcell_fast_1p32V_m40C.lib", RULES / "ihp-sg13g2.min.magic.rules"),
}


class FlowError(Exception):
    pass


def run(command, log, **options):
    print("flow: " + " ".join(str(word) for word in command), flush=True)
    with open(log, "w") as stream:
        status = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, **options).returncode
    if status != 0:
        lines = Path(log).read_text(errors="replace").splitlines()
        print("\n".join(lines[-30:]))
        raise FlowError(f"exit status {status}, see {log}")


def figure(text, name, source):
    found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"no single {name} in {source}")
    value = float(found[0])
    if abs(value) > 1e6:
        raise FlowError(f"{name} = {found[0]} in {source}: nothing is timed")
    return value


def metric(path, name):
    metrics = json.loads(Path(path).read_text())
    if name not in metrics:
        raise FlowError(f"no {name} in {path}")
    return int(metrics[name])


def klayout_drc(gds, folder):
    report = folder / "drc.lyrdb"
    deck = PLATFORM / "drc/sg13g2_minimal.lydrc"

    # Leave density to the chip, which is filled as a whole.
    run(["klayout", "-b", "-r", deck, "-rd", f"in_gds={gds}", "-rd", f"report_file={report}",
         "-rd", "densityRules=false", "-rd", "threads=1"], folder / "drc.log")
    items = ElementTree.parse(report).getroot().find("items")
    if items is None:
        raise FlowError(f"no items list in {report}")
    return len(items.findall("item"))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if not RTL.is_file():
        raise FlowError(f"{RTL} is missing")

    # clear an earlier flow run
    for name in ("logs", "objects", "reports", "results"):
        shutil.rmtree(folder / name, ignore_errors=True)

    # run the stock flow from RTL to GDS
    run(["make", "-C", FLOW_HOME, f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={folder}",
         f"NUM_CORES={CORES}", "finish"], folder / "flow.log")
    results = folder / "results/ihp-sg13g2/sumtrim_cal/base"
    odb = results / "6_final.odb"
    gds = results / "6_final.gds"
    for path in (odb, gds):
        if not path.is_file():
            raise FlowError(f"the flow left no {path.name}")

    # count routing, antenna and DRC violations
    route = folder / "logs/ihp-sg13g2/sumtrim_cal/base/5_2_route.json"
    routing = metric(route, "detailedroute__route__drc_errors")
    antenna = metric(route, "detailedroute__antenna__violating__nets")
    drc = klayout_drc(gds, folder)
    print(f"flow: {routing} routing, {antenna} antenna and {drc} DRC violations")

    # time each corner in its own session
    slack = {}
    for corner, (liberty, rules) in CORNERS.items():
        log = folder / f"slack_{corner}.log"
        environment = dict(os.environ, SLACK_ODB=str(odb), SLACK_LIB=str(liberty), SLACK_RULES=str(rules),
                           SLACK_SDC=str(FLOW / "sumtrim_cal.sdc"), SLACK_SPEF=str(folder / f"{corner}.spef"))
        run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", str(CORES), FLOW / "slack.tcl"], log,
            env=environment)
        text = log.read_text()
        slack[corner] = (figure(text, "setup_slack", log), figure(text, "hold_slack", log))

    # print the figures
    print(f"route_violations = {routing + antenna + drc}")
    for corner, (setup, hold) in slack.items():
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, ValueError, ElementTree.ParseError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
