import math

import numpy as np
import pytest

import swing_gain
import waveform as wave

STEP = 4e-6
SPAN = 30e-3
FINE_STEP = 0.5e-6
FINE_SPAN = 100e-6


def tanh_curve(zero_gain, positive_limit, negative_limit=None, step=STEP, span=SPAN):
    """Output of an amplifier with tanh limiting, a given limit on each side."""
    negative_limit = positive_limit if negative_limit is None else negative_limit
    vin = np.arange(-round(span / step), round(span / step) + 1) * step
    limit = np.where(vin >= 0, positive_limit, negative_limit)
    return vin, limit * np.tanh(zero_gain * vin / limit)


def tanh_slope(zero_gain, limit, vout):
    return zero_gain * (1 - (vout / limit) ** 2)


def write_record(path, vin, vout, index):
    with open(path, "w") as handle:
        handle.write(" v-sweep v(outp) v(outn) cm\n")
        for k in index:
            handle.write(f" {vin[k]:.10e} {0.54 + vout[k] / 2:.10e} {0.54 - vout[k] / 2:.10e} 0.0\n")


def write_records(folder, zero_gain, positive_limit, negative_limit=None, sign=1, name="swing"):
    """Write the curve as the deck does: two halves run outward from zero, and a fine sweep."""
    vin, vout = tanh_curve(zero_gain, positive_limit, negative_limit)
    zero = np.argmin(np.abs(vin))
    write_record(folder / f"{name}_pos.txt", vin, sign * vout, np.arange(zero, vin.size))
    write_record(folder / f"{name}_neg.txt", vin, sign * vout, np.arange(zero, -1, -1))
    vin, vout = tanh_curve(zero_gain, positive_limit, negative_limit, FINE_STEP, FINE_SPAN)
    write_record(folder / f"{name}_zero.txt", vin, sign * vout, np.arange(vin.size))
    return str(folder / name)


def gains_from_files(prefix):
    vin, vout = swing_gain.read_halves(f"{prefix}_pos.txt", f"{prefix}_neg.txt")
    return swing_gain.edge_gains(vin, vout)


def test_tanh_edge_gain(tmp_path):
    edge, low, high = gains_from_files(write_records(tmp_path, 1000, 0.9))
    assert edge == pytest.approx(tanh_slope(1000, 0.9, 0.68), rel=0.01)
    assert low == pytest.approx(high, rel=0.01)


@pytest.mark.parametrize("gain", [1000, 4000, 10000])
def test_zero_gain_from_fine_sweep(gain):
    assert swing_gain.zero_gain(*tanh_curve(gain, 0.9, step=FINE_STEP, span=FINE_SPAN)) == pytest.approx(gain, rel=0.01)


def test_double_gain_reads_6_db_more():
    one = swing_gain.edge_gains(*tanh_curve(1000, 0.9))[0]
    two = swing_gain.edge_gains(*tanh_curve(2000, 0.9))[0]
    assert swing_gain.decibels(two) - swing_gain.decibels(one) == pytest.approx(20 * math.log10(2), abs=0.1)


def test_swapped_sign_fails(tmp_path):
    with pytest.raises(wave.MeasureError):
        gains_from_files(write_records(tmp_path, 1000, 0.9, sign=-1))
    with pytest.raises(wave.MeasureError):
        vin, vout = tanh_curve(1000, 0.9, step=FINE_STEP, span=FINE_SPAN)
        swing_gain.zero_gain(vin, -vout)


@pytest.mark.parametrize("positive, negative", [(0.8, 1.0), (1.0, 0.8)])
def test_lower_edge_is_taken_in_either_order(positive, negative):
    vin, vout = tanh_curve(1000, positive, negative)
    edge, low, high = swing_gain.edge_gains(vin, vout)
    assert high == pytest.approx(tanh_slope(1000, positive, 0.68), rel=0.01)
    assert low == pytest.approx(tanh_slope(1000, negative, -0.68), rel=0.01)
    assert edge == pytest.approx(tanh_slope(1000, 0.8, 0.68), rel=0.01)


def test_curve_short_of_the_edge_fails():
    vin, vout = tanh_curve(1000, 0.6)
    with pytest.raises(wave.MeasureError):
        swing_gain.edge_gains(vin, vout)


def test_one_side_short_of_the_edge_fails():
    vin, vout = tanh_curve(1000, 0.9, 0.6)
    with pytest.raises(wave.MeasureError):
        swing_gain.edge_gains(vin, vout)


@pytest.mark.parametrize("record", ["neg", "pos", "zero"])
def test_missing_record_fails(tmp_path, record):
    prefix = write_records(tmp_path, 1000, 0.9)
    (tmp_path / f"swing_{record}.txt").unlink()
    with pytest.raises(wave.MeasureError):
        swing_gain.main(["--prefix", prefix])


def test_garbled_record_fails(tmp_path, tests_dir):
    prefix = write_records(tmp_path, 1000, 0.9)
    with pytest.raises(wave.MeasureError):
        swing_gain.read_halves(str(tests_dir / "cases" / "garbled_swing_pos.txt"), f"{prefix}_neg.txt")


def test_halves_swapped_fail(tmp_path):
    prefix = write_records(tmp_path, 1000, 0.9)
    with pytest.raises(wave.MeasureError):
        swing_gain.read_halves(f"{prefix}_neg.txt", f"{prefix}_pos.txt")


def test_main_reports_both_figures(tmp_path, capsys):
    prefix = write_records(tmp_path, 1000, 0.9)
    swing_gain.main(["--prefix", prefix])
    printed = capsys.readouterr().out
    edge = float(printed.split("edge_gain_db = ")[1].split()[0])
    zero = float(printed.split("zero_gain_db = ")[1].split()[0])
    assert edge == pytest.approx(20 * math.log10(tanh_slope(1000, 0.9, 0.68)), abs=0.1)
    assert zero == pytest.approx(60, abs=0.1)


def test_other_edge_reads_its_own_slope(tmp_path, capsys):
    prefix = write_records(tmp_path, 1000, 0.9)
    swing_gain.main(["--prefix", prefix, "--edge", "0.5"])
    printed = capsys.readouterr().out
    edge = float(printed.split("edge_gain_db = ")[1].split()[0])
    assert edge == pytest.approx(20 * math.log10(tanh_slope(1000, 0.9, 0.5)), abs=0.1)


def test_high_gain_edge_from_few_points():
    vin, vout = tanh_curve(5000, 5.0)
    edge = swing_gain.edge_gains(vin, vout)[0]
    assert edge == pytest.approx(tanh_slope(5000, 5.0, 0.68), rel=0.02)


def test_curve_that_passes_the_edge_twice_fails():
    vin, vout = tanh_curve(1000, 0.9)
    beyond = vin[np.argmin(np.abs(vout - 0.82))]
    dipped = vout - 0.3 * np.exp(-(((vin - beyond) / 0.1e-3) ** 2))
    with pytest.raises(wave.MeasureError):
        swing_gain.edge_gains(vin, dipped)
