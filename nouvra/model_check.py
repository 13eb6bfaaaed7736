# ------------------------------------------------------------------------------
# model_check.py      the model's calibrated gain error against the gain_error row
# ------------------------------------------------------------------------------

# Runs the model_cal testbench at one corner through `signoff sim` and judges
# the gain error at the trim code that the model's own calibration chose,
# against the limits of the specification's gain_error row. The block
# testbenches inside model_cal give the model its gains, so a slip in a block
# moves this figure. The search on the whole stage is left out of this run.
# It is the own command of a planted fault in signoff/stage1.toml.

import argparse
import os
import subprocess
import sys
from pathlib import Path

from .cputime import PlanError, load
from .model_cal import MODEL_ONLY
from .noise import logged_value
from .waveform import MeasureError

FIGURE = "model_gain_error_pct"


def row_limits(config, row):
    """Least and greatest value that a spec row of a configuration allows."""
    try:
        rows = {spec["name"]: spec for spec in load(config).get("spec", [])}
    except PlanError as error:
        raise MeasureError(str(error)) from None
    if row not in rows:
        raise MeasureError(f"{config} has no row {row}")
    low, high = rows[row].get("min"), rows[row].get("max")
    if low is None or high is None:
        raise MeasureError(f"row {row} of {config} needs both min and max")
    return float(low), float(high)


def judge(value, low, high):
    """A sentence for a value outside [low, high], or None when it lies within."""
    if low <= value <= high:
        return None
    return f"model gain error outside the gain_error row: {value:.5f} % against {low:g} to {high:g} %"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nouvra.model_check")
    parser.add_argument("--config", default="signoff/stage1.toml")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--row", default="gain_error", help="spec row whose limits judge the model")
    parser.add_argument("--out", default="build/model_check", help="folder of the signoff sim run")
    args = parser.parse_args(argv)
    try:
        low, high = row_limits(args.config, args.row)
        # only the model's figure is judged here, so the search on the whole
        # stage is left out of the run (its code_diff is model_agreement's)
        environment = dict(os.environ, **{MODEL_ONLY: "1"})
        run = subprocess.run(["signoff", "sim", args.config, "model_cal", "--corner", args.corner,
                              "--out", args.out], capture_output=True, text=True, env=environment)
        print(run.stdout, end="")
        print(run.stderr, end="", file=sys.stderr)
        log = Path(args.out) / "spec" / "model_cal" / args.corner / "command.log"
        value = logged_value(log, FIGURE)
    except (MeasureError, OSError) as error:
        print(f"model_check: {error}", file=sys.stderr)
        return 2
    print(f"{FIGURE} = {value:.5f} at {args.corner}")
    verdict = judge(value, low, high)
    if verdict:
        print(verdict)
        return 1
    print(f"model gain error within the gain_error row ({low:g} to {high:g} %)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
