"""Stall census of the whole-modulator transient.

Runs mod_dc and mod_sine at full length from slightly different inputs and counts
the runs that go through, the stops with their clock cycle, and the failed starts.
With --samples, each run of a deck that has mismatch rows also runs that many
mismatch samples (the draw of the sign-off), and each sample counts as a run.
"""

import argparse
import concurrent.futures
import glob
import os
import re
import subprocess
import sys
import threading

PERIOD = 195.3125e-9
CYCLES = 299
STOP = re.compile(r"Timestep too small; time = ([-+0-9.eE]+)")
EARLY = re.compile(r"transient stopped early at ([-+0-9.eE]+) s")
ERROR = re.compile(r"^.*\berror\b.*$", re.IGNORECASE | re.MULTILINE)
USAGE = {
    "iterations": re.compile(r"^Transient iterations = (\d+)", re.MULTILINE),
    "seconds": re.compile(r"^Transient analysis time = ([0-9.eE+-]+)", re.MULTILINE),
}

# deck, parameter varied from run to run, first value and step in V
DECKS = {
    "mod_dc": ("vin", 0.1250, 0.0001),
    "mod_sine": ("amp", 0.2500, 0.0001),
}

# the deck whose rows have mismatch samples in the sign-off
SAMPLED = {"mod_dc"}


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


def first_error(log):
    """First error line of an ngspice log, for the report of a failed start."""
    found = ERROR.search(log)
    return found.group(0).strip() if found else "no record and no error line"


def outcome(log, end, tstop):
    """Return (kind, time, note) of one run, kind being through, stopped or failed start."""
    if "Circuit:" not in log:
        raise CensusError("not an ngspice log")
    stop = STOP.search(log)
    early = EARLY.search(log)

    # place a stop that the simulator names
    if stop:
        time = float(stop.group(1))
        if end is not None and end >= tstop - 1e-9:
            raise CensusError("full record beside a time step message")
        if time <= 0:
            return "failed start", time, "timestep too small at the start"
        return "stopped", time, "timestep too small"

    # a stop for another reason, placed where the deck saw the transient end
    if early:
        time = float(early.group(1))
        if time <= 0:
            return "failed start", time, first_error(log)
        return "stopped", time, first_error(log)
    if end is None:
        return "failed start", 0.0, first_error(log)
    if end <= 0:
        return "failed start", end, "record holds no time point past the start"
    if end < tstop - 1e-9:
        raise CensusError(f"record ends at {end:.4g} s, before {tstop:.4g} s, without a stop message")
    return "through", end, ""


def usage(log):
    """Newton iterations and transient seconds that rusage printed, None where absent."""
    found = {}
    for name, pattern in USAGE.items():
        match = pattern.search(log)
        found[name] = float(match.group(1)) if match else None
    return found


def place(time, period=PERIOD):
    """Clock cycle of a time and where it falls: ns after the CLK rise or fall."""
    cycle = int(time // period)
    offset = time - cycle * period
    if offset < period / 2:
        return cycle, "rise", offset * 1e9
    return cycle, "fall", (offset - period / 2) * 1e9


def run_folder(out, deck, corner, level):
    name, _, _ = DECKS[deck]
    return os.path.join(out, deck, corner, f"{name}_{level:.4f}")


SAMPLE = re.compile(r"_sample_(\d+)$")


def run_label(condition):
    """(0, 'nominal') or (k, 'sample k') from the name of a condition folder."""
    match = SAMPLE.search(condition)
    if match:
        return int(match.group(1)), f"sample {match.group(1)}"
    return 0, "nominal"


def read_run(folder, deck, cycles, samples=0):
    """Outcomes and costs of one run folder written by signoff sim, as (label, run) pairs.

    The folder holds one nominal run and, where samples is above 0, the mismatch
    samples 1 to samples; any other set of runs is an error.
    """
    found = glob.glob(os.path.join(folder, "spec", deck, "*", "run.log"))
    labelled = sorted((run_label(os.path.basename(os.path.dirname(path))), path) for path in found)
    numbers = [number for (number, _), _ in labelled]
    expected = list(range(samples + 1)) if samples else [0]
    if numbers != expected:
        raise CensusError(f"{folder}: runs {numbers} (0 is the nominal), expected {expected}")
    runs = []
    for (_, label), path in labelled:
        with open(path, errors="replace") as handle:
            log = handle.read()
        record = os.path.join(os.path.dirname(path), f"{deck}.txt")
        try:
            kind, time, note = outcome(log, record_end(record), cycles * PERIOD + 2e-9)
        except CensusError as error:
            raise CensusError(f"{folder}, {label}: {error}") from None
        runs.append((label, {"kind": kind, "time": time, "note": note, **usage(log)}))
    return runs


def summary(out, decks, corners, cycles, samples=None):
    """Outcomes of every run of the census, by deck and corner, sorted by input.

    samples maps a deck to the mismatch samples each of its folders must hold.
    """
    samples = samples or {}
    table = {}
    for deck in decks:
        for corner in corners:
            runs = []
            for folder in sorted(glob.glob(os.path.join(out, deck, corner, "*"))):
                level = os.path.basename(folder).rpartition("_")[2]
                try:
                    level = float(level)
                except ValueError:
                    raise CensusError(f"{folder}: no input level in the folder name") from None
                for label, run in read_run(folder, deck, cycles, samples.get(deck, 0)):
                    runs.append((level, label, run))
            if runs:
                table[(deck, corner)] = runs
    if not table:
        raise CensusError(f"no run folders under {out}")
    return table


def finished(folder, deck, runs=1):
    """True when a run folder holds that many run logs, in each of which rusage ran after the transient."""
    done = 0
    for path in glob.glob(os.path.join(folder, "spec", deck, "*", "run.log")):
        with open(path, errors="replace") as handle:
            done += "Transient analysis time" in handle.read()
    return done == runs


class Cores:
    """Cores handed out to signoff sim calls, each ngspice run on one of them."""

    def __init__(self, count):
        self.free = count
        self.ready = threading.Condition()

    def take(self, count):
        with self.ready:
            self.ready.wait_for(lambda: self.free >= count)
            self.free -= count

    def give(self, count):
        with self.ready:
            self.free += count
            self.ready.notify_all()


def simulate(config, deck, corner, level, cycles, out, samples=0, cores=None):
    """One run through signoff sim, in its own folder, with its mismatch samples.

    The nominal run and each sample run side by side, one core each.
    """
    name, _, _ = DECKS[deck]
    folder = run_folder(out, deck, corner, level)
    command = ["signoff", "sim", config, deck, "--corner", corner, "--samples", str(samples),
               "--at", f"{name}={level:.4f}", "--at", f"ncycles={cycles}", "-j", str(samples + 1),
               "--out", folder]
    if cores:
        cores.take(samples + 1)
    try:
        # a run that stops has no figures, so the exit status is not used
        subprocess.run(command, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    finally:
        if cores:
            cores.give(samples + 1)
    return deck, corner, level


def report(table, cycles):
    """Print the counts and costs; return the number of runs that did not go through."""
    missed = 0
    for (deck, corner), runs in table.items():
        name = DECKS[deck][0]
        counts = {kind: sum(1 for _, _, run in runs if run["kind"] == kind) for kind in ("through", "stopped", "failed start")}
        clocks = seconds = iterations = 0.0
        costed = 0
        for level, label, run in runs:
            text = f"  {name} {level:.4f} V, {label}: "
            if run["kind"] == "through":
                text += f"through {cycles} cycles"
            elif run["kind"] == "stopped":
                cycle, edge, after = place(run["time"])
                text += (f"stopped at {run['time'] * 1e6:.4f} us, cycle {cycle}, "
                         f"{after:.2f} ns after the CLK {edge} ({run['note']})")
            else:
                text += f"failed start ({run['note']})"
            run_clocks = max(run["time"], 0.0) / PERIOD
            if run["seconds"] is not None and run["iterations"] is not None and run_clocks >= 1:
                text += (f", {run['seconds'] / run_clocks:.2f} CPU-s and "
                         f"{run['iterations'] / run_clocks:.0f} Newton iterations per clock")
                clocks += run_clocks
                seconds += run["seconds"]
                iterations += run["iterations"]
                costed += 1
            print(text)
        line = (f"{deck} at {corner}: {len(runs)} runs, {counts['through']} through, "
                f"{counts['stopped']} stopped, {counts['failed start']} failed starts")
        if costed:
            line += (f"; {seconds / clocks:.2f} CPU-s and {iterations / clocks:.0f} Newton iterations "
                     f"per clock over {clocks:.0f} clocks of {costed} runs")
        else:
            line += "; no rusage figures in the logs"
        print(line)
        missed += len(runs) - counts["through"]
    return missed


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/watsd2.toml")
    parser.add_argument("--decks", default="mod_dc,mod_sine", help="decks, with commas between them")
    parser.add_argument("--corners", default="tt", help="corners, with commas between them")
    parser.add_argument("--runs", type=int, default=4, help="runs of each deck at each corner")
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once")
    parser.add_argument("--samples", type=int, default=0,
                        help="mismatch samples of each mod_dc run, beside its nominal run")
    parser.add_argument("--out", default="build/census")
    parser.add_argument("--read-only", action="store_true", help="summarise an earlier census")
    parser.add_argument("--resume", action="store_true", help="keep the runs of an earlier census that ended")
    args = parser.parse_args(argv)
    decks = args.decks.split(",")
    corners = args.corners.split(",")
    unknown = [deck for deck in decks if deck not in DECKS]
    if unknown:
        raise CensusError(f"no census input for {unknown}")
    if args.samples + 1 > args.jobs and any(deck in SAMPLED for deck in decks):
        raise CensusError(f"{args.samples} samples and the nominal run need {args.samples + 1} jobs")
    samples = {deck: args.samples if deck in SAMPLED else 0 for deck in decks}

    if not args.read_only:
        work = [(deck, corner, first + k * step)
                for corner in corners
                for deck in decks
                for first, step in [DECKS[deck][1:]]
                for k in range(args.runs)]
        if args.resume:
            work = [item for item in work
                    if not finished(run_folder(args.out, *item), item[0], samples[item[0]] + 1)]
        print(f"running {len(work)} run folders of {args.cycles} cycles, {args.jobs} ngspice runs at once, "
              f"{args.samples} mismatch samples beside each nominal run of {', '.join(sorted(SAMPLED))}, "
              f"into {args.out}", flush=True)
        # sampled folders first, so the single runs fill the cores they leave
        work.sort(key=lambda item: -samples[item[0]])
        cores = Cores(args.jobs)
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            futures = [pool.submit(simulate, args.config, deck, corner, level, args.cycles, args.out,
                                   samples[deck], cores)
                       for deck, corner, level in work]
            for future in concurrent.futures.as_completed(futures):
                deck, corner, level = future.result()
                print(f"finished {deck} at {corner}, {DECKS[deck][0]} {level:.4f} V", flush=True)

    table = summary(args.out, decks, corners, args.cycles, samples)
    missed = report(table, args.cycles)
    return 1 if missed else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except CensusError as error:
        print(f"census failed: {error}", file=sys.stderr)
        sys.exit(2)
