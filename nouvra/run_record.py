# ------------------------------------------------------------------------------
# run_record.py      name a signoff run and copy its tables
# ------------------------------------------------------------------------------

import argparse
import datetime
import hashlib
import json
import subprocess
import sys
from pathlib import Path

from .waveform import MeasureError

FILES = ("table.md", "values.csv")


# ------------------------------------------------------------------------------
# Naming a run
# ------------------------------------------------------------------------------

def commit(root="."):
    """Short commit of the checkout, marked when tracked files are changed.

    Files under doc/ are left out: they hold the records and the datasheet,
    which the runs write and no simulation reads.
    """
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True, check=True)
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":(exclude)doc"], cwd=root,
                                capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "unknown commit"
    changed = " with uncommitted changes" if status.stdout.strip() else ""
    return f"commit {head.stdout.strip()}{changed}"


def file_time(path):
    stamp = datetime.datetime.fromtimestamp(Path(path).stat().st_mtime, datetime.timezone.utc)
    return stamp.strftime("%Y-%m-%d %H:%M UTC")


def read_stamp(path):
    """Command, start and commit that a make target wrote beside a `signoff sim` folder."""
    fields = {}
    for line in Path(path).read_text().splitlines():
        key, _, value = line.partition(" ")
        fields[key] = value.strip()
    missing = [key for key in ("command", "started", "commit") if not fields.get(key)]
    if missing:
        raise MeasureError(f"{path} gives no {', '.join(missing)}")
    return fields


def changed_inputs(report, root="."):
    """Inputs listed in report.json whose files differ now, or are gone."""
    changed = []
    for name, digest in report.get("inputs", {}).items():
        path = Path(root) / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(name)
    return changed


def describe(folder, root="."):
    """One sentence naming the run that wrote the folder: sign-off or `signoff sim`, time and commit.

    report.json holds neither a date nor a commit, so the time is that of the
    file and the commit that of the checkout. Its input digests tell whether
    that checkout still holds what the run read. A `signoff sim` run leaves no
    report, so its make target writes FOLDER.run with the command.
    """
    folder = Path(folder)
    report_path = folder / "report.json"
    stamp_path = folder.with_name(folder.name + ".run")
    table = folder / "spec" / "table.md"
    if report_path.is_file():
        try:
            report = json.loads(report_path.read_text())
            verdict = report["verdict"]
        except (ValueError, KeyError, TypeError):
            raise MeasureError(f"{report_path} is not a signoff report") from None
        changed = changed_inputs(report, root)
        source = f"{commit(root)}" if not changed else f"{len(changed)} of its inputs changed since, checkout at {commit(root)}"
        return f"sign-off run `signoff run` in {folder}, verdict SIGNOFF {verdict}, finished {file_time(report_path)}, {source}"
    if stamp_path.is_file():
        fields = read_stamp(stamp_path)
        return f"`{fields['command']}`, started {fields['started']}, commit {fields['commit']}, not a sign-off"
    if table.is_file():
        return f"`signoff sim` run in {folder}, not a sign-off, table written {file_time(table)}, checkout at {commit(root)}"
    raise MeasureError(f"{folder} holds neither report.json nor spec/table.md of a signoff run")


# ------------------------------------------------------------------------------
# Copying
# ------------------------------------------------------------------------------

def copy_tables(folder, destination, root="."):
    """Copy spec/table.md and spec/values.csv under a first line that names the run."""
    return copy_runs([(folder, destination)], root)[0]


def copy_runs(pairs, root="."):
    """Copy the tables of several runs, each (folder, destination).

    Every run is read and named before any copy is written, so that the copies
    of one run do not make the checkout look changed to the next one.
    """
    planned = []
    for folder, destination in pairs:
        folder, destination = Path(folder), Path(destination)
        sources = [folder / "spec" / name for name in FILES]
        absent = [str(path) for path in sources if not path.is_file()]
        if absent:
            raise MeasureError(f"no {', '.join(absent)}: run signoff first")
        texts = [source.read_text() for source in sources]
        for source, text in zip(sources, texts):
            if not text.strip():
                raise MeasureError(f"{source} is empty")
        line = f"Copied by make signoff-record from {folder / 'spec'}: {describe(folder, root)}."
        planned.append((line, destination, sources, texts))
    for line, destination, sources, texts in planned:
        destination.mkdir(parents=True, exist_ok=True)
        for source, text in zip(sources, texts):
            head = f"# {line}\n" if source.suffix == ".csv" else f"{line}\n\n"
            (destination / source.name).write_text(head + text)
    return [line for line, *_ in planned]


def write_stamp(folder, command, root="."):
    """Name a `signoff sim` run before it starts, in FOLDER.run beside its folder."""
    folder = Path(folder)
    folder.parent.mkdir(parents=True, exist_ok=True)
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    stamp = folder.with_name(folder.name + ".run")
    stamp.write_text(f"command {command}\nstarted {started}\ncommit {commit(root).removeprefix('commit ')}\n")
    return stamp


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nouvra.run_record")
    commands = parser.add_subparsers(dest="action", required=True)
    copy = commands.add_parser("copy", help="copy the tables of finished runs")
    copy.add_argument("runs", help="folder holding one run folder a configuration, such as build/signoff")
    copy.add_argument("names", nargs="+", help="configuration names, such as stage1 amp")
    copy.add_argument("--to", required=True, help="folder of the copies, one subfolder a name")
    stamp = commands.add_parser("stamp", help="name a signoff sim run that is about to start")
    stamp.add_argument("folder", help="the run's --out folder")
    stamp.add_argument("command", help="the command line of the run")
    args = parser.parse_args(argv)
    try:
        if args.action == "stamp":
            write_stamp(args.folder, args.command)
        if args.action == "copy":
            pairs = [(Path(args.runs) / name, Path(args.to) / name) for name in args.names]
            print("\n".join(copy_runs(pairs)))
    except (MeasureError, OSError) as error:
        print(f"run_record: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
