# ------------------------------------------------------------------------------
# test_logic.py      calibration logic benches and d_cosim library
# ------------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# Smoke deck timing: first rising edge after reset release, clock period,
# last edge with PD high, and edges of the settling wait that restarts after
# PD and of the trials at AVG = 1
FIRST_EDGE_NS = 250.0
PERIOD_NS     = 100.0
PD_LAST_EDGE  = 14
FORCE_EDGE    = PD_LAST_EDGE + 1 + 32 + 1
DONE_EDGE     = FORCE_EDGE + 6 * (2 * 2 + 1)
PATH_NS       = 0.3


def run(*command, timeout):
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                          timeout=timeout)


def figures(text):
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                values[match[1]] = float(match[2])
            except ValueError:
                pass
    return values


def edge_time(edge):
    return FIRST_EDGE_NS + (edge - 1) * PERIOD_NS + PATH_NS


def listed_misses():
    names = set()
    for line in (ROOT / "tests/logic/misses.txt").read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        name, _, reason = line.partition(":")
        assert reason.strip(), f"no reason given for {name} in misses.txt"
        names.add(name)
    return names


def test_icarus_benches():
    result = run("make", "-s", "-f", "mk/logic.mk", "logic-test", timeout=1200)
    lines = result.stdout.strip().splitlines()
    assert lines, result.stderr

    summary = re.fullmatch(r"(\d+) passed, (\d+) failed, (\d+) missed", lines[-1])
    assert summary, result.stdout[-2000:] + result.stderr
    passed, failed_count, missed_count = (int(group) for group in summary.groups())
    assert passed > 0

    # Listed misses are reported as MISS, every other failed case as FAIL
    failed = [line for line in lines if line.startswith("FAIL ")]
    missed = [line for line in lines if line.startswith("MISS ")]
    assert not failed, "\n".join(failed)
    assert failed_count == 0 and result.returncode == 0, result.stdout[-2000:]

    values = figures(result.stdout)
    assert values.get("failures") == 0
    assert values.get("x_outputs") == 0
    assert values.get("misses") == missed_count == len(missed)
    assert {line[5:].split(":")[0] for line in missed} <= listed_misses()
    for line in missed:
        print(f"listed miss: {line}")


@pytest.fixture(scope="module")
def library():
    result = run("make", "-f", "mk/logic.mk", "cosim", timeout=900)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr
    path = ROOT / "build" / "cosim" / "cal_cosim.so"
    assert path.is_file()
    return path


def test_cosim_smoke(library):
    result = run("ngspice", "-b", "tests/cases/cosim_smoke.sp", timeout=300)
    assert result.returncode == 0, result.stderr
    assert "Cannot open" not in result.stdout + result.stderr
    values = figures(result.stdout)

    # The search ends at code 0, so ERR rises with DONE and TRIM is back at 32
    assert values.get("trim_start") == 32
    assert values.get("trim_second") == 16
    assert values.get("trim_final") == 32
    assert values.get("done") == 1
    assert values.get("err") == 1
    assert values.get("force_on_ns") == pytest.approx(edge_time(FORCE_EDGE), abs=0.5)
    assert values.get("force_off_ns") == pytest.approx(edge_time(DONE_EDGE), abs=0.5)
    assert values.get("done_ns") == pytest.approx(edge_time(DONE_EDGE), abs=0.5)
    assert values.get("err_ns") == pytest.approx(edge_time(DONE_EDGE), abs=0.5)
