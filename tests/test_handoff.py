"""Tests of the handoff measurements on synthetic waveforms"""

import numpy as np
import pytest

from craxo_meas import handoff
from craxo_meas.motional import MeasurementError

PERIOD = 30.5e-6
SUPPLY = 1.2
RELEASE = 1e-6
STEPS = 400


def square(time, highs, supply=SUPPLY):
    """A logic waveform high over each (start, stop) pair, with 1 ns edges."""
    edge = 1e-9
    out = np.zeros_like(time)
    for start, stop in highs:
        rise = np.clip((time - start) / edge, 0, 1)
        fall = np.clip((time - stop) / edge, 0, 1)
        out = np.maximum(out, supply * (rise - fall))
    return out


def run(cycles=70, duty=None, valid=(50.5, 66.6), medium=43.0, centre_mv=0.0, clk_extra=(), clk_skip=()):
    duty = duty or {}
    time = np.linspace(0, cycles * PERIOD, cycles * STEPS + 1)
    phase = 2 * np.pi * time / PERIOD
    wave = {
        "xin": 0.6 + 0.05 * np.cos(phase),
        "xout": 0.6 - 0.05 * np.cos(phase),
        "vddm": 0.9 + centre_mv * 1e-3 + 0 * time,
        "vssm": 0.3 + centre_mv * 1e-3 + 0 * time,
        "pgate": 0 * time, "ngate": 0 * time, "startup_en": 0 * time, "fe": 0 * time,
    }
    start, stop = valid[0] * PERIOD, valid[1] * PERIOD
    highs = []
    for k in range(cycles):
        rise = (k + 0.75) * PERIOD
        if k in clk_skip or not (start <= rise <= stop):
            continue
        highs.append((rise, min(rise + duty.get(k, 0.5) * PERIOD, stop)))
    highs += [((k + 0.3) * PERIOD, (k + 0.35) * PERIOD) for k in clk_extra]
    wave["clk"] = square(time, highs)
    wave["clk_valid"] = square(time, [(start, stop)])
    wave["medium"] = square(time, [(RELEASE + medium * PERIOD, 1)])
    wave["drive_en"] = square(time, [(RELEASE + (medium + 8) * PERIOD, 1)])
    return time, wave


def test_clean_run():
    time, wave = run()
    result = handoff.figures(time, wave, SUPPLY, RELEASE)
    assert result["edge_errors"] == 0
    assert result["duty_low_pct"] == pytest.approx(50, abs=0.2)
    assert result["duty_high_pct"] == pytest.approx(50, abs=0.2)
    assert result["first_edge_cycles"] == pytest.approx(3.0, abs=0.01)
    assert result["handoff_cycles"] == pytest.approx(51.0, abs=0.01)


def test_duty_extremes_in_both_orders():
    for duty in ({55: 0.44, 60: 0.57}, {55: 0.57, 60: 0.44}):
        time, wave = run(duty=duty)
        result = handoff.figures(time, wave, SUPPLY, RELEASE)
        assert result["duty_low_pct"] == pytest.approx(44, abs=0.2)
        assert result["duty_high_pct"] == pytest.approx(57, abs=0.2)


def test_short_last_high_phase_counts_in_the_duty():
    # The last high phase is cut to a fifth of a period by CLK_VALID falling
    time, wave = run(valid=(50.5, 65.95))
    result = handoff.figures(time, wave, SUPPLY, RELEASE)
    assert result["duty_low_pct"] == pytest.approx(20, abs=0.5)


def test_extra_and_missing_edges():
    time, wave = run(clk_extra=(57,))
    assert handoff.figures(time, wave, SUPPLY, RELEASE)["edge_errors"] == 1
    time, wave = run(clk_skip=(58, 61))
    assert handoff.figures(time, wave, SUPPLY, RELEASE)["edge_errors"] == 2


def test_clock_after_the_stop_and_no_stop():
    time, wave = run(clk_extra=(68,))
    assert handoff.figures(time, wave, SUPPLY, RELEASE)["edge_errors"] == 1
    time, wave = run(valid=(50.5, 80))
    assert handoff.figures(time, wave, SUPPLY, RELEASE)["edge_errors"] == 1


def test_rail_centre_sign_and_size():
    for offset in (6.0, -9.0):
        time, wave = run(centre_mv=offset)
        assert handoff.figures(time, wave, SUPPLY, RELEASE)["rail_centre_mv"] == pytest.approx(offset, abs=1e-6)


def test_late_first_edge():
    time, wave = run(medium=55.5)
    assert handoff.figures(time, wave, SUPPLY, RELEASE)["first_edge_cycles"] == pytest.approx(15.5, abs=0.01)


def test_missing_signals_fail():
    time, wave = run()
    wave["medium"] = 0 * time
    with pytest.raises(MeasurementError):
        handoff.figures(time, wave, SUPPLY, RELEASE)
    time, wave = run()
    wave["clk_valid"] = 0 * time
    with pytest.raises(MeasurementError):
        handoff.figures(time, wave, SUPPLY, RELEASE)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "handoff.txt"
    path.write_text("0 1 2\nnot numbers\n")
    with pytest.raises(MeasurementError):
        handoff.read(path)
    with pytest.raises(MeasurementError):
        handoff.read(tmp_path / "missing.txt")
