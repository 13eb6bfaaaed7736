# ------------------------------------------------------------------------------
# test_model_half_rate.py      block decks at the half-rate period and bias
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from nouvra import model_half_rate
from nouvra.waveform import MeasureError

DECK = "deck: test\n.param vdd=1.8\n.param period=100n\n.param ibias=10u\n.param vstep=0.1\n"


def parameter(text, name):
    found = re.findall(rf"^\.param {name}=(\S+)$", text, flags=re.MULTILINE)
    assert len(found) == 1
    return float(found[0])


# ------------------------------------------------------------------------------
# Parameter lines
# ------------------------------------------------------------------------------

def test_settle_takes_both_values_the_right_way_round():
    text = model_half_rate.rate_deck("settle", DECK, 2e-7, 5e-6)
    assert parameter(text, "period") == pytest.approx(2e-7, rel=1e-12)
    assert parameter(text, "ibias") == pytest.approx(5e-6, rel=1e-12)
    assert ".param vstep=0.1\n" in text


def test_trim_takes_ibias_alone():
    text = model_half_rate.rate_deck("trim", DECK, 2e-7, 5e-6)
    assert parameter(text, "ibias") == pytest.approx(5e-6, rel=1e-12)
    assert ".param period=100n\n" in text


def test_missing_parameter_line_fails():
    with pytest.raises(MeasureError, match="matched 0 times"):
        model_half_rate.rate_deck("settle", DECK.replace(".param ibias=10u\n", ""), 2e-7, 5e-6)


def test_repeated_parameter_line_fails():
    with pytest.raises(MeasureError, match="matched 2 times"):
        model_half_rate.rate_deck("noise", DECK + ".param ibias=10u\n", 2e-7, 5e-6)


def test_values_that_are_not_positive_fail():
    with pytest.raises(MeasureError, match="positive"):
        model_half_rate.rate_deck("settle", DECK, -2e-7, 5e-6)
    with pytest.raises(MeasureError, match="positive"):
        model_half_rate.rate_deck("settle", DECK, 2e-7, 0)
    with pytest.raises(MeasureError, match="positive"):
        model_half_rate.rate_deck("settle", DECK, float("nan"), 5e-6)


def test_unknown_deck_fails():
    with pytest.raises(MeasureError, match="no rate settings"):
        model_half_rate.rate_deck("loop", DECK, 2e-7, 5e-6)


# ------------------------------------------------------------------------------
# Sub-ADC clock
# ------------------------------------------------------------------------------

def test_subadc_clock_at_half_rate():
    result = model_half_rate.rate_deck("subadc", ".param period=100n\n", 2e-7, 5e-6)
    assert result == ".param period=2e-07\n"


def test_subadc_clock_at_full_rate_keeps_its_timing():
    result = model_half_rate.rate_deck("subadc", ".param period=100n\n", 1e-7, 1e-5)
    assert result == ".param period=1e-07\n"


def test_subadc_without_its_period_fails():
    with pytest.raises(MeasureError, match="matched 0 times"):
        model_half_rate.rate_deck("subadc", "let period = 1e-7\n", 2e-7, 5e-6)


# ------------------------------------------------------------------------------
# Project decks
# ------------------------------------------------------------------------------

def test_project_decks_are_written_at_half_rate(tmp_path):
    root = model_half_rate.write_rate_decks(tmp_path, Path.cwd(), 2e-7, 5e-6)
    decks = {name: (root / "benches" / f"{name}.sp").read_text() for name in ("trim", "settle", "noise", "subadc")}
    assert parameter(decks["settle"], "period") == pytest.approx(2e-7, rel=1e-12)
    for name in ("trim", "settle", "noise"):
        assert parameter(decks[name], "ibias") == pytest.approx(5e-6, rel=1e-12)
    assert parameter(decks["subadc"], "period") == pytest.approx(2e-7, rel=1e-12)
    # the search register is written in, since the copy has no folder of includes
    assert ".subckt threshold_search " in decks["subadc"]
    assert not re.search(r"^\.include threshold_search", decks["subadc"], flags=re.MULTILINE)
    # model_cal sets the 0.8 V residue step on this line
    assert re.search(r"^\.param vstep=0\.1$", decks["settle"], flags=re.MULTILINE)


def test_missing_project_deck_fails(tmp_path):
    (tmp_path / "benches").mkdir()
    with pytest.raises(OSError):
        model_half_rate.write_rate_decks(tmp_path / "out", tmp_path, 2e-7, 5e-6)


def test_command_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert model_half_rate.main([]) == 1
    assert "run through signoff" in capsys.readouterr().err
