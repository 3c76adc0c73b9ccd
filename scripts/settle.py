"""Settling time of the first integrator after a full DAC step.

The measured phase 2 is held for at least 400 ns. The step must be +0.500 V
differential within 2% before it is timed. The figure is the time from phase 2
rising to the last exit from the +/-0.1% band around the value at the end of
that long phase.
"""

import argparse
import os

import numpy as np

import waveform as wave

STEP = 0.5
STEP_TOLERANCE = 0.02
BAND = 1e-3
LONG_PHASE = 400e-9
FEEDTHROUGH = 2e-9
COLUMNS = ["v(p2)", "v(outp)", "v(outn)"]


def settle_time(time, phase, v1):
    """Return (settling time, step) of the one long phase 2 in the record."""
    level = 0.5 * (phase.max() + phase.min())
    if phase.max() - phase.min() < 0.5:
        raise wave.MeasureError("phase 2 swing under 0.5 V")
    rises = wave.crossings(time, phase, level, True)
    falls = wave.crossings(time, phase, level, False)
    pulses = []
    for start in rises:
        later = falls[falls > start]
        end = later[0] if later.size else None
        if end is not None and end - start >= LONG_PHASE:
            pulses.append((start, end))
    if len(pulses) != 1:
        raise wave.MeasureError(f"{len(pulses)} phase-2 pulses of 400 ns or more, expected one")
    start, end = pulses[0]
    # the falling edge of phase 2 kicks v1, so the phase is judged up to 2 ns before it
    end -= FEEDTHROUGH
    before, final = wave.sample(time, v1, [start, end])
    step = final - before
    if abs(step - STEP) > STEP_TOLERANCE * STEP:
        raise wave.MeasureError(f"step is {step * 1e3:+.1f} mV, expected +{STEP * 1e3:.0f} mV within 2%")
    inside = (time >= start) & (time <= end)
    t, v = time[inside], v1[inside]
    outside = np.abs(v - final) > BAND * STEP
    if not outside.any():
        raise wave.MeasureError("no sample outside the band, so the step was not seen")
    last = np.nonzero(outside)[0][-1]
    if last + 1 >= t.size:
        raise wave.MeasureError("still outside the band at the end of the phase")
    # interpolate the exit between the last sample outside and the next one
    edge = final + np.sign(v[last] - final) * BAND * STEP
    t0, t1, v0, v1_next = t[last], t[last + 1], v[last], v[last + 1]
    exit_time = t0 + (edge - v0) * (t1 - t0) / (v1_next - v0)
    return exit_time - start, step


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", help="wrdata record (default: int1_settle.txt in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    path = args.file or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "int1_settle.txt")
    print(f"reading {path}", flush=True)
    time, cols = wave.read_wrdata(path, COLUMNS)
    settle, step = settle_time(time, cols["v(p2)"], cols["v(outp)"] - cols["v(outn)"])
    wave.report("step_mv", step * 1e3)
    wave.report("settle_ns", settle * 1e9)


if __name__ == "__main__":
    wave.run(main)
