# ------------------------------------------------------------------------------
# input_step.py      tracking, sub-ADC aperture and overrange recovery
# ------------------------------------------------------------------------------

import argparse
import sys

import numpy as np

from .waveform import MeasureError, at, crossings, read_columns

BITS = ("t5", "t4", "t3", "t2", "t1", "t0")
COMPARATORS = 6
COLUMNS = ("time", "phi1e", "phi2", "latch", "sampled", "level", "residue", "vrefp", "vrefn", *BITS,
           *(f"{kind}{k}" for k in range(COMPARATORS) for kind in ("in", "ref", "tap", "dec")))
DECISION_DELAY = 40e-9          # s after the sample, well inside phi2
HOLD_LEAD = 0.1e-9              # s before phi2 starts to fall, where the residue is read
EDGE = 0.95                     # share of the supply where phi1e's fall is read
LATCH_EDGE = 0.1                # share of the supply where LATCH starts to rise
KICK_WINDOW = 5e-9              # s after LATCH rises, the longest wait for a decision
SPLIT = 0.02                    # share of the supply between the latch nodes once regeneration runs
SLOPE_SPAN = 1e-9               # s either side of the sample for the level's slope
MOVING = 1e6                    # V/s, 1 mV/ns
NEAR = 0.1                      # V from a threshold, the redundancy, where a view counts
KICK_NEAR = 0.025               # V from a threshold where kickback counts
LSB = 1.6 / 1024                # 10-bit LSB of the 1.6 V differential full scale


def thermometer(level, vr):
    """Comparator word, T5 first, that a settled differential level should give."""
    thresholds = np.array([5, 3, 1, -1, -3, -5]) * vr / 8
    return (level > thresholds).astype(int)


def conversions(data, vdd):
    """Per conversion: sample instant, MDAC sample, source level, slope, step, reference, word,
    residue, each comparator's view of the input and the kickback on its held inputs.

    The sample instant is where phi1e starts to fall, at 95 % of the supply.
    A comparator's view is its held signal difference scaled by the ratio of
    its tap difference to its held reference difference, read just before
    LATCH rises, so the sampler's scale and sign drop out. The kickback is the
    largest move of that view from then until the latch nodes have split by 2 %
    of the supply, after which the regeneration no longer follows the input,
    or for at most 5 ns. A move that scales
    the signal and reference pairs alike, as the gates' own capacitance does
    when the input pairs turn on, leaves the comparison and the view as they
    are.

    The residue is read on the next stage's load where phi2 starts to fall,
    as a bottom-plate sampler would take it, ahead of the load switch's own
    charge injection.
    """
    time, half = data["time"], vdd / 2
    instants = crossings(time, data["phi1e"], EDGE * vdd, rising=False)
    latches = crossings(time, data["latch"], LATCH_EDGE * vdd, rising=True)
    ends = crossings(time, data["phi2"], EDGE * vdd, rising=False)
    keep = (instants + DECISION_DELAY <= time[-1]) & (instants - SLOPE_SPAN >= time[0])
    instants = instants[keep]
    if instants.size < 2:
        raise MeasureError("the record holds fewer than two samples with their decisions")
    latch = _next(latches, instants, "LATCH rise")
    end = _next(ends, instants, "phi2 fall") - HOLD_LEAD
    if end[-1] > time[-1] or np.any(latch + KICK_WINDOW > time[-1]):
        raise MeasureError("the record ends before the last residue is held")

    level = at(time, data["level"], instants)
    slope = (at(time, data["level"], instants + SLOPE_SPAN) - at(time, data["level"], instants - SLOPE_SPAN)) / (2 * SLOPE_SPAN)
    vr = at(time, data["vrefp"] - data["vrefn"], instants)
    words = np.column_stack([at(time, data[bit], instants + DECISION_DELAY) > half for bit in BITS]).astype(int)

    view = np.empty((instants.size, COMPARATORS))
    kick = np.empty((instants.size, COMPARATORS))
    before = latch - 0.05e-9
    for k in range(COMPARATORS):
        reference = at(time, data[f"ref{k}"], before)
        _nonzero(reference, k)
        tap = at(time, data[f"tap{k}"], before)
        view[:, k] = at(time, data[f"in{k}"], before) / reference * tap
        split = np.abs(data[f"dec{k}"]) > SPLIT * vdd
        for index, start in enumerate(before):
            window = (time >= start) & (time <= start + KICK_WINDOW)
            decided = np.flatnonzero(window & split)
            if decided.size:
                window &= time <= time[decided[0]]
            held = data[f"in{k}"][window] / _nonzero(data[f"ref{k}"][window], k) * tap[index]
            kick[index, k] = np.max(np.abs(held - view[index, k]))
    return {
        "instant": instants,
        "sampled": at(time, data["sampled"], instants),
        "level": level,
        "slope": slope,
        "step": np.concatenate(([0.0], np.diff(level))),
        "vr": vr,
        "word": words,
        "threshold": np.column_stack([at(time, data[f"tap{k}"], instants) for k in range(COMPARATORS)]),
        "residue": at(time, data["residue"], end),
        "view": view,
        "kick": kick,
    }


def _nonzero(values, k):
    if np.any(np.abs(values) < 1e-3):
        raise MeasureError(f"comparator {k} holds no reference difference")
    return values


def _next(edges, instants, name):
    """The first edge after each instant."""
    index = np.searchsorted(edges, instants)
    if np.any(index >= edges.size):
        raise MeasureError(f"no {name} after a sample")
    return edges[index]


def reconstruct(word, residue, vr):
    """Stage input from the decision and the residue, (D VR + residue) / 4."""
    decision = word.sum(axis=1) - 3
    return (decision * vr + residue) / 4


def figures(record, skip):
    """Rows of the input_step bench, in mV and ns, over the conversions after the first skip.

    A conversion is moving when its level moves by more than 1 mV/ns at the
    sample, stepped when its level differs from the conversion before by more
    than 1 mV, and overrange when its level lies beyond the reference. The
    first in-range conversion after an overrange one is a recovery, whose
    reconstruction less the mean of the still conversions' is held to one LSB.
    A comparator's view counts where the MDAC's sample lies within 100 mV of
    its threshold, because elsewhere the redundancy takes any error, and its
    kickback where the sample lies within 25 mV, where a decision can turn.
    """
    count = record["instant"].size
    if skip < 0 or count <= skip:
        raise MeasureError(f"{count} conversions, {skip} to skip")
    part = {name: value[skip:] for name, value in record.items()}
    level, vr = part["level"], part["vr"]
    error = part["sampled"] - level
    moving = np.abs(part["slope"]) > MOVING
    over = np.abs(level) > vr * 1.0001
    stepped = ~moving & ~over & (np.abs(part["step"]) > 1e-3)
    still = ~moving & ~over & ~stepped
    recovery = ~moving & ~over & np.concatenate(([False], over[:-1]))
    for name, chosen in (("moving", moving), ("stepped", stepped), ("still", still), ("recovery", recovery)):
        if not np.any(chosen):
            raise MeasureError(f"the conversions hold no {name} level")

    worst = np.flatnonzero(stepped)[np.argmax(np.abs(error[stepped]))]
    lag = -error[moving] / part["slope"][moving]
    distance = np.abs(part["sampled"][:, None] - part["threshold"])
    near, close = distance <= NEAR, distance <= KICK_NEAR
    aperture = np.where(near, np.abs(part["view"] - part["sampled"][:, None]), 0.0)
    settled = ~moving & ~over
    for name, chosen in (("moving", moving[:, None] & near), ("settled", settled[:, None] & near), ("kickback", close)):
        if not np.any(chosen):
            raise MeasureError(f"no {name} conversion lies near a comparator's threshold")
    rebuilt = reconstruct(part["word"], part["residue"], vr) - level
    offset = np.mean(rebuilt[still])
    wrong = np.array([np.any(word != thermometer(value, ref)) for word, value, ref in zip(part["word"], level, vr)])
    return {
        "sample_error_mv": float(np.abs(error[worst]) * 1000),
        "worst_step_v": float(part["step"][worst]),
        "worst_level_v": float(level[worst]),
        "still_error_mv": float(np.max(np.abs(error[still])) * 1000),
        "track_lag_ns": float(np.max(lag) * 1e9),
        "decision_error_mv": float(np.max(aperture[moving]) * 1000),
        "decision_floor_mv": float(np.max(aperture[settled]) * 1000),
        "kickback_mv": float(np.max(part["kick"][close]) * 1000),
        "kickback_wide_mv": float(np.max(part["kick"][near]) * 1000),
        "overrange_error_lsb": float(np.max(np.abs(rebuilt[recovery] - offset)) / LSB),
        "reconstruction_error_lsb": float(np.max(np.abs(rebuilt[settled] - offset)) / LSB),
        "word_errors": int(np.count_nonzero(wrong[settled])),
        "conversions": int(count - skip),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nouvra.input_step")
    parser.add_argument("data", help="wrdata file of the input_step deck")
    parser.add_argument("--vdd", type=float, required=True, help="supply, V")
    parser.add_argument("--skip", type=int, required=True, help="conversions left out at the start")
    args = parser.parse_args(argv)
    try:
        data = read_columns(args.data, COLUMNS)
        result = figures(conversions(data, args.vdd), args.skip)
    except MeasureError as error:
        print(f"input_step: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
