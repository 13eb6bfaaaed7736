# ------------------------------------------------------------------------------
# input_step.py      sampled-input error after column steps
# ------------------------------------------------------------------------------

import argparse
import sys

import numpy as np

from .waveform import MeasureError, at, crossings, read_columns

BITS = ("t5", "t4", "t3", "t2", "t1", "t0")
COLUMNS = ("time", "phi1e", "clk", "sampled", "level", "vrefp", "vrefn", *BITS)
DECISION_DELAY = 40e-9          # s after the sample, well inside phi2
EDGE = 0.95                     # share of the supply where phi1e's fall is read
SLOPE_SPAN = 1e-9               # s either side of the sample for the level's slope
MOVING = 1e6                    # V/s, 1 mV/ns


def thermometer(level, vr):
    """Comparator word, T5 first, that a settled differential level should give."""
    thresholds = np.array([5, 3, 1, -1, -3, -5]) * vr / 8
    return (level > thresholds).astype(int)


def conversions(data, vdd):
    """Sample instant, sampled input, source level, its slope and step, and word error of each conversion.

    The sample instant is where phi1e starts to fall, at 95 % of the supply.
    Later in the edge the switches couple a level-dependent error of about
    0.06 mV into the plates, which a still input shows as well. The step is
    the level's change from the conversion before, so the first has none.
    """
    time, half = data["time"], vdd / 2
    instants = crossings(time, data["phi1e"], EDGE * vdd, rising=False)
    instants = instants[(instants + DECISION_DELAY <= time[-1]) & (instants - SLOPE_SPAN >= time[0])]
    if instants.size < 2:
        raise MeasureError("the record holds fewer than two samples with their decisions")
    sampled = at(time, data["sampled"], instants)
    level = at(time, data["level"], instants)
    slope = (at(time, data["level"], instants + SLOPE_SPAN) - at(time, data["level"], instants - SLOPE_SPAN)) / (2 * SLOPE_SPAN)
    step = np.concatenate(([0.0], np.diff(level)))
    vr = at(time, data["vrefp"] - data["vrefn"], instants)
    words = np.column_stack([at(time, data[bit], instants + DECISION_DELAY) > half for bit in BITS])
    wrong = np.array([np.any(word != thermometer(value, ref)) for word, value, ref in zip(words, level, vr)])
    return instants, sampled, level, slope, step, wrong


def figures(instants, sampled, level, slope, step, wrong, skip):
    """Worst sampled-input error of stepped and still conversions in mV, and the tracking lag in ns.

    A conversion whose level moves by more than 1 mV/ns at its sample gives a
    lag, the error divided by the slope, and no error or word.
    """
    if skip < 0 or instants.size <= skip:
        raise MeasureError(f"{instants.size} conversions, {skip} to skip")
    error = (sampled - level)[skip:]
    slope, step, wrong, level = slope[skip:], step[skip:], wrong[skip:], level[skip:]
    moving = np.abs(slope) > MOVING
    stepped = ~moving & (np.abs(step) > 1e-3)
    still = ~moving & ~stepped
    if not (np.any(moving) and np.any(stepped) and np.any(still)):
        raise MeasureError("the conversions need stepped, still and moving levels")
    worst = np.flatnonzero(stepped)[np.argmax(np.abs(error[stepped]))]
    lag = -error[moving] / slope[moving]
    return {
        "sample_error_mv": float(np.abs(error[worst]) * 1000),
        "worst_step_v": float(step[worst]),
        "worst_level_v": float(level[worst]),
        "still_error_mv": float(np.max(np.abs(error[still])) * 1000),
        "track_lag_ns": float(np.max(lag) * 1e9),
        "word_errors": int(np.count_nonzero(wrong[~moving])),
        "conversions": int(error.size),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nouvra.input_step")
    parser.add_argument("data", help="wrdata file of the input_step deck")
    parser.add_argument("--vdd", type=float, required=True, help="supply, V")
    parser.add_argument("--skip", type=int, required=True, help="conversions left out at the start")
    args = parser.parse_args(argv)
    try:
        data = read_columns(args.data, COLUMNS)
        result = figures(*conversions(data, args.vdd), args.skip)
    except MeasureError as error:
        print(f"input_step: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
