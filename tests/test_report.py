# ------------------------------------------------------------------------------
# test_report.py      stage_cal summary for make typ
# ------------------------------------------------------------------------------

import pytest

from nouvra import report

LINE = ("stage_cal tt: trim_code=31, gain_error_pct=0.012, residue_error_mv=0.61, "
        "ramp_faults=0, power_mw=1.2\n")
EXTRACTED = "Not a sign-off. Schematic of mdac, comparator, ladder, dac_logic, clkgen; runs in build/pex/spec\n"
SCHEMATIC = "Not a sign-off. Schematic of mdac, amp, comparator; runs in build/typ/spec\n"


def test_summary_reads_the_figures():
    lines = report.summary("row x\n" + LINE + EXTRACTED)
    assert lines[0].split()[2] == "31"
    assert "0.012 %" in lines[1]
    assert "0.61 mV" in lines[2]


def test_extracted_amplifier_is_marked():
    assert all(line.endswith("(extracted amplifier)") for line in report.summary(LINE + EXTRACTED))
    alone = "Not a sign-off. Extracted netlists; runs in build/amp/spec\n"
    assert report.summary(LINE + alone)[0].endswith("(extracted amplifier)")


def test_schematic_amplifier_is_marked():
    assert all(line.endswith("(schematic amplifier)") for line in report.summary(LINE + SCHEMATIC))


def test_missing_closing_line_fails():
    with pytest.raises(ValueError):
        report.summary(LINE)


def test_missing_figure_fails():
    with pytest.raises(ValueError):
        report.summary(LINE.replace("gain_error_pct=0.012, ", "") + EXTRACTED)


def test_failed_run_fails(tmp_path):
    path = tmp_path / "typ.log"
    path.write_text("stage_cal tt: ngspice had not finished after 40 minutes\n")
    assert report.main([str(path)]) == 1
