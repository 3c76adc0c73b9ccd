"""Stall census of the whole-modulator transient.

Runs mod_dc and mod_sine at full length from slightly different inputs and counts
the runs that go through, the stops with their clock cycle, and the failed starts.
"""

import argparse
import concurrent.futures
import glob
import os
import re
import subprocess
import sys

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


def read_run(folder, deck, cycles):
    """Outcome and cost of one run folder written by signoff sim."""
    found = glob.glob(os.path.join(folder, "spec", deck, "*", "run.log"))
    if len(found) != 1:
        raise CensusError(f"{folder}: {len(found)} run logs, expected one")
    with open(found[0], errors="replace") as handle:
        log = handle.read()
    record = os.path.join(os.path.dirname(found[0]), f"{deck}.txt")
    try:
        kind, time, note = outcome(log, record_end(record), cycles * PERIOD + 2e-9)
    except CensusError as error:
        raise CensusError(f"{folder}: {error}") from None
    return {"kind": kind, "time": time, "note": note, **usage(log)}


def summary(out, decks, corners, cycles):
    """Outcomes of every run folder of the census, by deck and corner, sorted by input."""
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
                runs.append((level, read_run(folder, deck, cycles)))
            if runs:
                table[(deck, corner)] = runs
    if not table:
        raise CensusError(f"no run folders under {out}")
    return table


def finished(folder, deck):
    """True when a run folder holds a log in which rusage ran after the transient."""
    for path in glob.glob(os.path.join(folder, "spec", deck, "*", "run.log")):
        with open(path, errors="replace") as handle:
            if "Transient analysis time" in handle.read():
                return True
    return False


def simulate(config, deck, corner, level, cycles, out):
    """One run through signoff sim, in its own folder."""
    name, _, _ = DECKS[deck]
    folder = run_folder(out, deck, corner, level)
    command = ["signoff", "sim", config, deck, "--corner", corner, "--samples", "0",
               "--at", f"{name}={level:.4f}", "--at", f"ncycles={cycles}", "-j", "1", "--out", folder]
    # a run that stops has no figures, so the exit status is not used
    subprocess.run(command, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    return deck, corner, level


def report(table, cycles):
    """Print the counts and costs; return the number of runs that did not go through."""
    missed = 0
    for (deck, corner), runs in table.items():
        name = DECKS[deck][0]
        counts = {kind: sum(1 for _, run in runs if run["kind"] == kind) for kind in ("through", "stopped", "failed start")}
        clocks = seconds = iterations = 0.0
        costed = 0
        for level, run in runs:
            text = f"  {name} {level:.4f} V: "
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
    parser.add_argument("--out", default="build/census")
    parser.add_argument("--read-only", action="store_true", help="summarise an earlier census")
    parser.add_argument("--resume", action="store_true", help="keep the runs of an earlier census that ended")
    args = parser.parse_args(argv)
    decks = args.decks.split(",")
    corners = args.corners.split(",")
    unknown = [deck for deck in decks if deck not in DECKS]
    if unknown:
        raise CensusError(f"no census input for {unknown}")

    if not args.read_only:
        work = [(deck, corner, first + k * step)
                for corner in corners
                for deck in decks
                for first, step in [DECKS[deck][1:]]
                for k in range(args.runs)]
        if args.resume:
            work = [item for item in work if not finished(run_folder(args.out, *item), item[0])]
        print(f"running {len(work)} runs of {args.cycles} cycles, {args.jobs} at once, into {args.out}", flush=True)
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            futures = [pool.submit(simulate, args.config, deck, corner, level, args.cycles, args.out)
                       for deck, corner, level in work]
            for future in concurrent.futures.as_completed(futures):
                deck, corner, level = future.result()
                print(f"finished {deck} at {corner}, {DECKS[deck][0]} {level:.4f} V", flush=True)

    table = summary(args.out, decks, corners, args.cycles)
    missed = report(table, args.cycles)
    return 1 if missed else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except CensusError as error:
        print(f"census failed: {error}", file=sys.stderr)
        sys.exit(2)
