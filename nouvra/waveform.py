# ------------------------------------------------------------------------------
# waveform.py      reading ngspice data files and clock edges
# ------------------------------------------------------------------------------

import math

import numpy as np


class MeasureError(Exception):
    """The input cannot give the figure."""


# ------------------------------------------------------------------------------
# wrdata files
# ------------------------------------------------------------------------------

def read_columns(path, names):
    """Columns of an ngspice wrdata file, by name, in the order the deck wrote them."""
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or not _is_number(words[0]):
            continue
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} columns, expected {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
    if len(rows) < 2:
        raise MeasureError(f"{path} holds no data")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")
    return {name: table[:, index] for index, name in enumerate(names)}


def _is_number(word):
    try:
        return math.isfinite(float(word))
    except ValueError:
        return False


# ------------------------------------------------------------------------------
# Clock edges
# ------------------------------------------------------------------------------

def crossings(time, signal, level, rising=True):
    """Interpolated times at which the signal crosses the level in one direction."""
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    above = signal > level
    found = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - signal[found]) / (signal[found + 1] - signal[found])
    return time[found] + fraction * (time[found + 1] - time[found])


def at(time, signal, instants):
    """The signal at the given instants, which must lie inside the record."""
    instants = np.atleast_1d(instants)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError("an instant lies outside the record")
    return np.interp(instants, time, signal)
