# ------------------------------------------------------------------------------
# trim.py      step and range of the feedback trim
# ------------------------------------------------------------------------------

import argparse
import sys

import numpy as np

from .waveform import MeasureError, read_columns

CODES = 64


def trim_figures(codes, gains):
    """Step and range, in percent, of the gain against the 6-bit trim code.

    Gain falls as the code rises, so a monotonic trim has only positive steps.
    """
    codes, gains = np.asarray(codes, dtype=float), np.asarray(gains, dtype=float)
    if codes.shape != gains.shape or sorted(codes.tolist()) != list(range(CODES)):
        raise MeasureError(f"need each code from 0 to {CODES - 1} exactly once")
    if not np.all(np.isfinite(gains)) or np.any(gains <= 0):
        raise MeasureError("a gain is not a finite positive number")
    gain = gains[np.argsort(codes)]
    steps = (gain[:-1] / gain[1:] - 1) * 100
    untrimmed = np.sqrt(gain[31] * gain[32])
    return {
        "step_max_pct": steps.max(),
        "step_min_pct": steps.min(),
        "range_up_pct": (gain[0] / untrimmed - 1) * 100,
        "range_down_pct": (untrimmed / gain[-1] - 1) * 100,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nouvra.trim")
    parser.add_argument("data", help="wrdata file of the trim deck: frequency, code, gain")
    args = parser.parse_args(argv)
    try:
        data = read_columns(args.data, ("frequency", "code", "gain"))
        figures = trim_figures(data["code"], data["gain"])
    except MeasureError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
