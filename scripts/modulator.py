"""Figures of the whole-modulator benches from their wrdata records.

dc:   bitstream_mean (of +/-1 bits) and v1_mean_mv over the window
sine: gain_db of the bitstream fundamental against the sampled input, phase_deg, v1_peak_mv,
      and the weights of int1's step, input_weight, dac_weight_v and fit_residual_mv
"""

import argparse
import math
import os

import numpy as np

import waveform as wave

FULL_SCALE = 0.5
COLUMNS = ["v(clk)", "v(y)", "v(inp)", "v(inn)", "v(xdut.v1p)", "v(xdut.v1n)"]


def window(path, lead, count):
    """Bits at the rising CLK edges and analog samples at the falls, cycle by cycle."""
    time, cols = wave.read_wrdata(path, COLUMNS)
    rises, falls, level = wave.clock_edges(time, cols["v(clk)"])
    if rises.size < lead + count + 1:
        raise wave.MeasureError(f"{rises.size} clock cycles, need {lead + count + 1}")
    rises = rises[lead:lead + count]
    after = np.searchsorted(falls, rises)
    if after[-1] >= falls.size:
        raise wave.MeasureError("record ends before the last falling edge")
    falls = falls[after]
    bits = wave.logic_levels(wave.sample(time, cols["v(y)"], rises), 2 * level)
    vin = wave.sample(time, cols["v(inp)"] - cols["v(inn)"], falls)
    v1 = wave.sample(time, cols["v(xdut.v1p)"] - cols["v(xdut.v1n)"], falls)
    return rises, falls, 2 * bits - 1, vin, v1


def lockstep_fit(vin, bits, v1):
    """Least-squares fit of int1's step, dv1[n] = a*u[n] - b*Y[n] + c.

    vin and v1 are sampled at the end of phase 1 of each cycle and bits[k] at the
    CLK rise of cycle k, which holds the decision made at the fall of cycle k - 1.
    The decision that drives phase 2 of cycle n is therefore bits[n + 1].
    """
    vin, bits, v1 = (np.asarray(x, dtype=float) for x in (vin, bits, v1))
    if not vin.size == bits.size == v1.size or vin.size < 8:
        raise wave.MeasureError("lockstep fit needs at least eight cycles of paired samples")
    step = np.diff(v1)
    basis = np.column_stack([vin[:-1], -bits[1:], np.ones(step.size)])

    # refuse a record in which the input or the bit does not move
    if np.linalg.matrix_rank(basis) < 3 or np.linalg.cond(basis) > 1e6:
        raise wave.MeasureError("input and bits too uniform for the lockstep fit")
    (a, b, c), *_ = np.linalg.lstsq(basis, step, rcond=None)
    residual = step - basis @ np.array([a, b, c])
    return {
        "input_weight": float(a),
        "dac_weight_v": float(b),
        "fit_residual_mv": float(np.sqrt(np.mean(residual**2)) * 1e3),
    }


def dc_figures(path, lead, count):
    _, _, bits, _, v1 = window(path, lead, count)
    return {"bitstream_mean": float(bits.mean()), "v1_mean_mv": float(v1.mean() * 1e3)}


def sine_figures(path, lead, count, frequency):
    rises, falls, bits, vin, v1 = window(path, lead, count)
    out_amp, out_phase, _ = wave.sine_fit(rises, bits, frequency)
    in_amp, in_phase, _ = wave.sine_fit(falls, vin / FULL_SCALE, frequency)
    if in_amp < 1e-3:
        raise wave.MeasureError("no input sine in the record")
    shift = math.remainder(out_phase - in_phase, 2 * math.pi)
    if math.cos(shift) < 0.5:
        raise wave.MeasureError(f"bitstream is {math.degrees(shift):.0f} deg from the input")
    figures = {
        "gain_db": 20 * math.log10(out_amp / in_amp),
        "phase_deg": math.degrees(shift),
        "v1_peak_mv": float(np.abs(v1).max() * 1e3),
    }
    figures.update(lockstep_fit(vin, bits, v1))
    return figures


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["dc", "sine"])
    parser.add_argument("--file", help="wrdata record (default: mod_KIND.txt in $SIGNOFF_DIR)")
    parser.add_argument("--lead", type=int, default=40,
                        help="rising CLK edges before the window; the clock starts at cycle 3, so 40 starts it at cycle 43")
    parser.add_argument("--count", type=int, default=256, help="cycles in the window")
    parser.add_argument("--fin", type=float, default=20e3, help="input frequency in Hz")
    args = parser.parse_args(argv)
    path = args.file or os.path.join(os.environ.get("SIGNOFF_DIR", "."), f"mod_{args.kind}.txt")
    print(f"reading {path}", flush=True)
    if args.kind == "dc":
        figures = dc_figures(path, args.lead, args.count)
    else:
        figures = sine_figures(path, args.lead, args.count, args.fin)
    for name, value in figures.items():
        wave.report(name, value)


if __name__ == "__main__":
    wave.run(main)
