import math

import numpy as np
import pytest

import noise_fold
import waveform as wave

K = 1.380649e-23


def frequencies():
    return np.logspace(1, 10, 1801)


def rc_spectrum(resistance, capacitance, kelvin, sides=2):
    f = frequencies()
    density = sides * 4 * K * kelvin * resistance / (1 + (2 * math.pi * f * resistance * capacitance) ** 2)
    return f, np.sqrt(density)


def test_rc_network_gives_ktc():
    f, spectrum = rc_spectrum(10e3, 1e-12, 300.0)
    rms, parts = noise_fold.inband_noise(f, spectrum, f, spectrum, 300.0 - 273.15, 1e-12)
    # the sampled white part of two RC halves is 2kT/C, and 1/OSR of it is in band
    assert parts["phase2_white"] == pytest.approx(2 * K * 300 / 1e-12 / 128, rel=0.02)
    assert parts["phase2_flicker"] < 1e-3 * parts["phase2_white"]
    assert parts["phase1_ktc"] == pytest.approx(2 * K * 300 / 1e-12 / 128, rel=1e-9)
    assert rms == pytest.approx(math.sqrt(4 * K * 300 / 1e-12 / 128), rel=0.01)


def test_half_capacitance_doubles_power():
    f, spectrum = rc_spectrum(10e3, 0.5e-12, 300.0)
    _, parts = noise_fold.inband_noise(f, spectrum, f, spectrum, 26.85, 0.5e-12)
    assert parts["phase2_white"] == pytest.approx(2 * K * 300 / 0.5e-12 / 128, rel=0.02)


def test_flicker_integrated_over_band():
    f, spectrum = rc_spectrum(10e3, 1e-12, 300.0)
    coefficient = 1e-11
    density = spectrum ** 2 + coefficient / f
    # the flicker is read from the OTA record, not from the shunted record across Cs1
    _, parts = noise_fold.inband_noise(f, spectrum, f, np.sqrt(density), 26.85, 1e-12)
    assert parts["phase2_flicker"] == pytest.approx(coefficient * math.log(20e3 / 10), rel=0.03)
    _, swapped = noise_fold.inband_noise(f, np.sqrt(density), f, spectrum, 26.85, 1e-12)
    assert swapped["phase2_flicker"] < 1e-3 * parts["phase2_flicker"]


def test_hotter_means_more_ktc():
    f, spectrum = rc_spectrum(10e3, 1e-12, 358.15)
    _, cold = noise_fold.inband_noise(f, spectrum, f, spectrum, 0.0, 1e-12)
    _, hot = noise_fold.inband_noise(f, spectrum, f, spectrum, 85.0, 1e-12)
    assert hot["phase1_ktc"] / cold["phase1_ktc"] == pytest.approx(358.15 / 273.15, rel=1e-9)


def test_short_spectrum_fails():
    f, spectrum = rc_spectrum(10e3, 1e-12, 300.0)
    keep = f < 1e6
    with pytest.raises(wave.MeasureError):
        noise_fold.inband_noise(f[keep], spectrum[keep], f, spectrum, 27, 1e-12)


def test_missing_cs1_in_log_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("nothing here\n")
    with pytest.raises(wave.MeasureError):
        noise_fold.logged_value(str(log), "cs1_ff")
    log.write_text("cs1_ff = abc\n")
    with pytest.raises(wave.MeasureError):
        noise_fold.logged_value(str(log), "cs1_ff")
    log.write_text("cs1_ff = 1005.2\n")
    assert noise_fold.logged_value(str(log), "cs1_ff") == pytest.approx(1005.2)


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(SystemExit):
        wave.run(lambda argv: noise_fold.main(["--file", str(tmp_path / "none.txt"), "--temp", "27",
                                               "--ota-file", str(tmp_path / "none2.txt"),
                                               "--log", str(tmp_path / "none.log")]))
