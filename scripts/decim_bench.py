"""Decimator bench and reset run in Icarus."""

import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SHOWN_LINES = 40


class BenchError(Exception):
    """A run that gives no trustworthy count."""


def read_count(text, name):
    """The one count 'name = N' in a bench's output."""
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{name}\b", line)]
    if not lines:
        raise BenchError(f"no '{name} = N' line")
    if len(lines) > 1:
        raise BenchError(f"{len(lines)} '{name}' lines, expected one")
    match = re.fullmatch(rf"{name} = (\d+)", lines[0])
    if not match:
        raise BenchError(f"garbled count: {lines[0]!r}")
    return int(match.group(1))


def simulate(folder, top, sources):
    """Compile and run one testbench; return what it printed."""
    for source in sources:
        if not source.is_file():
            raise BenchError(f"missing source {source}")
    image = folder / f"{top}.vvp"
    print(f"{top}: compiling {' '.join(str(source) for source in sources)}", flush=True)
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), "-s", top, *map(str, sources)],
        capture_output=True, text=True)
    (folder / f"{top}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        print(compiled.stdout + compiled.stderr, file=sys.stderr)
        raise BenchError(f"iverilog exited with {compiled.returncode}")

    print(f"{top}: running", flush=True)
    run = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    output = run.stdout + run.stderr
    (folder / f"{top}.log").write_text(output)

    # Show the bench's own lines, leaving out every 'name = value', which would
    # read as a figure even when the run is later refused.
    shown = [line for line in output.splitlines() if " = " not in line]
    for line in shown[:SHOWN_LINES]:
        print(f"{top}: {line}")
    if len(shown) > SHOWN_LINES:
        print(f"{top}: {len(shown) - SHOWN_LINES} more lines in {folder / (top + '.log')}")
    if run.returncode != 0:
        raise BenchError(f"vvp exited with {run.returncode}")
    return output


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="work folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--rtl", default=str(ROOT / "rtl" / "sinc3_decim.sv"))
    parser.add_argument("--model", default=str(ROOT / "model" / "sdm2_model.sv"))
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("give a work folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    rtl = pathlib.Path(args.rtl).resolve()
    model = pathlib.Path(args.model).resolve()

    runs = [
        ("failures", "decim_bench", [model, rtl, ROOT / "benches" / "decim_bench.sv"]),
        ("unknown_outputs", "decim_reset", [rtl, ROOT / "benches" / "decim_reset.sv"]),
    ]
    status = 0
    for name, top, sources in runs:
        try:
            count = read_count(simulate(folder, top, sources), name)
        except (BenchError, OSError) as error:
            print(f"{top}: no {name} figure: {error}", file=sys.stderr, flush=True)
            status = 1
            continue
        print(f"{name} = {count}", flush=True)
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
