"""Figures of the whole-modulator benches from their wrdata records.

dc:   bitstream_mean (of +/-1 bits) and v1_mean_mv over the window
sine: gain_db of the bitstream fundamental against the sampled input, phase_deg, v1_peak_mv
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
    return {
        "gain_db": 20 * math.log10(out_amp / in_amp),
        "phase_deg": math.degrees(shift),
        "v1_peak_mv": float(np.abs(v1).max() * 1e3),
    }


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["dc", "sine"])
    parser.add_argument("--file", help="wrdata record (default: mod_KIND.txt in $SIGNOFF_DIR)")
    parser.add_argument("--lead", type=int, default=40, help="cycles before the window")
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
