"""Overload and reset recovery of the modulator model."""

import argparse
import math
import os
import subprocess
import sys

import numpy as np

import waveform as wave

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["model/sdm2_model.sv", "model/sdm2_run.sv"]
CYCLES = 8192
EVENT = 2048
OVERLOAD_CYCLES = 1000
OVERLOAD = 0.6
RESET_CYCLES = 2
AMPLITUDE = 0.25
TONE_BIN = 37
RECORD = 2 ** 16
# a free-running loop's peaks move from cycle to cycle, so the range gets a margin
RANGE_MARGIN = 1.1


def recovery_cycles(states, reference, after):
    """Cycles from index after until v1 and v2 stay inside the reference run's range
    widened by RANGE_MARGIN.

    states and reference are arrays of rows (Y, v1, v2), one a cycle. Returns None
    if the run never settles back inside that range.
    """
    states = np.asarray(states, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if states.ndim != 2 or states.shape != reference.shape or states.shape[1] != 3:
        raise wave.MeasureError("the two runs must have equal rows of Y, v1 and v2")
    if not 0 <= after < states.shape[0]:
        raise wave.MeasureError("the event lies outside the run")
    limits = RANGE_MARGIN * np.abs(reference[:, 1:]).max(axis=0)
    outside = np.any(np.abs(states[after:, 1:]) > limits, axis=1)
    if not outside.any():
        return 0
    last = int(np.nonzero(outside)[0][-1])
    if last == outside.size - 1:
        return None
    return last + 1


def read_states(path, cycles):
    if not os.path.isfile(path):
        raise wave.MeasureError(f"missing model output {path}")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise wave.MeasureError(f"{path}:{number}: not a number row") from None
            if len(fields) != 3:
                raise wave.MeasureError(f"{path}:{number}: {len(fields)} fields, expected 3")
    if len(rows) != cycles:
        raise wave.MeasureError(f"{path}: {len(rows)} cycles, expected {cycles}")
    return np.array(rows)


def drive(binary, folder, name, inputs, resets, parameters):
    path = os.path.join(folder, f"{name}_input.txt")
    with open(path, "w") as handle:
        for value, reset in zip(inputs, resets):
            handle.write(f"{value:.9f} {int(reset)}\n")
    arguments = ["vvp", "-n", binary, "+mode=drive", f"+input={path}", f"+states={folder}/{name}_states.txt"]
    if parameters:
        arguments.append(f"+model_params={parameters}")
    result = subprocess.run(arguments, capture_output=True, text=True)
    if result.returncode != 0 or "driven cycles" not in result.stdout:
        raise wave.MeasureError(f"model run {name} failed:\n{result.stdout[-1000:]}{result.stderr[-1000:]}")
    return read_states(f"{folder}/{name}_states.txt", len(inputs))


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", help="block parameters of the model (default: the ideal loop)")
    parser.add_argument("--out", default="build/recovery", help="run folder")
    args = parser.parse_args(argv)
    folder = os.path.abspath(args.out)
    os.makedirs(folder, exist_ok=True)
    parameters = os.path.abspath(args.params) if args.params else None
    if parameters and not os.path.isfile(parameters):
        raise wave.MeasureError(f"missing parameter file {parameters}")

    # compile the model
    binary = os.path.join(folder, "sdm2_run.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-o", binary, *[os.path.join(ROOT, s) for s in SOURCES]],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise wave.MeasureError(f"the model does not compile:\n{result.stderr}")

    # -6 dBFS sine, with reset for the first two cycles
    cycle = np.arange(CYCLES)
    sine = AMPLITUDE * np.sin(2 * math.pi * TONE_BIN * cycle / RECORD)
    start = cycle < 2
    print(f"reference: -6 dBFS sine for {CYCLES} cycles", flush=True)
    reference = drive(binary, folder, "reference", sine, start, parameters)
    print(f"  v1 within +-{np.abs(reference[:, 1]).max():.3f} V, v2 within +-{np.abs(reference[:, 2]).max():.3f} V")

    # overload: the input held above full scale, then the sine again
    overloaded = sine.copy()
    overloaded[EVENT:EVENT + OVERLOAD_CYCLES] = OVERLOAD
    print(f"overload: {OVERLOAD} V for {OVERLOAD_CYCLES} cycles from cycle {EVENT}", flush=True)
    states = drive(binary, folder, "overload", overloaded, start, parameters)
    peak = np.abs(states[EVENT:EVENT + OVERLOAD_CYCLES, 1:]).max(axis=0)
    print(f"  during the overload v1 reaches {peak[0]:.3f} V and v2 {peak[1]:.3f} V")
    overload = recovery_cycles(states, reference, EVENT + OVERLOAD_CYCLES)

    # reset in the middle of the run
    resets = start.copy()
    resets[EVENT:EVENT + RESET_CYCLES] = True
    print(f"reset: RST for {RESET_CYCLES} cycles from cycle {EVENT}", flush=True)
    states = drive(binary, folder, "reset", sine, resets, parameters)
    reset = recovery_cycles(states, reference, EVENT + RESET_CYCLES)

    if overload is None or reset is None:
        raise wave.MeasureError("the loop did not return inside its normal range by the end of the run")
    print(f"cycles until v1 and v2 stay inside {RANGE_MARGIN} times the range of the undisturbed run:")
    wave.report("overload_recovery_cycles", overload)
    wave.report("reset_recovery_cycles", reset)


if __name__ == "__main__":
    wave.run(main)
