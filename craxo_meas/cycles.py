"""Cycle measurements of the whole-macro benches"""

import numpy as np

from .motional import MeasurementError

FULL_SWING = 0.1


def crossings(time, signal, level, rising):
    """Interpolated times at which the signal crosses a level in one direction."""
    shifted = np.asarray(signal, dtype=float) - level
    if rising:
        index = np.nonzero((shifted[:-1] < 0) & (shifted[1:] >= 0))[0]
    else:
        index = np.nonzero((shifted[:-1] >= 0) & (shifted[1:] < 0))[0]
    fraction = -shifted[index] / (shifted[index + 1] - shifted[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def crystal_cycles(time, xin, xout):
    """Cycle boundaries at the rising zero crossings of XIN less XOUT."""
    difference = np.asarray(xin) - np.asarray(xout)
    edges = crossings(time, difference - np.mean(difference), 0.0, rising=True)
    if len(edges) < 3:
        raise MeasurementError("fewer than two whole crystal cycles")
    return edges


def logic_edges(time, voltage, supply):
    """Rising and falling mid-supply crossings, and the count of phases short of full swing.

    A phase between two crossings is short when it does not come within a tenth
    of the supply of its rail.
    """
    if supply <= 0:
        raise MeasurementError("supply must be positive")
    voltage = np.asarray(voltage, dtype=float)
    rises = crossings(time, voltage, supply / 2, rising=True)
    falls = crossings(time, voltage, supply / 2, rising=False)
    marks = np.concatenate([rises, falls])
    high = np.concatenate([np.ones(len(rises), bool), np.zeros(len(falls), bool)])
    order = np.argsort(marks)
    marks, high = marks[order], high[order]
    short = 0
    for start, stop, is_high in zip(marks[:-1], marks[1:], high[:-1]):
        window = (time > start) & (time < stop)
        if not np.any(window):
            short += 1
            continue
        if is_high:
            short += voltage[window].max() < (1 - FULL_SWING) * supply
        else:
            short += voltage[window].min() > FULL_SWING * supply
    return rises, falls, int(short)


def duty_cycles(rises, falls):
    """High time over period, in percent, for each cycle from one rise to the next."""
    duties = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if len(inside) != 1:
            continue
        duties.append(100 * (inside[0] - start) / (stop - start))
    return np.array(duties)


def count_per_cycle(edges, marks):
    """How many marks fall within each crystal cycle."""
    return np.array([np.count_nonzero((marks >= a) & (marks < b)) for a, b in zip(edges[:-1], edges[1:])])


def extremes(time, voltage, edges):
    """Times of the maximum and minimum of each cycle, from a sine fitted over it."""
    maxima, minima = [], []
    for start, stop in zip(edges[:-1], edges[1:]):
        grid = np.linspace(start, stop, 256, endpoint=False)
        sample = np.interp(grid, time, voltage)
        omega = 2 * np.pi / (stop - start)
        phase = omega * (grid - start)
        basis = np.column_stack([np.ones_like(grid), np.cos(phase), np.sin(phase)])
        (_, cosine, sine), *_ = np.linalg.lstsq(basis, sample, rcond=None)
        peak = np.arctan2(sine, cosine) % (2 * np.pi)
        maxima.append(start + peak / omega)
        minima.append(start + ((peak + np.pi) % (2 * np.pi)) / omega)
    return np.array(maxima), np.array(minima)


def pulse_centres(starts, stops):
    """Centre of each pulse, pairing every start with the next stop."""
    centres = []
    for start in starts:
        later = stops[stops > start]
        if len(later):
            centres.append(0.5 * (start + later[0]))
    return np.array(centres)


def pulse_offsets(edges, centres, targets):
    """Per cycle: the number of pulses and the offset of the one nearest its target, over the period."""
    counts = count_per_cycle(edges, centres)
    offsets = np.full(len(edges) - 1, np.nan)
    for k, (start, stop) in enumerate(zip(edges[:-1], edges[1:])):
        inside = centres[(centres >= start) & (centres < stop)]
        if len(inside):
            nearest = inside[np.argmin(np.abs(inside - targets[k]))]
            offsets[k] = (nearest - targets[k]) / (stop - start)
    return counts, offsets


def frame_mean(time, values, start, stop):
    """Mean of a waveform over a window, by the trapezoidal rule."""
    if stop <= start or start < time[0] or stop > time[-1]:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    grid = np.linspace(start, stop, 20001)
    return float(np.trapezoid(np.interp(grid, time, values), grid) / (stop - start))
