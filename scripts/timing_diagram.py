#!/usr/bin/env python3
"""Timing diagram of write, read, sleep and wake, drawn from the march's waveforms."""
import argparse
import os
import textwrap
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import march  # noqa: E402
from waveform import WaveformError, read_wrdata  # noqa: E402

EXTRA = ["ready", "xdut.xcore.swon", "xdut.xcore.xarray.sl0", "xdut.xcore.xarray.sl15"]

# rows of the diagram, each a list of (column, label)
ROWS = [
    [("clk", "CLK")],
    [("sleep", "SLEEP"), ("ready", "READY")],
    [("swon", "SWON"), ("sl15", "SL15"), ("sl0", "SL0")],
    [("wl15", "WL15"), ("wl0", "WL0")],
    [("bl1", "BL1"), ("blb1", "BLB1")],
    [("sae", "SAE")],
    [("q1", "Q1")],
]
WINDOW_BEFORE_NS = 2.0
WINDOW_AFTER_NS = 8.0
SETTLE_NS = 8.0


class DeckError(Exception):
    pass


def _only_line(lines, prefix):
    found = [index for index, line in enumerate(lines) if line.startswith(prefix)]
    if len(found) != 1:
        raise DeckError(f"expected one line starting {prefix!r}, found {len(found)}")
    return found[0]


def waves_deck(text, source):
    """The march deck with the diagram's extra nodes saved and written."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("sram16x16 march"):
        raise DeckError(f"{source} does not start with the march's title line")
    lines[0] = f"{lines[0]} (with the timing diagram's nodes, from {source})"
    save = _only_line(lines, "save clk")
    lines[save] += "".join(f" {name}" for name in EXTRA if name not in lines[save].split())
    written = _only_line(lines, "wrdata march.dat")
    lines[written] += "".join(f" {name}" for name in EXTRA if name not in lines[written].split())
    return "\n".join(lines) + "\n"


def windows(schedule):
    """Two windows: the last write, a read and the sleep entry; then the wake and the first read."""
    first_counted = schedule.reads(counted_only=True)[0]
    first_read = schedule.reads()[0]
    last_write = max(edge for edge in range(first_read) if schedule.cycles[edge].is_write)
    sleeping = [edge for edge, cycle in enumerate(schedule.cycles) if cycle.sleep]
    if not sleeping:
        raise WaveformError("the march schedule never sleeps")
    entry = march.edge_time(sleeping[0] + 1) + SETTLE_NS
    # the deck moves SLEEP's fall up to two periods ahead of the edge after the wake
    wake = schedule.params["t_wake_read"] - 2 * march.PERIOD_NS
    return [(march.edge_time(last_write) - WINDOW_BEFORE_NS, entry),
            (wake - WINDOW_BEFORE_NS, march.edge_time(first_counted) + WINDOW_AFTER_NS)]


def march_data(folder):
    found = sorted(Path(folder).rglob("march.dat"))
    if len(found) != 1:
        raise WaveformError(f"{folder}: expected one march.dat, found {len(found)}")
    return found[0]


def checked_march(path, vdd):
    """The march's own figures, which must show every bit read back and a read access."""
    figures = march.check_march(path, vdd)
    expected = len(march.march_schedule().reads(counted_only=True)) * march.BITS
    if figures.values.get("bits_correct") != expected or "t_access_ns" not in figures.values:
        raise WaveformError(f"{path}: the march failed ({'; '.join(figures.lines())})")
    return figures


def plot(data_path, png, vdd, caption):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.ticker import MaxNLocator

    figures = checked_march(data_path, vdd)
    caption = f"{caption} Read access of this run {figures.values['t_access_ns']:.3f} ns."
    table = read_wrdata(data_path, min_rows=100)
    names = [name for row in ROWS for name, _ in row]
    table.require(names)
    time = table.scale * 1e9
    spans = windows(march.march_schedule())
    widths = [stop - start for start, stop in spans]

    figure, axes = plt.subplots(len(ROWS), len(spans), sharex="col", sharey="row",
                                figsize=(9, 7.5), dpi=80,
                                gridspec_kw={"width_ratios": widths, "hspace": 0.08, "wspace": 0.08})
    for column, (start, stop) in enumerate(spans):
        inside = (time >= start) & (time <= stop)
        for row, signals in enumerate(ROWS):
            axis = axes[row, column]
            for name, label in signals:
                axis.plot(time[inside], table.column(name)[inside], linewidth=1.0, label=label)
            axis.set_xlim(start, stop)
            axis.set_ylim(-0.15 * vdd, 1.15 * vdd)
            axis.set_yticks([0, vdd])
            axis.grid(True, linewidth=0.3)
            if column == 0:
                axis.set_ylabel(" ".join(label for _, label in signals), fontsize=8)
            else:
                axis.legend(fontsize=7, loc="center right", frameon=False)
            axis.tick_params(labelsize=7)
            axis.xaxis.set_major_locator(MaxNLocator(5))
        axes[-1, column].set_xlabel("time (ns)", fontsize=8)
    axes[0, 0].set_title("write, read, sleep entry", fontsize=9)
    axes[0, 1].set_title("wake, first read", fontsize=9)
    figure.text(0.01, 0.005, textwrap.fill(caption, 150), fontsize=6.5, va="bottom")
    figure.subplots_adjust(left=0.1, right=0.98, top=0.95, bottom=0.1)
    figure.savefig(png, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="timing_diagram.py", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    deck = commands.add_parser("deck", help="write the march deck that saves the diagram's nodes")
    deck.add_argument("march_deck")
    deck.add_argument("output")
    draw = commands.add_parser("plot", help="draw the diagram from the deck's march.dat")
    draw.add_argument("folder", help="the signoff output folder of the run")
    draw.add_argument("png")
    draw.add_argument("--vdd", type=float, required=True)
    draw.add_argument("--caption", required=True)
    args = parser.parse_args(argv)
    try:
        if args.command == "deck":
            Path(args.output).write_text(waves_deck(Path(args.march_deck).read_text(), args.march_deck))
        else:
            plot(march_data(args.folder), args.png, args.vdd, args.caption)
    except (DeckError, WaveformError, OSError) as error:
        print(f"timing_diagram.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
