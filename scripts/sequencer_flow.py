#!/usr/bin/env python3
"""Place and route the sleep sequencer with OpenROAD-flow-scripts, then time both corners and count route violations."""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "sequencer" / "config.mk"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
PORTS = ("sleep", "rst_n")
EDGES = ("rise", "fall")

STA = ROOT / "flow" / "sequencer" / "sta.tcl"

SLACK_LINE = re.compile(r"^slack (\S+) (\S+) (\S+)$")
PIN_LINE = re.compile(r"^pin (\S+) (\S+) (\S+) (\S+) (\S+)$")
VIOLATION_LINE = re.compile(r"^\s*violation type: \S")
ROUTER_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", re.MULTILINE)
BOX_LINE = re.compile(r"^\s*bbox = \( [-\d.]+, [-\d.]+ \) - \( [-\d.]+, [-\d.]+ \) on Layer \S+$")


class FlowError(Exception):
    pass


def _report_rows(path, pattern, what, names, known):
    """Each line of a timing report matched by pattern: (line number, line, fields), every key once.

    The first len(names) fields are the key, each checked against its list of known names."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no {what} report")
    seen = set()
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = pattern.match(line.strip())
        if not match:
            raise FlowError(f"{path}:{number}: unreadable line {line!r}")
        fields = match.groups()
        key = fields[:len(known)]
        if any(field not in allowed for field, allowed in zip(key, known)):
            raise FlowError(f"{path}:{number}: unknown {names} in {line!r}")
        if key in seen:
            raise FlowError(f"{path}:{number}: {' '.join(key)} given twice")
        seen.add(key)
        yield number, line, fields


def _timed(values):
    """False for a check with no constrained path, which reads as a huge or infinite slack."""
    return all(math.isfinite(value) and abs(value) <= 1e3 for value in values)


def read_slack(path):
    """Worst setup and hold slack in ns over the corners, each corner and check given exactly once."""
    found = {}
    for number, line, (corner, check, text) in _report_rows(
            path, SLACK_LINE, "slack", "corner or check", (CORNERS, CHECKS)):
        try:
            value = float(text)
        except ValueError:
            raise FlowError(f"{path}:{number}: slack {text!r} is not a number") from None
        if not _timed([value]):
            raise FlowError(f"{path}:{number}: {corner} {check} has no constrained path ({text})")
        found[corner, check] = value
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in found]
    if missing:
        raise FlowError(f"{path}: no slack for {', '.join(missing)}")
    return tuple(min(found[corner, check] for corner in CORNERS) for check in CHECKS)


def read_pins(path):
    """Setup and hold in ns of SLEEP and RST_N against each capturing edge at each corner."""
    found = {}
    for number, line, (corner, port, edge, setup, hold) in _report_rows(
            path, PIN_LINE, "pin timing", "corner, port or edge", (CORNERS, PORTS, EDGES)):
        try:
            times = float(setup), float(hold)
        except ValueError:
            raise FlowError(f"{path}:{number}: no timed path in {line!r}") from None
        if not _timed(times):
            raise FlowError(f"{path}:{number}: {corner} {port} {edge} has no constrained path")
        found[corner, port, edge] = times
    missing = [" ".join(key) for key in
               ((corner, port, edge) for corner in CORNERS for port in PORTS for edge in EDGES) if key not in found]
    if missing:
        raise FlowError(f"{path}: no setup and hold for {', '.join(missing)}")
    return found


def read_violations(report, log):
    """Violations in the detailed router's DRC report, which is empty for a clean route, checked against its log."""
    report, log = Path(report), Path(log)
    if not report.is_file():
        raise FlowError(f"{report}: no DRC report from the detailed router")
    if not log.is_file():
        raise FlowError(f"{log}: no log from the detailed router")
    lines = [line for line in report.read_text().splitlines() if line.strip()]
    violations = sum(1 for line in lines if VIOLATION_LINE.match(line))
    boxes = sum(1 for line in lines if BOX_LINE.match(line))
    if lines and (violations == 0 or boxes != violations):
        raise FlowError(f"{report}: {violations} violations with {boxes} boxes, so the report is unreadable")

    # the last count the router logged belongs to its last iteration
    counts = ROUTER_COUNT.findall(log.read_text())
    if not counts:
        raise FlowError(f"{log}: the router logged no count of violations")
    if int(counts[-1]) != violations:
        raise FlowError(f"{report} holds {violations} violations, the router's log {counts[-1]}")
    return violations


def environment(work, cores):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")
    for tool in ("openroad", "yosys", "sta"):
        if not shutil.which(tool):
            raise FlowError(f"{tool} is not on PATH")
    return dict(os.environ, WORK_HOME=str(work), DESIGN_CONFIG=str(CONFIG), NUM_CORES=str(cores),
                OPENROAD_EXE=shutil.which("openroad"), OPENSTA_EXE=shutil.which("sta"),
                YOSYS_EXE=shutil.which("yosys"), TMPDIR="/tmp")


def run(command, log, env, cwd=None):
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if result.returncode != 0:
        tail = Path(log).read_text().splitlines()[-30:]
        raise FlowError(f"{' '.join(map(str, command))} failed ({result.returncode}), see {log}:\n" + "\n".join(tail))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", help="run folder, by default $SIGNOFF_DIR/orfs")
    parser.add_argument("--cores", type=int, default=2)
    args = parser.parse_args()

    try:
        if args.work:
            work = Path(args.work).resolve()
        elif os.environ.get("SIGNOFF_DIR"):
            work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "orfs"
        else:
            raise FlowError("give --work or run under signoff")
        env = environment(work, args.cores)

        # the flow skips steps whose results it finds, so every run starts empty
        if work.exists():
            shutil.rmtree(work)
        work.mkdir(parents=True)
        run(["make", "-C", env["FLOW_HOME"], "finish"], work / "flow.log", env)

        results, reports, logs = (work / folder / "sky130hd" / "sleep_sequencer" / "base"
                                  for folder in ("results", "reports", "logs"))
        for name in ("6_final.odb", "6_final.spef"):
            if not (results / name).is_file():
                raise FlowError(f"the flow wrote no {results / name}")
        run(["make", "-C", env["FLOW_HOME"], "run", f"RUN_SCRIPT={STA}"], work / "sta.log", env)

        setup, hold = read_slack(work / "slack.rpt")
        pins = read_pins(work / "pins.rpt")
        violations = read_violations(reports / "5_route_drc.rpt", logs / "5_2_route.log")
    except FlowError as error:
        print(f"sequencer_flow: {error}", file=sys.stderr)
        return 1

    # the datasheet's input timing, printed as a table rather than as figures
    for (corner, port, edge), (pin_setup, pin_hold) in pins.items():
        print(f"pin timing: {corner} {port} against the {edge} edge, setup {pin_setup:.3f} ns, hold {pin_hold:.3f} ns")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
