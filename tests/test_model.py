"""Tests of the real-number model against its difference equations."""

import math
import os
import shutil
import subprocess

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [os.path.join(ROOT, "model", name) for name in ("sdm2_model.sv", "sdm2_run.sv")]


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is needed"
    path = tmp_path_factory.mktemp("model") / "sdm2_run.vvp"
    print("compiling the model", flush=True)
    subprocess.run(["iverilog", "-g2012", "-o", str(path), *SOURCES], check=True)
    return str(path)


def run(binary, folder, *arguments):
    result = subprocess.run(["vvp", "-n", binary, *arguments], cwd=folder, capture_output=True, text=True)
    return result.returncode == 0 and "FATAL" not in result.stdout, result.stdout


def lockstep(binary, folder, start, inputs, bits, parameters=None):
    with open(os.path.join(folder, "stimulus.txt"), "w") as handle:
        handle.write(f"start {start[0]} {start[1]}\n")
        for value, bit in zip(inputs, bits):
            handle.write(f"{value} {bit}\n")
    arguments = ["+mode=lockstep", "+stimulus=stimulus.txt", "+v1=v1.txt"]
    if parameters:
        with open(os.path.join(folder, "params.txt"), "w") as handle:
            handle.write(parameters)
        arguments.append("+model_params=params.txt")
    ok, output = run(binary, folder, *arguments)
    assert ok, output
    return np.loadtxt(os.path.join(folder, "v1.txt"))


def equations(start, inputs, bits, a=0.5, b=0.25, c=0.0, pole=1.0, weight=1.0):
    v1, v2 = start
    out = [v1]
    for value, bit in zip(inputs, bits):
        sign = 1.0 if bit else -1.0
        v1, v2 = pole * v1 + weight * (a * value - b * sign + c), v2
        out.append(v1)
    return np.array(out)


SEQUENCE = ([0.2, 0.2, -0.1, 0.3, -0.25, 0.0, 0.1, -0.2], [1, 0, 0, 1, 0, 1, 1, 0])


def test_lockstep_follows_the_equations(binary, tmp_path):
    model = lockstep(binary, tmp_path, (0.1, -0.05), *SEQUENCE)
    assert np.allclose(model, equations((0.1, -0.05), *SEQUENCE), atol=1e-9)


def test_lockstep_takes_the_dac_weight(binary, tmp_path):
    model = lockstep(binary, tmp_path, (0.0, 0.0), *SEQUENCE, parameters="dac_weight1 0.125\n")
    assert np.allclose(model, equations((0.0, 0.0), *SEQUENCE, b=0.125), atol=1e-9)
    assert not np.allclose(model, equations((0.0, 0.0), *SEQUENCE), atol=1e-3)


def test_lockstep_takes_the_offset_step(binary, tmp_path):
    model = lockstep(binary, tmp_path, (0.0, 0.0), *SEQUENCE, parameters="offset1 -0.002\n")
    assert np.allclose(model, equations((0.0, 0.0), *SEQUENCE, c=-0.002), atol=1e-9)


def test_finite_gain(binary, tmp_path):
    # a flat 40 dB gain: p = (1 + 1/A)/(1 + 1.5/A), g = 1/(1 + 1.5/A) with k = 0.5
    table = "".join(f"gain1 {volts:.2f} 40\n" for volts in np.arange(-1.0, 1.01, 0.25))
    model = lockstep(binary, tmp_path, (0.1, 0.0), *SEQUENCE, parameters=table)
    gain = 100.0
    pole = (1 + 1 / gain) / (1 + 1.5 / gain)
    weight = 1 / (1 + 1.5 / gain)
    assert np.allclose(model, equations((0.1, 0.0), *SEQUENCE, pole=pole, weight=weight), atol=1e-9)


def test_dc_input_gives_its_mean(binary, tmp_path):
    # +0.25 full scale: a sine of zero frequency is not possible, so a bin-0 record is used
    with open(tmp_path / "input.txt", "w") as handle:
        for cycle in range(4096):
            handle.write(f"0.125 {1 if cycle < 2 else 0}\n")
    ok, output = run(binary, tmp_path, "+mode=drive", "+input=input.txt", "+states=states.txt")
    assert ok, output
    states = np.loadtxt(tmp_path / "states.txt")
    mean = np.mean(2 * states[256:, 0] - 1)
    print(f"bitstream mean {mean:.4f}")
    assert mean == pytest.approx(0.25, abs=0.005)


def test_sine_mode_writes_its_record(binary, tmp_path):
    ok, output = run(binary, tmp_path, "+mode=sine", "+amplitude=0.25", "+bin=37", "+cycles=4096",
                     "+lead=16", "+bits=bits.txt", "+v1=v1.txt")
    assert ok, output
    bits = np.loadtxt(tmp_path / "bits.txt")
    v1 = np.loadtxt(tmp_path / "v1.txt")
    assert bits.size == 4096 and set(np.unique(bits)) <= {0, 1}
    assert 0.5 < np.abs(v1).max() < 0.8


@pytest.mark.parametrize("text", ["dac_weight1 abc\n", "loop_gain 3\n", "gain1 0.1\n",
                                  "gain1 0.2 40\ngain1 0.1 40\n"])
def test_garbled_parameters_fail(binary, tmp_path, text):
    (tmp_path / "params.txt").write_text(text)
    ok, _ = run(binary, tmp_path, "+model_params=params.txt", "+mode=sine", "+amplitude=0.25", "+bin=37",
                "+cycles=64", "+lead=0", "+bits=bits.txt")
    assert not ok


def test_missing_and_garbled_stimulus_fail(binary, tmp_path):
    ok, _ = run(binary, tmp_path, "+mode=lockstep", "+stimulus=none.txt", "+v1=v1.txt")
    assert not ok
    (tmp_path / "stimulus.txt").write_text("start 0 0\n0.1 1\n0.1 x\n")
    ok, _ = run(binary, tmp_path, "+mode=lockstep", "+stimulus=stimulus.txt", "+v1=v1.txt")
    assert not ok
    (tmp_path / "stimulus.txt").write_text("0.1 1\n")
    ok, _ = run(binary, tmp_path, "+mode=lockstep", "+stimulus=stimulus.txt", "+v1=v1.txt")
    assert not ok
