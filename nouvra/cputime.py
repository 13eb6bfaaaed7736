# ------------------------------------------------------------------------------
# cputime.py      CPU time of every bench, corner and sample
# ------------------------------------------------------------------------------

import argparse
import itertools
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from datetime import date
from pathlib import Path


class PlanError(Exception):
    """The configuration cannot be read into runs."""


@dataclass(frozen=True)
class Run:
    config: str
    bench: str
    corner: str | None          # None for a bench that no corner bears on
    samples: int                # 0 for the nominal run
    at: tuple = ()              # a row's own parameter values, (name, value) pairs
    pinned: tuple = ()          # deck defaults passed with --at on a nominal run

    @property
    def label(self):
        where = self.corner or "once"
        values = "".join(f" {name}={value}" for name, value in self.at)
        return f"{self.bench} {where}" + values + (f" x{self.samples}" if self.samples else "")


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

def load(path, seen=()):
    """A configuration with its included files merged, lists of tables joined."""
    path = Path(path)
    if path in seen:
        raise PlanError(f"{path} includes itself")
    try:
        with open(path, "rb") as stream:
            data = tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlanError(f"cannot read {path}: {error}") from None
    includes = data.pop("include", [])
    merged = {}
    for name in [includes] if isinstance(includes, str) else includes:
        for key, value in load(name, seen + (path,)).items():
            merged[key] = merged.get(key, []) + value if isinstance(value, list) else value
    for key, value in data.items():
        merged[key] = merged.get(key, []) + value if isinstance(value, list) else value
    return merged


def plan(config, data):
    """Every simulation that a whole sign-off of the configuration makes for its rows."""
    corners = [corner["name"] for corner in data.get("corner", [])]
    if not corners:
        raise PlanError(f"{config} has no corners")
    typical = next((corner["name"] for corner in data["corner"] if corner.get("process") == "tt"), corners[0])
    rows = data.get("spec", [])
    runs = []
    for bench in data.get("bench", []):
        name = bench["name"]
        if "no_corners" in bench:
            runs.append(Run(config, name, None, 0))
            continue
        mine = [row for row in rows if row.get("figure", "").split(".")[0] == name]
        nominal = set() if mine else set(corners)
        sampled = {}
        shifted = {}
        for row in mine:
            unknown = set(row.get("corners", [])) - set(corners)
            if unknown:
                raise PlanError(f"row {row.get('name')} names unknown corners {sorted(unknown)}")
            if row.get("samples"):
                for corner in row.get("corners", [typical]):
                    sampled[corner] = max(sampled.get(corner, 0), int(row["samples"]))
            elif row.get("at"):
                for corner in row.get("corners", corners):
                    shifted.setdefault(corner, set()).update(combinations(row["at"]))
            else:
                nominal.update(row.get("corners", corners))

        # signoff sim runs a bench's rows at the corner it is given, so the
        # nominal run pins each shifted parameter to the deck's own value
        names = sorted({name for combos in shifted.values() for combo in combos for name, _ in combo})
        pinned = deck_values(bench, names) if names else ()
        for corner in corners:
            if corner in nominal:
                runs.append(Run(config, name, corner, 0, pinned=pinned))
            for combo in sorted(shifted.get(corner, ())):
                runs.append(Run(config, name, corner, 0, at=combo))
            if corner in sampled:
                runs.append(Run(config, name, corner, sampled[corner]))
    return runs


def combinations(at):
    """Every combination of a row's at values, as sorted (name, value) pairs."""
    names = sorted(at)
    lists = [at[name] if isinstance(at[name], list) else [at[name]] for name in names]
    return {tuple(zip(names, [str(value) for value in values])) for values in itertools.product(*lists)}


def deck_values(bench, names):
    """The deck's own .param values of the named parameters."""
    try:
        text = Path(bench["deck"]).read_text()
    except (KeyError, OSError) as error:
        raise PlanError(f"bench {bench['name']}: cannot read its deck for {', '.join(names)}: {error}") from None
    values = []
    for name in names:
        found = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)", text, re.MULTILINE | re.IGNORECASE)
        if not found or found.group(1).startswith("{"):
            raise PlanError(f"bench {bench['name']}: no plain .param {name} in {bench['deck']}")
        values.append((name, found.group(1)))
    return tuple(values)


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

def timed(command, cwd=None):
    """User plus system CPU seconds of a command and all that it waited for, and its exit code."""
    process = subprocess.Popen(command, cwd=cwd, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return usage.ru_utime + usage.ru_stime, process.returncode


def command(run, out):
    words = ["signoff", "sim", run.config, run.bench, "--out", out, "-j", "1"]
    if run.corner:
        words += ["--corner", run.corner, "--samples", str(run.samples)]
    for name, value in run.at or run.pinned:
        words += ["--at", f"{name}={value}"]
    return words


def fault_runs(data, runs):
    """What each [[fault]] repeats, by fault.

    A list of the timed runs of the spec row that it fails, the command
    itself for a fault with its own command, or None for any other check.
    """
    rows = {row.get("name"): row for row in data.get("spec", [])}
    faults = {}
    for fault in data.get("fault", []):
        name = fault.get("name") or Path(fault.get("patch", "unnamed")).stem
        if "command" in fault:
            faults[name] = fault["command"]
            continue
        fails = fault.get("fails", "")
        row = rows.get(fails[len("spec:"):]) if fails.startswith("spec:") else None
        if row is None:
            faults[name] = None
            continue
        bench = row["figure"].split(".")[0]
        corners = row.get("corners") or [corner["name"] for corner in data["corner"]]
        combos = combinations(row["at"]) if row.get("at") else {()}
        faults[name] = [run for run in runs if run.bench == bench and not run.samples
                        and run.at in combos and (run.corner in corners or run.corner is None)]
    return faults


def estimate(seconds, cores):
    """Wall time on a number of cores: the work shared out, but never less than the longest run."""
    if not seconds:
        raise PlanError("no run was timed")
    return max(sum(seconds) / cores, max(seconds))


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nouvra.cputime")
    parser.add_argument("configs", nargs="+", help="signoff configurations")
    parser.add_argument("-j", "--jobs", type=int, default=1, help="runs at once, one core each")
    parser.add_argument("--whole", action="store_true", help="also time each configuration's whole signoff run")
    args = parser.parse_args(argv)
    try:
        runs, faults = [], {}
        for config in args.configs:
            data = load(config)
            mine = plan(config, data)
            runs += mine
            faults.update(fault_runs(data, mine))
    except (PlanError, KeyError) as error:
        print(f"cputime: {error}", file=sys.stderr)
        return 1

    def one(run):
        values = "".join(f"_{name}_{value}" for name, value in run.at)
        out = f"build/cputime/{Path(run.config).stem}/{run.bench}_{run.corner or 'once'}_{run.samples}{values}"
        return timed(command(run, out))

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(one, runs))

    print(f"# written by make cputime (nouvra/cputime.py) on {date.today()}: signoff sim of every bench at")
    print(f"# each corner, sample set and parameter set that its rows name, one core a run, {args.jobs} runs at once,")
    print(f"# {' '.join(args.configs)}")
    print(f"{'run':<40} {'cpu_s':>9}")
    for run, (seconds, code) in zip(runs, results):
        flag = f"  (exit {code}: a row missed or the run failed)" if code else ""
        print(f"{run.label:<40} {seconds:9.1f}{flag}")
    seconds = [result[0] for result in results]
    benches = {}
    for run, value in zip(runs, seconds):
        benches[(run.config, run.bench)] = benches.get((run.config, run.bench), 0) + value
    print()
    print(f"{'bench, all its runs':<40} {'cpu_min':>9}")
    for (config, bench), value in benches.items():
        print(f"{bench:<40} {value / 60:9.1f}")
    print(f"{'benches in all':<40} {sum(seconds) / 60:9.1f}")

    timed_runs = dict(zip(runs, seconds))
    repeated = []
    print()
    print(f"{'fault, from what it reruns':<40} {'cpu_min':>9}")
    for name, again in faults.items():
        if again is None:
            print(f"{name:<40} {'not timed':>9}  (a drawn check, not a spec row)")
            continue
        if isinstance(again, str):
            # signoff runs an own command on a clean copy and on the patched
            # one; the patched run is taken to cost what the clean one does
            value, code = timed(["bash", "-c", again])
            repeated += [value, value]
            flag = f", exit {code} on this checkout" if code else ""
            print(f"{name:<40} {2 * value / 60:9.1f}  (own command, timed once here and counted twice{flag})")
            continue
        repeated += [timed_runs[run] for run in again]
        print(f"{name:<40} {sum(timed_runs[run] for run in again) / 60:9.1f}")
    every = seconds + repeated
    print(f"{'benches and faults':<40} {sum(every) / 60:9.1f}")
    print(f"on two cores, estimated: {estimate(every, 2) / 60:.0f} minutes; "
          f"on eight: {estimate(every, 8) / 60:.0f} minutes (longest run {max(every) / 60:.1f})")

    if args.whole:
        print()
        for config in args.configs:
            value, code = timed(["signoff", "run", config, "-j", str(args.jobs)])
            flag = f"  (exit {code})" if code else ""
            print(f"whole signoff run {config}: {value / 60:.1f} CPU minutes{flag}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
