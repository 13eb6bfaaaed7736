# ------------------------------------------------------------------------------
# spectrum.py      SNDR and spectrum of a coherent sine record
# ------------------------------------------------------------------------------

import numpy as np

from .waveform import MeasureError

GAIN = 4.0


def reconstruct(decision, residue, vr, bits=10):
    """Converter output with an ideal back-end: (D VR + residue) / 4, on a grid of 2 VR / 2^bits."""
    decision, residue = np.asarray(decision, dtype=float), np.asarray(residue, dtype=float)
    if decision.shape != residue.shape or decision.ndim != 1:
        raise MeasureError("decision and residue need equal lengths")
    if not np.all(np.isfinite(residue)) or np.any(np.abs(decision) > 3):
        raise MeasureError("a residue is not finite or a decision lies outside -3 to 3")
    lsb = 2 * vr / 2 ** bits
    level = (decision * vr + residue) / GAIN
    return np.clip(np.round(level / lsb), -(2 ** (bits - 1)), 2 ** (bits - 1) - 1) * lsb


def sndr_db(record, signal_bin):
    """Signal to noise and distortion of a coherent record, rectangular window, DC left out."""
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or record.size < 16 or not np.all(np.isfinite(record)):
        raise MeasureError("the record needs sixteen or more finite points")
    if not 0 < signal_bin < record.size // 2:
        raise MeasureError(f"signal bin {signal_bin} lies outside the first Nyquist zone")
    power = np.abs(np.fft.rfft(record)) ** 2
    signal = power[signal_bin]
    rest = power[1:].sum() - signal
    if rest <= 0:
        raise MeasureError("the record holds no noise or distortion to measure")
    return float(10 * np.log10(signal / rest))


def spectrum_dbfs(record, full_scale, rate):
    """Frequency and power of each bin in dB against a full-scale sine."""
    record = np.asarray(record, dtype=float)
    points = record.size
    magnitude = np.abs(np.fft.rfft(record)) * 2 / points
    with np.errstate(divide="ignore"):
        power = 20 * np.log10(np.maximum(magnitude, 1e-30) / full_scale)
    return np.arange(power.size) * rate / points, power
