import math

import numpy as np
import pytest

import swing_gain
import waveform as wave

STEP = 4e-6
SPAN = 30e-3


def tanh_curve(zero_gain, positive_limit, negative_limit=None):
    """Output of an amplifier with tanh limiting, a given limit on each side."""
    negative_limit = positive_limit if negative_limit is None else negative_limit
    vin = np.arange(-round(SPAN / STEP), round(SPAN / STEP) + 1) * STEP
    limit = np.where(vin >= 0, positive_limit, negative_limit)
    return vin, limit * np.tanh(zero_gain * vin / limit)


def tanh_slope(zero_gain, limit, vout):
    return zero_gain * (1 - (vout / limit) ** 2)


def write_halves(folder, vin, vout, name="swing"):
    """Write the curve as the deck does, two records run outward from zero."""
    zero = np.argmin(np.abs(vin))
    for suffix, index in (("pos", np.arange(zero, vin.size)), ("neg", np.arange(zero, -1, -1))):
        with open(folder / f"{name}_{suffix}.txt", "w") as handle:
            handle.write(" v-sweep v(outp) v(outn) cm\n")
            for k in index:
                handle.write(f" {vin[k]:.10e} {0.54 + vout[k] / 2:.10e} {0.54 - vout[k] / 2:.10e} 0.0\n")
    return str(folder / name)


def gains_from_files(prefix):
    vin, vout = swing_gain.read_halves(f"{prefix}_pos.txt", f"{prefix}_neg.txt")
    return swing_gain.swing_gains(vin, vout)


def test_tanh_edge_and_zero_gain(tmp_path):
    vin, vout = tanh_curve(1000, 0.9)
    edge, zero, low, high = gains_from_files(write_halves(tmp_path, vin, vout))
    assert edge == pytest.approx(tanh_slope(1000, 0.9, 0.68), rel=0.01)
    assert low == pytest.approx(high, rel=0.01)
    assert zero == pytest.approx(1000, rel=0.01)


def test_double_gain_reads_6_db_more():
    one = swing_gain.swing_gains(*tanh_curve(1000, 0.9))[0]
    two = swing_gain.swing_gains(*tanh_curve(2000, 0.9))[0]
    assert swing_gain.decibels(two) - swing_gain.decibels(one) == pytest.approx(20 * math.log10(2), abs=0.1)


def test_swapped_sign_fails(tmp_path):
    vin, vout = tanh_curve(1000, 0.9)
    with pytest.raises(wave.MeasureError):
        gains_from_files(write_halves(tmp_path, vin, -vout))


@pytest.mark.parametrize("positive, negative", [(0.8, 1.0), (1.0, 0.8)])
def test_lower_edge_is_taken_in_either_order(positive, negative):
    vin, vout = tanh_curve(1000, positive, negative)
    edge, _, low, high = swing_gain.swing_gains(vin, vout)
    assert high == pytest.approx(tanh_slope(1000, positive, 0.68), rel=0.01)
    assert low == pytest.approx(tanh_slope(1000, negative, -0.68), rel=0.01)
    assert edge == pytest.approx(tanh_slope(1000, 0.8, 0.68), rel=0.01)


def test_curve_short_of_the_edge_fails():
    vin, vout = tanh_curve(1000, 0.6)
    with pytest.raises(wave.MeasureError):
        swing_gain.swing_gains(vin, vout)


def test_one_side_short_of_the_edge_fails():
    vin, vout = tanh_curve(1000, 0.9, 0.6)
    with pytest.raises(wave.MeasureError):
        swing_gain.swing_gains(vin, vout)


def test_missing_record_fails(tmp_path):
    vin, vout = tanh_curve(1000, 0.9)
    prefix = write_halves(tmp_path, vin, vout)
    (tmp_path / "swing_neg.txt").unlink()
    with pytest.raises(wave.MeasureError):
        gains_from_files(prefix)


def test_garbled_record_fails(tmp_path, tests_dir):
    vin, vout = tanh_curve(1000, 0.9)
    prefix = write_halves(tmp_path, vin, vout)
    with pytest.raises(wave.MeasureError):
        swing_gain.read_halves(str(tests_dir / "cases" / "garbled_swing_pos.txt"), f"{prefix}_neg.txt")


def test_halves_swapped_fail(tmp_path):
    vin, vout = tanh_curve(1000, 0.9)
    prefix = write_halves(tmp_path, vin, vout)
    with pytest.raises(wave.MeasureError):
        swing_gain.read_halves(f"{prefix}_neg.txt", f"{prefix}_pos.txt")


def test_main_reports_both_figures(tmp_path, capsys):
    vin, vout = tanh_curve(1000, 0.9)
    prefix = write_halves(tmp_path, vin, vout)
    swing_gain.main(["--prefix", prefix])
    printed = capsys.readouterr().out
    edge = float(printed.split("edge_gain_db = ")[1].split()[0])
    zero = float(printed.split("zero_gain_db = ")[1].split()[0])
    assert edge == pytest.approx(20 * math.log10(tanh_slope(1000, 0.9, 0.68)), abs=0.1)
    assert zero == pytest.approx(60, abs=0.1)
