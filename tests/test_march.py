import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "march.py"
sys.path.insert(0, str(ROOT / "scripts"))

import march  # noqa: E402
from waveform import WaveformError  # noqa: E402

VDD = 1.8
BITS = 16

# the data clock and SLEEP lag their nominal times, as behind the series resistor
CLOCK_DELAY = 0.1
SLEEP_DELAY = 0.05

Q_DELAY = 2.30
SLOW_DELAY = 2.70
Q_RAMP = 0.5
SAE_RISE = 1.5
SAE_FALL = 2.0
SAE_NARROW_FALL = 1.9
SAE_RAMP = 0.1
BL_START = 1.0
BL_STOP = 3.0
BL_RESTORE = 3.5
BL_RATE = 0.4
BL_WEAK_RATE = 0.3
WL_RISE = 0.9
WL_EARLY_RISE = 0.6
WL_FALL = 2.5
WL_LATE_FALL = 2.8


def cb(word):
    return sum(((word + bit) % 2) << bit for bit in range(BITS))


# synthetic waveforms

def ramp(points, centre, width, old, new):
    points += [(centre - width / 2, old), (centre + width / 2, new)]


def logic_points(lines, shift):
    return [(t + shift, level * VDD) for points in lines for t, level in points]


def output_points(schedule, delay=Q_DELAY, slow=None, stuck=(), droop=(), dip=None,
                  bounce=None):
    slow = slow or {}
    points = [[(0.0, 0.0)] for _ in range(BITS)]
    state = [0] * BITS
    for edge in schedule.reads():
        clock = march.edge_time(edge) + CLOCK_DELAY
        expect = schedule.cycles[edge].expect
        for bit in range(BITS):
            new = (expect >> bit) & 1
            if new == state[bit] or (edge, bit) in stuck:
                continue
            ramp(points[bit], clock + slow.get((edge, bit), delay), Q_RAMP,
                 state[bit] * VDD, new * VDD)
            state[bit] = new
            if (edge, bit) in droop:
                # lost through the next cycle, restored just before the edge after
                after = march.edge_time(edge + 1)
                points[bit] += [(after + 3.0, new * VDD), (after + 3.1, (1 - new) * VDD),
                                (after + 9.85, (1 - new) * VDD), (after + 9.95, new * VDD)]
            if bounce == (edge, bit):
                # crosses back at 2.50 ns and settles with a second crossing at 2.60 ns
                old = (1 - new) * VDD
                points[bit] += [(clock + 2.45, new * VDD), (clock + 2.55, old),
                                (clock + 2.58, old), (clock + 2.62, new * VDD)]
            if dip == (edge, bit):
                low = 0.8 * VDD if new else 0.2 * VDD
                points[bit] += [(clock + 4.0, new * VDD), (clock + 4.1, low),
                                (clock + 4.2, new * VDD)]
    return points


def sense_points(schedule, narrow=(), weak=None, missing=()):
    sae = [(0.0, 0.0)]
    bl = [[(0.0, VDD)] for _ in range(BITS)]
    blb = [[(0.0, VDD)] for _ in range(BITS)]
    for edge in schedule.reads():
        clock = march.edge_time(edge) + CLOCK_DELAY
        if edge not in missing:
            fall = SAE_NARROW_FALL if edge in narrow else SAE_FALL
            ramp(sae, clock + SAE_RISE, SAE_RAMP, 0.0, VDD)
            ramp(sae, clock + fall, SAE_RAMP, VDD, 0.0)
        expect = schedule.cycles[edge].expect
        for column in range(BITS):
            rate = BL_WEAK_RATE if weak == (edge, column) else BL_RATE
            side = blb if (expect >> column) & 1 else bl
            side[column] += [(clock + BL_START, VDD),
                             (clock + BL_STOP, VDD - rate * (BL_STOP - BL_START)),
                             (clock + BL_RESTORE, VDD)]
    return sae, bl, blb


def wordline_points(schedule, early=(), wrong=None, late=(), held=()):
    lines = [[(0.0, 0.0)] for _ in range(march.WORDS)]
    for edge, cycle in enumerate(schedule.cycles):
        if not (cycle.is_read or cycle.is_write):
            continue
        clock = march.edge_time(edge) + CLOCK_DELAY
        rise = WL_EARLY_RISE if edge in early else WL_RISE
        row = cycle.address ^ 1 if edge == wrong else cycle.address
        ramp(lines[row], clock + rise, SAE_RAMP, 0.0, VDD)
        if edge in held:
            # falls only after the next edge
            ramp(lines[row], clock + 10.5, SAE_RAMP, VDD, 0.0)
            continue
        fall = WL_LATE_FALL if edge in late else WL_FALL
        ramp(lines[row], clock + fall, SAE_RAMP, VDD, 0.0)
    return lines


def write_wrdata(path, columns, t_stop):
    times = [np.array([0.0, t_stop])]
    times += [np.array([t for t, _ in points]) for _, points in columns]
    grid = np.unique(np.round(np.concatenate(times), 9))
    grid = grid[(grid >= 0) & (grid <= t_stop)]
    values = [grid * 1e-9]
    for _, points in columns:
        values.append(np.interp(grid, [t for t, _ in points], [v for _, v in points]))
    table = np.column_stack(values)
    lines = [" time " + " ".join(name for name, _ in columns)]
    lines += [" " + " ".join(f"{value:.12e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")
    return path


def sleep_points(schedule, wake_lead):
    """SLEEP from the schedule, or with its wake fall moved to wake_lead ns before t_wake_read."""
    levels = march.input_levels(schedule)
    points = logic_points(march.input_points(levels["sleep"], 1.0, schedule.params["t_stop"]),
                          SLEEP_DELAY)
    if wake_lead is None:
        return points
    fall = schedule.params["t_wake_read"] - wake_lead + SLEEP_DELAY
    rise = schedule.params["t_sleep_on"] + SLEEP_DELAY
    return [(0.0, 0.0), (rise - 0.0625, 0.0), (rise + 0.0625, VDD),
            (fall - 0.0625, VDD), (fall + 0.0625, 0.0), (schedule.params["t_stop"], 0.0)]


def ready_points(schedule, ready_edge):
    """READY low through the sleep, high 0.5 ns after the clock edge ready_edge."""
    edges = [edge for edge, cycle in enumerate(schedule.cycles) if cycle.sleep]
    rise = march.edge_time(ready_edge) + CLOCK_DELAY + 0.5
    fall = march.edge_time(edges[0]) + CLOCK_DELAY + 0.5
    return [(0.0, VDD), (fall - 0.05, VDD), (fall + 0.05, 0.0), (rise - 0.05, 0.0),
            (rise + 0.05, VDD)]


def march_file(path, slow=None, stuck=(), droop=(), dip=None, narrow=(), weak=None,
               missing_sae=(), drop=None, t_end=None, bounce=None, early_wl=(), wrong_wl=None,
               late_wl=(), held_wl=(), wake_lead=None, ready_edge=None):
    schedule = march.march_schedule()
    t_stop = schedule.params["t_stop"]
    sae, bl, blb = sense_points(schedule, narrow, weak, missing_sae)
    outputs = output_points(schedule, slow=slow, stuck=stuck, droop=droop, dip=dip,
                            bounce=bounce)
    first_read = schedule.reads(counted_only=True)[0]
    columns = [
        ("v(clk)", logic_points(march.clock_points(schedule), CLOCK_DELAY)),
        ("v(sleep)", sleep_points(schedule, wake_lead)),
        ("v(ready)", ready_points(schedule, first_read - 1 if ready_edge is None else ready_edge)),
        ("v(xdut.swon)", [(0.0, VDD)]),
        ("V(XDUT.SAE)", sae),
    ]
    columns += [(f"v(xdut.q{bit})", outputs[bit]) for bit in range(BITS)]
    columns += [(f"v(xdut.xcol.bl{bit})", bl[bit]) for bit in range(BITS)]
    columns += [(f"v(xdut.xcol.blb{bit})", blb[bit]) for bit in range(BITS)]
    wordlines = wordline_points(schedule, early_wl, wrong_wl, late_wl, held_wl)
    columns += [(f"v(xdut.xcore.wl{row})", wordlines[row]) for row in range(march.WORDS)]
    columns = [(name, points) for name, points in columns if name != drop]
    return write_wrdata(path, columns, t_end or t_stop)


def counted_reads():
    return march.march_schedule().reads(counted_only=True)


def uncounted_read():
    schedule = march.march_schedule()
    return [edge for edge in schedule.reads() if not schedule.cycles[edge].counted][0]


def run(*args, env=None):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                            capture_output=True, text=True, env=env, cwd=ROOT)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result, figures


# march checks

def test_clean_march(tmp_path):
    figures = march.check_march(march_file(tmp_path / "clean.txt"), VDD)
    assert figures.values["bits_correct"] == 512
    assert figures.values["reads_checked"] == 32
    assert figures.values["t_access_ns"] == pytest.approx(Q_DELAY, abs=0.01)
    assert figures.values["bl_split_mv"] == pytest.approx(200, abs=0.5)
    assert figures.values["sae_width_ns"] == pytest.approx(0.5, abs=0.01)
    assert figures.values["wl_to_sae_ns"] == pytest.approx(SAE_RISE - WL_RISE, abs=0.01)
    assert figures.values["sae_to_wl_fall_ns"] == pytest.approx(WL_FALL - SAE_RISE, abs=0.01)
    # first read settles within 10 % at 2.30 + 0.2 ns after a clock 10.1 ns
    # after the edge, and the request is 0.95 ns ahead of that edge
    assert figures.values["t_wake_ns"] == pytest.approx(10 + 0.95 + 0.1 + 2.5, abs=0.01)
    assert figures.notes == []


@pytest.mark.parametrize("position", [0, -1])
def test_slowest_read_sets_access(tmp_path, position):
    edge = counted_reads()[position]
    # the uncounted read before the sleep is slower still and must be ignored
    slow = {(edge, 5): SLOW_DELAY, (uncounted_read(), 3): 3.5}
    figures = march.check_march(march_file(tmp_path / "slow.txt", slow=slow), VDD)
    assert figures.values["t_access_ns"] == pytest.approx(SLOW_DELAY, abs=0.01)
    assert figures.values["bits_correct"] == 512
    expected_wake = 10 + 0.95 + 0.1 + (SLOW_DELAY if position == 0 else Q_DELAY) + 0.2
    assert figures.values["t_wake_ns"] == pytest.approx(expected_wake, abs=0.01)


def test_access_takes_the_settling_crossing(tmp_path):
    edge = counted_reads()[20]
    figures = march.check_march(march_file(tmp_path / "bounce.txt", bounce=(edge, 7)), VDD)
    assert figures.values["t_access_ns"] == pytest.approx(2.60, abs=0.01)


@pytest.mark.parametrize("position, column", [(0, 0), (-1, 15), (0, 15), (-1, 0)])
def test_smallest_bitline_split(tmp_path, position, column):
    # the uncounted read is the first of all reads, the last counted read the last
    edge = uncounted_read() if position == 0 else counted_reads()[-1]
    figures = march.check_march(march_file(tmp_path / "split.txt", weak=(edge, column)), VDD)
    # 0.3 V/ns for 0.5 ns at the rise; the fall would give 300 mV
    assert figures.values["bl_split_mv"] == pytest.approx(150, abs=0.5)


@pytest.mark.parametrize("position", [0, -1])
def test_shortest_sae_pulse(tmp_path, position):
    edge = uncounted_read() if position == 0 else counted_reads()[-1]
    figures = march.check_march(march_file(tmp_path / "sae.txt", narrow=(edge,)), VDD)
    assert figures.values["sae_width_ns"] == pytest.approx(0.4, abs=0.01)


@pytest.mark.parametrize("position", [0, -1])
def test_longest_wordline_to_sae(tmp_path, position):
    edge = uncounted_read() if position == 0 else counted_reads()[-1]
    figures = march.check_march(march_file(tmp_path / "wl.txt", early_wl=(edge,)), VDD)
    assert figures.values["wl_to_sae_ns"] == pytest.approx(SAE_RISE - WL_EARLY_RISE, abs=0.01)


@pytest.mark.parametrize("position", [0, -1])
def test_latest_wordline_fall_after_sae(tmp_path, position):
    edge = uncounted_read() if position == 0 else counted_reads()[-1]
    figures = march.check_march(march_file(tmp_path / "late.txt", late_wl=(edge,)), VDD)
    # 1.3 ns; the SAE fall would give 0.8 ns and the clean reads 1.0 ns
    assert figures.values["sae_to_wl_fall_ns"] == pytest.approx(WL_LATE_FALL - SAE_RISE, abs=0.01)


def test_wordline_held_past_its_cycle(tmp_path):
    edge = counted_reads()[7]
    figures = march.check_march(march_file(tmp_path / "held.txt", held_wl=(edge,)), VDD)
    assert "sae_to_wl_fall_ns" not in figures.values
    row = march.march_schedule().cycles[edge].address
    assert any(f"edge {edge}" in note and f"wl{row} does not fall" in note
               for note in figures.notes)


def test_wordline_of_another_row(tmp_path):
    edge = counted_reads()[5]
    figures = march.check_march(march_file(tmp_path / "alias.txt", wrong_wl=edge), VDD)
    assert "wl_to_sae_ns" not in figures.values
    assert "sae_to_wl_fall_ns" not in figures.values
    assert figures.values["bits_correct"] == 512
    row = march.march_schedule().cycles[edge].address
    assert any(f"edge {edge}" in note and f"wl{row} " in note for note in figures.notes)


def test_wake_waits_for_the_last_excursion(tmp_path):
    # bit 1 of the first read is high, dips to 80 % and is back above 90 % at 4.15 ns
    edge = counted_reads()[0]
    figures = march.check_march(march_file(tmp_path / "dip.txt", dip=(edge, 1)), VDD)
    assert figures.values["t_wake_ns"] == pytest.approx(10 + 0.95 + 0.1 + 4.15, abs=0.01)
    assert figures.values["bits_correct"] == 512


def test_wake_from_the_sleep_fall_at_the_worst_phase(tmp_path):
    # SLEEP falls 14.4 ns ahead of the first read's edge, taken at the edge before it
    path = march_file(tmp_path / "phase.txt", wake_lead=14.4)
    figures = march.check_march(path, VDD)
    assert figures.values["t_wake_ns"] == pytest.approx(14.4 - SLEEP_DELAY + 0.1 + 2.5, abs=0.01)
    assert figures.values["bits_correct"] == 512


def test_wake_taken_an_edge_early_is_refused(tmp_path):
    # SLEEP falls 15.6 ns ahead of the first read and the falling edge after it takes it,
    # so READY rises ahead of the rising edge before the read
    path = march_file(tmp_path / "early.txt", wake_lead=15.6,
                      ready_edge=counted_reads()[0] - 1.5)
    figures = march.check_march(path, VDD)
    assert "t_wake_ns" not in figures.values
    assert figures.values["bits_correct"] == 512
    assert any("sampling edge early" in note for note in figures.notes)


def test_wake_without_ready(tmp_path):
    path = march_file(tmp_path / "noready.txt", drop="v(ready)")
    with pytest.raises(WaveformError, match="ready"):
        march.check_march(path, VDD)


def test_stuck_bit_is_a_function_failure(tmp_path):
    edge = counted_reads()[6]
    figures = march.check_march(march_file(tmp_path / "stuck.txt", stuck={(edge, 9)}), VDD)
    assert figures.values["bits_correct"] == 511
    assert figures.values["reads_checked"] == 32
    assert "t_access_ns" not in figures.values
    assert "bl_split_mv" in figures.values
    assert "sae_width_ns" in figures.values
    assert "t_wake_ns" in figures.values
    assert any(f"edge {edge}" in note and "q9" in note for note in figures.notes)


def test_output_must_hold_through_the_write(tmp_path):
    edge = counted_reads()[3]
    figures = march.check_march(march_file(tmp_path / "droop.txt", droop={(edge, 12)}), VDD)
    assert figures.values["bits_correct"] == 511
    assert figures.values["t_access_ns"] == pytest.approx(Q_DELAY, abs=0.01)


def test_missing_sae_rise(tmp_path):
    edge = counted_reads()[10]
    figures = march.check_march(march_file(tmp_path / "nosae.txt", missing_sae=(edge,)), VDD)
    assert "bl_split_mv" not in figures.values
    assert "sae_width_ns" not in figures.values
    assert figures.values["bits_correct"] == 512
    assert figures.values["t_access_ns"] == pytest.approx(Q_DELAY, abs=0.01)
    assert any(f"edge {edge}" in note and "sae" in note for note in figures.notes)


def test_short_run_leaves_out_timing(tmp_path):
    path = march_file(tmp_path / "short.txt", t_end=600.0)
    figures = march.check_march(path, VDD)
    assert figures.values["reads_checked"] < 32
    assert figures.values["bits_correct"] == 16 * figures.values["reads_checked"]
    for name in ("t_access_ns", "bl_split_mv", "sae_width_ns", "wl_to_sae_ns",
                 "sae_to_wl_fall_ns", "t_wake_ns"):
        assert name not in figures.values


def test_command_line_prints_figures(tmp_path):
    path = march_file(tmp_path / "clean.txt")
    result, figures = run("check", "march", path, "--vdd", VDD)
    assert result.returncode == 0, result.stderr
    assert figures["bits_correct"] == 512
    assert figures["t_access_ns"] == pytest.approx(Q_DELAY, abs=0.01)
    for line in result.stdout.splitlines():
        assert re.fullmatch(r"[a-z_]+ = -?[0-9.]+", line) or line.startswith("note: ")

    env = {**os.environ, "SIGNOFF_VDD": str(VDD)}
    result, again = run("check", "march", path, env=env)
    assert result.returncode == 0, result.stderr
    assert again == figures


def test_command_line_needs_vdd(tmp_path):
    path = march_file(tmp_path / "clean.txt")
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_VDD"}
    result, figures = run("check", "march", path, env=env)
    assert result.returncode != 0
    assert "SIGNOFF_VDD" in result.stderr
    assert not figures


def test_stuck_bit_from_command_line(tmp_path):
    edge = counted_reads()[0]
    path = march_file(tmp_path / "stuck.txt", stuck={(edge, 0)})
    result, figures = run("check", "march", path, "--vdd", VDD)
    assert result.returncode == 0, result.stderr
    assert figures["bits_correct"] == 511
    assert "t_access_ns" not in figures
    assert "t_wake_ns" not in figures
    assert "bl_split_mv" in figures
    assert "note: " in result.stdout


def corrupt(path, line_number, transform):
    lines = path.read_text().splitlines()
    lines[line_number] = transform(lines[line_number])
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("damage, message", [
    ("missing_file", "no such file"),
    ("missing_column", "bl7"),
    ("missing_wordline", "wl11"),
    ("missing_sae", "sae"),
    ("garbled_wordline", "non-numeric"),
    ("non_numeric", "non-numeric"),
    ("short_row", "values"),
    ("header_only", "no data rows"),
    ("no_header", "header"),
])
def test_bad_data_fails(tmp_path, damage, message):
    if damage == "missing_file":
        path = tmp_path / "absent.txt"
    elif damage == "missing_column":
        path = march_file(tmp_path / "data.txt", drop="v(xdut.xcol.bl7)")
    elif damage == "missing_wordline":
        path = march_file(tmp_path / "data.txt", drop="v(xdut.xcore.wl11)")
    elif damage == "missing_sae":
        path = march_file(tmp_path / "data.txt", drop="V(XDUT.SAE)")
    elif damage == "garbled_wordline":
        # the last column is wl15
        path = corrupt(march_file(tmp_path / "data.txt"), 300,
                       lambda line: line.rsplit(" ", 1)[0] + " 1.8e+0x")
    elif damage == "non_numeric":
        path = corrupt(march_file(tmp_path / "data.txt"), 200,
                       lambda line: line.replace("e", "x", 1))
    elif damage == "short_row":
        path = corrupt(march_file(tmp_path / "data.txt"), -1,
                       lambda line: line.rsplit(" ", 3)[0])
    elif damage == "header_only":
        path = CASES / "wrdata_header_only.txt"
    else:
        path = CASES / "wrdata_no_header.txt"
    result, figures = run("check", "march", path, "--vdd", VDD)
    assert result.returncode != 0
    assert message in result.stderr
    assert not figures

    with pytest.raises(WaveformError):
        march.check_march(path, VDD)


# penalty checks

def penalty_file(path, macro_slow=None, tied_delay=2.50, tied_stuck=()):
    schedule = march.penalty_schedule()
    # the two reads before the timed ones are slow and must not count
    slow = {(edge, bit): 3.5 for edge in schedule.reads()[:2] for bit in range(BITS)}
    slow.update(macro_slow or {})
    macro = output_points(schedule, slow=slow)
    tied = output_points(schedule, delay=tied_delay, stuck=tied_stuck)
    columns = [("v(clk)", logic_points(march.clock_points(schedule), CLOCK_DELAY))]
    columns += [(f"v(xdut.q{bit})", macro[bit]) for bit in range(BITS)]
    columns += [(f"v(tq{bit})", tied[bit]) for bit in range(BITS)]
    return write_wrdata(path, columns, schedule.params["t_stop"])


@pytest.mark.parametrize("position", [0, -1])
def test_penalty(tmp_path, position):
    edge = march.penalty_schedule().reads(counted_only=True)[position]
    path = penalty_file(tmp_path / "penalty.txt", macro_slow={(edge, 14): SLOW_DELAY})
    result, figures = run("check", "penalty", path, "--vdd", VDD)
    assert result.returncode == 0, result.stderr
    assert figures["t_access_ns"] == pytest.approx(2.70, abs=0.01)
    assert figures["t_access_tied_ns"] == pytest.approx(2.50, abs=0.01)
    assert figures["read_penalty_pct"] == pytest.approx(8.0, abs=0.5)


def test_penalty_faster_than_tied(tmp_path):
    path = penalty_file(tmp_path / "penalty.txt")
    figures = march.check_penalty(path, VDD)
    assert figures.values["t_access_ns"] == pytest.approx(2.30, abs=0.01)
    assert figures.values["read_penalty_pct"] == pytest.approx(-8.0, abs=0.5)


def test_penalty_without_crossing(tmp_path):
    edge = march.penalty_schedule().reads(counted_only=True)[1]
    path = penalty_file(tmp_path / "penalty.txt", tied_stuck={(edge, 4)})
    result, figures = run("check", "penalty", path, "--vdd", VDD)
    assert result.returncode == 0, result.stderr
    assert not figures
    assert "tq4" in result.stdout


def test_penalty_missing_column(tmp_path):
    schedule = march.penalty_schedule()
    outputs = output_points(schedule)
    columns = [("v(clk)", logic_points(march.clock_points(schedule), CLOCK_DELAY))]
    columns += [(f"v(q{bit})", outputs[bit]) for bit in range(BITS)]
    path = write_wrdata(tmp_path / "penalty.txt", columns, schedule.params["t_stop"])
    result, _ = run("check", "penalty", path, "--vdd", VDD)
    assert result.returncode != 0
    assert "tq0" in result.stderr


# stimulus files

def parse_stim(text):
    logical = []
    for line in text.splitlines():
        if line.startswith("+"):
            logical[-1] += " " + line[1:]
        else:
            logical.append(line)
    params, sources, resistors = {}, {}, {}
    for line in logical:
        if line.startswith(".param"):
            name, value = line.split()[1].split("=")
            params[name] = float(value.rstrip("n"))
        elif line.startswith("V"):
            match = re.fullmatch(r"V(\w+) (\w+) 0 PWL\((.*)\)", line.strip())
            assert match, line
            tokens = match.group(3).split()
            times = [float(token.rstrip("n")) for token in tokens[0::2]]
            levels = [{"0": 0.0, "{vdd}": 1.0}[token] for token in tokens[1::2]]
            sources[match.group(1)] = (match.group(2), np.array(times), np.array(levels))
        elif line.startswith("R"):
            name, plus, minus, ohms = line.split()
            resistors[name[1:]] = (plus, minus, ohms)
    return params, sources, resistors


def transitions(times, levels):
    """(centre, width, new level) of every change in a PWL."""
    changes = []
    for index in range(len(times) - 1):
        if levels[index] != levels[index + 1]:
            width = times[index + 1] - times[index]
            changes.append((times[index] + width / 2, width, levels[index + 1]))
    return changes


def sampled_inputs(sources, edges):
    vectors = []
    for edge in range(edges):
        at = 5 + 10 * edge
        bit = {name: int(np.interp(at, times, levels) > 0.5)
               for name, (_, times, levels) in sources.items()}
        vectors.append({
            "rst_n": bit["rst_n"], "ce": bit["ce"], "we": bit["we"], "sleep": bit["sleep"],
            "address": sum(bit[f"a{i}"] << i for i in range(4)),
            "data": sum(bit[f"d{i}"] << i for i in range(BITS)),
        })
    return vectors


def sequence(vectors, wake_count):
    """Sleep state before each edge, and the accesses the macro accepts."""
    state, count = "asleep", 0
    states, accesses, ignored = [], [], []
    for edge, vector in enumerate(vectors):
        states.append(state)
        if not vector["rst_n"]:
            state, count = "asleep", 0
            continue
        if vector["ce"]:
            (accesses if state == "awake" else ignored).append(edge)
        if state == "awake":
            state = "drain" if vector["sleep"] else "awake"
        elif state == "drain":
            state = "asleep" if vector["sleep"] else "awake"
        elif state == "asleep" and not vector["sleep"]:
            state, count = ("wake", wake_count - 2) if wake_count > 1 else ("awake", 0)
        elif state == "wake":
            if count:
                count -= 1
            else:
                state = "asleep" if vector["sleep"] else "awake"
    states.append(state)
    return states, accesses, ignored


def decode(text, wake_count, high=5.0):
    params, sources, resistors = parse_stim(text)
    names = ["clk", "rst_n", "ce", "we", "sleep"]
    names += [f"a{i}" for i in range(4)] + [f"d{i}" for i in range(BITS)]
    assert sorted(sources) == sorted(names)
    for name in names:
        assert sources[name][0] == f"{name}_src"
        assert resistors[name] == (f"{name}_src", name, "100")

    # clock: 50 % exactly on 5 ns + 10 ns k, 100 ps 10-90 %, high 5 ns unless given
    _, times, levels = sources["clk"]
    changes = transitions(times, levels)
    rises = [centre for centre, _, level in changes if level == 1]
    falls = [centre for centre, _, level in changes if level == 0]
    edges = len(rises)
    assert rises == pytest.approx([5 + 10 * k for k in range(edges)], abs=1e-9)
    assert falls == pytest.approx([5 + high + 10 * k for k in range(edges)], abs=1e-9)
    assert all(width * 0.8 == pytest.approx(0.1, abs=1e-9) for _, width, _ in changes)
    assert params["t_stop"] == pytest.approx(5 + 10 * edges)

    # data change on the previous falling edge, SLEEP 1 ns ahead of its edge
    for name, (_, times, levels) in sources.items():
        if name == "clk":
            continue
        lead = {"sleep": 1.0, "rst_n": 2.5}.get(name, 5.0)
        for centre, width, _ in transitions(times, levels):
            assert width == pytest.approx(0.125)
            edge = (centre + lead - 5) / 10
            assert edge == pytest.approx(round(edge), abs=1e-9), (name, centre)
        assert times[-1] == pytest.approx(params["t_stop"])

    vectors = sampled_inputs(sources, edges)
    states, accesses, ignored = sequence(vectors, wake_count)
    assert ignored == []
    assert [vector["rst_n"] for vector in vectors[:3]] == [0, 0, 1]
    assert states[2] == "asleep" and not vectors[2]["sleep"]
    assert accesses[0] == 2 + wake_count
    return params, sources, vectors, states, accesses


def memory_trace(vectors, accesses, preset=None):
    memory = list(preset) if preset else [None] * 16
    reads, writes = [], []
    for edge in accesses:
        vector = vectors[edge]
        if vector["we"]:
            memory[vector["address"]] = vector["data"]
            writes.append((edge, vector["address"], vector["data"]))
        else:
            reads.append((edge, vector["address"], memory[vector["address"]]))
    return reads, writes


@pytest.mark.parametrize("wake_count", [1, 2, 3])
def test_march_stimulus(tmp_path, wake_count):
    if wake_count == 1:
        text = (ROOT / "build" / "benches" / "march_stim.sp").read_text()
        assert text.splitlines()[0].startswith("* generated by scripts/march.py")
        assert "stim march build/benches/march_stim.sp --high-ns 4" in text.splitlines()[0]
        assert text.splitlines()[1].endswith("clock high 4 ns")
    else:
        output = tmp_path / "march_stim.sp"
        result, _ = run("stim", "march", output, "--wake-count", wake_count)
        assert result.returncode == 0, result.stderr
        text = output.read_text()
        assert f"--wake-count {wake_count}" in text.splitlines()[0]
    high = 4.0 if wake_count == 1 else march.HIGH_NS
    params, sources, vectors, states, accesses = decode(text, wake_count, high)
    reads, writes = memory_trace(vectors, accesses)

    # checkerboard into every word, read back of word 15
    assert [(address, data) for _, address, data in writes[:16]] == [
        (word, cb(word)) for word in range(16)]
    assert reads[0][1] == 15 and reads[0][0] == writes[15][0] + 1

    # drain, switches open after the next edge, 20 cycles asleep, wake
    drain = next(edge for edge in range(len(vectors))
                 if states[edge] == "awake" and vectors[edge]["sleep"])
    assert drain == reads[0][0] + 1
    assert states[drain + 1] == "drain" and states[drain + 2] == "asleep"
    wake = next(edge for edge in range(drain + 2, len(vectors))
                if states[edge] == "asleep" and not vectors[edge]["sleep"])
    assert wake == drain + 1 + 20
    assert all(not vectors[edge]["ce"] for edge in range(drain, wake + wake_count))
    assert params["t_preset_on"] == pytest.approx(5 + 10 * (drain + 1) + 1)
    assert params["t_preset_off"] == pytest.approx(params["t_preset_on"] + 2)
    _, times, levels = sources["sleep"]
    sleep_falls = [centre for centre, _, level in transitions(times, levels) if level == 0]
    assert sleep_falls == pytest.approx([5 + 10 * wake - 1])
    assert params["t_wake_request"] == pytest.approx(5 + 10 * wake - 1)
    assert params["t_wake_read"] == pytest.approx(5 + 10 * (wake + 1))
    rises = [centre for centre, _, level in transitions(times, levels) if level == 1]
    assert params["t_sleep_on"] == pytest.approx(rises[0])

    # read, write the inverse, then read back downwards; every read flips every bit
    after = [access for access in accesses if access > wake]
    assert after[0] == wake + wake_count
    counted = reads[1:]
    assert [address for _, address, _ in counted] == list(range(16)) + list(range(15, -1, -1))
    assert [data for _, _, data in counted[:16]] == [cb(word) for word in range(16)]
    assert [data for _, _, data in counted[16:]] == [cb(word) ^ 0xFFFF
                                                     for word in range(15, -1, -1)]
    for (_, _, before), (_, _, data) in zip(reads, counted):
        assert before ^ data == 0xFFFF
    assert 16 * len(counted) == 512

    # the checker times the same reads and expects the same data
    schedule = march.march_schedule(wake_count, high)
    assert [edge for edge, _, _ in counted] == schedule.reads(counted_only=True)
    assert [data for _, _, data in counted] == [schedule.cycles[edge].expect
                                                for edge, _, _ in counted]

    # one idle cycle after the last read, then a cycle to t_stop
    assert counted[-1][0] == len(vectors) - 2
    assert not vectors[-1]["ce"]


def test_committed_stimulus_is_current():
    # the march and the wake bench run CLK high for tCH, the others at the even duty
    for name in ("march", "power", "penalty", "reset", "reset_gate", "wake"):
        high = 4.0 if name in ("march", "wake") else march.HIGH_NS
        command = f"python3 scripts/march.py stim {name} build/benches/{name}_stim.sp"
        if high != march.HIGH_NS:
            command += " --high-ns 4"
        expected = march.stimulus_text(march.SCHEDULES[name](1, high), command)
        assert (ROOT / "build" / "benches" / f"{name}_stim.sp").read_text() == expected, name
    command = ("python3 scripts/march.py stim clock build/benches/clock_stim.sp "
               "--high-param clock_high_ns")
    expected = march.stimulus_text(march.clock_schedule(), command, "clock_high_ns")
    assert (ROOT / "build" / "benches" / "clock_stim.sp").read_text() == expected


@pytest.mark.parametrize("high", [4.0, 2.5])
def test_clock_high_time(tmp_path, high):
    output = tmp_path / "march_stim.sp"
    result, _ = run("stim", "march", output, "--high-ns", high)
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    assert f"--high-ns {high:g}" in text.splitlines()[0]
    assert f"clock high {high:g} ns" in text.splitlines()[1]
    _, sources, _, _, _ = decode(text, 1, high)
    _, times, levels = sources["clk"]
    changes = transitions(times, levels)
    rises = [centre for centre, _, level in changes if level == 1]
    falls = [centre for centre, _, level in changes if level == 0]
    assert len(rises) == len(falls) == 91
    assert np.array(falls) - np.array(rises) == pytest.approx(np.full(91, high))
    assert np.diff(rises) == pytest.approx(np.full(90, 10.0))


@pytest.mark.parametrize("high", [0.1, 9.9, 10.0, -1.0])
def test_clock_high_time_outside_the_period(high):
    result, _ = run("stim", "march", "/dev/null", "--high-ns", high)
    assert result.returncode != 0


def test_clock_high_time_as_a_parameter():
    text = (ROOT / "build" / "benches" / "clock_stim.sp").read_text()
    assert ".param clock_high_ns=5" in text
    assert "{(14.9375+clock_high_ns)*1n} {vdd} {(15.0625+clock_high_ns)*1n} 0" in text


def test_clock_schedule_covers_every_order():
    schedule = march.clock_schedule()
    kinds = ["r" if cycle.is_read else "w" if cycle.is_write else "-" for cycle in schedule.cycles]
    accesses = "".join(kind for kind in kinds if kind != "-")
    assert accesses == "wwrrwwrr"
    first = kinds.index("w")
    assert "-" not in kinds[first:first + 8]
    counted = schedule.reads(counted_only=True)
    assert len(counted) == 3
    previous = [schedule.cycles[edge].expect for edge in schedule.reads()]
    for before, after in zip(previous, previous[1:]):
        assert before ^ after == 0xFFFF


def test_clock_check(tmp_path):
    schedule = march.clock_schedule()
    outputs = output_points(schedule)
    columns = [("v(clk)", logic_points(march.clock_points(schedule), CLOCK_DELAY))]
    columns += [(f"v(q{bit})", outputs[bit]) for bit in range(BITS)]
    path = write_wrdata(tmp_path / "clock.dat", columns, schedule.params["t_stop"])
    result, figures = run("check", "clock", path, "--vdd", VDD)
    assert result.returncode == 0, result.stderr
    assert figures["clock_bits_correct"] == 48
    assert figures["clock_reads_checked"] == 3
    assert figures["t_access_ns"] == pytest.approx(Q_DELAY, abs=0.01)

    stuck = write_wrdata(tmp_path / "stuck.dat",
                         [(name, points) for name, points in columns if name != "v(q3)"]
                         + [("v(q3)", [(0.0, 0.0)])], schedule.params["t_stop"])
    result, figures = run("check", "clock", stuck, "--vdd", VDD)
    assert figures["clock_bits_correct"] < 48
    assert "t_access_ns" not in figures


def test_wake_schedule():
    schedule = march.wake_schedule()
    params = schedule.params
    assert all(cycle.sleep for cycle in schedule.cycles)
    assert [cycle.rst_n for cycle in schedule.cycles[:3]] == [0, 0, 1]
    assert all(cycle.is_read and cycle.address == 0 for cycle in schedule.cycles[2:])
    assert params["t_preset_on"] == pytest.approx(16.0)
    assert params["t_sweep_start"] == pytest.approx(35.0)
    assert params["t_rise_edge"] == pytest.approx(45.0)
    assert params["t_fall_edge"] == pytest.approx(40.0)
    # a fall just past the rising edge waits for the next one, then reads an edge later
    # and needs its whole cycle
    assert params["t_stop"] >= 45.0 + 20.0 + 10.0


def test_power_stimulus():
    text = (ROOT / "build" / "benches" / "power_stim.sp").read_text()
    assert "stim power build/benches/power_stim.sp" in text.splitlines()[0]
    params, _, vectors, _, accesses = decode(text, 1)
    reads, writes = memory_trace(vectors, accesses, march.power_memory())

    # no preload: the window's reads and writes follow reset and wake at once
    assert len(accesses) == 20
    assert accesses == list(range(3, 23))
    assert [vectors[edge]["we"] for edge in accesses] == [0, 1] * 10
    for previous, current in zip(reads, reads[1:]):
        assert previous[1] != current[1]
        assert previous[2] != current[2]
    for previous, current in zip(writes, writes[1:]):
        assert previous[1] != current[1] and previous[2] != current[2]
    assert all(data ^ march.power_word(address) == 0xFFFF for _, address, data in writes)

    # each Q bit flips at some read of the window
    flipped = 0
    for previous, current in zip(reads, reads[1:]):
        flipped |= previous[2] ^ current[2]
    assert flipped == 0xFFFF

    assert params["t_cells"] == pytest.approx(5 + 10 * accesses[0] - 0.2)
    assert params["t_window_start"] == pytest.approx(5 + 10 * (accesses[0] + 2))
    assert params["t_window_stop"] == pytest.approx(5 + 10 * (accesses[-1] + 1))
    assert params["t_stop"] == pytest.approx(245.0)


def test_power_states_hold_the_preset_words():
    text = (ROOT / "build" / "benches" / "power_states.sp").read_text().splitlines()
    assert text[0].startswith("* generated by scripts/gen_array.py")
    high = {}
    for line in text[1:]:
        match = re.fullmatch(r"\.ic v\(xdut\.xcore\.xarray\.xr(\d+)c(\d+)_(q|qb)\)=\{vdd\}", line)
        if match:
            high[int(match.group(1)), int(match.group(2))] = match.group(3)
    assert len(high) == 256
    words = [sum((high[row, column] == "q") << column for column in range(16)) for row in range(16)]
    assert words == march.power_memory()
    assert words[0] == 0xA5C3 and words[15] == 0x5A3C
    given = [int(line.split("=")[1]) for line in text if line.startswith(".csparam preset_word")]
    assert given == words


def test_penalty_stimulus():
    text = (ROOT / "build" / "benches" / "penalty_stim.sp").read_text()
    assert "stim penalty build/benches/penalty_stim.sp" in text.splitlines()[0]
    params, _, vectors, _, accesses = decode(text, 1)
    reads, writes = memory_trace(vectors, accesses)
    assert [(address, data) for _, address, data in writes] == [(0, cb(0)), (1, cb(1))]
    assert [address for _, address, _ in reads] == [0, 1, 0, 1, 0, 1]
    for previous, current in zip(reads, reads[1:]):
        assert previous[2] ^ current[2] == 0xFFFF
    timed = march.penalty_schedule().reads(counted_only=True)
    assert timed == [edge for edge, _, _ in reads[2:]]
    assert params["t_stop"] == pytest.approx(5 + 10 * len(vectors))


def test_bad_wake_count():
    result, _ = run("stim", "march", "/dev/null", "--wake-count", 0)
    assert result.returncode != 0


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_stimulus_runs_in_ngspice(tmp_path):
    deck = tmp_path / "stim_check.sp"
    data = tmp_path / "stim.txt"
    deck.write_text(f"""stimulus load check
.param vdd=1.8
.include {ROOT / 'build' / 'benches' / 'march_stim.sp'}
cclk clk 0 10f
csleep sleep 0 10f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 915n
wrdata {data} v(clk) v(sleep)
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            cwd=tmp_path)
    assert data.is_file(), result.stdout + result.stderr
    table = march.read_wrdata(data)
    time = table.scale * 1e9
    clk = table.column("clk")
    rises = march.crossings(time, clk, VDD / 2, +1)
    assert len(rises) == 91
    # 100 ohm into 10 fF is a 1 ps delay
    assert rises - (5 + 10 * np.arange(91)) == pytest.approx(np.zeros(91), abs=0.01)
    falls = march.crossings(time, table.column("sleep"), VDD / 2, -1)
    assert falls == pytest.approx([414.0], abs=0.01)


# reset after a write

def reset_file(path, stuck=(), drop=None):
    schedule = march.reset_schedule()
    outputs = output_points(schedule, stuck=stuck)
    columns = [("v(clk)", logic_points(march.clock_points(schedule), CLOCK_DELAY))]
    columns += [(f"v(q{bit})", outputs[bit]) for bit in range(BITS)]
    columns = [(name, points) for name, points in columns if name != drop]
    return write_wrdata(path, columns, schedule.params["t_stop"])


def test_reset_schedule_ignores_the_access_at_the_reset_edge():
    schedule = march.reset_schedule()
    reset_edges = [edge for edge, cycle in enumerate(schedule.cycles[2:], start=2) if not cycle.rst_n]
    assert schedule.cycles[reset_edges[0]].ce == 1
    assert schedule.cycles[reset_edges[0] - 1].is_write
    expected = {schedule.cycles[edge].address: schedule.cycles[edge].expect
                for edge in schedule.reads(counted_only=True)}
    assert expected[3] == 0x1234
    assert expected[5] == cb(5)


def test_reset_check_counts_bits(tmp_path):
    result, figures = run("check", "reset", reset_file(tmp_path / "reset.txt"), "--vdd", VDD)
    assert result.returncode == 0, result.stderr
    assert figures["reset_bits_correct"] == 96
    assert figures["reset_reads_checked"] == 6


def test_reset_check_finds_a_wrong_bit(tmp_path):
    # bit 0 of word 5 never rises
    edge = march.reset_schedule().reads(counted_only=True)[-1]
    path = reset_file(tmp_path / "reset.txt", stuck={(edge, 0)})
    result, figures = run("check", "reset", path, "--vdd", VDD)
    assert figures["reset_bits_correct"] == 95


def test_reset_check_needs_every_output(tmp_path):
    path = reset_file(tmp_path / "reset.txt", drop="v(q7)")
    result, _ = run("check", "reset", path, "--vdd", VDD)
    assert result.returncode != 0


# reset and clock gate checks

GATE_REQUEST_FALL = 0.5


def reset_gate_file(path, ungated=False, stuck=None, late_request=None, drop=None, stuck_bit=(),
                    t_end=None):
    schedule = march.reset_gate_schedule()
    windows = march.gated_windows(schedule)
    gated = {edge for _, _, edges in windows for edge in edges}
    clock = march.clock_points(schedule)
    gclk = clock if ungated else [clock[0]] + [
        points for edge, points in enumerate(clock[1:-1]) if edge not in gated] + [clock[-1]]

    registers = {"rd": [(0.0, 0.0)], "wr": [(0.0, 0.0)]}
    requests = {"rd": [(0.0, 0.0)], "wr": [(0.0, 0.0)]}
    for edge, cycle in enumerate(schedule.cycles):
        if not (cycle.is_read or cycle.is_write):
            continue
        name = "rd" if cycle.is_read else "wr"
        start = march.edge_time(edge) + CLOCK_DELAY
        ramp(requests[name], start - 5.0, 0.1, 0.0, VDD)
        fall = GATE_REQUEST_FALL + (0.3 if late_request == edge else 0.0)
        ramp(requests[name], start + fall, 0.1, VDD, 0.0)
        ramp(registers[name], start + 0.3, 0.1, 0.0, VDD)
        clear = 25.0 if stuck == edge else 2.5
        ramp(registers[name], start + clear, 0.1, VDD, 0.0)

    outputs = output_points(schedule, stuck=stuck_bit)
    columns = [("v(xdut.gclk)", logic_points(gclk, CLOCK_DELAY))]
    columns += [(f"v(xdut.{name})", points) for name, points in registers.items()]
    columns += [(f"v(xdut.{name}_req)", points) for name, points in requests.items()]
    columns += [(f"v(q{bit})", outputs[bit]) for bit in range(BITS)]
    columns = [(name, points) for name, points in columns if name != drop]
    return write_wrdata(path, columns, t_end or schedule.params["t_stop"])


def gate_access_edges():
    return [edge for edge, access, _ in march.gated_windows(march.reset_gate_schedule())]


def group_reads(group):
    schedule = march.reset_gate_schedule()
    return [edge for edge in schedule.reads(counted_only=True)
            if schedule.cycles[edge].group == group]


def test_reset_gate_schedule_starts_with_the_reset_schedule():
    merged = march.reset_gate_schedule()
    alone = march.reset_schedule()
    assert merged.cycles[:alone.edges - 1] == alone.cycles[:-1]
    assert group_reads("reset") == alone.reads(counted_only=True)
    assert merged.params["t_stop"] == pytest.approx(325.0)


def test_reset_gate_schedule_takes_sleep_with_an_access():
    schedule = march.reset_gate_schedule()
    windows = march.gated_windows(schedule)
    assert [access for _, access, _ in windows] == ["wr", "rd"]
    for edge, _, gated in windows:
        assert schedule.cycles[edge].sleep and schedule.cycles[edge].ce
        assert schedule.cycles[edge].rst_n
        assert len(gated) == march.GATE_SLEEP_CYCLES + 1
        assert not any(schedule.cycles[later].ce for later in gated)
        assert schedule.cycles[gated[-1] + 1].ce
    assert not any(cycle.sleep for cycle in schedule.cycles if not cycle.rst_n)

    # the reset reads see the write before the reset edge and not the one at it
    expected = {group: [schedule.cycles[edge].expect for edge in group_reads(group)]
                for group in ("reset", "gate")}
    assert expected["reset"] == [cb(0), cb(1), cb(2), 0x1234, cb(4), cb(5)]
    assert expected["gate"] == [cb(0), march.GATE_WORD, cb(0)]

    # every bit of Q changes at the read presented with SLEEP
    reads = schedule.reads()
    first_gate = group_reads("gate")[0]
    before = schedule.cycles[reads[reads.index(first_gate) - 1]].expect
    assert before ^ cb(0) == 0xFFFF


def test_reset_gate_stimulus():
    text = (ROOT / "build" / "benches" / "reset_gate_stim.sp").read_text()
    assert "stim reset_gate build/benches/reset_gate_stim.sp" in text.splitlines()[0]
    params, _, vectors, states, accesses = decode(text, 1)
    reads, writes = memory_trace(vectors, accesses)

    # the write at the second reset's first edge is not taken
    assert [(address, data) for _, address, data in writes] == [
        (word, cb(word)) for word in range(6)] + [(3, 0x1234), (1, march.GATE_WORD)]
    assert vectors[10]["ce"] and vectors[10]["we"] and not vectors[10]["rst_n"]
    assert vectors[10]["data"] == 0xBEEF and vectors[10]["address"] == 5
    assert [(address, data) for _, address, data in reads] == [
        (0, cb(0)), (1, cb(1)), (2, cb(2)), (3, 0x1234), (4, cb(4)), (5, cb(5)),
        (0, cb(0)), (1, march.GATE_WORD), (0, cb(0))]

    # both accesses with SLEEP are taken at the edge that starts the drain
    for edge in gate_access_edges():
        assert edge in accesses and vectors[edge]["sleep"] and states[edge] == "awake"
        assert states[edge + 1] == "drain"
    assert params["t_stop"] == pytest.approx(325.0)


def test_reset_gate_check_clean(tmp_path):
    result, figures = run("check", "reset_gate", reset_gate_file(tmp_path / "rg.txt"),
                          "--vdd", VDD)
    assert result.returncode == 0, result.stderr
    assert figures["reset_bits_correct"] == 96
    assert figures["reset_reads_checked"] == 6
    assert figures["gate_bits_correct"] == 48
    assert figures["gate_reads_checked"] == 3
    assert figures["gate_accesses_cleared"] == 2
    assert figures["gclk_rises_gated"] == 0
    assert figures["gate_hold_margin_ns"] == pytest.approx(GATE_REQUEST_FALL, abs=0.01)
    assert "note: " not in result.stdout


def test_reset_gate_check_counts_clock_edges_while_gated(tmp_path):
    figures = march.check_reset_gate(reset_gate_file(tmp_path / "rg.txt", ungated=True), VDD)
    assert figures.values["gclk_rises_gated"] == 2 * (march.GATE_SLEEP_CYCLES + 1)


@pytest.mark.parametrize("position", [0, 1])
def test_reset_gate_check_finds_a_register_left_set(tmp_path, position):
    edge = gate_access_edges()[position]
    figures = march.check_reset_gate(reset_gate_file(tmp_path / "rg.txt", stuck=edge), VDD)
    assert figures.values["gate_accesses_cleared"] == 1
    assert any(f"edge {edge}" in note for note in figures.notes)


@pytest.mark.parametrize("position", [0, 1])
def test_gate_hold_margin_is_the_smaller(tmp_path, position):
    # the other edge's request falls 0.3 ns later, so its margin is 0.8 ns
    late = gate_access_edges()[1 - position]
    figures = march.check_reset_gate(reset_gate_file(tmp_path / "rg.txt", late_request=late), VDD)
    assert figures.values["gate_hold_margin_ns"] == pytest.approx(GATE_REQUEST_FALL, abs=0.01)


@pytest.mark.parametrize("group, other", [("reset", "gate"), ("gate", "reset")])
def test_reset_gate_check_counts_a_wrong_bit_in_its_own_group(tmp_path, group, other):
    edge = group_reads(group)[1]
    figures = march.check_reset_gate(reset_gate_file(tmp_path / "rg.txt", stuck_bit={(edge, 2)}),
                                     VDD)
    full = {"reset": 96, "gate": 48}
    assert figures.values[f"{group}_bits_correct"] == full[group] - 1
    assert figures.values[f"{other}_bits_correct"] == full[other]


def test_reset_gate_check_short_data(tmp_path):
    # the data ends inside the second sleep
    t_end = march.edge_time(gate_access_edges()[1] + 2)
    figures = march.check_reset_gate(reset_gate_file(tmp_path / "rg.txt", t_end=t_end), VDD)
    assert figures.values["reset_bits_correct"] == 96
    assert figures.values["gate_reads_checked"] == 0
    assert "gate_accesses_cleared" not in figures.values
    assert "gclk_rises_gated" not in figures.values


@pytest.mark.parametrize("column", ["v(xdut.gclk)", "v(xdut.wr_req)", "v(q9)"])
def test_reset_gate_check_needs_its_columns(tmp_path, column):
    result, figures = run("check", "reset_gate", reset_gate_file(tmp_path / "rg.txt", drop=column),
                          "--vdd", VDD)
    assert result.returncode != 0
    assert column[2:-1].split(".")[-1] in result.stderr
    assert not figures


def test_reset_gate_check_garbled(tmp_path):
    path = reset_gate_file(tmp_path / "rg.txt")
    corrupt(path, 40, lambda line: line.replace("e", "x", 3))
    result, figures = run("check", "reset_gate", path, "--vdd", VDD)
    assert result.returncode != 0
    assert not figures
