#!/usr/bin/env python3
"""Run the stock flow on pgood, then time the routed result at the slow and fast corners."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
ROOT = FLOW_DIR.parent
TOOLS = ["make", "yosys", "openroad", "sta", "klayout"]
CORNERS = ["slow", "fast"]
SETUP_CHECKS = ["setup", "recovery", "output_setup"]
HOLD_CHECKS = ["hold", "removal", "output_hold"]
FLOW_MINUTES = 20
STA_MINUTES = 5


class FlowError(Exception):
    pass


def run(command, log, minutes, env=None):
    with open(log, "w") as out:
        try:
            result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT,
                                    env=env, cwd=ROOT, timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} ran past {minutes} minutes (log: {log})")
    if result.returncode != 0:
        raise FlowError(f"{' '.join(command[:3])} ... exited with {result.returncode} (log: {log})")


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def route_violations(log):
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", read(log))
    if not counts:
        raise FlowError(f"no violation count from the detailed router in {log}")
    return int(counts[-1])


def cell_usage(log):
    """Instances and area from report_cell_usage, leaving out the fill."""
    text = read(log)
    table = text.partition("Cell type report:")[2]
    if not table:
        raise FlowError(f"no cell usage report in {log}")
    rows = {}
    for line in table.splitlines()[1:]:
        match = re.fullmatch(r"\s+(\S.*?)\s+(\d+)\s+([\d.]+)\s*", line)
        if not match:
            break
        rows[match[1]] = (int(match[2]), float(match[3]))
    if "Total" not in rows:
        raise FlowError(f"the cell usage report in {log} has no total")
    count, area = rows.pop("Total")
    if sum(row[0] for row in rows.values()) != count:
        raise FlowError(f"the cell usage rows in {log} do not add up to the total")
    fill_count, fill_area = rows.get("Fill cell", (0, 0.0))
    return count - fill_count, area - fill_area


def worst_slacks(log, corner):
    slacks = {}
    for line in read(log).splitlines():
        if not line.startswith("worst "):
            continue
        match = re.fullmatch(rf"worst {corner} (\w+) = (-?\d+\.\d+)", line.strip())
        if not match:
            raise FlowError(f"unparsed line in {log}: {line}")
        slacks[match[1]] = float(match[2])
    missing = [check for check in SETUP_CHECKS + HOLD_CHECKS if check not in slacks]
    if missing:
        raise FlowError(f"no {', '.join(missing)} slack at the {corner} corner in {log}")
    return slacks


def main():
    if len(sys.argv) > 2:
        raise FlowError("usage: python3 flow/run.py [work folder]")
    if len(sys.argv) == 2:
        work = Path(sys.argv[1]).resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]).resolve()
    else:
        raise FlowError("give a work folder, or run under signoff (SIGNOFF_DIR)")

    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise FlowError(f"not on PATH: {', '.join(missing)}")
    for name in ["FLOW_HOME", "PDK_ROOT"]:
        if not os.environ.get(name) or not Path(os.environ[name]).is_dir():
            raise FlowError(f"${name} is unset or not a folder")
    flow_home = Path(os.environ["FLOW_HOME"])
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"{flow_home} holds no ORFS Makefile")

    # stock flow
    orfs = work / "orfs"
    if orfs.exists():
        shutil.rmtree(orfs)
    orfs.mkdir(parents=True)
    run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
         f"WORK_HOME={orfs}", "NUM_CORES=2", "finish"], work / "flow.log", FLOW_MINUTES)
    design = Path("ihp-sg13g2") / "pgood" / "base"
    logs = orfs / "logs" / design
    results = orfs / "results" / design

    violations = route_violations(logs / "5_2_route.log")
    cells, area = cell_usage(logs / "6_report.log")

    # sign-off timing, one corner at a time
    slacks = {}
    for corner in CORNERS:
        env = dict(os.environ, STA_CORNER=corner, STA_RESULTS=str(results),
                   STA_SDC=str(FLOW_DIR / "pgood.sdc"))
        log = work / f"sta_{corner}.log"
        run(["sta", "-no_init", "-no_splash", "-threads", "2", "-exit", str(FLOW_DIR / "sta.tcl")],
            log, STA_MINUTES, env)
        slacks[corner] = worst_slacks(log, corner)

    setup = min(slacks[corner][check] for corner in CORNERS for check in SETUP_CHECKS)
    hold = min(slacks[corner][check] for corner in CORNERS for check in HOLD_CHECKS)
    with open(work / "timing.txt", "w") as summary:
        for corner in CORNERS:
            for check, slack in slacks[corner].items():
                summary.write(f"{corner} {check} = {slack:.4f}\n")

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    print(f"area_um2 = {area:.2f}")
    print(f"cells = {cells}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
