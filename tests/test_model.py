import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "scripts")]
import bench  # noqa: E402
import leakage  # noqa: E402
from waveform import WaveformError  # noqa: E402

CASES = ROOT / "tests" / "cases"
NFET_CELL = ("nfet_01v8", 0.5, 0.15)
NFET_SWITCH = ("nfet_01v8", 1.0, 0.18)
PFET_PULL_UP = ("pfet_01v8_hvt", 0.42, 0.65)


def close(expected, rel=1e-6, abs=0.0):
    # pytest.approx would accept any current below 1e-12 A by its own absolute tolerance
    return pytest.approx(expected, rel=rel, abs=abs)


def device(prefactor, m=1.0, gamma=0.0, eta=0.0, temp_c=25.0):
    return leakage.Subthreshold(prefactor=prefactor, m=m, gamma=gamma, eta=eta, temp_c=temp_c)


def no_junctions(temp_c=25.0):
    empty = leakage.Junction(js=0.0, jsw=0.0, jswg=0.0, nj=1.0, temp_c=temp_c)
    return {leakage.NFET: empty, leakage.PFET: empty}


# weak inversion

def test_known_device_current():
    # VT at 25 C is 25.693 mV; Vth shift 0.2 * 0.2 - 0.05 * 1.0 = -0.01 V, so the overdrive is 0.11 V;
    # 1 pA * exp(0.11 / (1.5 * 0.025693)) = 17.3616 pA, and 1 - exp(-1.0 / VT) is 1 to 1e-17
    fit = device(1e-12, m=1.5, gamma=0.2, eta=0.05)
    assert fit.current(0.1, 1.0, 0.2, 25.0) == close(1.73616e-11, rel=1e-4)


def test_body_effect_and_barrier_lowering_act_in_opposite_directions():
    fit = device(1e-12, m=1.5, gamma=0.2, eta=0.05)
    base = fit.current(0.0, 1.0, 0.0, 25.0)
    assert fit.current(0.0, 1.0, 0.2, 25.0) < base
    assert fit.current(0.0, 1.2, 0.0, 25.0) > base


def test_small_drain_voltage_term():
    # at Vds = VT the factor 1 - exp(-Vds/VT) is 1 - 1/e = 0.63212
    vt = leakage.thermal_voltage(25.0)
    assert device(1e-12).current(0.0, vt, 0.0, 25.0) == close(0.63212e-12, rel=1e-4)


def test_fit_recovers_known_parameters():
    truth = device(3e-13, m=1.4, gamma=0.25, eta=0.06, temp_c=85.0)
    grid = np.meshgrid(np.linspace(-0.3, 0.05, 8), [1.4, 1.6, 1.8], [0.0, 0.15, 0.3], indexing="ij")
    vgs, vds, vsb = (axis.ravel() for axis in grid)
    fit = leakage.fit_subthreshold(vgs, vds, vsb, truth.current(vgs, vds, vsb, 85.0), 85.0)
    assert fit.prefactor == close(3e-13, rel=1e-6)
    assert (fit.m, fit.gamma, fit.eta) == close((1.4, 0.25, 0.06), rel=1e-6)


def test_fit_refuses_a_negative_current():
    with pytest.raises(leakage.ModelError):
        leakage.fit_subthreshold([0, 0.1, 0.2, 0.3], [1, 1, 1, 1], [0, 0, 0, 0], [1e-15, -1e-14, 1e-13, 1e-12], 25)


def test_temperature_fit_returns_through_its_points():
    # prefactor = 1e-6 * T^1.5 * VT^2 * exp(-0.6 / (1.3 VT)) at each temperature
    def prefactor(temp_c):
        vt = leakage.thermal_voltage(temp_c)
        return 1e-6 * leakage.kelvin(temp_c) ** 1.5 * vt ** 2 * math.exp(-0.6 / (1.3 * vt))
    fits = [device(prefactor(t), m=1.3, temp_c=t) for t in (25.0, -40.0, 85.0, 125.0)]
    model = leakage.fit_temperature(fits)
    assert model.mobility_exponent == close(1.5, abs=1e-6)
    assert model.vth_0k == close(0.6, rel=1e-6)
    assert model.prefactor_at(60.0) == close(prefactor(60.0), rel=1e-6)


# junctions and GIDL

def test_known_junction_current():
    # (2e-3 A/m2 * 0.5e-12 m2 + 5e-10 A/m * 1.2e-6 m) * (1 - exp(-0.05 / (1.3 * 0.025693)))
    # = 1.6e-15 A * 0.776197 = 1.24192e-15 A; the gate edge carries nothing here
    junction = leakage.Junction(js=2e-3, jsw=5e-10, jswg=0.0, nj=1.3, temp_c=25.0)
    assert junction.current(0.5e-12, 1.2e-6, 0.4e-6, 0.05, 25.0) == close(1.24192e-15, rel=1e-4)


def test_junction_fit_recovers_densities_and_ideality():
    truth = leakage.Junction(js=3e-3, jsw=4e-10, jswg=0.0, nj=1.25, temp_c=85.0)
    area = np.array([2e-10, 2e-11, 2e-11])
    side = np.array([2e-3, 2e-1, 2e-4])
    edge = np.array([1e-6, 1e-6, 2e-4])
    bias = np.concatenate([bench.REVERSE, np.arange(0.1, 1.81, 0.1)])
    current = np.array([truth.current(a, s, e, bias, 85.0) for a, s, e in zip(area, side, edge)])
    fit = leakage.fit_junction(area, side, edge, bias, current, 85.0)
    assert (fit.js, fit.jsw) == close((3e-3, 4e-10), rel=0.01)
    assert fit.jswg == close(0.0, abs=1e-13)
    assert fit.nj == close(1.25, rel=0.01)


def test_junction_activation_rises_with_temperature():
    junction = leakage.Junction(js=2.75e-3, jsw=6e-10, jswg=0.0, nj=1.29, temp_c=25.0, xti=2.0)
    assert junction.activation(85.0) > 100
    assert junction.activation(-40.0) < 1e-3


def test_known_gidl_current():
    # 1e-9 * 1.6^3 * exp(-16 / 1.6) = 1.85958e-13 A
    assert leakage.Gidl(1e-9, 3.0, 16.0).current(1.6) == close(1.85958e-13, rel=1e-4)
    assert leakage.Gidl(1e-9, 3.0, 16.0).current(-0.2) == 0.0


# the netlist reader

def test_reader_sums_each_net_and_kind():
    devices = leakage.read_subckt(CASES / "model_netlist.spice", "array")
    assert [fet.name for fet in devices] == ["X1", "X2", "X3"]
    nets = leakage.diffusions(devices)
    node = nets[("xr0c0_q", leakage.NFET)]
    # pull-down drain 0.09575 um2, 0.965 um plus access source 0.09575 um2, 0.965 um; gate edges 0.64 + 0.42 um
    assert (node.area, node.perimeter, node.edge) == close((0.1915, 1.93, 1.06))
    assert node.side == close(0.87)
    assert (nets[("sl0", leakage.NFET)].area, nets[("sl0", leakage.NFET)].perimeter) == close((0.21875, 2.15))
    assert (nets[("BL", leakage.NFET)].area, nets[("BL", leakage.NFET)].perimeter) == close((0.0588, 0.7))
    pull_up = nets[("xr0c0_q", leakage.PFET)]
    assert (pull_up.area, pull_up.perimeter, pull_up.edge) == close((0.1113, 1.37, 0.42))
    assert ("other", leakage.NFET) not in nets


@pytest.mark.parametrize("case", ["model_garbled.spice", "model_no_area.spice", "no_such_netlist.spice"])
def test_reader_refuses_a_bad_netlist(case):
    with pytest.raises(leakage.ModelError):
        leakage.read_subckt(CASES / case, "array")


def test_reader_refuses_a_missing_subcircuit():
    with pytest.raises(leakage.ModelError, match="no subcircuit"):
        leakage.read_subckt(CASES / "model_netlist.spice", "array_row")


# the balance at a source line

def test_line_balance_by_hand():
    # asleep, the off device brings I0 exp(-V/VT) into the line and the switch takes I1 (1 - exp(-V/VT));
    # with I0 = I1 = 2 pA, exp(-V/VT) = 1/2, so V = VT ln 2 = 17.809 mV at 25 C and 1 pA leaves by VSS
    devices = leakage.read_subckt(CASES / "model_line.spice", "array")
    parameters = leakage.Parameters({NFET_CELL: device(2e-12), NFET_SWITCH: device(2e-12)}, no_junctions())
    awake, asleep = leakage.array_current(devices, parameters, 1.8, 25.0)
    assert asleep.lines["sl0"] == close(0.017809, rel=1e-4)
    assert asleep.current == close(1.0e-12, rel=1e-4)
    # awake the line sits at VSS and the whole 2 pA leaves by the pin
    assert awake.current == close(2.0e-12, rel=1e-4)


def test_unequal_sources_settle_in_order():
    # I0 = 3 pA against I1 = 1 pA: exp(-V/VT) = 1/4, so V = VT ln 4 = 35.618 mV
    devices = leakage.read_subckt(CASES / "model_line.spice", "array")
    parameters = leakage.Parameters({NFET_CELL: device(3e-12), NFET_SWITCH: device(1e-12)}, no_junctions())
    _, asleep = leakage.array_current(devices, parameters, 1.8, 25.0)
    assert asleep.lines["sl0"] == close(0.035618, rel=1e-4)
    parameters = leakage.Parameters({NFET_CELL: device(1e-12), NFET_SWITCH: device(3e-12)}, no_junctions())
    _, asleep = leakage.array_current(devices, parameters, 1.8, 25.0)
    # I0 = 1 pA against I1 = 3 pA: exp(-V/VT) = 3/4, V = VT ln(4/3) = 7.391 mV
    assert asleep.lines["sl0"] == close(0.0073913, rel=1e-4)


def test_pull_up_gidl_enters_the_line_and_leaves_by_vss():
    # awake the pull-up's drain is at VSS: GIDL 1e-9 * 1.8^3 * exp(-16 / 1.8) = 5.832e-9 * 1.37914e-4
    # = 8.0431e-13 A, and its channel 1e-16 A (Vsd = 1.8 V), both out of the VSS pin
    devices = leakage.read_subckt(CASES / "model_pullup.spice", "array")
    parameters = leakage.Parameters({PFET_PULL_UP: device(1e-16), NFET_SWITCH: device(1e-10)}, no_junctions(),
                                    {PFET_PULL_UP: leakage.Gidl(1e-9, 3.0, 16.0)})
    awake, asleep = leakage.array_current(devices, parameters, 1.8, 25.0)
    assert awake.current == close(8.0441e-13, rel=1e-4)
    assert 0 < asleep.lines["sl0"] < 0.001
    assert asleep.current == close(awake.current, rel=0.01)


def test_line_junction_sinks_current():
    devices = leakage.read_subckt(CASES / "model_line.spice", "array")
    bare = leakage.Parameters({NFET_CELL: device(2e-12), NFET_SWITCH: device(2e-12)}, no_junctions())
    junctions = no_junctions()
    junctions[leakage.NFET] = leakage.Junction(js=0.0, jsw=0.0, jswg=1e-6, nj=1.0, temp_c=25.0)
    leaky = leakage.Parameters(bare.channels, junctions)
    _, first = leakage.array_current(devices, bare, 1.8, 25.0)
    _, second = leakage.array_current(devices, leaky, 1.8, 25.0)
    assert second.lines["sl0"] < first.lines["sl0"]
    assert second.current > first.current


def test_low_bitline_takes_the_access_current_out_of_the_array():
    # the node at 1 (qb of cell r0c0) sees its bitline at VSS across the off access device:
    # Vgs = 0 and Vds = 1.8 V give the full 2 pA, all of it leaving by the bitline, beside the
    # 1 pA of the line of test_line_balance_by_hand that leaves by VSS
    devices = leakage.read_subckt(CASES / "model_bitline.spice", "array")
    parameters = leakage.Parameters({NFET_CELL: device(2e-12), NFET_SWITCH: device(2e-12)}, no_junctions())
    awake, low = leakage.array_current(devices, parameters, 1.8, 25.0, bitline=leakage.LOW)
    assert low.current == close(3.0e-12, rel=1e-4)
    _, high = leakage.array_current(devices, parameters, 1.8, 25.0, bitline=leakage.HIGH)
    assert high.current == close(1.0e-12, rel=1e-4)
    assert awake.current == close(2.0e-12, rel=1e-4)


# the bench's readers

def array_output(asleep_lines):
    lines = ["awake current 2e-10", "asleep current 4.5e-11", "gmin current 4.51e-11"]
    lines += [f"awake {line} 0" for line in bench.LINES]
    lines += [f"asleep {line} {value}" for line, value in zip(bench.LINES, asleep_lines)]
    return "\n".join(lines)


def test_worst_line_difference_in_either_order():
    model = leakage.State(current=4.5e-11, lines={line: 0.2 for line in bench.LINES})
    for worst_line in (0, 16):
        values = [0.2] * len(bench.LINES)
        values[worst_line] = 0.23
        values[16 - worst_line] = 0.19
        result = bench.figures(model, model, bench.read_array(array_output(values)))
        assert result["sl_v_worst_difference_mv"] == close(30.0)


def test_error_is_against_the_transistors():
    model = leakage.State(current=5.4e-11, lines={line: 0.2 for line in bench.LINES})
    result = bench.figures(model, model, bench.read_array(array_output([0.2] * len(bench.LINES))))
    assert result["sleep_leakage_error_pct"] == close(20.0)
    assert result["gmin_shift_pct"] == close(0.2222, rel=1e-3)


def test_array_output_missing_a_line_fails():
    text = "\n".join(line for line in array_output([0.2] * 17).splitlines() if not line.startswith("asleep sl7"))
    with pytest.raises(bench.SimulationError, match="asleep sl7"):
        bench.read_array(text)


def test_array_output_garbled_fails():
    with pytest.raises(bench.SimulationError):
        bench.read_array(array_output([0.2] * 17).replace("asleep current 4.5e-11", "asleep current nan?"))


def test_missing_device_output_fails(tmp_path):
    with pytest.raises(WaveformError):
        bench.read_devices(tmp_path, 2, [NFET_CELL])
