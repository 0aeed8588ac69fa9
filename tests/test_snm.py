import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "snm.py"
sys.path.insert(0, str(ROOT / "scripts"))

import snm  # noqa: E402

# the low rail sits on a lifted source line, the sweep still runs from 0 to vdd
LOW = 0.4
HIGH = 1.8
MIDDLE = (LOW + HIGH) / 2
HALF_SWING = (HIGH - LOW) / 2


def inverter(vin, trip, knee):
    """Piecewise-linear inverter, flat at the rails; knee 0 gives an ideal step."""
    if knee == 0:
        return np.where(vin <= trip, HIGH, LOW)
    gain = HALF_SWING / knee
    return np.clip(MIDDLE - gain * (vin - trip), LOW, HIGH)


def sweep(*corners):
    # the steps and knees are placed on sweep points so the curves are exact
    points = [np.linspace(0, HIGH, 181)]
    for corner in corners:
        points.append([corner, corner + 1e-7])
    vin = np.unique(np.round(np.concatenate(points), 9))
    return vin[(vin >= 0) & (vin <= HIGH)]


def write_butterfly(path, vin, out_a, out_b):
    lines = [" v-sweep v(xa.out) v(xb.out)"]
    lines += [f" {x:.12e} {a:.12e} {b:.12e}" for x, a, b in zip(vin, out_a, out_b)]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result, figures


def butterfly(tmp_path, trip_a, trip_b, knee):
    corners = [trip_a, trip_b, trip_a - knee, trip_a + knee, trip_b - knee, trip_b + knee]
    vin = sweep(*corners)
    path = write_butterfly(tmp_path / "butterfly.txt", vin,
                           inverter(vin, trip_a, knee), inverter(vin, trip_b, knee))
    result, figures = run(path)
    assert result.returncode == 0, result.stderr
    return result, figures


def test_ideal_step_gives_half_swing(tmp_path):
    _, figures = butterfly(tmp_path, MIDDLE, MIDDLE, 0)
    assert figures["hold_snm_mv"] == pytest.approx(HALF_SWING * 1e3, abs=0.1)
    assert figures["snm_lobe_a_mv"] == pytest.approx(700, abs=0.1)
    assert figures["snm_lobe_b_mv"] == pytest.approx(700, abs=0.1)


@pytest.mark.parametrize("shifted, small", [("a", "b"), ("b", "a")])
def test_ideal_step_with_shifted_trip(tmp_path, shifted, small):
    # raising A's trip point by 100 mV shrinks the lobe of B high by exactly that
    trips = {"a": MIDDLE, "b": MIDDLE}
    trips[shifted] += 0.1
    _, figures = butterfly(tmp_path, trips["a"], trips["b"], 0)
    large = "a" if small == "b" else "b"
    assert figures[f"snm_lobe_{small}_mv"] == pytest.approx(600, abs=0.1)
    assert figures[f"snm_lobe_{large}_mv"] == pytest.approx(700, abs=0.1)
    assert figures["hold_snm_mv"] == pytest.approx(600, abs=0.1)


def test_linear_inverter(tmp_path):
    # symmetric gain g: the square runs knee to knee, side (H - L) / 2 - knee
    _, figures = butterfly(tmp_path, MIDDLE, MIDDLE, 0.1)
    assert figures["snm_lobe_a_mv"] == pytest.approx(600, abs=0.01)
    assert figures["snm_lobe_b_mv"] == pytest.approx(600, abs=0.01)
    assert figures["hold_snm_mv"] == pytest.approx(600, abs=0.01)


@pytest.mark.parametrize("shifted, small", [("a", "b"), ("b", "a")])
def test_linear_inverter_with_shifted_trip(tmp_path, shifted, small):
    # gain 7, shift 80 mV: one lobe grows by shift / (g + 1), the other shrinks
    # by g shift / (g + 1), so they differ by the shift
    trips = {"a": MIDDLE, "b": MIDDLE}
    trips[shifted] += 0.08
    _, figures = butterfly(tmp_path, trips["a"], trips["b"], 0.1)
    large = "a" if small == "b" else "b"
    assert figures[f"snm_lobe_{large}_mv"] == pytest.approx(610, abs=0.01)
    assert figures[f"snm_lobe_{small}_mv"] == pytest.approx(530, abs=0.01)
    assert figures["hold_snm_mv"] == pytest.approx(530, abs=0.01)


def largest_square(vin, out_a, out_b):
    """Brute-force reference for the lobe with out_a high."""
    best = 0.0
    for y0 in np.linspace(vin[0], vin[-1], 721):
        x0 = np.interp(y0, vin, out_b)
        if y0 > np.interp(x0, vin, out_a):
            continue
        low, high = 0.0, vin[-1]
        for _ in range(40):
            side = (low + high) / 2
            inside = x0 + side <= vin[-1]
            if inside and y0 + side <= np.interp(x0 + side, vin, out_a):
                low = side
            else:
                high = side
        best = max(best, low)
    return best


def test_smooth_curves_against_brute_force():
    vin = np.linspace(0, HIGH, 901)
    out_a = MIDDLE - HALF_SWING * np.tanh(6 * (vin - 1.05))
    out_b = MIDDLE - HALF_SWING * np.tanh(4 * (vin - 1.15))
    lobe_a, lobe_b = snm.lobe_sides(vin, out_a, out_b)
    assert lobe_a == pytest.approx(largest_square(vin, out_a, out_b), abs=1e-4)
    assert lobe_b == pytest.approx(largest_square(vin, out_b, out_a), abs=1e-4)
    assert abs(lobe_a - lobe_b) > 0.02


def test_one_stable_state(tmp_path):
    # A trips below the low rail, so its output is low for every input B can give
    vin = sweep(0.1, 0.3, MIDDLE - 0.1, MIDDLE + 0.1)
    path = write_butterfly(tmp_path / "monostable.txt", vin,
                           inverter(vin, 0.2, 0.1), inverter(vin, MIDDLE, 0.1))
    result, figures = run(path)
    assert result.returncode == 0, result.stderr
    assert figures["hold_snm_mv"] == 0
    assert figures["snm_lobe_a_mv"] == 0
    assert figures["snm_lobe_b_mv"] == 0
    assert "note:" in result.stdout


def test_nearly_closed_lobe(tmp_path):
    # A trips 600 mV high, its lower knee just reaches the top of the sweep
    _, figures = butterfly(tmp_path, MIDDLE + 0.6, MIDDLE, 0.1)
    assert figures["snm_lobe_a_mv"] == pytest.approx(675, abs=0.01)
    assert figures["snm_lobe_b_mv"] == pytest.approx(75, abs=0.01)
    assert figures["hold_snm_mv"] == pytest.approx(75, abs=0.01)


def test_lobe_closed_by_trip_shift(tmp_path):
    # with gain 7 lobe b closes once A trips above HIGH - knee ** 2 / HALF_SWING
    trip = HIGH - 0.01
    vin = sweep(trip - 0.1, MIDDLE - 0.1, MIDDLE + 0.1)
    path = write_butterfly(tmp_path / "closed.txt", vin,
                           inverter(vin, trip, 0.1), inverter(vin, MIDDLE, 0.1))
    result, figures = run(path)
    assert result.returncode == 0, result.stderr
    assert figures["hold_snm_mv"] == 0
    assert figures["snm_lobe_a_mv"] == 0
    assert figures["snm_lobe_b_mv"] == 0
    assert "note:" in result.stdout


@pytest.mark.parametrize("case", [
    "snm_non_numeric.txt",
    "snm_short_row.txt",
    "snm_two_columns.txt",
    "snm_one_row.txt",
    "snm_header_only.txt",
    "wrdata_no_header.txt",
    "does_not_exist.txt",
])
def test_bad_file_fails(case):
    result, figures = run(CASES / case)
    assert result.returncode != 0
    assert "hold_snm_mv" not in figures
    assert result.stderr.strip()


def test_sweep_must_be_monotonic(tmp_path):
    vin = np.array([0.0, 0.9, 0.5, 1.8])
    path = write_butterfly(tmp_path / "zigzag.txt", vin, 1.8 - vin, 1.8 - vin)
    result, _ = run(path)
    assert result.returncode != 0
    assert "monotonic" in result.stderr


def gmin_pair(tmp_path, shift):
    vin = sweep(MIDDLE, MIDDLE + shift, MIDDLE - 0.1, MIDDLE + 0.1, MIDDLE + shift - 0.1, MIDDLE + shift + 0.1)
    first = write_butterfly(tmp_path / "gmin_a.txt", vin,
                            inverter(vin, MIDDLE, 0.1), inverter(vin, MIDDLE, 0.1))
    second = write_butterfly(tmp_path / "gmin_b.txt", vin,
                             inverter(vin, MIDDLE + shift, 0.1), inverter(vin, MIDDLE, 0.1))
    return subprocess.run([sys.executable, str(SCRIPT), str(first), "--gmin-check", str(second)],
                          capture_output=True, text=True)


def test_gmin_check_passes_on_equal_curves(tmp_path):
    result = gmin_pair(tmp_path, 0.0)
    assert result.returncode == 0, result.stderr
    assert "hold_snm_mv = 600.000" in result.stdout


@pytest.mark.parametrize("shift", [0.05, -0.05])
def test_gmin_check_fails_on_moved_curves(tmp_path, shift):
    # 50 mV of trip shift moves one lobe by about 8%, either way
    result = gmin_pair(tmp_path, shift)
    assert result.returncode != 0
    assert "with gmin" in result.stderr
    assert "hold_snm_mv" not in result.stdout


def test_gmin_check_needs_its_file(tmp_path):
    vin = sweep(MIDDLE)
    first = write_butterfly(tmp_path / "only.txt", vin, inverter(vin, MIDDLE, 0), inverter(vin, MIDDLE, 0))
    result = subprocess.run([sys.executable, str(SCRIPT), str(first), "--gmin-check",
                             str(tmp_path / "missing.txt")], capture_output=True, text=True)
    assert result.returncode != 0


def level_butterfly(path, trip_a):
    vin = sweep(trip_a, MIDDLE)
    return write_butterfly(path, vin, inverter(vin, trip_a, 0), inverter(vin, MIDDLE, 0))


@pytest.mark.parametrize("order", [(0.0, 0.1), (0.1, 0.0)])
def test_worst_over_drain_levels(tmp_path, order):
    # the level whose trip point is shifted by 100 mV sets lobe b, whichever file comes first
    paths = [level_butterfly(tmp_path / f"level_{position}.txt", MIDDLE + shift)
             for position, shift in enumerate(order)]
    arguments = []
    for path in paths:
        arguments += [str(path), "--gmin-check", str(path)]
    result = subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["hold_snm_mv"]) == pytest.approx(600, abs=0.1)
    assert float(figures["snm_lobe_a_mv"]) == pytest.approx(700, abs=0.1)
    assert float(figures["snm_lobe_b_mv"]) == pytest.approx(600, abs=0.1)


def test_second_level_needs_its_files(tmp_path):
    first = level_butterfly(tmp_path / "level.txt", MIDDLE)
    result = subprocess.run([sys.executable, str(SCRIPT), str(first), "--gmin-check", str(first),
                             str(tmp_path / "missing.txt"), "--gmin-check", str(first)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "hold_snm_mv" not in result.stdout


@pytest.mark.parametrize("arguments", [["--gmin-check"], ["a.dat", "--gmin-check"],
                                       ["a.dat", "--gmin-check", "--gmin-check", "b.dat"]])
def test_garbled_arguments_fail(arguments):
    result = subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True)
    assert result.returncode == 2
    assert "usage" in result.stderr
