"""Tests of the cycle measurements"""

import math

import numpy as np
import pytest

from craxo_meas import cycles, macro
from craxo_meas.motional import MeasurementError

FREQUENCY = 32768.0
PERIOD = 1 / FREQUENCY
SUPPLY = 1.2


def grid(count=10, points=2000):
    return np.linspace(0, count * PERIOD, count * points + 1)


def square(time, duty, delay=0.0, supply=SUPPLY, low=0.0):
    phase = ((time - delay) / PERIOD) % 1.0
    return np.where(phase < duty, supply, low)


def test_duty_of_square():
    print("duty of a 30 % square")
    time = grid()
    rises, falls, short = cycles.logic_edges(time, square(time, 0.3, PERIOD / 7), SUPPLY)
    duties = cycles.duty_cycles(rises, falls)
    assert short == 0
    assert duties == pytest.approx(30, abs=0.1)


def test_inverted_square_swaps_duty():
    time = grid()
    rises, falls, _ = cycles.logic_edges(time, SUPPLY - square(time, 0.3, PERIOD / 7), SUPPLY)
    assert cycles.duty_cycles(rises, falls) == pytest.approx(70, abs=0.1)


def test_short_swing_counted():
    time = grid(6)
    rises, falls, short = cycles.logic_edges(time, square(time, 0.5, PERIOD / 5, supply=0.9), SUPPLY)
    assert len(rises) == 6 and short > 0


def test_crystal_cycles_and_extremes():
    print("cycle edges and XOUT extremes of a sine pair")
    time = grid(8)
    xin = 0.6 + 0.08 * np.sin(2 * math.pi * FREQUENCY * time)
    xout = 0.6 - 0.08 * np.sin(2 * math.pi * FREQUENCY * time)
    edges = cycles.crystal_cycles(time, xin, xout)
    assert np.diff(edges) == pytest.approx(PERIOD, rel=1e-4)
    maxima, minima = cycles.extremes(time, xout, edges)
    # XOUT is lowest a quarter period after the rising crossing, highest three quarters after
    assert (minima - edges[:-1]) / PERIOD == pytest.approx(0.25, abs=1e-3)
    assert (maxima - edges[:-1]) / PERIOD == pytest.approx(0.75, abs=1e-3)


def test_pulse_offsets_sign_and_count():
    edges = np.arange(5) * PERIOD
    targets = edges[:-1] + 0.25 * PERIOD
    centres = np.array([targets[0] + 0.01 * PERIOD, targets[1] - 0.02 * PERIOD, targets[3], targets[3] + 0.3 * PERIOD])
    counts, offsets = cycles.pulse_offsets(edges, centres, targets)
    assert list(counts) == [1, 1, 0, 2]
    assert offsets[0] == pytest.approx(0.01) and offsets[1] == pytest.approx(-0.02)
    assert math.isnan(offsets[2]) and offsets[3] == pytest.approx(0)


def test_count_per_cycle():
    edges = np.array([0.0, 1.0, 2.0, 3.0])
    assert list(cycles.count_per_cycle(edges, np.array([0.5, 1.2, 1.7]))) == [1, 2, 0]


def test_frame_mean_of_ramp():
    time = np.linspace(0, 1, 101)
    assert cycles.frame_mean(time, 2 * time, 0.2, 0.6) == pytest.approx(0.8, rel=1e-6)
    with pytest.raises(MeasurementError):
        cycles.frame_mean(time, time, 0.5, 1.5)


def ideal_run(count=70, p_shift=0.0, drop=None):
    """Waveforms of an ideal steady run, with the P pulse moved or an N pulse dropped."""
    time = grid(count, 600)
    angle = 2 * math.pi * FREQUENCY * time
    wave = {
        "xin": 0.6 + 0.08 * np.sin(angle),
        "xout": 0.6 - 0.08 * np.sin(angle),
        "clk": square(time, 0.5, 0.02 * PERIOD),
        "clk_valid": np.full_like(time, SUPPLY),
        "pgate": SUPPLY - square(time, 1 / 16, (0.75 - 1 / 32 + p_shift) * PERIOD),
        "ngate": square(time, 1 / 16, (0.25 - 1 / 32) * PERIOD),
        "motional": 1e-6 * np.cos(angle),
        "vddh_current": np.full_like(time, -10e-9),
        "vddd_current": np.full_like(time, -5e-9),
        "vddl": np.full_like(time, 0.7),
        "vssl": np.full_like(time, 0.5),
        "vddm": np.full_like(time, 0.9),
        "vssm": np.full_like(time, 0.3),
    }
    if drop is not None:
        cycle = (time / PERIOD).astype(int)
        wave["ngate"] = np.where(cycle == drop, 0.0, wave["ngate"])
    return time, wave


def test_steady_figures_of_ideal_run():
    print("figures of an ideal steady run")
    results = macro.figures(*ideal_run(), SUPPLY)
    assert results["cycle_errors"] == 0
    assert results["macro_nw"] == pytest.approx(12, rel=1e-3)
    assert results["cosim_buffers_nw"] == pytest.approx(6, rel=1e-3)
    assert results["swing_mvpp"] == pytest.approx(160, abs=1)
    assert results["low_span_mv"] == pytest.approx(200, abs=0.1)
    assert results["pp_offset_pct"] < 0.5 and results["pn_offset_pct"] < 0.5


def test_misplaced_and_missing_pulses_counted():
    late = macro.figures(*ideal_run(p_shift=0.05), SUPPLY)
    assert late["cycle_errors"] > 60
    assert late["pp_offset_pct"] == pytest.approx(5, abs=0.3)
    missing = macro.figures(*ideal_run(drop=30), SUPPLY)
    assert missing["cycle_errors"] == 1


def test_farthest_offset_keeps_its_sign():
    assert macro.farthest(np.array([0.01, -0.03, 0.02])) == -0.03
    assert macro.farthest(np.array([-0.01, 0.03, -0.02])) == 0.03
    assert macro.farthest(np.array([np.nan, 0.02, np.nan])) == 0.02
    assert np.isnan(macro.farthest(np.array([np.nan, np.nan])))


def test_early_pulses_print_negative():
    early = macro.figures(*ideal_run(p_shift=-0.05), SUPPLY)
    assert early["pp_offset_pct"] == pytest.approx(-5, abs=0.3)


def test_run_too_short_fails():
    with pytest.raises(MeasurementError):
        macro.figures(*ideal_run(count=40), SUPPLY)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        macro.read(tmp_path / "absent.txt")


def test_garbled_file_fails(tmp_path):
    (tmp_path / "macro.txt").write_text("0 1 2 3\nnot a number\n")
    with pytest.raises(MeasurementError):
        macro.read(tmp_path / "macro.txt")


def write_run(path, time, wave):
    columns = []
    for name in macro.COLUMNS:
        columns += [time, wave[name]]
    np.savetxt(path, np.column_stack(columns))


def test_written_run_reads_back(tmp_path):
    write_run(tmp_path / "macro.txt", *ideal_run())
    time, wave = macro.read(tmp_path / "macro.txt")
    assert macro.figures(time, wave, SUPPLY)["macro_nw"] == pytest.approx(12, rel=1e-3)
