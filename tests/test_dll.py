"""Tests of the DLL measurements"""

import numpy as np
import pytest

from craxo_meas import dll

PERIOD = 1 / 32768
CELL = PERIOD / 32
VDD = 1.2
LOW, HIGH = 0.25 * VDD, 0.75 * VDD
FE_DELAY = 0.5e-6


def square(time, rises, width, low=LOW, high=HIGH, edge=60e-9):
    """Trapezoid pulses of the given width starting at each rise time."""
    wave = np.full_like(time, low)
    for start in rises:
        up = np.clip((time - start) / edge, 0, 1)
        down = np.clip((time - start - width) / edge, 0, 1)
        wave += (high - low) * (up - down)
    return wave


def delays_for(edges, lock, droop_cells):
    """Line delays that sit 3 cells short until lock, then drift by droop_cells over the held edges."""
    delays = np.full(len(edges), PERIOD)
    delays[2:2 + lock] = PERIOD - 3 * CELL
    delays[:2] = 0.2 * PERIOD
    held = np.arange(30)
    delays[22:52] = PERIOD + droop_cells * CELL * held / 29
    return delays


def write_bench(path, lock=5, droop=0.5, pn_pct=-1.0, pp_pct=2.0, power_nw=2.0, start_na=0.0, held_na=0.0,
                running_na=0.0, garble=False):
    """A wrdata file that the bench could have written, with known answers."""
    time = np.arange(0, 53.5 * PERIOD, 20e-9)
    edges = 1e-6 + PERIOD * np.arange(53)
    delays = delays_for(edges, lock, droop)
    fe = square(time, edges, PERIOD / 2, 0.0, VDD)
    tap = square(time, edges + delays, PERIOD / 2)
    width = 2 * CELL
    n_centre = edges - FE_DELAY + PERIOD / 4 + pn_pct / 100 * PERIOD
    p_centre = edges - FE_DELAY + 0.75 * PERIOD + pp_pct / 100 * PERIOD
    ngate = square(time, n_centre - width / 2, width, 0.0, VDD)
    pgate = VDD - square(time, p_centre - width / 2, width, 0.0, VDD)
    # Split the power between the pulse generator's sources and the line's
    current = power_nw * 1e-9 / (HIGH - LOW)
    iddm = np.full_like(time, -0.25 * current)
    issm = np.full_like(time, 0.25 * current)
    iddm_line = np.full_like(time, -0.75 * current)
    issm_line = np.full_like(time, 0.75 * current)
    hold = np.full_like(time, 0.5)
    vddh = np.full_like(time, VDD)
    line = np.where(time < edges[2], start_na, np.where(time < edges[22], running_na, held_na)) * 1e-9
    iddm_line -= line
    issm_line += line
    columns = [vddh, fe, tap, ngate, pgate, iddm, issm, hold, iddm_line, issm_line]
    data = np.column_stack([x for column in columns for x in (time, column)])
    if garble:
        data = data[:, :-2]
    np.savetxt(path, data)
    return path


@pytest.fixture
def bench(tmp_path):
    return write_bench(tmp_path / "dll.txt")


def test_known_figures(bench):
    print("measuring a synthetic bench with known answers")
    figures = dll.measure(bench)
    assert figures["lock_cycles"] == 5
    assert figures["droop_cells"] == pytest.approx(0.5, abs=0.02)
    assert figures["pn_offset_pct"] == pytest.approx(-1.0, abs=0.02)
    assert figures["pp_offset_pct"] == pytest.approx(2.0, abs=0.02)
    assert figures["dll_nw"] == pytest.approx(2.0, rel=0.01)
    assert figures["hold_v"] == pytest.approx(0.5)
    assert figures["dll_start_na"] == pytest.approx(0.75 * 2.0 / (HIGH - LOW), rel=0.01)


def test_power_counts_both_pairs(tmp_path):
    print("adding the line's own current to the power")
    figures = dll.measure(write_bench(tmp_path / "dll.txt", start_na=400.0, held_na=5.0, running_na=21.0))
    line_na = 0.75 * 2.0 / (HIGH - LOW)
    locked_na = (30 * 5.0 + 2 * 21.0) / 32
    assert figures["dll_start_na"] == pytest.approx(400.0 + line_na, rel=0.01)
    assert figures["dll_locked_na"] == pytest.approx(locked_na + line_na, rel=0.01)
    assert figures["dll_nw"] == pytest.approx(2.0 + locked_na * (HIGH - LOW), rel=0.01)


@pytest.mark.parametrize("start, held, running", [(30.0, 4.0, 9.0), (2.0, 60.0, 100.0)])
def test_line_currents_follow_their_windows(tmp_path, start, held, running):
    print(f"checking line currents of {start}, {held} and {running} nA")
    figures = dll.measure(write_bench(tmp_path / "dll.txt", power_nw=0.0, start_na=start, held_na=held,
                                      running_na=running))
    assert figures["dll_start_na"] == pytest.approx(start, rel=0.01)
    assert figures["dll_locked_na"] == pytest.approx((30 * held + 2 * running) / 32, rel=0.01)


def test_line_current_keeps_its_sign():
    print("averaging a current that the line returns")
    time = np.linspace(0, 10e-6, 101)
    current = np.where(time < 5e-6, -3e-9, 1e-9)
    assert dll.average_current(time, current, 0, 4e-6) == pytest.approx(-3e-9)
    assert dll.average_current(time, current, 0, 10e-6) == pytest.approx(-1e-9, rel=0.05)


@pytest.mark.parametrize("lock, droop", [(3, -0.8), (10, 0.9)])
def test_lock_and_droop_follow(tmp_path, lock, droop):
    print(f"checking lock {lock} and droop {droop}")
    figures = dll.measure(write_bench(tmp_path / "dll.txt", lock=lock, droop=droop))
    assert figures["lock_cycles"] == lock
    assert figures["droop_cells"] == pytest.approx(droop, abs=0.03)


def test_offset_sign_and_scale(tmp_path):
    print("checking the sign and scale of the pulse offsets")
    figures = dll.measure(write_bench(tmp_path / "dll.txt", pn_pct=1.5, pp_pct=-3.0, power_nw=4.0))
    assert figures["pn_offset_pct"] == pytest.approx(1.5, abs=0.02)
    assert figures["pp_offset_pct"] == pytest.approx(-3.0, abs=0.02)
    assert figures["dll_nw"] == pytest.approx(4.0, rel=0.01)


def test_worst_offset_keeps_sign_in_both_orders():
    print("picking the worst offset from unequal values in both orders")
    edges = np.array([0.0, PERIOD, 2 * PERIOD])
    periods = np.full(3, PERIOD)
    target = edges - FE_DELAY + PERIOD / 4
    for shifts in ([0.01, -0.02, 0.005], [-0.02, 0.01, 0.005], [0.005, 0.01, 0.02]):
        centres = target + np.array(shifts) * PERIOD
        worst = max(shifts, key=abs)
        assert dll.worst_offset_pct(centres, edges, periods, 0.25, FE_DELAY) == pytest.approx(100 * worst)


def test_swapped_pulse_polarity_moves_the_centre():
    print("reading an active-high pulse as active low")
    time = np.arange(0, 2 * PERIOD, 10e-9)
    pulse = square(time, [10e-6], 2e-6, 0.0, VDD)
    right = dll.pulse_centres(time, pulse, VDD / 2, True, [0.0])[0]
    wrong = dll.pulse_centres(time, pulse, VDD / 2, False, [0.0])
    assert right == pytest.approx(11e-6, abs=50e-9)
    assert np.isnan(wrong[0]) or abs(wrong[0] - right) > 5e-6


def test_ripple_gives_one_edge():
    print("counting edges of a slow edge with ripple")
    time = np.linspace(0, 4e-6, 4001)
    ramp = LOW + (HIGH - LOW) * np.clip((time - 1e-6) / 2e-6, 0, 1)
    ramp += 0.02 * np.sin(2 * np.pi * time / 50e-9)
    edges = dll.crossings(time, ramp, VDD / 2, rising=True)
    assert len(edges) == 1
    assert edges[0] == pytest.approx(2e-6, abs=0.1e-6)


def test_delay_beyond_a_period_pairs_in_order():
    print("pairing tap edges that lag by more than a period")
    fe = PERIOD * np.arange(5)
    tap = fe + 1.2 * PERIOD
    assert dll.line_delays(fe, tap) == pytest.approx(np.full(5, 1.2 * PERIOD))


def test_droop_beyond_a_cell_breaks_lock(tmp_path):
    print("checking that a held delay leaving the band counts as unlocked")
    figures = dll.measure(write_bench(tmp_path / "dll.txt", lock=4, droop=1.6))
    assert figures["lock_cycles"] > 40
    assert figures["droop_cells"] == pytest.approx(1.6, abs=0.03)


def test_no_lock_reports_every_cycle():
    print("checking a line that never settles")
    delays = np.full(40, 0.5 * PERIOD)
    periods = np.full(40, PERIOD)
    assert dll.lock_cycles(delays, periods, 2, 40) == 38


def test_garbled_file_fails(tmp_path):
    print("reading a file with a column missing")
    with pytest.raises(dll.MeasurementError):
        dll.measure(write_bench(tmp_path / "dll.txt", garble=True))


def test_missing_file_fails(tmp_path):
    print("reading a file that does not exist")
    with pytest.raises(dll.MeasurementError):
        dll.measure(tmp_path / "absent.txt")


def test_short_run_fails(tmp_path):
    print("reading a run that stops before the held cycles end")
    path = write_bench(tmp_path / "dll.txt")
    data = np.loadtxt(path)
    np.savetxt(path, data[: len(data) // 2])
    with pytest.raises(dll.MeasurementError):
        dll.measure(path)
