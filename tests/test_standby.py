import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import march  # noqa: E402
import standby_devices as devices  # noqa: E402

SUPPLIES = {"VDD", "VSS"}
DECK_SUPPLIES = {"VDD_SEQ", "VDD_REG", "VDD_DEC", "VDD_COL", "VDD_CTL", "VDD_ARR", "0"}


# the deck's copy of the top cell

def instances(text):
    """Instance lines of a netlist, continuation lines joined, by instance name."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return {line.split()[0]: line.split() for line in lines if re.match(r"X[A-Z]", line)}


MACRO = ROOT / "benches" / "standby_macro.sp"


def test_decks_include_the_macro():
    for deck in ("standby.sp", "standby_clocked.sp"):
        text = (ROOT / "benches" / deck).read_text()
        assert "\n.include $ROOT/benches/standby_macro.sp\n" in text, deck
        assert not instances(text), deck


def test_deck_instances_follow_the_top_cell():
    top = instances((ROOT / "spice" / "sram16x16.sp").read_text())
    deck = instances(MACRO.read_text())
    assert set(top) == {"XSEQ", "XREG", "XCORE"}
    assert set(deck) == set(top)
    for name, words in top.items():
        copy = deck[name]
        assert len(copy) == len(words), name
        for position, (net, copied) in enumerate(zip(words, copy)):
            if net in SUPPLIES:
                assert copied in DECK_SUPPLIES, (name, position, copied)
            else:
                assert copied == net, (name, position, copied)


def test_each_group_has_its_own_supply():
    deck = instances(MACRO.read_text())
    used = [word for words in deck.values() for word in words if word.startswith("VDD_")]
    assert sorted(used) == sorted(DECK_SUPPLIES - {"0"})
    text = MACRO.read_text()
    for supply in DECK_SUPPLIES - {"0"}:
        assert f"\n{supply.lower()} {supply.lower()} 0 {{vdd}}\n" in text


def test_top_cell_change_is_caught(tmp_path):
    top = instances((ROOT / "spice" / "sram16x16.sp").read_text())
    deck = instances(MACRO.read_text())
    changed = dict(top)
    changed["XREG"] = top["XREG"][:1] + ["GCLK"] + top["XREG"][2:]
    assert any(changed[name] != [word if word not in DECK_SUPPLIES else "VDD"
                                 for word in deck[name]] for name in top)


# stimulus

def _writes_and_read(schedule):
    accesses = [(cycle.is_write, cycle.address) for cycle in schedule.cycles
                if cycle.is_read or cycle.is_write]
    assert accesses == [(True, 0), (True, 1), (False, 1)]
    assert schedule.cycles[schedule.reads()[0]].expect == march.checkerboard(1) == 0x5555


def _rises(schedule):
    return [march.edge_time(edge) for edge, cycle in enumerate(schedule.cycles) if cycle.clocked]


def _sleep_entry(schedule, before):
    # SLEEP rises after the given time, and the preset follows the switch-off edge
    params = schedule.params
    sleep = [cycle.sleep for cycle in schedule.cycles]
    drain = sleep.index(1)
    assert before < params["t_sleep_on"] < march.edge_time(drain)
    assert all(sleep[drain:])
    assert schedule.cycles[drain].clocked and schedule.cycles[drain + 1].clocked
    assert params["t_preset_on"] == pytest.approx(march.edge_time(drain + 1) + 1.0)
    assert params["t_preset_off"] == pytest.approx(params["t_preset_on"] + 2.0)

    # the deck presets the pairs from 5 to 7 ns after the source lines, with the clock stopped
    last_fall = march.edge_time(drain + 1) + march.HIGH_NS + march.RAMP_NS / 2
    later = [rise for rise in _rises(schedule) if rise > march.edge_time(drain + 1)]
    next_rise = min(later, default=schedule.params["t_stop"] + march.RAMP_NS)
    assert last_fall < params["t_preset_off"] + 5.0
    assert params["t_preset_off"] + 7.0 < next_rise - march.RAMP_NS / 2
    return drain


def test_standby_schedule():
    schedule = march.standby_schedule()
    params = schedule.params
    rises = _rises(schedule)
    _writes_and_read(schedule)
    stopped = march.STANDBY_STOPPED_CYCLES * march.PERIOD_NS
    assert stopped >= 10e3

    # each stopped window: 30 ns at the end of its stop, and the same window half the stop before
    for window in ("awake", "asleep"):
        start, stop = params[f"t_{window}_from"], params[f"t_{window}_to"]
        assert stop - start == pytest.approx(30.0)
        assert params[f"t_{window}_half_to"] == pytest.approx(stop - stopped / 2)
        assert params[f"t_{window}_half_from"] == pytest.approx(start - stopped / 2)
        before = max(rise for rise in rises if rise < stop)
        assert params[f"t_{window}_half_from"] - (before + march.HIGH_NS) >= stopped / 2 - 100.0
        assert stop - (before + march.HIGH_NS) >= stopped - 100.0
    after = min(rise for rise in rises if rise > params["t_awake_to"])
    assert after - params["t_awake_to"] == pytest.approx(march.STANDBY_WINDOW_GAP_NS)

    # the deck's meas reads each edge as ngspice prints it, to six digits
    for name, value in params.items():
        if name.startswith(("t_awake", "t_asleep")):
            assert float(f"{value * 1e-9:g}") == pytest.approx(value * 1e-9, abs=1e-15), name

    # SLEEP rises between the two stopped windows, and the run ends with the asleep window
    drain = _sleep_entry(schedule, params["t_awake_to"])
    assert params["t_preset_off"] < params["t_asleep_half_from"]
    assert not any(cycle.clocked for cycle in schedule.cycles[drain + 2:])
    assert params["t_stop"] == params["t_asleep_to"]
    assert "t_clocked_from" not in params


def test_standby_clocked_schedule():
    schedule = march.standby_clocked_schedule()
    params = schedule.params
    rises = _rises(schedule)
    _writes_and_read(schedule)
    _sleep_entry(schedule, max(rise for rise in rises if rise < params["t_sleep_on"]) - 10.0)

    # running clock: whole periods asleep, after two settling edges, to the end of the run
    span = params["t_clocked_to"] - params["t_clocked_from"]
    assert span == pytest.approx(march.STANDBY_CLOCKED_CYCLES * march.PERIOD_NS)
    inside = [rise for rise in rises if params["t_clocked_from"] <= rise < params["t_clocked_to"]]
    assert len(inside) == march.STANDBY_CLOCKED_CYCLES
    assert params["t_clocked_from"] - march.PERIOD_NS * march.STANDBY_SETTLE_CYCLES in rises
    assert params["t_clocked_from"] > params["t_preset_off"] + 7.0
    assert params["t_stop"] == params["t_clocked_to"]
    assert not any(key.startswith(("t_awake", "t_asleep")) for key in params)


@pytest.mark.parametrize("name", ["standby", "standby_clocked"])
def test_stopped_cycles_have_no_clock_pulse(name):
    schedule = march.SCHEDULES[name]()
    points = march.clock_points(schedule)
    pulses = len(points) - 2
    assert pulses == sum(cycle.clocked for cycle in schedule.cycles)
    assert pulses < schedule.edges
    times = [time for line in points for time, _ in line]
    assert times == sorted(times)
    assert times[-1] == schedule.params["t_stop"]


@pytest.mark.parametrize("name", ["standby", "standby_clocked"])
def test_committed_standby_stimulus_is_current(name):
    command = f"python3 scripts/march.py stim {name} build/benches/{name}_stim.sp"
    expected = march.stimulus_text(march.SCHEDULES[name](), command)
    assert (ROOT / "build" / "benches" / f"{name}_stim.sp").read_text() == expected


# device listing

def test_committed_listing_deck_is_current():
    source = "benches/standby.sp"
    expected = devices.listing_deck((ROOT / source).read_text(), source)
    assert (ROOT / "build" / "benches" / "standby_devices.sp").read_text() == expected
    assert expected.splitlines()[0].startswith("sram16x16 standby device listing, generated by")


def test_listing_deck_needs_its_switch():
    with pytest.raises(devices.ListingError):
        devices.listing_deck("sram16x16 standby\n.end\n", "deck.sp")
    with pytest.raises(devices.ListingError):
        devices.listing_deck("other\n.param device_listing=0\n", "deck.sp")


CELLS = """* inverter
.subckt inv A Y VDD VSS
xp Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.65
+ l=0.15
.ends
"""

# three inverters, two on one group
TOP = """.subckt pair A Y VDD VSS
x1 A MID VDD VSS inv
x2 MID Y VDD VSS inv
.ends
XSEQ IN OUT VDD_SEQ 0 pair
XREG OUT Z VDD_REG 0 inv
"""

NETLIST = CELLS + TOP

NAMES = {
    "xseq.x1.xp": "pfet_01v8_hvt", "xseq.x1.xn": "nfet_01v8",
    "xseq.x2.xp": "pfet_01v8_hvt", "xseq.x2.xn": "nfet_01v8",
    "xreg.xp": "pfet_01v8_hvt", "xreg.xn": "nfet_01v8",
}


def raw_text(currents, states, points=2):
    names = [f"i(@m.{path}.msky130_fd_pr__{model}[id])" for path, model in NAMES.items()
             if path in currents]
    names += [f"v({node})" for node in states]
    values = [currents[path] for path in NAMES if path in currents] + list(states.values())
    out = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
           f"No. Variables: {len(names) + 1}", f"No. Points: {points}", "Variables:",
           "\t0\ttime\ttime"]
    out += [f"\t{index}\t{name}\tcurrent" for index, name in enumerate(names, start=1)]
    out.append("Values:")
    for point in range(points):
        scale = 1.0 if point == points - 1 else 0.5
        out.append(f" {point}\t{1e-9 * (point + 1):.6e}")
        out += [f"\t{value * scale:.12e}" for value in values]
    return "\n".join(out) + "\n"


# the chain's input low, so MID and Z are high and OUT low; an on PMOS sits just below its supply
LEVELS = {"in": 0.0, "xseq.mid": 1.79999, "out": 1e-6, "z": 1.79999}
AWAKE = {"swon_in": 1.8, "xcore.swon": 1.8, "ready": 1.8, **LEVELS}
ASLEEP = {"swon_in": 0.0, "xcore.swon": 0.001, "ready": 0.0, **LEVELS}

# the first inverter's input low: its PMOS is on and supplies its NMOS's leak; ngspice gives
# id as the channel current in its conducting sense, the same sign whichever terminal is named
# the drain (a pfet_01v8 at 1.8 V, gate low, read +183 uA with its drain and source either way)
CURRENTS = {
    "xseq.x1.xp": 3e-12, "xseq.x1.xn": 3e-12,
    "xseq.x2.xp": 5e-12, "xseq.x2.xn": 5e-12,
    "xreg.xp": 2e-9, "xreg.xn": 2e-9,
}


def netlist_devices():
    return devices.flatten(*devices.read_netlist([NETLIST]))


def test_flatten_maps_nets_and_cells():
    found = netlist_devices()
    assert set(found) == set(NAMES)
    assert found["xseq.x2.xp"].source == "vdd_seq"
    assert found["xseq.x2.xp"].gate == "xseq.mid"
    assert found["xseq.x1.xn"].source == "0"
    assert found["xreg.xp"].drain == "z"
    assert found["xreg.xp"].source == "vdd_reg"
    assert found["xreg.xn"].model == "nfet_01v8"
    assert {device.cell for device in found.values()} == {"inv"}


def test_flatten_takes_the_kit_cells_special_devices():
    # the kit's flip-flops hold sky130_fd_pr__special_nfet_01v8 devices
    text = NETLIST.replace("xn Y A VSS VSS sky130_fd_pr__nfet_01v8",
                           "xn Y A VSS VSS sky130_fd_pr__special_nfet_01v8")
    found = devices.flatten(*devices.read_netlist([text]))
    assert found["xreg.xn"].model == "special_nfet_01v8"
    with pytest.raises(devices.ListingError, match="unknown subcircuit"):
        devices.flatten(*devices.read_netlist([text.replace("special_nfet", "odd_nfet")]))


def test_listing_known_answer(tmp_path):
    path = tmp_path / "devices_awake.raw"
    path.write_text(raw_text(CURRENTS, {**AWAKE}))
    rows = devices.listing(netlist_devices(), devices.read_raw(path), "awake", 1.8)
    assert [row.device.path for row in rows[:3]] == ["xreg.xp", "xseq.x2.xp", "xseq.x1.xp"]
    assert rows[0].supply_a == pytest.approx(2e-9)
    assert rows[1].supply_a == pytest.approx(5e-12)
    # NMOS currents are listed, never counted twice
    assert all(row.supply_a is None for row in rows[3:])
    total = sum(row.supply_a for row in rows if row.supply_a is not None)
    assert total == pytest.approx(2.008e-9)
    cells = devices.summary(rows)
    assert cells[0][0] == "inv" and cells[0][1] == pytest.approx(2.008e-9)
    text = devices.format_summary(rows, "title")
    assert "reg" in text and "2.0000" in text and "seq" in text and "0.0080" in text


@pytest.mark.parametrize("larger", ["xseq.x1.xp", "xseq.x2.xp"])
def test_listing_sorts_either_order(tmp_path, larger):
    currents = dict(CURRENTS)
    currents[larger] = 9e-9
    path = tmp_path / "devices_awake.raw"
    path.write_text(raw_text(currents, AWAKE))
    rows = devices.listing(netlist_devices(), devices.read_raw(path), "awake", 1.8)
    assert rows[0].device.path == larger
    assert rows[0].supply_a == pytest.approx(9e-9)
    largest = devices.summary(rows)[0][3]
    assert largest[0].device.path == larger


@pytest.mark.parametrize("sign", [1, -1])
def test_reverse_current_counts_negative(tmp_path, sign):
    # Z pushed above the supply: the PMOS returns current to it, whatever sign id has
    currents = dict(CURRENTS)
    currents["xreg.xp"] = sign * 2e-9
    path = tmp_path / "devices_awake.raw"
    path.write_text(raw_text(currents, {**AWAKE, "z": 1.85}))
    rows = devices.listing(netlist_devices(), devices.read_raw(path), "awake", 1.8)
    row = next(row for row in rows if row.device.path == "xreg.xp")
    assert row.supply_a == pytest.approx(-2e-9)


@pytest.mark.parametrize("level, sign", [(1.7999996, 1), (1.8000004, -1)])
def test_direction_follows_the_terminals_to_the_microvolt(tmp_path, level, sign):
    # an on device with its load a hair below its supply feeds it, a hair above returns to it
    path = tmp_path / "devices_awake.raw"
    path.write_text(raw_text(CURRENTS, {**AWAKE, "z": level}))
    rows = devices.listing(netlist_devices(), devices.read_raw(path), "awake", 1.8)
    row = next(row for row in rows if row.device.path == "xreg.xp")
    assert row.supply_a == pytest.approx(sign * 2e-9)


def test_drawn_current_ignores_the_sign_of_id(tmp_path):
    currents = {path: -value for path, value in CURRENTS.items()}
    path = tmp_path / "devices_awake.raw"
    path.write_text(raw_text(currents, AWAKE))
    rows = devices.listing(netlist_devices(), devices.read_raw(path), "awake", 1.8)
    assert rows[0].device.path == "xreg.xp"
    assert rows[0].supply_a == pytest.approx(2e-9)


def test_listing_needs_the_terminal_levels(tmp_path):
    states = {key: value for key, value in AWAKE.items() if key != "out"}
    path = tmp_path / "devices_awake.raw"
    path.write_text(raw_text(CURRENTS, states))
    with pytest.raises(devices.ListingError, match="net out has no voltage"):
        devices.listing(netlist_devices(), devices.read_raw(path), "awake", 1.8)


def test_listing_refuses_the_wrong_state(tmp_path):
    path = tmp_path / "devices_asleep.raw"
    path.write_text(raw_text(CURRENTS, AWAKE))
    with pytest.raises(devices.ListingError, match="asleep"):
        devices.listing(netlist_devices(), devices.read_raw(path), "asleep", 1.8)
    path.write_text(raw_text(CURRENTS, {"swon_in": 1.8, "ready": 1.8}))
    with pytest.raises(devices.ListingError, match="xcore.swon"):
        devices.listing(netlist_devices(), devices.read_raw(path), "awake", 1.8)


def test_listing_needs_every_device(tmp_path):
    currents = dict(CURRENTS)
    del currents["xseq.x2.xn"]
    path = tmp_path / "devices_awake.raw"
    path.write_text(raw_text(currents, AWAKE))
    with pytest.raises(devices.ListingError, match="no current"):
        devices.listing(netlist_devices(), devices.read_raw(path), "awake", 1.8)


def test_listing_refuses_an_unknown_device(tmp_path):
    path = tmp_path / "devices_awake.raw"
    path.write_text(raw_text(CURRENTS, AWAKE).replace("xreg.xp", "xreg.xq"))
    with pytest.raises(devices.ListingError, match="not in the netlist"):
        devices.listing(netlist_devices(), devices.read_raw(path), "awake", 1.8)


@pytest.mark.parametrize("damage", ["missing", "empty", "garbled", "short"])
def test_bad_raw_file_fails(tmp_path, damage):
    path = tmp_path / "devices_awake.raw"
    text = raw_text(CURRENTS, AWAKE)
    if damage == "empty":
        path.write_text("")
    elif damage == "garbled":
        path.write_text(text[:-20] + "\tnan?x\n")
    elif damage == "short":
        path.write_text(text.rsplit("\n", 3)[0] + "\n")
    elif damage != "missing":
        path.write_text(text)
    with pytest.raises(devices.ListingError):
        devices.read_raw(path)


@pytest.mark.parametrize("netlist", [
    NETLIST.replace(".ends\n.subckt pair", ".subckt pair"),
    NETLIST.replace("x2 MID Y VDD VSS inv", "x2 MID Y VDD inv"),
    NETLIST.replace("XREG OUT Z VDD_REG 0 inv", "XREG OUT Z VDD_REG 0 nand"),
    NETLIST.replace("xn Y A VSS VSS sky130", "xn Y A VSS sky130"),
])
def test_bad_netlist_fails(netlist):
    with pytest.raises(devices.ListingError):
        devices.flatten(*devices.read_netlist([netlist]))


def test_command_line_writes_the_listing(tmp_path, monkeypatch):
    run = tmp_path / "run"
    run.mkdir()
    (run / "run.sp").write_text("* run at ff_hot\n.include cells.spice\n" + TOP)
    (run / "cells.spice").write_text(CELLS)
    (run / "devices_awake.raw").write_text(raw_text(CURRENTS, AWAKE))
    (run / "devices_asleep.raw").write_text(raw_text(CURRENTS, ASLEEP))
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    monkeypatch.setenv("SIGNOFF_CORNER", "ff_hot")
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    out = tmp_path / "out"
    assert devices.main(["list", "--out", str(out)]) == 0
    listing = (out / "devices_ff_hot_85C_awake.txt").read_text().splitlines()
    assert "xreg.xp" in listing[3]
    assert (out / "devices_ff_hot_85C_asleep_summary.txt").is_file()

    (run / "devices_asleep.raw").unlink()
    assert devices.main(["list", "--out", str(out)]) == 1


# presets

LINES = [f"sl{row}" for row in range(16)] + ["rsl"]


def test_every_source_line_is_sampled_and_preset():
    text = MACRO.read_text()
    for line in LINES:
        net = f"xcore.xarray.{line}"
        assert f"\nssample_{line} held_{line} {net} psample 0 preset\n" in text, line
        assert f"\nepre_{line} pre_{line} 0 held_{line} 0 1\n" in text, line
        assert f"\nspre_{line} {net} pre_{line} pctl 0 preset\n" in text, line
    assert "alter" not in "".join(
        line for line in text.splitlines() if not line.startswith("*"))
    for deck in ("standby.sp", "standby_clocked.sp"):
        body = (ROOT / "benches" / deck).read_text()
        assert "\nalter " not in body and "\n  alter " not in body, deck
