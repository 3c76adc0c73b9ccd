"""The gain and loop-margin measurement of ota1_ac, run on a two-pole amplifier of known loop."""

import cmath
import math
import re

import pytest

import kit
from kit import ROOT

# The bench reads the sign of a loop from its real part at 3 MHz, so the loop must lag by
# less than 90 degrees there: a low DC gain with its first pole at 300 kHz.
NOMINAL = {"a0": 100.0, "f1": 300e3, "f2": 50e6, "acm": 300.0, "fcm": 50e3}

# phase-2 network of int1 at tt: cap_cmim units of 12.86 um (1.5 fF/um2 and 40 aF/um),
# about 35 fF of switch and wire capacitance on each summing node, the 300 kohm holds,
# about 450 ohm of DAC gate, phase-2 switch and reference source in series with Cs1,
# and on each output the series Ci1 and Cs1, the 150 fF sense and about 24 fF of wire
UNIT = 12.86**2 * 1.5e-15 + 4 * 12.86 * 40e-18
CS1 = 4 * UNIT
CI1 = 8 * UNIT
CSUM = 35e-15
RHOLD = 300e3
RSERIES = 450.0
ROUT = 100.0
CLOAD = CI1 * (CS1 + CSUM) / (CI1 + CS1 + CSUM) + 174e-15
CSENSE = 300e-15
CCMS = 2e-15


def differential_loop(f, a0, f1, f2, **_):
    """Loop gain of the phase-2 loop, broken at the ota1 inputs."""
    w = 2 * math.pi * f
    beta = CI1 / (CI1 + CSUM + CS1 / (1 + 1j * w * RSERIES * CS1) + 1 / (1j * w * RHOLD))
    return a0 * beta / ((1 + 1j * f / f1) * (1 + 1j * f / f2) * (1 + 1j * w * ROUT * CLOAD))


def common_mode_loop(f, acm, fcm, **_):
    """Loop gain of the common-mode loop, broken at the CMFB pins, with the held CMS."""
    w = 2 * math.pi * f
    sense = 1j * w * RHOLD * CSENSE / (1 + 1j * w * RHOLD * (CSENSE + CCMS))
    return acm * sense / ((1 + 1j * f / fcm) * (1 + 1j * w * ROUT * CLOAD))


def margin(loop, params):
    """Phase margin in degrees at the unity-gain crossing above 3 MHz."""
    low, high = 3e6, 1e9
    if abs(loop(low, **params)) < 1:
        raise ValueError("no crossing above 3 MHz")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop(middle, **params)) > 1:
            low = middle
        else:
            high = middle
    return 180 + math.degrees(cmath.phase(loop(low, **params)))


def run_deck(folder, params, inverted=False):
    """Run ota1_ac at tt with the test amplifier in place of ota1; return its figures and log."""
    amplifier = (ROOT / "tests" / "cases" / "two_pole_ota1.spice").read_text()
    if inverted:
        amplifier = amplifier.replace("(v(INP) - v(INN))", "(v(INN) - v(INP))")
    header = "".join(f".param {name}={value}\n" for name, value in params.items())
    (folder / "ota1.spice").write_text(header + amplifier)
    cells = [ROOT / "cells" / f"{name}.spice" for name in ["bias", "clkgen", "ota2", "comparator"]]
    body = (ROOT / "benches" / "ota1_ac.sp").read_text().splitlines()[1:]
    return kit.run_deck(folder, "ota1_ac on a two-pole test amplifier", [*cells, folder / "ota1.spice"], body)


def settled_outputs(folder):
    """Output voltages at the end of the clocked transient, from the rig's node file."""
    values = {}
    for line in (folder / "held.ic").read_text().splitlines():
        match = re.match(r"\.ic v\((outp|outn)\) = (\S+)", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values["outp"], values["outn"]


def test_known_gain_and_margins(tmp_path):
    figures, log = run_deck(tmp_path, NOMINAL)
    assert "dc_gain_db" in figures, log[-3000:]
    print(f"gain {figures['dc_gain_db']:.3f} dB, margins {figures['phase_margin_deg']:.2f} "
          f"and {figures['cm_phase_margin_deg']:.2f} deg", flush=True)
    assert figures["dc_gain_db"] == pytest.approx(20 * math.log10(NOMINAL["a0"]), abs=0.05)
    assert figures["phase_margin_deg"] == pytest.approx(margin(differential_loop, NOMINAL), abs=2.0)
    assert figures["cm_phase_margin_deg"] == pytest.approx(margin(common_mode_loop, NOMINAL), abs=3.0)


# Listed miss: since int1 lost its estimated wire loads to the drawn layout, the
# rig's first operating point with this amplifier fails gmin stepping, source
# stepping and the transient fallback, so the deck gives no figures.
@pytest.mark.xfail(reason="the rig's first operating point fails with a0 = 200 (design notes, Known answer of the loop-margin measurement)", strict=False)
def test_twice_the_gain_reads_6_db_more_and_less_margin(tmp_path):
    params = dict(NOMINAL, a0=2 * NOMINAL["a0"])
    figures, log = run_deck(tmp_path, params)
    assert "dc_gain_db" in figures, log[-3000:]
    assert figures["dc_gain_db"] == pytest.approx(20 * math.log10(params["a0"]), abs=0.05)
    expected = margin(differential_loop, params)
    assert expected < margin(differential_loop, NOMINAL) - 10
    assert figures["phase_margin_deg"] == pytest.approx(expected, abs=2.0)


def test_inverted_amplifier_latches_and_gives_no_figures(tmp_path):
    figures, log = run_deck(tmp_path, NOMINAL, inverted=True)
    outp, outn = settled_outputs(tmp_path)
    # positive feedback drives the outputs to the amplifier's bound, where it has no gain
    assert abs(outp - outn) > 0.5, log[-3000:]
    assert "phase_margin_deg: no unity-gain crossing above 3 MHz" in log
    assert "dc_gain_db" not in figures
    assert "phase_margin_deg" not in figures
