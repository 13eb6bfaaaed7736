# ------------------------------------------------------------------------------
# test_run_record.py      naming and copying signoff runs
# ------------------------------------------------------------------------------

import hashlib
import json

import pytest

from nouvra import run_record
from nouvra.waveform import MeasureError

TABLE = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
VALUES = "row,where,value,unit,netlist\nsettling,tt,0.0023,mV,schematic\n"


def run_folder(tmp_path, report=None):
    folder = tmp_path / "build" / "signoff" / "stage1"
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "table.md").write_text(TABLE)
    (folder / "spec" / "values.csv").write_text(VALUES)
    if report is not None:
        (folder / "report.json").write_text(report if isinstance(report, str) else json.dumps(report))
    return folder


def test_sign_off_run_is_named_with_its_verdict(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n")
    digest = hashlib.sha256(deck.read_bytes()).hexdigest()
    folder = run_folder(tmp_path, {"verdict": "OPEN", "inputs": {"deck.sp": digest}})
    text = run_record.describe(folder, root=tmp_path)
    assert text.startswith("sign-off run `signoff run`")
    assert "verdict SIGNOFF OPEN" in text and "inputs changed" not in text


def test_changed_input_is_said(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n")
    folder = run_folder(tmp_path, {"verdict": "PASS", "inputs": {"deck.sp": "0" * 64, "gone.sp": "1" * 64}})
    assert "2 of its inputs changed since" in run_record.describe(folder, root=tmp_path)


def test_sim_run_is_named_from_its_stamp(tmp_path):
    folder = run_folder(tmp_path)
    run_record.write_stamp(folder, "signoff sim signoff/stage1.toml trim --corner tt", root=tmp_path)
    text = run_record.describe(folder, root=tmp_path)
    assert text.startswith("`signoff sim signoff/stage1.toml trim --corner tt`, started ")
    assert text.endswith("not a sign-off")


def test_sim_run_without_stamp_says_it_is_not_a_sign_off(tmp_path):
    assert "not a sign-off" in run_record.describe(run_folder(tmp_path), root=tmp_path)


def test_garbled_report_fails(tmp_path):
    folder = run_folder(tmp_path, "{verdict")
    with pytest.raises(MeasureError, match="not a signoff report"):
        run_record.describe(folder, root=tmp_path)


def test_stamp_without_command_fails(tmp_path):
    folder = run_folder(tmp_path)
    folder.with_name("stage1.run").write_text("started 2026-12-21 10:00 UTC\ncommit abc1234\n")
    with pytest.raises(MeasureError, match="command"):
        run_record.describe(folder, root=tmp_path)


def test_copies_start_with_the_run(tmp_path):
    folder = run_folder(tmp_path, {"verdict": "OPEN", "inputs": {}})
    line = run_record.copy_tables(folder, tmp_path / "doc" / "stage1", root=tmp_path)
    table = (tmp_path / "doc" / "stage1" / "table.md").read_text()
    values = (tmp_path / "doc" / "stage1" / "values.csv").read_text()
    assert table == f"{line}\n\n{TABLE}"
    assert values == f"# {line}\n{VALUES}"
    assert "verdict SIGNOFF OPEN" in line


def test_missing_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="run signoff first"):
        run_record.copy_tables(tmp_path / "build" / "signoff" / "amp", tmp_path / "doc" / "amp", root=tmp_path)


def test_empty_table_fails(tmp_path):
    folder = run_folder(tmp_path, {"verdict": "OPEN", "inputs": {}})
    (folder / "spec" / "table.md").write_text("\n")
    with pytest.raises(MeasureError, match="empty"):
        run_record.copy_tables(folder, tmp_path / "doc" / "stage1", root=tmp_path)
