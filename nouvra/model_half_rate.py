# ------------------------------------------------------------------------------
# model_half_rate.py      calibrated gain error of the model at half rate
# ------------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

from . import model_cal
from .waveform import MeasureError

PERIOD = 2e-7                   # s, clock period of the half-rate mode
IBIAS = 5e-6                    # A, bias input of the half-rate mode

# parameters of each block deck that the rate sets
RATE_PARAMETERS = {
    "trim":   ("ibias",),
    "settle": ("period", "ibias"),
    "noise":  ("ibias",),
    "subadc": ("period",),
}


# ------------------------------------------------------------------------------
# Block decks at another rate
# ------------------------------------------------------------------------------

def spice_number(value):
    return f"{value:.6g}"


def replace_once(text, pattern, replacement, deck):
    text, found = re.subn(pattern, lambda match: replacement, text, flags=re.MULTILINE)
    if found != 1:
        raise MeasureError(f"{deck}: '{pattern}' matched {found} times, expected once")
    return text


def rate_deck(name, text, period, ibias):
    """The text of a model_cal block deck at the given clock period and IBIAS."""
    if not (period > 0 and ibias > 0):
        raise MeasureError(f"period and ibias must be positive, not {period:g} s and {ibias:g} A")
    values = {"period": period, "ibias": ibias}
    if name not in RATE_PARAMETERS:
        raise MeasureError(f"no rate settings for the deck {name}")
    for parameter in RATE_PARAMETERS[name]:
        text = replace_once(text, rf"^\.param {parameter}=\S+$",
                            f".param {parameter}={spice_number(values[parameter])}", name)
    return text


def write_rate_decks(folder, root, period, ibias):
    """A folder that stands for the project's root, holding the block decks at the rate."""
    decks = Path(folder) / "benches"
    decks.mkdir(parents=True, exist_ok=True)
    for name in RATE_PARAMETERS:
        text = model_cal.bench_text(Path(root) / "benches" / f"{name}.sp")
        (decks / f"{name}.sp").write_text(rate_deck(name, text, period, ibias))
    return Path(folder)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def bench(args):
    root = Path.cwd()
    runner, header, netlist, vdd, temp = model_cal.signoff_environment()

    decks = write_rate_decks(runner.folder / "rate", root, args.period, args.ibias)
    params = model_cal.fit(runner, decks, header, netlist, vdd, temp, model_cal.WAKE_LIMIT)
    model_cal.write_parameters(runner.folder / "stage_params.txt", params)
    runner.compile_model(root)
    trim = model_cal.calibrations(runner, "stage_params.txt", model_cal.CAL_PAIRS_LOG2, 1, "calibration")[0][0]
    errors = model_cal.gain_error_by_code(runner, "stage_params.txt")

    print(f"period_ns = {args.period * 1e9:.6g}")
    print(f"ibias_ua = {args.ibias * 1e6:.6g}")
    for line in model_cal.parameter_lines(params):
        print(line)
    print(f"trim_code = {trim}")
    print(f"gain_error_pct = {errors[trim]:.5f}")
    for name, seconds in runner.cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nouvra.model_half_rate")
    parser.add_argument("--period", type=float, default=PERIOD, help="clock period, s")
    parser.add_argument("--ibias", type=float, default=IBIAS, help="bias input current, A")
    args = parser.parse_args(argv)
    try:
        return bench(args)
    except (MeasureError, OSError) as error:
        print(f"model_half_rate: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
