import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "benches"))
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


# WAVEFORMS

def write_codes(path, schedule, codes, done=1.0):
    time = np.linspace(0, schedule.stop, 20001)
    columns = []
    for bit in range(measure.CODE_BITS - 1, -1, -1):
        level = np.zeros_like(time)
        for conversion, code in zip(schedule.conversions, codes):
            window = (time > conversion.accept + 9 * stimulus.PERIOD) & (time < conversion.accept + 10 * stimulus.PERIOD)
            level[window] = code >> bit & 1
        columns.append(level)
    columns.append(np.full_like(time, done))
    columns.append(np.full_like(time, 0.3))
    columns.append(np.full_like(time, 0.3))
    rows = np.column_stack([value for column in columns for value in (time, column)])
    np.savetxt(path, rows)


def test_codes_are_read_at_their_conversions(tmp_path):
    schedule = stimulus.SCHEDULES["column_function"]
    expected = [conversion.count for conversion in schedule.conversions]
    write_codes(tmp_path / "codes.txt", schedule, expected)
    codes, _ = measure.conversion_codes(schedule, tmp_path / "codes.txt")
    assert codes == expected


def test_low_done_fails(tmp_path):
    schedule = stimulus.SCHEDULES["column_function"]
    write_codes(tmp_path / "codes.txt", schedule, [0] * len(schedule.conversions), done=0.0)
    with pytest.raises(measure.MeasurementError):
        measure.conversion_codes(schedule, tmp_path / "codes.txt")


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
    assert [c.count for c in schedule.conversions] == list(range(0, 121, 8))
    for conversion in schedule.conversions:
        weights = schedule.weights_at(conversion.accept + 2 * stimulus.PERIOD)
        assert stimulus.count_of(weights, conversion.act) == conversion.count


def test_function_reads_every_row_alone():
    schedule = stimulus.SCHEDULES["column_function"]
    reads = schedule.conversions[:stimulus.ROWS]
    assert [c.count for c in reads] == stimulus.FUNCTION_WEIGHTS
