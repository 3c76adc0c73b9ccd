"""Tests of the SNDR script on known bitstreams."""

import functools
import math
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

import sndr
import waveform as wave

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "scripts" / "sndr.py"
N = sndr.CYCLES
FS = sndr.FULL_SCALE
AMPLITUDE = 0.25
FIGURE = re.compile(r"^\w+ = ", re.MULTILINE)


def sine(tone_bin, amplitude):
    return amplitude * np.sin(2 * math.pi * tone_bin * np.arange(N) / N)


@functools.lru_cache(maxsize=None)
def one_bit_loop(amplitude, tone_bin=37, third_dbc=None):
    """Bits of the ideal loop, in volts: v1 += 0.5 (u - Y Vref), v2 += 0.5 (v1 - Y Vref)."""
    u = sine(tone_bin, amplitude)
    if third_dbc is not None:
        u = u + sine(3 * tone_bin, amplitude * 10 ** (third_dbc / 20))
    v1 = v2 = 0.0
    bits = []
    for sample in u.tolist():
        bit = 1.0 if v2 >= 0 else -1.0
        bits.append(bit)
        v1, v2 = v1 + 0.5 * (sample - bit * FS), v2 + 0.5 * (v1 - bit * FS)
    return np.array(bits) * FS


def write_bits(path, samples):
    path.write_text("".join("1\n" if value > 0 else "0\n" for value in samples))
    return path


def run_script(*args):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


# Linear model of the loop

def transfer(bins):
    z = np.exp(2j * math.pi * np.asarray(bins) / N)
    denominator = 1 - 1.5 / z + 0.75 / z**2
    return 0.25 / z**2 / denominator, (1 - 1 / z) ** 2 / denominator


def linear_model(tone_bin, amplitude, seed):
    """Output of the linear loop, applied by FFT so that the record is in steady state."""
    stf, ntf = transfer(np.arange(N // 2 + 1))
    noise = np.random.default_rng(seed).normal(0, FS / math.sqrt(3), N)
    return np.fft.irfft(np.fft.rfft(sine(tone_bin, amplitude)) * stf + np.fft.rfft(noise) * ntf, N)


def test_linear_model_sqnr_is_the_ntf_integral():
    # quantization step 2 FS, so the noise variance is FS**2/3
    omega = np.linspace(0, 2 * math.pi * sndr.BAND / sndr.FS, 100001)
    _, ntf = transfer(omega * N / (2 * math.pi))
    in_band = FS**2 / 3 * np.trapezoid(np.abs(ntf) ** 2, omega) / math.pi
    expected = 10 * math.log10(AMPLITUDE**2 / 2 / in_band)

    # One record spreads about 0.6 dB, so sixteen are averaged (about 0.15 dB). The
    # harmonic bins hold only noise here, so they are counted.
    parts = [sndr.analyse(linear_model(37, AMPLITUDE, seed)) for seed in range(16)]
    noise = np.mean([part["noise_and_distortion"] for part in parts])
    measured = 10 * math.log10(parts[0]["signal"] / noise)
    print(f"sqnr_db = {measured:.3f}, integral {expected:.3f}")
    assert measured == pytest.approx(expected, abs=0.4)


def test_linear_model_has_unity_gain_near_dc():
    result = sndr.figures(linear_model(3, AMPLITUDE, 0), tone_bin=3, amplitude=AMPLITUDE)
    assert result["gain_db"] == pytest.approx(0.0, abs=0.01)


# Ideal one-bit loop

def test_one_bit_loop_at_minus_6_dbfs():
    # This deterministic loop gives 84.1 dB against the usual 85. A window of 83 to
    # 86 dB still catches a factor of 2 in noise power (3 dB) in either direction.
    result = sndr.figures(one_bit_loop(AMPLITUDE), amplitude=AMPLITUDE)
    assert 83.0 < result["sndr_db"] < 86.0
    assert result["gain_db"] == pytest.approx(0.0, abs=0.05)
    assert result["signal_dbfs"] == pytest.approx(-6.02, abs=0.05)
    assert max(result[f"h{order}_dbc"] for order in range(2, 7)) < -90


def test_known_third_harmonic():
    # Use -70 dBc, because an added -80 dBc read 0.7 dB low against the loop's own
    # harmonics and pattern noise.
    result = sndr.figures(one_bit_loop(AMPLITUDE, third_dbc=-70.0))
    assert result["h3_dbc"] == pytest.approx(-70.0, abs=0.5)
    assert result["thd_db"] == pytest.approx(-70.0, abs=0.5)
    assert result["sndr_db"] == pytest.approx(70.0, abs=0.5)
    assert result["snr_db"] > 83.0


@pytest.mark.parametrize("stated, gain", [(AMPLITUDE / 2, 6.02), (AMPLITUDE * 2, -6.02)])
def test_wrong_amplitude_moves_gain_6_db(stated, gain):
    result = sndr.figures(one_bit_loop(AMPLITUDE), amplitude=stated)
    assert result["gain_db"] == pytest.approx(gain, abs=0.05)


def test_inverted_bitstream_reads_180_degrees():
    # the sign shows in phase_deg, against a sine starting at zero on the first sample
    straight = sndr.figures(one_bit_loop(AMPLITUDE))
    inverted = sndr.figures(-one_bit_loop(AMPLITUDE))
    assert abs(straight["phase_deg"]) < 1.0
    assert abs(inverted["phase_deg"]) > 179.0


def test_low_level_dynamic_range():
    low = AMPLITUDE * 10 ** (-54 / 20)
    result = sndr.figures(one_bit_loop(low), low_level_dbfs=-60)
    assert result["signal_dbfs"] == pytest.approx(-60.0, abs=0.05)
    assert result["dr_db"] == pytest.approx(result["snr_db"] - result["signal_dbfs"], abs=1e-9)
    # the ideal loop gives 89.9 dB
    assert 88.5 < result["dr_db"] < 91.5
    with pytest.raises(wave.MeasureError):
        sndr.figures(one_bit_loop(AMPLITUDE), low_level_dbfs=-60)


# Tone search

def test_larger_tone_must_be_at_the_bin():
    noise = np.random.default_rng(2).normal(0, 1e-4, N)
    result = sndr.figures(sine(37, 0.25) + sine(50, 0.1) + noise)
    assert result["signal_dbfs"] == pytest.approx(-6.02, abs=0.01)
    with pytest.raises(wave.MeasureError):
        sndr.figures(sine(37, 0.1) + sine(50, 0.25) + noise)
    with pytest.raises(wave.MeasureError):
        sndr.figures(one_bit_loop(AMPLITUDE), tone_bin=38)


def test_non_finite_sample_fails():
    samples = one_bit_loop(AMPLITUDE).copy()
    samples[1000] = math.nan
    with pytest.raises(wave.MeasureError):
        sndr.figures(samples)


# Command line

def test_command_line_prints_figures(tmp_path):
    result = run_script(write_bits(tmp_path / "bits.txt", one_bit_loop(AMPLITUDE)), "--amplitude", AMPLITUDE)
    assert result.returncode == 0
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    assert set(figures) >= {"sndr_db", "signal_dbfs", "gain_db", "h2_dbc", "h6_dbc"}
    assert 83.0 < float(figures["sndr_db"]) < 86.0


def garble(lines, kind):
    if kind == "stray":
        lines[1000] = "1x"
    elif kind == "two":
        lines[1000] = "2"
    elif kind == "blank":
        lines[1000] = ""
    elif kind == "truncated":
        del lines[-1]
    elif kind == "empty":
        lines.clear()
    return lines


@pytest.mark.parametrize("kind", ["stray", "two", "blank", "truncated", "empty", "missing"])
def test_garbled_or_missing_file_fails(tmp_path, kind):
    path = write_bits(tmp_path / "bits.txt", one_bit_loop(AMPLITUDE))
    if kind == "missing":
        path.unlink()
    else:
        lines = garble(path.read_text().splitlines(), kind)
        path.write_text("".join(line + "\n" for line in lines))
    result = run_script(path, "--amplitude", AMPLITUDE)
    assert result.returncode != 0
    assert not FIGURE.search(result.stdout)
