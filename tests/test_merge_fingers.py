import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "merge_fingers.py"
CASE = ROOT / "tests" / "cases" / "fingers.spice"


def run(source, tmp_path):
    out = tmp_path / "out.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(out)], capture_output=True, text=True)
    return result, out


def device(text, name):
    line = next(line for line in text.splitlines() if line.split()[:1] == [name])
    words = line.split()
    return words[1:5], dict(word.split("=") for word in words[6:])


def test_swapped_fingers_join_with_their_areas_on_the_right_side(tmp_path):
    result, out = run(CASE, tmp_path)
    assert result.returncode == 0, result.stderr
    assert "4 MOS fingers into 3 devices" in result.stdout
    nodes, values = device(out.read_text(), "X0")
    assert nodes == ["D1", "G", "S", "B"]
    assert values["w"] == "4u" and values["ng"] == "2" and values["l"] == "0.3u"
    # X1 is turned round: its source area lies on D1
    assert values["ad"] == "0.9p" and values["as"] == "0.3p"
    assert values["pd"] == "5u" and values["ps"] == "1.5u"


def test_other_drain_or_length_stays_apart(tmp_path):
    _, out = run(CASE, tmp_path)
    text = out.read_text()
    assert "X1 " not in text
    assert device(text, "X2")[1]["w"] == "2u"
    assert device(text, "X3")[1]["l"] == "0.5u"
    assert "X4 D1 G S B cap_cmim w=2u l=2u" in text
    assert "Cw0 D1 G 1.5e-16" in text


def test_garbled_parameter_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(CASE.read_text().replace("as=0.2p", "as"))
    result, out = run(bad, tmp_path)
    assert result.returncode != 0 and "unreadable parameter" in result.stderr
    assert not out.exists()


def test_garbled_number_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(CASE.read_text().replace("w=2u l=0.3u pre_layout=0\nX1", "w=2x2u l=0.3u pre_layout=0\nX1"))
    result, _ = run(bad, tmp_path)
    assert result.returncode != 0 and "not a number" in result.stderr


@pytest.mark.parametrize("text", ["", "* nothing\n", ".subckt pair A B\nCw0 A B 1f\n.ends pair\n"])
def test_empty_or_deviceless_netlist_fails(tmp_path, text):
    bad = tmp_path / "bad.spice"
    bad.write_text(text)
    result, _ = run(bad, tmp_path)
    assert result.returncode != 0


def test_missing_file_fails(tmp_path):
    result, _ = run(tmp_path / "none.spice", tmp_path)
    assert result.returncode != 0 and "merge_fingers" in result.stderr
