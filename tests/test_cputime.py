# ------------------------------------------------------------------------------
# test_cputime.py      run plan and CPU timing of make cputime
# ------------------------------------------------------------------------------

import sys

import pytest

from nouvra import cputime
from nouvra.cputime import PlanError, Run

LIMITS = """
[[corner]]
name    = "tt"
process = "tt"

[[corner]]
name    = "ss_cold"
process = "ss"

[[corner]]
name    = "ff_cold"
process = "ff"

[[spec]]
name   = "gain"
figure = "whole.gain"

[[spec]]
name    = "power"
figure  = "whole.power"
corners = ["tt"]

[[spec]]
name      = "offset"
figure    = "offset.offset_mv"
samples   = 30
statistic = "sigma"

[[spec]]
name    = "area"
figure  = "amp.area_um2"
stretch = true
"""

CONFIG = """
include = "limits.toml"

[[bench]]
name = "whole"
deck = "whole.sp"

[[bench]]
name = "offset"
deck = "offset.sp"

[[bench]]
name = "spare"
deck = "spare.sp"

[[bench]]
name       = "logic"
command    = "true"
no_corners = "logic only"

[[fault]]
patch = "tests/faults/short_bridge.patch"
fails = "spec:power"

[[fault]]
name  = "swapped_finger"
patch = "tests/faults/swapped_finger.patch"
fails = "lvs"
"""


@pytest.fixture
def config(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "stage.toml").write_text(CONFIG)
    return "stage.toml"


def test_plan_follows_rows_and_includes(config):
    runs = cputime.plan(config, cputime.load(config))
    assert runs == [
        Run(config, "whole", "tt", 0), Run(config, "whole", "ss_cold", 0), Run(config, "whole", "ff_cold", 0),
        Run(config, "offset", "tt", 30),
        Run(config, "spare", "tt", 0), Run(config, "spare", "ss_cold", 0), Run(config, "spare", "ff_cold", 0),
        Run(config, "logic", None, 0),
    ]


def test_sampled_row_at_its_own_corners(config, tmp_path):
    text = LIMITS.replace('statistic = "sigma"', 'statistic = "sigma"\ncorners   = ["ss_cold", "ff_cold"]')
    (tmp_path / "limits.toml").write_text(text)
    runs = [run for run in cputime.plan(config, cputime.load(config)) if run.bench == "offset"]
    assert runs == [Run(config, "offset", "ss_cold", 30), Run(config, "offset", "ff_cold", 30)]


def test_fault_repeats_its_row_runs(config):
    data = cputime.load(config)
    runs = cputime.plan(config, data)
    faults = cputime.fault_runs(data, runs)
    assert faults == {"short_bridge": [Run(config, "whole", "tt", 0)], "swapped_finger": None}


def test_fault_on_a_row_of_every_corner(config, tmp_path):
    (tmp_path / "stage.toml").write_text(CONFIG.replace("spec:power", "spec:gain"))
    data = cputime.load(config)
    again = cputime.fault_runs(data, cputime.plan(config, data))["short_bridge"]
    assert [run.corner for run in again] == ["tt", "ss_cold", "ff_cold"]


def test_fault_on_a_bench_of_no_corner(config, tmp_path):
    text = LIMITS + '\n[[spec]]\nname    = "failures"\nfigure  = "logic.failures"\ncorners = ["tt"]\n'
    (tmp_path / "limits.toml").write_text(text)
    (tmp_path / "stage.toml").write_text(CONFIG.replace("spec:power", "spec:failures"))
    data = cputime.load(config)
    assert cputime.fault_runs(data, cputime.plan(config, data))["short_bridge"] == [Run(config, "logic", None, 0)]


def test_fault_with_its_own_command_gives_the_command(config, tmp_path):
    text = CONFIG + '\n[[fault]]\nname    = "model_moved"\npatch   = "tests/faults/m.patch"\n' \
                    'command = "python3 -m check --corner tt"\nsays    = "moved"\n'
    (tmp_path / "stage.toml").write_text(text)
    data = cputime.load(config)
    faults = cputime.fault_runs(data, cputime.plan(config, data))
    assert faults["model_moved"] == "python3 -m check --corner tt"
    assert faults["swapped_finger"] is None and len(faults["short_bridge"]) == 1


def test_command_of_each_kind():
    nominal = cputime.command(Run("s.toml", "whole", "tt", 0), "out")
    assert nominal[-4:] == ["--corner", "tt", "--samples", "0"]
    sampled = cputime.command(Run("s.toml", "offset", "tt", 30), "out")
    assert sampled[-4:] == ["--corner", "tt", "--samples", "30"]
    assert "--corner" not in cputime.command(Run("s.toml", "logic", None, 0), "out")


@pytest.mark.parametrize("seconds, two, eight", [([600, 60, 60], 600, 600), ([100, 400, 300, 500], 650, 500)])
def test_estimate_shares_work_but_not_below_longest(seconds, two, eight):
    assert cputime.estimate(seconds, 2) == two
    assert cputime.estimate(list(reversed(seconds)), 2) == two
    assert cputime.estimate(seconds, 8) == eight


def test_estimate_of_nothing_fails():
    with pytest.raises(PlanError):
        cputime.estimate([], 2)


def test_timed_counts_the_child_cpu():
    burn = "import time\nstart = time.process_time()\nwhile time.process_time() - start < 0.4: pass"
    seconds, code = cputime.timed([sys.executable, "-c", burn])
    assert code == 0
    assert 0.35 < seconds < 0.7


def test_timed_reports_the_exit_code():
    assert cputime.timed([sys.executable, "-c", "raise SystemExit(3)"])[1] == 3


def test_garbled_config_fails(config, tmp_path):
    (tmp_path / "limits.toml").write_text("[[corner]\nname = ")
    with pytest.raises(PlanError):
        cputime.load(config)
    assert cputime.main([config]) == 1


def test_missing_config_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert cputime.main(["absent.toml"]) == 1


def test_config_without_corners_fails(config, tmp_path):
    (tmp_path / "limits.toml").write_text("")
    with pytest.raises(PlanError):
        cputime.plan(config, cputime.load(config))


def test_row_at_unknown_corner_fails(config, tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS.replace('corners = ["tt"]', 'corners = ["sf_hot"]'))
    with pytest.raises(PlanError):
        cputime.plan(config, cputime.load(config))


# ------------------------------------------------------------------------------
# Rows at other parameter values
# ------------------------------------------------------------------------------

SHIFTED = """
[[spec]]
name    = "power_slow"
figure  = "whole.power"
at      = {ibias = 5e-6, period = [2e-7, 4e-7]}
corners = ["tt"]
"""


@pytest.fixture
def shifted(config, tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS + SHIFTED)
    (tmp_path / "whole.sp").write_text("whole\n.param ibias=10u\n.param period = 100n\n.end\n")
    return config


def test_shifted_row_runs_at_its_own_corners_only(shifted):
    runs = [run for run in cputime.plan(shifted, cputime.load(shifted)) if run.bench == "whole"]
    pinned = (("ibias", "10u"), ("period", "100n"))
    assert runs == [
        Run(shifted, "whole", "tt", 0, pinned=pinned),
        Run(shifted, "whole", "tt", 0, at=(("ibias", "5e-06"), ("period", "2e-07"))),
        Run(shifted, "whole", "tt", 0, at=(("ibias", "5e-06"), ("period", "4e-07"))),
        Run(shifted, "whole", "ss_cold", 0, pinned=pinned),
        Run(shifted, "whole", "ff_cold", 0, pinned=pinned),
    ]


def test_command_passes_shifted_and_pinned_values(shifted):
    runs = [run for run in cputime.plan(shifted, cputime.load(shifted)) if run.bench == "whole"]
    assert cputime.command(runs[0], "out")[-4:] == ["--at", "ibias=10u", "--at", "period=100n"]
    assert cputime.command(runs[2], "out")[-4:] == ["--at", "ibias=5e-06", "--at", "period=4e-07"]
    assert "--at" not in cputime.command(Run("s.toml", "offset", "tt", 30), "out")


def test_fault_repeats_only_its_own_row_values(shifted, tmp_path):
    data = cputime.load(shifted)
    runs = cputime.plan(shifted, data)
    assert cputime.fault_runs(data, runs)["short_bridge"] == [runs[0]]
    (tmp_path / "stage.toml").write_text(CONFIG.replace("spec:power", "spec:power_slow"))
    data = cputime.load(shifted)
    again = cputime.fault_runs(data, cputime.plan(shifted, data))["short_bridge"]
    assert [run.at for run in again] == [(("ibias", "5e-06"), ("period", "2e-07")),
                                         (("ibias", "5e-06"), ("period", "4e-07"))]


def test_shifted_parameter_missing_from_deck_fails(shifted, tmp_path):
    (tmp_path / "whole.sp").write_text("whole\n.param ibias=10u\n.end\n")
    with pytest.raises(PlanError):
        cputime.plan(shifted, cputime.load(shifted))
    (tmp_path / "whole.sp").unlink()
    with pytest.raises(PlanError):
        cputime.plan(shifted, cputime.load(shifted))
