# ------------------------------------------------------------------------------
# test_model_check.py      the model's gain error against the gain_error row
# ------------------------------------------------------------------------------

import pytest

from nouvra import model_check
from nouvra.noise import logged_value
from nouvra.waveform import MeasureError


def test_limits_are_those_of_the_locked_row():
    assert model_check.row_limits("signoff/stage1.toml", "gain_error") == (-0.1, 0.1)


def test_row_without_both_limits_fails():
    with pytest.raises(MeasureError, match="both min and max"):
        model_check.row_limits("signoff/stage1.toml", "model_agreement")


def test_unknown_row_fails():
    with pytest.raises(MeasureError, match="no row"):
        model_check.row_limits("signoff/stage1.toml", "gain_errors")


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(MeasureError):
        model_check.row_limits(tmp_path / "absent.toml", "gain_error")


def test_values_within_pass_and_outside_fail_on_either_side():
    assert model_check.judge(0.05239, -0.1, 0.1) is None
    assert model_check.judge(-0.05239, -0.1, 0.1) is None
    assert "0.10100" in model_check.judge(0.101, -0.1, 0.1)
    assert "-16.00000" in model_check.judge(-16.0, -0.1, 0.1)
    # a limit applied the wrong way round would pass neither of these
    assert model_check.judge(-0.099, -0.1, 0.1) is None
    assert model_check.judge(0.2, -0.1, 0.1) is not None
    assert model_check.judge(float("nan"), -0.1, 0.1) is not None


def test_figure_is_read_from_the_command_log(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("model_trim = 30\nmodel_gain_error_pct = 0.05239\nsndr_db = 61.0559\n")
    assert logged_value(log, model_check.FIGURE) == pytest.approx(0.05239)


def test_garbled_or_missing_figure_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("model_gain_error_pct = 0.05x\n")
    with pytest.raises(MeasureError):
        logged_value(log, model_check.FIGURE)
    log.write_text("model_trim = 30\n")
    with pytest.raises(MeasureError):
        logged_value(log, model_check.FIGURE)
