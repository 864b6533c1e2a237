import argparse
import csv
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import blocks, column, equations, extracted, transistors  # noqa: E402

SEED = 60
PATTERNS = 200        # patterns at each count for the histograms
DICE = 400            # mismatch dice for the code sigma
OFFSET_PATTERNS = 400
COUNTS = np.arange(0, 121)
SIGMA_COUNT = 60
SWEEP_COUNTS = list(range(0, 121, 8))  # the transfer sweep's INL counts


class BenchError(Exception):
    pass


def environment():
    """The corner as signoff gives it to a command."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VREF"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]),
            float(os.environ["SIGNOFF_TEMP"]) + 273.15, float(os.environ["SIGNOFF_VREF"]))


def build(header, netlist, folder, vref, temperature_k, statistics):
    array = extracted.read_array(netlist)
    found = blocks.run_blocks(header, netlist, folder / "blocks", statistics)
    missing = [size for size in array.sizes() if size not in found.unit_farads]
    if missing:
        raise BenchError(f"no block run for MIM units of {missing}")
    return column.Column(array, found, vref, temperature_k)


# FIGURES OF THE MODEL

def linearity(model):
    """Resolved level at every count on the transfer sweep's patterns, with its INL and DNL."""
    patterns = [column.sweep_pattern(int(count)) for count in COUNTS]
    weights = np.array([weights for weights, _ in patterns])
    act = np.array([act for _, act in patterns])
    code, col, dac = model.convert(column.column_drive(weights, act, model.vref))
    levels = equations.resolved_level(code, col, dac, model.step_volts())
    return levels, equations.endpoint_deviation(COUNTS, levels), equations.differential_nonlinearity(levels)


def histograms(model):
    """Codes at every count over drawn patterns, with reset noise and the comparator noise estimate.

    Each pattern is converted once by the nominal column and once by a die of its own with
    unit and comparator mismatch drawn.
    """
    rng = np.random.default_rng(SEED + 1)
    rows = []
    for count in COUNTS:
        weights, act = column.patterns_at(int(count), PATTERNS, rng)
        drive = column.column_drive(weights, act, model.vref)
        nominal, _, _ = model.convert(drive, rng=rng)
        dice = column.network(model.array, model.blocks, rng, PATTERNS)
        spread, _, _ = model.convert(drive, net=dice, rng=rng, die_offset=rng.standard_normal(PATTERNS))
        for code in np.union1d(nominal, spread):
            rows.append((int(count), int(code), int(np.sum(nominal == code)), int(np.sum(spread == code))))
    return rows


def code_statistics(errors):
    """Mean, sigma and root mean square of code errors, the last about the ideal code."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 2 or not np.all(np.isfinite(errors)):
        raise BenchError(f"code errors are not two or more numbers: {errors!r}")
    return float(np.mean(errors)), float(np.std(errors, ddof=1)), float(np.sqrt(np.mean(errors ** 2)))


def code_sigma(model):
    """Code error at every count over mismatch dice, offset included, as the vref_dac search reads it."""
    rng = np.random.default_rng(SEED + 2)
    dice = column.network(model.array, model.blocks, rng, DICE)
    offsets = rng.standard_normal(DICE)
    table = []
    for count in COUNTS:
        weights, act = column.patterns_at(int(count), DICE, rng)
        errors = model.transition_error(weights, act, np.full(DICE, count), dice, offsets)
        table.append((int(count), *code_statistics(errors)))
    return table


def offset(model):
    """The nominal column's mean code error at count 60 over drawn patterns."""
    rng = np.random.default_rng(SEED + 3)
    weights, act = column.patterns_at(SIGMA_COUNT, OFFSET_PATTERNS, rng)
    return float(np.mean(model.transition_error(weights, act, np.full(OFFSET_PATTERNS, SIGMA_COUNT))))


def write_csv(path, header, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(header)
        writer.writerows(rows)


def model_bench():
    header, netlist, folder, temperature_k, vref = environment()
    model = build(header, netlist, folder, vref, temperature_k, statistics=True)
    found = model.blocks
    step = model.step_volts()
    lsb_noise = found.noise_v / step

    levels, inl, dnl = linearity(model)
    sigma = code_sigma(model)
    histogram = histograms(model)
    write_csv(folder / "model_linearity.csv", ["count", "resolved_level", "inl_lsb", "dnl_lsb"],
              [(int(count), f"{level:.5f}", f"{deviation:.5f}", f"{step_error:.5f}" if index else "")
               for index, (count, level, deviation, step_error) in enumerate(zip(COUNTS, levels, inl, np.r_[0, dnl]))])
    write_csv(folder / "model_code_sigma.csv", ["count", "mean_lsb", "sigma_lsb", "sigma_with_noise_estimate_lsb", "rms_lsb"],
              [(count, f"{mean:.5f}", f"{spread:.5f}", f"{np.hypot(spread, lsb_noise):.5f}", f"{rms:.5f}")
               for count, mean, spread, rms in sigma])
    write_csv(folder / "model_histograms.csv", ["count", "code", "nominal_column", "mismatch_dice"], histogram)
    write_csv(folder / "model_offset_against_common_mode.csv", ["common_mode_v", "threshold_mv", "sigma_mv"],
              [(cm, f"{1e3 * model.threshold(cm):.3f}", f"{1e3 * np.interp(cm, found.spread_cms, found.spreads):.3f}")
               for cm in found.threshold_cms])

    at_sixty = {count: figures for count, *figures in sigma}[SIGMA_COUNT]
    right = sum(nominal for count, code, nominal, _ in histogram if code == count)
    right_dice = sum(dice for count, code, _, dice in histogram if code == count)
    print(f"model unit {found.unit_farads[(2.1, 2.1)] * 1e15:.3f} fF, half {found.unit_farads[(1.44, 1.44)] * 1e15:.3f} fF, "
          f"unit sigma {100 * found.unit_sigma:.3f} % from {blocks.UNIT_SPREAD_SAMPLES} units")
    print(f"model plate totals {1e15 * model.nominal.totals[0]:.1f} and {1e15 * model.nominal.totals[1]:.1f} fF, "
          f"plates coupled by {1e15 * float(model.nominal.mutual):.2f} fF, step {1e3 * step:.4f} mV")
    print("model comparator threshold (nominal run) and sigma "
          f"({blocks.SPREAD_SAMPLES} samples) against common mode: "
          + ", ".join(f"{cm:g} V {1e3 * model.threshold(cm):+.2f} mV sigma {1e3 * np.interp(cm, found.spread_cms, found.spreads):.2f} mV"
                      for cm in found.spread_cms))
    print(f"model comparator noise {1e6 * found.noise_v:.0f} uV rms, an estimate from .noise")
    print(f"unit_ff = {found.unit_farads[(2.1, 2.1)] * 1e15:.4f}")
    print(f"step_mv = {1e3 * step:.4f}")
    print(f"offset_lsb = {offset(model):.4f}")
    print(f"gain_error_percent = {100 * ((levels[-1] - levels[0]) / 120 - 1):.4f}")
    print(f"resolved_inl_lsb = {np.max(np.abs(inl)):.4f}")
    print(f"dnl_lsb = {np.max(np.abs(dnl)):.4f}")
    print(f"code_mean_lsb = {at_sixty[0]:.4f}")
    print(f"code_sigma_lsb = {at_sixty[1]:.4f}")
    print(f"code_rms_lsb = {at_sixty[2]:.4f}")
    print(f"code_sigma_with_noise_estimate_lsb = {np.hypot(at_sixty[1], lsb_noise):.4f}")
    print(f"worst_code_sigma_lsb = {max(spread for _, _, spread, _ in sigma):.4f}")
    print(f"noise_estimate_lsb = {lsb_noise:.4f}")
    print(f"right_codes_percent = {100 * right / (PATTERNS * len(COUNTS)):.2f}")
    print(f"right_codes_mismatch_percent = {100 * right_dice / (PATTERNS * len(COUNTS)):.2f}")


def sweep_conversions(counts):
    """Places of the INL sweep's conversions among those of the transfer run, which may hold others."""
    places = [place for place, count in enumerate(counts) if count % 8 == 0 and 0 <= count <= 120]
    if [counts[place] for place in places] != SWEEP_COUNTS:
        raise BenchError(f"the transfer run does not hold counts 0 to 120 in steps of 8 once each, in order: {list(counts)}")
    return places


def level_difference(model_levels, transistor_levels):
    """Largest difference of the resolved levels, offset and gain included, in LSB."""
    model_levels = np.asarray(model_levels, dtype=float)
    transistor_levels = np.asarray(transistor_levels, dtype=float)
    if model_levels.shape != transistor_levels.shape or model_levels.ndim != 1 or model_levels.size == 0:
        raise BenchError(f"levels of {model_levels.shape} and {transistor_levels.shape} cannot be compared")
    if not (np.all(np.isfinite(model_levels)) and np.all(np.isfinite(transistor_levels))):
        raise BenchError("a resolved level is not a number")
    return float(np.max(np.abs(model_levels - transistor_levels)))


def agreement_bench():
    header, netlist, folder, temperature_k, vref = environment()
    model = build(header, netlist, folder, vref, temperature_k, statistics=False)
    counts, codes, col, dac = transistors.transfer(header, netlist, folder / "transfer")

    schedule = transistors.stimulus.SCHEDULES["column_transfer"]
    # each conversion's weights are those written in its own cycle 0
    weights = np.array([schedule.weights_at(conversion.accept + column.PERIOD) for conversion in schedule.sweep])
    act = np.array([conversion.act for conversion in schedule.sweep])
    if np.any(column.count_of(weights, act) != counts):
        raise BenchError("the model's patterns do not give the sweep's counts")
    model_codes, model_col, model_dac = model.convert(column.column_drive(weights, act, vref))

    # levels and INL over the sweep alone, since the step is taken from its ends
    places = sweep_conversions(counts)
    sweep = np.array(SWEEP_COUNTS)
    transistor_levels = transistors.measure.resolved_levels(
        sweep, np.array(codes)[places], np.array(col)[places], np.array(dac)[places])
    model_levels = transistors.measure.resolved_levels(sweep, model_codes[places], model_col[places], model_dac[places])
    transistor_deviation = equations.endpoint_deviation(sweep, transistor_levels)
    model_deviation = equations.endpoint_deviation(sweep, model_levels)

    for place, transistor_level, model_level in zip(places, transistor_levels, model_levels):
        print(f"count {counts[place]} transistors {codes[place]} {transistor_level:.3f} "
              f"model {model_codes[place]} {model_level:.3f}")
    print(f"transistor_resolved_inl_lsb = {np.max(np.abs(transistor_deviation)):.4f}")
    print(f"model_resolved_inl_lsb = {np.max(np.abs(model_deviation)):.4f}")
    print(f"inl_difference_lsb = {np.max(np.abs(model_deviation - transistor_deviation)):.4f}")
    print(f"level_difference_lsb = {level_difference(model_levels, transistor_levels):.4f}")
    print(f"transistor_wrong_codes = {int(np.sum(np.array(codes) != np.array(counts)))}")
    print(f"model_wrong_codes = {int(np.sum(model_codes != np.array(counts)))}")


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["model", "agreement"])
    options = parser.parse_args(arguments)
    try:
        {"model": model_bench, "agreement": agreement_bench}[options.bench]()
    except (BenchError, blocks.BlockRunError, extracted.NetlistError, ArithmeticError) as error:
        sys.exit(f"model {options.bench} failed: {error}")


if __name__ == "__main__":
    main()
