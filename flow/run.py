#!/usr/bin/env python3
"""Loop logic through the stock OpenROAD flow on asap7, and the routed block's figures."""

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
SDC = FLOW / "constraint.sdc"
SLACK_SCRIPT = FLOW / "slack.tcl"
CORNERS = ("slow", "fast")
CORES = 2
STAGE_FOLDERS = ("logs", "objects", "reports", "results")


class FlowError(RuntimeError):
    pass


def flow_home():
    home = os.environ.get("FLOW_HOME", "")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError(f"FLOW_HOME ({home or 'unset'}) holds no OpenROAD-flow-scripts Makefile")
    return Path(home)


def tool(name):
    found = shutil.which(name)
    if found is None:
        raise FlowError(f"no {name} on the PATH")
    return found


def tail(path, lines=15):
    try:
        return "\n".join(Path(path).read_text(errors="replace").splitlines()[-lines:])
    except OSError:
        return ""


def make(work, targets, log):
    """Runs stock flow targets with the work folder as the current directory."""
    command = [tool("make"), "-f", str(flow_home() / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={CORES}", *targets]
    with open(log, "w") as out:
        ran = subprocess.run(command, cwd=work, stdout=out, stderr=subprocess.STDOUT)
    if ran.returncode != 0:
        raise FlowError(f"make {' '.join(targets)} failed (exit {ran.returncode}), see {log}:\n{tail(log)}")
    return Path(log).read_text(errors="replace")


def read_printed(text, name):
    """A variable's words from the flow's print-NAME target."""
    found = re.findall(rf"^{re.escape(name)}: (.*)$", text, re.MULTILINE)
    if len(found) != 1 or not found[0].split():
        raise FlowError(f"the flow printed no {name}")
    return found[0].split()


def read_violations(log, report):
    """Violation count of the final detailed route, from its report and its log."""
    log, report = Path(log), Path(report)
    if not log.is_file():
        raise FlowError(f"no route log {log}")
    if not report.is_file():
        raise FlowError(f"no route violation report {report}")
    text = log.read_text(errors="replace")
    if "Complete detail routing." not in text:
        raise FlowError(f"{log}: detailed routing did not complete")
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (.*)$", text, re.MULTILINE)
    if not counts:
        raise FlowError(f"{log}: no violation count")
    last = re.fullmatch(r"(\d+)\.", counts[-1].strip())
    if last is None:
        raise FlowError(f"{log}: unreadable violation count '{counts[-1]}'")
    listed = len(re.findall(r"^violation type: ", report.read_text(errors="replace"), re.MULTILINE))
    if listed != int(last.group(1)):
        raise FlowError(f"{report} lists {listed} violations but the route log counts {last.group(1)}")
    return listed


def read_slack(text, stage="final"):
    """Worst setup and hold slack in ns from the output of slack.tcl at a stage."""
    stages = re.findall(r"^stage = (\S+)$", text, re.MULTILINE)
    if stages != [stage]:
        raise FlowError(f"timing output is for stage {stages or 'none'}, not {stage}")
    figures = {}
    for name in ("setup_check_warnings", "unannotated_drivers", "setup_slack_s", "hold_slack_s"):
        found = re.findall(rf"^{name} = (.*)$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"{len(found)} lines of {name} in the timing output")
        try:
            figures[name] = float(found[0])
        except ValueError:
            raise FlowError(f"unreadable {name} '{found[0]}'") from None
    if figures["setup_check_warnings"] != 0:
        raise FlowError(f"check_setup gave {figures['setup_check_warnings']:.0f} warnings on the constraints")
    if figures["unannotated_drivers"] != 0:
        raise FlowError(f"{figures['unannotated_drivers']:.0f} loaded drivers have no extracted parasitics")
    slack = {}
    for check in ("setup", "hold"):
        value = figures[f"{check}_slack_s"]
        # OpenSTA gives 1e30 where no path is constrained
        if not math.isfinite(value) or abs(value) > 1e-6:
            raise FlowError(f"{check} slack of {value:g} s: no constrained path")
        slack[check] = value * 1e9
    return slack


def read_cells(path):
    """Cell count, less fill and tap cells, and the standard-cell area in um^2 from the final report."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no final report {path}")
    text = path.read_text(errors="replace")
    counts = {}
    table = re.search(r"^Cell type report:.*?^\s+Total\s.*?$", text, re.MULTILINE | re.DOTALL)
    if table is None:
        raise FlowError(f"{path}: no cell type report")
    for line in table.group(0).splitlines()[1:]:
        row = re.fullmatch(r"\s+(\S.*?)\s+(\d+)\s+[\d.]+", line)
        if row is None:
            raise FlowError(f"{path}: unreadable cell type row '{line.strip()}'")
        counts[row.group(1)] = int(row.group(2))
    area = re.findall(r"^Design area ([\d.]+) um\^2 [\d.]+% utilization\.$", text, re.MULTILINE)
    if not area:
        raise FlowError(f"{path}: no design area")
    cells = counts["Total"] - counts.get("Fill cell", 0) - counts.get("Tap cell", 0)
    return cells, float(area[-1])


def time_corner(work, results, corner, liberty, stage="final"):
    log = work / f"slack_{stage}_{corner}.log"
    rc = flow_home() / "platforms" / "asap7" / "setRC.tcl"
    if not rc.is_file():
        raise FlowError(f"no wire RC script {rc}")
    environment = dict(os.environ, FLOW_RESULTS=str(results), FLOW_SDC=str(SDC), FLOW_RC=str(rc),
                       FLOW_LIBERTY=" ".join(liberty), FLOW_STAGE=stage)
    command = [tool("openroad"), "-exit", "-no_init", "-no_splash", "-threads", str(CORES), str(SLACK_SCRIPT)]
    with open(log, "w") as out:
        ran = subprocess.run(command, cwd=work, env=environment, stdout=out, stderr=subprocess.STDOUT)
    if ran.returncode != 0:
        raise FlowError(f"timing at {corner} failed (exit {ran.returncode}), see {log}:\n{tail(log)}")
    return read_slack(log.read_text(errors="replace"), stage)


def corner_libraries(work):
    printed = make(work, [f"print-{corner.upper()}_LIB_FILES" for corner in CORNERS], work / "libraries.log")
    return {corner: read_printed(printed, f"{corner.upper()}_LIB_FILES") for corner in CORNERS}


def early(work):
    """Setup slack of the placed block at both corners; False when any is negative."""
    make(work, ["place"], work / "flow.log")
    results = work / "results" / "asap7" / "pll_ctrl" / "base"
    if not (results / "3_place.odb").is_file():
        raise FlowError(f"the flow wrote no {results / '3_place.odb'}")
    libraries = corner_libraries(work)
    met = True
    for corner in CORNERS:
        setup = time_corner(work, results, corner, libraries[corner], "place")["setup"]
        print(f"early_setup_slack_{corner}_ns = {setup:.4f}")
        met = met and setup >= 0
    if not met:
        print("negative setup slack on the placed block")
    return met


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, help="work folder (default: $SIGNOFF_DIR, else build/flow)")
    parser.add_argument("--early", action="store_true", help="placement and setup at both corners only")
    args = parser.parse_args()

    work = args.work or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    for folder in STAGE_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)
    start = time.process_time()
    if args.early:
        return 0 if early(work) else 1

    # Stock flow to the final GDS
    # The flow's own `make lvs` fails as installed, so it is never called here.
    make(work, ["finish"], work / "flow.log")
    results, logs, reports = (work / folder / "asap7" / "pll_ctrl" / "base"
                              for folder in ("results", "logs", "reports"))
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            raise FlowError(f"the flow wrote no {results / name}")
    violations = read_violations(logs / "5_2_route.log", reports / "5_route_drc.rpt")
    cells, area = read_cells(logs / "6_report.log")

    # Routed block against the committed SDC, one corner a session, so that no
    # corner's clock latency leaks into the other's
    libraries = corner_libraries(work)
    slack = {corner: time_corner(work, results, corner, libraries[corner]) for corner in CORNERS}

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = time.process_time() - start + children.ru_utime + children.ru_stime
    print(f"route_violations = {violations}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slack[corner]['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {slack[corner]['hold']:.4f}")
    print(f"cells = {cells}")
    print(f"cell_area_um2 = {area:.1f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
