# ------------------------------------------------------------------------------
# power_down.py      wake-up and trim code of the power_down bench
# ------------------------------------------------------------------------------

import argparse
import sys

import numpy as np

from .waveform import MeasureError, at, crossings, read_columns

TRIM_BITS = ("trimq5", "trimq4", "trimq3", "trimq2", "trimq1", "trimq0")
COLUMNS = ("time", "phi2", "pd", "residue", *TRIM_BITS)
EDGE = 0.95                     # share of the supply where phi2's fall is read
HOLD_LEAD = 0.1e-9              # s before phi2 starts to fall, where the residue is read
TOLERANCE = 0.5e-3              # V of residue
STEADY = 3                      # last conversions of the wake-up block that set the steady residue


def trim_code(data, instant, vdd):
    """Latched trim code at an instant, TRIMQ5 the MSB."""
    bits = [at(data["time"], data[name], instant)[0] > vdd / 2 for name in TRIM_BITS]
    return int(sum(bit << (5 - index) for index, bit in enumerate(bits)))


def figures(data, vdd):
    """Conversions from the fall of PD to the first residue within 0.5 mV of the steady one, and the trim code's move.

    The residue is read on the next stage's load where phi2 starts to fall,
    ahead of the load switch's own charge injection. The wake-up block runs
    from the first fall of PD to its second rise. Its
    last three residues set the steady value, so a wake-up that has not ended
    before them cannot be counted and fails.
    """
    time = data["time"]
    falls = crossings(time, data["pd"], vdd / 2, rising=False)
    rises = crossings(time, data["pd"], vdd / 2, rising=True)
    if falls.size < 1 or rises.size < 2 or not rises[0] < falls[0] < rises[1]:
        raise MeasureError("PD must rise, fall and rise again")
    wake, again = falls[0], rises[1]
    instants = crossings(time, data["phi2"], EDGE * vdd, rising=False) - HOLD_LEAD
    block = instants[(instants > wake) & (instants < again)]
    if block.size <= STEADY:
        raise MeasureError(f"{block.size} conversions between the wake-up and the next power-down")
    residue = at(time, data["residue"], block)
    steady = np.mean(residue[-STEADY:])
    settled = np.flatnonzero(np.abs(residue - steady) <= TOLERANCE)
    if settled.size == 0 or settled[0] >= block.size - STEADY:
        raise MeasureError(f"no residue within {TOLERANCE * 1e3:g} mV before the last {STEADY} of {block.size}")

    before = trim_code(data, rises[0] - 1e-9, vdd)
    codes = [trim_code(data, instant, vdd) for instant in ((rises[0] + wake) / 2, again - 1e-9)]
    return {
        "wake_conversions": int(settled[0] + 1),
        "steady_residue_v": float(steady),
        "trim_code": before,
        "trim_change": int(max(abs(code - before) for code in codes)),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nouvra.power_down")
    parser.add_argument("data", help="wrdata file of the power_down deck")
    parser.add_argument("--vdd", type=float, required=True, help="supply, V")
    args = parser.parse_args(argv)
    try:
        result = figures(read_columns(args.data, COLUMNS), args.vdd)
    except MeasureError as error:
        print(f"power_down: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
