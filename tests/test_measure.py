import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "benches"))
import array_stimulus  # noqa: E402
import measure  # noqa: E402
import stimulus  # noqa: E402

CASES = Path(__file__).parent / "cases"


# ENDPOINT FIT

def test_straight_transfer_has_no_inl():
    counts = np.arange(0, 121, 8)
    assert measure.endpoint_inl(counts, 0.9 * counts + 3) == pytest.approx(0, abs=1e-12)


def test_bow_is_measured_in_steps_of_the_fit():
    counts = np.arange(0, 121, 8)
    bow = 0.5 * np.sin(np.pi * counts / 120)
    # halving the gain doubles the deviation in steps
    peak = 0.5 * np.sin(np.pi * 56 / 120)
    assert measure.endpoint_inl(counts, counts + bow) == pytest.approx(peak)
    assert measure.endpoint_inl(counts, 0.5 * (counts + bow)) == pytest.approx(peak)
    assert measure.endpoint_inl(counts, 0.5 * counts + bow) == pytest.approx(2 * peak)


@pytest.mark.parametrize("smaller, larger", [(3, 9), (9, 3)])
@pytest.mark.parametrize("sign", [1, -1])
def test_worst_deviation_in_either_order(smaller, larger, sign):
    counts = np.arange(0, 121, 8).astype(float)
    levels = counts.copy()
    levels[smaller] += sign * 0.4
    levels[larger] -= sign * 0.7
    assert measure.endpoint_inl(counts, levels) == pytest.approx(0.7)


def test_falling_transfer_fails():
    counts = np.arange(0, 121, 8)
    with pytest.raises(measure.MeasurementError):
        measure.endpoint_inl(counts, -counts)


def test_too_few_points_fail():
    with pytest.raises(measure.MeasurementError):
        measure.endpoint_inl([0, 120], [0, 120])


# RESIDUE

def test_exact_conversion_resolves_to_its_count():
    counts = np.array([0, 8, 60, 120])
    step = 5.6e-3
    column = (counts + 0.5) * step
    dac = counts * step
    assert measure.resolved_levels(counts, counts, column, dac) == pytest.approx(counts)


def test_residue_sign():
    counts = np.array([0, 60, 120])
    step = 5.6e-3
    column = (counts + 0.5) * step
    column[1] += 0.3 * step
    resolved = measure.resolved_levels(counts, counts, column, counts * step)
    assert resolved[1] == pytest.approx(60.3)


def test_code_one_low_is_resolved_by_the_residue():
    step = 5.6e-3
    counts = np.array([0, 60, 120])
    column = (counts + 0.5) * step
    codes = np.array([0, 59, 120])
    resolved = measure.resolved_levels(counts, codes, column, codes * step)
    assert resolved == pytest.approx(counts)


# SEARCH

def probes_for(step_scale, count=60, low=0.92, high=1.08, probes=9):
    result = []
    for probe in range(probes):
        scale = low if probe == 0 else high if probe == 1 else (low + high) / 2
        level = count if scale < step_scale else count - 4
        result.append((scale, level))
        if probe > 1:
            if level >= count:
                low = scale
            else:
                high = scale
    return result


@pytest.mark.parametrize("error", [0.0, 0.2, -0.2, 1.7, -4.1])
def test_search_finds_the_step(error):
    step_scale = (60.5 + error) / 60
    assert measure.step_error(probes_for(step_scale), 60) == pytest.approx(error, abs=0.05)


def test_search_without_a_step_fails():
    with pytest.raises(measure.MeasurementError):
        measure.step_error(probes_for(1.2), 60)


def test_search_with_overlapping_trials_fails():
    probes = [(0.92, 60), (1.08, 56), (1.0, 56), (1.02, 60)]
    with pytest.raises(measure.MeasurementError):
        measure.step_error(probes, 60)


def test_probes_read_from_a_log():
    probes = measure.read_probes(CASES / "mismatch_run.log")
    assert probes[:2] == [(0.92, 60.0), (1.08, 56.0)]
    assert measure.step_error(probes, 60) == pytest.approx(0.3, abs=0.05)


def test_garbled_probe_line_fails():
    with pytest.raises(measure.MeasurementError):
        measure.read_probes(CASES / "mismatch_garbled.log")


def test_log_without_probes_fails():
    with pytest.raises(measure.MeasurementError):
        measure.step_error(measure.read_probes(CASES / "no_probes.log"), 60)


def printed_figures(capsys):
    return measure.parse_figures(capsys.readouterr().out)


def test_search_report_prints_the_squared_error(tmp_path, capsys):
    # the last bracket is 1.0125 kept and 1.01375 rejected, so the step lies at 1.013125
    (tmp_path / "run.log").write_text((CASES / "mismatch_run.log").read_text())
    measure.mismatch_report(tmp_path)
    figures = printed_figures(capsys)
    assert figures["code_error_lsb"] == pytest.approx(0.2875, abs=1e-4)
    assert figures["code_error_sq_lsb2"] == pytest.approx(0.08265625, abs=1e-6)


@pytest.mark.parametrize("count, error, low, high", [(60, -0.6, 0.92, 1.08), (4, 0.4, 0.75, 1.5),
                                                     (4, -1.1, 0.75, 1.5)])
def test_squared_error_keeps_no_sign(tmp_path, capsys, count, error, low, high):
    probes = probes_for((count + 0.5 + error) / count, count=count, low=low, high=high)
    (tmp_path / "run.log").write_text("".join(f"probe {scale:.6f} {level}\n" for scale, level in probes))
    measure.search_report(tmp_path, count)
    figures = printed_figures(capsys)
    assert figures["code_error_lsb"] == pytest.approx(error, abs=0.05)
    assert figures["code_error_sq_lsb2"] == pytest.approx(figures["code_error_lsb"] ** 2, abs=1e-4)
    assert figures["code_error_sq_lsb2"] == pytest.approx(error ** 2, abs=0.12)


@pytest.mark.parametrize("error, right", [(0.3, 1), (-0.3, 1), (0.7, 0), (-0.7, 0)])
def test_right_code_within_half_an_lsb(tmp_path, capsys, error, right):
    probes = probes_for((60.5 + error) / 60)
    (tmp_path / "run.log").write_text("".join(f"probe {scale:.6f} {level}\n" for scale, level in probes))
    measure.search_report(tmp_path, 60)
    assert printed_figures(capsys)["right_code"] == right


@pytest.mark.parametrize("log", ["mismatch_garbled.log", "no_probes.log", None])
def test_search_report_without_a_readable_search_fails(tmp_path, capsys, log):
    if log:
        (tmp_path / "run.log").write_text((CASES / log).read_text())
    with pytest.raises(measure.MeasurementError):
        measure.mismatch_report(tmp_path)
    assert "code_error_sq_lsb2" not in capsys.readouterr().out


# WAVEFORMS

def write_codes(path, schedule, codes, done=1.0, plates=None, sums=None):
    """plates: (column, DAC) volts held through each conversion's last cycle, 0.3 V by default.

    sums: the sum after each conversion, its code by default.
    """
    time = np.linspace(0, schedule.stop, 20001)
    columns = []
    for values, bits in ((codes, measure.CODE_BITS), (codes if sums is None else sums, measure.SUM_BITS)):
        for bit in range(bits - 1, -1, -1):
            level = np.zeros_like(time)
            for conversion, value in zip(schedule.conversions, values):
                window = ((time > conversion.accept + 9 * stimulus.PERIOD)
                          & (time < conversion.accept + 10 * stimulus.PERIOD))
                level[window] = value >> bit & 1
            columns.append(level)
    columns.append(np.full_like(time, done))
    for plate in range(2):
        level = np.full_like(time, 0.3)
        for conversion, volts in zip(schedule.conversions, plates or []):
            last_cycle = (time > conversion.accept + 9 * stimulus.PERIOD) & (time < conversion.accept + 10 * stimulus.PERIOD)
            level[last_cycle] = volts[plate]
        columns.append(level)
    rows = np.column_stack([value for column in columns for value in (time, column)])
    np.savetxt(path, rows)


def test_codes_are_read_at_their_conversions(tmp_path):
    schedule = stimulus.SCHEDULES["column_function"]
    expected = [conversion.count for conversion in schedule.conversions]
    write_codes(tmp_path / "codes.txt", schedule, expected)
    codes, sums, _ = measure.conversion_codes(schedule, tmp_path / "codes.txt")
    assert codes == expected
    assert sums == expected


def test_low_done_fails(tmp_path):
    schedule = stimulus.SCHEDULES["column_function"]
    write_codes(tmp_path / "codes.txt", schedule, [0] * len(schedule.conversions), done=0.0)
    with pytest.raises(measure.MeasurementError):
        measure.conversion_codes(schedule, tmp_path / "codes.txt")


# BIT-SERIAL SUMS

def conversions(counts, accumulates):
    return stimulus.Schedule("sums", 1e-5, [stimulus.Conversion(index * 1e-6, 0, count, accumulate=accumulate)
                                            for index, (count, accumulate) in enumerate(zip(counts, accumulates))])


def test_sums_double_and_add_plane_by_plane():
    schedule = conversions([120, 56, 3, 100, 7], [False, True, True, False, True])
    assert measure.expected_sums(schedule) == [120, 296, 595, 100, 207]


def test_sums_saturate_and_start_afresh():
    schedule = conversions([120] * 6 + [60], [False] + [True] * 5 + [False])
    assert measure.expected_sums(schedule) == [120, 360, 840, 1800, 2047, 2047, 60]


def serial_run(folder, name, wrong=()):
    """A bit-serial bench's code file, each sum right except at the conversions in wrong."""
    schedule = stimulus.SCHEDULES[name]
    counts = [conversion.count for conversion in schedule.conversions]
    sums = [total + 1 if index in wrong else total for index, total in enumerate(measure.expected_sums(schedule))]
    write_codes(folder / f"{name}.txt", schedule, counts, sums=sums)
    return schedule


def test_vectors_end_at_their_products():
    for name in ("column_bitserial", "column_bitserial_corners"):
        schedule = stimulus.SCHEDULES[name]
        sums = measure.expected_sums(schedule)
        assert [sums[vector.last] for vector in schedule.vectors] == [vector.product for vector in schedule.vectors]
    assert [vector.product for vector in stimulus.SCHEDULES["column_bitserial"].vectors] == [596, 256]
    assert [vector.product for vector in stimulus.SCHEDULES["column_bitserial_corners"].vectors] == [422, 1800]


def test_right_sums_give_no_wrong_sum(tmp_path, capsys):
    schedule = serial_run(tmp_path, "column_bitserial")
    measure.code_report(schedule, tmp_path / "column_bitserial.txt")
    figures = printed_figures(capsys)
    assert figures["wrong_sums"] == 0 and figures["wrong_vectors"] == 0 and figures["errors"] == 0


@pytest.mark.parametrize("wrong, sums, vectors", [((1,), 1, 0), ((3,), 1, 1), ((3, 7), 2, 2), ((0, 5, 6), 3, 0)])
def test_each_wrong_sum_counts(tmp_path, capsys, wrong, sums, vectors):
    schedule = serial_run(tmp_path, "column_bitserial", wrong)
    measure.code_report(schedule, tmp_path / "column_bitserial.txt")
    figures = printed_figures(capsys)
    assert figures["wrong_sums"] == sums and figures["wrong_vectors"] == vectors


def test_sums_missing_from_the_file_fail(tmp_path):
    schedule = stimulus.SCHEDULES["column_bitserial"]
    time = np.linspace(0, schedule.stop, 101)
    np.savetxt(tmp_path / "codes.txt", np.column_stack([time, np.zeros_like(time)] * (measure.CODE_BITS + 3)))
    with pytest.raises(measure.MeasurementError):
        measure.conversion_codes(schedule, tmp_path / "codes.txt")


def write_supply(path, schedule, vdd_amps=-1e-6, vref_amps=-0.5e-6, logic_amps=-0.2e-6, vdd=1.8, vref=1.2, stop=None):
    time = np.linspace(0, schedule.stop if stop is None else stop, 40001)
    columns = [np.full_like(time, value) for value in (vdd_amps, vref_amps, logic_amps, vdd, vref)]
    np.savetxt(path, np.column_stack([value for column in columns for value in (time, column)]))


def test_vector_energy_integrates_power_over_four_conversions(tmp_path):
    schedule = stimulus.SCHEDULES["column_bitserial"]
    write_supply(tmp_path / "supply.txt", schedule)
    energies = measure.vector_energies(schedule, tmp_path / "supply.txt")
    # 1.8 uW from vdd and 0.6 uW from vref over 4 us, 0.36 uW in the interface cells
    assert len(energies) == len(schedule.vectors)
    for column, interface in energies:
        assert column == pytest.approx(9.6, rel=1e-3)
        assert interface == pytest.approx(1.44, rel=1e-3)


def test_vector_energy_counts_each_supply_at_its_own_volts(tmp_path):
    schedule = stimulus.SCHEDULES["column_bitserial_corners"]
    write_supply(tmp_path / "supply.txt", schedule, vdd_amps=0.0, vref_amps=-1e-6, logic_amps=0.0)
    energies = measure.vector_energies(schedule, tmp_path / "supply.txt")
    assert [column for column, _ in energies] == pytest.approx([4.8, 4.8], rel=1e-3)


def test_vector_energy_of_a_run_cut_short_fails(tmp_path):
    schedule = stimulus.SCHEDULES["column_bitserial_corners"]
    write_supply(tmp_path / "supply.txt", schedule, stop=schedule.stop / 2)
    with pytest.raises(measure.MeasurementError):
        measure.vector_energies(schedule, tmp_path / "supply.txt")


def test_vector_energy_without_its_file_fails(tmp_path):
    with pytest.raises(measure.MeasurementError):
        measure.vector_energies(stimulus.SCHEDULES["column_bitserial"], tmp_path / "absent.txt")


def test_bitserial_report_prints_sums_and_energy(tmp_path, capsys):
    serial_run(tmp_path, "column_bitserial_corners")
    write_supply(tmp_path / "column_bitserial_corners_supply.txt", stimulus.SCHEDULES["column_bitserial_corners"])
    measure.bitserial_report(tmp_path, "column_bitserial_corners")
    figures = printed_figures(capsys)
    assert figures["wrong_sums"] == 0
    assert figures["vector_energy_pj"] == pytest.approx(9.6, rel=1e-3)


STEP_VOLTS = 5.6e-3


def write_transfer(folder, codes=None, residues=None):
    """A transfer run whose codes and residues (in LSB above an exact conversion) are given by count."""
    schedule = stimulus.SCHEDULES["column_transfer"]
    counts = [conversion.count for conversion in schedule.conversions]
    found = [(codes or {}).get(count, count) for count in counts]
    plates = [((count + 0.5 + (residues or {}).get(count, 0.0)) * STEP_VOLTS, code * STEP_VOLTS)
              for count, code in zip(counts, found)]
    write_codes(folder / "column_transfer.txt", schedule, found, plates=plates)


def test_exact_transfer_has_no_inl_and_no_wrong_code(tmp_path, capsys):
    write_transfer(tmp_path)
    measure.transfer_report(tmp_path)
    figures = printed_figures(capsys)
    assert figures["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["resolved_inl_lsb"] == pytest.approx(0, abs=1e-3)
    assert figures["wrong_codes"] == 0


@pytest.mark.parametrize("codes, wrong", [({7: 6}, 1), ({105: 104}, 1), ({7: 0, 105: 127}, 2)])
def test_odd_counts_are_wrong_codes_outside_the_inl(tmp_path, capsys, codes, wrong):
    write_transfer(tmp_path, codes=codes)
    measure.transfer_report(tmp_path)
    figures = printed_figures(capsys)
    assert figures["wrong_codes"] == wrong
    assert figures["inl_lsb"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("codes, inl, wrong", [({56: 57}, 1.0, 1), ({56: 57, 7: 8}, 1.0, 2),
                                               ({48: 46, 105: 106}, 2.0, 2)])
def test_sweep_codes_set_the_inl(tmp_path, capsys, codes, inl, wrong):
    write_transfer(tmp_path, codes=codes)
    measure.transfer_report(tmp_path)
    figures = printed_figures(capsys)
    assert figures["inl_lsb"] == pytest.approx(inl, abs=1e-9)
    assert figures["wrong_codes"] == wrong


@pytest.mark.parametrize("sweep, odd", [(0.3, -0.6), (-0.3, 0.6)])
def test_odd_residues_stay_out_of_the_resolved_inl(tmp_path, capsys, sweep, odd):
    write_transfer(tmp_path, residues={64: sweep, 7: odd, 105: odd})
    measure.transfer_report(tmp_path)
    out = capsys.readouterr().out
    assert measure.parse_figures(out)["resolved_inl_lsb"] == pytest.approx(abs(sweep), abs=1e-3)
    assert f"\noutside the fit: count 7 code 7 resolved {7 + odd:.3f}\n" in out
    assert f"\ncount 64 code 64 resolved {64 + sweep:.3f}\n" in out


def test_transfer_cut_before_its_odd_counts_fails(tmp_path):
    write_transfer(tmp_path)
    rows = np.loadtxt(tmp_path / "column_transfer.txt")
    end = stimulus.SCHEDULES["column_transfer"].sweep[-1].accept + stimulus.CYCLES * stimulus.PERIOD
    np.savetxt(tmp_path / "column_transfer.txt", rows[rows[:, 0] < end])
    with pytest.raises(measure.MeasurementError):
        measure.transfer_report(tmp_path)


def test_bit_between_levels_fails():
    time = np.array([0.0, 1.0])
    bits = np.array([[0.5] * 7, [0.5] * 7])
    with pytest.raises(measure.MeasurementError):
        measure.code_at(time, bits, 0.5)


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(tmp_path / "absent.txt", 10)


def test_wrong_column_count_fails():
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(CASES / "wrdata_short.txt", 10)


def test_sample_outside_the_run_fails():
    with pytest.raises(measure.MeasurementError):
        measure.sample(np.array([0.0, 1.0]), np.array([[0.0], [1.0]]), 2.0)


# SCHEDULES

def test_transfer_counts_follow_the_written_weights():
    schedule = stimulus.SCHEDULES["column_transfer"]
    assert [c.count for c in schedule.sweep] == list(range(0, 121, 8))
    assert [c.count for c in schedule.conversions] == list(range(0, 121, 8)) + [7, 105]
    assert schedule.conversions[:len(schedule.sweep)] == schedule.sweep
    for conversion in schedule.conversions:
        weights = schedule.weights_at(conversion.accept + 2 * stimulus.PERIOD)
        assert stimulus.count_of(weights, conversion.act) == conversion.count


def test_transfer_odd_counts_set_the_low_dac_bits():
    schedule = stimulus.SCHEDULES["column_transfer"]
    odd = [conversion.count for conversion in schedule.conversions if not conversion.in_sweep]
    assert all(count % 8 == 0 for count in (conversion.count for conversion in schedule.sweep))
    for bit in range(3):
        assert any(count >> bit & 1 for count in odd)


def deck_stop(name):
    text = (Path(__file__).parents[1] / "benches" / f"{name}.sp").read_text()
    stops = re.findall(r"(?m)^tran 50n (\S+)u$", text)
    assert len(stops) == 1
    return float(stops[0]) * 1e-6


@pytest.mark.parametrize("name", ["column_transfer", "column_power", "column_function", "column_bitserial",
                                  "column_bitserial_corners"])
def test_deck_runs_to_the_end_of_its_schedule(name):
    assert deck_stop(name) == pytest.approx(stimulus.SCHEDULES[name].stop, abs=1e-12)


def test_function_reads_every_row_alone():
    schedule = stimulus.SCHEDULES["column_function"]
    reads = schedule.conversions[:stimulus.ROWS]
    assert [c.count for c in reads] == stimulus.FUNCTION_WEIGHTS


def test_function_reaches_the_top_of_the_range():
    schedule = stimulus.SCHEDULES["column_function"]
    counts = [conversion.count for conversion in schedule.conversions]
    assert 120 in counts and 105 in counts
    for conversion in schedule.conversions:
        weights = schedule.weights_at(conversion.accept)
        assert stimulus.count_of(weights, conversion.act) == conversion.count


def test_function_writes_start_opposite_and_avoid_conversions():
    schedule = stimulus.SCHEDULES["column_function"]
    first = schedule.writes[:stimulus.ROWS]
    assert [weight for _, _, weight in first] == [15 - weight for weight in schedule.preset]
    for time, _, _ in schedule.writes:
        for conversion in schedule.conversions:
            busy = (conversion.accept + stimulus.PERIOD, conversion.accept + stimulus.CYCLES * stimulus.PERIOD)
            assert not busy[0] - stimulus.WRITE < time < busy[1]


def test_accepts_fall_on_rising_clock_edges():
    for schedule in stimulus.SCHEDULES.values():
        for conversion in schedule.conversions:
            cycles = conversion.accept / stimulus.PERIOD
            assert cycles == pytest.approx(round(cycles), abs=1e-6)


def test_bitserial_converts_plane_3_first_back_to_back():
    for name in ("column_bitserial", "column_bitserial_corners"):
        schedule = stimulus.SCHEDULES[name]
        for vector in schedule.vectors:
            planes = schedule.conversions[vector.last - stimulus.PLANES + 1:vector.last + 1]
            assert [conversion.accumulate for conversion in planes] == [False, True, True, True]
            assert [conversion.act for conversion in planes] == [stimulus.plane_act(vector.activations, plane)
                                                                 for plane in (3, 2, 1, 0)]
            assert np.diff([conversion.accept for conversion in planes]) == pytest.approx([1e-6] * 3)
            for conversion in planes:
                assert schedule.weights_at(conversion.accept) == vector.weights


def test_bitserial_reaches_full_scale_on_written_weights():
    assert stimulus.SCHEDULES["column_bitserial_corners"].vectors[-1].product == 1800
    for name in ("column_bitserial", "column_bitserial_corners"):
        schedule = stimulus.SCHEDULES[name]
        assert schedule.writes and schedule.preset == [15 - weight for weight in stimulus.SERIAL_WEIGHTS]


def test_plane_bits_take_each_row_in_its_place():
    assert stimulus.plane_act([1, 2, 4, 8, 0, 0, 0, 15], 0) == 0b10000001
    assert stimulus.plane_act([1, 2, 4, 8, 0, 0, 0, 15], 3) == 0b10001000


def test_host_inputs_change_while_clk_is_high():
    for schedule in stimulus.SCHEDULES.values():
        levels = stimulus.start_levels(schedule) + stimulus.accumulate_levels(schedule)
        levels += [level for row in range(stimulus.ROWS) for level in stimulus.act_levels(schedule, row)]
        for time, _ in levels:
            phase = time % stimulus.PERIOD
            assert 0 < phase and phase + stimulus.EDGE < stimulus.PERIOD / 2


def test_power_converts_mid_scale_and_full_scale_in_own_periods():
    schedule = stimulus.SCHEDULES["column_power"]
    assert [conversion.count for conversion in schedule.conversions] == [60, 120]
    for index, conversion in enumerate(schedule.conversions):
        assert 0.25e-6 + index * 1e-5 < conversion.accept < conversion.code_time < 0.25e-6 + (index + 1) * 1e-5


def test_low_count_search_converts_four():
    schedule = stimulus.SCHEDULES["column_mismatch_low"]
    assert {conversion.count for conversion in schedule.conversions} == {4}
    assert len(schedule.conversions) == stimulus.PROBES


@pytest.mark.parametrize("error", [0.0, 0.4, -0.3, 1.2])
def test_low_count_search_finds_the_step(error):
    step_scale = (4.5 + error) / 4
    assert measure.step_error(probes_for(step_scale, count=4, low=0.75, high=1.5), 4) == pytest.approx(error, abs=0.05)


# POWER

POWER_STOP = stimulus.SCHEDULES["column_power"].stop


def power_log(path, count60, count120, extra="", reached="20.3"):
    lines = [f"reached_time_us = {reached}"] if reached is not None else []
    for workload, power in (("count60", count60), ("count120", count120)):
        lines += [f"power_{workload}_uw = {power}", f"vdd_{workload}_uw = 0.5", f"vref_{workload}_uw = 0.3",
                  f"vref_dac_{workload}_uw = 0.1", f"interface_logic_{workload}_uw = 0.08"]
    path.write_text("Circuit: column power\n" + "\n".join(lines) + "\n" + extra)
    return path


@pytest.mark.parametrize("count60, count120, worst, workload", [
    (0.862, 0.773, 0.862, "count60"), (0.773, 0.862, 0.862, "count120")])
def test_power_keeps_the_larger_workload(tmp_path, count60, count120, worst, workload):
    figures = measure.read_figures(power_log(tmp_path / "run.log", count60, count120))
    assert measure.worst_power(figures, POWER_STOP) == (pytest.approx(worst), workload)


def test_power_report_prints_the_larger(tmp_path, capsys):
    power_log(tmp_path / "run.log", "8.62e-01", "7.73e-01")
    measure.power_report(tmp_path)
    assert "power_uw = 0.8620" in capsys.readouterr().out


def test_power_from_a_full_run_gives_the_larger_workload(tmp_path, capsys):
    shutil.copy(CASES / "power_run.log", tmp_path / "run.log")
    measure.power_report(tmp_path)
    figures = printed_figures(capsys)
    assert figures["power_uw"] == pytest.approx(0.9479)
    assert figures["worst_workload_count"] == 60


def test_power_from_a_run_cut_short_fails(tmp_path, capsys):
    # the full-scale period holds figures, averaged over the part of it that ran, and the larger
    shutil.copy(CASES / "power_truncated.log", tmp_path / "run.log")
    with pytest.raises(measure.MeasurementError, match="reached"):
        measure.power_report(tmp_path)
    assert "power_uw" not in capsys.readouterr().out


@pytest.mark.parametrize("reached", [None, "20.2", "10.25", "x"])
def test_power_without_its_end_time_fails(tmp_path, reached):
    with pytest.raises(measure.MeasurementError):
        measure.power_report(power_log(tmp_path / "run.log", 0.8, 0.7, reached=reached).parent)


@pytest.mark.parametrize("workload", ["count60", "count120"])
@pytest.mark.parametrize("part", measure.POWER_PARTS)
def test_power_with_a_period_figure_missing_fails(tmp_path, workload, part):
    path = power_log(tmp_path / "run.log", 0.8, 0.7)
    path.write_text(re.sub(rf"(?m)^{part}_{workload}_uw = .*\n", "", path.read_text()))
    with pytest.raises(measure.MeasurementError, match=workload):
        measure.power_report(tmp_path)


def test_power_with_a_workload_missing_fails(tmp_path):
    (tmp_path / "run.log").write_text("reached_time_us = 20.3\npower_count60_uw = 0.8\n")
    with pytest.raises(measure.MeasurementError):
        measure.power_report(tmp_path)


@pytest.mark.parametrize("value", ["nan", "0.8x", "-0.8", "0"])
def test_power_garbled_or_not_positive_fails(tmp_path, value):
    with pytest.raises(measure.MeasurementError):
        measure.worst_power(measure.read_figures(power_log(tmp_path / "run.log", value, 0.7)), POWER_STOP)


def test_figure_printed_twice_fails(tmp_path):
    with pytest.raises(measure.MeasurementError):
        measure.read_figures(power_log(tmp_path / "run.log", 0.8, 0.7, "power_count60_uw = 0.9\n"))


def test_missing_log_fails(tmp_path):
    with pytest.raises(measure.MeasurementError):
        measure.power_report(tmp_path)


def test_power_deck_measures_each_period_under_its_own_names():
    text = (Path(__file__).parents[1] / "benches" / "column_power.sp").read_text()
    measures = re.findall(r"(?m)^meas tran (\w+) avg \S+ from=(\S+)u to=(\S+)u$", text)
    names = [name for name, _, _ in measures]
    assert len(names) == 12 and len(set(names)) == 12
    assert "while" not in text
    start, stop = stimulus.SCHEDULES["column_power"].window
    for workload, period in (("count60", (start, start + 1e-5)), ("count120", (start + 1e-5, stop))):
        windows = [(float(low) * 1e-6, float(high) * 1e-6) for name, low, high in measures if name.endswith(workload)]
        assert windows == [pytest.approx(period, abs=1e-12)] * 6
        for part in measure.POWER_PARTS:
            assert f'echo "{part}_{workload}_uw = $&{part}_{workload}_uw"' in text
    assert 'echo "reached_time_us = $&reached_us"' in text


# USER RUN

def test_weights_are_parsed_row_0_first():
    assert stimulus.parse_weights("3,12,5,10,15,0,9,14") == [3, 12, 5, 10, 15, 0, 9, 14]


@pytest.mark.parametrize("text", ["3,12,5,10,16,0,9,14", "3,12,5,10,15,0,9", "3,12,5,10,15,0,9,14,1",
                                  "3,12,5,x,15,0,9,14", "3,12,5,-1,15,0,9,14", "", "3,,5,10,15,0,9,14"])
def test_bad_weights_fail(text):
    with pytest.raises(ValueError):
        stimulus.parse_weights(text)


@pytest.mark.parametrize("text, acts", [("0xa5", [0xA5]), ("0XFF", [0xFF]), ("165", [165]), ("0x01,0xa5", [1, 0xA5])])
def test_activations_are_parsed(text, acts):
    assert stimulus.parse_acts(text) == acts


@pytest.mark.parametrize("text", ["0x100", "256", "0xzz", "a5", "-1", "", "0xa5,", "1.5"])
def test_bad_activations_fail(text):
    with pytest.raises(ValueError):
        stimulus.parse_acts(text)


@pytest.mark.parametrize("text, vectors", [("15,0,7,3,12,1,9,4", [[15, 0, 7, 3, 12, 1, 9, 4]]),
                                           ("0,0,0,0,0,0,0,1/15,15,15,15,15,15,15,15", [[0] * 7 + [1], [15] * 8])])
def test_four_bit_activations_are_parsed(text, vectors):
    assert stimulus.parse_vectors(text) == vectors


@pytest.mark.parametrize("text", ["15,0,7,3,12,1,9,16", "15,0,7", "15,0,7,3,12,1,9,4,1", "15,0,7,3,12,1,9,x",
                                  "15,0,7,3,12,1,9,4/", "0xf,0,0,0,0,0,0,0", "-1,0,0,0,0,0,0,0", ""])
def test_bad_four_bit_activations_fail(text):
    with pytest.raises(ValueError):
        stimulus.parse_vectors(text)


def test_user_vectors_round_trip(tmp_path):
    assert stimulus.main(["--weights", "3,12,5,10,15,0,9,14", "--act", "0xa5",
                          "--act4", "15,0,7,3,12,1,9,4", str(tmp_path)]) == 0
    schedule = stimulus.read_user(tmp_path)
    assert schedule.conversions[0].count == 22
    assert len(schedule.conversions) == 1 + stimulus.PLANES
    assert [vector.product for vector in schedule.vectors] == [427]
    assert measure.expected_sums(schedule)[schedule.vectors[0].last] == 427


def test_user_stimulus_round_trip(tmp_path):
    assert stimulus.main(["--weights", "3,12,5,10,15,0,9,14", "--act", "0xa5,0xff", str(tmp_path)]) == 0
    schedule = stimulus.read_user(tmp_path)
    assert [conversion.count for conversion in schedule.conversions] == [22, 68]
    text = (tmp_path / "column_user.spice").read_text()
    assert ".csparam stop_time = " in text and "vwl7 " in text


@pytest.mark.parametrize("arguments", [["--weights", "1,2,3"], ["--act", "0x1ff"], ["--weights", "16,0,0,0,0,0,0,0"]])
def test_bad_user_arguments_exit_non_zero_and_write_nothing(tmp_path, arguments, capsys):
    assert stimulus.main(arguments + [str(tmp_path / "user")]) != 0
    assert "stimulus.py:" in capsys.readouterr().err
    assert not (tmp_path / "user").exists()


def test_user_report_without_a_schedule_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(stimulus, "USER_FOLDER", str(tmp_path / "absent"))
    with pytest.raises(measure.MeasurementError):
        measure.user_report(tmp_path)


def test_makefile_writes_the_user_stimulus_where_the_deck_reads_it():
    makefile = (Path(__file__).parents[1] / "Makefile").read_text()
    deck = (Path(__file__).parents[1] / "benches" / "column_user.sp").read_text()
    assert f"USER_STIMULUS := {stimulus.USER_FOLDER}\n" in makefile
    assert f"$ROOT/{stimulus.USER_FOLDER}/column_user.spice" in deck


@pytest.mark.parametrize("variables", [["WEIGHTS=3,12,5,10,16,0,9,14"], ["WEIGHTS=3,12,5"], ["ACT=0x100"],
                                       ["ACT=0xg1"], ["WEIGHTS=3,12,5,10,15,0,9,14", "ACT=300"],
                                       ["ACT4=15,0,7,3,12,1,9,16"], ["ACT4=15,0,7"]])
def test_make_column_refuses_bad_arguments(variables):
    root = Path(__file__).parents[1]
    result = subprocess.run(["make", "-s", "-C", str(root), "column", "SIGNOFF=false", *variables],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "stimulus.py:" in result.stderr


# SEARCH CHECKS

def search_folder(root, design=-0.01, high=0.14, low=-0.16, no_step=None, low_count=-0.15):
    posts = {"design": design, "low_count": low_count, "half_unit_0p7": high, "half_unit_0p3": low,
             "search_no_step": no_step}
    for check, error in posts.items():
        run, bench = measure.SEARCH_RUNS[check]
        folder = root / run / "spec" / bench / "tt"
        folder.mkdir(parents=True)
        text = ("measurement failed: no code step between scales 0.7 and 0.8\n" if error is None
                else f"probes = 9\ncode_error_lsb = {error}\n")
        (folder / "post.log").write_text(text)
    return root


def test_search_checks_pass_on_expected_shifts(tmp_path):
    lines, failed = measure.judge_search_checks(search_folder(tmp_path))
    assert failed == 0
    assert "low_count, count 4: code error -0.1500 LSB" in lines


@pytest.mark.parametrize("high, low", [(-0.16, 0.14), (0.26, -0.16), (0.14, -0.01), (0.6, -0.6)])
def test_search_checks_catch_swapped_doubled_or_missing_shifts(tmp_path, high, low):
    _, failed = measure.judge_search_checks(search_folder(tmp_path, high=high, low=low))
    assert failed >= 1


def test_search_check_with_a_figure_where_no_step_lies_fails(tmp_path):
    _, failed = measure.judge_search_checks(search_folder(tmp_path, no_step=0.3))
    assert failed == 1


def test_search_checks_with_a_run_missing_fail(tmp_path):
    root = search_folder(tmp_path)
    (root / "half_unit_0p3.run" / "spec" / "column_mismatch" / "tt" / "post.log").unlink()
    with pytest.raises(measure.MeasurementError):
        measure.judge_search_checks(root)


def test_search_checks_report_exits_on_a_wrong_check(tmp_path):
    with pytest.raises(measure.MeasurementError):
        measure.search_checks_report(search_folder(tmp_path, high=-0.16))


@pytest.mark.parametrize("script, target, changed", [
    ("half_unit_0p7.sed", "cells/solcim_cap_array.spice", 1),
    ("half_unit_0p3.sed", "cells/solcim_cap_array.spice", 1),
    ("search_no_step.sed", "benches/column_mismatch.sp", 2)])
def test_search_check_scripts_change_exactly_their_lines(tmp_path, script, target, changed):
    root = Path(__file__).parents[1]
    copy = tmp_path / "copy"
    copy.write_text((root / target).read_text())
    subprocess.run(["sed", "-i", "-f", str(CASES / script), str(copy)], check=True)
    before = (root / target).read_text().splitlines()
    after = copy.read_text().splitlines()
    assert len(before) == len(after)
    assert sum(old != new for old, new in zip(before, after)) == changed


# ARRAY ALONE

def write_netlist(path, mutual=0.002):
    """An extracted array of 100 units a plate, whose plates carry mutual of each other's rise."""
    unit = measure.MIM_FARADS_PER_UM2 * (2.1 + measure.MIM_DW_UM) ** 2
    farads = mutual * 100 * unit / (1 - mutual)
    lines = [".subckt solcim_cap_array col dac " + " ".join(array_stimulus.COLUMN_NETS + array_stimulus.DAC_NETS) + " vss"]
    for plate in ("col", "dac"):
        lines += [f"X{plate}{index} {plate} vss sky130_fd_pr__cap_mim_m3_1 l=2.1 w=2.1" for index in range(100)]
    lines += [f"C0 col dac {farads:.6e}", ".ends"]
    (path / "cells.spice").write_text("\n".join(lines) + "\n")


def write_array(path, column_error=None, dac_error=None, coupling=None, mutual=0.002, step=0.006,
                dac_gain=0.0, heavy=None):
    """Plates at every sample time, with errors in units of one count.

    coupling: {net: LSB} that a net alone puts on the other plate; dac_gain: relative
    error of every DAC code; heavy: (net, units) added to one net's probe.
    """
    counts = np.array(array_stimulus.COUNTS, dtype=float)
    column = list((counts + 0.5) * step)
    dac = list(counts * (1 + dac_gain) * step)
    if column_error:
        column[column_error[0]] += column_error[1] * step
    if dac_error:
        dac[dac_error[0]] += dac_error[1] * step
    column.append(0.0)
    dac.append(0.0)
    for net in array_stimulus.PROBES[1:]:
        # each plate carries a share of the other's rise, as the plates couple
        own = (array_stimulus.UNITS[net] + (heavy[1] if heavy and heavy[0] == net else 0.0)) * step
        other = mutual * own + (coupling or {}).get(net, 0.0) * step
        if net in array_stimulus.COLUMN_NETS:
            column.append(own)
            dac.append(other)
        else:
            column.append(other)
            dac.append(own)
    times = array_stimulus.sample_times() + array_stimulus.probe_times()
    rows = []
    for time, high, low in zip(times, column, dac):
        for instant in (time - 5e-9, time + 5e-9):
            rows.append([instant, high, instant, low])
    np.savetxt(path / "array_transfer.txt", np.array(rows))
    write_netlist(path, mutual)


def figure_printed(capsys, name):
    figures = [line for line in capsys.readouterr().out.splitlines() if line.startswith(name + " =")]
    assert len(figures) == 1
    return float(figures[0].split("=")[1])


def inl_printed(capsys):
    return figure_printed(capsys, "inl_lsb")


def test_ideal_array_has_no_inl(tmp_path, capsys):
    write_array(tmp_path)
    measure.array_report(tmp_path)
    assert inl_printed(capsys) == pytest.approx(0, abs=1e-4)


@pytest.mark.parametrize("index, error", [(5, 0.3), (5, -0.3), (11, 0.6)])
def test_column_error_at_one_count_is_its_inl(tmp_path, capsys, index, error):
    write_array(tmp_path, column_error=(index, error))
    measure.array_report(tmp_path)
    assert inl_printed(capsys) == pytest.approx(abs(error), abs=1e-3)


def test_heavy_dac_code_reads_the_column_low(tmp_path, capsys):
    write_array(tmp_path, dac_error=(7, 0.25))
    measure.array_report(tmp_path)
    out = capsys.readouterr().out
    level = float(next(line for line in out.splitlines() if line.startswith("count 56 ")).split()[-1])
    assert level == pytest.approx(55.75, abs=1e-3)


def test_array_without_its_file_fails(tmp_path):
    with pytest.raises(measure.MeasurementError):
        measure.array_report(tmp_path)


def test_array_with_a_short_run_fails(tmp_path):
    write_array(tmp_path)
    rows = np.loadtxt(tmp_path / "array_transfer.txt")
    np.savetxt(tmp_path / "array_transfer.txt", rows[:10])
    with pytest.raises(measure.MeasurementError):
        measure.array_report(tmp_path)


def test_quiet_array_has_no_cross_coupling(tmp_path, capsys):
    write_array(tmp_path)
    measure.array_report(tmp_path)
    assert figure_printed(capsys, "cross_coupling_lsb") == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.1, -0.35), (-0.35, 0.1)])
def test_worst_cross_coupling_in_either_order(tmp_path, capsys, first, second):
    write_array(tmp_path, coupling={"bcol30": first, "bdac2": second})
    measure.array_report(tmp_path)
    assert figure_printed(capsys, "cross_coupling_lsb") == pytest.approx(0.35, abs=1e-6)


def probes_of(path):
    time, plates = measure.read_wrdata(path / "array_transfer.txt", 2)
    return np.array([measure.sample(time, plates, at) for at in array_stimulus.probe_times()])


def test_coupling_is_read_on_the_other_plate(tmp_path):
    write_array(tmp_path, coupling={"bcol5": 0.2, "bdac6": -0.1})
    rises = measure.probe_rises(probes_of(tmp_path))
    coupling = measure.cross_coupling(rises, 0.006, measure.mutual_shares(tmp_path / "cells.spice"))
    assert coupling["bcol5"] == pytest.approx(0.2)
    assert coupling["bdac6"] == pytest.approx(-0.1)
    assert coupling["bcol6"] == pytest.approx(0.0, abs=1e-9)


def test_mutual_share_comes_from_the_netlist(tmp_path):
    write_netlist(tmp_path, mutual=0.004)
    shares = measure.mutual_shares(tmp_path / "cells.spice")
    assert shares["col"] == pytest.approx(0.004) and shares["dac"] == pytest.approx(0.004)


def test_coupling_that_every_column_net_shares_still_counts(tmp_path, capsys):
    # A coupling common to all column nets is a gain between the plates, so no median may absorb it.
    write_array(tmp_path, coupling={net: 0.005 * array_stimulus.UNITS[net] for net in array_stimulus.COLUMN_NETS})
    measure.array_report(tmp_path)
    assert figure_printed(capsys, "cross_coupling_lsb") == pytest.approx(0.04, abs=1e-6)


@pytest.mark.parametrize("text", [None, "not a netlist\n", ".subckt solcim_cap_array col dac half vss\n.ends\n"])
def test_array_without_a_readable_netlist_fails(tmp_path, text):
    write_array(tmp_path)
    if text is None:
        (tmp_path / "cells.spice").unlink()
    else:
        (tmp_path / "cells.spice").write_text(text)
    with pytest.raises(measure.MeasurementError):
        measure.array_report(tmp_path)


# LEVELS AND WEIGHTS

def test_ideal_array_has_no_level_or_weight_error(tmp_path, capsys):
    write_array(tmp_path)
    measure.array_report(tmp_path)
    out = capsys.readouterr().out
    assert float(out.split("array_level_error_lsb = ")[1].split()[0]) == pytest.approx(0, abs=1e-4)
    assert float(out.split("array_weight_error_units = ")[1].split()[0]) == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("index, error", [(3, 0.2), (3, -0.2), (12, 0.07)])
def test_level_error_counts_before_any_fit(tmp_path, capsys, index, error):
    write_array(tmp_path, column_error=(index, error))
    measure.array_report(tmp_path)
    assert figure_printed(capsys, "array_level_error_lsb") == pytest.approx(abs(error), abs=1e-3)


@pytest.mark.parametrize("gain", [0.001, -0.001])
def test_gain_between_the_plates_is_a_level_error_and_no_inl(tmp_path, capsys, gain):
    write_array(tmp_path, dac_gain=gain)
    measure.array_report(tmp_path)
    out = capsys.readouterr().out
    assert float(out.split("array_level_error_lsb = ")[1].split()[0]) == pytest.approx(120 * abs(gain), rel=0.02)
    assert float(out.split("inl_lsb = ")[1].split()[0]) == pytest.approx(0, abs=1e-3)


def test_offset_of_the_half_unit_is_a_level_error(tmp_path, capsys):
    write_array(tmp_path, column_error=(0, 0.08))
    measure.array_report(tmp_path)
    assert figure_printed(capsys, "array_level_error_lsb") == pytest.approx(0.08, abs=1e-3)


@pytest.mark.parametrize("net, extra", [("bcol7", 0.1), ("bdac3", -0.1), ("half", 0.05)])
def test_heavy_group_is_its_weight_error(tmp_path, capsys, net, extra):
    write_array(tmp_path, heavy=(net, extra))
    measure.array_report(tmp_path)
    plate = array_stimulus.COLUMN_NETS if net in array_stimulus.COLUMN_NETS else array_stimulus.DAC_NETS
    total = sum(array_stimulus.UNITS[name] for name in plate)
    # the plate's unit moves with the heavy net, so its own error is a little less than extra
    expected = abs(extra) * (1 - array_stimulus.UNITS[net] / (total + extra))
    assert figure_printed(capsys, "array_weight_error_units") == pytest.approx(expected, abs=2e-4)


def test_worst_weight_in_either_order(tmp_path, capsys):
    write_array(tmp_path, heavy=("bcol1", 0.03))
    measure.array_report(tmp_path)
    small = figure_printed(capsys, "array_weight_error_units")
    write_array(tmp_path, heavy=("bdac5", -0.09))
    measure.array_report(tmp_path)
    assert figure_printed(capsys, "array_weight_error_units") > 2 * small


def test_plates_coupling_to_each_other_is_no_net_coupling(tmp_path, capsys):
    write_array(tmp_path, mutual=0.01)
    measure.array_report(tmp_path)
    assert figure_printed(capsys, "cross_coupling_lsb") == pytest.approx(0, abs=1e-9)


def test_probe_that_does_not_lift_its_plate_fails():
    probes = np.zeros((len(array_stimulus.PROBES), 2))
    with pytest.raises(measure.MeasurementError):
        measure.probe_rises(probes)
