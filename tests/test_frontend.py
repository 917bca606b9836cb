"""Front-end bench figures on synthetic waveforms"""

import numpy as np
import pytest

from craxo_meas import frontend
from craxo_meas.motional import MeasurementError

PERIOD = frontend.PERIOD
SUPPLY = 1.2
ENABLE = 2e-6


def square(duties, start=ENABLE + 0.25 * PERIOD, points=400):
    """FE high for the given fraction of each period from start, low before."""
    time = np.linspace(0, start + len(duties) * PERIOD, points * (len(duties) + 1))
    fe = np.zeros_like(time)
    for index, duty in enumerate(duties):
        rise = start + index * PERIOD
        fe[(time >= rise) & (time < rise + duty * PERIOD)] = SUPPLY
    return time, fe


def enable(time):
    return np.where(time > ENABLE, SUPPLY, 0.0)


def test_settled_from_the_first_cycle():
    time, fe = square([0.5] * 20)
    assert frontend.start_cycles(time, fe, SUPPLY, ENABLE) == 1


def test_counts_unsettled_cycles():
    time, fe = square([0.2] * 6 + [0.5] * 14)
    # The seventh rise starts the settled run, 6.25 periods after enable
    assert frontend.start_cycles(time, fe, SUPPLY, ENABLE) == 7


def test_high_and_low_excursions_both_count():
    low_first, fe_low = square([0.3] * 5 + [0.5] * 15)
    high_first, fe_high = square([0.7] * 5 + [0.5] * 15)
    assert frontend.start_cycles(low_first, fe_low, SUPPLY, ENABLE) == 6
    assert frontend.start_cycles(high_first, fe_high, SUPPLY, ENABLE) == 6


def test_never_settling_gives_the_run_length():
    time, fe = square([0.5] * 10 + [0.3] * 10)
    assert frontend.start_cycles(time, fe, SUPPLY, ENABLE) >= 20


def test_qualifies_with_32_edges():
    time, fe = square([0.5] * 17)
    assert frontend.qualifies(time, fe, SUPPLY, ENABLE)


def test_missing_edge_breaks_the_count():
    time, fe = square([0.5] * 8 + [0.0] + [0.5] * 8)
    assert not frontend.qualifies(time, fe, SUPPLY, ENABLE)


def test_short_swing_does_not_qualify():
    time, fe = square([0.5] * 17)
    assert not frontend.qualifies(time, 0.3 + 0.6 * fe / SUPPLY, SUPPLY, ENABLE)


def test_qualification_takes_the_least_monotonic_swing():
    assert frontend.qualification({70: False, 85: True, 100: True}) == (85, 70)
    assert frontend.qualification({100: True, 85: True, 70: False}) == (85, 70)
    # A qualifying swing below a failing one does not count
    assert frontend.qualification({70: True, 85: False, 100: True}) == (100, 85)
    assert frontend.qualification({70: True, 85: True}) == (70, None)


def test_qualification_needs_a_qualifying_run():
    with pytest.raises(MeasurementError):
        frontend.qualification({70: False, 85: False})
    with pytest.raises(MeasurementError):
        frontend.qualification({})


def test_swing_from_the_last_periods():
    time = np.linspace(0, 10 * PERIOD, 5000)
    xin = 0.6 + 0.05 * np.sin(2 * np.pi * time / PERIOD)
    assert frontend.swing_mvpp(time, xin) == pytest.approx(100, rel=1e-3)


def write(path, time, columns):
    data = np.column_stack([value for column in columns for value in (time, column)])
    np.savetxt(path, data)


def test_measure_reads_a_bench_directory(tmp_path):
    time, fe = square([0.2] * 3 + [0.5] * 20)
    xin = 0.6 + 0.08 * np.sin(2 * np.pi * time / PERIOD)
    supply = np.full_like(time, SUPPLY)
    write(tmp_path / "start.txt", time, [fe, xin, enable(time), supply])
    for mvpp, duties in [(70, [0.5] * 5 + [0.0] + [0.5] * 5), (100, [0.5] * 20)]:
        t, wave = square(duties)
        write(tmp_path / f"qualify_{mvpp}", t,
              [wave, 0.6 + mvpp / 2000 * np.sin(2 * np.pi * t / PERIOD), enable(t), np.full_like(t, SUPPLY)])
    figures = frontend.measure(tmp_path)
    assert figures["start_cycles"] == 4
    assert figures["duty_pct"] == pytest.approx(50, abs=0.5)
    assert figures["qualify_mvpp"] == pytest.approx(100, rel=0.01)
    assert figures["qualify_below_mvpp"] == pytest.approx(70, rel=0.01)


def test_measure_fails_on_missing_or_garbled_files(tmp_path):
    with pytest.raises(MeasurementError):
        frontend.measure(tmp_path)
    (tmp_path / "start.txt").write_text("0 1 2\nnot numbers\n")
    with pytest.raises(MeasurementError):
        frontend.measure(tmp_path)


def write_cold(path, time, fe, xin_level=0.05):
    xin = np.full_like(time, xin_level)
    columns = [fe, xin, enable(time), np.full_like(time, SUPPLY)]
    data = np.column_stack([value for column in columns for value in (time, column)])
    np.savetxt(path / "cold.txt", data)


def test_cold_start_figures(tmp_path):
    time, fe = square([0.8] * 9 + [0.45] * 31)
    write_cold(tmp_path, time, fe, xin_level=0.046)
    figures = frontend.measure_cold(tmp_path)
    assert figures["start_cycles"] == 10
    assert figures["fe_rises"] == 40
    assert figures["duty_pct"] == pytest.approx(45, abs=0.5)
    assert figures["xin_enable_mv"] == pytest.approx(46, abs=0.1)


def test_cold_start_without_edges_fails_the_row(tmp_path):
    time = np.linspace(0, ENABLE + 40 * PERIOD, 8000)
    write_cold(tmp_path, time, np.zeros_like(time))
    figures = frontend.measure_cold(tmp_path)
    assert figures["start_cycles"] >= 40
    assert figures["fe_rises"] == 0
    assert "duty_pct" not in figures


def test_cold_start_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        frontend.measure_cold(tmp_path)
