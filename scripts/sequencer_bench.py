#!/usr/bin/env python3
"""Self-checking bench and reset test of the sleep sequencer in Icarus, on the RTL and the synthesised netlist."""
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "sleep_sequencer.sv"
BENCH = ROOT / "benches" / "sequencer_tb.sv"
RESET = ROOT / "benches" / "sequencer_reset_tb.sv"
NETLIST = ROOT / "build" / "seq" / "sleep_sequencer.v"
NETLIST_WAKE_COUNT = ROOT / "build" / "seq" / "wake_count"
LARGE_WAKE_COUNT = 4

BENCH_SUMMARY = re.compile(r"^sequencer_tb (\S+): wake_count (\d+), (\d+) forced captures, (\d+) cycles checked, "
                           r"(\d+) comparisons, (\d+) failures$")
RESET_SUMMARY = re.compile(r"^sequencer_reset (\S+): wake_count (\d+), (\d+) registered outputs unknown before reset, "
                           r"(\d+) samples, (\d+) unknown outputs$")


class BenchError(Exception):
    pass


def summary(text, pattern, name):
    found = [match for match in map(pattern.match, text.splitlines()) if match]
    if len(found) != 1:
        raise BenchError(f"{name}: {len(found)} summary lines, want exactly one")
    return found[0]


def parse_bench(text, name):
    """Cycles checked, failures and the mismatch lines of one run of the self-checking bench."""
    match = summary(text, BENCH_SUMMARY, name)
    forced, cycles, comparisons, failures = (int(match.group(index)) for index in (3, 4, 5, 6))
    mismatches = [line for line in text.splitlines() if line.startswith("MISMATCH")]
    if cycles == 0 or comparisons < cycles:
        raise BenchError(f"{name}: {cycles} cycles and {comparisons} comparisons, so nothing was checked")
    if forced == 0:
        raise BenchError(f"{name}: no forced capture, so the mixed and unused codes were not checked")
    if mismatches and failures == 0:
        raise BenchError(f"{name}: mismatch lines with no failure counted")
    return cycles, failures, mismatches


def parse_reset(text, name):
    """Unknown outputs after reset, and the lines that show them, of one run of the reset test."""
    match = summary(text, RESET_SUMMARY, name)
    before, samples, unknown = (int(match.group(index)) for index in (3, 4, 5))
    lines = [line for line in text.splitlines() if line.startswith("UNKNOWN")]
    # a test whose registers start known proves nothing about reset
    if before != 2:
        raise BenchError(f"{name}: {before} of 2 registered outputs unknown before reset, want both")
    if samples == 0:
        raise BenchError(f"{name}: no samples after reset")
    if lines and unknown == 0:
        raise BenchError(f"{name}: unknown lines with no unknown output counted")
    return unknown, lines


def tool(name):
    path = shutil.which(name)
    if not path:
        raise BenchError(f"{name} is not on PATH")
    return path


def simulate(name, top, sources, parameters, defines, work):
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"{name}: {source} is missing")
    binary = work / f"{name}.vvp"
    options = [f"-P{top}.{key}={value}" for key, value in parameters.items()]
    build = subprocess.run([tool("iverilog"), "-g2012", *defines, *options, "-o", str(binary), *map(str, sources)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"{name}: iverilog failed\n{build.stderr[-3000:]}")
    run = subprocess.run([tool("vvp"), "-n", str(binary)], capture_output=True, text=True)
    (work / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"{name}: vvp failed ({run.returncode})\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return run.stdout


def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    folder = Path(root, "sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog")
    return [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]


def netlist_wake_count():
    if not NETLIST.is_file() or not NETLIST_WAKE_COUNT.is_file():
        raise BenchError(f"{NETLIST} or its wake count is missing: run make seq")
    text = NETLIST_WAKE_COUNT.read_text().strip()
    if not text.isdigit() or int(text) < 1:
        raise BenchError(f"{NETLIST_WAKE_COUNT}: wake count {text!r} is not a positive integer")
    return int(text)


# the kit cells hold the flops whose outputs synthesis keeps as swon_q, ready_q and waking_q
CELL = re.compile(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\\\S+|\w+)\s*\((.*?)\);", re.MULTILINE | re.DOTALL)
PIN = re.compile(r"\.(\w+)\(\s*([^()]*?)\s*\)")


def flop_inputs(netlist):
    """Defines that point the self-checking bench's forced captures at the state flops' D pins."""
    flops = {}
    for cell, instance, pins in CELL.findall(Path(netlist).read_text()):
        connections = dict(PIN.findall(pins))
        if "D" in connections and connections.get("Q") in ("swon_q", "ready_q", "waking_q"):
            if connections["Q"] in flops:
                raise BenchError(f"{netlist}: two flops drive {connections['Q']}")
            flops[connections["Q"]] = instance
    for name in ("swon_q", "ready_q"):
        if name not in flops:
            raise BenchError(f"{netlist}: no flop drives {name}")
    defines = []
    for name, macro in (("swon_q", "SWON_D"), ("ready_q", "READY_D"), ("waking_q", "WAKING_D")):
        if name in flops:
            defines.append(f"-D{macro}=dut.{flops[name]}.D")
    return defines


def runs():
    """(name, kind, wake count, sources, defines): the RTL at the built and a larger wake count, and the gates."""
    built = netlist_wake_count()
    gates = [*kit_models(), NETLIST]
    gate_defines = ["-DGATE", "-DFUNCTIONAL", "-DUNIT_DELAY="]
    found = []
    for kind, bench in (("bench", BENCH), ("reset", RESET)):
        for wake_count in sorted({built, LARGE_WAKE_COUNT}):
            found.append((f"{kind}_rtl_wake{wake_count}", kind, wake_count, [RTL, bench], []))
        defines = gate_defines + (flop_inputs(NETLIST) if kind == "bench" else [])
        found.append((f"{kind}_gates_wake{built}", kind, built, [*gates, bench], defines))
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", help="run folder, by default $SIGNOFF_DIR")
    args = parser.parse_args()

    try:
        work = args.work or os.environ.get("SIGNOFF_DIR")
        if not work:
            raise BenchError("give --work or run under signoff")
        work = Path(work)
        work.mkdir(parents=True, exist_ok=True)

        cycles = failures = unknown = 0
        for name, kind, wake_count, sources, defines in runs():
            label = name.split("_", 1)[1]
            top = "sequencer_tb" if kind == "bench" else "sequencer_reset_tb"
            text = simulate(name, top, sources, {"WAKE_COUNT": wake_count, "LABEL": f'"{label}"'}, defines, work)
            if kind == "bench":
                checked, failed, lines = parse_bench(text, name)
                cycles += checked
                failures += failed
            else:
                found, lines = parse_reset(text, name)
                unknown += found
            print(summary(text, BENCH_SUMMARY if kind == "bench" else RESET_SUMMARY, name).group(0))
            for line in lines:
                print(line)
    except BenchError as error:
        print(f"sequencer: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"cycles_checked = {cycles}")
    print(f"reset_unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
