# ------------------------------------------------------------------------------
# ramp.py      gain error, residue error and faults of the stage ramp
# ------------------------------------------------------------------------------

import argparse
import sys

import numpy as np

from .waveform import MeasureError, at, crossings, read_columns

GAIN = 4.0
LSB = 1.6 / 1024                # V, one 10-bit LSB of the 1.6 V full scale
BITS = ("t5", "t4", "t3", "t2", "t1", "t0")
TRIM = ("trim5", "trim4", "trim3", "trim2", "trim1", "trim0")
COLUMNS = ("time", "clk", "vinp", "vinn", "outp", "outn", "vrefp", "vrefn", *BITS, *TRIM, "done", "energy")


# ------------------------------------------------------------------------------
# Figures of a ramp
# ------------------------------------------------------------------------------

def fit_slope(vin, decision, residue):
    """Common slope of residue against input, with one intercept for each decision."""
    vin, decision, residue = _checked(vin, decision, residue)
    levels = np.unique(decision)
    design = np.column_stack([vin] + [(decision == level).astype(float) for level in levels])
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise MeasureError("the ramp does not span each decision with two distinct inputs")
    solution, *_ = np.linalg.lstsq(design, residue, rcond=None)
    return solution[0]


def gain_error_pct(vin, decision, residue):
    return (fit_slope(vin, decision, residue) / GAIN - 1) * 100


def residue_error(vin, decision, residue, vr):
    """Largest deviation from 4 Vin - D VR after the mean is removed, in volts.

    VR is read at the stage pins, not taken as the nominal 0.8 V.
    """
    vin, decision, residue = _checked(vin, decision, residue)
    error = residue - (GAIN * vin - decision * vr)
    return np.max(np.abs(error - error.mean()))


def ramp_faults(vin, decision, residue, vr):
    """Points whose reconstruction misses the input by more than one LSB after offset removal.

    The offset is the median error, so that one wrong decision does not move it.
    """
    vin, decision, residue = _checked(vin, decision, residue)
    error = (decision * vr + residue) / GAIN - vin
    return int(np.count_nonzero(np.abs(error - np.median(error)) > LSB))


def _checked(vin, decision, residue):
    vin, decision, residue = (np.asarray(array, dtype=float) for array in (vin, decision, residue))
    if not (vin.shape == decision.shape == residue.shape) or vin.ndim != 1 or vin.size < 3:
        raise MeasureError("input, decision and residue need equal lengths of three or more")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(residue))):
        raise MeasureError("input or residue is not finite")
    if np.any(decision != np.round(decision)) or np.any(np.abs(decision) > 3):
        raise MeasureError("a decision is not an integer from -3 to 3")
    return vin, decision, residue


# ------------------------------------------------------------------------------
# Sampling the transient
# ------------------------------------------------------------------------------

def conversions(data, start, points, vdd):
    """Input, decision and residue of each cycle from the first rising clock edge after start.

    The input is read 2 ns before the clock falls, the decision in the middle of
    phi2, and the residue in the middle of the next phi1, where the next stage holds it.
    """
    time, half = data["time"], vdd / 2
    rises = crossings(time, data["clk"], half, rising=True)
    falls = crossings(time, data["clk"], half, rising=False)
    rises = rises[rises >= start]
    if rises.size < points + 1:
        raise MeasureError(f"the record holds {rises.size} clock cycles after {start:g} s, {points + 1} are needed")
    rises = rises[: points + 1]
    fall = np.array([falls[np.searchsorted(falls, rise)] if np.searchsorted(falls, rise) < falls.size else np.nan for rise in rises])
    if np.any(np.isnan(fall)):
        raise MeasureError("a clock cycle has no falling edge")
    track_end = fall[:-1] - 2e-9
    amplify_mid = (fall[:-1] + rises[1:]) / 2
    held_mid = (rises[1:] + fall[1:]) / 2
    vin = at(time, data["vinp"] - data["vinn"], track_end)
    ones = sum((at(time, data[bit], amplify_mid) > half).astype(int) for bit in BITS)
    residue = at(time, data["outp"] - data["outn"], held_mid)
    return vin, ones - 3, residue, (rises[0], rises[-1])


def reference(data, window):
    """Mean VREFP - VREFN at the stage pins over the window, the VR that the DAC and back-end share."""
    inside = (data["time"] >= window[0]) & (data["time"] <= window[1])
    if not np.any(inside):
        raise MeasureError("no reference samples in the ramp window")
    return float(np.mean(data["vrefp"][inside] - data["vrefn"][inside]))


def trim_code(data, instant, vdd):
    bits = [int(at(data["time"], data[name], instant)[0] > vdd / 2) for name in TRIM]
    return int("".join(map(str, bits)), 2)


def average_power(data, window):
    """Mean power over the window from the running energy integral."""
    energy = at(data["time"], data["energy"], np.array(window))
    if window[1] <= window[0]:
        raise MeasureError("empty power window")
    return (energy[1] - energy[0]) / (window[1] - window[0])


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nouvra.ramp")
    parser.add_argument("data", help="wrdata file of the stage_cal deck")
    parser.add_argument("--start", type=float, required=True, help="first ramp cycle starts at or after this time, s")
    parser.add_argument("--points", type=int, default=64)
    parser.add_argument("--vdd", type=float, required=True)
    args = parser.parse_args(argv)
    try:
        data = read_columns(args.data, COLUMNS)
        vin, decision, residue, window = conversions(data, args.start, args.points, args.vdd)
        if at(data["time"], data["done"], window[0])[0] < args.vdd / 2:
            raise MeasureError("calibration had not finished when the ramp started")
        vr = reference(data, window)
        figures = {
            "trim_code": trim_code(data, window[0], args.vdd),
            "gain_error_pct": gain_error_pct(vin, decision, residue),
            "residue_error_mv": residue_error(vin, decision, residue, vr) * 1e3,
            "ramp_faults": ramp_faults(vin, decision, residue, vr),
            "reference_v": vr,
            "power_mw": average_power(data, window) * 1e3,
            "ramp_min_v": vin.min(),
            "ramp_max_v": vin.max(),
        }
    except MeasureError as error:
        print(f"ramp: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
