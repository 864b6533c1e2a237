import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "budget"))

import budget  # noqa: E402
from model import bench, blocks, column, equations, extracted  # noqa: E402

UNIT = (2.1, 2.1)
HALF = (1.44, 1.44)
CASES = ROOT / "tests" / "cases"


def ideal_array(heavy_dac_bit=None):
    """The array as its netlist would give it with no wiring: 192.5 units a plate."""
    array = extracted.Array(ports=["col", "dac", *column.BOTTOMS, "vss"])
    for row in range(column.ROWS):
        for bit in range(column.BITS):
            array.units[("col", f"bcol{column.BITS * row + bit}", *UNIT)] = 2 ** bit
    array.units[("col", "half", *HALF)] = 1
    array.units[("col", "vss", *UNIT)] = 72
    for bit in range(column.DAC_BITS):
        array.units[("dac", f"bdac{bit}", *UNIT)] = 2 ** bit + (bit == heavy_dac_bit)
    array.units[("dac", "vss", *HALF)] = 1
    array.units[("dac", "vss", *UNIT)] = 65
    return array


def quiet_blocks(threshold=0.0):
    volts = np.linspace(-0.1, 0.9, 101)
    return blocks.Blocks(unit_farads={UNIT: 10e-15, HALF: 5e-15}, unit_sigma=0.0, load_volts=volts,
                         load_charge=np.zeros((2, volts.size)), threshold_cms=np.array([0.0, 0.9]),
                         thresholds=np.array([threshold, threshold]), spread_cms=np.array([0.0, 0.9]),
                         spreads=np.zeros(2), noise_v=0.0, residue_v=0.0, leak_a=0.0)


def sweep(model, counts=range(121)):
    patterns = [column.sweep_pattern(count) for count in counts]
    weights = np.array([weights for weights, _ in patterns])
    act = np.array([act for _, act in patterns])
    code, col, dac = model.convert(column.column_drive(weights, act, model.vref))
    return code, equations.resolved_level(code, col, dac, model.step_volts())


# EQUATIONS

def test_budget_and_model_share_one_module():
    assert budget.endpoint_inl is equations.endpoint_inl
    assert budget.plate_voltage is equations.plate_voltage
    assert budget.kt_over_c_v(budget.Parameters(), 2e-12) == equations.kt_over_c_v(300.15, 2e-12)


def test_endpoint_deviation_of_a_bent_line():
    counts = np.array([0, 8, 16, 24])
    levels = np.array([0.0, 8.5, 16.0, 24.0])
    assert equations.endpoint_deviation(counts, levels) == pytest.approx([0, 0.5, 0, 0])


def test_differential_nonlinearity_of_a_missing_step():
    assert equations.differential_nonlinearity([0.0, 1.0, 1.0, 3.0]) == pytest.approx([0.0, -1.0, 1.0])


def test_two_plates_share_charge_as_capacitors():
    # 100 fF to a net at 1 V and 100 fF to ground on each plate, the plates coupled by 50 fF
    volts = equations.two_plates((250e-15, 250e-15, 50e-15), np.array([[100e-15, 0.0]]), np.zeros((1, 2)),
                                 [lambda v: 0 * v] * 2, [lambda v: 0 * v] * 2, guess=0.0)
    # 250 Vc - 50 Vd = 100 and 250 Vd - 50 Vc = 0
    assert volts[0] == pytest.approx([100 * 250 / (250 ** 2 - 50 ** 2), 100 * 50 / (250 ** 2 - 50 ** 2)])


# KNOWN ANSWERS OF THE COLUMN

def test_ideal_capacitors_give_zero_inl():
    model = column.Column(ideal_array(), quiet_blocks(), 1.2, 300.15)
    code, levels = sweep(model)
    assert np.array_equal(code, np.arange(121))
    assert np.max(np.abs(equations.endpoint_deviation(np.arange(121), levels))) < 1e-6
    assert model.step_volts() == pytest.approx(1.2 / 192.5, rel=1e-9)


def test_a_dac_bit_one_unit_heavy_misses_one_step():
    model = column.Column(ideal_array(heavy_dac_bit=3), quiet_blocks(), 1.2, 300.15)
    code, levels = sweep(model)
    dnl = equations.differential_nonlinearity(levels)
    # count 8 refuses the heavy bit and keeps 1.5 units of residue, count 9 takes it with half a unit
    assert code[8] == 7 and code[9] == 8
    assert dnl[8] == pytest.approx(-1.0, abs=0.03)
    assert np.min(dnl) == pytest.approx(-1.0, abs=0.03)


def test_an_offset_of_one_lsb_moves_every_code_by_one():
    model = column.Column(ideal_array(), quiet_blocks(threshold=1.2 / 192.5), 1.2, 300.15)
    code, _ = sweep(model)
    assert code[0] == 0
    assert np.array_equal(code[1:], np.arange(120))


def test_offset_of_the_transition_follows_the_threshold():
    model = column.Column(ideal_array(), quiet_blocks(threshold=-0.25 * 1.2 / 192.5), 1.2, 300.15)
    weights, act = column.sweep_pattern(60)
    assert model.transition_error(weights, act, 60) == pytest.approx(0.25, abs=1e-6)


def test_patterns_hold_their_count():
    rng = np.random.default_rng(1)
    for count in (0, 1, 15, 16, 60, 105, 119, 120):
        weights, act = column.patterns_at(count, 50, rng)
        assert np.all(column.count_of(weights, act) == count)
        assert np.all(weights <= 15) and np.all(weights >= 0)


# BLOCK-RUN FIGURES AND THE NETLIST

def test_figures_read_printed_values():
    assert blocks.figures("noise_uv_rms = 227.1\nother = 1", ["noise_uv_rms"]) == {"noise_uv_rms": 227.1}


@pytest.mark.parametrize("text", ["", "noise_uv_rms = abc", "noise_uv_rms = nan", "noise_uv_rms = 1\nnoise_uv_rms = 2"])
def test_a_missing_or_garbled_figure_fails(text):
    with pytest.raises(blocks.BlockRunError):
        blocks.figures(text, ["noise_uv_rms"])


def test_a_staircase_turns_where_its_decisions_do():
    time = np.linspace(0, 4.2e-6, 4201)
    # decisions low up to step 24 of 40, then high
    difference = np.where(time < 24 * 100e-9 + 50e-9, -1.0, 1.0)
    assert blocks.turning_point(time, difference, 0.0, 1e-3) == pytest.approx(3.5e-3)


def test_a_shorter_staircase_turns_about_its_own_middle():
    time = np.linspace(0, 2.6e-6, 2601)
    # 25 decisions, the first 14 low
    difference = np.where(time < 14 * 100e-9 + 50e-9, -1.0, 1.0)
    assert blocks.turning_point(time, difference, 2e-3, 1e-3, steps=25) == pytest.approx(3.5e-3)


def test_a_staircase_that_never_turns_fails():
    time = np.linspace(0, 4.2e-6, 4201)
    with pytest.raises(blocks.BlockRunError):
        blocks.turning_point(time, -np.ones_like(time), 0.0, 1e-3)


def test_a_spread_run_writes_every_sample():
    lines = blocks.spread_samples(6, 41)
    instances = [line for line in lines if line.startswith("xs")]
    control = " ".join(lines[lines.index(".control"):])
    assert instances == [f"xs{index} srcp srcn clksrc vdd sample" for index in range(1, 7)]
    assert [f"v(xs{index}.outp)-v(xs{index}.outn)" in control for index in range(1, 8)] == [True] * 6 + [False]
    assert "tran 1n 4100n" in lines and "set num_threads=1" in lines
    assert blocks.SPREAD_SAMPLES == 30


def test_a_spread_run_draws_from_its_own_seed(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param mc_mm_switch=0\n.option seed=3 reltol=1e-3\n.temp 27\n")
    copy = blocks.seeded_header(header, 4, tmp_path / "headers")
    assert copy.read_text() == "* tt\n.param mc_mm_switch=0\n.option seed=7 reltol=1e-3\n.temp 27\n"
    assert blocks.seeded_header(header, 0, tmp_path / "headers").read_text() == header.read_text()


@pytest.mark.parametrize("text", ["* tt\n.option reltol=1e-3\n", ".option seed=1\n.option seed=2\n", ".option seed=x\n"])
def test_a_header_without_one_seed_fails(tmp_path, text):
    header = tmp_path / "header.spice"
    header.write_text(text)
    with pytest.raises(blocks.BlockRunError):
        blocks.seeded_header(header, 1, tmp_path)


def test_the_extracted_array_is_read_unit_by_unit(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt solcim_cap_array col dac bcol0 half vss\n"
                       "X0 col bcol0 sky130_fd_pr__cap_mim_m3_1 l=2.1 w=2.1\n"
                       "X1 col bcol0 sky130_fd_pr__cap_mim_m3_1 l=2.1 w=2.1\n"
                       "X2 dac vss sky130_fd_pr__cap_mim_m3_1 l=1.44 w=1.44\n"
                       "Cw0 bcol0 col 1.5e-15\nCw1 col dac 2f\n.ends\n")
    array = extracted.read_array(netlist)
    assert array.units[("col", "bcol0", 2.1, 2.1)] == 2
    table = extracted.capacitance_table(array, {UNIT: 10e-15, HALF: 5e-15})
    assert table[("bcol0", "col")] == pytest.approx(21.5e-15)
    assert table[("col", "dac")] == pytest.approx(2e-15)


@pytest.mark.parametrize("body", ["", "X0 col bcol0 sky130_fd_pr__cap_mim_m3_1 l=2.1\n",
                                  "R0 col bcol0 100\n", "Cw0 col dac lots\n"])
def test_a_missing_or_garbled_array_fails(tmp_path, body):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt solcim_cap_array col dac bcol0 half vss\n" + body + ".ends\n")
    with pytest.raises(extracted.NetlistError):
        extracted.read_array(netlist)


def test_no_netlist_fails(tmp_path):
    with pytest.raises(extracted.NetlistError):
        extracted.read_array(tmp_path / "missing.spice")


# FIGURES OF THE BENCHES

def test_code_statistics_keep_the_offset_in_the_rms():
    mean, sigma, rms = bench.code_statistics([0.5, 1.5])
    assert (mean, sigma, rms) == pytest.approx((1.0, np.sqrt(0.5), np.sqrt(1.25)))
    assert bench.code_statistics([-0.3] * 4) == pytest.approx((-0.3, 0.0, 0.3))


@pytest.mark.parametrize("errors", [[], [0.2], [0.1, np.nan], [[0.1, 0.2], [0.3, 0.4]]])
def test_too_few_or_garbled_code_errors_fail(errors):
    with pytest.raises(bench.BenchError):
        bench.code_statistics(errors)


def test_an_offset_of_the_levels_is_their_difference():
    levels = np.arange(0.0, 121.0, 8.0)
    assert bench.level_difference(levels + 0.25, levels) == pytest.approx(0.25)
    # a gain error of 0.1 % reaches 0.12 LSB at count 120, where the endpoint fit would hide it
    assert bench.level_difference(levels * 1.001, levels) == pytest.approx(0.12)


def test_the_level_difference_is_the_worst_in_either_order():
    first = np.array([0.2, 0.0, 0.0])
    second = np.array([0.0, 0.0, 0.5])
    assert bench.level_difference(first, second) == pytest.approx(0.5)
    assert bench.level_difference(second, first) == pytest.approx(0.5)
    assert bench.level_difference(first, -second) == pytest.approx(0.5)


@pytest.mark.parametrize("first, second", [([0.0, 8.0], [0.0, 8.0, 16.0]), ([], []), (None, [0.0]),
                                           ([0.0, np.nan], [0.0, 8.0]), ([[0.0]], [[0.0]])])
def test_levels_that_cannot_be_compared_fail(first, second):
    with pytest.raises(bench.BenchError):
        bench.level_difference(first, second)


def test_the_sweep_keeps_its_inl_counts_among_others():
    sweep = list(range(0, 121, 8))
    assert bench.sweep_conversions(sweep + [7, 105]) == list(range(16))
    assert bench.sweep_conversions([7] + sweep + [105]) == list(range(1, 17))


@pytest.mark.parametrize("counts", [list(range(0, 113, 8)), list(range(0, 121, 8)) + [16], list(range(120, -1, -8)), []])
def test_a_sweep_without_its_inl_counts_once_in_order_fails(counts):
    with pytest.raises(bench.BenchError):
        bench.sweep_conversions(counts)
