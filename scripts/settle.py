"""Settling time of the first integrator after a full DAC step.

The measured phase 2 is held for at least 400 ns. The step must be +0.500 V
differential within 2% before it is timed. The figure is the time from phase 2
rising to the last exit from the +/-0.1% band around the value at the end of
that long phase. The cascode gates driven by the boosters are timed the same
way, against a band of 5 mV.
"""

import argparse
import os

import numpy as np

import waveform as wave

STEP = 0.5
STEP_TOLERANCE = 0.02
BAND = 1e-3
LONG_PHASE = 400e-9
FEEDTHROUGH = 10e-9
BOOSTER_BAND = 5e-3
COLUMNS = ["v(p2)", "v(outp)", "v(outn)"]
GATES = ["v(gatenp)", "v(gatenn)", "v(gatepp)", "v(gatepn)"]


def long_phase(time, phase):
    """Start and judged end of the one long phase 2 in the record."""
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
    # the DAC selects fall about 3 ns ahead of phase 2 and kick v1, so the phase is judged
    # up to 10 ns before phase 2 falls
    return start, end - FEEDTHROUGH


def last_exit(time, value, start, end, final, band):
    """Time from start to the last exit from final +/- band inside [start, end]."""
    inside = (time >= start) & (time <= end)
    t, v = time[inside], value[inside]
    outside = np.abs(v - final) > band
    if not outside.any():
        return None
    last = np.nonzero(outside)[0][-1]
    if last + 1 >= t.size:
        raise wave.MeasureError("still outside the band at the end of the phase")
    # interpolate the exit between the last sample outside and the next one
    edge = final + np.sign(v[last] - final) * band
    t0, t1, v0, v1_next = t[last], t[last + 1], v[last], v[last + 1]
    return t0 + (edge - v0) * (t1 - t0) / (v1_next - v0) - start


def measured_step(time, phase, v1):
    """Step of v1 over the one long phase 2 in the record."""
    start, end = long_phase(time, phase)
    before, final = wave.sample(time, v1, [start, end])
    return final - before


def settle_time(time, phase, v1):
    """Return (settling time, step) of the one long phase 2 in the record."""
    start, end = long_phase(time, phase)
    final = wave.sample(time, v1, [end])[0]
    step = measured_step(time, phase, v1)
    if abs(step - STEP) > STEP_TOLERANCE * STEP:
        raise wave.MeasureError(f"step is {step * 1e3:+.1f} mV, expected +{STEP * 1e3:.0f} mV within 2%")
    exit_time = last_exit(time, v1, start, end, final, BAND * STEP)
    if exit_time is None:
        raise wave.MeasureError("no sample outside the band, so the step was not seen")
    return exit_time, step


def recovery_time(time, phase, gate):
    """Time for a booster output to return within 5 mV of its end-of-phase value."""
    start, end = long_phase(time, phase)
    final = wave.sample(time, gate, [end])[0]
    exit_time = last_exit(time, gate, start, end, final, BOOSTER_BAND)
    if exit_time is None:
        raise wave.MeasureError("a booster output never left its band, so the slew was not seen")
    return exit_time


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", help="wrdata record (default: int1_settle.txt in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    path = args.file or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "int1_settle.txt")
    print(f"reading {path}", flush=True)
    time, cols = wave.read_wrdata(path, COLUMNS + GATES)
    v1 = cols["v(outp)"] - cols["v(outn)"]

    # Report a wrong step and leave it untimed, so that its own row fails on the
    # figure and the settling row has no value. A script error would void both.
    step = measured_step(time, cols["v(p2)"], v1)
    wave.report("step_mv", step * 1e3)
    if abs(step - STEP) > STEP_TOLERANCE * STEP:
        print(f"step is {step * 1e3:+.1f} mV, expected +{STEP * 1e3:.0f} mV within 2%, so it is not timed")
        return
    settle, _ = settle_time(time, cols["v(p2)"], v1)
    wave.report("settle_ns", settle * 1e9)
    recovery = max(recovery_time(time, cols["v(p2)"], cols[gate]) for gate in GATES)
    wave.report("booster_recovery_ns", recovery * 1e9)


if __name__ == "__main__":
    wave.run(main)
