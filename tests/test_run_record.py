# ------------------------------------------------------------------------------
# test_run_record.py      naming and copying signoff runs
# ------------------------------------------------------------------------------

import hashlib
import json
import subprocess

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


def git_checkout(tmp_path, files):
    """A repository in tmp_path holding these files, committed."""
    git = lambda *args: subprocess.run(["git", "-C", str(tmp_path), *args], check=True, capture_output=True)
    for name, text in files.items():
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text(text)
    git("init", "-q")
    git("add", *files)
    git("-c", "user.name=t", "-c", "user.email=t@t", "commit", "-q", "-m", "files")


def test_second_copy_sees_the_checkout_as_the_run_left_it(tmp_path):
    first = run_folder(tmp_path, {"verdict": "PASS", "inputs": {}})
    second = tmp_path / "build" / "signoff" / "amp"
    (second / "spec").mkdir(parents=True)
    (second / "spec" / "table.md").write_text(TABLE)
    (second / "spec" / "values.csv").write_text(VALUES)
    (second / "report.json").write_text(json.dumps({"verdict": "PASS", "inputs": {}}))
    # copies outside doc/, so that they count as changes of the checkout
    git_checkout(tmp_path, {f"records/{name}/{file}": "old\n" for name in ("stage1", "amp")
                            for file in ("table.md", "values.csv")})
    lines = run_record.copy_runs([(first, tmp_path / "records" / "stage1"), (second, tmp_path / "records" / "amp")],
                                 root=tmp_path)
    assert len(lines) == 2
    assert all("uncommitted" not in line for line in lines)
    assert (tmp_path / "records" / "amp" / "table.md").read_text().startswith(lines[1])
    assert "uncommitted" in run_record.commit(tmp_path)


def test_changes_under_doc_leave_the_commit_unmarked(tmp_path):
    git_checkout(tmp_path, {"doc/datasheet.md": "old\n", "benches/trim.sp": "* trim\n"})
    (tmp_path / "doc" / "datasheet.md").write_text("new\n")
    assert "uncommitted" not in run_record.commit(tmp_path)
    (tmp_path / "benches" / "trim.sp").write_text("* trim changed\n")
    assert run_record.commit(tmp_path).endswith("with uncommitted changes")


def test_one_missing_run_writes_no_copy(tmp_path):
    first = run_folder(tmp_path, {"verdict": "PASS", "inputs": {}})
    with pytest.raises(MeasureError, match="run signoff first"):
        run_record.copy_runs([(first, tmp_path / "doc" / "stage1"),
                              (tmp_path / "build" / "signoff" / "amp", tmp_path / "doc" / "amp")], root=tmp_path)
    assert not (tmp_path / "doc" / "stage1").exists()
