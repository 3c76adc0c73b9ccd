import math

import numpy as np
import pytest

import settle
import waveform as wave

START = 100e-9
LONG = 600e-9


def step_response(tau=12.2e-9, step=0.5, tail=0.0, tail_tau=100e-9, long=LONG):
    time = np.arange(0, START + long + 100e-9, 0.05e-9)
    phase = np.where((time >= START) & (time < START + long), 1.2, 0.0)
    since = np.clip(time - START, 0, None)
    main = (step - tail) * (1 - np.exp(-since / tau))
    slow = tail * (1 - np.exp(-since / tail_tau))
    v1 = np.where(time >= START, main + slow, 0.0)
    return time, phase, v1


def test_single_pole_known_answer():
    time, phase, v1 = step_response()
    settle_time, step = settle.settle_time(time, phase, v1)
    assert step == pytest.approx(0.5, rel=1e-3)
    # within 0.1% of the value after 600 ns, which equals the final value here
    assert settle_time == pytest.approx(12.2e-9 * math.log(1000), rel=0.01)


def test_edge_kick_at_the_end_is_ignored():
    time, phase, v1 = step_response()
    kick = (time > START + LONG - 1e-9) & (time < START + LONG + 5e-9)
    settle_time, _ = settle.settle_time(time, phase, np.where(kick, v1 + 4e-3, v1))
    assert settle_time == pytest.approx(12.2e-9 * math.log(1000), rel=0.01)


def test_select_kick_before_the_phase_edge_is_ignored():
    time, phase, v1 = step_response()
    kick = (time > START + LONG - 3e-9) & (time < START + LONG + 5e-9)
    settle_time, _ = settle.settle_time(time, phase, np.where(kick, v1 - 3e-3, v1))
    assert settle_time == pytest.approx(12.2e-9 * math.log(1000), rel=0.01)


def test_slow_tail_is_not_hidden():
    # a 0.4% tail with 100 ns time constant reaches 0.1% only near 139 ns
    time, phase, v1 = step_response(tail=0.002, tail_tau=100e-9)
    settle_time, _ = settle.settle_time(time, phase, v1)
    assert settle_time == pytest.approx(139e-9, rel=0.03)


def test_twice_the_time_constant_doubles_the_time():
    time, phase, v1 = step_response(tau=24.4e-9)
    settle_time, _ = settle.settle_time(time, phase, v1)
    assert settle_time == pytest.approx(2 * 12.2e-9 * math.log(1000), rel=0.01)


def test_half_step_fails():
    time, phase, v1 = step_response(step=0.25)
    with pytest.raises(wave.MeasureError):
        settle.settle_time(time, phase, v1)


def test_inverted_step_fails():
    time, phase, v1 = step_response(step=-0.5)
    with pytest.raises(wave.MeasureError):
        settle.settle_time(time, phase, v1)


def test_short_phase_fails():
    time, phase, v1 = step_response(long=200e-9)
    with pytest.raises(wave.MeasureError):
        settle.settle_time(time, phase, v1)


def test_phase_swapped_fails():
    # the step lands while the phase-2 line is low
    time, phase, v1 = step_response()
    with pytest.raises(wave.MeasureError):
        settle.settle_time(time, 1.2 - phase, v1)


def test_missing_and_garbled_inputs_fail(tmp_path, tests_dir):
    with pytest.raises(SystemExit):
        wave.run(lambda argv: settle.main(["--file", str(tmp_path / "none.txt")]))
    with pytest.raises(SystemExit):
        wave.run(lambda argv: settle.main(["--file", str(tests_dir / "cases" / "text_in_wrdata.txt")]))


def kicked_gate(kick=0.1, tau=5e-9):
    time, phase, _ = step_response()
    since = np.clip(time - START, 0, None)
    gate = 0.3 + np.where(time >= START, kick * np.exp(-since / tau), 0.0)
    return time, phase, gate


def test_booster_recovery_known_answer():
    # a 100 mV kick decaying with 5 ns is back within 5 mV after 5 ns * ln(20)
    time, phase, gate = kicked_gate()
    assert settle.recovery_time(time, phase, gate) == pytest.approx(5e-9 * math.log(20), rel=0.01)


def test_booster_recovery_doubles_with_the_time_constant():
    time, phase, gate = kicked_gate(tau=10e-9)
    assert settle.recovery_time(time, phase, gate) == pytest.approx(10e-9 * math.log(20), rel=0.01)


def test_booster_recovery_of_a_downward_kick():
    time, phase, gate = kicked_gate(kick=-0.1)
    assert settle.recovery_time(time, phase, gate) == pytest.approx(5e-9 * math.log(20), rel=0.01)


def test_booster_that_never_moves_fails():
    time, phase, gate = kicked_gate(kick=0.002)
    with pytest.raises(wave.MeasureError):
        settle.recovery_time(time, phase, gate)


def write_record(path, columns):
    time, phase, v1 = step_response()
    _, _, fast = kicked_gate()
    _, _, slow = kicked_gate(tau=10e-9)
    values = {"v(p2)": phase, "v(outp)": 0.6 + v1 / 2, "v(outn)": 0.6 - v1 / 2,
              "v(gatenp)": fast, "v(gatenn)": slow, "v(gatepp)": fast, "v(gatepn)": fast}
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + columns) + "\n")
        for index in range(0, time.size, 4):
            handle.write(" ".join(f"{value:.9e}" for value in [time[index]] + [values[name][index] for name in columns]) + "\n")


def test_record_gives_the_slowest_booster(tmp_path, capsys):
    path = tmp_path / "int1_settle.txt"
    write_record(path, settle.COLUMNS + settle.GATES)
    settle.main(["--file", str(path)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["booster_recovery_ns"]) == pytest.approx(10 * math.log(20), rel=0.02)
    assert float(printed["settle_ns"]) == pytest.approx(12.2 * math.log(1000), rel=0.02)


def test_record_without_booster_columns_fails(tmp_path):
    path = tmp_path / "int1_settle.txt"
    write_record(path, settle.COLUMNS)
    with pytest.raises(SystemExit):
        wave.run(lambda argv: settle.main(["--file", str(path)]))


def test_record_with_a_half_step_prints_the_step_and_no_time(tmp_path, capsys):
    time, phase, v1 = step_response(step=0.25)
    path = tmp_path / "int1_settle.txt"
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + settle.COLUMNS + settle.GATES) + "\n")
        for index in range(0, time.size, 4):
            row = [time[index], phase[index], 0.6 + v1[index] / 2, 0.6 - v1[index] / 2] + [0.3] * 4
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    settle.main(["--file", str(path)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["step_mv"]) == pytest.approx(250, rel=0.01)
    assert "settle_ns" not in printed
    assert "booster_recovery_ns" not in printed
