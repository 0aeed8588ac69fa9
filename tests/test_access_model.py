import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))
import access  # noqa: E402
import access_runs  # noqa: E402
import march  # noqa: E402
import timing_diagram  # noqa: E402
from waveform import Table, WaveformError, read_wrdata  # noqa: E402

VDD = 1.8
STEP = 0.005


def ramp(time, edges, start_low=True):
    """A waveform that toggles at each edge (ns), with 0.1 ns linear ramps centred there."""
    level = np.zeros_like(time) if start_low else np.full_like(time, VDD)
    sign = 1 if start_low else -1
    for edge in edges:
        level = level + sign * VDD * np.clip((time - edge) / 0.1 + 0.5, 0, 1)
        sign = -sign
    return level


# one read, edges by hand

def one_read(q_edges=(2.6, 2.9)):
    time = np.arange(0, 10, STEP)
    clk = ramp(time, [1.0, 6.0])
    wordline = ramp(time, [1.5, 4.0])
    sae = ramp(time, [2.1, 5.0])
    outputs = [ramp(time, [q_edges[0]]), ramp(time, [q_edges[1]], start_low=False)]
    return time, clk, wordline, sae, outputs


def test_stages_of_a_read_by_hand():
    time, clk, wordline, sae, outputs = one_read()
    stages = access_runs.read_stages(time, clk, wordline, sae, outputs, [1, 0], VDD, 0, 9)
    assert stages["clk_to_wl"] == pytest.approx(0.5, abs=1e-6)
    assert stages["wl_to_sae"] == pytest.approx(0.6, abs=1e-6)
    assert stages["sae_to_q"] == pytest.approx(0.8, abs=1e-6)


def test_last_bit_sets_the_sense_stage_in_either_order():
    time, clk, wordline, sae, outputs = one_read((3.4, 2.5))
    stages = access_runs.read_stages(time, clk, wordline, sae, outputs, [1, 0], VDD, 0, 9)
    assert stages["sae_to_q"] == pytest.approx(1.3, abs=1e-6)


def test_q_moving_the_wrong_way_fails():
    time, clk, wordline, sae, outputs = one_read()
    with pytest.raises(access_runs.MeasureError, match="q0"):
        access_runs.read_stages(time, clk, wordline, sae, outputs, [0, 0], VDD, 0, 9)


def test_sae_before_the_wordline_fails():
    time, clk, wordline, sae, outputs = one_read()
    early = ramp(time, [1.2, 1.4])
    with pytest.raises(access_runs.MeasureError, match="sae"):
        access_runs.read_stages(time, clk, wordline, early, outputs, [1, 0], VDD, 0, 9)


# the penalty schedule, every read by hand

DELAYS = {0: (0.40, 0.30, 0.50), 1: (0.45, 0.20, 0.40)}


def schedule_table():
    """Waveforms of the penalty schedule: word 0 reads with DELAYS[0], word 1 with DELAYS[1]."""
    schedule = march.penalty_schedule()
    time = np.arange(0, march.edge_time(schedule.edges), STEP)
    clk = ramp(time, [edge for read in range(schedule.edges)
                      for edge in (march.edge_time(read), march.edge_time(read) + march.HIGH_NS)])
    columns = {"clk": clk, "sae": np.zeros_like(time), "wl0": np.zeros_like(time),
               "wl1": np.zeros_like(time)}
    outputs = [np.zeros_like(time) for _ in range(march.BITS)]
    for edge in schedule.reads():
        cycle = schedule.cycles[edge]
        to_wordline, to_sae, to_q = DELAYS[cycle.address]
        rise = march.edge_time(edge) + to_wordline
        columns[f"wl{cycle.address}"] += ramp(time, [rise, rise + 2.5])
        columns["sae"] += ramp(time, [rise + to_sae, rise + to_sae + 2.0])
        for bit, value in enumerate(march.bits_of(cycle.expect)):
            after = time >= rise + to_sae + to_q
            outputs[bit] = np.where(after, VDD * value, outputs[bit])
    # q moves as a 0.1 ns ramp centred at its edge
    for bit in range(march.BITS):
        outputs[bit] = np.convolve(outputs[bit], np.ones(20) / 20, mode="same")
        columns[f"q{bit}"] = outputs[bit]
    names = ["time"] + [f"v(xdut.xcore.{name})" if name in ("sae", "wl0", "wl1") else name
                        for name in columns]
    return schedule, Table("by hand", names, np.column_stack([time * 1e-9] + list(columns.values())))


def test_every_read_of_the_schedule_takes_its_own_wordline():
    schedule, table = schedule_table()
    reads = access_runs.measure(table, VDD, schedule)
    assert [read["word"] for read in reads] == [0, 1, 0, 1]
    for read in reads:
        to_wordline, to_sae, to_q = DELAYS[read["word"]]
        assert read["clk_to_wl"] == pytest.approx(to_wordline, abs=0.01)
        assert read["wl_to_sae"] == pytest.approx(to_sae, abs=0.01)
        assert read["sae_to_q"] == pytest.approx(to_q, abs=0.01)
    assert access_runs.slowest_read(reads)["word"] == 0


# the slowest read

FAST = {"word": 1, "clk_to_wl": 0.9, "wl_to_sae": 0.2, "sae_to_q": 0.2}
SLOW = {"word": 2, "clk_to_wl": 0.4, "wl_to_sae": 0.5, "sae_to_q": 0.6}


@pytest.mark.parametrize("reads", [[FAST, SLOW], [SLOW, FAST]])
def test_slowest_read_is_the_longest_sum_in_either_order(reads):
    assert access_runs.slowest_read(reads)["word"] == 2


def test_no_read_fails():
    with pytest.raises(access_runs.MeasureError):
        access_runs.slowest_read([])


# waveform files

def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="no such file"):
        read_wrdata(tmp_path / "read.dat")


def test_garbled_waveform_file_fails():
    with pytest.raises(WaveformError, match="line 3"):
        read_wrdata(CASES / "access_read_garbled.dat")


def test_waveform_without_sae_fails():
    schedule, table = schedule_table()
    names = [name.replace("sae", "sense") for name in table.names]
    with pytest.raises(WaveformError, match="sae"):
        access_runs.measure(Table("by hand", names, table.values), VDD, schedule)


# the alpha-power law and the model

TRUE = access.Law(k=0.12, vt=0.55, alpha=1.4)
SUPPLIES = np.array([1.62, 1.7, 1.8, 1.9, 1.98])


def test_law_by_its_equation():
    assert TRUE.delay(1.8) == pytest.approx(0.12 * 1.8 / 1.25 ** 1.4)


def test_fit_recovers_a_known_law():
    law = access.fit_law(SUPPLIES, TRUE.delay(SUPPLIES))
    assert law.vt == pytest.approx(TRUE.vt, abs=2e-3)
    assert law.alpha == pytest.approx(TRUE.alpha, abs=5e-3)
    assert law.k == pytest.approx(TRUE.k, rel=5e-3)


def test_scale_recovers_a_known_factor():
    law = access.fit_scale([1.62], [2 * TRUE.delay(1.62)], TRUE)
    assert law.k == pytest.approx(2 * TRUE.k, rel=1e-9)


def test_shift_recovers_a_known_threshold():
    moved = access.Law(k=0.15, vt=0.65, alpha=TRUE.alpha)
    law = access.fit_shift([1.62, 1.98], moved.delay(np.array([1.62, 1.98])), TRUE)
    assert law.vt == pytest.approx(0.65, abs=2e-3)
    assert law.k == pytest.approx(0.15, rel=5e-3)
    assert law.alpha == TRUE.alpha


def test_fit_needs_three_supplies():
    with pytest.raises(access.FitError):
        access.fit_law([1.62, 1.8, 1.8], [0.5, 0.4, 0.4])


def point(corner, process, temp, vdd, factor=1.0):
    laws = {"clk_to_wl": TRUE, "wl_to_sae": access.Law(0.05, 0.4, 1.1),
            "sae_to_q": access.Law(0.2, 0.3, 1.0)}
    return {"corner": corner, "process": process, "temp": temp, "vdd": float(vdd),
            "slowest": {stage: factor * float(law.delay(vdd)) for stage, law in laws.items()}}


def test_model_sums_its_stages_and_carries_the_shape_to_a_corner():
    points = [point("tt", "tt", 25.0, vdd) for vdd in SUPPLIES] + [point("ss_cold", "ss", -40.0, 1.62, 1.5)]
    model = access.fit(points)
    stages = model.stage_delays("tt", 25, 1.8)
    assert stages["clk_to_wl"] == pytest.approx(TRUE.delay(1.8), rel=1e-3)
    assert model.access_time("tt", 25, 1.8) == pytest.approx(sum(point("tt", "tt", 25, 1.8)["slowest"].values()), rel=1e-3)
    assert model.access_time("ss", -40, 1.62) == pytest.approx(1.5 * model.access_time("tt", 25, 1.62), rel=1e-6)
    for row in access.compare(model, points):
        assert abs(row["error_pct"]) < 0.1
    with pytest.raises(access.FitError):
        model.access_time("ff", 85, 1.98)
    assert access.Model.from_json(json.loads(json.dumps(model.to_json()))).access_time("ss", -40, 1.62) \
        == pytest.approx(model.access_time("ss", -40, 1.62))


def test_corner_with_both_ends_takes_its_own_threshold():
    points = [point("tt", "tt", 25.0, vdd) for vdd in SUPPLIES]
    points += [point("ss_cold", "ss", -40.0, vdd, factor) for vdd, factor in ((1.62, 1.6), (1.98, 1.4))]
    model = access.fit(points)
    assert model.access_time("ss", -40, 1.62) == pytest.approx(sum(points[-2]["slowest"].values()), rel=0.02)
    assert model.access_time("ss", -40, 1.98) == pytest.approx(sum(points[-1]["slowest"].values()), rel=0.02)
    assert model.access_time("ss", -40, 1.62) > model.access_time("ss", -40, 1.98)


def test_fit_without_typical_points_fails():
    with pytest.raises(access.FitError, match="tt"):
        access.fit([point("ss_cold", "ss", -40.0, 1.62)])


def test_points_missing_or_garbled_fail(tmp_path):
    with pytest.raises(access.FitError, match="no access_point"):
        access.load_points(tmp_path)
    with pytest.raises(access.FitError, match="not a point"):
        access.load_points(CASES / "access_point_garbled")


# the march copy that saves the diagram's nodes

def test_waves_deck_adds_the_nodes_and_keeps_the_rest():
    source = ROOT / "benches" / "march.sp"
    original = source.read_text().splitlines()
    copy = timing_diagram.waves_deck(source.read_text(), "benches/march.sp").splitlines()
    assert len(copy) == len(original)
    changed = [index for index, (old, new) in enumerate(zip(original, copy)) if old != new]
    assert len(changed) == 3 and changed[0] == 0
    for index in changed[1:]:
        assert copy[index].startswith(original[index])
        assert "xdut.xcore.xarray.sl0" in copy[index]


def test_waves_deck_without_a_save_line_fails():
    with pytest.raises(timing_diagram.DeckError):
        timing_diagram.waves_deck("sram16x16 march\n.end\n", "a deck")
