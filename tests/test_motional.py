"""Tests of the motional energy balance"""

import math

import numpy as np
import pytest

from craxo_meas import motional

RM = 30e3
LM = 10.2e3
FREQUENCY = 32768.0


def growing(surplus, cycles=100, amplitude=240e-9, phase=0.3):
    # A steady loss R I^2 / 2 balanced against a growth rate alpha gives
    # d(L I^2 / 2)/dt = L alpha I^2, so the surplus is 2 L alpha / R.
    alpha = surplus * RM / (2 * LM)
    time = np.linspace(0, cycles / FREQUENCY, cycles * 500 + 1)
    current = amplitude * np.exp(alpha * time) * np.sin(2 * math.pi * FREQUENCY * time + phase)
    return time, current


@pytest.mark.parametrize("surplus", [0.5, -0.3, 0.05])
def test_known_surplus(surplus):
    time, current = growing(surplus)
    measured = motional.surplus_pct(time, current, RM, LM)
    assert measured == pytest.approx(100 * surplus, abs=0.5)


def test_sign_and_order():
    up = motional.surplus_pct(*growing(0.4), RM, LM)
    down = motional.surplus_pct(*growing(-0.4), RM, LM)
    assert up > 30 and down < -30
    assert motional.surplus_pct(*growing(0.2), RM, LM) < up


def test_wrong_resistance_doubles():
    time, current = growing(0.5)
    assert motional.surplus_pct(time, current, RM / 2, LM) == pytest.approx(100, abs=1)


def test_swing_of_sine():
    time = np.linspace(0, 20 / FREQUENCY, 20 * 500 + 1)
    voltage = 0.6 + 0.08 * np.sin(2 * math.pi * FREQUENCY * time)
    assert motional.swing_mvpp(time, voltage) == pytest.approx(160, abs=0.5)


def test_flat_input_fails():
    time = np.linspace(0, 1e-3, 1000)
    with pytest.raises(motional.MeasurementError):
        motional.surplus_pct(time, np.zeros_like(time), RM, LM)


def test_missing_file_fails(tmp_path):
    with pytest.raises(motional.MeasurementError):
        motional.load(tmp_path / "absent.txt", 3)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("0 1 2\nnot numbers here\n")
    with pytest.raises(motional.MeasurementError):
        motional.load(path, 3)


def test_short_file_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("0 1e-9 0 0.6 0 0.6\n" * 3)
    with pytest.raises(motional.MeasurementError):
        motional.load(path, 3)


def test_bench_output(tmp_path):
    time, current = growing(0.2, cycles=20)
    xin = 0.6 + 0.08 * np.sin(2 * math.pi * FREQUENCY * time)
    columns = [time, current, time, xin, time, 1.2 - xin]
    path = tmp_path / "motional.txt"
    np.savetxt(path, np.column_stack(columns))
    loaded_time, (loaded_current, _, loaded_xout) = motional.load(path, 3)
    assert motional.surplus_pct(loaded_time, loaded_current, RM, LM) == pytest.approx(20, abs=1)
    assert motional.swing_mvpp(loaded_time, loaded_xout) == pytest.approx(160, abs=0.5)
