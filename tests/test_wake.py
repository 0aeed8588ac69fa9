import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "wake.py"
sys.path.insert(0, str(ROOT / "scripts"))

import march  # noqa: E402
import wake  # noqa: E402
from waveform import WaveformError  # noqa: E402

VDD = 1.8
BITS = 16
T_STOP = 75.0
EDGE = 0.1
WORD = march.checkerboard(0)


# synthetic runs

def step(points, centre, old, new, width=0.1):
    points += [(centre - width / 2, old), (centre + width / 2, new)]


def clock():
    points = [(0.0, 0.0)]
    for rise in np.arange(5.0, T_STOP, 10.0):
        step(points, rise, 0.0, VDD, march.RAMP_NS)
        step(points, rise + 5.0, VDD, 0.0, march.RAMP_NS)
    return points


def write_run(folder, name, sleep_fall, ready_rise, q_settle, drop=None, word=WORD,
              start_word=None, extra_sleep=None):
    """SLEEP falls, READY rises, and Q goes from the complement of word to word at q_settle,
    reaching 90 % of its swing at q_settle."""
    start_word = (~word & march.MASK) if start_word is None else start_word
    columns = {"v(clk)": clock()}
    sleep = [(0.0, VDD)]
    step(sleep, sleep_fall, VDD, 0.0)
    if extra_sleep is not None:
        step(sleep, extra_sleep, 0.0, VDD)
        step(sleep, extra_sleep + 1.0, VDD, 0.0)
    columns["v(sleep)"] = sleep
    ready = [(0.0, 0.0)]
    step(ready, ready_rise, 0.0, VDD)
    columns["v(ready)"] = ready
    for bit in range(BITS):
        old = ((start_word >> bit) & 1) * VDD
        new = ((word >> bit) & 1) * VDD
        # a 0.5 ns ramp crosses 90 % of its swing 0.2 ns after its centre
        columns[f"v(q{bit})"] = [(0.0, old)] + ([] if old == new else
                                                [(q_settle - 0.45, old), (q_settle + 0.05, new)])
    # source lines fall from 0.2 V to 0 within 1 ns of the edge that took the request
    taken = max(edge for edge in np.arange(5.0, T_STOP, 5.0) if edge < ready_rise)
    for line in wake.LINES:
        columns[f"v(xdut.xcore.xarray.{line})"] = [(0.0, 0.2), (taken + 0.3, 0.2),
                                                   (taken + 1.3, 0.0)]
    if drop:
        del columns[drop]
    grid = np.unique(np.round(np.concatenate(
        [[0.0, T_STOP]] + [[t for t, _ in points] for points in columns.values()]), 9))
    grid = grid[(grid >= 0) & (grid <= T_STOP)]
    values = [grid * 1e-9] + [np.interp(grid, [t for t, _ in points], [v for _, v in points])
                              for points in columns.values()]
    lines = [" time " + " ".join(columns)]
    lines += [" " + " ".join(f"{value:.12e}" for value in row) for row in np.column_stack(values)]
    path = Path(folder) / name
    path.write_text("\n".join(lines) + "\n")
    return path


def run_script(*args):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                            capture_output=True, text=True, cwd=ROOT)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result, figures


# one run

def test_request_missing_the_rising_edge(tmp_path):
    # SLEEP 0.3 ns after the edge at 45 waits for 55, so the read is at 65 and settles at 67.3
    path = write_run(tmp_path, "wake_rise_4.dat", 45.3, 55.4, 67.3)
    run = wake.measure(path, VDD)
    assert run.sleep_fall_ns == pytest.approx(45.3, abs=1e-3)
    assert run.phase_ns == pytest.approx(0.3, abs=1e-3)
    assert run.taken_by == "rise"
    assert run.first_read_ns == pytest.approx(65.0, abs=1e-3)
    assert run.lead_ns == pytest.approx(19.7, abs=1e-3)
    assert run.t_wake_ns == pytest.approx(22.0, abs=0.01)


def test_known_answer(tmp_path):
    # SLEEP at 44.0 is taken by the rising edge at 45; the read at 55 settles at 57.3
    path = write_run(tmp_path, "wake_sweep_9.dat", 44.0, 45.5, 57.3)
    run = wake.measure(path, VDD)
    assert run.phase_ns == pytest.approx(9.0, abs=1e-3)
    assert run.taken_by == "rise"
    assert run.first_read_ns == pytest.approx(55.0, abs=1e-3)
    assert run.lead_ns == pytest.approx(11.0, abs=1e-3)
    assert run.t_wake_ns == pytest.approx(13.3, abs=0.01)
    # 20 mV on a line falling 0.2 V/ns from 0.3 ns after the edge
    assert run.lines_restored_ns == pytest.approx(0.3 + 0.9, abs=0.01)


def test_falling_edge_takes_the_request(tmp_path):
    # SLEEP at 36.0 is taken by the falling edge at 40; the read at 45 settles at 47.3
    path = write_run(tmp_path, "wake_fall_0.dat", 36.0, 40.4, 47.3)
    run = wake.measure(path, VDD)
    assert run.taken_by == "fall"
    assert run.first_read_ns == pytest.approx(45.0, abs=1e-3)
    assert run.lead_ns == pytest.approx(9.0, abs=1e-3)
    assert run.t_wake_ns == pytest.approx(11.3, abs=0.01)


def test_worst_in_both_orders(tmp_path):
    short = wake.measure(write_run(tmp_path, "wake_rise_0.dat", 43.9, 45.5, 57.3), VDD)
    long = wake.measure(write_run(tmp_path, "wake_rise_1.dat", 44.6, 55.5, 67.3), VDD)
    assert long.t_wake_ns > short.t_wake_ns
    assert wake.worst([short, long]) is long
    assert wake.worst([long, short]) is long
    assert wake.brackets([long, short])["rise"] == (short, long)


def test_folder_figures(tmp_path):
    write_run(tmp_path, "wake_rise_0.dat", 43.9, 45.5, 57.3)
    write_run(tmp_path, "wake_rise_1.dat", 44.6, 55.5, 67.3)
    result, figures = run_script("check", tmp_path, "--vdd", VDD, "--report")
    assert result.returncode == 0, result.stderr
    assert figures["wake_runs"] == 2
    assert figures["t_wake_worst_ns"] == pytest.approx(67.3 - 44.6, abs=0.01)
    assert figures["worst_phase_ns"] == pytest.approx(9.6, abs=1e-3)
    assert figures["worst_lead_ns"] == pytest.approx(20.4, abs=1e-3)
    assert "takes a fall at 43.900 ns, misses one at 44.600 ns" in result.stdout


# missing or garbled input

def test_missing_output_column(tmp_path):
    write_run(tmp_path, "wake_rise_0.dat", 44.0, 45.5, 57.3, drop="v(q7)")
    result, figures = run_script("check", tmp_path, "--vdd", VDD)
    assert result.returncode != 0
    assert "t_wake_worst_ns" not in figures


def test_missing_source_line(tmp_path):
    write_run(tmp_path, "wake_fall_0.dat", 36.0, 40.4, 47.3, drop="v(xdut.xcore.xarray.sl9)")
    result, figures = run_script("check", tmp_path, "--vdd", VDD)
    assert result.returncode != 0
    assert "sl9" in result.stderr


def test_no_runs(tmp_path):
    result, figures = run_script("check", tmp_path, "--vdd", VDD)
    assert result.returncode != 0
    assert figures == {}


def test_truncated_run(tmp_path):
    path = write_run(tmp_path, "wake_rise_0.dat", 44.0, 45.5, 57.3)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(WaveformError):
        wake.measure(path, VDD)


def test_sleep_falling_twice(tmp_path):
    path = write_run(tmp_path, "wake_rise_0.dat", 40.0, 45.5, 57.3, extra_sleep=42.0)
    with pytest.raises(WaveformError, match="falls 2 times"):
        wake.measure(path, VDD)


def test_q_that_would_not_flip(tmp_path):
    path = write_run(tmp_path, "wake_rise_0.dat", 44.0, 45.5, 57.3, start_word=(~WORD & march.MASK) ^ 0x0100)
    with pytest.raises(WaveformError, match="q8"):
        wake.measure(path, VDD)


def test_q_never_settles(tmp_path):
    # the read starts at 55 but Q is still ramping when the data ends
    path = write_run(tmp_path, "wake_rise_0.dat", 44.0, 45.5, 75.2)
    with pytest.raises(WaveformError, match="not within 10 %"):
        wake.measure(path, VDD)


def test_no_sampling_edge(tmp_path):
    path = write_run(tmp_path, "wake_rise_0.dat", 44.0, 43.0, 57.3)
    with pytest.raises(WaveformError, match="ready does not rise"):
        wake.measure(path, VDD)


# record and table

def record_file(path, rows):
    lines = [",".join(wake.FIELDS)]
    for corner, vdd, temp, lead, t_wake in rows:
        lines.append(f"{corner},{vdd},{temp},rise,0,40.0,5.0,rise,{40.0 + lead},{lead},{t_wake},1.0")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_table_takes_the_shorter_lead_of_a_shared_corner(tmp_path):
    for order in (1, -1):
        rows = [("ss_cold", 1.62, -40, 14.4, 17.8), ("sf_cold", 1.62, -40, 14.7, 17.5),
                ("tt", 1.8, 25, 14.8, 16.5)][::order]
        path = record_file(tmp_path / "runs.csv", rows)
        table = wake.phase_table(wake.read_record(path))
        cold = [entry for entry in table if entry[0] == (1.62, -40.0)][0]
        assert cold[1] == "ss_cold"
        assert cold[2].lead_ns == pytest.approx(14.4)
        assert cold[3] == [("sf_cold", pytest.approx(0.3))]
        text = wake.table_text(table, "test")
        assert "* 1.62 V, -40 C: ss_cold" in text
        assert "sf_cold, whose own worst lead is 0.300 ns longer" in text
        assert "(abs({vdd} - 1.62) < 0.005) * (abs(temper - (-40)) < 0.5) * 14.3500" in text
        assert "(abs({vdd} - 1.8) < 0.005) * (abs(temper - (25)) < 0.5) * 14.7500" in text


def test_table_keeps_the_worst_run_of_a_corner(tmp_path):
    path = record_file(tmp_path / "runs.csv", [("tt", 1.8, 25, 11.0, 13.3),
                                               ("tt", 1.8, 25, 20.4, 22.7),
                                               ("tt", 1.8, 25, 12.0, 14.0)])
    table = wake.phase_table(wake.read_record(path))
    assert len(table) == 1 and table[0][2].lead_ns == pytest.approx(20.4)


def fall_record(path, rows):
    """Runs bisected around the falling edge at 40 ns, each taken by the rising edge at 45 ns
    or, where taken_by says so, by the falling edge."""
    lines = [",".join(wake.FIELDS)]
    for corner, fall, taken_by, t_wake in rows:
        first_read = 45.0 if taken_by == "fall" else 55.0
        lines.append(f"{corner},1.62,-40,fall,0,{fall},{fall - 35.0},{taken_by},{first_read},"
                     f"{first_read - fall},{t_wake},1.0")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_table_moves_with_the_falling_edge(tmp_path):
    path = fall_record(tmp_path / "runs.csv", [("ss_cold", 40.02, "rise", 17.5)])
    even = wake.phase_table(wake.read_record(path))[0][2]
    short = wake.phase_table(wake.read_record(path), 4.0)[0][2]
    assert even.lead_ns == pytest.approx(14.98)
    # the fall 1 ns earlier, taken by the same rising edge: lead and wake 1 ns longer
    assert short.sleep_fall_ns == pytest.approx(39.02)
    assert short.phase_ns == pytest.approx(4.02)
    assert short.lead_ns == pytest.approx(15.98)
    assert short.t_wake_ns == pytest.approx(18.5)
    longer = wake.phase_table(wake.read_record(path), 6.0)[0][2]
    assert longer.lead_ns == pytest.approx(13.98)
    text = wake.table_text(wake.phase_table(wake.read_record(path), 4.0), "test", 4.0)
    assert "CLK high for 4 ns" in text
    assert "(abs(temper - (-40)) < 0.5) * 15.9300" in text


def test_table_refuses_to_move_a_run_taken_by_the_falling_edge(tmp_path):
    path = fall_record(tmp_path / "runs.csv", [("ss_cold", 39.90, "fall", 19.0),
                                                ("ss_cold", 40.02, "rise", 17.5)])
    with pytest.raises(WaveformError, match="did not just miss a falling edge"):
        wake.phase_table(wake.read_record(path), 4.0)
    assert wake.phase_table(wake.read_record(path))[0][2].t_wake_ns == pytest.approx(19.0)


def test_garbled_record(tmp_path):
    path = record_file(tmp_path / "runs.csv", [("tt", 1.8, 25, 11.0, 13.3)])
    path.write_text(path.read_text().replace("13.3", "fast"))
    result, _ = run_script("table", path, tmp_path / "phases.sp")
    assert result.returncode != 0
    assert not (tmp_path / "phases.sp").exists()


def test_record_with_other_columns(tmp_path):
    path = tmp_path / "runs.csv"
    path.write_text("corner,vdd,temp,lead_ns\ntt,1.8,25,11.0\n")
    with pytest.raises(WaveformError, match="columns"):
        wake.read_record(path)


def test_committed_table_is_current():
    record = ROOT / "benches" / "wake_runs.csv"
    table = wake.phase_table(wake.read_record(record), 4.0)
    command = ("python3 scripts/wake.py table benches/wake_runs.csv build/benches/wake_phases.sp"
               " --high-ns 4")
    expected = wake.table_text(table, command, 4.0)
    assert (ROOT / "build" / "benches" / "wake_phases.sp").read_text() == expected
    names = {corner for corner in wake.corners(ROOT / "signoff" / "sram16x16.limits.toml")}
    assert set(wake.read_record(record)) == names
