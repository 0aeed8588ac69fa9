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
