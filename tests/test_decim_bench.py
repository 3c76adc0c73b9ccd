import os
import pathlib
import shutil
import subprocess
import sys

import pytest

import decim_bench

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "decim_bench.py"
RTL = ROOT / "rtl" / "sinc3_decim.sv"


def run_script(folder, *options):
    for tool in ["iverilog", "vvp"]:
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} not found")
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(SCRIPT), str(folder), *options],
                            capture_output=True, text=True, env=env)
    print(result.stdout + result.stderr)
    return result


def figures(stdout):
    return {name: decim_bench.read_count(stdout, name)
            for name in ["failures", "unknown_outputs"] if f"{name} =" in stdout}


def planted(tmp_path, old, new):
    """A copy of the decimator with one line changed."""
    text = RTL.read_text()
    assert text.count(old) == 1
    copy = tmp_path / "sinc3_decim.sv"
    copy.write_text(text.replace(old, new))
    return copy


def test_known_counts():
    assert decim_bench.read_count("words\nfailures = 0\n", "failures") == 0
    assert decim_bench.read_count("x\nunknown_outputs = 23\nend\n", "unknown_outputs") == 23


def test_garbled_counts_fail():
    for text in ["failures = x", "failures = 1.5", "failures = -1", "failures = 3 of 5", "failures ="]:
        with pytest.raises(decim_bench.BenchError):
            decim_bench.read_count(text, "failures")


def test_missing_and_repeated_counts_fail():
    with pytest.raises(decim_bench.BenchError):
        decim_bench.read_count("unknown_outputs = 0\n", "failures")
    with pytest.raises(decim_bench.BenchError):
        decim_bench.read_count("failures = 0\nfailures = 0\n", "failures")


def test_decimator_passes(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode == 0
    assert figures(result.stdout) == {"failures": 0, "unknown_outputs": 0}


def test_off_centre_word_is_caught(tmp_path):
    # every word one code high
    rtl = planted(tmp_path, "assign word = comb3 - MID_SCALE;", "assign word = comb3 - MID_SCALE + 22'd1;")
    result = run_script(tmp_path, "--rtl", str(rtl))
    assert result.returncode == 0
    assert figures(result.stdout)["failures"] > 0


def test_late_strobe_is_caught(tmp_path):
    rtl = planted(tmp_path, "STROBE_PHASE = 7'd1", "STROBE_PHASE = 7'd2")
    result = run_script(tmp_path, "--rtl", str(rtl))
    assert figures(result.stdout)["failures"] > 0


def test_unreset_phase_gives_unknown_outputs(tmp_path):
    rtl = planted(tmp_path, "if (rst) phase <= '0;", "if (1'b0) phase <= '0;")
    result = run_script(tmp_path, "--rtl", str(rtl))
    assert figures(result.stdout)["unknown_outputs"] > 0


def test_comb_delay_fault_is_caught(tmp_path):
    (tmp_path / "rtl").mkdir()
    shutil.copy(RTL, tmp_path / "rtl")
    patch = ROOT / "tests" / "faults" / "comb_delay.patch"
    subprocess.run(["patch", "-s", "-p1", "-i", str(patch)], cwd=tmp_path, check=True)
    result = run_script(tmp_path, "--rtl", str(tmp_path / "rtl" / "sinc3_decim.sv"))
    assert result.returncode == 0
    assert figures(result.stdout)["failures"] > 0


def test_compile_error_gives_no_figure(tmp_path):
    rtl = planted(tmp_path, "endmodule", "endmodul")
    result = run_script(tmp_path, "--rtl", str(rtl))
    assert result.returncode != 0
    assert "failures =" not in result.stdout
    assert "unknown_outputs =" not in result.stdout


def test_missing_model_gives_no_bench_figure(tmp_path):
    result = run_script(tmp_path, "--model", str(tmp_path / "none.sv"))
    assert result.returncode != 0
    assert "failures =" not in result.stdout
    assert figures(result.stdout) == {"unknown_outputs": 0}


def test_no_work_folder_fails():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=env)
    assert result.returncode != 0
    assert "=" not in result.stdout
