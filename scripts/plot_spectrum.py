"""Output spectrum plot of a bitstream."""

import argparse

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import sndr
import waveform as wave


def main(argv):
    parser = argparse.ArgumentParser(description="output spectrum of a bitstream file, for the datasheet")
    parser.add_argument("file")
    parser.add_argument("out")
    parser.add_argument("--fullscale", type=float, default=sndr.FULL_SCALE, help="full scale in V, differential peak")
    parser.add_argument("--fs", type=float, default=sndr.FS, help="sampling rate in Hz")
    parser.add_argument("--band", type=float, default=sndr.BAND, help="band edge in Hz")
    parser.add_argument("--cycles", type=int, default=sndr.CYCLES, help="record length in cycles")
    args = parser.parse_args(argv)

    print(f"reading {args.file}", flush=True)
    bits = sndr.read_bits(args.file, args.cycles)
    frequency, level = sndr.spectrum_dbfs(bits * args.fullscale, args.fullscale, args.fs)

    # drop bins below the axis and bins of exactly zero
    shown = (frequency >= 100) & np.isfinite(level)
    if not shown.any():
        raise wave.MeasureError("no bin to plot")
    peak = np.argmax(np.where(shown, level, -np.inf))
    print(f"peak bin {peak} at {frequency[peak]:.1f} Hz, {level[peak]:.2f} dBFS", flush=True)

    # plot the spectrum
    figure, axes = plt.subplots(figsize=(7, 4.2), dpi=100)
    axes.semilogx(frequency[shown], level[shown], linewidth=0.5, color="tab:blue")
    axes.axvline(args.band, color="black", linestyle="--", linewidth=0.8)
    axes.text(args.band * 1.08, 5, f"band edge {args.band / 1e3:g} kHz", fontsize=8, va="top")
    resolution = 1.5 * args.fs / bits.size
    axes.text(0.99, 0.02, f"Hann window, {bits.size} points, NBW {resolution:.0f} Hz",
              transform=axes.transAxes, fontsize=8, ha="right", va="bottom")
    axes.set_xlim(100, args.fs / 2)
    axes.set_ylim(-180, 10)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Output (dBFS)")
    axes.grid(True, which="major", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"wrote {args.out}", flush=True)
    wave.report("peak_dbfs", float(level[peak]))


if __name__ == "__main__":
    wave.run(main)
