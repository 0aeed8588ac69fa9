import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import sequencer_bench  # noqa: E402
import sequencer_flow  # noqa: E402
from sequencer_bench import BenchError  # noqa: E402
from sequencer_flow import FlowError  # noqa: E402

BENCH_TEXT = """\
MISMATCH rtl_wake1 cycle 13 (126.0 ns, after the edge, random): got swon 0 ready 0 rd_req 0 wr_req 0, want 1 1 0 0
MISMATCH rtl_wake1 cycle 13 (132.0 ns, late in the cycle, random): got swon 0 ready 0 rd_req 0 wr_req 0, want 1 1 1 0
sequencer_tb rtl_wake1: wake_count 1, 4 forced captures, 2041 cycles checked, 8164 comparisons, 7 failures
"""

RESET_TEXT = """\
UNKNOWN gates_wake1 cycle 3 (26.0 ns, after the edge): swon x ready 0 rd_req 0 wr_req 0
sequencer_reset gates_wake1: wake_count 1, 2 registered outputs unknown before reset, 22 samples, 3 unknown outputs
"""


# runner's parsing

def test_bench_summary_read():
    cycles, failures, lines = sequencer_bench.parse_bench(BENCH_TEXT, "case")
    assert (cycles, failures) == (2041, 7)
    assert len(lines) == 2 and "cycle 13" in lines[0]


@pytest.mark.parametrize("text", [
    "",
    "MISMATCH rtl cycle 1\n",
    "sequencer_tb rtl: wake_count 1, 4 forced captures, 2041 cycles checked, 8164 comparisons, seven failures\n",
    "sequencer_tb rtl: wake_count 1, 4 forced captures, 2041 cycles checked, 8164 comparisons\n",
    BENCH_TEXT + "sequencer_tb rtl: wake_count 1, 4 forced captures, 2041 cycles checked, 8164 comparisons, 0 failures\n",
    "sequencer_tb rtl: wake_count 1, 4 forced captures, 0 cycles checked, 0 comparisons, 0 failures\n",
    "sequencer_tb rtl: wake_count 1, 0 forced captures, 2041 cycles checked, 8164 comparisons, 0 failures\n",
    BENCH_TEXT.replace(", 7 failures", ", 0 failures"),
])
def test_bench_missing_or_garbled_fails(text):
    with pytest.raises(BenchError):
        sequencer_bench.parse_bench(text, "case")


def test_reset_summary_read():
    unknown, lines = sequencer_bench.parse_reset(RESET_TEXT, "case")
    assert unknown == 3
    assert len(lines) == 1


@pytest.mark.parametrize("text", [
    "",
    RESET_TEXT.replace("3 unknown outputs", "three unknown outputs"),
    RESET_TEXT.replace("2 registered outputs unknown", "0 registered outputs unknown"),
    RESET_TEXT.replace("22 samples", "0 samples"),
    RESET_TEXT.replace("3 unknown outputs", "0 unknown outputs"),
])
def test_reset_missing_or_garbled_fails(text):
    with pytest.raises(BenchError):
        sequencer_bench.parse_reset(text, "case")


# the bench itself: clean RTL passes, the planted fault fails

def bench_failures(rtl, work, wake_count):
    text = sequencer_bench.simulate(f"bench_{wake_count}", "sequencer_tb", [rtl, sequencer_bench.BENCH],
                                    {"WAKE_COUNT": wake_count, "LABEL": '"test"'}, [], work)
    return sequencer_bench.parse_bench(text, "test")


@pytest.mark.parametrize("wake_count", [1, 4])
def test_bench_passes_rtl(tmp_path, wake_count):
    cycles, failures, lines = bench_failures(sequencer_bench.RTL, tmp_path, wake_count)
    assert cycles >= 1000
    assert failures == 0, "\n".join(lines)


@pytest.mark.parametrize("wake_count", [1, 4])
def test_bench_catches_planted_fault(tmp_path, wake_count):
    rtl = tmp_path / "rtl" / "sleep_sequencer.sv"
    rtl.parent.mkdir()
    shutil.copy(sequencer_bench.RTL, rtl)
    applied = subprocess.run(["patch", "-p1", "-i", str(CASES / "drain_ignores_sleep.patch")],
                             cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    cycles, failures, lines = bench_failures(rtl, tmp_path, wake_count)
    assert failures > 0 and lines


def test_reset_test_passes_rtl(tmp_path):
    text = sequencer_bench.simulate("reset", "sequencer_reset_tb", [sequencer_bench.RTL, sequencer_bench.RESET],
                                    {"WAKE_COUNT": 4, "LABEL": '"test"'}, [], tmp_path)
    assert sequencer_bench.parse_reset(text, "test") == (0, [])


# flow report readers

def test_slack_worst_over_corners():
    assert sequencer_flow.read_slack(CASES / "sequencer_slack.rpt") == (1.825, -0.035)


def test_slack_worst_in_the_other_order():
    assert sequencer_flow.read_slack(CASES / "sequencer_slack_swapped.rpt") == (1.825, -0.035)


def test_slack_garbled_fails():
    with pytest.raises(FlowError):
        sequencer_flow.read_slack(CASES / "sequencer_slack_garbled.rpt")


def test_violations_counted():
    assert sequencer_flow.read_violations(CASES / "sequencer_route_drc.rpt", CASES / "sequencer_route.log") == 2


def test_clean_route_reads_zero(tmp_path):
    report = tmp_path / "drc.rpt"
    report.write_text("")
    log = tmp_path / "route.log"
    log.write_text((CASES / "sequencer_route.log").read_text().replace("= 2.", "= 0."))
    assert sequencer_flow.read_violations(report, log) == 0


def test_report_and_log_disagree_fails(tmp_path):
    report = tmp_path / "drc.rpt"
    report.write_text("")
    with pytest.raises(FlowError):
        sequencer_flow.read_violations(report, CASES / "sequencer_route.log")


@pytest.mark.parametrize("edit", [
    lambda text: "violations everywhere\n",
    lambda text: text.replace("    bbox = ( 30.56, 24.005 ) - ( 30.7, 24.17 ) on Layer met2\n", ""),
])
def test_violations_garbled_fails(tmp_path, edit):
    report = tmp_path / "drc.rpt"
    report.write_text(edit((CASES / "sequencer_route_drc.rpt").read_text()))
    with pytest.raises(FlowError):
        sequencer_flow.read_violations(report, CASES / "sequencer_route.log")


def test_violations_missing_report_or_log_fails(tmp_path):
    with pytest.raises(FlowError):
        sequencer_flow.read_violations(tmp_path / "drc.rpt", CASES / "sequencer_route.log")
    with pytest.raises(FlowError):
        sequencer_flow.read_violations(CASES / "sequencer_route_drc.rpt", tmp_path / "route.log")


def test_log_without_count_fails(tmp_path):
    log = tmp_path / "route.log"
    log.write_text("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(FlowError):
        sequencer_flow.read_violations(CASES / "sequencer_route_drc.rpt", log)


def test_pins_read():
    pins = sequencer_flow.read_pins(CASES / "sequencer_pins.rpt")
    assert len(pins) == 8
    assert pins["slow", "sleep", "fall"] == (0.6211, -0.3698)


# each edit of a good report that must fail: (reader, case file, edit)
BROKEN_REPORTS = [
    ("read_slack", "sequencer_slack.rpt", lambda text: ""),
    ("read_slack", "sequencer_slack.rpt", lambda text: text.replace("slack fast hold -0.0350\n", "")),
    ("read_slack", "sequencer_slack.rpt", lambda text: text + "slack fast hold 0.5000\n"),
    ("read_slack", "sequencer_slack.rpt",
     lambda text: text.replace("slack fast hold -0.0350", "slack typical hold -0.0350")),
    ("read_slack", "sequencer_slack.rpt", lambda text: text.replace("-0.0350", "1e+30")),
    ("read_pins", "sequencer_pins.rpt", lambda text: ""),
    ("read_pins", "sequencer_pins.rpt", lambda text: text.replace("pin fast rst_n fall 0.1800 -0.0900\n", "")),
    ("read_pins", "sequencer_pins.rpt", lambda text: text + "pin fast rst_n fall 0.1800 -0.0900\n"),
    ("read_pins", "sequencer_pins.rpt",
     lambda text: text.replace("pin slow sleep rise 0.6593 -0.1836", "pin slow sleep rise none none")),
    ("read_pins", "sequencer_pins.rpt",
     lambda text: text.replace("pin slow sleep rise 0.6593", "pin slow ce rise 0.6593")),
    ("read_pins", "sequencer_pins.rpt", lambda text: text.replace("0.6593", "1e+30")),
]


@pytest.mark.parametrize("reader, case, edit", BROKEN_REPORTS)
def test_report_missing_or_unconstrained_fails(tmp_path, reader, case, edit):
    path = tmp_path / case
    path.write_text(edit((CASES / case).read_text()))
    with pytest.raises(FlowError):
        getattr(sequencer_flow, reader)(path)


@pytest.mark.parametrize("reader", ["read_slack", "read_pins"])
def test_report_missing_file_fails(tmp_path, reader):
    with pytest.raises(FlowError):
        getattr(sequencer_flow, reader)(tmp_path / "report.rpt")


# the forced captures find the state flops in the gate netlist by their kept outputs

NETLIST = """\
module sleep_sequencer(clk, d, q);
  input clk;
  input d;
  output q;
  wire swon_q;
  wire ready_q;
  sky130_fd_sc_hd__dfxtp_1 _25_ (
    .CLK(clk),
    .D(d),
    .Q(ready_q)
  );
  sky130_fd_sc_hd__dfxtp_1 _26_ (
    .CLK(clk),
    .D(_01_),
    .Q(swon_q)
  );
  sky130_fd_sc_hd__or2_0 _27_ (
    .A(swon_q),
    .B(ready_q),
    .X(q)
  );
endmodule
"""


def test_flop_inputs_found(tmp_path):
    path = tmp_path / "netlist.v"
    path.write_text(NETLIST)
    assert sequencer_bench.flop_inputs(path) == ["-DSWON_D=dut._26_.D", "-DREADY_D=dut._25_.D"]


@pytest.mark.parametrize("edit", [
    lambda text: text.replace(".Q(swon_q)", ".Q(other)"),
    lambda text: text.replace(".Q(ready_q)", ".Q(swon_q)"),
])
def test_flop_inputs_missing_or_doubled_fails(tmp_path, edit):
    path = tmp_path / "netlist.v"
    path.write_text(edit(NETLIST))
    with pytest.raises(BenchError):
        sequencer_bench.flop_inputs(path)
