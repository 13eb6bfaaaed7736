# ------------------------------------------------------------------------------
# test_threshold_search.py      trip point search on ideal comparators
# ------------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests/cases/threshold_search.sp"
INCLUDE = ".include ../../benches/threshold_search.spice"

# nominal thresholds of the deck's comparators a and b, V
NOMINAL = {"a": 0.1, "b": -0.5}
RESOLUTION = 0.5e-3
MAX_CONVERSIONS = 10


def search(folder, offset_a, offset_b):
    """ngspice output of the deck with its comparators tripping at these offsets."""
    text = DECK.read_text()
    assert text.count(INCLUDE) == 1
    text = text.replace(INCLUDE, f".include {ROOT}/benches/threshold_search.spice")
    for name, value in (("offset_a", offset_a), ("offset_b", offset_b)):
        text, found = re.subn(rf"^\.param {name}=\S+$", f".param {name}={value!r}", text, flags=re.MULTILINE)
        assert found == 1
    (folder / "threshold_search.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "threshold_search.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr
    return result.stdout


def figures(text):
    return {match[1]: float(match[2])
            for match in re.finditer(r"^(\w+) = (\S+)$", text, flags=re.MULTILINE)}


# ------------------------------------------------------------------------------
# Trip points inside the range
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("offset_a, offset_b", [
    (7.3e-3, -12.1e-3),
    (-12.1e-3, 7.3e-3),
    (60e-3, -60e-3),
    (-60e-3, 60e-3),
])
def test_trip_points_found(tmp_path, offset_a, offset_b):
    output = search(tmp_path, offset_a, offset_b)
    assert "Error" not in output
    values = figures(output)
    assert values["threshold_a_v"] == pytest.approx(NOMINAL["a"] + offset_a, abs=RESOLUTION)
    assert values["threshold_b_v"] == pytest.approx(NOMINAL["b"] + offset_b, abs=RESOLUTION)
    assert values["conversions"] <= MAX_CONVERSIONS


# ------------------------------------------------------------------------------
# Trip points outside the range
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("offset_a, offset_b, outside", [
    (80e-3, -12.1e-3, "a"),
    (7.3e-3, -70e-3, "b"),
])
def test_trip_point_outside_the_range_fails(tmp_path, offset_a, offset_b, outside):
    output = search(tmp_path, offset_a, offset_b)
    assert re.search(rf"^Error: .* comparator {outside} ", output, flags=re.MULTILINE)
    values = figures(output)
    assert f"threshold_{outside}_v" not in values
    inside = "b" if outside == "a" else "a"
    offset = offset_b if inside == "b" else offset_a
    assert values[f"threshold_{inside}_v"] == pytest.approx(NOMINAL[inside] + offset, abs=RESOLUTION)
