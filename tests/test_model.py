# ------------------------------------------------------------------------------
# test_model.py      model fits, spectrum and testbench decks
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from nouvra import model_cal, model_fit, spectrum
from nouvra.waveform import MeasureError

POINTS = 4096
BIN = 1021
VR = 0.8


def sine(amplitude):
    return amplitude * np.sin(2 * np.pi * BIN * np.arange(POINTS) / POINTS)


# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------

def test_sndr_of_ideal_quantizer():
    amplitude = VR * 10 ** (-0.5 / 20)
    lsb = 2 * VR / 1024
    record = np.round(sine(amplitude) / lsb) * lsb
    assert spectrum.sndr_db(record, BIN) == pytest.approx(6.02 * 10 + 1.76 - 0.5, abs=0.3)


def test_sndr_of_known_noise():
    noise = np.random.default_rng(7).normal(0, 1e-3, POINTS)
    expected = 10 * np.log10(0.5 ** 2 / 2 / 1e-3 ** 2)
    assert spectrum.sndr_db(sine(0.5) + noise, BIN) == pytest.approx(expected, abs=0.3)


def test_sndr_counts_distortion():
    clean = sine(0.5) + np.random.default_rng(7).normal(0, 1e-5, POINTS)
    harmonic = clean + 0.005 * np.sin(2 * np.pi * 3 * BIN * np.arange(POINTS) / POINTS)
    assert spectrum.sndr_db(harmonic, BIN) == pytest.approx(40.0, abs=0.2)


def test_sndr_rejects_bad_records():
    with pytest.raises(MeasureError):
        spectrum.sndr_db(sine(0.5), POINTS // 2 + 1)
    with pytest.raises(MeasureError):
        spectrum.sndr_db(np.full(POINTS, np.nan), BIN)
    with pytest.raises(MeasureError):
        spectrum.sndr_db(sine(0.5)[:8], 1)


def test_reconstruct_weights_decision_and_residue():
    output = spectrum.reconstruct([1, -2], [-0.4, 0.2], VR)
    assert output == pytest.approx([0.1, -0.35], abs=VR / 1024)


def test_reconstruct_rejects_bad_decision():
    with pytest.raises(MeasureError):
        spectrum.reconstruct([4], [0.0], VR)
    with pytest.raises(MeasureError):
        spectrum.reconstruct([0, 1], [0.0], VR)


# ------------------------------------------------------------------------------
# Trim gains
# ------------------------------------------------------------------------------

def test_gains_in_code_order():
    codes = np.arange(64)[::-1]
    gains = 1 + 0.001 * (31.5 - codes)
    ordered = model_fit.gains_by_code(codes, gains)
    assert ordered[0] == pytest.approx(1.0315)
    assert ordered[63] == pytest.approx(0.9685)


def test_gains_need_every_code():
    with pytest.raises(MeasureError):
        model_fit.gains_by_code(np.arange(63), np.ones(63))
    with pytest.raises(MeasureError):
        model_fit.gains_by_code(np.arange(64), -np.ones(64))


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def settle_record(tau=4e-9, slew=0.1e9, step=0.8, offset=3e-3, rises=4):
    """Three clocked phi2 pulses and a held fourth, with a residue that slews then settles."""
    time = np.arange(0, 900e-9, 0.05e-9)
    starts = 52e-9 + 100e-9 * np.arange(rises)
    phi2 = np.zeros_like(time)
    for index, start in enumerate(starts):
        end = start + 47e-9 if index < 3 else time[-1] + 1
        phi2[(time >= start) & (time < end)] = 1.8
    vdiff = np.full_like(time, offset)
    if rises == 4:
        after = time - starts[3]
        linear = min(step, slew * tau)
        slewing = (step - linear) / slew
        error = np.where(after < slewing, step - slew * after,
                         linear * np.exp(-(after - slewing) / tau))
        vdiff = np.where(after >= 0, offset + step - error, offset)
        vdiff -= np.where(after >= 0, 0.12 * np.clip(1 - after / 0.5e-9, 0, 1), 0)
    return time, vdiff, phi2


def test_settling_recovers_slewing_record():
    figures = model_fit.settling(*settle_record(), vdd=1.8)
    assert figures["offset"] == pytest.approx(3e-3, abs=1e-5)
    assert figures["tau"] == pytest.approx(4.0, rel=0.02)
    assert figures["slew"] == pytest.approx(0.1, rel=0.02)
    assert figures["hold"] == pytest.approx(47.0, abs=0.3)
    assert figures["step"] == pytest.approx(0.8, rel=1e-3)


def test_settling_of_linear_record():
    figures = model_fit.settling(*settle_record(tau=6e-9, slew=1e9), vdd=1.8)
    assert figures["tau"] == pytest.approx(6.0, rel=0.02)
    assert figures["hold"] == pytest.approx(47.0, abs=0.3)


def test_settling_needs_the_held_phase():
    with pytest.raises(MeasureError):
        model_fit.settling(*settle_record(rises=3), vdd=1.8)


# ------------------------------------------------------------------------------
# Output swing
# ------------------------------------------------------------------------------

def clipped_record(clip, step=1.6, tau=4e-9, **options):
    time, vdiff, phi2 = settle_record(step=step, tau=tau, **options)
    return time, np.minimum(vdiff, clip), phi2


def test_swing_of_clipped_record():
    assert model_fit.swing(*clipped_record(1.15), vdd=1.8, asked=1.6) == pytest.approx(1.15, abs=1e-6)
    assert model_fit.swing(*clipped_record(0.6), vdd=1.8, asked=1.6) == pytest.approx(0.6, abs=1e-6)


def test_swing_of_unclipped_record():
    assert model_fit.swing(*clipped_record(2.0), vdd=1.8, asked=1.6) == pytest.approx(1.603, abs=1e-6)
    with pytest.raises(MeasureError):
        model_fit.swing(*clipped_record(2.0), vdd=1.8, asked=0.8)


def test_swing_needs_a_flat_end():
    time, vdiff, phi2 = clipped_record(1.15)
    drifting = vdiff + np.where(time > 400e-9, 0.02e6 * (time - 400e-9), 0)
    with pytest.raises(MeasureError):
        model_fit.swing(time, drifting, phi2, vdd=1.8, asked=1.6)


def test_swing_rejects_bad_records():
    time, vdiff, phi2 = clipped_record(1.15)
    with pytest.raises(MeasureError):
        model_fit.swing(time, -vdiff, phi2, vdd=1.8, asked=1.6)
    with pytest.raises(MeasureError):
        model_fit.swing(time, vdiff, phi2, vdd=1.8, asked=0.0)
    with pytest.raises(MeasureError):
        model_fit.swing(*clipped_record(1.15, rises=3), vdd=1.8, asked=1.6)
    with pytest.raises(MeasureError):
        model_fit.swing(time[:4000], vdiff[:4000], phi2[:4000], vdd=1.8, asked=1.6)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

DECK = """probe: a deck
.lib /kit/models.lib tt
.include ../cells/amp.spice
.param vdd=1.8
.param vstep=0.1
V1 a 0 {vdd}
.end
"""


def test_deck_takes_header_and_netlist():
    text = model_cal.signoff_deck(DECK, "header.spice", "cells.spice",
                                  replace=((r"^\.param vstep=0\.1$", ".param vstep=0.2", 1),))
    lines = text.splitlines()
    assert lines[:3] == ["probe: a deck", ".include header.spice", ".include cells.spice"]
    assert ".param vstep=0.2" in lines
    assert not any(line.startswith((".lib", ".param vdd", ".include ../")) for line in lines)


def test_deck_replacement_must_match():
    with pytest.raises(MeasureError):
        model_cal.signoff_deck(DECK, "h", "n", replace=((r"^\.param vstep=0\.3$", "", 1),))
    with pytest.raises(MeasureError):
        model_cal.signoff_deck(".lib x\n", "h", "n")
    assert model_cal.signoff_deck("* title\nR1 a 0 1\n", "h", "n").startswith("* title\n.include h")


def test_parameters_need_every_value(tmp_path):
    params = {"vr": VR, "threshold": [0.0] * 6, "gain": [1.0] * 63, "offset": 0.0,
              "tau": 3.0, "slew": 0.2, "hold": 47.0, "noise": 1e-4, "clip": 1.15, "wake": 20}
    with pytest.raises(MeasureError):
        model_cal.write_parameters(tmp_path / "p.txt", params)
    params["gain"] = [1.0] * 64
    model_cal.write_parameters(tmp_path / "p.txt", params)
    lines = (tmp_path / "p.txt").read_text().splitlines()
    assert len(lines) == model_cal.PARAMETER_COUNT
    assert lines[-2:] == ["clip 0 1.150000000e+00", "wake 0 20"]


def test_parameters_need_a_count_for_wake(tmp_path):
    params = {"vr": VR, "threshold": [0.0] * 6, "gain": [1.0] * 64, "offset": 0.0,
              "tau": 3.0, "slew": 0.2, "hold": 47.0, "noise": 1e-4, "clip": 1.15}
    for wake in (-1, 2.5, None):
        params["wake"] = wake
        with pytest.raises(MeasureError):
            model_cal.write_parameters(tmp_path / "p.txt", params)
    del params["wake"]
    with pytest.raises(KeyError):
        model_cal.write_parameters(tmp_path / "p.txt", params)


class WakeRunner:
    """Stands in for the runner, writing the log that a wake-up testbench would print."""

    def __init__(self, folder, printed):
        self.folder = folder
        self.printed = printed
        self.decks = []

    def spice(self, name, text):
        self.decks.append(text)
        (self.folder / f"{name}.log").write_text(f"Circuit: wake\n{self.printed}\n")


def test_wake_from_a_testbench(tmp_path):
    (tmp_path / "wake.sp").write_text("wake: a deck\n.lib /kit/models.lib tt\nV1 a 0 1\n.end\n")
    runner = WakeRunner(tmp_path, "wake_cycles = 7")
    assert model_cal.wake_conversions(runner, tmp_path, "h.spice", "n.spice", "wake.sp") == 7
    assert ".include h.spice" in runner.decks[0]
    for printed in ("wake_cycles = 2.5", "wake_cycles = -1", "wake_conversions = 7", ""):
        with pytest.raises(MeasureError):
            model_cal.wake_conversions(WakeRunner(tmp_path, printed), tmp_path, "h", "n", "wake.sp")
