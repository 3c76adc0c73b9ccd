"""Open-loop gain of ota1 against output swing, from a static transfer curve."""

import argparse
import math
import os

import numpy as np

import waveform as wave

EDGE = 0.68
WINDOW = 0.02
MIN_POINTS = 5


def incremental_gain(vin, vout, target):
    """Slope d(vout)/d(vin) where the curve passes vout = target.

    A parabola is fitted to the points within WINDOW of the target output, so
    the slope does not hang on one step of the sweep. Where the gain is so high
    that fewer points fall in that window, the MIN_POINTS samples around the
    crossing are taken instead.
    """
    near = np.abs(vout - target) <= WINDOW
    index = np.nonzero(near)[0]
    if index.size < MIN_POINTS:
        cross = np.nonzero(np.diff(np.sign(vout - target)) != 0)[0]
        if cross.size != 1:
            raise wave.MeasureError(f"the curve does not pass {target:+g} V exactly once")
        first = cross[0] - MIN_POINTS // 2
        index = np.arange(first, first + MIN_POINTS)
        if first < 0 or index[-1] >= vout.size:
            raise wave.MeasureError(f"the crossing of {target:+g} V is too close to the end of the sweep")
    if np.any(np.diff(index) != 1):
        raise wave.MeasureError(f"the curve passes {target:+g} V more than once")
    x = vin[index]
    y = vout[index]
    centre = x.mean()
    scale = max(np.ptp(x), 1e-12)
    curve = np.polyfit((x - centre) / scale, y, 2)
    roots = np.roots(curve - np.array([0.0, 0.0, target]))
    roots = roots[np.isreal(roots)].real
    roots = roots[np.abs(roots) <= 0.75]
    if roots.size != 1:
        raise wave.MeasureError(f"no single crossing of {target:+g} V in the fit")
    slope = np.polyval(np.polyder(curve), roots[0]) / scale
    if slope <= 0:
        raise wave.MeasureError(f"gain at {target:+g} V is not positive: the output falls as the input rises")
    return float(slope)


def check_curve(vin, vout, reach):
    """Arrays of a rising sweep whose output reaches +-reach."""
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if vin.size != vout.size or vin.size < 2 * MIN_POINTS:
        raise wave.MeasureError("transfer curve too short")
    if np.any(np.diff(vin) <= 0):
        raise wave.MeasureError("input sweep is not increasing")
    if vout[-1] <= vout[0]:
        raise wave.MeasureError("output falls across the sweep: wrong polarity")
    if vout.min() > -reach or vout.max() < reach:
        raise wave.MeasureError(f"output spans {vout.min():+.3f} to {vout.max():+.3f} V, short of +-{reach} V")
    return vin, vout


def edge_gains(vin, vout, edge=EDGE):
    """Return (lower edge gain, gain at -edge, gain at +edge), as ratios."""
    vin, vout = check_curve(vin, vout, edge)
    low = incremental_gain(vin, vout, -edge)
    high = incremental_gain(vin, vout, edge)
    return min(low, high), low, high


def zero_gain(vin, vout):
    """Gain at zero output, from the fine sweep about zero input."""
    vin, vout = check_curve(vin, vout, WINDOW / 2)
    return incremental_gain(vin, vout, 0.0)


def decibels(ratio):
    return 20 * math.log10(ratio)


def read_halves(positive, negative):
    """Join the two halves of the sweep, each run outward from zero input."""
    vin_pos, pos = wave.read_wrdata(positive, ["v(outp)", "v(outn)"])
    vin_neg, neg = wave.read_wrdata(negative, ["v(outp)", "v(outn)"], either_way=True)
    if vin_pos[0] != 0 or vin_neg[0] != 0 or vin_pos[-1] <= 0 or vin_neg[-1] >= 0:
        raise wave.MeasureError("each half must run outward from zero input")
    vin = np.concatenate([vin_neg[:0:-1], vin_pos])
    vout = np.concatenate([(neg["v(outp)"] - neg["v(outn)"])[:0:-1], pos["v(outp)"] - pos["v(outn)"]])
    return vin, vout


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--prefix", help="path of the records without _pos.txt, _neg.txt and _zero.txt "
                        "(default: ota1_swing in $SIGNOFF_DIR)")
    parser.add_argument("--edge", type=float, default=EDGE, help=f"differential output of the edge in V (default {EDGE})")
    args = parser.parse_args(argv)
    prefix = args.prefix or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "ota1_swing")
    print(f"reading {prefix}_pos.txt and {prefix}_neg.txt", flush=True)
    vin, vout = read_halves(f"{prefix}_pos.txt", f"{prefix}_neg.txt")
    print(f"  {vin.size} points, output {vout.min():+.3f} to {vout.max():+.3f} V", flush=True)
    edge, low, high = edge_gains(vin, vout, args.edge)
    print(f"reading {prefix}_zero.txt", flush=True)
    fine_in, fine = wave.read_wrdata(f"{prefix}_zero.txt", ["v(outp)", "v(outn)"])
    zero = zero_gain(fine_in, fine["v(outp)"] - fine["v(outn)"])
    print(f"  gain at {-args.edge:+.2f} V: {decibels(low):.2f} dB, at {args.edge:+.2f} V: {decibels(high):.2f} dB")
    wave.report("edge_gain_db", decibels(edge))
    wave.report("zero_gain_db", decibels(zero))


if __name__ == "__main__":
    wave.run(main)
