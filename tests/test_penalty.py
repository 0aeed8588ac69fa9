import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import penalty  # noqa: E402
from waveform import Table, WaveformError, read_wrdata  # noqa: E402


def table(time, clk, outputs):
    names = ["time", "clk"] + [f"v(xdut.q{bit})" for bit in range(penalty.BITS)]
    values = np.column_stack([time, clk] + [outputs] * penalty.BITS)
    return Table("test", names, values)


def test_merge_keeps_each_run_on_its_own_time_base():
    # the twin switches 0.5 ns later; on the merged grid each keeps its own edge
    macro = table(np.array([0.0, 1.0, 2.0, 4.0]), np.zeros(4), np.array([0.0, 0.0, 1.8, 1.8]))
    tied = table(np.array([0.0, 2.5, 3.0, 4.0]), np.zeros(4), np.array([0.0, 0.0, 1.8, 1.8]))
    time, columns = penalty.merge(macro, tied)
    assert list(time) == [0.0, 1.0, 2.0, 2.5, 3.0, 4.0]
    assert np.interp(1.5, time, columns["q3"]) == pytest.approx(0.9)
    assert np.interp(2.75, time, columns["tq3"]) == pytest.approx(0.9)
    assert np.interp(2.75, time, columns["q3"]) == pytest.approx(1.8)


def test_merged_file_reads_back(tmp_path):
    macro = table(np.linspace(0, 1, 5), np.linspace(0, 1.8, 5), np.linspace(1.8, 0, 5))
    time, columns = penalty.merge(macro, macro)
    path = tmp_path / "merged.dat"
    penalty.write_merged(path, time, columns)
    back = read_wrdata(str(path))
    assert back.column("tq15") == pytest.approx(columns["tq15"])
    assert back.column("clk") == pytest.approx(np.linspace(0, 1.8, 5))


def test_missing_column_fails():
    broken = Table("test", ["time", "clk"], np.zeros((3, 2)))
    with pytest.raises(WaveformError):
        penalty.merge(broken, broken)


def lines_table(first_values):
    names = ["time"] + [f"v(xdut.xcore.xarray.{line})" for line in penalty.LINES]
    values = np.zeros((3, len(names)))
    values[:, 0] = [0.0, 1e-9, 2e-9]
    values[0, 1:] = first_values
    return Table("test", names, values)


def test_lines_of_the_array_pass():
    # settled lines of a sleeping array, then tied
    penalty.check_lines(lines_table([0.2] * len(penalty.LINES)), 1.8)


@pytest.mark.parametrize("position", [0, 16])
def test_a_line_left_at_the_tie_marker_fails(position):
    first = [0.2] * len(penalty.LINES)
    first[position] = 1.8
    with pytest.raises(penalty.SimulationError, match=penalty.LINES[position]):
        penalty.check_lines(lines_table(first), 1.8)


def test_line_just_over_half_the_supply_fails_and_just_under_passes():
    first = [0.2] * len(penalty.LINES)
    first[3] = 0.91
    with pytest.raises(penalty.SimulationError):
        penalty.check_lines(lines_table(first), 1.8)
    first[3] = 0.89
    penalty.check_lines(lines_table(first), 1.8)


def test_missing_line_column_fails():
    table = lines_table([0.2] * len(penalty.LINES))
    table = Table("test", table.names[:-1], table.values[:, :-1])
    with pytest.raises(WaveformError):
        penalty.check_lines(table, 1.8)
