"""Settling and bias start-up plots."""

import argparse

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import settle
import waveform as wave

LEAD = 20e-9
ZOOM = 5
STARTUP_COLUMNS = ["v(vdd)", "i(vib1)", "v(vcmo)", "v(vcmi)"]
STARTUP_READ = 1.1e-3


def plot_settle(path, out):
    time, cols = wave.read_wrdata(path, settle.COLUMNS)
    phase = cols["v(p2)"]
    v1 = cols["v(outp)"] - cols["v(outn)"]
    start, end = settle.long_phase(time, phase)
    settle_time, step = settle.settle_time(time, phase, v1)
    final = wave.sample(time, v1, [end])[0]
    band = settle.BAND * settle.STEP
    print(f"phase 2 from {start * 1e9:.2f} ns, judged to {end * 1e9:.2f} ns", flush=True)

    # keep phase 2 and a short lead-in
    shown = (time >= start - LEAD) & (time <= end)
    since = (time[shown] - start) * 1e9
    trace = v1[shown] * 1e3

    # plot the whole step above and the band below
    figure, (whole, near) = plt.subplots(2, 1, figsize=(7, 4.2), dpi=100, sharex=True)
    whole.plot(since, trace, linewidth=0.8)
    whole.set_ylabel("v1 (mV)")
    near.plot(since, trace, linewidth=0.8)
    for edge in (final - band, final + band):
        near.axhline(edge * 1e3, color="black", linestyle="--", linewidth=0.6)
    near.axvline(settle_time * 1e9, color="tab:red", linestyle=":", linewidth=0.8)
    near.text(settle_time * 1e9 + 5, (final + ZOOM * band * 0.6) * 1e3,
              f"{settle_time * 1e9:.1f} ns to \u00b10.1%", fontsize=8, color="tab:red")
    near.set_ylim((final - ZOOM * band) * 1e3, (final + ZOOM * band) * 1e3)
    near.set_ylabel("v1 (mV)")
    near.set_xlabel("Time from phase 2 rising (ns)")
    for axes in (whole, near):
        axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)
    print(f"wrote {out}", flush=True)
    wave.report("step_mv", step * 1e3)
    wave.report("settle_ns", settle_time * 1e9)


def plot_startup(path, out):
    time, cols = wave.read_wrdata(path, STARTUP_COLUMNS)
    if time[-1] < STARTUP_READ:
        raise wave.MeasureError(f"record ends at {time[-1] * 1e3:.3f} ms, before the read at 1.1 ms")
    milliseconds = time * 1e3

    # plot supply and common modes above, reference current below
    figure, (volts, current) = plt.subplots(2, 1, figsize=(7, 4.2), dpi=100, sharex=True)
    for name, label in [("v(vdd)", "vdd"), ("v(vcmo)", "vcmo"), ("v(vcmi)", "vcmi")]:
        volts.plot(milliseconds, cols[name], linewidth=0.8, label=label)
    volts.set_ylabel("Voltage (V)")
    volts.legend(fontsize=8, loc="upper left")
    current.plot(milliseconds, cols["i(vib1)"] * 1e6, linewidth=0.8, color="tab:purple")
    current.set_ylabel("ib1 current (\u00b5A)")
    current.set_xlabel("Time (ms)")
    for axes in (volts, current):
        axes.axvline(STARTUP_READ * 1e3, color="black", linestyle=":", linewidth=0.6)
        axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)
    print(f"wrote {out}", flush=True)
    read = {name: wave.sample(time, cols[name], [STARTUP_READ])[0] for name in STARTUP_COLUMNS}
    wave.report("iref_ua", read["i(vib1)"] * 1e6)
    wave.report("vcmo_v", read["v(vcmo)"])
    wave.report("vcmi_v", read["v(vcmi)"])


def main(argv):
    parser = argparse.ArgumentParser(description="datasheet plots from wrdata records")
    parser.add_argument("kind", choices=["settle", "startup"])
    parser.add_argument("file")
    parser.add_argument("out")
    args = parser.parse_args(argv)
    print(f"reading {args.file}", flush=True)
    if args.kind == "settle":
        plot_settle(args.file, args.out)
    else:
        plot_startup(args.file, args.out)


if __name__ == "__main__":
    wave.run(main)
