#!/usr/bin/env python3

import argparse
import json
import re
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
LAUNCH = 10e-9                                     # host inputs change this long after a rising edge
PROBES = 9
FULL_WEIGHT = 15
FULL_ACTIVATION = 15                               # four-bit activations
PLANES = 4

# the full product, 68, sets the top code bit
FUNCTION_WEIGHTS = [3, 12, 5, 10, 15, 0, 9, 14]
FUNCTION_PRODUCTS = [0xFF, 0xA5, 0x5A, 0x3C]
TOP_PRODUCTS = [0xFF, 0xF7]                        # 120 and 105 (0b1101001) on full weights
TRANSFER_COUNTS = list(range(0, 121, 8))
TRANSFER_ODD_COUNTS = [7, 105]                     # odd codes, since the sweep keeps none of DAC bits 0 to 2
LOW_COUNT_ROWS = [4, 7, 8, 7, 8, 7, 8, 7]
LOW_COUNT_ACT = 0x01
USER_FOLDER = "build/column_stimulus"

# four-bit vectors, row 0 first: two mixed, one on plane 3 alone, and full scale (1800) on full weights
SERIAL_WEIGHTS = FUNCTION_WEIGHTS
SERIAL_MIXED = [[9, 4, 15, 0, 7, 12, 3, 10], [6, 13, 1, 8, 14, 5, 11, 2]]
SERIAL_PLANE3 = [8, 0, 8, 8, 0, 8, 0, 8]
SERIAL_FULL = [FULL_ACTIVATION] * ROWS


@dataclass
class Conversion:
    accept: float             # rising clock edge that accepts start
    act: int
    count: int
    in_sweep: bool = True     # False for a code check that the INL fit leaves out
    accumulate: bool = False  # adds the code to twice the previous sum

    @property
    def code_time(self):
        return self.accept + 9.5 * PERIOD

    @property
    def residue_time(self):
        return self.accept + 9.9 * PERIOD


@dataclass
class Vector:
    weights: list
    activations: list      # eight values 0 to 15, row 0 first
    last: int = None       # index of the conversion of plane 0

    @property
    def product(self):
        return sum(weight * activation for weight, activation in zip(self.weights, self.activations))


@dataclass
class Schedule:
    name: str
    stop: float
    conversions: list
    preset: list = None                            # weights at time zero
    writes: list = field(default_factory=list)     # (time, row, weight)
    clock_stop: float = None
    act_changes: bool = False                      # act and accumulate move away between accepts
    window: tuple = None                           # power integration
    vectors: list = field(default_factory=list)    # four-bit vectors among the conversions

    @property
    def sweep(self):
        return [conversion for conversion in self.conversions if conversion.in_sweep]

    def weights_at(self, time):
        weights = list(self.preset)
        for write_time, row, weight in self.writes:
            if write_time < time:
                weights[row] = weight
        return weights


def count_of(weights, act):
    return sum(weight for row, weight in enumerate(weights) if act >> row & 1)


# SCHEDULES

def next_edge(time):
    """First rising clock edge at or after time."""
    return -(-round(time * 1e12) // round(PERIOD * 1e12)) * PERIOD


def plane_act(activations, plane):
    """The activation bits of one plane of four-bit activations."""
    return sum((value >> plane & 1) << row for row, value in enumerate(activations))


def written_schedule(name, phases):
    """Weights written one row at a time, then conversions back to back.

    phases: (weights, acts, vectors) in order. The first weights are written over
    a preset opposite to each; later weights are written through the same port
    where they change, after the conversions before them. Each act is one
    binary conversion and each vector four, plane 3 first.
    """
    writes, pairs, vectors, weights = [], [], [], None
    first = 8e-7
    for phase_weights, acts, phase_vectors in phases:
        if phase_weights != weights:
            start = 2e-7 if weights is None else pairs[-1][0] + CYCLES * PERIOD + 5e-8
            writes += [(start + row * WRITE, row, weight) for row, weight in enumerate(phase_weights)]
            if weights is not None:
                first = next_edge(writes[-1][0] + WRITE)
            weights = phase_weights
        elif pairs:
            first = pairs[-1][0] + CYCLES * PERIOD
        phase_start = len(pairs)

        def convert(act, accumulate):
            pairs.append((first + (len(pairs) - phase_start) * CYCLES * PERIOD, act, accumulate))

        for act in acts:
            convert(act, False)
        for activations in phase_vectors:
            for plane in reversed(range(PLANES)):
                convert(plane_act(activations, plane), plane < PLANES - 1)
            vectors.append(Vector(list(weights), list(activations), len(pairs) - 1))
    preset = [FULL_WEIGHT - weight for weight in phases[0][0]]
    schedule = Schedule(name, pairs[-1][0] + CYCLES * PERIOD + 5e-8, [], preset, writes, act_changes=True,
                        vectors=vectors)
    schedule.conversions = [Conversion(accept, act, count_of(schedule.weights_at(accept), act), accumulate=accumulate)
                            for accept, act, accumulate in pairs]
    return schedule


def function_schedule():
    acts = [1 << row for row in range(ROWS)] + FUNCTION_PRODUCTS
    # every cell starts opposite to the weight it is written with
    return written_schedule("column_function", [(FUNCTION_WEIGHTS, acts, []),
                                                ([FULL_WEIGHT] * ROWS, TOP_PRODUCTS, [])])


def user_schedule(weights, acts, vectors=()):
    return written_schedule("column_user", [(weights, acts, list(vectors))])


def bitserial_corners_schedule():
    return written_schedule("column_bitserial_corners", [(SERIAL_WEIGHTS, [], SERIAL_MIXED[:1]),
                                                         ([FULL_WEIGHT] * ROWS, [], [SERIAL_FULL])])


def bitserial_schedule():
    # the two vectors that the typical corner adds to those of every corner
    return written_schedule("column_bitserial", [(SERIAL_WEIGHTS, [], SERIAL_MIXED[1:] + [SERIAL_PLANE3])])


def transfer_schedule():
    conversions, writes = [], []
    counts = [(count, True) for count in TRANSFER_COUNTS] + [(count, False) for count in TRANSFER_ODD_COUNTS]
    for index, (count, in_sweep) in enumerate(counts):
        accept = 3e-7 + index * CYCLES * PERIOD
        full_rows = min(ROWS - 1, count // 15)
        remainder = count - 15 * full_rows
        act = (1 << full_rows) - 1
        if remainder:
            act |= 1 << (ROWS - 1)
        # row 7 is rewritten in cycle 0, while every activation is low
        writes.append((accept + 5.5e-8, ROWS - 1, remainder))
        conversions.append(Conversion(accept, act, count, in_sweep))
    preset = [15] * (ROWS - 1) + [0]
    return Schedule("column_transfer", conversions[-1].accept + CYCLES * PERIOD + 5e-8,
                    conversions, preset, writes)


def mismatch_schedule():
    preset = [8, 7, 8, 7, 8, 7, 8, 7]
    # one probe of the search a conversion, back to back
    conversions = [Conversion(2e-7 + probe * CYCLES * PERIOD, 0xFF, 60) for probe in range(PROBES)]
    return Schedule("column_mismatch", conversions[-1].accept + 9.5 * PERIOD, conversions, preset)


def mismatch_low_schedule():
    # count 4 from a single active row, as sparse activations give, with the idle rows holding weights
    conversions = [Conversion(2e-7 + probe * CYCLES * PERIOD, LOW_COUNT_ACT, LOW_COUNT_ROWS[0])
                   for probe in range(PROBES)]
    return Schedule("column_mismatch_low", conversions[-1].accept + 9.5 * PERIOD, conversions,
                    LOW_COUNT_ROWS)


def power_schedule():
    # count 60 on alternate rows, then full scale, each in its own 10 us period
    preset = [FULL_WEIGHT] * ROWS
    conversions = [Conversion(3e-7 + index * 1e-5, act, count_of(preset, act))
                   for index, act in enumerate([0x55, 0xFF])]
    return Schedule("column_power", 2.03e-5, conversions, preset, window=(2.5e-7, 2.025e-5))


def standby_schedule():
    conversions = [Conversion(3e-7, 0xFF, 120)]
    return Schedule("column_standby", 5e-6, conversions, [FULL_WEIGHT] * ROWS, clock_stop=1.5e-6,
                    window=(4e-6, 5e-6))


SCHEDULES = {schedule.name: schedule for schedule in
             (function_schedule(), transfer_schedule(), mismatch_schedule(),
              mismatch_low_schedule(), power_schedule(), standby_schedule(),
              bitserial_schedule(), bitserial_corners_schedule())}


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


def host_levels(schedule, level_of):
    """A host input launched after the rising edge before each accept and changed after the accept.

    The logic gates its clock with start, so the host changes every input while clk is high.
    """
    levels = []
    for conversion in schedule.conversions:
        level = level_of(conversion)
        levels.append((conversion.accept - PERIOD + LAUNCH, level))
        levels.append((conversion.accept + LAUNCH, 1 - level if schedule.act_changes else 0))
    if schedule.act_changes:
        levels.append((schedule.conversions[-1].accept + LAUNCH + 2 * PERIOD, 0))
    return levels


def act_levels(schedule, row):
    return host_levels(schedule, lambda conversion: conversion.act >> row & 1)


def accumulate_levels(schedule):
    return host_levels(schedule, lambda conversion: int(conversion.accumulate))


def start_levels(schedule):
    levels = []
    for conversion in schedule.conversions:
        levels += [(conversion.accept - PERIOD + LAUNCH, 1), (conversion.accept + LAUNCH, 0)]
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
    lines.append(pwl("accumulate", "accumulate_drive", accumulate_levels(schedule)))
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


# USER RUN

WEIGHT = re.compile(r"[0-9]{1,2}")
ACTIVATION = WEIGHT
ACT = re.compile(r"0[xX][0-9a-fA-F]{1,2}|[0-9]{1,3}")


def parse_weights(text):
    fields = [field_text.strip() for field_text in text.split(",")]
    if len(fields) != ROWS:
        raise ValueError(f"WEIGHTS needs {ROWS} weights separated by commas, got {len(fields)}: {text!r}")
    for field_text in fields:
        if not WEIGHT.fullmatch(field_text) or int(field_text) > FULL_WEIGHT:
            raise ValueError(f"weight {field_text!r} is not a whole number from 0 to {FULL_WEIGHT}")
    return [int(field_text) for field_text in fields]


def parse_acts(text):
    acts = []
    for field_text in (field_text.strip() for field_text in text.split(",")):
        act = int(field_text, 16 if field_text[:2] in ("0x", "0X") else 10) if ACT.fullmatch(field_text) else None
        if act is None or act > 0xFF:
            raise ValueError(f"activation {field_text!r} is not a number from 0 to 0xff (0xa5 or 165)")
        acts.append(act)
    return acts


def parse_vectors(text):
    """Four-bit activations: eight values 0 to 15 a vector, row 0 first, vectors apart by /."""
    vectors = []
    for vector_text in text.split("/"):
        fields = [field_text.strip() for field_text in vector_text.split(",")]
        if len(fields) != ROWS:
            raise ValueError(f"ACT4 needs {ROWS} activations a vector separated by commas, got {len(fields)}: "
                             f"{vector_text!r}")
        for field_text in fields:
            if not ACTIVATION.fullmatch(field_text) or int(field_text) > FULL_ACTIVATION:
                raise ValueError(f"four-bit activation {field_text!r} is not a whole number from 0 to "
                                 f"{FULL_ACTIVATION}")
        vectors.append([int(field_text) for field_text in fields])
    return vectors


def write_user(folder, weights, acts, vectors=()):
    folder.mkdir(parents=True, exist_ok=True)
    schedule = user_schedule(weights, acts, vectors)
    # the deck takes its stop time from here, since the count of conversions is the user's
    text = stimulus(schedule) + f".csparam stop_time = {schedule.stop:.6g}\n"
    (folder / "column_user.spice").write_text(text)
    settings = {"weights": weights, "acts": acts, "vectors": [list(vector) for vector in vectors]}
    (folder / "column_user.json").write_text(json.dumps(settings) + "\n")


def read_user(folder):
    """The user's schedule, from the file that write_user left beside its stimulus."""
    settings = json.loads((Path(folder) / "column_user.json").read_text())
    vectors = settings.get("vectors", [])
    return user_schedule(parse_weights(",".join(str(weight) for weight in settings["weights"])),
                         parse_acts(",".join(str(act) for act in settings["acts"])) if settings["acts"] else [],
                         parse_vectors("/".join(",".join(map(str, vector)) for vector in vectors)) if vectors else [])


def main(arguments):
    parser = argparse.ArgumentParser(description="types out the column benches' stimulus")
    parser.add_argument("folder", nargs="?", type=Path, default=Path(__file__).with_name("stimulus"))
    parser.add_argument("--weights", help="eight weights 0 to 15, row 0 first: a user run")
    parser.add_argument("--act", help="activations 0 to 0xff, commas between them: a user run")
    parser.add_argument("--act4", help="four-bit activations, eight 0 to 15 a vector, vectors apart by /: a user run")
    options = parser.parse_args(arguments)

    if options.weights is None and options.act is None and options.act4 is None:
        options.folder.mkdir(parents=True, exist_ok=True)
        for name, schedule in SCHEDULES.items():
            (options.folder / f"{name}.spice").write_text(stimulus(schedule))
        return 0

    try:
        weights = FUNCTION_WEIGHTS if options.weights is None else parse_weights(options.weights)
        vectors = [] if options.act4 is None else parse_vectors(options.act4)
        if options.act:
            acts = parse_acts(options.act)
        elif options.act is None and not vectors:
            acts = [0xFF]
        else:
            acts = []
    except ValueError as error:
        print(f"stimulus.py: {error}", file=sys.stderr)
        return 2
    write_user(options.folder, weights, acts, vectors)
    for act in acts:
        print(f"act 0x{act:02x} expects count {count_of(weights, act)}")
    for vector in vectors:
        print(f"four-bit activations {','.join(map(str, vector))} expect sum {Vector(weights, vector).product}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
