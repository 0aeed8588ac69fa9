#!/usr/bin/env python3
"""Stage delays of read access on the whole macro, for the fit of the access-time model."""
import argparse
import json
import os
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import march  # noqa: E402
import penalty  # noqa: E402
from waveform import WaveformError, crossings  # noqa: E402

BITS = march.BITS
STAGES = ("clk_to_wl", "wl_to_sae", "sae_to_q")
POINT_FILE = "access_point.json"

DECK = """sram16x16 read stages, {name}
.include {header}
.include {netlist}
.include {root}/build/seq/sleep_sequencer.sp
.include {root}/spice/row_decoder.sp
.include {root}/spice/column.sp
.include {root}/spice/sram_core.sp
.include {root}/spice/registers.sp
.include {root}/spice/sram16x16.sp
.include {root}/build/benches/penalty_stim.sp
.include {root}/build/benches/march_states.sp
.param vsl_start=0

vdd vdd 0 {{vdd}}
xdut clk rst_n ce we a0 a1 a2 a3 {data} {outputs} sleep ready vdd 0 sram16x16
{loads}
cready ready 0 5f
.option klu

.control
set num_threads=1
save clk {outputs} {inner}
tran 20p {t_stop}n 0 100p
set wr_singlescale
set wr_vecnames
wrdata {result} clk {outputs} {inner}
.endc
.end
"""


class MeasureError(Exception):
    pass


def read_rows(schedule):
    """Rows read by the counted reads, whose wordlines the deck saves."""
    return sorted({schedule.cycles[edge].address for edge in schedule.reads(counted_only=True)})


def deck(name, header, netlist, root, result, rows):
    outputs = " ".join(f"q{bit}" for bit in range(BITS))
    inner = " ".join([f"xdut.xcore.wl{row}" for row in rows]
                     + ["xdut.xcore.sae", "xdut.xcore.bl0", "xdut.xcore.blb0"])
    return DECK.format(name=name, header=header, netlist=netlist, root=root, result=result,
                       outputs=outputs, inner=inner, t_stop=penalty.T_STOP_NS,
                       data=" ".join(f"d{bit}" for bit in range(BITS)),
                       loads="\n".join(f"cq{bit} q{bit} 0 10f" for bit in range(BITS)))


# measurement

def _first(times, what):
    if not times.size:
        raise MeasureError(what)
    return float(times[0])


def read_stages(time, clk, wordline, sae, outputs, expect, vdd, start, stop):
    """Stage delays of one read: CLK to wordline, wordline to SAE, SAE to the last Q bit.

    Every edge is taken at half swing, searched between start and stop.
    """
    half = vdd / 2
    clock = _first(crossings(time, clk, half, +1, start, stop), "no clk rise")
    word = _first(crossings(time, wordline, half, +1, clock, stop), "the wordline does not rise")
    sense = _first(crossings(time, sae, half, +1, word, stop), "no sae rise after the wordline")
    last = sense
    for bit, value in enumerate(expect):
        found = crossings(time, outputs[bit], half, +1 if value else -1, sense, stop)
        if not found.size:
            raise MeasureError(f"q{bit} does not cross towards {value} after sae")
        last = max(last, float(found[-1]))
    return {"clk_to_wl": word - clock, "wl_to_sae": sense - word, "sae_to_q": last - sense}


def slowest_read(reads):
    """The read with the longest sum of stages."""
    if not reads:
        raise MeasureError("no read measured")
    return max(reads, key=lambda stages: sum(stages[name] for name in STAGES))


def measure(table, vdd, schedule):
    """Stage delays in ns of every counted read, in schedule order."""
    rows = read_rows(schedule)
    table.require(["clk", "sae"] + [f"wl{row}" for row in rows] + [f"q{bit}" for bit in range(BITS)])
    time = table.scale * 1e9
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{table.path}: time runs backwards")
    clk = table.column("clk")
    sae = table.column("sae")
    outputs = [table.column(f"q{bit}") for bit in range(BITS)]
    reads = []
    for edge in schedule.reads(counted_only=True):
        cycle = schedule.cycles[edge]
        start = march.edge_time(edge) - march.EDGE_SEARCH_NS
        stop = march.edge_time(edge + 1)
        try:
            stages = read_stages(time, clk, table.column(f"wl{cycle.address}"), sae, outputs,
                                 march.bits_of(cycle.expect), vdd, start, stop)
        except MeasureError as error:
            raise MeasureError(f"read of word {cycle.address} at edge {edge}: {error}") from None
        reads.append({"edge": edge, "word": cycle.address, **stages})
    return reads


# command bench

def run_point():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
        corner = os.environ["SIGNOFF_CORNER"]
        process = os.environ["SIGNOFF_PROCESS"]
    except (KeyError, ValueError) as error:
        print(f"access_runs.py: needs the SIGNOFF_ variables of a command bench ({error})",
              file=sys.stderr)
        return 2
    schedule = march.penalty_schedule()
    try:
        text = deck("macro", header, netlist, os.getcwd(), "read.dat", read_rows(schedule))
        table = penalty.simulate(folder, "read", text)
        reads = measure(table, vdd, schedule)
    except (penalty.SimulationError, WaveformError, MeasureError) as error:
        print(f"access_runs.py: {error}", file=sys.stderr)
        return 1
    worst = slowest_read(reads)
    point = {"corner": corner, "process": process, "vdd": vdd, "temp": temp,
             "reads": reads, "slowest": worst}
    Path(folder, POINT_FILE).write_text(json.dumps(point, indent=1) + "\n")
    for name in STAGES:
        print(f"t_{name}_ns = {worst[name]:.4f}")
    print(f"t_access_ns = {sum(worst[name] for name in STAGES):.4f}")
    return 0


def write_config(base, output, deck_path):
    """A configuration for the figure runs: the macro's own, plus the stage bench and the saving march."""
    with open(base, "rb") as handle:
        config = tomllib.load(handle)
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    if "penalty" not in benches or "march" not in benches:
        raise SystemExit(f"access_runs.py: {base} has no penalty or march bench to follow")
    cells = ", ".join(f'"{cell}"' for cell in benches["penalty"]["cell"])
    text = [f"# written by scripts/access_runs.py config from {base}; runs outside CI",
            f'include = "{base}"', "",
            "[[bench]]", 'name = "read_stages"', f"cell = [{cells}]",
            'command = "python3 scripts/access_runs.py point"',
            f'minutes = {benches["penalty"].get("minutes", 30)}', "",
            "[[bench]]", 'name = "march_waves"', f'deck = "{deck_path}"',
            f'post = "{benches["march"]["post"]}"',
            f'minutes = {benches["march"].get("minutes", 45)}', ""]
    Path(output).write_text("\n".join(text))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="access_runs.py", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("point", help="the command bench, one corner")
    config = commands.add_parser("config", help="write the configuration of the figure runs")
    config.add_argument("base")
    config.add_argument("output")
    config.add_argument("--march-deck", required=True)
    args = parser.parse_args(argv)
    if args.command == "point":
        return run_point()
    write_config(args.base, args.output, args.march_deck)
    return 0


if __name__ == "__main__":
    sys.exit(main())
