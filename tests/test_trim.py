# ------------------------------------------------------------------------------
# test_trim.py      trim step and range
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from nouvra import trim
from nouvra.waveform import MeasureError

STEP = 0.000962


def bridged_gains(step=STEP):
    codes = np.arange(64)
    return codes, 4 / (1 + (2 * codes - 63) * step / 2)


def test_known_answer():
    codes, gains = bridged_gains()
    figures = trim.trim_figures(codes, gains)
    steps = (gains[:-1] / gains[1:] - 1) * 100
    assert figures["step_max_pct"] == pytest.approx(steps[0], rel=1e-9)
    assert figures["step_max_pct"] == pytest.approx(STEP * 100 / (1 - 63 * STEP / 2), rel=1e-9)
    assert figures["step_min_pct"] == pytest.approx(STEP * 100 / (1 + 61 * STEP / 2), rel=1e-9)
    untrimmed = 4 / np.sqrt((1 - STEP / 2) * (1 + STEP / 2))
    assert figures["range_up_pct"] == pytest.approx((gains[0] / untrimmed - 1) * 100, rel=1e-9)
    assert figures["range_down_pct"] == pytest.approx((untrimmed / gains[63] - 1) * 100, rel=1e-9)
    assert 3.0 < figures["range_down_pct"] < figures["range_up_pct"] < 3.2


def test_shuffled_codes_give_the_same():
    codes, gains = bridged_gains()
    order = np.random.default_rng(7).permutation(64)
    assert trim.trim_figures(codes[order], gains[order]) == pytest.approx(trim.trim_figures(codes, gains))


@pytest.mark.parametrize("code", [5, 40])
def test_non_monotonic_step_is_negative(code):
    codes, gains = bridged_gains()
    gains = gains.copy()
    gains[code + 1] = gains[code] * 1.0005
    assert trim.trim_figures(codes, gains)["step_min_pct"] == pytest.approx(-0.05, rel=1e-3)


def test_reversed_trim_fails_range():
    codes, gains = bridged_gains()
    figures = trim.trim_figures(codes, gains[::-1])
    assert figures["range_up_pct"] < 0 and figures["step_max_pct"] < 0


def test_missing_code_fails():
    codes, gains = bridged_gains()
    with pytest.raises(MeasureError):
        trim.trim_figures(codes[:-1], gains[:-1])


def test_bad_gain_fails():
    codes, gains = bridged_gains()
    gains = gains.copy()
    gains[3] = np.nan
    with pytest.raises(MeasureError):
        trim.trim_figures(codes, gains)


def test_file_round_trip(tmp_path, capsys):
    codes, gains = bridged_gains()
    path = tmp_path / "trim.dat"
    path.write_text("".join(f" 1.0e+02 {code:.10e} {gain:.10e}\n" for code, gain in zip(codes, gains)))
    assert trim.main([str(path)]) == 0
    assert "step_max_pct = 0.0992" in capsys.readouterr().out


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "trim.dat"
    path.write_text(" 1.0e+02 0 4.0 extra\n 1.0e+02 1\n")
    assert trim.main([str(path)]) == 1
