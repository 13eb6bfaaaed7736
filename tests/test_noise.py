# ------------------------------------------------------------------------------
# test_noise.py      noise integration and kT/C
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from nouvra import noise
from nouvra.waveform import MeasureError


def test_white_noise_known():
    frequency = np.logspace(0, 9, 2001)
    density = np.full_like(frequency, 20e-9)
    rms = noise.integrated_rms(frequency, density, 1.0, 1e9)
    assert rms == pytest.approx(20e-9 * np.sqrt(1e9 - 1), rel=1e-6)


def test_single_pole_known():
    corner = 10e6
    frequency = np.logspace(0, 11, 20001)
    density = 10e-9 / np.sqrt(1 + (frequency / corner) ** 2)
    rms = noise.integrated_rms(frequency, density, 1.0, 1e11)
    assert rms == pytest.approx(10e-9 * np.sqrt(np.pi / 2 * corner), rel=2e-3)


def test_band_limits_the_integral():
    frequency = np.linspace(0, 100, 101)
    density = np.where(frequency < 50, 1.0, 3.0)
    assert noise.integrated_rms(frequency, density, 0, 40) == pytest.approx(np.sqrt(40), rel=1e-9)


def test_ktc_of_the_plan():
    assert noise.sampled_ktc(1.18e-12, 85) == pytest.approx(91.5e-6, rel=5e-3)


def test_gain_divides_amplifier_noise():
    total, amplifier = noise.input_referred(600e-6, 90e-6)
    assert amplifier == pytest.approx(150e-6)
    assert total == pytest.approx(np.hypot(150e-6, 90e-6))
    assert noise.input_referred(360e-6, 150e-6)[0] == pytest.approx(noise.input_referred(600e-6, 90e-6)[0])


def test_band_outside_sweep_fails():
    with pytest.raises(MeasureError):
        noise.integrated_rms([1, 10, 100], [1, 1, 1], 1, 1e3)


def test_negative_density_fails():
    with pytest.raises(MeasureError):
        noise.integrated_rms([1, 10, 100], [1, -1, 1], 1, 100)


def log_file(tmp_path, text="csample_pf = 1.18\n"):
    path = tmp_path / "run.log"
    path.write_text(text)
    return str(path)


def test_missing_file_fails(tmp_path):
    assert noise.main([str(tmp_path / "none.dat"), "--low", "1", "--high", "1e9", "--csample-log", log_file(tmp_path), "--temp", "27"]) == 1


def test_missing_capacitance_fails(tmp_path):
    path = tmp_path / "noise.dat"
    path.write_text(" 1 1e-9\n 10 1e-9\n")
    assert noise.main([str(path), "--low", "1", "--high", "10", "--csample-log", log_file(tmp_path, "csample_pf = failed\n"), "--temp", "27"]) == 1


def test_file_round_trip(tmp_path, capsys):
    path = tmp_path / "noise.dat"
    path.write_text("".join(f" {f:.6e} {4e-9:.6e}\n" for f in np.logspace(0, 9, 91)))
    assert noise.main([str(path), "--low", "1", "--high", "1e9", "--csample-log", log_file(tmp_path), "--temp", "27"]) == 0
    out = capsys.readouterr().out
    assert "amp_uv = 31.6" in out
