#!/usr/bin/env python3

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
import stimulus  # noqa: E402

CODE_BITS = 7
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
        raise MeasurementError(f"code bits between levels at {at:g} s: {levels}")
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
    deviation = (levels - levels[0] - slope * (counts - counts[0])) / slope
    return float(np.max(np.abs(deviation)))


def resolved_levels(counts, codes, column_volts, dac_volts):
    """Codes resolved below one step by the plate residue after the last decision.

    The column plate sits half a unit above its count, so the residue of an exact
    conversion is half a step and the resolved level equals the count.
    """
    counts = np.asarray(counts, dtype=float)
    column_volts = np.asarray(column_volts, dtype=float)
    step = (column_volts[-1] - column_volts[0]) / (counts[-1] - counts[0])
    if not step > 0:
        raise MeasurementError(f"column plate does not rise with the count (step {step:g} V)")
    residue = (column_volts - np.asarray(dac_volts, dtype=float)) / step
    return np.asarray(codes, dtype=float) + residue - 0.5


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

def conversion_codes(schedule, path):
    time, values = read_wrdata(path, CODE_BITS + 3)
    codes = [code_at(time, values[:, :CODE_BITS], conversion.code_time)
             for conversion in schedule.conversions]
    done = [sample(time, values[:, CODE_BITS], conversion.code_time)[0]
            for conversion in schedule.conversions]
    if min(done) < LOGIC_HIGH:
        raise MeasurementError("done is low where a code is read")
    plates = [sample(time, values[:, CODE_BITS + 1:], conversion.residue_time)
              for conversion in schedule.conversions]
    return codes, np.array(plates)


def function_report(folder):
    schedule = stimulus.SCHEDULES["column_function"]
    codes, _ = conversion_codes(schedule, folder / "column_function.txt")
    errors = 0
    for conversion, code in zip(schedule.conversions, codes):
        wrong = code != conversion.count
        errors += wrong
        print(f"conversion act 0x{conversion.act:02x} count {conversion.count} code {code}"
              + (" WRONG" if wrong else ""))
    print(f"errors = {errors}")


def transfer_report(folder):
    schedule = stimulus.SCHEDULES["column_transfer"]
    codes, plates = conversion_codes(schedule, folder / "column_transfer.txt")
    counts = [conversion.count for conversion in schedule.conversions]
    resolved = resolved_levels(counts, codes, plates[:, 0], plates[:, 1])
    for count, code, level in zip(counts, codes, resolved):
        print(f"count {count} code {code} resolved {level:.3f}")
    print(f"inl_lsb = {endpoint_inl(counts, codes):.4f}")
    print(f"resolved_inl_lsb = {endpoint_inl(counts, resolved):.4f}")
    print(f"wrong_codes = {sum(code != count for code, count in zip(codes, counts))}")


PROBE = re.compile(r"^probe\s+(\S+)\s+(\S+)\s*$")


def read_probes(path):
    probes = []
    for line in Path(path).read_text().splitlines():
        match = PROBE.match(line.strip())
        if match:
            try:
                probes.append((float(match.group(1)), float(match.group(2))))
            except ValueError as error:
                raise MeasurementError(f"unreadable probe line: {line}") from error
    return probes


def mismatch_report(folder):
    probes = read_probes(folder / "run.log")
    error = step_error(probes, 60)
    print(f"probes = {len(probes)}")
    print(f"code_error_lsb = {error:.4f}")


REPORTS = {"function": function_report, "transfer": transfer_report, "mismatch": mismatch_report}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in REPORTS:
        sys.exit(f"usage: measure.py {'|'.join(REPORTS)}")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        REPORTS[sys.argv[1]](folder)
    except MeasurementError as error:
        sys.exit(f"measurement failed: {error}")
