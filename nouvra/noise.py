# ------------------------------------------------------------------------------
# noise.py      input-referred noise estimate from .noise and kT/C
# ------------------------------------------------------------------------------

import argparse
import sys

import numpy as np

from .waveform import MeasureError, read_columns

BOLTZMANN = 1.380649e-23
GAIN = 4.0


def integrated_rms(frequency, density, low, high):
    """RMS of a noise density (V/rtHz) over the band, by the trapezoid rule on its squares."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 2:
        raise MeasureError("frequency and density need equal lengths of two or more")
    if np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise MeasureError("frequency must rise and density must be finite and not negative")
    if not (frequency[0] <= low < high <= frequency[-1] * (1 + 1e-9)):
        raise MeasureError(f"band {low:g} to {high:g} Hz lies outside the sweep")
    inside = (frequency >= low) & (frequency <= high)
    return float(np.sqrt(np.trapezoid(density[inside] ** 2, frequency[inside])))


def sampled_ktc(capacitance, temp_c):
    """Differential kT/C of two sampling capacitors of this size, volts rms."""
    if capacitance <= 0:
        raise MeasureError("sampling capacitance must be positive")
    return float(np.sqrt(2 * BOLTZMANN * (temp_c + 273.15) / capacitance))


def input_referred(output_rms, ktc_rms, gain=GAIN):
    """Amplifier noise referred through the stage gain, summed in power with kT/C."""
    amplifier = output_rms / gain
    return float(np.hypot(amplifier, ktc_rms)), amplifier


def logged_value(path, name):
    """The last value printed as 'name = number' in a deck's output."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    found = [line.split("=", 1)[1].strip() for line in lines if line.split("=", 1)[0].strip() == name]
    try:
        return float(found[-1])
    except (IndexError, ValueError):
        raise MeasureError(f"{path} holds no number for {name}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nouvra.noise")
    parser.add_argument("data", help="wrdata file of the hold-phase output noise density: frequency, density")
    parser.add_argument("--low", type=float, required=True, help="band start, Hz")
    parser.add_argument("--high", type=float, required=True, help="band end, Hz")
    parser.add_argument("--csample-log", required=True, help="deck output with the line 'csample_pf = number'")
    parser.add_argument("--temp", type=float, required=True, help="temperature, C")
    args = parser.parse_args(argv)
    try:
        data = read_columns(args.data, ("frequency", "density"))
        output = integrated_rms(data["frequency"], data["density"], args.low, args.high)
        ktc = sampled_ktc(logged_value(args.csample_log, "csample_pf") * 1e-12, args.temp)
        total, amplifier = input_referred(output, ktc)
    except MeasureError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print(f"input_uv = {total * 1e6:.6g}")
    print(f"amp_uv = {amplifier * 1e6:.6g}")
    print(f"ktc_uv = {ktc * 1e6:.6g}")
    print(f"band_hz = {args.high:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
