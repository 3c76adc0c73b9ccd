"""Block parameters of the modulator model, and its agreement with the transistors."""

import math

import numpy as np

import swing_gain
import waveform as wave

# v1 and v2 are read this long before CLK falls, at the end of phase 1
SAMPLE_LEAD = 2e-9
# largest rms misfit of the weight fit
FIT_RESIDUAL = 2e-3
# step of the open-loop gain table, and its distance from the end of the sweep
GAIN_STEP = 0.05
GAIN_MARGIN = 0.03
# least peak of a transistor v1 record that counts as a swing
MIN_SWING = 0.05


def cycle_samples(time, clock, signals, y=None):
    """Per-cycle samples at the end of phase 1, and Y in the phase 2 that follows.

    Returns (times, {name: values}, bits) for every falling edge of CLK that has a
    full phase 2 after it inside the record; bits is None without y.
    """
    rises, falls, level = wave.clock_edges(time, clock)
    if falls.size < 2:
        raise wave.MeasureError("fewer than two falling clock edges")
    period = float(np.median(np.diff(falls)))
    falls = falls[falls + period / 2 <= time[-1]]
    at = falls - SAMPLE_LEAD
    values = {name: wave.sample(time, signal, at) for name, signal in signals.items()}
    bits = None
    if y is not None:
        high = float(clock.max())
        bits = wave.logic_levels(wave.sample(time, y, falls + period / 4), high)
    return falls, values, bits


def fit_weights(v_in, bits, v_out_next, v_out):
    """Fit v_out_next - v_out = a*v_in - b*(2*bits - 1) + c by least squares.

    Returns (a, b, c, rms residual). A DAC weight b of the wrong sign means the
    loop would feed back with the wrong sign, so it fails here.
    """
    v_in = np.asarray(v_in, dtype=float)
    sign = 2.0 * np.asarray(bits, dtype=float) - 1.0
    step = np.asarray(v_out_next, dtype=float) - np.asarray(v_out, dtype=float)
    if not (v_in.size == sign.size == step.size) or v_in.size < 6:
        raise wave.MeasureError("the weight fit needs at least six paired cycles")
    if np.ptp(v_in) < 0.05 or np.all(sign == sign[0]):
        raise wave.MeasureError("the input or Y does not vary, so the weights cannot be told apart")
    basis = np.column_stack([v_in, -sign, np.ones_like(v_in)])
    (a, b, c), *_ = np.linalg.lstsq(basis, step, rcond=None)
    residual = float(np.sqrt(np.mean((basis @ np.array([a, b, c]) - step) ** 2)))
    if a <= 0:
        raise wave.MeasureError(f"input weight {a:+.4f} is not positive")
    if b <= 0:
        raise wave.MeasureError(f"DAC weight {b:+.4f} V is not positive: the DAC would feed back with the wrong sign")
    if residual > FIT_RESIDUAL:
        raise wave.MeasureError(f"weight fit misses by {residual * 1e3:.2f} mV rms")
    return float(a), float(b), float(c), residual


def gain_table(vin, vout):
    """Open-loop gain in dB at output steps of GAIN_STEP across the swept range.

    The table ends GAIN_MARGIN inside the swept output, so that each point has a fit
    window of its own, and its last points carry the range to the model.
    """
    vin, vout = swing_gain.check_curve(vin, vout, GAIN_STEP)
    low = math.ceil((vout.min() + GAIN_MARGIN) / GAIN_STEP)
    high = math.floor((vout.max() - GAIN_MARGIN) / GAIN_STEP)
    points = []
    for index in range(low, high + 1):
        target = index * GAIN_STEP
        gain = swing_gain.incremental_gain(vin, vout, target)
        points.append((target, 20 * math.log10(gain)))
    if len(points) < 5:
        raise wave.MeasureError("fewer than five gain points across the swept output")
    return points


def settle_residue(settle_time, phase_time, band):
    """Share of a step left at the end of a phase, for exponential settling that
    reaches the band in settle_time."""
    if settle_time <= 0 or phase_time <= 0 or not 0 < band < 1:
        raise wave.MeasureError("settling residue needs positive times and a band below 1")
    return band ** (phase_time / settle_time)


def peak_error(transistor, model):
    """Larger error of the positive and the negative peak, in percent of the
    transistors' peak swing.

    Each side is compared on its own, so a model that swings to the other rail
    from the transistors does not pass on its magnitude alone.
    """
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    if transistor.size != model.size or transistor.size < 10:
        raise wave.MeasureError("the two v1 records differ in length or are too short")
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(model))):
        raise wave.MeasureError("non-finite v1 sample")
    swing = np.abs(transistor).max()
    if swing < MIN_SWING:
        raise wave.MeasureError(f"the transistor v1 peaks at {swing * 1e3:.1f} mV, so it did not swing")
    errors = (abs(model.max() - transistor.max()), abs(model.min() - transistor.min()))
    return 100 * max(errors) / swing
