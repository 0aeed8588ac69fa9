#!/usr/bin/env python3
"""Wake time against the phase of SLEEP's fall, from the runs of the wake bench."""

import argparse
import csv
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import march  # noqa: E402
from waveform import WaveformError, crossings, read_wrdata  # noqa: E402

RUN_FILE = re.compile(r"wake_(sweep|rise|fall)_(\d+)\.dat$")
FIELDS = ["corner", "vdd", "temp", "kind", "run", "sleep_fall_ns", "phase_ns", "taken_by",
          "first_read_ns", "lead_ns", "t_wake_ns", "lines_restored_ns"]
LINES = [f"sl{row}" for row in range(march.WORDS)] + ["rsl"]
LINE_RESTORED_V = 0.02
SUPPLY_MATCH_V = 0.005
TEMP_MATCH_C = 0.5
# the march's SLEEP falls this long after the worst run, so that no capture is metastable
GUARD_NS = 0.05


@dataclass
class Run:
    kind: str
    index: int
    sleep_fall_ns: float
    phase_ns: float
    taken_by: str
    taken_at_ns: float
    first_read_ns: float
    lead_ns: float
    t_wake_ns: float
    lines_restored_ns: float


def _last_before(times, limit):
    earlier = times[times < limit]
    return float(earlier[-1]) if earlier.size else None


def measure(path, vdd, expect=march.checkerboard(0)):
    """One run: SLEEP's fall, the clock edge that took it, the first read and the wake time."""
    match = RUN_FILE.search(Path(path).name)
    if not match:
        raise WaveformError(f"{path}: not a run of the wake bench")
    table = read_wrdata(path)
    table.require(["clk", "sleep", "ready"] + [f"q{bit}" for bit in range(march.BITS)] + LINES)
    time = table.scale * 1e9
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    clk = table.column("clk")
    outputs = [table.column(f"q{bit}") for bit in range(march.BITS)]

    falls = crossings(time, table.column("sleep"), vdd / 2, -1)
    if falls.size != 1:
        raise WaveformError(f"{path}: sleep falls {falls.size} times, expected once")
    start = float(falls[0])
    rises = crossings(time, clk, vdd / 2, +1)
    clock_falls = crossings(time, clk, vdd / 2, -1)
    before = _last_before(rises, start)
    if before is None:
        raise WaveformError(f"{path}: no clk rise before sleep falls at {start:.3f} ns")

    # every bit must flip on the first read
    for bit, value in enumerate(march.bits_of(expect)):
        level = float(np.interp(start, time, outputs[bit]))
        held = level < 0.1 * vdd if value else level > 0.9 * vdd
        if not held:
            raise WaveformError(f"{path}: q{bit} is at {level:.3f} V when sleep falls, "
                                f"not at the complement of the word read")

    ready = crossings(time, table.column("ready"), vdd / 2, +1, start)
    if not ready.size:
        raise WaveformError(f"{path}: ready does not rise after sleep falls")
    ready_at = float(ready[0])
    last_rise = _last_before(rises, ready_at)
    last_fall = _last_before(clock_falls, ready_at)
    if last_rise is None or last_rise < start:
        last_rise = None
    if last_fall is not None and last_fall < start:
        last_fall = None
    if last_rise is None and last_fall is None:
        raise WaveformError(f"{path}: ready rises at {ready_at:.3f} ns with no clk edge "
                            "after sleep falls")
    if last_fall is None or (last_rise is not None and last_rise > last_fall):
        taken_by, taken_at = "rise", last_rise
    else:
        taken_by, taken_at = "fall", last_fall

    later = rises[rises > ready_at]
    if not later.size:
        raise WaveformError(f"{path}: no clk rise after ready rises at {ready_at:.3f} ns")
    first_read = float(later[0])
    stop = first_read + march.PERIOD_NS - march.SAMPLE_BEFORE_EDGE_NS
    if stop > time[-1]:
        raise WaveformError(f"{path}: the data ends at {time[-1]:.3f} ns, before the first "
                            f"read's cycle ends at {stop:.3f} ns")
    figures = march.Figures()
    settled = march.settle_time(time, outputs, expect, vdd, start, stop, figures,
                                f"{path}: first read at {first_read:.3f} ns")
    if settled is None:
        raise WaveformError("; ".join(figures.notes))

    # every source line below 20 mV for good, from the edge that took the request
    restored = taken_at
    for name in LINES:
        line = table.column(name)
        high = np.nonzero((time > taken_at) & (time < first_read) & (line >= LINE_RESTORED_V))[0]
        if line[np.searchsorted(time, first_read) - 1] >= LINE_RESTORED_V:
            raise WaveformError(f"{path}: {name} is not below {LINE_RESTORED_V * 1e3:.0f} mV "
                                f"at the first read at {first_read:.3f} ns")
        if high.size:
            last = high[-1]
            restored = max(restored, float(np.interp(
                LINE_RESTORED_V, [line[last + 1], line[last]], [time[last + 1], time[last]])))
    return Run(match.group(1), int(match.group(2)), start, start - before, taken_by, taken_at,
               first_read, first_read - start, settled - start, restored - taken_at)


def worst(runs):
    """The run with the longest wake, the earliest fall among equals."""
    if not runs:
        raise WaveformError("no runs to compare")
    return max(runs, key=lambda run: (run.t_wake_ns, -run.sleep_fall_ns))


def brackets(runs):
    """For each kind of edge, the latest fall it took and the earliest fall it missed."""
    found = {}
    for kind in ("rise", "fall"):
        searched = [run for run in runs if run.kind == kind]
        if not searched:
            continue
        edge = min(searched, key=lambda run: run.sleep_fall_ns)
        taken = [run for run in searched if run.taken_at_ns < edge.sleep_fall_ns + 2.5]
        missed = [run for run in searched if run not in taken]
        found[kind] = (max(taken, key=lambda run: run.sleep_fall_ns) if taken else None,
                       min(missed, key=lambda run: run.sleep_fall_ns) if missed else None)
    return found


def measure_folder(folder, vdd):
    paths = sorted(Path(folder).glob("wake_*.dat"))
    if not paths:
        raise WaveformError(f"{folder}: no runs of the wake bench")
    runs = [measure(path, vdd) for path in paths]
    return sorted(runs, key=lambda run: (run.kind, run.index))


def report_lines(runs):
    lines = ["run    kind   sleep falls (ns)  phase (ns)  taken by  lead (ns)  t_wake (ns)  "
             "lines restored (ns)"]
    for run in sorted(runs, key=lambda run: run.sleep_fall_ns):
        lines.append(f"{run.index:<6d} {run.kind:<6s} {run.sleep_fall_ns:16.3f}  "
                     f"{run.phase_ns:10.3f}  {run.taken_by:<8s}  {run.lead_ns:9.3f}  "
                     f"{run.t_wake_ns:11.3f}  {run.lines_restored_ns:19.3f}")
    for kind, (taken, missed) in brackets(runs).items():
        if taken is None or missed is None:
            lines.append(f"{kind} edge: no fall both taken and missed by it")
        else:
            lines.append(f"{kind} edge: takes a fall at {taken.sleep_fall_ns:.3f} ns, "
                         f"misses one at {missed.sleep_fall_ns:.3f} ns")
    return lines


def figure_lines(runs):
    slowest = worst(runs)
    lines = [f"wake_runs = {len(runs)}",
             f"t_wake_worst_ns = {slowest.t_wake_ns:.4f}",
             f"worst_phase_ns = {slowest.phase_ns:.4f}",
             f"worst_lead_ns = {slowest.lead_ns:.4f}"]
    falling = [run.lines_restored_ns for run in runs if run.taken_by == "fall"]
    if falling:
        lines.append(f"lines_restored_after_fall_ns = {max(falling):.4f}")
    return lines


# record and phase table

def corners(limits):
    with open(limits, "rb") as handle:
        data = tomllib.load(handle)
    return {corner["name"]: corner for corner in data.get("corner", [])}


def record(pairs, limits, output):
    known = corners(limits)
    rows = []
    for pair in pairs:
        name, _, folder = pair.partition("=")
        if not folder:
            raise WaveformError(f"{pair}: expected CORNER=FOLDER")
        if name not in known:
            raise WaveformError(f"{pair}: {name} is not a corner of {limits}")
        corner = known[name]
        for run in measure_folder(folder, corner["vdd"]):
            rows.append({"corner": name, "vdd": corner["vdd"], "temp": corner["temp"],
                         "kind": run.kind, "run": run.index,
                         "sleep_fall_ns": f"{run.sleep_fall_ns:.4f}",
                         "phase_ns": f"{run.phase_ns:.4f}", "taken_by": run.taken_by,
                         "first_read_ns": f"{run.first_read_ns:.4f}",
                         "lead_ns": f"{run.lead_ns:.4f}", "t_wake_ns": f"{run.t_wake_ns:.4f}",
                         "lines_restored_ns": f"{run.lines_restored_ns:.4f}"})
    with open(output, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=FIELDS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


def read_record(path):
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != FIELDS:
            raise WaveformError(f"{path}: columns {reader.fieldnames}, expected {FIELDS}")
        rows = list(reader)
    if not rows:
        raise WaveformError(f"{path}: no runs")
    by_corner = {}
    for line, row in enumerate(rows, start=2):
        try:
            run = Run(row["kind"], int(row["run"]), float(row["sleep_fall_ns"]),
                      float(row["phase_ns"]), row["taken_by"], float("nan"),
                      float(row["first_read_ns"]), float(row["lead_ns"]),
                      float(row["t_wake_ns"]), float(row["lines_restored_ns"]))
            key = (float(row["vdd"]), float(row["temp"]))
        except (TypeError, ValueError) as error:
            raise WaveformError(f"{path}, line {line}: {error}") from None
        if not all(np.isfinite([run.sleep_fall_ns, run.lead_ns, run.t_wake_ns, *key])):
            raise WaveformError(f"{path}, line {line}: a value is not a number")
        corner = by_corner.setdefault(row["corner"], {"key": key, "runs": []})
        if corner["key"] != key:
            raise WaveformError(f"{path}, line {line}: {row['corner']} changes its supply "
                                "or temperature")
        corner["runs"].append(run)
    return by_corner


def moved_to_high_time(run, high_ns):
    """The worst run of a record made at the even duty, with CLK high for high_ns instead.
    A fall that just missed a falling edge moves with that edge, and is taken by the same
    rising edge, so its lead and its wake grow by the time the falling edge moved."""
    if high_ns == march.HIGH_NS:
        return run
    if run.kind != "fall" or run.taken_by != "rise":
        raise WaveformError(f"the worst run ({run.kind} {run.index}, taken by {run.taken_by}) "
                            "did not just miss a falling edge, so it cannot be moved with it")
    shift = march.HIGH_NS - high_ns
    return Run(run.kind, run.index, run.sleep_fall_ns - shift, run.phase_ns - shift,
               run.taken_by, run.taken_at_ns, run.first_read_ns, run.lead_ns + shift,
               run.t_wake_ns + shift, run.lines_restored_ns)


def phase_table(by_corner, high_ns=march.HIGH_NS):
    """One lead a supply and temperature: the shortest of the corners' worst, which misses
    the sampling edge at each of them."""
    groups = {}
    for name, corner in by_corner.items():
        moved = moved_to_high_time(worst(corner["runs"]), high_ns)
        groups.setdefault(corner["key"], []).append((name, moved))
    table = []
    for key in sorted(groups):
        chosen_name, chosen = min(groups[key], key=lambda item: item[1].lead_ns)
        others = [(name, run.lead_ns - chosen.lead_ns)
                  for name, run in groups[key] if name != chosen_name]
        table.append((key, chosen_name, chosen, others))
    return table


def table_text(table, command, high_ns=march.HIGH_NS):
    out = [f"* generated by scripts/wake.py ({command}), do not edit",
           "* SLEEP's fall ahead of the first read edge, ns, by supply and temperature: the lead",
           f"* of the worst run less {GUARD_NS * 1e3:.0f} ps, so that the sampling edge misses it",
           "* cleanly; 0 where none matches, which the march refuses"]
    if high_ns != march.HIGH_NS:
        out.append(f"* CLK high for {high_ns:g} ns: the record's worst falls, made at "
                   f"{march.HIGH_NS:g} ns, moved with the falling edge")
    for (vdd, temp), name, run, others in table:
        line = (f"* {vdd:g} V, {temp:g} C: {name}, phase {run.phase_ns:.3f} ns, "
                f"lead {run.lead_ns:.3f} ns, t_wake {run.t_wake_ns:.3f} ns")
        out.append(line)
        for other, difference in others:
            out.append(f"*   also {other}, whose own worst lead is {difference:.3f} ns longer, "
                       "so its wake here is that much shorter than its worst")
    terms = [f"(abs({{vdd}} - {vdd:g}) < {SUPPLY_MATCH_V:g}) * (abs(temper - ({temp:g})) < "
             f"{TEMP_MATCH_C:g}) * {run.lead_ns - GUARD_NS:.4f}"
             for (vdd, temp), _, run, _ in table]
    out.append("bwake_lead wake_lead 0 v = " + terms[0])
    out.extend(f"+ + {term}" for term in terms[1:])
    return "\n".join(out) + "\n"


def report(by_corner):
    lines = []
    for name, corner in by_corner.items():
        vdd, temp = corner["key"]
        lines.append(f"{name} ({vdd:g} V, {temp:g} C)")
        lines.extend("  " + line for line in report_lines(corner["runs"]))
        slowest = worst(corner["runs"])
        lines.append(f"  worst: phase {slowest.phase_ns:.3f} ns, lead {slowest.lead_ns:.3f} ns, "
                     f"t_wake {slowest.t_wake_ns:.3f} ns")
    return lines


# copies for runs outside CI

def write_config(base, output, tch_deck):
    with open(base, "rb") as handle:
        config = tomllib.load(handle)
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    if "march" not in benches:
        raise WaveformError(f"{base} has no march bench to follow")
    text = [f"# written by scripts/wake.py config from {base}; runs outside CI",
            f'include = "{base}"', "",
            "[[bench]]", 'name = "wake"', 'deck = "benches/wake.sp"',
            'post = "python3 scripts/wake.py check $SIGNOFF_DIR --report"', "minutes = 120", "",
            "[[bench]]", 'name = "clock"', 'deck = "benches/clock.sp"',
            'post = "python3 scripts/march.py check clock $SIGNOFF_DIR/clock.dat"', "",
            "[[bench]]", 'name = "march_tch"', f'deck = "{tch_deck}"',
            f'post = "{benches["march"]["post"]}"',
            f'minutes = {benches["march"].get("minutes", 45)}', ""]
    Path(output).write_text("\n".join(text))


def copy_deck(text, stimulus, source):
    """The march deck reading another stimulus."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("sram16x16 march"):
        raise WaveformError(f"{source} does not start with the march's title line")
    found = [index for index, line in enumerate(lines)
             if line.strip() == ".include $ROOT/build/benches/march_stim.sp"]
    if len(found) != 1:
        raise WaveformError(f"{source}: expected one include of the march stimulus, "
                            f"found {len(found)}")
    lines[0] = f"{lines[0]} (stimulus {stimulus}, from {source})"
    lines[found[0]] = f".include $ROOT/{stimulus}"
    return "\n".join(lines) + "\n"


# command line

def _vdd(value):
    if value is not None:
        return value
    text = os.environ.get("SIGNOFF_VDD")
    if not text:
        raise WaveformError("no supply voltage: give --vdd or set SIGNOFF_VDD")
    try:
        return float(text)
    except ValueError:
        raise WaveformError(f"SIGNOFF_VDD is not a number: {text!r}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wake.py", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    check = commands.add_parser("check", help="measure the runs of one corner")
    check.add_argument("folder")
    check.add_argument("--vdd", type=float)
    check.add_argument("--report", action="store_true", help="also print every run")

    save = commands.add_parser("record", help="write the runs of several corners to a CSV file")
    save.add_argument("pairs", nargs="+", metavar="CORNER=FOLDER")
    save.add_argument("--limits", required=True)
    save.add_argument("--out", required=True)

    phases = commands.add_parser("table", help="write the march's phase table from a record")
    phases.add_argument("record")
    phases.add_argument("output")
    phases.add_argument("--high-ns", type=float, default=march.HIGH_NS,
                        help="the march's clock high time")

    show = commands.add_parser("report", help="print every run of a record and each worst")
    show.add_argument("record")

    config = commands.add_parser("config", help="write the configuration of the runs outside CI")
    config.add_argument("base")
    config.add_argument("output")
    config.add_argument("--tch-deck", required=True)

    deck = commands.add_parser("deck", help="copy the march deck onto another stimulus")
    deck.add_argument("march_deck")
    deck.add_argument("stimulus")
    deck.add_argument("output")

    args = parser.parse_args(argv)
    try:
        if args.command == "check":
            runs = measure_folder(args.folder, _vdd(args.vdd))
            if args.report:
                print("\n".join(report_lines(runs)))
            print("\n".join(figure_lines(runs)))
        elif args.command == "record":
            record(args.pairs, args.limits, args.out)
        elif args.command == "report":
            print("\n".join(report(read_record(args.record))))
        elif args.command == "config":
            write_config(args.base, args.output, args.tch_deck)
        elif args.command == "deck":
            text = copy_deck(Path(args.march_deck).read_text(), args.stimulus, args.march_deck)
            Path(args.output).write_text(text)
        else:
            table = phase_table(read_record(args.record), args.high_ns)
            command = f"python3 scripts/wake.py table {args.record} {args.output}"
            if args.high_ns != march.HIGH_NS:
                command += f" --high-ns {args.high_ns:g}"
            Path(args.output).write_text(table_text(table, command, args.high_ns))
    except (WaveformError, OSError) as error:
        print(f"wake.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
