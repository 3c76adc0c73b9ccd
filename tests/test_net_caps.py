import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "net_caps.py"
CASE = ROOT / "tests" / "cases" / "fingers.spice"


def run(source, *nets):
    return subprocess.run([sys.executable, str(SCRIPT), str(source), *nets], capture_output=True, text=True)


def test_sums_both_ends_and_keeps_nets_apart(tmp_path):
    netlist = tmp_path / "net.spice"
    netlist.write_text(".subckt a X Y Z\nCw0 X Y 1.5e-15\nCw1 Z x 2.5f\n+\nCw2 Y Z 4e-15\nX0 X Y cap_cmim w=2u l=2u\n.ends a\n")
    result = run(netlist, "X", "Y")
    assert result.returncode == 0, result.stderr
    assert result.stdout.split("\n")[:2] == ["X = 4.00 fF", "Y = 5.50 fF"]
    result = run(netlist, "Y", "X")
    assert result.stdout.split("\n")[:2] == ["Y = 5.50 fF", "X = 4.00 fF"]


def test_known_case_file():
    result = run(CASE, "D1", "G")
    assert result.stdout.split("\n")[:2] == ["D1 = 0.15 fF", "G = 0.15 fF"]


def test_unknown_net_fails():
    result = run(CASE, "D1", "NOPE")
    assert result.returncode != 0 and "NOPE" in result.stderr


def test_garbled_capacitor_fails(tmp_path):
    netlist = tmp_path / "net.spice"
    netlist.write_text("Cw0 X Y\n")
    assert run(netlist, "X").returncode != 0
    netlist.write_text("Cw0 X Y 1..5f\n")
    assert run(netlist, "X").returncode != 0


def test_missing_file_fails(tmp_path):
    assert run(tmp_path / "none.spice", "X").returncode != 0
