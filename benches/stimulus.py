#!/usr/bin/env python3

import random
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROWS = 8
BITS = 4
PERIOD = 100e-9
EDGE = 1e-9
CLOCK_EDGE = 0.5e-9
CYCLES = 10
WRITE = 50e-9
SEED = 20261225
PROBES = 9

# the full product, 68, sets the top code bit
FUNCTION_WEIGHTS = [3, 12, 5, 10, 15, 0, 9, 14]
FUNCTION_PRODUCTS = [0xFF, 0xA5, 0x5A, 0x3C]


@dataclass
class Conversion:
    accept: float          # rising clock edge that accepts start
    act: int
    count: int

    @property
    def code_time(self):
        return self.accept + 9.5 * PERIOD

    @property
    def residue_time(self):
        return self.accept + 9.9 * PERIOD


@dataclass
class Schedule:
    name: str
    stop: float
    conversions: list
    preset: list = None                            # weights at time zero
    writes: list = field(default_factory=list)     # (time, row, weight)
    clock_stop: float = None
    act_changes: bool = False                      # act moves away from its vector between accepts
    window: tuple = None                           # power integration

    def weights_at(self, time):
        weights = list(self.preset)
        for write_time, row, weight in self.writes:
            if write_time < time:
                weights[row] = weight
        return weights


def count_of(weights, act):
    return sum(weight for row, weight in enumerate(weights) if act >> row & 1)


# SCHEDULES

def function_schedule():
    writes = [(2e-7 + row * WRITE, row, weight) for row, weight in enumerate(FUNCTION_WEIGHTS)]
    acts = [1 << row for row in range(ROWS)] + FUNCTION_PRODUCTS
    conversions = [Conversion(8e-7 + index * CYCLES * PERIOD, act, count_of(FUNCTION_WEIGHTS, act))
                   for index, act in enumerate(acts)]
    # every cell starts opposite to the weight it is written with
    preset = [15 - weight for weight in FUNCTION_WEIGHTS]
    return Schedule("column_function", conversions[-1].accept + CYCLES * PERIOD + 5e-8,
                    conversions, preset, writes, act_changes=True)


def transfer_schedule():
    conversions, writes = [], []
    for index, count in enumerate(range(0, 121, 8)):
        accept = 3e-7 + index * CYCLES * PERIOD
        full_rows = min(ROWS - 1, count // 15)
        remainder = count - 15 * full_rows
        act = (1 << full_rows) - 1
        if remainder:
            act |= 1 << (ROWS - 1)
        # row 7 is rewritten in cycle 0, while every activation is low
        writes.append((accept + 5.5e-8, ROWS - 1, remainder))
        conversions.append(Conversion(accept, act, count))
    preset = [15] * (ROWS - 1) + [0]
    return Schedule("column_transfer", conversions[-1].accept + CYCLES * PERIOD + 5e-8,
                    conversions, preset, writes)


def mismatch_schedule():
    preset = [8, 7, 8, 7, 8, 7, 8, 7]
    # one probe of the search a conversion, back to back
    conversions = [Conversion(2e-7 + probe * CYCLES * PERIOD, 0xFF, 60) for probe in range(PROBES)]
    return Schedule("column_mismatch", conversions[-1].accept + 9.5 * PERIOD, conversions, preset)


def power_schedule():
    generator = random.Random(SEED)
    preset = [generator.randrange(16) for _ in range(ROWS)]
    acts = [generator.randrange(256) for _ in range(2)]
    conversions = [Conversion(3e-7 + index * 1e-5, act, count_of(preset, act))
                   for index, act in enumerate(acts)]
    return Schedule("column_power", 2.03e-5, conversions, preset, window=(2.5e-7, 2.025e-5))


def standby_schedule():
    conversions = [Conversion(3e-7, 0xFF, 120)]
    return Schedule("column_standby", 5e-6, conversions, [15] * ROWS, clock_stop=1.5e-6,
                    window=(4e-6, 5e-6))


SCHEDULES = {schedule.name: schedule for schedule in
             (function_schedule(), transfer_schedule(), mismatch_schedule(),
              power_schedule(), standby_schedule())}


# SOURCES

def pwl(name, node, levels, start=0):
    """levels: (time, 0 or 1) in order; each change takes one edge."""
    points = [(0.0, start)]
    for time, level in levels:
        if level != points[-1][1]:
            points += [(time, points[-1][1]), (time + EDGE, level)]
    text = " ".join(f"{time * 1e9:.3f}n {'{vdd}' if level else '0'}" for time, level in points)
    return f"v{name} {node} 0 pwl({text})"


def clock(schedule):
    if schedule.clock_stop is None:
        return "vclk clk_drive 0 pulse(0 {vdd} 0 0.5n 0.5n 49.5n 100n)"
    points = []
    edges = int(round(schedule.clock_stop / PERIOD))
    for cycle in range(edges):
        start = cycle * PERIOD
        points += [(start, 0), (start + CLOCK_EDGE, 1), (start + PERIOD / 2, 1),
                   (start + PERIOD / 2 + CLOCK_EDGE, 0)]
    text = " ".join(f"{time * 1e9:.2f}n {'{vdd}' if level else '0'}" for time, level in points)
    return f"vclk clk_drive 0 pwl({text})"


def act_levels(schedule, row):
    levels = []
    for conversion in schedule.conversions:
        bit = conversion.act >> row & 1
        levels.append((conversion.accept - PERIOD / 2, bit))
        if schedule.act_changes:
            levels.append((conversion.accept + PERIOD / 2, 1 - bit))
        else:
            levels.append((conversion.accept + PERIOD / 2, 0))
    if schedule.act_changes:
        levels.append((schedule.conversions[-1].accept + PERIOD / 2 + 2 * PERIOD, 0))
    return levels


def start_levels(schedule):
    levels = []
    for conversion in schedule.conversions:
        levels += [(conversion.accept - PERIOD / 2, 1), (conversion.accept + PERIOD / 2, 0)]
    return levels


def write_levels(schedule):
    wordlines = {row: [] for row in range(ROWS)}
    bitlines = {bit: [] for bit in range(BITS)}
    for time, row, weight in schedule.writes:
        for bit in range(BITS):
            bitlines[bit].append((time, weight >> bit & 1))
        wordlines[row] += [(time + 5e-9, 1), (time + 4.5e-8, 0)]
    return wordlines, bitlines


def preset_lines(schedule):
    lines = []
    for row, weight in enumerate(schedule.preset):
        values = []
        for bit in range(BITS):
            high = weight >> bit & 1
            values.append(f"v(xcolumn.q_{row}_{bit})={1.8 if high else 0} "
                          f"v(xcolumn.qb_{row}_{bit})={0 if high else 1.8}")
        lines.append(".ic " + " ".join(values))
    return lines


def stimulus(schedule):
    lines = ["* generated by benches/stimulus.py; edit the script, not this file", ""]
    lines.append("* CLOCK AND CONTROL")
    lines.append(clock(schedule))
    lines.append(pwl("rst_n", "rst_n_drive", [(1.5e-7, 1)]))
    lines.append(pwl("start", "start_drive", start_levels(schedule)))
    lines.append("")
    lines.append("* ACTIVATIONS")
    for row in range(ROWS):
        lines.append(pwl(f"act{row}", f"act{row}_drive", act_levels(schedule, row)))
    lines.append("")
    lines.append("* WRITE PORT")
    wordlines, bitlines = write_levels(schedule)
    for row in range(ROWS):
        lines.append(pwl(f"wl{row}", f"wl{row}_drive", wordlines[row]))
    for bit in range(BITS):
        lines.append(pwl(f"bl{bit}", f"bl{bit}_drive", bitlines[bit]))
        lines.append(pwl(f"blb{bit}", f"blb{bit}_drive", [(time, 1 - level) for time, level in bitlines[bit]]
                         if schedule.writes else []))
    lines.append("")
    lines.append("* PRESET WEIGHTS")
    lines += preset_lines(schedule)
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name("stimulus")
    folder.mkdir(parents=True, exist_ok=True)
    for name, schedule in SCHEDULES.items():
        (folder / f"{name}.spice").write_text(stimulus(schedule))
