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
