#!/usr/bin/env python3
"""sst_tx flow: tx_digital through the ORFS flow on ihp-sg13g2, then routed slack at each corner."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
SDC = FLOW / "tx_digital.sdc"
STA_SCRIPT = FLOW / "sta.tcl"
# The flow runs last in the sign-off, when most cores are free. Detailed routing takes most of its
# time, the slacks and the violation count were the same on 2, 4 and 8 threads, and 8 threads
# spent 60% more CPU.
NUM_CORES = 4
PLATFORM = "ihp-sg13g2"
DESIGN = "tx_digital"
LIBERTY = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
DERATE_LINE = "derate early 0.95 late 1.05"

# deemph_decode drives these from its table
ENABLES = ["s15_drive"] + [f"{segment}_{role}" for segment in ("s8", "s4", "s2a", "s2b", "s1")
                           for role in ("drive", "shunt", "up", "down")]

SLACK_LINE = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$", re.M)
REQUIRED_LINE = re.compile(r"^\s*(\S+)\s+data required time\s*$", re.M)
ARRIVAL_LINE = re.compile(r"^\s*(\S+)\s+data arrival time\s*$", re.M)
VIOLATIONS_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", re.M)
DRC_ENTRY = re.compile(r"^\s*violation type:", re.M)


class FlowError(RuntimeError):
    pass


def section(text, name):
    """The lines of a report between 'section NAME' and the next section or the end mark."""
    match = re.search(rf"^section {re.escape(name)}\s*$(.*?)^(?:section \S+|end)\s*$", text, re.M | re.S)
    if match is None:
        raise FlowError(f"no complete section {name}")
    return match.group(1)


def path_slack(path):
    """The slack of one OpenSTA path, checked against its own required and arrival times."""
    verdicts = SLACK_LINE.findall(path)
    required = REQUIRED_LINE.findall(path)
    arrival = ARRIVAL_LINE.findall(path)
    kind = re.search(r"^Path Type: (max|min)\s*$", path, re.M)
    if len(verdicts) != 1 or len(required) != 2 or len(arrival) != 2 or kind is None:
        raise FlowError("path without one slack, its required and arrival times and its type")
    try:
        slack = float(verdicts[0][0])
        required = [float(value) for value in required]
        arrival = [float(value) for value in arrival]
    except ValueError:
        raise FlowError(f"unparsed number in the path to {path.splitlines()[0]}") from None
    if (verdicts[0][1] == "VIOLATED") != (slack < 0):
        raise FlowError(f"slack {slack} marked {verdicts[0][1]}")
    # the summary repeats both times, the arrival negated
    if required[0] != required[1] or arrival[0] != -arrival[1]:
        raise FlowError("required or arrival time differs from its summary")
    margin = required[0] - arrival[0] if kind.group(1) == "max" else arrival[0] - required[0]
    if abs(margin - slack) > 3e-4:
        raise FlowError(f"slack {slack} differs from required minus arrival ({margin:.4f})")
    return slack


def worst_slack(text):
    """The least slack of the paths in an OpenSTA report."""
    paths = text.split("Startpoint: ")[1:]
    if not paths:
        raise FlowError("no path with a slack")
    if len(SLACK_LINE.findall(text)) != len(paths):
        raise FlowError(f"{len(SLACK_LINE.findall(text))} slacks for {len(paths)} paths")
    return min(path_slack(path) for path in paths)


def corner_slacks(text, corner):
    """(setup, hold) worst slack in ns of one corner's report from flow/sta.tcl."""
    lines = text.splitlines()
    if not lines or lines[0].strip() != f"corner {corner}":
        raise FlowError(f"report is not of corner {corner}")
    if DERATE_LINE not in (line.strip() for line in lines):
        raise FlowError("report does not state the 5% derate")
    return worst_slack(section(text, "setup")), worst_slack(section(text, "hold"))


def route_violations(log, drc_report=None):
    """Violations left by the detailed router: its last count in the log, checked against its report."""
    if "Complete detail routing" not in log:
        raise FlowError("detailed routing did not complete")
    counts = VIOLATIONS_LINE.findall(log)
    if not counts:
        raise FlowError("detailed route log has no violation count")
    if not counts[-1].isdigit():
        raise FlowError(f"unparsed violation count {counts[-1]!r}")
    count = int(counts[-1])
    if drc_report is not None:
        listed = len(DRC_ENTRY.findall(drc_report))
        if listed != count:
            raise FlowError(f"route log counts {count} violations, its report lists {listed}")
    return count


def undriven_enables(netlist):
    """Enable outputs that synthesis tied to a constant or left without a driving cell."""
    found = []
    for name in ENABLES:
        tied = re.search(rf"assign\s+{name}\s*=\s*1'b[01x]\s*;|\.L_(?:HI|LO)\({name}\)", netlist)
        driven = re.search(rf"\.(?:X|Y|Q|Q_N)\({name}\)", netlist)
        if tied or not driven:
            found.append(name)
    return found


def synthesis_summary(stat):
    cells = re.search(r"^\s*(\d+)\s+\S+\s+cells\s*$", stat, re.M)
    area = re.search(r"Chip area for module '\\?tx_digital': ([\d.]+)", stat)
    flops = sum(int(count) for count in re.findall(r"^\s*(\d+)\s+\S+\s+sg13g2_dfr\w+\s*$", stat, re.M))
    if not cells or not area:
        raise FlowError("synthesis statistics unparsed")
    return int(cells.group(1)), float(area.group(1)), flops


def run_flow(work, log_path):
    """The stock ORFS Makefile on our configuration, in a fresh work folder."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the ORFS Makefile")
    if shutil.which("make") is None:
        raise FlowError("make is not installed")
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    command = ["make", "-f", str(Path(flow_home, "Makefile")), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={NUM_CORES}", "finish"]
    environment = dict(os.environ, TMPDIR="/tmp")
    start = time.monotonic()
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=environment, cwd=work)
    seconds = time.monotonic() - start
    if result.returncode != 0:
        tail = "".join(Path(log_path).read_text().splitlines(keepends=True)[-30:])
        raise FlowError(f"flow exited with {result.returncode}:\n{tail}")
    return seconds


def run_sta(results, folder, corner):
    flow_home = Path(os.environ["FLOW_HOME"])
    if shutil.which("openroad") is None:
        raise FlowError("openroad is not installed")
    report = folder / f"sta_{corner}.rpt"
    report.unlink(missing_ok=True)
    files = {"STA_LIB": flow_home / "platforms" / PLATFORM / "lib" / LIBERTY[corner],
             "STA_ODB": results / "6_final.odb", "STA_SPEF": results / "6_final.spef", "STA_SDC": SDC}
    for name, path in files.items():
        if not path.is_file():
            raise FlowError(f"{path}: missing")
    environment = dict(os.environ, STA_CORNER=corner, STA_REPORT=str(report),
                       **{name: str(path) for name, path in files.items()})
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)],
                            capture_output=True, text=True, env=environment, cwd=folder)
    (folder / f"sta_{corner}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"STA at {corner} exited with {result.returncode}:\n{result.stderr[-2000:]}")
    if not report.is_file():
        raise FlowError(f"STA at {corner} wrote no report")
    return corner_slacks(report.read_text(), corner)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR or build/flow)")
    args = parser.parse_args()
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    work = folder / "orfs"
    base = Path(PLATFORM, DESIGN, "base")
    results, logs, reports = (work / kind / base for kind in ("results", "logs", "reports"))

    try:
        seconds = run_flow(work, folder / "flow.log")

        netlist = results / "1_2_yosys.v"
        if not netlist.is_file():
            raise FlowError(f"{netlist}: missing")
        undriven = undriven_enables(netlist.read_text())
        if undriven:
            raise FlowError(f"enables constant after synthesis, so the decode table was not read: {undriven}")
        stat = reports / "synth_stat.txt"
        if not stat.is_file():
            raise FlowError(f"{stat}: missing")
        cells, area, flops = synthesis_summary(stat.read_text())

        route_log = logs / "5_2_route.log"
        if not route_log.is_file():
            raise FlowError(f"{route_log}: missing")
        drc = reports / "5_route_drc.rpt"
        violations = route_violations(route_log.read_text(), drc.read_text() if drc.is_file() else None)

        slacks = {corner: run_sta(results, folder, corner) for corner in LIBERTY}
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"synthesis: {cells} cells, {area:.0f} um2, {flops} flip-flops")
    print(f"flow wall time: {seconds:.0f} s on {NUM_CORES} cores")
    # signoff reads each figure under its name within the bench
    for corner, (setup, hold) in slacks.items():
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
