"""Edges, non-overlap and supply current of the clock generator bench."""

import argparse
import os

import numpy as np

import waveform as wave

NMOS_LINES = {1: ["p1", "p1d"], 2: ["p2", "dp", "dn"]}
PMOS_LINES = {1: ["p1b", "p1db"], 2: ["p2b", "dpb", "dnb"]}
COMPLEMENT = {"dp": "dpb", "dn": "dnb"}
LINES = NMOS_LINES[1] + PMOS_LINES[1] + NMOS_LINES[2] + PMOS_LINES[2]
COLUMNS = ["v(clk)", "v(y)", "v(vgen)", "i(vgen)"] + [f"v({line})" for line in LINES]

WINDOW = 40e-9
CYCLES = 4
GATE_MARGIN = 0.25


def first_crossing(time, value, level, rising, start, stop):
    """First crossing of level in one direction inside [start, stop], or None."""
    times = wave.crossings(time, value, level, rising)
    times = times[(times >= start) & (times <= stop)]
    return float(times[0]) if times.size else None


def extremes(time, value, start, stop):
    """Highest and lowest value inside [start, stop], ends interpolated."""
    inside = value[(time > start) & (time < stop)]
    ends = np.interp([start, stop], time, value)
    window = np.concatenate([inside, ends])
    return window.max(), window.min()


def line_timing(time, value, supply, start, leaving, nmos):
    """Crossing times of one line that swings rail to rail in the window, or None.

    An NMOS gate line conducts above GATE_MARGIN, a PMOS one below supply - GATE_MARGIN.
    A leaving NMOS line and an entering PMOS line fall; the others rise.
    """
    stop = start + WINDOW
    top, bottom = extremes(time, value, start, stop)
    if top <= 0.9 * supply or bottom >= 0.1 * supply:
        return None
    rising = nmos != leaving
    level = GATE_MARGIN if nmos else supply - GATE_MARGIN
    levels = {"gate": level, "mid": 0.5 * supply, "ten": 0.1 * supply, "ninety": 0.9 * supply}
    timing = {name: first_crossing(time, value, at, rising, start, stop) for name, at in levels.items()}
    if any(at is None for at in timing.values()):
        return None
    timing["edge"] = abs(timing["ninety"] - timing["ten"])
    return timing


def measure_window(time, cols, supply, start, leaving_phase):
    """Timing of every phase line after one CLK edge."""
    lines = {}
    for phase in (1, 2):
        for nmos, groups in ((True, NMOS_LINES), (False, PMOS_LINES)):
            for index, line in enumerate(groups[phase]):
                timing = line_timing(time, cols[f"v({line})"], supply, start,
                                     phase == leaving_phase, nmos)
                if timing is None:
                    # Only the select that Y did not choose may stay still
                    if phase == 1 or index == 0:
                        raise wave.MeasureError(
                            f"{line} did not switch rail to rail within {WINDOW * 1e9:.0f} ns "
                            f"of the CLK edge at {start * 1e9:.1f} ns")
                    continue
                timing["phase"] = phase
                lines[line] = timing

    moved = sorted(line for line in ("dp", "dn", "dpb", "dnb") if line in lines)
    if len(moved) != 2 or not any(COMPLEMENT[select] in moved for select in ("dp", "dn") if select in moved):
        raise wave.MeasureError(
            f"selects {moved} switched after the CLK edge at {start * 1e9:.1f} ns, "
            "expected one select and its complement")
    select = "dp" if "dp" in lines else "dn"

    leaving = [timing for timing in lines.values() if timing["phase"] == leaving_phase]
    entering = [timing for timing in lines.values() if timing["phase"] != leaving_phase]
    fastest = min(lines, key=lambda line: lines[line]["edge"])
    return {
        "lines": lines,
        "select": select,
        "margin": min(t["gate"] for t in entering) - max(t["gate"] for t in leaving),
        "gap": min(t["mid"] for t in entering) - max(t["mid"] for t in leaving),
        "fastest": fastest,
    }


def average_current(time, current, start, stop):
    """Time average of the current over [start, stop], trapezoidal."""
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.concatenate([[np.interp(start, time, current)], current[inside],
                             [np.interp(stop, time, current)]])
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)) / (stop - start))


def clock_windows(time, clock, supply):
    """Start times of the rise and fall windows of cycles 1 to CYCLES, and the current span."""
    if clock.max() < 0.9 * supply or clock.min() > 0.1 * supply:
        raise wave.MeasureError("CLK does not swing rail to rail")
    rises = wave.crossings(time, clock, 0.1 * supply, True)
    falls = wave.crossings(time, clock, 0.9 * supply, False)
    if rises.size < CYCLES + 2:
        raise wave.MeasureError(f"{rises.size} rising CLK edges, need {CYCLES + 2}")
    windows = []
    for cycle in range(1, CYCLES + 1):
        after = falls[falls > rises[cycle]]
        if not after.size or after[0] > rises[cycle + 1]:
            raise wave.MeasureError(f"no CLK fall in cycle {cycle}")
        windows.append((rises[cycle], after[0]))
    if windows[-1][1] + WINDOW > time[-1]:
        raise wave.MeasureError("record ends inside the last window")
    return windows, (rises[1], rises[CYCLES + 1])


def figures(time, cols):
    supply = float(np.median(cols["v(vgen)"]))
    if supply < 0.5:
        raise wave.MeasureError(f"clock generator supply reads {supply:.3f} V")
    windows, span = clock_windows(time, cols["v(clk)"], supply)

    edges, margins, gaps = [], [], []
    p1d_leads, dac_delays, p2_leads, y_leads, phase2, dac = [], [], [], [], [], []
    moved = set()
    rise_p2 = rise_select = None
    for cycle, (rise, fall) in enumerate(windows, start=1):
        # Phase 2 leaves after the rise, phase 1 after the fall
        for start, leaving_phase in ((rise, 2), (fall, 1)):
            window = measure_window(time, cols, supply, start, leaving_phase)
            lines = window["lines"]
            select = window["select"]
            moved.add(select)
            edges.extend(timing["edge"] for timing in lines.values())
            margins.append(window["margin"])
            gaps.append(window["gap"])
            print(f"cycle {cycle}, phase {leaving_phase} leaving at {start * 1e9:.2f} ns: "
                  f"gap {window['gap'] * 1e9:.3f} ns, margin {window['margin'] * 1e9:.3f} ns, "
                  f"fastest edge {lines[window['fastest']]['edge'] * 1e9:.3f} ns on {window['fastest']}",
                  flush=True)

            if leaving_phase == 1:
                p1d_leads.append(lines["p1d"]["mid"] - lines["p1"]["mid"])
                dac_delays.append(lines[select]["mid"] - lines["p1"]["mid"])
                changes = np.concatenate([
                    wave.crossings(time, cols["v(y)"], 0.5 * supply, rising)
                    for rising in (True, False)])
                changes = changes[(changes >= start) & (changes <= start + WINDOW)]
                if changes.size:
                    y_leads.append(lines[select]["mid"] - changes.max())
                rise_p2 = lines["p2"]["mid"]
                rise_select = lines[select]["mid"]
            else:
                opens = min(lines[select]["mid"], lines[COMPLEMENT[select]]["mid"])
                p2_leads.append(opens - lines["p2"]["mid"])
                if rise_p2 is not None:
                    phase2.append(lines["p2"]["mid"] - rise_p2)
                    dac.append(lines[select]["mid"] - rise_select)

    if moved != {"dp", "dn"}:
        raise wave.MeasureError(f"only {sorted(moved)} switched over {CYCLES} cycles")
    if not y_leads:
        raise wave.MeasureError("Y never changed, so the select delay after Y is unmeasured")
    current = average_current(time, cols["i(vgen)"], *span)
    if current >= 0:
        raise wave.MeasureError(f"clock generator supply sinks {current * 1e6:.3f} uA")

    return {
        "edge_min_ns": min(edges) * 1e9,
        "edge_max_ns": max(edges) * 1e9,
        "overlap_margin_ns": min(margins) * 1e9,
        "gap_ns": min(gaps) * 1e9,
        "gap_max_ns": max(gaps) * 1e9,
        "p1d_lead_ns": min(p1d_leads) * 1e9,
        "p2_lead_ns": min(p2_leads) * 1e9,
        "dac_delay_ns": min(dac_delays) * 1e9,
        "y_lead_ns": min(y_leads) * 1e9,
        "phase2_ns": min(phase2) * 1e9,
        "dac_ns": min(dac) * 1e9,
        "clkgen_ua": -current * 1e6,
    }


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", help="wrdata record (default: clkgen.txt in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    path = args.file or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "clkgen.txt")
    print(f"reading {path}", flush=True)
    time, cols = wave.read_wrdata(path, COLUMNS)
    for name, value in figures(time, cols).items():
        wave.report(name, value)


if __name__ == "__main__":
    wave.run(main)
