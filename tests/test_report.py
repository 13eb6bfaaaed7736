# ------------------------------------------------------------------------------
# test_report.py      stage_cal summary for make typ
# ------------------------------------------------------------------------------

import pytest

from nouvra import report

LINE = ("stage_cal tt: trim_code=31, gain_error_pct=0.012, residue_error_mv=0.61, "
        "ramp_faults=0, power_mw=1.2\n")


def test_summary_reads_the_figures():
    lines = report.summary("row x\n" + LINE)
    assert lines[0].split()[-1] == "31"
    assert lines[1].endswith("0.012 %")
    assert lines[2].endswith("0.61 mV")


def test_missing_figure_fails():
    with pytest.raises(ValueError):
        report.summary(LINE.replace("gain_error_pct=0.012, ", ""))


def test_failed_run_fails(tmp_path):
    path = tmp_path / "typ.log"
    path.write_text("stage_cal tt: ngspice had not finished after 40 minutes\n")
    assert report.main([str(path)]) == 1
