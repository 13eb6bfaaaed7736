# ------------------------------------------------------------------------------
# test_ramp.py      ramp fit, residue error, faults and sampling
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from nouvra import ramp
from nouvra.waveform import MeasureError

VR = 0.8


def ideal_ramp(points=64, gain=4.0, offset=0.0):
    vin = np.linspace(-0.79, 0.79, points)
    decision = np.searchsorted(np.array([-0.5, -0.3, -0.1, 0.1, 0.3, 0.5]), vin) - 3
    residue = gain * vin - decision * VR + offset
    return vin, decision.astype(float), residue


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("error", [0.05, -0.05, 0.3])
def test_gain_error_known(error):
    vin, decision, residue = ideal_ramp(gain=4 * (1 + error / 100), offset=0.003)
    assert ramp.gain_error_pct(vin, decision, residue) == pytest.approx(error, abs=1e-6)


def test_gain_error_ignores_step_offsets():
    vin, decision, residue = ideal_ramp()
    residue = residue + 0.01 * decision**2
    assert ramp.gain_error_pct(vin, decision, residue) == pytest.approx(0, abs=1e-9)


def test_residue_error_picks_larger_in_either_order():
    vin, decision, residue = ideal_ramp()
    for big, small in ((10, 40), (40, 10)):
        bent = residue.copy()
        bent[big] += 1.2e-3
        bent[small] -= 0.7e-3
        mean = (1.2e-3 - 0.7e-3) / vin.size
        assert ramp.residue_error(vin, decision, bent, VR) == pytest.approx(1.2e-3 - mean, rel=1e-9)


def test_residue_error_negative_peak():
    vin, decision, residue = ideal_ramp()
    residue[5] -= 2e-3
    assert ramp.residue_error(vin, decision, residue, VR) == pytest.approx(2e-3 * (1 - 1 / vin.size), rel=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_ramp_faults_count(sign):
    vin, decision, residue = ideal_ramp()
    residue[[3, 20, 50]] += sign * 4 * 1.5 * ramp.LSB
    residue[30] += sign * 4 * 0.5 * ramp.LSB
    assert ramp.ramp_faults(vin, decision, residue, VR) == 3


def test_wrong_decision_is_a_fault():
    vin, decision, residue = ideal_ramp()
    decision[12] += 1
    assert ramp.ramp_faults(vin, decision, residue, VR) == 1


# ------------------------------------------------------------------------------
# Sampling of the transient
# ------------------------------------------------------------------------------

def synthetic_record(cycles=6, period=100e-9, vdd=1.8):
    """Clock high for the first half; residue held in phi1, garbage in phi2."""
    time = np.arange(0, cycles * period, 0.1e-9)
    phase = (time % period) / period
    cycle = np.floor(time / period).astype(int)
    clk = np.where(phase < 0.5, vdd, 0.0)
    vin = 0.01 * cycle
    held = 0.1 * (cycle - 1)
    garbage = -0.5
    out = np.where(phase < 0.5, held, garbage)
    bits = {name: np.where(phase >= 0.5, vdd * (index < 4), 0.0) for index, name in enumerate(ramp.BITS)}
    data = {"time": time, "clk": clk, "vinp": 0.9 + vin / 2, "vinn": 0.9 - vin / 2, "outp": 0.9 + out / 2, "outn": 0.9 - out / 2,
            "vrefp": np.full_like(time, 1.2995), "vrefn": np.full_like(time, 0.5005)}
    data |= bits | {name: np.zeros_like(time) for name in ramp.TRIM}
    data |= {"done": np.full_like(time, vdd), "energy": 1e-3 * time}
    return data


def test_conversions_sample_the_right_phases():
    data = synthetic_record()
    vin, decision, residue, window = ramp.conversions(data, 50e-9, 4, 1.8)
    assert vin == pytest.approx([0.01, 0.02, 0.03, 0.04], abs=1e-6)
    assert decision == pytest.approx([1, 1, 1, 1])
    assert residue == pytest.approx([0.1, 0.2, 0.3, 0.4], abs=1e-6)
    assert window[0] == pytest.approx(100e-9, abs=0.2e-9)


def test_reference_from_the_pins():
    data = synthetic_record()
    assert ramp.reference(data, (100e-9, 400e-9)) == pytest.approx(0.799, abs=1e-9)


def test_reference_outside_the_record_fails():
    data = synthetic_record()
    with pytest.raises(MeasureError):
        ramp.reference(data, (1.0, 2.0))


def test_residue_error_uses_the_pin_reference():
    vin, decision, residue = ideal_ramp()
    residue = 4 * vin - decision * 0.79875
    assert ramp.residue_error(vin, decision, residue, 0.79875) == pytest.approx(0, abs=1e-12)
    assert ramp.residue_error(vin, decision, residue, 0.8) > 3e-3


def test_power_from_energy():
    data = synthetic_record()
    assert ramp.average_power(data, (100e-9, 400e-9)) == pytest.approx(1e-3, rel=1e-6)


def test_too_short_record_fails():
    with pytest.raises(MeasureError):
        ramp.conversions(synthetic_record(), 50e-9, 10, 1.8)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_unequal_lengths_fail():
    vin, decision, residue = ideal_ramp()
    with pytest.raises(MeasureError):
        ramp.gain_error_pct(vin[:-1], decision, residue)


def test_nan_fails():
    vin, decision, residue = ideal_ramp()
    residue[4] = np.nan
    with pytest.raises(MeasureError):
        ramp.residue_error(vin, decision, residue, VR)


def test_missing_file_fails(tmp_path, capsys):
    assert ramp.main([str(tmp_path / "absent.dat"), "--start", "0", "--vdd", "1.8"]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "stage_cal.dat"
    path.write_text(" 0.0 1.8 0.9\n 1e-9 1.8 0.9 0.9\n")
    assert ramp.main([str(path), "--start", "0", "--vdd", "1.8"]) == 1
