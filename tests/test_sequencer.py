import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "sleep_sequencer.sv"
TESTBENCH = ROOT / "tests" / "cases" / "sequencer_directed_tb.sv"
SUMMARY = re.compile(r"^sequencer_directed: (\d+) checks, (\d+) failures$", re.MULTILINE)


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def kit_path(*parts):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    path = Path(root, "sky130A", "libs.ref", "sky130_fd_sc_hd", *parts)
    assert path.is_file(), f"{path} is missing"
    return path


def run_directed(sources, work, wake_count, defines=()):
    for source in sources:
        assert Path(source).is_file(), f"{source} is missing"
    binary = work / f"directed_{wake_count}.vvp"
    build = subprocess.run(
        [tool("iverilog"), "-g2012", *defines, "-P", f"sequencer_directed_tb.WAKE_COUNT={wake_count}",
         "-o", str(binary), *map(str, sources)],
        capture_output=True, text=True)
    assert build.returncode == 0, build.stderr

    run = subprocess.run([tool("vvp"), "-n", str(binary)], capture_output=True, text=True)
    output = run.stdout
    assert run.returncode == 0, output + run.stderr

    misses = [line for line in output.splitlines() if line.startswith("FAIL")]
    summary = SUMMARY.findall(output)
    assert len(summary) == 1, f"no summary line in:\n{output[-2000:]}"
    checks, failures = map(int, summary[0])
    assert checks > 0
    assert failures == 0 and not misses, "\n".join(misses)


@pytest.mark.parametrize("wake_count", [1, 2, 3, 4])
def test_directed_rtl(tmp_path, wake_count):
    run_directed([RTL, TESTBENCH], tmp_path, wake_count)


# the same testbench on the synthesised netlist with the kit's functional cell models
@pytest.mark.parametrize("wake_count", [1, 3])
def test_directed_gates(tmp_path, wake_count):
    netlist = tmp_path / "sleep_sequencer.v"
    environment = dict(os.environ, TMPDIR="/tmp", SEQ_WAKE_COUNT=str(wake_count), SEQ_NETLIST=str(netlist))
    synth = subprocess.run([tool("yosys"), "-q", "-c", "scripts/synth_sequencer.tcl"],
                           cwd=ROOT, env=environment, capture_output=True, text=True)
    assert synth.returncode == 0, synth.stdout[-2000:] + synth.stderr[-2000:]

    cells = re.findall(r"^\s*(\S+) \S+ \($", netlist.read_text(), re.MULTILINE)
    assert cells, "no cells in the netlist"
    assert all(cell.startswith("sky130_fd_sc_hd__") for cell in cells), cells
    assert not [cell for cell in cells if re.search(r"__(conb|buf|clkbuf|lpflow)", cell)], cells
    # swon, ready and the falling-edge flop, then waking and two count bits
    assert cells.count("sky130_fd_sc_hd__dfxtp_1") == (3 if wake_count == 1 else 5)

    models = [kit_path("verilog", "primitives.v"), kit_path("verilog", "sky130_fd_sc_hd.v")]
    run_directed([*models, netlist, TESTBENCH], tmp_path, wake_count,
                 defines=["-DGATE", "-DFUNCTIONAL", "-DUNIT_DELAY="])
