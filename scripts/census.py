"""Stall census of the whole-modulator transient.

Runs mod_dc for a short record from several slightly different DC inputs and
counts how many runs reach their end. Each stop is placed in its clock cycle.
"""

import argparse
import glob
import os
import re
import resource
import subprocess
import sys

PERIOD = 195.3125e-9
STOP = re.compile(r"Timestep too small; time = ([-+0-9.eE]+)")
CONDITION = re.compile(r"vin_([-+0-9.eE]+)")


class CensusError(Exception):
    """A run whose outcome cannot be read."""


def record_end(path):
    """Last time point of a wrdata record, or None when there is no record."""
    if not os.path.isfile(path):
        return None
    last = None
    with open(path) as handle:
        handle.readline()
        for line in handle:
            if line.strip():
                last = line
    if last is None:
        raise CensusError(f"{path}: no data rows")
    try:
        return float(last.split()[0])
    except ValueError:
        raise CensusError(f"{path}: last row is not a number row") from None


def outcome(log, end, tstop):
    """Return ('through', end) or ('stopped', time) for one run."""
    match = STOP.search(log)
    if match:
        return "stopped", float(match.group(1))
    if "stopped early" in log:
        raise CensusError("the run stopped early without a time step message")
    if end is None:
        raise CensusError("no stop message and no record")
    if end < tstop - 1e-9:
        raise CensusError(f"record ends at {end:.4g} s, before {tstop:.4g} s")
    return "through", end


def place(time, period=PERIOD):
    """Clock cycle of a time and where it falls: ns after the CLK rise or fall."""
    cycle = int(time // period)
    offset = time - cycle * period
    if offset < period / 2:
        return cycle, "rise", offset * 1e9
    return cycle, "fall", (offset - period / 2) * 1e9


def summary(folder, cycles):
    """Outcomes of every run folder of the census, sorted by input."""
    tstop = cycles * PERIOD + 2e-9
    runs = []
    for path in sorted(glob.glob(os.path.join(folder, "spec", "mod_dc", "*"))):
        name = os.path.basename(path)
        found = CONDITION.search(name)
        if not found:
            raise CensusError(f"{name}: no input level in the folder name")
        log_path = os.path.join(path, "run.log")
        if not os.path.isfile(log_path):
            raise CensusError(f"{name}: no run.log")
        with open(log_path, errors="replace") as handle:
            log = handle.read()
        try:
            kind, time = outcome(log, record_end(os.path.join(path, "mod_dc.txt")), tstop)
        except CensusError as error:
            raise CensusError(f"{name}: {error}") from None
        runs.append((float(found.group(1)), kind, time))
    if not runs:
        raise CensusError(f"no run folders under {folder}")
    return sorted(runs)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/watsd2.toml")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cycles", type=int, default=64)
    parser.add_argument("--runs", type=int, default=8)
    parser.add_argument("--first", type=float, default=0.1250, help="first DC input in V")
    parser.add_argument("--step", type=float, default=0.0001, help="input step in V")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--out", default="build/census")
    parser.add_argument("--read-only", action="store_true", help="summarise an earlier census")
    args = parser.parse_args(argv)

    if not args.read_only:
        levels = ",".join(f"{args.first + k * args.step:.4f}" for k in range(args.runs))
        command = ["signoff", "sim", args.config, "mod_dc", "--corner", args.corner, "--samples", "0",
                   "--at", f"vin={levels}", "--at", f"ncycles={args.cycles}",
                   "-j", str(args.jobs), "--out", args.out]
        print("running " + " ".join(command), flush=True)
        # the post script needs 296 cycles and fails on a short record, so the exit status is not used
        subprocess.run(command, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)

    runs = summary(args.out, args.cycles)
    through = sum(1 for _, kind, _ in runs if kind == "through")
    for level, kind, time in runs:
        if kind == "through":
            print(f"vin {level:.4f} V: reached {time * 1e6:.3f} us")
        else:
            cycle, edge, after = place(time)
            print(f"vin {level:.4f} V: stopped at {time * 1e6:.3f} us, cycle {cycle}, {after:.2f} ns after the CLK {edge}")
    print(f"{through} of {len(runs)} runs reached the end of {args.cycles} cycles at {args.corner}")
    if not args.read_only:
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
        seconds = cpu.ru_utime + cpu.ru_stime
        clocks = sum(time for _, _, time in runs) / PERIOD
        print(f"CPU {seconds:.0f} s for {clocks:.0f} simulated clocks, {seconds / clocks:.2f} CPU-s per clock")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except CensusError as error:
        print(f"census failed: {error}", file=sys.stderr)
        sys.exit(2)
