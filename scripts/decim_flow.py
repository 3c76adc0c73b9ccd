"""sinc3_decim through the stock OpenROAD flow, timed at the slow and fast corners."""

import argparse
import math
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
DESIGN = "sinc3_decim"
PLATFORM = "ihp-sg13g2"
CONFIG = ROOT / "flow" / DESIGN / "config.mk"
SDC = ROOT / "flow" / DESIGN / "constraint.sdc"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
DERATE_LATE = 1.05
DERATE_EARLY = 0.95

STA_SCRIPT = """\
read_liberty {liberty}
read_db {odb}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
set_timing_derate -late {late} -cell_delay
set_timing_derate -late {late} -net_delay
set_timing_derate -early {early} -cell_delay
set_timing_derate -early {early} -net_delay
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
report_design_area
report_cell_usage
puts "timing done"
"""


class FlowError(Exception):
    """A flow step or a report that gives no trustworthy figure."""


def read_text(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def worst_slack(log, kind):
    """The one 'worst slack max|min X' of a timing log, in ns."""
    lines = [line.strip() for line in log.splitlines() if re.match(rf"\s*worst slack {kind}\b", line)]
    if len(lines) != 1:
        raise FlowError(f"{len(lines)} 'worst slack {kind}' lines, expected one")
    match = re.fullmatch(rf"worst slack {kind} (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)", lines[0])
    if not match:
        raise FlowError(f"garbled slack: {lines[0]!r}")
    value = float(match.group(1))
    if not math.isfinite(value):
        raise FlowError(f"slack is not finite: {lines[0]!r}")
    return value


def check_timing_log(log):
    """Refuse a timing run that did not finish or whose constraints are incomplete."""
    if "timing done" not in log.splitlines():
        raise FlowError("the timing run did not finish")
    section = re.search(r"^check_setup begin\n(.*?)^check_setup end$", log, re.MULTILINE | re.DOTALL)
    if section is None:
        raise FlowError("no check_setup section")
    if section.group(1).strip():
        raise FlowError(f"check_setup reports: {section.group(1).strip().splitlines()[0]}")


def route_violations(report, log):
    """Violations in the detailed router's report, which must agree with its log."""
    count = 0
    for line in report.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not re.match(r"\s+(srcs:|bbox = )", line):
            raise FlowError(f"garbled route report line: {line!r}")
    logged = re.findall(r"Number of violations = (\d+)\.", log)
    if not logged:
        raise FlowError("no violation count in the detailed router's log")
    if int(logged[-1]) != count:
        raise FlowError(f"the report lists {count} violations and the log {logged[-1]}")
    return count


def figures(logs, drc_report, route_log):
    """Worst slacks over the corners' timing logs and the routing count; None where unread."""
    result = {}
    for name, kind in [("setup_slack_ns", "max"), ("hold_slack_ns", "min")]:
        try:
            for log in logs.values():
                check_timing_log(log)
            result[name] = min(worst_slack(log, kind) for log in logs.values())
        except FlowError as error:
            print(f"no {name}: {error}", file=sys.stderr)
            result[name] = None
    try:
        result["route_violations"] = route_violations(read_text(drc_report), read_text(route_log))
    except FlowError as error:
        print(f"no route_violations: {error}", file=sys.stderr)
        result["route_violations"] = None
    return result


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_flow(work, jobs):
    """Run the stock flow from synthesis to the final report in work."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not pathlib.Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name the flow")

    # start from nothing, so that every run is the same
    for folder in ["logs", "objects", "reports", "results"]:
        shutil.rmtree(work / folder / PLATFORM / DESIGN, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    command = [
        "make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={jobs}",
        "finish",
    ]
    print(f"flow: {' '.join(command)}", flush=True)
    with open(work / "make.log", "w") as log:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            step = re.search(r"scripts/flow\.sh (\S+)", line)
            if step:
                print(f"flow: {step.group(1)}", flush=True)
        status = process.wait()
    if status != 0:
        tail = read_text(work / "make.log").splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"the flow stopped with status {status}, log in {work / 'make.log'}")


def run_timing(work, corner):
    """Time the routed design at one corner alone; return the log."""
    results = work / "results" / PLATFORM / DESIGN / "base"
    liberty = pathlib.Path(os.environ["FLOW_HOME"]) / "platforms" / PLATFORM / "lib" / CORNERS[corner]
    for path in [liberty, results / "6_final.odb", results / "6_final.spef"]:
        if not path.is_file():
            raise FlowError(f"missing {path}")
    script = work / f"timing_{corner}.tcl"
    script.write_text(STA_SCRIPT.format(
        liberty=liberty, odb=results / "6_final.odb", sdc=SDC, spef=results / "6_final.spef",
        late=DERATE_LATE, early=DERATE_EARLY))
    print(f"timing: {corner} corner", flush=True)
    run = subprocess.run(["openroad", "-no_init", "-threads", "1", "-exit", str(script)],
                         capture_output=True, text=True)
    log = run.stdout + run.stderr
    (work / f"timing_{corner}.log").write_text(log)
    if run.returncode != 0:
        raise FlowError(f"openroad exited with {run.returncode} at the {corner} corner")
    return log


def summary(log):
    """Cell count and area of the routed design, for the progress lines."""
    area = re.search(r"Design area (\S+) um\^2 (\S+) utilization", log)
    cells = re.search(r"^\s+Total\s+(\d+)\s+(\S+)$", log, re.MULTILINE)
    fill = re.search(r"^\s+Fill cell\s+(\d+)", log, re.MULTILINE)
    if area and cells:
        placed = int(cells.group(1)) - (int(fill.group(1)) if fill else 0)
        return f"{placed} cells besides fill, {area.group(1)} um^2 ({area.group(2)} of the core)"
    return "no area report"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=str(ROOT / "build" / "flow"), help="the flow's WORK_HOME")
    parser.add_argument("--jobs", type=int, default=2, help="threads of each flow step")
    parser.add_argument("--reports", help="read timing_slow.txt, timing_fast.txt, 5_route_drc.rpt and "
                        "5_2_route.txt from this folder instead of running the flow")
    args = parser.parse_args(argv)

    if args.reports:
        folder = pathlib.Path(args.reports)
        logs = {}
        for corner in CORNERS:
            try:
                logs[corner] = read_text(folder / f"timing_{corner}.txt")
            except FlowError as error:
                print(error, file=sys.stderr)
                return 1
        drc_report, route_log = folder / "5_route_drc.rpt", folder / "5_2_route.txt"
    else:
        work = pathlib.Path(args.work).resolve()
        start = cpu_seconds()
        try:
            run_flow(work, args.jobs)
            flow_cpu = cpu_seconds() - start
            logs = {corner: run_timing(work, corner) for corner in CORNERS}
        except FlowError as error:
            print(error, file=sys.stderr)
            return 1
        print(f"CPU time: {flow_cpu:.0f} s in the flow, {cpu_seconds() - start - flow_cpu:.0f} s in timing")
        print(f"routed design: {summary(logs['slow'])}")
        drc_report = work / "reports" / PLATFORM / DESIGN / "base" / "5_route_drc.rpt"
        route_log = work / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.log"

    for corner, log in logs.items():
        for kind in ["max", "min"]:
            try:
                print(f"timing: {corner} worst slack {kind} {worst_slack(log, kind):.4f} ns")
            except FlowError:
                pass
    result = figures(logs, drc_report, route_log)
    for name, value in result.items():
        if value is not None:
            print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}", flush=True)
    return 0 if all(value is not None for value in result.values()) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
