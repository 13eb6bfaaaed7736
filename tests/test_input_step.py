# ------------------------------------------------------------------------------
# test_input_step.py      tracking, aperture and overrange figures
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from nouvra import input_step
from nouvra.waveform import MeasureError

VDD = 1.8
VR = 0.8
PERIOD = 100e-9
FALL = 51e-9                    # phi1e reaches zero; 95 % of the supply is at 50.05 ns
LATCH = 52e-9                   # LATCH rises over 0.5 ns from here
PHI2_END = 97e-9
LEVELS = (-0.09, -0.09, 0.8, -0.8, -0.11, (-0.4, 0.4), 1.0, 1.0, -0.45, 0.45)
ALPHA = 0.85                    # sampler scale, with its sign inverted
DECIDE = 1.5e-9                 # latch nodes split this long after LATCH rises


def record(levels=LEVELS, errors=None, lags=None, views=None, kicks=None, residue_errors=None, word_faults=(),
           kick_delay=1e-9):
    """Ten conversions of 100 ns with phi1e falling at 51 ns and LATCH at 52 ns.

    A level given as (start, end) ramps over its cycle, and its sample lags it.
    views adds an error to every comparator's view of a conversion, kicks a
    step to comparator 2's held input kick_delay after LATCH rises, and
    residue_errors an error to the residue that the next stage holds.
    """
    count = len(levels)
    def per(values):
        return np.zeros(count) if values is None else np.asarray(values, dtype=float)
    errors, lags, views, kicks, residue_errors = map(per, (errors, lags, views, kicks, residue_errors))
    starts = np.array([level[0] if isinstance(level, tuple) else level for level in levels])
    ends = np.array([level[1] if isinstance(level, tuple) else level for level in levels])
    time = np.arange(0, count * PERIOD, 0.05e-9)
    cycle = np.minimum((time // PERIOD).astype(int), count - 1)
    phase = time - cycle * PERIOD
    slope = (ends - starts)[cycle] / PERIOD
    level = starts[cycle] + slope * phase
    sample = starts + (ends - starts) * 50.05e-9 / PERIOD - (ends - starts) / PERIOD * lags + errors
    good = (phase > 40e-9) & (phase < 50.2e-9)
    clipped = np.clip(sample, -VR * 1.2, VR * 1.2)
    decision = np.array([input_step.thermometer(value, VR).sum() - 3 for value in clipped])
    residue = 4 * clipped - decision * VR + residue_errors
    data = {
        "time": time,
        "phi1e": np.where(phase < 1e-9, 0.0, VDD * np.clip((FALL - phase) / 1e-9, 0, 1)),
        "phi2": np.where((phase > 53e-9) & (phase < PHI2_END), VDD, 0.0),
        "latch": VDD * np.clip((phase - LATCH) / 0.5e-9, 0, 1) * (phase < 98e-9),
        "sampled": np.where(good, level - slope * lags[cycle] + errors[cycle], level + 0.2),
        "level": level,
        "residue": np.where((phase > 80e-9) & (phase < PHI2_END), residue[cycle], 0.3),
        "vrefp": np.full(time.size, 0.9 + VR / 2),
        "vrefn": np.full(time.size, 0.9 - VR / 2),
    }
    words = np.array([input_step.thermometer(value, VR) for value in clipped])
    for conversion, bit in word_faults:
        words[conversion, bit] ^= 1
    for index, name in enumerate(input_step.BITS):
        data[name] = np.where(words[cycle, index] == 1, VDD, 0.0)
    taps = np.array([-5, -3, -1, 1, 3, 5]) * VR / 8
    for k in range(input_step.COMPARATORS):
        held = -ALPHA * (sample + views)[cycle]
        if k == 2:
            held = held + np.where(phase > LATCH + kick_delay, kicks[cycle], 0.0)
        data[f"in{k}"] = np.where(phase > FALL, held, -ALPHA * level)
        data[f"ref{k}"] = np.full(time.size, -ALPHA * taps[k])
        data[f"tap{k}"] = np.full(time.size, taps[k])
        data[f"dec{k}"] = np.where((phase > LATCH + DECIDE) & (phase < 98e-9), VDD, 0.0)
    return data


def measure(data, skip=1):
    return input_step.figures(input_step.conversions(data, VDD), skip)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_clean_record():
    result = measure(record())
    assert result["sample_error_mv"] == pytest.approx(0.0, abs=1e-9)
    assert result["decision_error_mv"] == pytest.approx(0.0, abs=1e-6)
    assert result["kickback_mv"] == pytest.approx(0.0, abs=1e-9)
    assert result["overrange_error_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert result["word_errors"] == 0
    assert result["conversions"] == 9


def test_known_errors():
    errors = [0, 0.05e-3, 0.3e-3, -0.1e-3, 0, 0, 0, 0, 0, 0]
    views = [0, 0, 0, 0, 0, 12e-3, 0, 0, 0, 0]
    kicks = [0, 4e-3, 0, 0, 0, 0, 0, 0, 0, 0]
    residues = [0, 0, 0, 0, 0, 0, 0, 0, 8e-3, 0]
    result = measure(record(errors=errors, lags=[0] * 5 + [2e-9] + [0] * 4, views=views, kicks=kicks,
                            residue_errors=residues))
    assert result["sample_error_mv"] == pytest.approx(0.3, rel=1e-6)
    assert result["worst_step_v"] == pytest.approx(0.89)
    assert result["still_error_mv"] == pytest.approx(0.05, rel=1e-6)
    assert result["track_lag_ns"] == pytest.approx(2.0, rel=1e-3)
    assert result["decision_error_mv"] == pytest.approx(12.0, rel=1e-3)
    assert result["kickback_mv"] == pytest.approx(4.0 / ALPHA, rel=1e-6)
    assert result["overrange_error_lsb"] == pytest.approx((2e-3 - 0.05e-3) / input_step.LSB, rel=1e-3)


def test_recovery_error_sign():
    up = measure(record(residue_errors=[0] * 8 + [4e-3, 0]))
    down = measure(record(residue_errors=[0] * 8 + [-4e-3, 0]))
    assert up["overrange_error_lsb"] == pytest.approx(down["overrange_error_lsb"])
    assert up["overrange_error_lsb"] == pytest.approx(0.64, rel=1e-3)


def test_reconstruction_and_thermometer():
    word = np.array([input_step.thermometer(0.45, VR)])
    assert list(word[0]) == [0, 1, 1, 1, 1, 1]
    assert input_step.reconstruct(word, np.array([0.2]), VR)[0] == pytest.approx(0.45)
    assert list(input_step.thermometer(-0.2, VR)) == [0, 0, 0, 0, 1, 1]


@pytest.mark.parametrize("first, second", [(0.4e-3, -0.9e-3), (-0.9e-3, 0.4e-3)])
def test_worst_in_either_order(first, second):
    result = measure(record(errors=[0, 0, first, second, 0, 0, 0, 0, 0, 0]))
    assert result["sample_error_mv"] == pytest.approx(0.9, rel=1e-6)


@pytest.mark.parametrize("first, second", [(3e-3, -9e-3), (-9e-3, 3e-3)])
def test_kick_worst_in_either_order(first, second):
    result = measure(record(kicks=[0, first, 0, 0, second, 0, 0, 0, 0, 0]))
    assert result["kickback_mv"] == pytest.approx(9.0 / ALPHA, rel=1e-6)


def test_kick_far_from_threshold_not_counted():
    result = measure(record(kicks=[0, 0, 0, 30e-3, 0, 0, 0, 0, 0, 0]))
    assert result["kickback_mv"] == pytest.approx(0.0, abs=1e-9)


def test_kick_after_decision_not_counted():
    kicks = [0, 20e-3, 0, 0, 0, 0, 0, 0, 0, 0]
    assert measure(record(kicks=kicks, kick_delay=2e-9))["kickback_mv"] == pytest.approx(0.0, abs=1e-9)
    assert measure(record(kicks=kicks, kick_delay=1e-9))["kickback_mv"] == pytest.approx(20.0 / ALPHA, rel=1e-6)


def test_scaling_of_both_pairs_is_no_kick():
    data = record()
    after = (data["time"] % PERIOD) > LATCH + 0.5e-9
    for k in range(input_step.COMPARATORS):
        data[f"in{k}"] = np.where(after, 0.9 * data[f"in{k}"], data[f"in{k}"])
        data[f"ref{k}"] = np.where(after, 0.9 * data[f"ref{k}"], data[f"ref{k}"])
    assert measure(data)["kickback_mv"] == pytest.approx(0.0, abs=1e-6)


def test_word_fault_counted():
    assert measure(record(word_faults=[(3, 2)]))["word_errors"] == 1


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_no_overrange_fails():
    with pytest.raises(MeasureError, match="recovery"):
        measure(record(levels=(-0.09, -0.09, 0.8, -0.8, -0.11, (-0.4, 0.4), 0.5, 0.5, -0.45, 0.45)))


def test_nothing_near_a_threshold_fails():
    with pytest.raises(MeasureError, match="kickback"):
        measure(record(levels=(0.0, 0.0, 0.8, -0.8, 0.0, (-0.4, 0.4), 1.0, 1.0, -0.45, 0.45)))


def test_missing_latch_fails():
    data = record()
    data["latch"] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError, match="LATCH"):
        measure(data)


def test_skip_beyond_record_fails():
    with pytest.raises(MeasureError):
        measure(record(), skip=10)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "input_step.dat"
    path.write_text("0 1 2\n1 2 3\n")
    assert input_step.main([str(path), "--vdd", "1.8", "--skip", "1"]) == 1


def test_missing_file_fails(tmp_path):
    assert input_step.main([str(tmp_path / "none.dat"), "--vdd", "1.8", "--skip", "1"]) == 1
