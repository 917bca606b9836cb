"""Figures of the whole-macro benches"""

import numpy as np

from . import cycles, motional
from .motional import MeasurementError

RM = 30e3
LM = 10.2e3
FRAME = 32
PULSE_LIMIT = 1 / 32

# Vectors in the order that the bench's wrdata line writes them
COLUMNS = ["xin", "xout", "clk", "clk_valid", "pgate", "ngate", "motional",
           "vddh_current", "vddd_current", "vddl", "vssl", "vddm", "vssm"]


def read(path):
    time, values = motional.load(path, len(COLUMNS))
    return time, dict(zip(COLUMNS, values))


def power_window(edges):
    """The last two whole 32-cycle frames of the run."""
    if len(edges) < 2 * FRAME + 1:
        raise MeasurementError(f"{len(edges) - 1} whole cycles, two frames need {2 * FRAME}")
    return edges[-2 * FRAME - 1], edges[-1]


def farthest(offsets):
    """The offset farthest from zero, with its sign, or NaN where no cycle has one."""
    found = offsets[np.isfinite(offsets)]
    if not len(found):
        return float("nan")
    return float(found[np.argmax(np.abs(found))])


def figures(time, wave, supply):
    """Every figure of a steady run, from its waveforms."""
    edges = cycles.crystal_cycles(time, wave["xin"], wave["xout"])
    maxima, minima = cycles.extremes(time, wave["xout"], edges)

    # Switch pulses: the P gate falls to VSS, the N gate rises to VDDH
    p_rises, p_falls, p_short = cycles.logic_edges(time, wave["pgate"], supply)
    n_rises, n_falls, n_short = cycles.logic_edges(time, wave["ngate"], supply)
    p_counts, p_offsets = cycles.pulse_offsets(edges, cycles.pulse_centres(p_falls, p_rises), maxima)
    n_counts, n_offsets = cycles.pulse_offsets(edges, cycles.pulse_centres(n_rises, n_falls), minima)

    # Clock edges against crystal cycles
    clk_rises, clk_falls, clk_short = cycles.logic_edges(time, wave["clk"], supply)
    clk_counts = cycles.count_per_cycle(edges, clk_rises)

    bad = (p_counts != 1) | (n_counts != 1) | (clk_counts != 1)
    bad |= ~(np.abs(p_offsets) <= PULSE_LIMIT) | ~(np.abs(n_offsets) <= PULSE_LIMIT)
    errors = int(np.count_nonzero(bad)) + p_short + n_short + clk_short

    start, stop = power_window(edges)
    duties = cycles.duty_cycles(clk_rises, clk_falls)
    return {
        "cycle_errors": errors,
        "macro_nw": -1e9 * supply * cycles.frame_mean(time, wave["vddh_current"], start, stop),
        "cosim_buffers_nw": -1e9 * supply * cycles.frame_mean(time, wave["vddd_current"], start, stop),
        "surplus_pct": motional.surplus_pct(time, wave["motional"], RM, LM),
        "swing_mvpp": motional.swing_mvpp(time[time >= start], wave["xout"][time >= start]),
        "pp_offset_pct": 100 * farthest(p_offsets),
        "pn_offset_pct": 100 * farthest(n_offsets),
        "duty_low_pct": float(duties.min()) if len(duties) else float("nan"),
        "duty_high_pct": float(duties.max()) if len(duties) else float("nan"),
        "low_span_mv": 1e3 * cycles.frame_mean(time, wave["vddl"] - wave["vssl"], start, stop),
        "medium_span_mv": 1e3 * cycles.frame_mean(time, wave["vddm"] - wave["vssm"], start, stop),
    }

