import numpy as np
import pytest

import waveform as wave


def write(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_crossings_rising_and_falling():
    time = np.linspace(0, 4, 401)
    value = np.sin(2 * np.pi * time / 2)
    rises = wave.crossings(time, value, 0.5, True)
    falls = wave.crossings(time, value, 0.5, False)
    assert rises == pytest.approx([1 / 6, 2 + 1 / 6], abs=2e-3)
    assert falls == pytest.approx([5 / 6, 2 + 5 / 6], abs=2e-3)


def test_sine_fit_known_answer():
    time = np.arange(256) / 256
    value = 0.02 + 0.3 * np.sin(2 * np.pi * time + 0.4)
    amplitude, phase, dc = wave.sine_fit(time, value, 1.0)
    assert amplitude == pytest.approx(0.3, rel=1e-9)
    assert phase == pytest.approx(0.4, abs=1e-9)
    assert dc == pytest.approx(0.02, abs=1e-9)


def test_sine_fit_half_amplitude_and_sign():
    time = np.arange(256) / 256
    amplitude, phase, _ = wave.sine_fit(time, -0.15 * np.sin(2 * np.pi * time), 1.0)
    assert amplitude == pytest.approx(0.15, rel=1e-9)
    assert abs(phase) == pytest.approx(np.pi, abs=1e-9)


def test_logic_levels_refuse_undecided():
    assert list(wave.logic_levels([0.0, 1.2, 1.1, 0.1], 1.2)) == [0, 1, 1, 0]
    with pytest.raises(wave.MeasureError):
        wave.logic_levels([0.0, 0.6, 1.2], 1.2)


def test_missing_file(tmp_path):
    with pytest.raises(wave.MeasureError):
        wave.read_wrdata(str(tmp_path / "none.txt"), ["v(a)"])


def test_garbled_rows(tests_dir):
    with pytest.raises(wave.MeasureError):
        wave.read_wrdata(str(tests_dir / "cases" / "garbled_wrdata.txt"), ["v(clk)"])
    with pytest.raises(wave.MeasureError):
        wave.read_wrdata(str(tests_dir / "cases" / "text_in_wrdata.txt"), ["v(p2)"])


def test_missing_column(tmp_path):
    path = tmp_path / "a.txt"
    write(path, ["time", "v(a)"], [[0, 1, 2], [0, 1, 0]])
    with pytest.raises(wave.MeasureError):
        wave.read_wrdata(str(path), ["v(b)"])
