"""SNDR of a modulator bitstream."""

import argparse
import math
import os

import numpy as np

import waveform as wave

FS = 5.12e6
BAND = 20e3
BIN = 37
CYCLES = 2**16
FULL_SCALE = 0.5
HARMONICS = range(2, 7)
LEVEL_TOLERANCE_DB = 1.0


def read_bits(path, cycles):
    """Bits of a bitstream file, one 0 or 1 a line, as +1 and -1."""
    if not os.path.isfile(path):
        raise wave.MeasureError(f"missing bitstream file {path}")
    bits = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            text = line.strip()
            if text not in ("0", "1"):
                raise wave.MeasureError(f"{path}:{number}: {text!r} is not 0 or 1")
            bits.append(1.0 if text == "1" else -1.0)
    if len(bits) != cycles:
        raise wave.MeasureError(f"{path}: {len(bits)} bits, expected {cycles}")
    return np.array(bits)


def hann(count):
    # The periodic form puts a coherent tone in exactly three bins. Its sidelobes fall
    # 18 dB an octave, faster than the shaped noise rises (12 dB), so little of the
    # noise above the band leaks into it.
    return 0.5 - 0.5 * np.cos(2 * math.pi * np.arange(count) / count)


def power_spectrum(samples):
    """One-sided power of each bin, scaled so that a sine of amplitude A sums to A**2/2 over its bins."""
    window = hann(samples.size)
    spectrum = np.fft.rfft(window * samples)
    return 2 * np.abs(spectrum) ** 2 / (samples.size * np.sum(window**2)), spectrum


def spectrum_dbfs(samples, full_scale, fs):
    """Frequencies and levels of each bin, a full-scale coherent sine reading 0 dBFS in its peak bin."""
    window = hann(samples.size)
    spectrum = np.fft.rfft(window * samples)
    peak = np.sum(window) * full_scale / 2
    with np.errstate(divide="ignore"):
        level = 20 * np.log10(np.abs(spectrum) / peak)
    return np.fft.rfftfreq(samples.size, 1 / fs), level


def lobe(power, centre):
    return float(np.sum(power[centre - 1:centre + 2]))


def analyse(samples, tone_bin=BIN, fs=FS, band=BAND):
    """Powers in V**2 of the tone, the in-band harmonics and the rest of the band.

    samples are the output in volts, one a cycle, with a coherent tone at tone_bin.
    The DC lobe (bins 0 and 1) and the tone's lobe (tone_bin +- 1) are left out of
    the noise. Harmonic h is the lobe at h * tone_bin while it lies in the band.
    """
    samples = np.asarray(samples, dtype=float)
    if not np.all(np.isfinite(samples)):
        raise wave.MeasureError("non-finite samples")
    count = samples.size
    band_bin = int(math.floor(band * count / fs + 1e-9))
    if tone_bin < 3 or tone_bin + 1 > band_bin:
        raise wave.MeasureError(f"tone bin {tone_bin} must lie from 3 to {band_bin - 1}, clear of the DC lobe")
    power, spectrum = power_spectrum(samples)
    in_band = power[:band_bin + 1]

    # find the tone where it was put
    peak = 2 + int(np.argmax(in_band[2:]))
    if peak != tone_bin:
        raise wave.MeasureError(f"largest in-band bin is {peak}, not the tone bin {tone_bin}")

    signal = lobe(power, tone_bin)
    harmonics = {}
    for order in HARMONICS:
        centre = order * tone_bin
        if centre + 1 <= band_bin:
            harmonics[order] = lobe(power, centre)
    rest_bins = np.ones(band_bin + 1, dtype=bool)
    rest_bins[:2] = False
    rest_bins[tone_bin - 1:tone_bin + 2] = False
    rest = float(np.sum(in_band[rest_bins]))
    return {
        "signal": signal,
        "harmonics": harmonics,
        "noise_and_distortion": rest,
        "noise": rest - sum(harmonics.values()),
        # phase of a sine that starts at zero on the first sample reads 0
        "phase": math.remainder(float(np.angle(spectrum[tone_bin])) + math.pi / 2, 2 * math.pi),
    }


def decibels(power, reference):
    with np.errstate(divide="ignore", invalid="ignore"):
        return float(10 * np.log10(np.float64(power) / reference))


def figures(samples, tone_bin=BIN, fs=FS, band=BAND, full_scale=FULL_SCALE, amplitude=None, low_level_dbfs=None):
    """Figures of one record, every one finite, in the order they are printed."""
    parts = analyse(samples, tone_bin, fs, band)
    signal = parts["signal"]
    full_power = full_scale**2 / 2
    result = {"signal_dbfs": decibels(signal, full_power)}
    if amplitude is not None:
        result["gain_db"] = decibels(signal, amplitude**2 / 2)
    result["phase_deg"] = math.degrees(parts["phase"])

    if low_level_dbfs is None:
        result["sndr_db"] = decibels(signal, parts["noise_and_distortion"])
        result["snr_db"] = decibels(signal, parts["noise"])
        result["thd_db"] = decibels(sum(parts["harmonics"].values()), signal)
        for order, power in parts["harmonics"].items():
            result[f"h{order}_dbc"] = decibels(power, signal)
    else:
        # Refuse a record whose tone is not at the stated low level, because the
        # range is read from its noise against the full-scale sine.
        if abs(result["signal_dbfs"] - low_level_dbfs) > LEVEL_TOLERANCE_DB:
            raise wave.MeasureError(
                f"tone at {result['signal_dbfs']:.2f} dBFS, expected {low_level_dbfs:.2f} dBFS within {LEVEL_TOLERANCE_DB} dB")
        result["snr_db"] = decibels(signal, parts["noise"])
        result["dr_db"] = decibels(full_power, parts["noise"])

    bad = [name for name, value in result.items() if not math.isfinite(value)]
    if bad:
        raise wave.MeasureError(f"non-finite {', '.join(bad)}")
    return result


def main(argv):
    parser = argparse.ArgumentParser(description="SNDR of a bitstream file, one 0 or 1 a line")
    parser.add_argument("file")
    parser.add_argument("--bin", type=int, default=BIN, help="coherent bin of the tone")
    parser.add_argument("--amplitude", type=float, help="input sine amplitude in V, for gain_db")
    parser.add_argument("--fullscale", type=float, default=FULL_SCALE, help="full scale in V, differential peak")
    parser.add_argument("--fs", type=float, default=FS, help="sampling rate in Hz")
    parser.add_argument("--band", type=float, default=BAND, help="band edge in Hz")
    parser.add_argument("--cycles", type=int, default=CYCLES, help="record length in cycles")
    parser.add_argument("--low-level-dbfs", type=float, help="level of a low-level record, for dr_db")
    args = parser.parse_args(argv)
    if args.amplitude is not None and not args.amplitude > 0:
        raise wave.MeasureError("amplitude must be positive")

    print(f"reading {args.file}", flush=True)
    bits = read_bits(args.file, args.cycles)
    print(f"{bits.size} bits, mean {bits.mean():+.5f}", flush=True)
    print(f"tone bin {args.bin} at {args.bin * args.fs / bits.size:.1f} Hz, "
          f"band to {args.band:.0f} Hz, Hann window", flush=True)
    result = figures(bits * args.fullscale, args.bin, args.fs, args.band, args.fullscale,
                     args.amplitude, args.low_level_dbfs)
    counted = [name for name in result if name.startswith("h")]
    if args.low_level_dbfs is None and len(counted) < len(HARMONICS):
        print(f"harmonics counted: {', '.join(counted) or 'none'}; the others lie above the band", flush=True)
    for name, value in result.items():
        wave.report(name, value)


if __name__ == "__main__":
    wave.run(main)
