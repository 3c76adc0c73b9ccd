"""Swing histograms of the first integrator."""

import argparse
import math
import os

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import waveform as wave

BINS = 60


def read_values(path):
    """Values of a file, one number in volts a line."""
    if not os.path.isfile(path):
        raise wave.MeasureError(f"missing swing file {path}")
    values = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            try:
                value = float(line)
            except ValueError:
                raise wave.MeasureError(f"{path}:{number}: {line.strip()!r} is not a number") from None
            if not math.isfinite(value):
                raise wave.MeasureError(f"{path}:{number}: non-finite value")
            values.append(value)
    if len(values) < 2:
        raise wave.MeasureError(f"{path}: fewer than two values")
    return np.array(values)


def main(argv):
    parser = argparse.ArgumentParser(description="v1 swing histograms, transistor run beside the model")
    parser.add_argument("transistor")
    parser.add_argument("model")
    parser.add_argument("out")
    args = parser.parse_args(argv)

    runs = {}
    for name, path in [("transistor", args.transistor), ("model", args.model)]:
        print(f"reading {path}", flush=True)
        runs[name] = read_values(path) * 1e3
        print(f"{name}: {runs[name].size} samples", flush=True)

    # share the bins, centred on zero
    reach = max(np.abs(values).max() for values in runs.values())
    if reach <= 0:
        raise wave.MeasureError("every sample is zero")
    edges = np.linspace(-reach, reach, BINS + 1)

    # plot both runs side by side
    figure, panels = plt.subplots(1, 2, figsize=(7, 3.2), dpi=100, sharex=True, sharey=True)
    for axes, (name, values) in zip(panels, runs.items()):
        weights = np.full(values.size, 100 / values.size)
        axes.hist(values, bins=edges, weights=weights, color="tab:blue" if name == "model" else "tab:orange")
        axes.text(0.03, 0.95, f"{name}, {values.size} samples", transform=axes.transAxes, fontsize=8, va="top")
        axes.set_xlabel("v1 at the end of phase 1 (mV)")
        axes.grid(True, linewidth=0.3)
    panels[0].set_ylabel("Samples (%)")
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"wrote {args.out}", flush=True)

    for name, values in runs.items():
        wave.report(f"{name}_peak_mv", float(np.abs(values).max()))
        wave.report(f"{name}_rms_mv", float(np.sqrt(np.mean(values**2))))


if __name__ == "__main__":
    wave.run(main)
