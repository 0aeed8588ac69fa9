#!/usr/bin/env python3
"""Read access of the macro against its twin with every source line tied to VSS, one simulation each."""
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import march  # noqa: E402
from waveform import WaveformError, read_wrdata  # noqa: E402

BITS = 16
T_STOP_NS = 125

class SimulationError(Exception):
    pass


LINES = [f"sl{row}" for row in range(16)] + ["rsl"]

DECK = """sram16x16 read penalty, {name}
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
{ties}
.option klu

.control
set num_threads=1
save clk {outputs} {lines}
tran 20p {t_stop}n 0 100p
set wr_singlescale
set wr_vecnames
wrdata {result} clk {outputs} {lines}
.endc
.end
"""

# The twin ties every labelled source line to VSS beside its switch. The tie node sits at VDD
# until the switches close at 1 ns, so a line that is not a net of the array reads high at 0 s.
TIES = """vtie tie 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0)
vtiectl tiectl 0 pwl(0 0 0.8n 0 0.85n 1)
.model tie sw vt=0.5 vh=0.1 ron=0.1 roff=1e18
"""


def ties():
    return TIES + "\n".join(f"stie{line} xdut.xcore.xarray.{line} tie tiectl 0 tie" for line in LINES)


def deck(name, header, netlist, root, result, tied):
    outputs = " ".join(f"q{bit}" for bit in range(BITS))
    lines = " ".join(f"xdut.xcore.xarray.{line}" for line in LINES)
    return DECK.format(name=name, header=header, netlist=netlist, root=root,
                       result=result, outputs=outputs, t_stop=T_STOP_NS, lines=lines,
                       data=" ".join(f"d{bit}" for bit in range(BITS)),
                       loads="\n".join(f"cq{bit} q{bit} 0 10f" for bit in range(BITS)),
                       ties=ties() if tied else "")


def check_lines(table, vdd):
    """Every source line must be a net of the array: at 0 s it sits well below VDD."""
    table.require(LINES)
    high = [line for line in LINES if table.column(line)[0] > 0.5 * vdd]
    if high:
        raise SimulationError(f"{table.path}: {', '.join(high)} read high at 0 s, "
                              "so they are not nets of the array")


def simulate(folder, name, text):
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    log = os.path.join(folder, name + ".log")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT)
    errors = [line for line in open(log) if line.lstrip().lower().startswith("error")]
    if done.returncode != 0 or errors:
        raise SimulationError(f"{name}: ngspice failed, see {log}")
    table = read_wrdata(os.path.join(folder, name + ".dat"), min_rows=10)
    if table.values[-1, 0] < 0.99 * T_STOP_NS * 1e-9:
        raise SimulationError(f"{name}: the transient stopped at {table.values[-1, 0]:.3e} s")
    return table


def merge(macro, tied):
    """Both runs on one time base, the twin's outputs renamed tq."""
    time = np.union1d(macro.scale, tied.scale)
    columns = {"clk": np.interp(time, macro.scale, macro.column("clk"))}
    for bit in range(BITS):
        columns[f"q{bit}"] = np.interp(time, macro.scale, macro.column(f"q{bit}"))
        columns[f"tq{bit}"] = np.interp(time, tied.scale, tied.column(f"q{bit}"))
    return time, columns


def write_merged(path, time, columns):
    names = list(columns)
    rows = np.column_stack([time] + [columns[name] for name in names])
    np.savetxt(path, rows, header=" ".join(["time"] + names), comments="")


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"penalty.py: needs SIGNOFF_DIR, _HEADER, _NETLIST and _VDD ({error})", file=sys.stderr)
        return 2
    root = os.getcwd()
    try:
        macro = simulate(folder, "macro", deck("macro", header, netlist, root, "macro.dat", False))
        tied = simulate(folder, "tied", deck("tied twin", header, netlist, root, "tied.dat", True))
        check_lines(tied, vdd)
        time, columns = merge(macro, tied)
        merged = os.path.join(folder, "penalty.dat")
        write_merged(merged, time, columns)
        figures = march.check_penalty(merged, vdd)
    except (SimulationError, WaveformError) as error:
        print(f"penalty.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(figures.lines()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
