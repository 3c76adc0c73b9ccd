import math

import numpy as np
import pytest

import modulator
import waveform as wave

PERIOD = 195.3125e-9
VDD = 1.2
CYCLES = 300


def write_record(path, time, clk, y, vin, v1_wave):
    """Write the columns of the modulator benches as wrdata does."""
    names = ["time", "v(clk)", "v(y)", "v(inp)", "v(inn)", "v(xdut.v1p)", "v(xdut.v1n)"]
    columns = [time, clk, y, 0.6 + vin / 2, 0.6 - vin / 2, 0.6 + v1_wave / 2, 0.6 - v1_wave / 2]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return str(path)


def ideal_loop(u):
    """Second-order Boser-Wooley loop in full-scale units."""
    v1 = v2 = 0.0
    bits, first = [], []
    for sample in u:
        bit = 1.0 if v2 >= 0 else -1.0
        bits.append(bit)
        first.append(v1)
        v1, v2 = v1 + 0.5 * (sample - bit), v2 + 0.5 * (v1 - bit)
    return np.array(bits), np.array(first)


def record(path, u_of_time, invert=False, bit_gain=1.0, y_delay=3e-9, v1_offset=0.0):
    """A record shaped like the mod_dc and mod_sine wrdata files."""
    falls = np.arange(CYCLES) * PERIOD + PERIOD / 2
    u = u_of_time(falls)
    bits, v1 = ideal_loop(bit_gain * u)
    if invert:
        bits = -bits
    time = np.arange(0, CYCLES * PERIOD, 1e-9)
    phase = np.mod(time, PERIOD)
    clk = np.where(phase < PERIOD / 2, VDD, 0.0)
    # decision at each fall, held until the next fall
    index = np.clip(np.floor((time - PERIOD / 2 - y_delay) / PERIOD).astype(int), -1, CYCLES - 1)
    y = np.where(index >= 0, (bits[np.maximum(index, 0)] > 0) * VDD, 0.0)
    vin = u_of_time(time) * 0.5
    v1_wave = 0.5 * v1[np.clip(np.floor(time / PERIOD).astype(int), 0, CYCLES - 1)] + v1_offset
    return write_record(path, time, clk, y, vin, v1_wave)


def constant(level):
    return lambda t: np.full_like(np.asarray(t, dtype=float), level)


def sine(amplitude, frequency=20e3):
    return lambda t: amplitude * np.sin(2 * math.pi * frequency * np.asarray(t))


def test_dc_quarter_scale(tmp_path):
    figures = modulator.dc_figures(record(tmp_path / "a.txt", constant(0.25)), 40, 256)
    assert figures["bitstream_mean"] == pytest.approx(0.25, abs=0.012)


def test_dc_half_input_reads_half(tmp_path):
    figures = modulator.dc_figures(record(tmp_path / "a.txt", constant(0.125)), 40, 256)
    assert figures["bitstream_mean"] == pytest.approx(0.125, abs=0.012)


def test_dc_inverted_reads_negative(tmp_path):
    figures = modulator.dc_figures(record(tmp_path / "a.txt", constant(0.25), invert=True), 40, 256)
    assert figures["bitstream_mean"] == pytest.approx(-0.25, abs=0.012)


def test_dc_v1_mean_follows_offset(tmp_path):
    low = modulator.dc_figures(record(tmp_path / "a.txt", constant(0.25), v1_offset=0.01), 40, 256)
    high = modulator.dc_figures(record(tmp_path / "b.txt", constant(0.25), v1_offset=0.03), 40, 256)
    assert high["v1_mean_mv"] - low["v1_mean_mv"] == pytest.approx(20.0, abs=0.01)


def test_sine_unity_gain(tmp_path):
    figures = modulator.sine_figures(record(tmp_path / "a.txt", sine(0.5)), 40, 256, 20e3)
    assert figures["gain_db"] == pytest.approx(0.0, abs=0.2)
    assert abs(figures["phase_deg"]) < 10


def test_sine_half_gain(tmp_path):
    path = record(tmp_path / "a.txt", sine(0.5), bit_gain=0.5)
    figures = modulator.sine_figures(path, 40, 256, 20e3)
    assert figures["gain_db"] == pytest.approx(-6.02, abs=0.3)


def test_sine_dc_does_not_move_gain(tmp_path):
    offset = lambda t: sine(0.5)(t) + 0.04
    figures = modulator.sine_figures(record(tmp_path / "a.txt", offset), 40, 256, 20e3)
    assert figures["gain_db"] == pytest.approx(0.0, abs=0.2)


def test_sine_inverted_fails(tmp_path):
    with pytest.raises(wave.MeasureError):
        modulator.sine_figures(record(tmp_path / "a.txt", sine(0.5), invert=True), 40, 256, 20e3)


def test_bits_read_at_the_wrong_edge_fail(tmp_path):
    # Y changing at the rising edge instead of after the fall leaves undecided samples
    path = record(tmp_path / "a.txt", sine(0.5), y_delay=-PERIOD / 2)
    with pytest.raises(wave.MeasureError):
        modulator.sine_figures(path, 40, 256, 20e3)


def test_short_record_fails(tmp_path):
    with pytest.raises(wave.MeasureError):
        modulator.dc_figures(record(tmp_path / "a.txt", constant(0.25)), 40, 300)


def test_garbled_record_fails(tests_dir):
    with pytest.raises(wave.MeasureError):
        modulator.dc_figures(str(tests_dir / "cases" / "garbled_wrdata.txt"), 40, 256)


def weighted_record(path, a, b, y_shift=0, cycles=CYCLES):
    """A sine record from a loop whose int1 steps by a*u - b*Y in phase 2, in volts."""
    falls = np.arange(cycles) * PERIOD + PERIOD / 2
    u = 0.25 * np.sin(2 * math.pi * 20e3 * falls)
    v1 = np.zeros(cycles + 1)
    v2 = 0.0
    bits = np.zeros(cycles)
    for n in range(cycles):
        bits[n] = 1.0 if v2 >= 0 else -1.0
        v1[n + 1] = v1[n] + a * u[n] - b * bits[n]
        v2 = v2 + 0.5 * v1[n] - 0.25 * bits[n]

    # v1 moves 10 ns into phase 2, Y 3 ns after the fall that decides it
    time = np.arange(0, cycles * PERIOD, 1e-9)
    phase2 = np.floor((time - PERIOD / 2 - 10e-9) / PERIOD).astype(int)
    v1_wave = v1[np.clip(phase2 + 1, 0, cycles)]
    decided = np.floor((time - PERIOD / 2 - 3e-9) / PERIOD).astype(int) - y_shift
    y = np.where(decided >= 0, (bits[np.clip(decided, 0, cycles - 1)] > 0) * VDD, 0.0)
    clk = np.where(np.mod(time, PERIOD) < PERIOD / 2, VDD, 0.0)
    vin = 0.25 * np.sin(2 * math.pi * 20e3 * time)
    return write_record(path, time, clk, y, vin, v1_wave)


def test_lockstep_fit_reads_known_weights(tmp_path):
    figures = modulator.sine_figures(weighted_record(tmp_path / "a.txt", 0.499, 0.255), 40, 256, 20e3)
    assert figures["input_weight"] == pytest.approx(0.499, abs=0.002)
    assert figures["dac_weight_v"] == pytest.approx(0.255, abs=0.001)
    assert figures["fit_residual_mv"] < 0.05


def test_lockstep_fit_reads_twice_the_dac_weight(tmp_path):
    # the loop still works with a heavier DAC, so the record is made by the same loop
    figures = modulator.sine_figures(weighted_record(tmp_path / "a.txt", 0.5, 0.5), 40, 256, 20e3)
    assert figures["dac_weight_v"] == pytest.approx(0.5, abs=0.002)
    assert figures["input_weight"] == pytest.approx(0.5, abs=0.004)


def test_lockstep_fit_reads_a_flipped_dac_sign():
    rng = np.random.default_rng(1)
    vin = 0.25 * np.sin(np.arange(257) * 0.05)
    bits = rng.choice([-1.0, 1.0], size=257)
    v1 = np.concatenate([[0.0], np.cumsum(0.5 * vin[:-1] + 0.25 * bits[1:])])
    figures = modulator.lockstep_fit(vin, bits, v1)
    assert figures["dac_weight_v"] == pytest.approx(-0.25, abs=1e-9)
    assert figures["input_weight"] == pytest.approx(0.5, abs=1e-9)


def test_lockstep_fit_with_y_one_cycle_late_leaves_a_large_residual(tmp_path):
    figures = modulator.sine_figures(weighted_record(tmp_path / "a.txt", 0.5, 0.25, y_shift=1), 40, 256, 20e3)
    assert figures["fit_residual_mv"] > 20


def test_lockstep_fit_of_a_dc_input_fails():
    vin = np.full(256, 0.125)
    bits = np.tile([1.0, -1.0, -1.0, -1.0], 64)
    with pytest.raises(wave.MeasureError):
        modulator.lockstep_fit(vin, bits, np.zeros(256))


def test_lockstep_fit_of_a_short_record_fails(tmp_path):
    with pytest.raises(wave.MeasureError):
        modulator.sine_figures(weighted_record(tmp_path / "a.txt", 0.5, 0.25, cycles=200), 40, 256, 20e3)


def test_lockstep_fit_of_a_garbled_record_fails(tests_dir):
    with pytest.raises(wave.MeasureError):
        modulator.sine_figures(str(tests_dir / "cases" / "garbled_wrdata.txt"), 40, 256, 20e3)
