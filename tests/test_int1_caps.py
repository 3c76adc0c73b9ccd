"""The capacitor-ratio measurement of int1_caps, run on the schematic of int1 with known units."""

import pytest

import kit
from kit import ROOT

UNIT_FF = 250.1  # a 12.86 um cap_cmim unit at tt, from its area and perimeter


def run(folder, edit=lambda text: text, drop_line=None):
    cell = edit((ROOT / "cells" / "int1.spice").read_text())
    (folder / "int1.spice").write_text(cell)
    body = (ROOT / "benches" / "int1_caps.sp").read_text().splitlines()[1:]
    body = [line.replace(".include cells/int1.spice", f".include {folder / 'int1.spice'}") for line in body]
    if drop_line:
        body = [line for line in body if not line.startswith(drop_line)]
    return kit.run_deck(folder, "int1_caps on the schematic", [], body)


def without(*names):
    return lambda text: "\n".join(line for line in text.splitlines() if line.split()[:1] not in [[name] for name in names])


def test_schematic_reads_half(tmp_path):
    figures, log = run(tmp_path)
    assert "ratio_p" in figures, log[-3000:]
    assert figures["ratio_p"] == pytest.approx(0.5, abs=0.002)
    assert figures["ratio_n"] == pytest.approx(0.5, abs=0.002)
    assert figures["cs1_p_ff"] == pytest.approx(4 * UNIT_FF, rel=0.02)
    assert figures["ci1_n_ff"] == pytest.approx(8 * UNIT_FF, rel=0.02)


def test_each_half_reads_its_own_units(tmp_path):
    # one Ci1 unit fewer in the P half and one Cs1 unit fewer in the N half
    figures, log = run(tmp_path, without("XCI1P8", "XCS1N4"))
    assert "ratio_p" in figures, log[-3000:]
    assert figures["ratio_p"] == pytest.approx(4 / 7, abs=0.003)
    assert figures["ratio_n"] == pytest.approx(3 / 8, abs=0.003)


def test_missing_summing_node_source_gives_no_figures(tmp_path):
    figures, _ = run(tmp_path, drop_line="Vsumn ")
    assert "ratio_p" not in figures and "ratio_n" not in figures
