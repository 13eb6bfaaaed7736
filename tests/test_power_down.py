# ------------------------------------------------------------------------------
# test_power_down.py      wake-up count and trim code after power-down
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from nouvra import power_down
from nouvra.waveform import MeasureError

VDD = 1.8
PERIOD = 100e-9
STEADY = 0.2


def record(wake=None, trim=32, trim_after=None, conversions=16, rise_again=True):
    """Four conversions, power-down from 405 ns to 2405 ns, then the wake-up block.

    wake lists the residue errors of the first conversions after the wake-up;
    the rest sit at the steady residue.
    """
    wake = [] if wake is None else wake
    start = 2405e-9
    again = start + conversions * PERIOD
    time = np.arange(0, again + 500e-9, 0.1e-9)
    phase = time % PERIOD
    pd = np.where((time > 405e-9) & (time < start), VDD, 0.0)
    if rise_again:
        pd = np.where(time > again, VDD, pd)
    phi2 = np.where((phase > 52e-9) & (phase < 99e-9), VDD, 0.0)
    residue = np.full(time.size, STEADY)
    for index, error in enumerate(wake):
        fall = start + (index + 1) * PERIOD - 1e-9
        residue = np.where((time > fall - 40e-9) & (time < fall + 50e-9), STEADY + error, residue)
    data = {"time": time, "phi2": phi2, "pd": pd, "residue": residue}
    code_after = trim if trim_after is None else trim_after
    code = np.where(time > start + 5 * PERIOD, code_after, trim)
    for index, name in enumerate(power_down.TRIM_BITS):
        data[name] = np.where((code >> (5 - index)) & 1, VDD, 0.0)
    return data


def test_known_wake_up():
    result = power_down.figures(record(wake=[0.3, 0.05, 2e-3, 0.6e-3, 0.4e-3]), VDD)
    assert result["wake_conversions"] == 5
    assert result["steady_residue_v"] == pytest.approx(STEADY)
    assert result["trim_code"] == 32
    assert result["trim_change"] == 0


def test_settled_at_once():
    assert power_down.figures(record(), VDD)["wake_conversions"] == 1


@pytest.mark.parametrize("errors", [[-5e-3, 0.55e-3], [5e-3, -0.55e-3]])
def test_error_sign_either_way(errors):
    assert power_down.figures(record(wake=errors), VDD)["wake_conversions"] == 3


def test_trim_change_counted():
    result = power_down.figures(record(trim=37, trim_after=33), VDD)
    assert result["trim_code"] == 37
    assert result["trim_change"] == 4


def test_no_settling_fails():
    with pytest.raises(MeasureError, match="within"):
        power_down.figures(record(wake=[1e-3] * 14), VDD)


def test_missing_second_power_down_fails():
    with pytest.raises(MeasureError, match="PD"):
        power_down.figures(record(rise_again=False), VDD)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "power_down.dat"
    path.write_text("0 1 2 3\n1 2 3 x\n")
    assert power_down.main([str(path), "--vdd", "1.8"]) == 1
