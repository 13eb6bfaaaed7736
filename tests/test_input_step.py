# ------------------------------------------------------------------------------
# test_input_step.py      sampled-input error after column steps
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from nouvra import input_step
from nouvra.waveform import MeasureError

VDD = 1.8
PERIOD = 100e-9
FALL = 51e-9                    # phi1e reaches zero; 95 % of the supply is at 50.05 ns
LEVELS = (0.0, 0.0, 0.8, -0.8, 0.4, 0.4, -0.2, (-0.4, 0.4))


def record(levels=LEVELS, errors=None, lags=None, word_faults=()):
    """phi1e falls over 1 ns to 51 ns into each cycle; the sample is good only just before.

    A level given as (start, end) ramps over its cycle, and its sample lags it.
    """
    count = len(levels)
    errors = np.zeros(count) if errors is None else np.asarray(errors, dtype=float)
    lags = np.zeros(count) if lags is None else np.asarray(lags, dtype=float)
    starts = np.array([level[0] if isinstance(level, tuple) else level for level in levels])
    ends = np.array([level[1] if isinstance(level, tuple) else level for level in levels])
    time = np.arange(0, count * PERIOD, 0.05e-9)
    cycle = np.minimum((time // PERIOD).astype(int), count - 1)
    phase = time - cycle * PERIOD
    slope = (ends - starts)[cycle] / PERIOD
    level = starts[cycle] + slope * phase
    good = (phase > 40e-9) & (phase < 50.2e-9)
    data = {
        "time": time,
        "phi1e": np.where(phase < 1e-9, 0.0, VDD * np.clip((FALL - phase) / 1e-9, 0, 1)),
        "clk": np.where(phase < 50e-9, VDD, 0.0),
        "sampled": np.where(good, level - slope * lags[cycle] + errors[cycle], level + 0.2),
        "level": level,
        "vrefp": np.full(time.size, 1.3),
        "vrefn": np.full(time.size, 0.5),
    }
    words = np.array([input_step.thermometer((start + end) / 2, 0.8) for start, end in zip(starts, ends)])
    for conversion, bit in word_faults:
        words[conversion, bit] ^= 1
    for index, name in enumerate(input_step.BITS):
        data[name] = np.where(words[cycle, index] == 1, VDD, 0.0)
    return data


def measure(data, skip=2):
    return input_step.figures(*input_step.conversions(data, VDD), skip)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_known_error_at_falling_edge():
    errors = [0, 0, 0.3e-3, -0.1e-3, 0.2e-3, 0.05e-3, 0.1e-3, 0]
    result = measure(record(errors=errors, lags=[0] * 7 + [2e-9]))
    assert result["sample_error_mv"] == pytest.approx(0.3, rel=1e-6)
    assert result["worst_step_v"] == pytest.approx(0.8)
    assert result["worst_level_v"] == pytest.approx(0.8)
    assert result["still_error_mv"] == pytest.approx(0.05, rel=1e-6)
    assert result["track_lag_ns"] == pytest.approx(2.0, rel=1e-3)
    assert result["word_errors"] == 0
    assert result["conversions"] == 6


def test_thermometer_order_and_thresholds():
    assert list(input_step.thermometer(0.4, 0.8)) == [0, 1, 1, 1, 1, 1]
    assert list(input_step.thermometer(-0.2, 0.8)) == [0, 0, 0, 0, 1, 1]
    assert list(input_step.thermometer(0.8, 0.8)) == [1] * 6


@pytest.mark.parametrize("first, second", [(0.4e-3, -0.9e-3), (-0.9e-3, 0.4e-3)])
def test_worst_in_either_order(first, second):
    errors = [0, 0, first, second, 0, 0, 0, 0]
    result = measure(record(errors=errors))
    assert result["sample_error_mv"] == pytest.approx(0.9, rel=1e-6)
    assert result["worst_step_v"] == pytest.approx(-1.6 if abs(second) > abs(first) else 0.8)


def test_still_conversion_is_not_a_step():
    errors = [0, 0, 0.1e-3, 0.1e-3, 0.1e-3, 0.7e-3, 0.1e-3, 0]
    result = measure(record(errors=errors))
    assert result["sample_error_mv"] == pytest.approx(0.1, rel=1e-6)
    assert result["still_error_mv"] == pytest.approx(0.7, rel=1e-6)


def test_wrong_words_are_counted():
    data = record(word_faults=[(3, 0), (6, 5), (1, 2), (7, 3)])
    assert measure(data)["word_errors"] == 2


@pytest.mark.parametrize("lags", [(1.5e-9, 3e-9), (3e-9, 1.5e-9)])
def test_larger_lag_in_either_order(lags):
    levels = LEVELS + ((0.8, 0.0),)
    result = measure(record(levels=levels, lags=[0] * 7 + list(lags)))
    assert result["track_lag_ns"] == pytest.approx(3.0, rel=1e-3)


def test_moving_conversion_gives_no_step_error():
    result = measure(record(errors=[0] * 7 + [5e-3]))
    assert result["sample_error_mv"] == pytest.approx(0, abs=1e-9)
    assert result["track_lag_ns"] == pytest.approx(-5e-3 / 8e6 * 1e9, rel=1e-3)


def test_skipped_conversions_are_left_out():
    errors = [0, 5e-3, 0.1e-3, 0, 0, 0, 0, 0]
    assert measure(record(errors=errors), skip=2)["sample_error_mv"] == pytest.approx(0.1, rel=1e-6)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_no_still_conversion_fails():
    with pytest.raises(MeasureError):
        measure(record(levels=(0.0, 0.0, 0.8, -0.8, 0.4, -0.4, 0.2, (-0.4, 0.4))))


def test_no_moving_conversion_fails():
    with pytest.raises(MeasureError):
        measure(record(levels=(0.0, 0.0, 0.8, -0.8, 0.4, 0.4, -0.2)))


def test_too_few_conversions_fails():
    with pytest.raises(MeasureError):
        measure(record(), skip=8)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "input_step.dat"
    path.write_text(" 0 1.8 1.8 0 0 1.3 0.5 0 0 0 1.8 1.8\n 1e-9 1.8 1.8 0 0 1.3 0.5 0 0 0 1.8 1.8\n")
    assert input_step.main([str(path), "--vdd", "1.8", "--skip", "2"]) == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "input_step.dat"
    path.write_text(" 0 1.8 1.8 0 0 1.3 0.5 0 0 0 1.8 1.8 x\n")
    assert input_step.main([str(path), "--vdd", "1.8", "--skip", "2"]) == 1


def test_file_round_trip(tmp_path, capsys):
    data = record(errors=[0, 0, 0.25e-3, 0, 0, 0, 0, 0])
    path = tmp_path / "input_step.dat"
    columns = np.column_stack([data[name] for name in input_step.COLUMNS])
    np.savetxt(path, columns, fmt="%.9e")
    assert input_step.main([str(path), "--vdd", "1.8", "--skip", "2"]) == 0
    assert "sample_error_mv = 0.25" in capsys.readouterr().out
