"""Lock, droop, pulse position and power of the DLL with its pulse generator"""

import os
import sys

import numpy as np

from . import motional
from .motional import MeasurementError


COLUMNS = ("vddh", "fe", "tap32", "ngate", "pgate", "iddm", "issm", "hold", "iddm_line", "issm_line")
CELLS = 32
FRONTEND_DELAY = 0.5e-6


def load(path):
    """Read the bench's wrdata file into named columns."""
    time, values = motional.load(path, len(COLUMNS), rows=100, exact=True)
    return time, dict(zip(COLUMNS, values))


def crossings(time, signal, level, rising, hysteresis=0.1):
    """Interpolated times at which the signal crosses the level.

    A crossing counts only once the signal has gone beyond the level by the
    hysteresis on both sides, so ripple on a slow edge gives one edge.
    """
    sign = 1.0 if rising else -1.0
    value = sign * (np.asarray(signal) - level)
    edges = []
    armed = False
    last_below = None
    for k in range(len(value)):
        if value[k] < -hysteresis:
            armed = True
        elif armed and value[k] > hysteresis:
            edges.append(last_below)
            armed = False
        if armed and k + 1 < len(value) and value[k] < 0 <= value[k + 1]:
            fraction = -value[k] / (value[k + 1] - value[k])
            last_below = time[k] + fraction * (time[k + 1] - time[k])
    return np.array(edges)


def line_delays(fe_edges, tap_edges):
    """Delay of each FE rising edge through the line, pairing edges in order.

    The line passes every edge, so the k-th tap edge belongs to the k-th FE
    edge even when the delay exceeds a period.
    """
    if len(fe_edges) < 3:
        raise MeasurementError("fewer than three FE rising edges")
    if len(tap_edges) == 0 or tap_edges[0] < fe_edges[0]:
        raise MeasurementError("the last tap rises before the first FE edge")
    count = min(len(fe_edges), len(tap_edges))
    return np.asarray(tap_edges[:count]) - np.asarray(fe_edges[:count])


def lock_cycles(delays, periods, start, stop):
    """Cycles from edge start until the delay stays within one cell of the period.

    Edges start to stop-1 are judged. A line that never settles returns the
    number of judged edges plus one.
    """
    if stop > len(delays) or start >= stop:
        raise MeasurementError("the run ends before the judged cycles")
    inside = np.abs(delays[start:stop] - periods[start:stop]) < periods[start:stop] / CELLS
    outside = np.nonzero(~inside)[0]
    if len(outside) == 0:
        return 0
    return int(outside[-1]) + 1


def droop_cells(delays, periods, first, last):
    """Change of the line delay from edge first to edge last, in cells."""
    if last >= len(delays):
        raise MeasurementError("the run ends before the last held cycle")
    cell = np.mean(periods[first:last + 1]) / CELLS
    return (delays[last] - delays[first]) / cell


def pulse_centres(time, signal, level, active_high, starts):
    """Centre of the first pulse after each start time, or nan where none ends."""
    ons = crossings(time, signal, level, rising=active_high)
    offs = crossings(time, signal, level, rising=not active_high)
    centres = []
    for start in starts:
        on = ons[ons > start]
        if len(on) == 0:
            centres.append(np.nan)
            continue
        off = offs[offs > on[0]]
        centres.append(0.5 * (on[0] + off[0]) if len(off) else np.nan)
    return np.array(centres)


def worst_offset_pct(centres, fe_edges, periods, fraction, frontend_delay):
    """Signed offset of largest size from the XOUT extreme, in percent of the period.

    The extreme comes fraction of a period after the XIN rising crossing,
    which leads the FE edge by the front-end delay.
    """
    if np.any(np.isnan(centres)):
        raise MeasurementError("a cycle has no whole pulse")
    target = fe_edges - frontend_delay + fraction * periods
    offsets = 100 * (centres - target) / periods
    return float(offsets[np.argmax(np.abs(offsets))])


def average_power(time, voltage_high, current_high, voltage_low, current_low, start, stop):
    """Mean power delivered by a rail pair between two times.

    ngspice gives a source's current into its positive terminal, so power
    delivered is the negative product.
    """
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 10:
        raise MeasurementError("too few points in the power window")
    power = -(voltage_high * current_high + voltage_low * current_low)
    return float(np.trapezoid(power[window], time[window]) / (time[window][-1] - time[window][0]))


def average_current(time, current, start, stop):
    """Mean current between two times."""
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 10:
        raise MeasurementError("too few points in the current window")
    return float(np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0]))


def measure(path, pre_edges=2, run_edges=20, held_edges=30, frontend_delay=FRONTEND_DELAY):
    """Every figure of the bench from its wrdata file."""
    time, wave = load(path)
    vdd = float(np.median(wave["vddh"]))
    level = vdd / 2
    fe_edges = crossings(time, wave["fe"], level, rising=True)
    tap_edges = crossings(time, wave["tap32"], level, rising=True)
    delays = line_delays(fe_edges, tap_edges)
    periods = np.diff(fe_edges)
    run_end = pre_edges + run_edges
    held_end = run_end + held_edges
    if len(delays) < held_end or len(periods) < held_end:
        raise MeasurementError(f"{len(delays)} line delays, {held_end} needed")

    # Judge lock over the burst and the held cycles after it
    lock = lock_cycles(delays, periods, pre_edges, held_end)

    # Take droop over the held edges alone
    droop = droop_cells(delays, periods, run_end, held_end - 1)

    # Judge pulses from lock to the end
    first = pre_edges + lock
    if first >= held_end:
        first = run_end - 4
    edges = fe_edges[first:held_end]
    ngate = pulse_centres(time, wave["ngate"], level, True, edges)
    pgate = pulse_centres(time, wave["pgate"], level, False, edges)
    pn = worst_offset_pct(ngate, edges, periods[first:held_end], 0.25, frontend_delay)
    pp = worst_offset_pct(pgate, edges, periods[first:held_end], 0.75, frontend_delay)

    # Read the hold node where the burst ends
    hold = float(np.interp(fe_edges[run_end], time, wave["hold"]))

    # Weigh held and running cycles as in RUN, 2 running in every 32
    vddm, vssm = 0.75 * vdd, 0.25 * vdd
    iddm = wave["iddm"] + wave["iddm_line"]
    issm = wave["issm"] + wave["issm_line"]
    held_power = average_power(time, vddm, iddm, vssm, issm, fe_edges[run_end], fe_edges[held_end - 1])
    running = average_power(time, vddm, iddm, vssm, issm, fe_edges[run_end - 4], fe_edges[run_end])
    power = (30 * held_power + 2 * running) / 32

    # Take the line's own current from VDDM, precharged and locked
    # ngspice gives a source's current into its positive terminal, so the
    # current drawn is its negative.
    if pre_edges < 2:
        raise MeasurementError("no whole precharged cycle")
    line = -wave["iddm_line"]
    start_current = average_current(time, line, fe_edges[0], fe_edges[pre_edges - 1])
    held_current = average_current(time, line, fe_edges[run_end], fe_edges[held_end - 1])
    running_current = average_current(time, line, fe_edges[run_end - 4], fe_edges[run_end])
    locked_current = (30 * held_current + 2 * running_current) / 32
    return {
        "lock_cycles": lock,
        "droop_cells": droop,
        "pn_offset_pct": pn,
        "pp_offset_pct": pp,
        "dll_nw": 1e9 * power,
        "dll_held_nw": 1e9 * held_power,
        "dll_running_nw": 1e9 * running,
        "dll_start_na": 1e9 * start_current,
        "dll_locked_na": 1e9 * locked_current,
        "hold_v": hold,
        "cell_delay_us": 1e6 * float(np.mean(delays[run_end:held_end])) / CELLS,
    }


def main(argv):
    if len(argv) > 2:
        sys.exit("usage: python3 -m craxo_meas.dll [WRDATA_FILE]")
    path = argv[1] if len(argv) == 2 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "dll.txt")
    motional.report("dll", measure, path)


if __name__ == "__main__":
    main(sys.argv)
