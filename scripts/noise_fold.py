"""In-band input-referred noise of the first integrator, an estimate from .noise plus kT/C.

The first record is the spectrum of the differential noise across Cs1 with
the integrator held in phase 2. That noise is sampled onto Cs1 when phase 2
ends and reaches the input with gain 1. Its white part folds evenly into the
Nyquist band, so 1/OSR of it is in band. The bench's holds shunt the summing
nodes at low frequency, so the in-band flicker is taken from the second
record, the OTA's input-referred noise, which the summing node follows in
phase 2: its excess over its white floor is integrated over the signal band.
The phase-1 sample adds 2kT/(Cs1 OSR).
"""

import argparse
import math
import os
import re

import numpy as np

import waveform as wave

BOLTZMANN = 1.380649e-23
OSR = 128
BAND_LOW = 10.0
BAND_HIGH = 20e3
WHITE_FROM = 0.5e6
WHITE_TO = 2e6


def integrate(frequency, density, low, high):
    """Integral of a one-sided power density between two frequencies."""
    keep = (frequency >= low) & (frequency <= high)
    if keep.sum() < 2:
        raise wave.MeasureError(f"fewer than two points between {low:g} and {high:g} Hz")
    return float(np.trapezoid(density[keep], frequency[keep]))


def white_floor(frequency, density):
    """Median density on the plateau between 0.5 and 2 MHz."""
    plateau = (frequency >= WHITE_FROM) & (frequency <= WHITE_TO)
    if plateau.sum() < 2:
        raise wave.MeasureError("no points on the white plateau")
    return float(np.median(density[plateau]))


def check_span(frequency):
    if frequency[0] > BAND_LOW * 1.01 or frequency[-1] < 100 * WHITE_TO:
        raise wave.MeasureError("spectrum must run from 10 Hz to at least 200 MHz")


def inband_noise(frequency, spectrum, ota_frequency, ota_spectrum, temperature_c, cs1):
    """Return (total in-band rms, its parts) from V/sqrt(Hz) spectra."""
    check_span(frequency)
    check_span(ota_frequency)
    if cs1 <= 0 or temperature_c < -273.15:
        raise wave.MeasureError("capacitance and temperature must be physical")
    density = spectrum ** 2
    total = integrate(frequency, density, BAND_LOW, frequency[-1])
    excess = np.clip(density - white_floor(frequency, density), 0, None)
    excess[frequency > WHITE_FROM] = 0
    sampled_white = total - integrate(frequency, excess, BAND_LOW, frequency[-1])
    ota_density = ota_spectrum ** 2
    ota_excess = np.clip(ota_density - white_floor(ota_frequency, ota_density), 0, None)
    kelvin = temperature_c + 273.15
    parts = {
        "phase2_white": sampled_white / OSR,
        "phase2_flicker": integrate(ota_frequency, ota_excess, BAND_LOW, BAND_HIGH),
        "phase1_ktc": 2 * BOLTZMANN * kelvin / (cs1 * OSR),
    }
    return math.sqrt(sum(parts.values())), parts


def logged_value(path, name):
    """A figure that the deck printed as 'name = number'."""
    if not os.path.isfile(path):
        raise wave.MeasureError(f"missing {path}")
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$")
    found = None
    with open(path) as handle:
        for line in handle:
            match = pattern.match(line)
            if match:
                found = match.group(1)
    if found is None:
        raise wave.MeasureError(f"{name} not found in {path}")
    try:
        return float(found)
    except ValueError:
        raise wave.MeasureError(f"{name} = {found} is not a number") from None


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", help="wrdata spectrum across Cs1 (default: int1_noise.txt in $SIGNOFF_DIR)")
    parser.add_argument("--ota-file", help="wrdata OTA input noise (default: int1_ota_noise.txt in $SIGNOFF_DIR)")
    parser.add_argument("--log", help="deck output holding cs1_ff (default: run.log in $SIGNOFF_DIR)")
    parser.add_argument("--temp", type=float, help="temperature in C (default: $SIGNOFF_TEMP)")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = args.file or os.path.join(folder, "int1_noise.txt")
    temperature = args.temp
    if temperature is None:
        if not os.environ.get("SIGNOFF_TEMP"):
            raise wave.MeasureError("no temperature given")
        temperature = float(os.environ["SIGNOFF_TEMP"])
    cs1 = logged_value(args.log or os.path.join(folder, "run.log"), "cs1_ff") * 1e-15
    print(f"reading {path}, Cs1 {cs1 * 1e15:.1f} fF, {temperature:g} C", flush=True)
    frequency, cols = wave.read_wrdata(path, ["onoise_spectrum"])
    ota_path = args.ota_file or os.path.join(folder, "int1_ota_noise.txt")
    ota_frequency, ota_cols = wave.read_wrdata(ota_path, ["inoise_spectrum"])
    rms, parts = inband_noise(frequency, cols["onoise_spectrum"], ota_frequency, ota_cols["inoise_spectrum"],
                              temperature, cs1)
    for name, value in parts.items():
        print(f"  {name}: {math.sqrt(value) * 1e6:.2f} uVrms")
    print("estimate from .noise plus kT/C, not a periodic noise analysis")
    wave.report("inband_uvrms", rms * 1e6)


if __name__ == "__main__":
    wave.run(main)
