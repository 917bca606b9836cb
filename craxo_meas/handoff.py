"""Figures of the handoff bench"""

import numpy as np

from . import cycles, motional
from .motional import MeasurementError

# Cycles from the first counted fe edge to MEDIUM rising: 16 in START, 24 in SETTLE
EDGE_TO_MEDIUM = 40

# Vectors in the order that the bench's wrdata line writes them
COLUMNS = ["xin", "xout", "clk", "clk_valid", "fe", "medium", "drive_en", "vddm", "vssm",
           "pgate", "ngate", "startup_en"]


def read(path):
    time, values = motional.load(path, len(COLUMNS))
    return time, dict(zip(COLUMNS, values))


def first_rise(time, voltage, supply, what):
    rises = cycles.crossings(time, voltage, supply / 2, rising=True)
    if len(rises) == 0:
        raise MeasurementError(f"{what} never rose")
    return rises[0]


def clock_figures(time, wave, supply, edges):
    """Duty extremes and edge errors of CLK from CLK_VALID rising to the end of the run."""
    start = first_rise(time, wave["clk_valid"], supply, "CLK_VALID")
    valid_falls = cycles.crossings(time, wave["clk_valid"], supply / 2, rising=False)
    valid_falls = valid_falls[valid_falls > start]
    stop = valid_falls[0] if len(valid_falls) else time[-1]

    rises, falls, short = cycles.logic_edges(time, wave["clk"], supply)
    inside = (edges[:-1] >= start) & (edges[1:] <= stop)
    counts = cycles.count_per_cycle(edges, rises)[inside]
    errors = int(np.count_nonzero(counts != 1)) + short

    # CLK must stay low once CLK_VALID has fallen, and CLK_VALID must fall
    errors += int(np.count_nonzero(rises > stop + 1e-9))
    errors += 0 if len(valid_falls) else 1

    # Every high phase in the window, the last one included, counts towards the duty
    period = float(np.median(np.diff(edges)))
    window_rises = rises[(rises >= start) & (rises <= stop)]
    duties = list(cycles.duty_cycles(window_rises, falls))
    if len(window_rises):
        last_falls = falls[falls > window_rises[-1]]
        if len(last_falls):
            duties.append(100 * (last_falls[0] - window_rises[-1]) / period)
    if not duties:
        raise MeasurementError("CLK has no whole high phase while CLK_VALID is high")
    return min(duties), max(duties), errors


def figures(time, wave, supply, release):
    """Every figure of a handoff run, from its waveforms."""
    edges = cycles.crystal_cycles(time, wave["xin"], wave["xout"])
    period = float(np.median(np.diff(edges)))

    # Rail centre when the front end moves onto the medium pair
    move = first_rise(time, wave["medium"], supply, "MEDIUM")
    centre = 0.5 * (np.interp(move, time, wave["vddm"]) + np.interp(move, time, wave["vssm"]))

    duty_low, duty_high, errors = clock_figures(time, wave, supply, edges)
    return {
        "duty_low_pct": duty_low,
        "duty_high_pct": duty_high,
        "edge_errors": errors,
        "rail_centre_mv": 1e3 * (centre - supply / 2),
        "first_edge_cycles": (move - EDGE_TO_MEDIUM * period - release) / period,
        "handoff_cycles": (first_rise(time, wave["drive_en"], supply, "DRIVE_EN") - release) / period,
    }
