#!/usr/bin/env python3

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import array_stimulus  # noqa: E402
import stimulus  # noqa: E402
from model import equations, extracted  # noqa: E402

CODE_BITS = 7
SUM_BITS = 11
SUM_FULL = 2047
LOGIC_LOW = 0.2
LOGIC_HIGH = 0.8


class MeasurementError(Exception):
    pass


# WAVEFORMS

def read_wrdata(path, vectors):
    """Columns of an ngspice wrdata file, which repeats time before each vector."""
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from error
    if rows.shape[0] < 2 or rows.shape[1] != 2 * vectors:
        raise MeasurementError(f"{path}: {rows.shape[1]} columns, expected {2 * vectors}")
    if not np.all(np.isfinite(rows)):
        raise MeasurementError(f"{path}: values that are not numbers")
    time = rows[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return time, rows[:, 1::2]


def sample(time, values, at):
    if not time[0] <= at <= time[-1]:
        raise MeasurementError(f"{at:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    return np.array([np.interp(at, time, column) for column in np.atleast_2d(values.T)])


def code_at(time, bits, at):
    """bits: columns from the most significant down, read at 0 and 1 V."""
    levels = sample(time, bits, at)
    if np.any((levels > LOGIC_LOW) & (levels < LOGIC_HIGH)):
        raise MeasurementError(f"bits between levels at {at:g} s: {levels}")
    code = 0
    for level in levels:
        code = 2 * code + int(level >= LOGIC_HIGH)
    return code


# FIGURES

def endpoint_inl(counts, levels):
    """Largest deviation from the line through the end points, in steps of that line."""
    counts = np.asarray(counts, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if len(counts) < 3 or len(counts) != len(levels):
        raise MeasurementError("an endpoint fit needs three points or more, as many levels as counts")
    slope = (levels[-1] - levels[0]) / (counts[-1] - counts[0])
    if not slope > 0:
        raise MeasurementError(f"transfer does not rise (slope {slope:g})")
    return float(np.max(np.abs(equations.endpoint_deviation(counts, levels))))


def resolved_levels(counts, codes, column_volts, dac_volts, fit=None):
    """Codes resolved below one step by the plate residue after the last decision.

    The column plate sits half a unit above its count, so the residue of an exact
    conversion is half a step and the resolved level equals the count. The first
    fit conversions set the step, every one of them by default.
    """
    counts = np.asarray(counts, dtype=float)
    column_volts = np.asarray(column_volts, dtype=float)
    last = len(counts) - 1 if fit is None else fit - 1
    step = (column_volts[last] - column_volts[0]) / (counts[last] - counts[0])
    if not step > 0:
        raise MeasurementError(f"column plate does not rise with the count (step {step:g} V)")
    return equations.resolved_level(codes, column_volts, dac_volts, step)


def step_error(probes, count):
    """Error at count, in LSB, from the DAC reference scale where the code steps.

    probes: (scale, level) in the order run; the first two are the ends of the
    bracket. A level of count or more means the trial at count was kept.
    """
    if len(probes) < 3:
        raise MeasurementError(f"{len(probes)} probes, a search needs three or more")
    kept = [scale for scale, level in probes if level >= count]
    rejected = [scale for scale, level in probes if level < count]
    low, high = probes[0][0], probes[1][0]
    if low not in kept or high not in rejected:
        raise MeasurementError(f"no code step between scales {low:g} and {high:g}")
    if max(kept) >= min(rejected):
        raise MeasurementError("kept and rejected trials overlap, so the step is not single")
    step = (max(kept) + min(rejected)) / 2
    return count * step - (count + 0.5)


# BENCHES

# A code bench writes the code bits, the sum bits, done and both plates, in that order.
CODE_COLUMNS = CODE_BITS + SUM_BITS + 3


def conversion_codes(schedule, path):
    """Codes, sums and plates (column, DAC) of each conversion, read in its cycle 9."""
    time, values = read_wrdata(path, CODE_COLUMNS)
    codes = [code_at(time, values[:, :CODE_BITS], conversion.code_time)
             for conversion in schedule.conversions]
    sums = [code_at(time, values[:, CODE_BITS:CODE_BITS + SUM_BITS], conversion.code_time)
            for conversion in schedule.conversions]
    done = [sample(time, values[:, CODE_BITS + SUM_BITS], conversion.code_time)[0]
            for conversion in schedule.conversions]
    if min(done) < LOGIC_HIGH:
        raise MeasurementError("done is low where a code is read")
    plates = [sample(time, values[:, CODE_BITS + SUM_BITS + 1:], conversion.residue_time)
              for conversion in schedule.conversions]
    return codes, sums, np.array(plates)


def expected_sums(schedule):
    """The sum after each conversion: its count, or the count added to twice the sum before."""
    sums, total = [], 0
    for conversion in schedule.conversions:
        total = min(2 * total + conversion.count, SUM_FULL) if conversion.accumulate else conversion.count
        sums.append(total)
    return sums


def code_report(schedule, path):
    """Each code against its count, each sum against the expected one, and each vector's sum against its product."""
    codes, sums, _ = conversion_codes(schedule, path)
    expected_totals = expected_sums(schedule)
    errors = 0
    for conversion, code, total, expected in zip(schedule.conversions, codes, sums, expected_totals):
        wrong = code != conversion.count
        errors += wrong
        print(f"conversion act 0x{conversion.act:02x}{' accumulate' if conversion.accumulate else ''}"
              f" count {conversion.count} code {code} sum {total} expected {expected}"
              + (" WRONG" if wrong else "") + (" WRONG SUM" if total != expected else ""))
    print(f"errors = {errors}")
    print(f"wrong_sums = {sum(total != expected for total, expected in zip(sums, expected_totals))}")
    for vector in schedule.vectors:
        total = sums[vector.last]
        print(f"vector {','.join(map(str, vector.activations))} on weights {','.join(map(str, vector.weights))}:"
              f" sum {total} expected {vector.product}" + ("" if total == vector.product else " WRONG"))
    if schedule.vectors:
        print(f"wrong_vectors = {sum(sums[vector.last] != vector.product for vector in schedule.vectors)}")


def function_report(folder):
    code_report(stimulus.SCHEDULES["column_function"], folder / "column_function.txt")


def user_report(folder):
    try:
        schedule = stimulus.read_user(stimulus.USER_FOLDER)
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise MeasurementError(f"no readable user schedule in {stimulus.USER_FOLDER}: {error}") from error
    code_report(schedule, folder / "column_user.txt")


# The supply file of a bit-serial bench: currents of vdd, vref and the logic supply, then vdd and vref.
SUPPLY_COLUMNS = 5


def vector_energies(schedule, path):
    """Energy from vdd and vref, and from the interface cells' supply, over each vector's four conversions, in pJ."""
    time, values = read_wrdata(path, SUPPLY_COLUMNS)
    column_power = -(values[:, 0] * values[:, 3] + values[:, 1] * values[:, 4])
    interface_power = -values[:, 2] * values[:, 3]
    energies = []
    for vector in schedule.vectors:
        begin = schedule.conversions[vector.last - stimulus.PLANES + 1].accept
        end = schedule.conversions[vector.last].accept + stimulus.CYCLES * stimulus.PERIOD
        if not time[0] <= begin < end <= time[-1]:
            raise MeasurementError(f"the vector from {begin:g} to {end:g} s lies outside the run")
        inside = (time >= begin) & (time <= end)
        energies.append(tuple(np.trapezoid(np.interp(np.r_[begin, time[inside], end], time, power),
                                           np.r_[begin, time[inside], end]) * 1e12
                              for power in (column_power, interface_power)))
    return energies


def bitserial_report(folder, name):
    schedule = stimulus.SCHEDULES[name]
    code_report(schedule, folder / f"{name}.txt")
    energies = vector_energies(schedule, folder / f"{name}_supply.txt")
    for vector, (column, interface) in zip(schedule.vectors, energies):
        print(f"vector sum {vector.product}: column {column:.2f} pJ, interface cells {interface:.2f} pJ")
    print(f"vector_energy_pj = {np.mean([column for column, _ in energies]):.3f}")
    print(f"vector_interface_pj = {np.mean([interface for _, interface in energies]):.3f}")


def transfer_report(folder):
    schedule = stimulus.SCHEDULES["column_transfer"]
    codes, _, plates = conversion_codes(schedule, folder / "column_transfer.txt")
    counts = [conversion.count for conversion in schedule.conversions]
    sweep = len(schedule.sweep)
    if schedule.conversions[:sweep] != schedule.sweep:
        raise MeasurementError("the transfer schedule does not start with its INL sweep")

    # the code checks after the sweep stay out of the fit, and every conversion counts in wrong_codes
    resolved = resolved_levels(counts, codes, plates[:, 0], plates[:, 1], fit=sweep)
    for conversion, code, level in zip(schedule.conversions, codes, resolved):
        label = "" if conversion.in_sweep else "outside the fit: "
        print(f"{label}count {conversion.count} code {code} resolved {level:.3f}")
    print(f"inl_lsb = {endpoint_inl(counts[:sweep], codes[:sweep]):.4f}")
    print(f"resolved_inl_lsb = {endpoint_inl(counts[:sweep], resolved[:sweep]):.4f}")
    print(f"wrong_codes = {sum(code != count for code, count in zip(codes, counts))}")


def probe_rises(probes):
    """Rise of its own plate and of the other plate, in volts, for each net of PROBES alone.

    probes: plate voltages (column, DAC) at the quiet step and then at each net alone, in order.
    """
    quiet = probes[0]
    rises = {}
    for net, plates in zip(array_stimulus.PROBES[1:], probes[1:]):
        own, other = (0, 1) if net in array_stimulus.COLUMN_NETS else (1, 0)
        rises[net] = (plates[own] - quiet[own], plates[other] - quiet[other])
    if min(own for own, _ in rises.values()) <= 0:
        raise MeasurementError("a probed net did not lift its own plate")
    return rises


def group_weights(rises):
    """Each net's weight in units of its own plate: its rise over the plate's rise a unit.

    A plate's rise a unit is the sum of its nets' rises over the units that they hold, so a
    gain common to one plate leaves every weight of that plate at its units.
    """
    weights = {}
    for nets in (array_stimulus.COLUMN_NETS, array_stimulus.DAC_NETS):
        unit = sum(rises[net][0] for net in nets) / sum(array_stimulus.UNITS[net] for net in nets)
        for net in nets:
            weights[net] = rises[net][0] / unit
    return weights


# The kit's MIM at typical, ca (w + dw)(l + dw). The capacitance corners move a
# plate's total by up to 9 % from this and the comparator's load adds a few
# percent, which moves the share taken out of the 64-unit net by under 0.01 LSB.
MIM_FARADS_PER_UM2 = 2e-15
MIM_DW_UM = 0.15


def mutual_shares(netlist):
    """Share of each plate's rise that the plate-to-plate capacitance carries to the other plate.

    Taken from the extracted netlist: the capacitance between the plates over the total of
    the plate that it lifts.
    """
    try:
        array = extracted.read_array(netlist)
        units = {(width, length): MIM_FARADS_PER_UM2 * (width + MIM_DW_UM) * (length + MIM_DW_UM)
                 for width, length in array.sizes()}
        table = extracted.capacitance_table(array, units)
    except extracted.NetlistError as error:
        raise MeasurementError(f"{netlist}: {error}") from error
    totals = {plate: sum(farads for pair, farads in table.items() if plate in pair) for plate in ("col", "dac")}
    mutual = table.get(("col", "dac"), 0.0)
    if not min(totals.values()) > 0 or mutual < 0:
        raise MeasurementError(f"{netlist}: a plate without capacitance, or a negative one between the plates")
    return {"col": mutual / totals["dac"], "dac": mutual / totals["col"]}


def cross_coupling(rises, step, shares):
    """Charge each bottom net alone puts on the other plate, in LSB.

    rises: from probe_rises; step: volts a count; shares: from mutual_shares. The
    plate-to-plate capacitance carries its share of a plate's own rise to the other,
    which cancels in a conversion, where the plates sit within an LSB, so it is taken out.
    """
    coupling = {}
    for net, (own, other) in rises.items():
        plate = "col" if net in array_stimulus.COLUMN_NETS else "dac"
        coupling[net] = (other - shares[plate] * own) / step
    return coupling


def array_report(folder):
    """The column plate at each count against the DAC plate set to the same code."""
    time, plates = read_wrdata(folder / "array_transfer.txt", 2)
    levels = np.array([sample(time, plates, at) for at in array_stimulus.sample_times()])
    counts = array_stimulus.COUNTS
    resolved = resolved_levels(counts, counts, levels[:, 0], levels[:, 1])
    for count, level in zip(counts, resolved):
        print(f"count {count} level {level:.3f}")
    print(f"inl_lsb = {endpoint_inl(counts, resolved):.4f}")
    print(f"array_level_error_lsb = {equations.worst_magnitude(resolved - np.asarray(counts)):.4f}")

    probes = np.array([sample(time, plates, at) for at in array_stimulus.probe_times()])
    rises = probe_rises(probes)
    weights = group_weights(rises)
    for net, weight in weights.items():
        print(f"weight {net} {weight:.4f} units of {array_stimulus.UNITS[net]:g}")
    errors = {net: weight - array_stimulus.UNITS[net] for net, weight in weights.items()}
    worst = max(errors, key=lambda net: abs(errors[net]))
    print(f"worst group weight: {worst} {errors[worst]:+.4f} units")
    print(f"array_weight_error_units = {abs(errors[worst]):.4f}")

    step = (levels[-1, 1] - levels[0, 1]) / (counts[-1] - counts[0])
    coupling = cross_coupling(rises, step, mutual_shares(folder / "cells.spice"))
    worst = max(coupling, key=lambda net: abs(coupling[net]))
    print(f"worst coupling to the other plate: {worst} {coupling[worst]:+.4f} LSB")
    print(f"cross_coupling_lsb = {abs(coupling[worst]):.4f}")


PROBE = re.compile(r"^probe\s+(\S+)\s+(\S+)\s*$")


def read_probes(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: {error}") from error
    probes = []
    for line in text.splitlines():
        match = PROBE.match(line.strip())
        if match:
            try:
                probes.append((float(match.group(1)), float(match.group(2))))
            except ValueError as error:
                raise MeasurementError(f"unreadable probe line: {line}") from error
    return probes


def search_report(folder, count):
    probes = read_probes(folder / "run.log")
    error = step_error(probes, count)
    print(f"probes = {len(probes)}")
    print(f"code_error_lsb = {error:.4f}")
    print(f"code_error_sq_lsb2 = {error ** 2:.6f}")
    # The column plate sits half a unit above the count, so the code is right within half an LSB.
    print(f"right_code = {int(-0.5 <= error < 0.5)}")


def mismatch_report(folder):
    search_report(folder, 60)


def mismatch_low_report(folder):
    search_report(folder, stimulus.SCHEDULES["column_mismatch_low"].conversions[0].count)


FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
WORKLOADS = ("count60", "count120")
POWER_PARTS = ("power", "vdd", "vref", "vref_dac", "interface_logic")
END_TOLERANCE_US = 1e-6


def read_figures(path):
    """The figures that a file prints, as parse_figures reads them."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: {error}") from error
    return parse_figures(text)


def parse_figures(text):
    """Lines of the form name = number; a name given twice or a value that is no number fails."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError as error:
            raise MeasurementError(f"unreadable figure line: {line}") from error
        if not np.isfinite(number):
            raise MeasurementError(f"figure that is not a number: {line}")
        if name in figures:
            raise MeasurementError(f"{name} printed twice")
        figures[name] = number
    return figures


def worst_power(figures, stop):
    """The larger of the workloads' powers, with its workload, from a run that reached stop seconds."""
    if "reached_time_us" not in figures:
        raise MeasurementError("reached_time_us is missing, so the run's end is unknown")
    # a period cut short averages over what it has, so a run that ends early is refused
    if figures["reached_time_us"] < stop * 1e6 - END_TOLERANCE_US:
        raise MeasurementError(f"the run reached {figures['reached_time_us']:g} us of {stop * 1e6:g} us")

    powers = {}
    for workload in WORKLOADS:
        missing = [name for name in (f"{part}_{workload}_uw" for part in POWER_PARTS) if name not in figures]
        if missing:
            raise MeasurementError(f"{', '.join(missing)} missing, so the {workload} period has no figures")
        name = f"power_{workload}_uw"
        if not figures[name] > 0:
            raise MeasurementError(f"{name} = {figures[name]:g}, a power must be positive")
        powers[workload] = figures[name]
    workload = max(powers, key=powers.get)
    return powers[workload], workload


def power_report(folder):
    power, workload = worst_power(read_figures(folder / "run.log"), stimulus.SCHEDULES["column_power"].stop)
    print(f"power_uw = {power:.4f}")
    print(f"worst_workload_count = {workload.removeprefix('count')}")


# SEARCH CHECKS
# Each check is the folder of one signoff sim run. Two copies move the column's
# half unit by 0.2 of a unit either way, and one holds no step in its bracket.

PLATE_UNITS = 192.5
# The changed half unit also changes the plate's total, which scales the count's
# charge, so the code moves by less than 0.2 LSB at count 60.
SHIFT = 0.2 * (1 - 60.5 / PLATE_UNITS)
# Each search ends within half of its last bracket, 0.0375 LSB, and a shift takes two.
SHIFT_TOLERANCE = 0.08
SEARCH_RUNS = {"design": ("design", "column_mismatch"), "low_count": ("low_count", "column_mismatch_low"),
               "half_unit_0p7": ("half_unit_0p7.run", "column_mismatch"),
               "half_unit_0p3": ("half_unit_0p3.run", "column_mismatch"),
               "search_no_step": ("search_no_step.run", "column_mismatch")}


def search_log(folder, check):
    run, bench = SEARCH_RUNS[check]
    logs = sorted((Path(folder) / run / "spec" / bench).glob("*/post.log"))
    if len(logs) != 1:
        raise MeasurementError(f"{check}: {len(logs)} post.log files under {Path(folder) / run}, expected one")
    return logs[0]


def search_error(folder, check):
    figures = read_figures(search_log(folder, check))
    if "code_error_lsb" not in figures:
        raise MeasurementError(f"{check}: no code_error_lsb in {search_log(folder, check)}")
    return figures["code_error_lsb"]


def judge_search_checks(folder):
    """Lines of the results table and the count of checks that failed."""
    lines, failed = [], 0
    design = search_error(folder, "design")
    lines.append(f"design, count 60: code error {design:+.4f} LSB")
    for check, sign in (("half_unit_0p7", 1), ("half_unit_0p3", -1)):
        shift = search_error(folder, check) - design
        good = abs(shift - sign * SHIFT) <= SHIFT_TOLERANCE
        failed += not good
        lines.append(f"{check}: shift {shift:+.4f} LSB from the design, expected {sign * SHIFT:+.3f}"
                     f" +- {SHIFT_TOLERANCE}: {'as expected' if good else 'WRONG'}")
    no_step = search_log(folder, "search_no_step").read_text()
    good = "no code step" in no_step and "code_error_lsb" not in no_step
    failed += not good
    lines.append(f"search_no_step: {'the measurement failed, as expected' if good else 'WRONG, a figure or no failure'}")
    low = search_error(folder, "low_count")
    lines.append(f"low_count, count 4: code error {low:+.4f} LSB")
    return lines, failed


def search_checks_report(folder):
    lines, failed = judge_search_checks(folder)
    for line in lines:
        print(line)
    print(f"failed_checks = {failed}")
    if failed:
        raise MeasurementError(f"{failed} search checks went wrong")


REPORTS = {"function": function_report, "transfer": transfer_report, "array": array_report,
           "mismatch": mismatch_report,
           "mismatch_low": mismatch_low_report, "power": power_report, "user": user_report,
           "bitserial": lambda folder: bitserial_report(folder, "column_bitserial"),
           "bitserial_corners": lambda folder: bitserial_report(folder, "column_bitserial_corners"),
           "search_checks": search_checks_report}

if __name__ == "__main__":
    if len(sys.argv) not in (2, 3) or sys.argv[1] not in REPORTS:
        sys.exit(f"usage: measure.py {'|'.join(REPORTS)} [folder]")
    folder = Path(sys.argv[2] if len(sys.argv) == 3 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        REPORTS[sys.argv[1]](folder)
    except MeasurementError as error:
        sys.exit(f"measurement failed: {error}")
