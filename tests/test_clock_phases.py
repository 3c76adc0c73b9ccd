import subprocess
import sys

import numpy as np
import pytest

import clock_phases as phases
import waveform as wave

SUPPLY = 1.2
TCLK = 195.3125e-9
TDELAY = 48.828125e-9
STEP = 0.025e-9
CURRENT = -8e-6

# Ramp start after the CLK edge and 10-90% edge, both in ns, for the line turning on
# and for the line turning off. Phase 1 turns on after a rise, phase 2 after a fall.
TIMING = {
    "p1": ((5.0, 1.0), (1.0, 1.0)),
    "p1b": ((5.0, 1.0), (1.0, 1.0)),
    "p1d": ((5.0, 1.2), (2.0, 1.2)),
    "p1db": ((5.0, 1.2), (2.0, 1.2)),
    "p2": ((5.5, 1.0), (1.0, 1.0)),
    "p2b": ((5.5, 1.0), (1.0, 1.0)),
    "dp": ((9.0, 1.4), (2.0, 1.4)),
    "dpb": ((9.0, 1.4), (2.0, 1.4)),
    "dn": ((9.0, 1.4), (2.0, 1.4)),
    "dnb": ((9.0, 1.4), (2.0, 1.4)),
}
Y_DELAY = 3.0

NOMINAL = {
    "edge_min_ns": 1.0,
    "edge_max_ns": 1.4,
    "overlap_margin_ns": 5.0 + 1.25 * 0.25 / 1.2 - (2.0 + 1.75 * 0.95 / 1.2),
    "gap_ns": 2.75,
    "gap_max_ns": 3.375,
    "p1d_lead_ns": 1.125,
    "p2_lead_ns": 1.25,
    "dac_delay_ns": 8.25,
    "y_lead_ns": 6.775,
    "phase2_ns": TCLK / 2 * 1e9 - 4.5,
    "dac_ns": TCLK / 2 * 1e9 - 7.0,
    "clkgen_ua": 8.0,
}


def ramp(time, start, edge):
    return np.clip((time - start) / (edge / 0.8), 0.0, 1.0)


def record(timing=None, changes=None, current=CURRENT, cycles=6, y_pattern=(1, 1, 0, 0)):
    """Trapezoid phase lines of a clock generator over the given number of CLK periods.

    changes maps (line, cycle, "on" or "off") to a (start, edge) pair in ns that replaces
    the default for that one edge; cycle k turns phase 1 on at rise k and off at fall k,
    and phase 2 on at fall k and off at rise k + 1.
    """
    timing = dict(TIMING, **(timing or {}))
    changes = changes or {}
    time = np.arange(0.0, TDELAY + cycles * TCLK, STEP)
    rises = TDELAY + TCLK * np.arange(cycles + 1)
    falls = rises + TCLK / 2

    clock = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        clock += ramp(time, rise, 0.8e-9) - ramp(time, fall, 0.8e-9)

    bits = [y_pattern[k % len(y_pattern)] for k in range(cycles + 1)]
    level = np.full_like(time, float(bits[0]))
    for k in range(1, cycles + 1):
        level += (bits[k] - bits[k - 1]) * ramp(time, falls[k] + Y_DELAY * 1e-9, 0.16e-9)

    def edge(line, k, kind, default):
        start, width = changes.get((line, k, kind), default)
        return start * 1e-9, width * 1e-9

    cols = {"v(clk)": SUPPLY * clock, "v(y)": SUPPLY * level,
            "v(vgen)": np.full_like(time, SUPPLY), "i(vgen)": np.full_like(time, current)}
    for line, (on, off) in timing.items():
        phase = 1 if line.startswith("p1") else 2
        chosen = {"dp": 1, "dpb": 1, "dn": 0, "dnb": 0}.get(line)
        conduct = np.zeros_like(time)
        for k in range(-1, cycles + 1):
            if phase == 1:
                if k < 0:
                    continue
                start_on, start_off = rises[k], falls[k]
            else:
                start_on = falls[k] if k >= 0 else -20e-9
                start_off = rises[k + 1] if k + 1 < len(rises) else time[-1] + 20e-9
                if chosen is not None and (k < 0 or bits[k] != chosen):
                    continue
            delay_on, edge_on = edge(line, k, "on", on)
            delay_off, edge_off = edge(line, k, "off", off)
            conduct += ramp(time, start_on + delay_on, edge_on) - ramp(time, start_off + delay_off, edge_off)
        nmos = not line.endswith("b")
        cols[f"v({line})"] = SUPPLY * (conduct if nmos else 1 - conduct)
    return time, cols


def write(path, time, cols):
    names = list(cols)
    table = np.column_stack([time] + [cols[name] for name in names])
    np.savetxt(path, table, header=" ".join(["time"] + names), comments="", fmt="%.9e")
    return path


@pytest.fixture(scope="module")
def nominal():
    return phases.figures(*record())


def test_nominal_record_gives_known_figures(nominal):
    for name, value in NOMINAL.items():
        assert nominal[name] == pytest.approx(value, abs=2e-3), name


def test_halved_edge_is_caught():
    figures = phases.figures(*record(timing={"p1db": ((5.0, 1.2), (2.0, 0.5))}))
    assert figures["edge_min_ns"] == pytest.approx(0.5, abs=2e-3)


def test_doubled_edge_is_caught():
    figures = phases.figures(*record(timing={"dpb": ((9.0, 1.4), (2.0, 2.8)), "dnb": ((9.0, 1.4), (2.0, 2.8))}))
    assert figures["edge_max_ns"] == pytest.approx(2.8, abs=2e-3)


def test_doubled_gap_is_caught():
    # P1 and P1B entering 2.75 ns later double the gap after the rise
    late = {line: ((7.75, 1.0), (1.0, 1.0)) for line in ("p1", "p1b")}
    late.update({line: ((7.75, 1.2), (2.0, 1.2)) for line in ("p1d", "p1db")})
    figures = phases.figures(*record(timing=late))
    assert figures["gap_ns"] == pytest.approx(3.375, abs=2e-3)
    assert figures["gap_max_ns"] == pytest.approx(5.5, abs=2e-3)


def test_halved_gap_is_caught():
    early = {line: ((3.625, 1.0), (1.0, 1.0)) for line in ("p1", "p1b")}
    early.update({line: ((3.625, 1.2), (2.0, 1.2)) for line in ("p1d", "p1db")})
    figures = phases.figures(*record(timing=early))
    assert figures["gap_ns"] == pytest.approx(1.375, abs=2e-3)


def test_overlapping_phases_give_negative_gap_and_margin():
    # phase 2 enters before P1D leaves
    early = {line: ((1.0, 1.0), (1.0, 1.0)) for line in ("p2", "p2b")}
    figures = phases.figures(*record(timing=early))
    assert figures["gap_ns"] < 0
    assert figures["overlap_margin_ns"] < 0


def test_swapped_bottom_plate_order_in_phase_1():
    # P1D falling before P1 gives a negative lead
    swapped = {"p1": ((5.0, 1.0), (2.0, 1.0)), "p1d": ((5.0, 1.2), (1.0, 1.2))}
    figures = phases.figures(*record(timing=swapped))
    assert figures["p1d_lead_ns"] == pytest.approx(-1.125 + 0.25, abs=2e-3)


def test_selects_opening_before_p2_give_negative_lead():
    swapped = {line: ((9.0, 1.4), (0.0, 1.4)) for line in ("dp", "dpb", "dn", "dnb")}
    figures = phases.figures(*record(timing=swapped))
    assert figures["p2_lead_ns"] == pytest.approx(-0.75, abs=2e-3)


def test_swapped_phase_lines_fail():
    time, cols = record()
    cols["v(p1)"], cols["v(p2)"] = cols["v(p2)"], cols["v(p1)"]
    with pytest.raises(wave.MeasureError):
        phases.figures(time, cols)


def test_inverted_line_fails():
    time, cols = record()
    cols["v(p1d)"] = SUPPLY - cols["v(p1d)"]
    with pytest.raises(wave.MeasureError):
        phases.figures(time, cols)


@pytest.mark.parametrize("smaller", ["rise", "fall"])
def test_worst_gaps_over_both_edges(smaller):
    # either edge of CLK can give the smaller gap
    if smaller == "rise":
        timing = {"p2": ((6.5, 1.0), (1.0, 1.0)), "p2b": ((6.5, 1.0), (1.0, 1.0))}
        expected = (2.75, 4.375)
    else:
        timing = {line: ((7.0, edge), off) for line, ((_, edge), off) in TIMING.items() if line.startswith("p1")}
        expected = (3.375, 4.75)
    figures = phases.figures(*record(timing=timing))
    assert figures["gap_ns"] == pytest.approx(expected[0], abs=2e-3)
    assert figures["gap_max_ns"] == pytest.approx(expected[1], abs=2e-3)


@pytest.mark.parametrize("cycle", [2, 3])
def test_smallest_gap_in_any_cycle(cycle):
    changes = {(line, cycle, "on"): (5.0 - 0.5, 1.2 if line in ("p1d", "p1db") else 1.0)
               for line in ("p1", "p1b", "p1d", "p1db")}
    figures = phases.figures(*record(changes=changes))
    assert figures["gap_ns"] == pytest.approx(2.25, abs=2e-3)
    assert figures["overlap_margin_ns"] == pytest.approx(NOMINAL["overlap_margin_ns"] - 0.5, abs=2e-3)


@pytest.mark.parametrize("late", ["p2", "dp"])
def test_last_leaving_line_sets_the_gap(late):
    # P2 or the select leaves last after the rise
    if late == "p2":
        changes = {("p2", 1, "off"): (3.0, 1.0)}
    else:
        changes = {("dp", 1, "off"): (2.5, 1.4)}
    figures = phases.figures(*record(changes=changes))
    leave_mid = 3.625 if late == "p2" else 3.375
    assert figures["gap_ns"] == pytest.approx(5.625 - leave_mid, abs=2e-3)


@pytest.mark.parametrize("first", ["p1", "p1b"])
def test_first_entering_line_sets_the_margin(first):
    timing = {"p1": ((5.0, 1.0), (1.0, 1.0)), "p1b": ((5.0, 1.0), (1.0, 1.0))}
    timing[first] = ((4.5, 1.0), (1.0, 1.0))
    figures = phases.figures(*record(timing=timing))
    assert figures["overlap_margin_ns"] == pytest.approx(NOMINAL["overlap_margin_ns"] - 0.5, abs=2e-3)
    assert figures["gap_ns"] == pytest.approx(2.25, abs=2e-3)


@pytest.mark.parametrize("line", ["p1", "dnb"])
def test_fastest_edge_on_either_phase(line):
    (on, off) = TIMING[line]
    figures = phases.figures(*record(timing={line: ((on[0], 0.7), off)}))
    assert figures["edge_min_ns"] == pytest.approx(0.7, abs=2e-3)


@pytest.mark.parametrize("first", ["dp", "dpb"])
def test_p2_lead_takes_the_first_select_line(first):
    changes = {(first, 0, "off"): (1.5, 1.4)}
    figures = phases.figures(*record(changes=changes))
    assert figures["p2_lead_ns"] == pytest.approx(0.75, abs=2e-3)


@pytest.mark.parametrize("cycle", [2, 3])
def test_dac_delay_takes_the_earliest_select(cycle):
    select = "dp" if cycle in (0, 1, 4, 5) else "dn"
    changes = {(select, cycle, "on"): (7.0, 1.4), (select + "b", cycle, "on"): (7.0, 1.4)}
    figures = phases.figures(*record(changes=changes))
    assert figures["dac_delay_ns"] == pytest.approx(6.25, abs=2e-3)
    # Y changes after the fall of cycle 2 only, of these two
    assert figures["y_lead_ns"] == pytest.approx(4.775 if cycle == 2 else 6.775, abs=2e-3)


def test_late_y_gives_negative_lead():
    changes = {("dn", 2, "on"): (2.0, 1.4), ("dnb", 2, "on"): (2.0, 1.4)}
    figures = phases.figures(*record(changes=changes))
    assert figures["y_lead_ns"] == pytest.approx(-0.225, abs=2e-3)


def test_current_scales():
    figures = phases.figures(*record(current=2 * CURRENT))
    assert figures["clkgen_ua"] == pytest.approx(16.0, rel=1e-6)


def test_sinking_current_fails():
    with pytest.raises(wave.MeasureError):
        phases.figures(*record(current=-CURRENT))


def test_short_record_fails():
    with pytest.raises(wave.MeasureError):
        phases.figures(*record(cycles=4))


def test_both_selects_moving_fails():
    time, cols = record()
    cols["v(dn)"] = cols["v(dp)"].copy()
    cols["v(dnb)"] = cols["v(dpb)"].copy()
    with pytest.raises(wave.MeasureError):
        phases.figures(time, cols)


def test_unpaired_select_fails():
    time, cols = record()
    cols["v(dpb)"], cols["v(dnb)"] = cols["v(dnb)"].copy(), cols["v(dpb)"].copy()
    with pytest.raises(wave.MeasureError):
        phases.figures(time, cols)


def test_steady_y_fails():
    time, cols = record(y_pattern=(1,))
    with pytest.raises(wave.MeasureError):
        phases.figures(time, cols)


def test_script_reads_a_record(tmp_path, tests_dir):
    path = write(tmp_path / "clkgen.txt", *record())
    result = subprocess.run([sys.executable, "scripts/clock_phases.py", "--file", str(path)],
                            capture_output=True, text=True, cwd=tests_dir.parent)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(printed["gap_ns"]) == pytest.approx(2.75, abs=2e-3)
    assert float(printed["clkgen_ua"]) == pytest.approx(8.0, rel=1e-6)


def test_missing_record_fails(tmp_path, tests_dir):
    result = subprocess.run([sys.executable, "scripts/clock_phases.py", "--file", str(tmp_path / "none.txt")],
                            capture_output=True, text=True, cwd=tests_dir.parent)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_truncated_record_fails(tmp_path):
    path = write(tmp_path / "clkgen.txt", *record())
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = " ".join(lines[len(lines) // 2].split()[:5])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(wave.MeasureError):
        wave.read_wrdata(path, phases.COLUMNS)


def test_record_cut_short_fails(tmp_path):
    path = write(tmp_path / "clkgen.txt", *record())
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    time, cols = wave.read_wrdata(path, phases.COLUMNS)
    with pytest.raises(wave.MeasureError):
        phases.figures(time, cols)


def test_missing_column_fails(tmp_path):
    time, cols = record()
    del cols["v(p1db)"]
    path = write(tmp_path / "clkgen.txt", time, cols)
    with pytest.raises(wave.MeasureError):
        wave.read_wrdata(path, phases.COLUMNS)


def test_garbled_case_fails(tests_dir):
    with pytest.raises(wave.MeasureError):
        wave.read_wrdata(tests_dir / "cases" / "garbled_wrdata.txt", phases.COLUMNS)
