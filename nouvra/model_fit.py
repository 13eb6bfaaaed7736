# ------------------------------------------------------------------------------
# model_fit.py      stage model parameters from block testbench records
# ------------------------------------------------------------------------------

import numpy as np

from .waveform import MeasureError, at, crossings

CODES = 64


# ------------------------------------------------------------------------------
# Trim gains
# ------------------------------------------------------------------------------

def gains_by_code(codes, gains):
    """Gain of the trim testbench at each code from 0 to 63, in code order."""
    codes, gains = np.asarray(codes, dtype=float), np.asarray(gains, dtype=float)
    if codes.shape != gains.shape or sorted(codes.tolist()) != list(range(CODES)):
        raise MeasureError(f"need each code from 0 to {CODES - 1} exactly once")
    if not np.all(np.isfinite(gains)) or np.any(gains <= 0):
        raise MeasureError("a gain is not a finite positive number")
    return gains[np.argsort(codes)]


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def held_cycle(time, phi2, vdd):
    """Instants of the settle testbench's held cycle, in s.

    The third fall of phi2 ends the last clocked hold, where the offset is
    read. The held cycle starts at the fourth rise, its sample instant lies
    one clocked phi2 width later, and the final value 400 ns after that.
    Returns the clocked fall, the phi2 width, the held rise, the sample
    instant and the final instant.
    """
    rises = crossings(time, phi2, vdd / 2, rising=True)
    falls = crossings(time, phi2, vdd / 2, rising=False)
    if rises.size < 4:
        raise MeasureError(f"phi2 rises {rises.size} times, the settle testbench needs 4")
    clocked = falls[(falls > rises[2]) & (falls < rises[3])]
    if clocked.size != 1:
        raise MeasureError("no single fall of phi2 between its third and fourth rise")
    width = clocked[0] - rises[2]
    sample = rises[3] + width
    final_at = sample + 400e-9
    if final_at > time[-1]:
        raise MeasureError("the record ends before the final value")
    return clocked[0], width, rises[3], sample, final_at


def settling(time, vdiff, phi2, vdd, window=(0.1, 0.001)):
    """Offset, time constant, slew rate and effective hold of the settle testbench.

    The testbench converts zero three times, then a step, and holds the
    fourth hold phase. The offset is the residue at the third sample instant,
    and the step runs from there to the final value. The error to the final
    value is fitted with one exponential where it lies between the two
    fractions of the step. The hold is counted from the instant at which
    a model that slews and then settles with that time constant would have
    started, so that the model meets the fitted tail at the sample instant.
    Times in ns, voltages in V.
    """
    time, vdiff, phi2 = (np.asarray(array, dtype=float) for array in (time, vdiff, phi2))
    clocked, width, start, sample, final_at = held_cycle(time, phi2, vdd)

    offset = float(at(time, vdiff, [clocked])[0])
    final = float(at(time, vdiff, [final_at])[0])
    step = abs(final - offset)
    if step < 0.05:
        raise MeasureError(f"the held step is {step * 1e3:.1f} mV, too small to fit")

    held = (time >= start) & (time <= sample)
    error = np.abs(final - vdiff[held])
    inside = (error < window[0] * step) & (error > window[1] * step)
    if np.count_nonzero(inside) < 5:
        raise MeasureError("too few points on the settling tail")
    slope, intercept = np.polyfit(time[held][inside], np.log(error[inside]), 1)
    if slope >= 0:
        raise MeasureError("the settling error does not fall")
    tau = -1 / slope

    # The switch edges kick the output away from its target first, so the
    # rate is taken toward the final value, between 10 % and 90 % of the way.
    progress = (vdiff[held] - offset) / (final - offset)
    rate = np.gradient(vdiff[held], time[held]) * np.sign(final - offset)
    middle = (progress > 0.1) & (progress < 0.9)
    if np.count_nonzero(middle) < 3:
        raise MeasureError("too few points between 10 % and 90 % of the step")
    slew = float(rate[middle].max())
    linear = min(slew * tau, step)
    tail_start = (np.log(linear) - intercept) / slope
    begin = tail_start - (step - linear) / slew
    return {
        "offset": offset,
        "tau": tau * 1e9,
        "slew": slew * 1e-9,
        "hold": (sample - begin) * 1e9,
        "step": step,
        "width": width * 1e9,
    }


# ------------------------------------------------------------------------------
# Output swing
# ------------------------------------------------------------------------------

def swing(time, vdiff, phi2, vdd, asked, flat=1e-3, beyond=1.05):
    """Residue of the settle testbench driven to the overrange ask, as the model's clip.

    The held residue asks for asked volts (4 vstep), the residue of an input
    at 125 % of full scale with D = +3, where the amplifier compresses. The
    final value is taken as the clip, applied both ways. The record must be
    flat over the last 100 ns before the final instant, within flat volts,
    and the final value must be positive and below beyond times the ask.
    Volts.
    """
    time, vdiff, phi2 = (np.asarray(array, dtype=float) for array in (time, vdiff, phi2))
    if asked <= 0:
        raise MeasureError(f"the asked residue of {asked} V is not positive")
    final_at = held_cycle(time, phi2, vdd)[4]
    final, earlier = at(time, vdiff, [final_at, final_at - 100e-9])
    if abs(final - earlier) > flat:
        raise MeasureError(f"the residue still moves by {abs(final - earlier) * 1e3:.2f} mV "
                           f"in the last 100 ns")
    if not 0 < final < beyond * asked:
        raise MeasureError(f"the residue ends at {final:.4f} V against an ask of +{asked:.3f} V")
    return float(final)
