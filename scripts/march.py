#!/usr/bin/env python3
"""Stimulus and checks for the sram16x16 transistor benches."""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waveform import WaveformError, crossings, read_wrdata  # noqa: E402

WORDS = 16
BITS = 16
MASK = (1 << BITS) - 1

PERIOD_NS = 10.0
FIRST_EDGE_NS = 5.0
HIGH_NS = 5.0
RAMP_NS = 0.125
DATA_LEAD_NS = 5.0
# RST_N is sampled at both edges, so it changes midway between a falling edge and the next rise
RESET_LEAD_NS = 2.5
SLEEP_SETUP_NS = 1.0
SAMPLE_BEFORE_EDGE_NS = 0.2
EDGE_SEARCH_NS = 2.5
SERIES_OHMS = 100

RESET_EDGES = 2
RESET_WORDS = 6
RESET_LAST_WRITE = 0x1234
RESET_IGNORED_WRITE = 0xBEEF
GATE_WORD = 0x5A3C
GATE_SLEEP_CYCLES = 3
SLEEP_CYCLES = 20
WAKE_REFERENCE_EDGE = 3
POWER_ALTERNATING_CYCLES = 20
POWER_SETTLE_CYCLES = 2
PRESET_DELAY_NS = 1.0
PRESET_WIDTH_NS = 2.0
STANDBY_WORDS = 2
STANDBY_SETTLE_CYCLES = 2
STANDBY_STOPPED_CYCLES = 10000
STANDBY_PRESET_CYCLES = 1
STANDBY_WINDOW_NS = 30.0
# ngspice prints a time to six digits, so every window edge falls on a whole nanosecond
STANDBY_WINDOW_GAP_NS = 1.0
STANDBY_CLOCKED_CYCLES = 10

INPUTS = (
    ["clk", "rst_n", "ce", "we"]
    + [f"a{bit}" for bit in range(4)]
    + [f"d{bit}" for bit in range(BITS)]
    + ["sleep"]
)


def edge_time(edge):
    return FIRST_EDGE_NS + PERIOD_NS * edge


def checkerboard(word):
    return sum(((word + bit) % 2) << bit for bit in range(BITS))


def bits_of(value):
    return [(value >> bit) & 1 for bit in range(BITS)]


# schedule

@dataclass
class Cycle:
    rst_n: int = 1
    ce: int = 0
    we: int = 0
    address: int | None = None
    data: int | None = None
    sleep: int = 0
    counted: bool = False
    expect: int | None = None
    clocked: bool = True
    group: str = ""

    @property
    def is_read(self):
        return self.rst_n == 1 and self.ce == 1 and self.we == 0

    @property
    def is_write(self):
        return self.rst_n == 1 and self.ce == 1 and self.we == 1


@dataclass
class Schedule:
    name: str
    wake_count: int
    cycles: list
    params: dict
    high_ns: float = HIGH_NS

    @property
    def edges(self):
        return len(self.cycles)

    def reads(self, counted_only=False):
        return [
            edge for edge, cycle in enumerate(self.cycles)
            if cycle.is_read and (cycle.counted or not counted_only)
        ]

    def next_read(self, edge):
        for later in range(edge + 1, self.edges):
            if self.cycles[later].is_read:
                return later
        return None


class _Builder:
    def __init__(self, wake_count, high_ns=HIGH_NS):
        if wake_count < 1:
            raise ValueError("wake count must be at least 1")
        if not RAMP_NS < high_ns < PERIOD_NS - RAMP_NS:
            raise ValueError(f"clock high time {high_ns} ns is outside the period")
        self.wake_count = wake_count
        self.high_ns = high_ns
        self.cycles = []
        self.memory = [None] * WORDS

    @property
    def next_edge(self):
        return len(self.cycles)

    def reset_and_wake(self):
        for _ in range(RESET_EDGES):
            self.cycles.append(Cycle(rst_n=0, address=0, data=0))
        self.idle(self.wake_count)

    def idle(self, count=1, sleep=0):
        for _ in range(count):
            self.cycles.append(Cycle(sleep=sleep))

    def stop(self, count, sleep=0):
        """Cycles with CLK held low and every input steady."""
        for _ in range(count):
            self.cycles.append(Cycle(sleep=sleep, clocked=False))

    def write(self, address, data):
        self.memory[address] = data
        self.cycles.append(Cycle(ce=1, we=1, address=address, data=data))

    def read(self, address, counted=False, group=""):
        self.cycles.append(
            Cycle(ce=1, we=0, address=address, counted=counted,
                  expect=self.memory[address], group=group)
        )

    def finish(self, name, params, sleep=0):
        # one idle cycle, then the run stops a cycle after its last edge
        self.idle(sleep=sleep)
        params["t_stop"] = edge_time(self.next_edge)
        return Schedule(name, self.wake_count, self.cycles, params, self.high_ns)


def march_schedule(wake_count=1, high_ns=HIGH_NS):
    build = _Builder(wake_count, high_ns)
    build.reset_and_wake()
    for word in range(WORDS):
        build.write(word, checkerboard(word))
    build.read(WORDS - 1)

    # SLEEP sampled high at the drain edge, switches open after the next one
    drain_edge = build.next_edge
    switch_off_edge = drain_edge + 1
    wake_edge = switch_off_edge + SLEEP_CYCLES
    build.idle(wake_edge - drain_edge, sleep=1)
    build.idle(wake_count)

    for word in range(WORDS):
        build.read(word, counted=True)
        build.write(word, ~checkerboard(word) & MASK)
    for word in reversed(range(WORDS)):
        build.read(word, counted=True)

    # The deck moves SLEEP's fall to the worst phase of its supply and temperature, a lead
    # before t_wake_read, the edge that a wake count of 1 reads at.
    params = {
        "t_preset_on": edge_time(switch_off_edge) + PRESET_DELAY_NS,
        "t_preset_off": edge_time(switch_off_edge) + PRESET_DELAY_NS + PRESET_WIDTH_NS,
        "t_sleep_on": edge_time(drain_edge) - SLEEP_SETUP_NS,
        "t_wake_request": edge_time(wake_edge) - SLEEP_SETUP_NS,
        "t_wake_read": edge_time(wake_edge + 1),
    }
    return build.finish("march", params)


def power_word(word):
    return (0x1111 * word) ^ 0xA5C3


def power_schedule(wake_count=1, high_ns=HIGH_NS):
    build = _Builder(wake_count, high_ns)
    build.reset_and_wake()

    # the deck presets every word to power_word instead of writing it (build/benches/power_states.sp)
    build.memory = power_memory()

    # reads walk the array in steps of 5, each write inverts the word 8 ahead
    start_edge = build.next_edge
    for pair in range(POWER_ALTERNATING_CYCLES // 2):
        address = (5 * pair + 3) % WORDS
        build.read(address)
        target = (address + 8) % WORDS
        build.write(target, ~build.memory[target] & MASK)
    stop_edge = build.next_edge

    params = {
        "t_cells": edge_time(start_edge) - SAMPLE_BEFORE_EDGE_NS,
        "t_window_start": edge_time(start_edge + POWER_SETTLE_CYCLES),
        "t_window_stop": edge_time(stop_edge),
    }
    return build.finish("power", params)


def power_memory():
    return [power_word(word) for word in range(WORDS)]


def penalty_schedule(wake_count=1, high_ns=HIGH_NS):
    build = _Builder(wake_count, high_ns)
    build.reset_and_wake()
    build.write(0, checkerboard(0))
    build.write(1, checkerboard(1))

    # Q is unknown before the first read, so the first two reads are not timed
    for index in range(6):
        build.read(index % 2, counted=index >= 2)
    return build.finish("penalty", {})


def _reset_after_write(build, group):
    for word in range(RESET_WORDS):
        build.write(word, checkerboard(word))
    build.write(3, RESET_LAST_WRITE)

    # at the reset edge the access must be ignored, so the memory keeps word 5
    build.cycles.append(Cycle(rst_n=0, ce=1, we=1, address=5, data=RESET_IGNORED_WRITE))
    for _ in range(RESET_EDGES - 1):
        build.cycles.append(Cycle(rst_n=0, address=0, data=0))
    build.idle(build.wake_count)
    for word in range(RESET_WORDS):
        build.read(word, counted=True, group=group)


def _accesses_taking_sleep(build, group):
    # READY falls after each of these edges, so the access must finish on that edge's high phase
    build.write(1, GATE_WORD)
    build.cycles[-1].sleep = 1
    build.idle(GATE_SLEEP_CYCLES, sleep=1)
    build.idle(build.wake_count)
    build.read(0, counted=True, group=group)
    build.cycles[-1].sleep = 1
    build.idle(GATE_SLEEP_CYCLES, sleep=1)
    build.idle(build.wake_count)

    build.read(1, counted=True, group=group)
    build.read(0, counted=True, group=group)


def reset_schedule(wake_count=1, high_ns=HIGH_NS):
    """A write, then reset at the next edge with a write presented that must be ignored."""
    build = _Builder(wake_count, high_ns)
    build.reset_and_wake()
    _reset_after_write(build, "reset")
    return build.finish("reset", {})


def reset_gate_schedule(wake_count=1, high_ns=HIGH_NS):
    """The reset schedule, then a write and a read each presented at the edge that takes SLEEP."""
    build = _Builder(wake_count, high_ns)
    build.reset_and_wake()
    _reset_after_write(build, "reset")

    # words 0 and 1 keep the checkerboard written before the reset
    _accesses_taking_sleep(build, "gate")
    return build.finish("reset_gate", {})


def clock_schedule(wake_count=1, high_ns=HIGH_NS):
    """Writes and reads back to back in each order, every counted read flipping every bit."""
    build = _Builder(wake_count, high_ns)
    build.reset_and_wake()
    build.write(0, checkerboard(0))
    build.write(1, checkerboard(1))
    build.read(0)
    build.read(1, counted=True)
    build.write(0, checkerboard(1))
    build.write(1, checkerboard(0))
    build.read(1, counted=True)
    build.read(0, counted=True)
    return build.finish("clock", {})


def wake_schedule(wake_count=1, high_ns=HIGH_NS):
    """Reset into sleep, then a read of word 0 at every edge; the deck drops SLEEP."""
    build = _Builder(wake_count, high_ns)
    for _ in range(RESET_EDGES):
        build.cycles.append(Cycle(rst_n=0, ce=1, address=0, data=0, sleep=1))
    build.memory[0] = checkerboard(0)

    # SLEEP falls from the reference edge to just past the next rising edge, which wakes
    # the macro at the edge after at the latest
    last_read = WAKE_REFERENCE_EDGE + 2 + wake_count
    while build.next_edge <= last_read:
        build.read(0)
        build.cycles[-1].sleep = 1

    params = {
        "t_preset_on": edge_time(RESET_EDGES - 1) + PRESET_DELAY_NS,
        "t_preset_off": edge_time(RESET_EDGES - 1) + PRESET_DELAY_NS + PRESET_WIDTH_NS,
        "t_sweep_start": edge_time(WAKE_REFERENCE_EDGE),
        "t_rise_edge": edge_time(WAKE_REFERENCE_EDGE + 1),
        "t_fall_edge": edge_time(WAKE_REFERENCE_EDGE) + high_ns,
        "t_stop": edge_time(build.next_edge),
    }
    return Schedule("wake", wake_count, build.cycles, params, build.high_ns)


def _standby_access(build):
    """Reset, wake, writes of words 0 and 1, a read of word 1, then the idle edges that end it."""
    build.reset_and_wake()
    for word in range(STANDBY_WORDS):
        build.write(word, checkerboard(word))
    build.read(STANDBY_WORDS - 1)

    # the idle edges end the read (SAE is held until the next rising edge)
    build.idle(STANDBY_SETTLE_CYCLES)


def _sleep_entry(build):
    """One idle edge, SLEEP sampled high at the drain edge, switches open at the next."""
    build.idle()
    drain_edge = build.next_edge
    switch_off_edge = drain_edge + 1
    build.idle(2, sleep=1)
    return {
        "t_sleep_on": edge_time(drain_edge) - SLEEP_SETUP_NS,
        "t_preset_on": edge_time(switch_off_edge) + PRESET_DELAY_NS,
        "t_preset_off": edge_time(switch_off_edge) + PRESET_DELAY_NS + PRESET_WIDTH_NS,
    }


def standby_schedule(wake_count=1, high_ns=HIGH_NS):
    """Writes and a read, the clock stopped awake, sleep, then the clock stopped asleep."""
    build = _Builder(wake_count, high_ns)
    _standby_access(build)
    stopped_ns = STANDBY_STOPPED_CYCLES * PERIOD_NS
    params = {}

    # each window ends 1 ns before the edge that restarts the clock, the asleep one at the end of
    # the run, and its early copy half the stopped time before
    awake_restart = build.next_edge + STANDBY_STOPPED_CYCLES
    build.stop(STANDBY_STOPPED_CYCLES)
    params.update(_sleep_entry(build))
    asleep_restart = build.next_edge + STANDBY_STOPPED_CYCLES
    build.stop(STANDBY_STOPPED_CYCLES, sleep=1)
    for window, restart in (("awake", awake_restart), ("asleep", asleep_restart)):
        to = edge_time(restart) - STANDBY_WINDOW_GAP_NS
        params[f"t_{window}_from"] = to - STANDBY_WINDOW_NS
        params[f"t_{window}_to"] = to
        params[f"t_{window}_half_from"] = to - stopped_ns / 2 - STANDBY_WINDOW_NS
        params[f"t_{window}_half_to"] = to - stopped_ns / 2
    params["t_stop"] = params["t_asleep_to"]
    return Schedule("standby", wake_count, build.cycles, params, high_ns)


def standby_clocked_schedule(wake_count=1, high_ns=HIGH_NS):
    """Writes and a read, sleep, a short stop for the presets, then the clock running asleep."""
    build = _Builder(wake_count, high_ns)
    _standby_access(build)
    params = _sleep_entry(build)
    build.stop(STANDBY_PRESET_CYCLES, sleep=1)
    restart = build.next_edge

    # averaged over whole cycles, after the first edges
    build.idle(STANDBY_SETTLE_CYCLES + STANDBY_CLOCKED_CYCLES, sleep=1)
    params["t_clocked_from"] = edge_time(restart + STANDBY_SETTLE_CYCLES)
    params["t_clocked_to"] = edge_time(build.next_edge)
    params["t_stop"] = params["t_clocked_to"]
    return Schedule("standby_clocked", wake_count, build.cycles, params, high_ns)


SCHEDULES = {
    "march": march_schedule,
    "standby": standby_schedule,
    "standby_clocked": standby_clocked_schedule,
    "clock": clock_schedule,
    "wake": wake_schedule,
    "power": power_schedule,
    "penalty": penalty_schedule,
    "reset": reset_schedule,
    "reset_gate": reset_gate_schedule,
}


# stimulus

def _format_ns(value):
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return f"{text}n"


def _level(bit):
    return "{vdd}" if bit else "0"


def input_levels(schedule):
    """Per-edge logic level of every input except the clock."""
    levels = {name: [] for name in INPUTS if name != "clk"}
    address = data = we = 0
    for cycle in schedule.cycles:
        address = cycle.address if cycle.address is not None else address
        data = cycle.data if cycle.data is not None else data
        we = cycle.we if cycle.ce else we
        levels["rst_n"].append(cycle.rst_n)
        levels["ce"].append(cycle.ce)
        levels["we"].append(we)
        levels["sleep"].append(cycle.sleep)
        for bit in range(4):
            levels[f"a{bit}"].append((address >> bit) & 1)
        for bit in range(BITS):
            levels[f"d{bit}"].append((data >> bit) & 1)
    return levels


def clock_points(schedule, high_param=None):
    """Corners of the clock; with high_param, each fall is an expression of that parameter (ns)."""
    half = RAMP_NS / 2
    lines = [[(0.0, 0)]]
    for edge in range(schedule.edges):
        if not schedule.cycles[edge].clocked:
            continue
        rise = edge_time(edge)
        if high_param:
            falls = [f"{{({rise - half:g}+{high_param})*1n}}", f"{{({rise + half:g}+{high_param})*1n}}"]
        else:
            falls = [rise + schedule.high_ns - half, rise + schedule.high_ns + half]
        lines.append([(rise - half, 0), (rise + half, 1), (falls[0], 1), (falls[1], 0)])
    lines.append([(schedule.params["t_stop"], 0)])
    return lines


def input_points(levels, lead_ns, t_stop):
    half = RAMP_NS / 2
    lines = [[(0.0, levels[0])]]
    for edge in range(1, len(levels)):
        if levels[edge] != levels[edge - 1]:
            centre = edge_time(edge) - lead_ns
            lines.append([(centre - half, levels[edge - 1]),
                          (centre + half, levels[edge])])
    lines.append([(t_stop, levels[-1])])
    return lines


def _pwl_source(name, lines):
    text = [f"V{name} {name}_src 0 PWL("]
    for index, points in enumerate(lines):
        pairs = " ".join(f"{t if isinstance(t, str) else _format_ns(t)} {_level(bit)}"
                         for t, bit in points)
        closing = ")" if index == len(lines) - 1 else ""
        text.append(f"+ {pairs}{closing}")
    text.append(f"R{name} {name}_src {name} {SERIES_OHMS}")
    return text


def stimulus_text(schedule, command, high_param=None):
    t_stop = schedule.params["t_stop"]
    levels = input_levels(schedule)
    out = [f"* generated by scripts/march.py ({command}), do not edit"]
    high = "" if schedule.high_ns == HIGH_NS else f", clock high {schedule.high_ns:g} ns"
    clocked = sum(cycle.clocked for cycle in schedule.cycles)
    stopped = "" if clocked == schedule.edges else f" of {schedule.edges} cycles"
    out.append(f"* {schedule.name} schedule, wake count {schedule.wake_count}, "
               f"{clocked} clock edges{stopped}{high}")
    for name, value in schedule.params.items():
        out.append(f".param {name}={_format_ns(value)}")
    if high_param:
        out.append(f".param {high_param}={schedule.high_ns:g}")

    out.append("")
    out.extend(_pwl_source("clk", clock_points(schedule, high_param)))
    for name in INPUTS[1:]:
        lead = {"sleep": SLEEP_SETUP_NS, "rst_n": RESET_LEAD_NS}.get(name, DATA_LEAD_NS)
        out.append("")
        out.extend(_pwl_source(name, input_points(levels[name], lead, t_stop)))
    return "\n".join(out) + "\n"


# checks

class Figures:
    def __init__(self):
        self.values = {}
        self.notes = []

    def note(self, text):
        self.notes.append(text)

    def lines(self):
        out = []
        for name, value in self.values.items():
            if isinstance(value, int):
                out.append(f"{name} = {value}")
            else:
                out.append(f"{name} = {value:.4f}")
        out.extend(f"note: {text}" for text in self.notes)
        return out


def _sample(time, value, at):
    return float(np.interp(at, time, value))


def _cycle_end(edge):
    return edge_time(edge + 1) - SAMPLE_BEFORE_EDGE_NS


def _describe(schedule, edge):
    cycle = schedule.cycles[edge]
    return f"read of word {cycle.address} at edge {edge}"


def _clock_edge(time, clk, vdd, edge):
    nominal = edge_time(edge)
    found = crossings(time, clk, vdd / 2, +1,
                      nominal - EDGE_SEARCH_NS, nominal + EDGE_SEARCH_NS)
    return float(found[0]) if found.size else None


def access_times(time, clk, outputs, vdd, schedule, figures, label=""):
    """Clock to last output crossing for every counted read, or None."""
    worst = 0.0
    complete = True
    for edge in schedule.reads(counted_only=True):
        clock = _clock_edge(time, clk, vdd, edge)
        if clock is None:
            figures.note(f"no clk rise found near edge {edge}")
            complete = False
            continue
        expect = bits_of(schedule.cycles[edge].expect)
        for bit, value in enumerate(expect):
            direction = +1 if value else -1
            found = crossings(time, outputs[bit], vdd / 2, direction,
                              clock, edge_time(edge + 1))
            if not found.size:
                figures.note(f"{_describe(schedule, edge)}: {label}q{bit} "
                             f"does not cross towards {value} in its cycle")
                complete = False
                continue
            worst = max(worst, float(found[-1]) - clock)
    return worst if complete else None


def _covered_until(schedule, edge):
    """Last sample time needed to check the read at edge, holding included."""
    end = edge + 1
    while end < schedule.edges and not schedule.cycles[end].is_read:
        end += 1
    return _cycle_end(end - 1)


def check_bits(time, outputs, vdd, schedule, figures):
    correct = 0
    for edge in schedule.reads(counted_only=True):
        next_read = schedule.next_read(edge)
        last_cycle = (next_read if next_read is not None else schedule.edges) - 1
        sample_times = [_cycle_end(cycle) for cycle in range(edge, last_cycle + 1)]
        wrong = []
        for bit, value in enumerate(bits_of(schedule.cycles[edge].expect)):
            levels = [_sample(time, outputs[bit], at) for at in sample_times]
            if value:
                right = all(level > vdd / 2 for level in levels)
            else:
                right = all(level < vdd / 2 for level in levels)
            if right:
                correct += 1
            else:
                wrong.append(bit)
        if wrong:
            figures.note(f"{_describe(schedule, edge)}: wrong or not held on bit(s) "
                         + " ".join(str(bit) for bit in wrong))
    return correct


def sense_figures(time, sae, bitlines, vdd, schedule, figures):
    """Smallest bitline split at SAE rise, and shortest SAE pulse, over all reads."""
    smallest_split = None
    shortest_pulse = None
    split_ok = pulse_ok = True
    for edge in schedule.reads():
        rises = crossings(time, sae, vdd / 2, +1, edge_time(edge), edge_time(edge + 1))
        if not rises.size:
            figures.note(f"{_describe(schedule, edge)}: no sae rise in its cycle")
            split_ok = pulse_ok = False
            continue
        rise = float(rises[0])
        split = min(abs(_sample(time, bl, rise) - _sample(time, blb, rise))
                    for bl, blb in bitlines)
        smallest_split = split if smallest_split is None else min(smallest_split, split)

        falls = crossings(time, sae, vdd / 2, -1, rise)
        if not falls.size:
            figures.note(f"{_describe(schedule, edge)}: sae does not fall after its rise")
            pulse_ok = False
            continue
        width = float(falls[0]) - rise
        shortest_pulse = width if shortest_pulse is None else min(shortest_pulse, width)
    return (smallest_split if split_ok else None,
            shortest_pulse if pulse_ok else None)


def wordline_to_sae(time, sae, wordlines, vdd, schedule, figures):
    """Longest delay from the addressed wordline rising to SAE rising, over all reads."""
    longest = None
    for edge in schedule.reads():
        start, stop = edge_time(edge), edge_time(edge + 1)
        row = schedule.cycles[edge].address
        wordline = crossings(time, wordlines[row], vdd / 2, +1, start, stop)
        sense = crossings(time, sae, vdd / 2, +1, start, stop)
        if not wordline.size:
            figures.note(f"{_describe(schedule, edge)}: wl{row} does not rise in its cycle")
            return None
        if not sense.size:
            figures.note(f"{_describe(schedule, edge)}: no sae rise in its cycle")
            return None
        delay = float(sense[0]) - float(wordline[0])
        if delay <= 0:
            figures.note(f"{_describe(schedule, edge)}: sae rises before wl{row}")
            return None
        longest = delay if longest is None else max(longest, delay)
    return longest


def wordline_after_sae(time, sae, wordlines, vdd, schedule, figures):
    """Longest delay from SAE rising to the addressed wordline falling, over all reads."""
    longest = None
    for edge in schedule.reads():
        start, stop = edge_time(edge), edge_time(edge + 1)
        row = schedule.cycles[edge].address
        sense = crossings(time, sae, vdd / 2, +1, start, stop)
        if not sense.size:
            figures.note(f"{_describe(schedule, edge)}: no sae rise in its cycle")
            return None
        rise = crossings(time, wordlines[row], vdd / 2, +1, start, stop)
        if not rise.size:
            figures.note(f"{_describe(schedule, edge)}: wl{row} does not rise in its cycle")
            return None
        fall = crossings(time, wordlines[row], vdd / 2, -1, float(rise[0]), stop)
        if not fall.size:
            figures.note(f"{_describe(schedule, edge)}: wl{row} does not fall in its cycle")
            return None
        delay = float(fall[0]) - float(sense[0])
        if delay <= 0:
            figures.note(f"{_describe(schedule, edge)}: wl{row} falls before sae rises")
            return None
        longest = delay if longest is None else max(longest, delay)
    return longest


def settle_time(time, outputs, expect, vdd, start, stop, figures, what):
    """Last time before stop that any output is outside 10 % of its expected rail, or None."""
    settled = start
    inside = (time > start) & (time < stop)
    window_time = np.concatenate([[start], time[inside], [stop]])
    for bit, value in enumerate(bits_of(expect)):
        window = np.interp(window_time, time, outputs[bit])
        if value:
            good = window > 0.9 * vdd
            level = 0.9 * vdd
        else:
            good = window < 0.1 * vdd
            level = 0.1 * vdd
        if not good[-1]:
            figures.note(f"{what}: q{bit} is not within 10 % of its rail at {stop:.3f} ns")
            return None
        bad = np.nonzero(~good)[0]
        if not bad.size:
            continue
        last = bad[-1]
        t0, t1 = window_time[last], window_time[last + 1]
        v0, v1 = window[last], window[last + 1]
        settled = max(settled, t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return settled


def wake_time(time, clk, sleep, ready, outputs, vdd, schedule, figures):
    """SLEEP's fall through 50 % to every bit of the first counted read settled within 10 %."""
    edge = schedule.reads(counted_only=True)[0]
    first_read = _clock_edge(time, clk, vdd, edge)
    taking = _clock_edge(time, clk, vdd, edge - 1)
    if first_read is None or taking is None:
        figures.note(f"no clk rise found near edge {edge - 1} or {edge}")
        return None
    falls = crossings(time, sleep, vdd / 2, -1, schedule.params["t_sleep_on"], first_read)
    if not falls.size:
        figures.note(f"sleep does not fall before the first read after wake at {first_read:.3f} ns")
        return None
    start = float(falls[-1])

    # READY must rise after the edge ahead of the first read, or the request was taken
    # a sampling edge early and the wake is not timed at its worst phase
    rises = crossings(time, ready, vdd / 2, +1, start, first_read)
    if not rises.size:
        figures.note(f"ready does not rise between the wake request at {start:.3f} ns "
                     f"and the first read at {first_read:.3f} ns")
        return None
    if rises[-1] < taking:
        figures.note(f"ready rises at {rises[-1]:.3f} ns, before the clk edge at {taking:.3f} ns "
                     f"ahead of the first read, so the wake request at {start:.3f} ns "
                     "was taken a sampling edge early")
        return None

    settled = settle_time(time, outputs, schedule.cycles[edge].expect, vdd, start,
                          _cycle_end(edge), figures, _describe(schedule, edge))
    return None if settled is None else settled - start


def _coverage(data, schedule, figures, counted):
    """Counted reads whose checks lie inside the data, noting the rest."""
    start, end = data.time[0], data.time[-1]
    covered = []
    for edge in counted:
        first = edge_time(edge) - EDGE_SEARCH_NS
        if first >= start and _covered_until(schedule, edge) <= end:
            covered.append(edge)
    if len(covered) < len(counted):
        figures.note(f"data spans {start:.3f} to {end:.3f} ns, "
                     f"{len(counted) - len(covered)} of {len(counted)} "
                     "counted reads fall outside it")
    return covered


class _Data:
    def __init__(self, path, required):
        table = read_wrdata(path)
        table.require(required)
        self.table = table
        self.time = table.scale * 1e9
        if np.any(np.diff(self.time) < 0):
            raise WaveformError(f"{path}: time runs backwards")

    def column(self, name):
        return self.table.column(name)


def check_march(path, vdd, wake_count=1):
    schedule = march_schedule(wake_count)
    required = (["clk", "sleep", "ready", "sae"]
                + [f"q{bit}" for bit in range(BITS)]
                + [f"bl{bit}" for bit in range(BITS)]
                + [f"blb{bit}" for bit in range(BITS)]
                + [f"wl{row}" for row in range(WORDS)])
    data = _Data(path, required)
    time = data.time
    clk = data.column("clk")
    outputs = [data.column(f"q{bit}") for bit in range(BITS)]
    bitlines = [(data.column(f"bl{bit}"), data.column(f"blb{bit}")) for bit in range(BITS)]

    figures = Figures()
    counted = schedule.reads(counted_only=True)
    covered = _coverage(data, schedule, figures, counted)
    figures.values["bits_correct"] = check_bits(
        time, outputs, vdd, _only_reads(schedule, covered), figures)
    figures.values["reads_checked"] = len(covered)
    if len(covered) < len(counted):
        figures.note("timing figures are left out because the data is incomplete")
        return figures

    access = access_times(time, clk, outputs, vdd, schedule, figures)
    if access is not None:
        figures.values["t_access_ns"] = access
    split, pulse = sense_figures(time, data.column("sae"), bitlines, vdd, schedule, figures)
    if split is not None:
        figures.values["bl_split_mv"] = split * 1e3
    if pulse is not None:
        figures.values["sae_width_ns"] = pulse
    wordlines = [data.column(f"wl{row}") for row in range(WORDS)]
    delay = wordline_to_sae(time, data.column("sae"), wordlines, vdd, schedule, figures)
    if delay is not None:
        figures.values["wl_to_sae_ns"] = delay
    after = wordline_after_sae(time, data.column("sae"), wordlines, vdd, schedule, figures)
    if after is not None:
        figures.values["sae_to_wl_fall_ns"] = after
    wake = wake_time(time, clk, data.column("sleep"), data.column("ready"), outputs, vdd,
                     schedule, figures)
    if wake is not None:
        figures.values["t_wake_ns"] = wake
    return figures


def _read_figures(data, schedule, vdd, figures, group):
    """Bits right and reads checked over the counted reads of one group."""
    counted = [edge for edge in schedule.reads(counted_only=True)
               if schedule.cycles[edge].group == group]
    covered = _coverage(data, schedule, figures, counted)
    outputs = [data.column(f"q{bit}") for bit in range(BITS)]
    figures.values[f"{group}_bits_correct"] = check_bits(
        data.time, outputs, vdd, _only_reads(schedule, covered), figures)
    figures.values[f"{group}_reads_checked"] = len(covered)


def check_reset(path, vdd, wake_count=1):
    schedule = reset_schedule(wake_count)
    data = _Data(path, ["clk"] + [f"q{bit}" for bit in range(BITS)])
    figures = Figures()
    _read_figures(data, schedule, vdd, figures, "reset")
    return figures


def check_clock(path, vdd, wake_count=1):
    schedule = clock_schedule(wake_count)
    data = _Data(path, ["clk"] + [f"q{bit}" for bit in range(BITS)])
    figures = Figures()
    counted = schedule.reads(counted_only=True)
    covered = _coverage(data, schedule, figures, counted)
    outputs = [data.column(f"q{bit}") for bit in range(BITS)]
    figures.values["clock_bits_correct"] = check_bits(
        data.time, outputs, vdd, _only_reads(schedule, covered), figures)
    figures.values["clock_reads_checked"] = len(covered)
    if len(covered) == len(counted):
        access = access_times(data.time, data.column("clk"), outputs, vdd, schedule, figures)
        if access is not None:
            figures.values["t_access_ns"] = access
    return figures


def gated_windows(schedule):
    """For each edge that takes SLEEP, its access (or None) and the edges gated after it."""
    windows = []
    for edge, cycle in enumerate(schedule.cycles):
        if not cycle.sleep or (edge > 0 and schedule.cycles[edge - 1].sleep):
            continue
        end = edge + 1
        while end < schedule.edges and not schedule.cycles[end].ce:
            end += 1
        access = "rd" if cycle.is_read else "wr" if cycle.is_write else None
        windows.append((edge, access, list(range(edge + 1, end))))
    return windows


def check_reset_gate(path, vdd, wake_count=1):
    schedule = reset_gate_schedule(wake_count)
    required = (["gclk", "rd", "wr", "rd_req", "wr_req"]
                + [f"q{bit}" for bit in range(BITS)])
    data = _Data(path, required)
    time = data.time
    figures = Figures()
    _read_figures(data, schedule, vdd, figures, "reset")
    _read_figures(data, schedule, vdd, figures, "gate")
    if data.time[-1] < _cycle_end(schedule.edges - 1):
        figures.note("gate figures are left out because the data is incomplete")
        return figures

    gclk = data.column("gclk")
    cleared = 0
    rises = 0
    margin = None
    for edge, access, gated in gated_windows(schedule):
        found = crossings(time, gclk, vdd / 2, +1,
                          edge_time(gated[0]) - EDGE_SEARCH_NS, edge_time(gated[-1]) + EDGE_SEARCH_NS)
        rises += found.size
        if access is None:
            continue
        register = data.column(access)
        levels = [_sample(time, register, _cycle_end(cycle)) for cycle in [edge] + gated]
        if all(level < vdd / 2 for level in levels):
            cleared += 1
        else:
            figures.note(f"{access} is not cleared through the sleep after edge {edge}")
        clock = crossings(time, gclk, vdd / 2, +1,
                          edge_time(edge) - EDGE_SEARCH_NS, edge_time(edge) + EDGE_SEARCH_NS)
        request = crossings(time, data.column(f"{access}_req"), vdd / 2, -1,
                            edge_time(edge), edge_time(edge) + EDGE_SEARCH_NS)
        if not clock.size or not request.size:
            figures.note(f"no gclk rise or {access}_req fall found at edge {edge}")
            continue
        hold = float(request[0]) - float(clock[0])
        margin = hold if margin is None else min(margin, hold)
    figures.values["gate_accesses_cleared"] = cleared
    figures.values["gclk_rises_gated"] = rises
    if margin is not None:
        figures.values["gate_hold_margin_ns"] = margin
    return figures


def _only_reads(schedule, edges):
    """The schedule with every counted read outside edges uncounted."""
    keep = set(edges)
    cycles = [
        Cycle(**{**cycle.__dict__, "counted": cycle.counted and edge in keep})
        for edge, cycle in enumerate(schedule.cycles)
    ]
    return Schedule(schedule.name, schedule.wake_count, cycles, schedule.params)


def check_penalty(path, vdd, wake_count=1):
    schedule = penalty_schedule(wake_count)
    required = (["clk"] + [f"q{bit}" for bit in range(BITS)]
                + [f"tq{bit}" for bit in range(BITS)])
    data = _Data(path, required)
    time = data.time
    clk = data.column("clk")

    figures = Figures()
    counted = schedule.reads(counted_only=True)
    covered = _coverage(data, schedule, figures, counted)
    if len(covered) < len(counted):
        return figures

    macro = access_times(time, clk, [data.column(f"q{bit}") for bit in range(BITS)],
                         vdd, schedule, figures)
    tied = access_times(time, clk, [data.column(f"tq{bit}") for bit in range(BITS)],
                        vdd, schedule, figures, label="t")
    if macro is None or tied is None:
        return figures
    figures.values["t_access_ns"] = macro
    figures.values["t_access_tied_ns"] = tied
    figures.values["read_penalty_pct"] = (macro / tied - 1) * 100
    return figures


# command line

def _vdd(value):
    if value is not None:
        return value
    text = os.environ.get("SIGNOFF_VDD")
    if not text:
        raise WaveformError("no supply voltage: give --vdd or set SIGNOFF_VDD")
    try:
        return float(text)
    except ValueError:
        raise WaveformError(f"SIGNOFF_VDD is not a number: {text!r}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="march.py", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    stim = commands.add_parser("stim", help="write a SPICE stimulus include")
    stim.add_argument("schedule", choices=sorted(SCHEDULES))
    stim.add_argument("output")
    stim.add_argument("--wake-count", type=int, default=1)
    stim.add_argument("--high-ns", type=float, default=HIGH_NS, help="clock high time")
    stim.add_argument("--high-param", help="a parameter that sets the clock high time in ns")

    words = commands.add_parser("words", help="print the words that a deck presets, for gen_array.py")
    words.add_argument("schedule", choices=["power"])

    check = commands.add_parser("check", help="measure a wrdata file")
    check.add_argument("schedule", choices=["march", "penalty", "reset", "clock", "reset_gate"])
    check.add_argument("datafile")
    check.add_argument("--vdd", type=float)
    check.add_argument("--wake-count", type=int, default=1)

    args = parser.parse_args(argv)
    if args.command == "words":
        print(",".join(f"{word:04X}" for word in power_memory()))
        return 0
    if args.wake_count < 1:
        parser.error("--wake-count must be at least 1")

    try:
        if args.command == "stim":
            words = ["stim", args.schedule, args.output]
            if args.wake_count != 1:
                words += ["--wake-count", str(args.wake_count)]
            if args.high_ns != HIGH_NS:
                words += ["--high-ns", f"{args.high_ns:g}"]
            if args.high_param:
                words += ["--high-param", args.high_param]
            command = "python3 scripts/march.py " + " ".join(words)
            try:
                schedule = SCHEDULES[args.schedule](args.wake_count, args.high_ns)
            except ValueError as error:
                parser.error(str(error))
            Path(args.output).write_text(stimulus_text(schedule, command, args.high_param))
            return 0

        vdd = _vdd(args.vdd)
        if args.schedule == "march":
            figures = check_march(args.datafile, vdd, args.wake_count)
        elif args.schedule == "reset":
            figures = check_reset(args.datafile, vdd, args.wake_count)
        elif args.schedule == "clock":
            figures = check_clock(args.datafile, vdd, args.wake_count)
        elif args.schedule == "reset_gate":
            figures = check_reset_gate(args.datafile, vdd, args.wake_count)
        else:
            figures = check_penalty(args.datafile, vdd, args.wake_count)
    except WaveformError as error:
        print(f"march.py: {error}", file=sys.stderr)
        return 1

    print("\n".join(figures.lines()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
