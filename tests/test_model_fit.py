"""Tests of the model's block-parameter fits and its agreement measure."""

import math

import numpy as np
import pytest

import model_bench
import model_fit
import model_recovery
import waveform as wave


def loop_steps(a, b, c, count=11, seed=3):
    """Input, Y and integrator outputs of a short run with known weights."""
    generator = np.random.default_rng(seed)
    u = np.where(np.arange(count) < count // 2, 0.2, -0.2)
    bits = generator.integers(0, 2, count)
    bits[:2] = [0, 1]
    v = np.zeros(count + 1)
    for n in range(count):
        v[n + 1] = v[n] + a * u[n] - b * (2 * bits[n] - 1) + c
    return u, bits, v


def test_weights_known_answer():
    u, bits, v = loop_steps(0.4996, 0.2499, -2e-4)
    a, b, c, residual = model_fit.fit_weights(u, bits, v[1:], v[:-1])
    assert a == pytest.approx(0.4996, abs=1e-9)
    assert b == pytest.approx(0.2499, abs=1e-9)
    assert c == pytest.approx(-2e-4, abs=1e-9)
    assert residual < 1e-9


def test_weights_half_dac():
    u, bits, v = loop_steps(0.5, 0.125, 0.0)
    _, b, _, _ = model_fit.fit_weights(u, bits, v[1:], v[:-1])
    assert b == pytest.approx(0.125, abs=1e-6)


def test_weights_reversed_dac_fails():
    u, bits, v = loop_steps(0.5, -0.25, 0.0)
    with pytest.raises(wave.MeasureError, match="wrong sign"):
        model_fit.fit_weights(u, bits, v[1:], v[:-1])


def test_weights_reversed_input_fails():
    u, bits, v = loop_steps(-0.5, 0.25, 0.0)
    with pytest.raises(wave.MeasureError, match="input weight"):
        model_fit.fit_weights(u, bits, v[1:], v[:-1])


def test_weights_need_varied_y_and_pairs():
    u, bits, v = loop_steps(0.5, 0.25, 0.0)
    with pytest.raises(wave.MeasureError):
        model_fit.fit_weights(u, np.ones_like(bits), v[1:], v[:-1])
    with pytest.raises(wave.MeasureError):
        model_fit.fit_weights(u[:-1], bits, v[1:], v[:-1])


def test_weights_misfit_fails():
    u, bits, v = loop_steps(0.5, 0.25, 0.0)
    v[5:] += 0.02
    with pytest.raises(wave.MeasureError, match="misses"):
        model_fit.fit_weights(u, bits, v[1:], v[:-1])


def tanh_curve(gain, limit, polarity=1):
    vin = np.linspace(-30e-3, 30e-3, 6001)
    return vin, polarity * limit * np.tanh(gain * vin / limit)


def test_gain_table_known_answer():
    vin, vout = tanh_curve(1000.0, 1.0)
    table = dict((round(volts, 3), db) for volts, db in model_fit.gain_table(vin, vout))
    assert table[0.0] == pytest.approx(60.0, abs=0.05)
    # d/dx tanh = 1 - tanh^2, so the gain at 0.5 V is 0.75 of the peak
    assert table[0.5] == pytest.approx(60.0 + 20 * math.log10(0.75), abs=0.05)
    assert table[-0.5] == pytest.approx(table[0.5], abs=0.01)
    assert max(table) <= 0.97 and min(table) >= -0.97


def test_gain_table_half_gain():
    vin, vout = tanh_curve(500.0, 1.0)
    table = dict((round(volts, 3), db) for volts, db in model_fit.gain_table(vin, vout))
    assert table[0.0] == pytest.approx(60.0 - 6.02, abs=0.05)


def test_gain_table_inverted_fails():
    vin, vout = tanh_curve(1000.0, 1.0, polarity=-1)
    with pytest.raises(wave.MeasureError):
        model_fit.gain_table(vin, vout)


def test_settle_residue():
    assert model_fit.settle_residue(90e-9, 90e-9, 1e-3) == pytest.approx(1e-3)
    assert model_fit.settle_residue(45e-9, 90e-9, 1e-3) == pytest.approx(1e-6)
    with pytest.raises(wave.MeasureError):
        model_fit.settle_residue(0.0, 90e-9, 1e-3)
    with pytest.raises(wave.MeasureError):
        model_fit.settle_residue(45e-9, 90e-9, 1.5)


def sine(count=200, high=0.5, low=-0.5):
    phase = np.sin(2 * math.pi * np.arange(count) / 100)
    return np.where(phase > 0, high * phase, -low * phase)


def test_peak_error_known_answer():
    assert model_fit.peak_error(sine(), sine(high=0.55)) == pytest.approx(10.0, abs=1e-6)


def test_peak_error_worst_side_both_orders():
    assert model_fit.peak_error(sine(), sine(high=0.55, low=-0.6)) == pytest.approx(20.0, abs=1e-6)
    assert model_fit.peak_error(sine(), sine(high=0.6, low=-0.55)) == pytest.approx(20.0, abs=1e-6)


def test_peak_error_counts_in_the_larger_swing():
    # the negative side is half the positive, and its 25 mV error is 5% of the 0.5 V peak
    transistor = sine(high=0.5, low=-0.25)
    assert model_fit.peak_error(transistor, sine(high=0.5, low=-0.275)) == pytest.approx(5.0, abs=1e-6)


def test_peak_error_sign_flip():
    assert model_fit.peak_error(sine(high=0.5, low=-0.25), -sine(high=0.5, low=-0.25)) == pytest.approx(50.0)


def test_peak_error_other_rail():
    # the transistors held at one rail and the model at the other
    transistor = np.full(200, 1.0)
    transistor[0] = 0.9
    model = np.linspace(0.9, -1.0, 200)
    assert model_fit.peak_error(transistor, model) == pytest.approx(190.0, abs=1e-6)


def test_peak_error_bad_input():
    with pytest.raises(wave.MeasureError):
        model_fit.peak_error(sine(), sine()[:-1])
    with pytest.raises(wave.MeasureError):
        model_fit.peak_error(0.01 * sine(), sine())
    broken = sine()
    broken[7] = math.nan
    with pytest.raises(wave.MeasureError):
        model_fit.peak_error(sine(), broken)


def clocked_record(cycles=6, period=200e-9):
    """A clock from t = 0, v1 stepping by 10 mV a cycle, Y high in odd cycles."""
    time = np.arange(0, cycles * period, 0.25e-9)
    clock = np.where((time % period) < period / 2, 1.2, 0.0)
    cycle = np.floor(time / period)
    v1 = 0.01 * cycle
    y = np.where((time - period / 2) // period % 2 == 1, 1.2, 0.0)
    return time, clock, v1, y


def test_cycle_samples():
    time, clock, v1, y = clocked_record()
    falls, values, bits = model_fit.cycle_samples(time, clock, {"v1": v1}, y)
    assert falls.size == 5
    assert falls[0] == pytest.approx(100e-9, abs=0.3e-9)
    assert np.allclose(values["v1"], 0.01 * np.arange(5))
    assert list(bits) == [0, 1, 0, 1, 0]


def test_cycle_samples_flat_clock_fails():
    time, clock, v1, y = clocked_record()
    with pytest.raises(wave.MeasureError):
        model_fit.cycle_samples(time, np.zeros_like(clock), {"v1": v1}, y)


def test_recovery_known_answer_both_orders():
    reference = np.zeros((100, 3))
    reference[:, 1] = 0.5 * np.sin(np.arange(100))
    reference[:, 2] = 0.4 * np.cos(np.arange(100))
    states = reference.copy()
    states[50:60, 1] = 0.9
    states[50:70, 2] = -0.8
    assert model_recovery.recovery_cycles(states, reference, 50) == 20
    states = reference.copy()
    states[50:70, 1] = 0.9
    states[50:60, 2] = -0.8
    assert model_recovery.recovery_cycles(states, reference, 50) == 20
    assert model_recovery.recovery_cycles(reference, reference, 50) == 0
    states[95:, 1] = 2.0
    assert model_recovery.recovery_cycles(states, reference, 50) is None
    with pytest.raises(wave.MeasureError):
        model_recovery.recovery_cycles(states[:, :2], reference[:, :2], 50)


def test_recovery_range_has_its_margin():
    reference = np.zeros((100, 3))
    reference[:, 1] = 0.5 * np.sin(np.arange(100))
    reference[:, 2] = 0.4 * np.cos(np.arange(100))
    limit = np.abs(reference[:, 1]).max()
    states = reference.copy()
    states[50:60, 1] = 1.08 * limit
    assert model_recovery.recovery_cycles(states, reference, 50) == 0
    states[50:60, 1] = 1.12 * limit
    assert model_recovery.recovery_cycles(states, reference, 50) == 10


def test_probe_renamed_into_flat_cell():
    bodies = {"int1": ["X1 xota_vbn a b c sg13_lv_nmos w=1u l=1u\n"], "int2": ["XOTA a b ota2\n"]}
    lines = ["Xint1 a b c", "+ d int1", "Xint2 a b int2",
             "B1 x 0 v = v(xint1.xota.vbn) + v(xint2.xota.vbn)"]
    renamed = model_bench.flatten_probes(lines, bodies)
    assert renamed[-1] == "B1 x 0 v = v(xint1.xota_vbn) + v(xint2.xota.vbn)"
