"""Measurements of the model bench"""

import math
import re

import numpy as np

from .motional import MeasurementError

RM = 30e3
LM = 10.2e3
CM = 2.3129e-15
QUARTER = 0.25


def printed_values(text, names):
    """Values of lines 'name = number', each name printed exactly once and finite."""
    found = {}
    for name in names:
        matches = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
        if len(matches) != 1:
            raise MeasurementError(f"the log holds {len(matches)} lines '{name} = value'")
        try:
            value = float(matches[0])
        except ValueError:
            raise MeasurementError(f"{name} is {matches[0]!r}, not a number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is {value}")
        found[name] = value
    return found


def crossings(time, signal, level, rising, hysteresis):
    """Interpolated times at which the signal crosses the level in one direction.

    A crossing counts once the signal has gone the hysteresis beyond the level
    on both sides, so ringing within that band gives one crossing, the last
    one before the signal leaves the band.
    """
    if hysteresis <= 0:
        raise MeasurementError("the hysteresis must be positive")
    sign = 1.0 if rising else -1.0
    value = sign * (np.asarray(signal, dtype=float) - level)
    found = []
    armed = False
    last = None
    for k in range(len(value) - 1):
        if value[k] < -hysteresis:
            armed = True
        if armed and value[k] < 0 <= value[k + 1]:
            fraction = -value[k] / (value[k + 1] - value[k])
            last = time[k] + fraction * (time[k + 1] - time[k])
        if armed and last is not None and value[k + 1] > hysteresis:
            found.append(last)
            armed = False
            last = None
    return np.array(found)


def window_mean(time, values, start, stop):
    """Mean of a waveform between two times, by the trapezoidal rule."""
    if stop <= start or start < time[0] or stop > time[-1]:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    grid = np.linspace(start, stop, 20001)
    return float(np.trapezoid(np.interp(grid, time, values), grid) / (stop - start))


def loaded_rails(time, wave, ladder_period):
    """Mean rail levels over the last ladder cycle, and the low span's drift from the cycle before."""
    stop = time[-1]
    if stop < 2 * ladder_period:
        raise MeasurementError("the ladder run holds fewer than two ladder cycles")
    last = {name: window_mean(time, wave[name], stop - ladder_period, stop) for name in wave}
    span = np.asarray(wave["vddl"]) - np.asarray(wave["vssl"])
    earlier = window_mean(time, span, stop - 2 * ladder_period, stop - ladder_period)
    last["span"] = last["vddl"] - last["vssl"]
    last["span_drift"] = last["span"] - earlier
    return last


def pulse_edges(time, signal, level, active_high, swing):
    """Starts and ends of pulses at a level, with a tenth of the swing as hysteresis."""
    starts = crossings(time, signal, level, active_high, 0.1 * swing)
    ends = crossings(time, signal, level, not active_high, 0.1 * swing)
    return starts, ends


def pulses_after(starts, ends, marks, within):
    """Centre and width of the first whole pulse that starts within a time after each mark."""
    centres, widths = [], []
    for mark in marks:
        begun = starts[(starts > mark) & (starts < mark + within)]
        if len(begun) != 1:
            raise MeasurementError(f"{len(begun)} pulses start within {within:.3g} s after {mark:.6g} s")
        ended = ends[ends > begun[0]]
        if len(ended) == 0:
            raise MeasurementError(f"the pulse that starts at {begun[0]:.6g} s never ends")
        centres.append(0.5 * (begun[0] + ended[0]))
        widths.append(ended[0] - begun[0])
    return np.array(centres), np.array(widths)


def locked_pulses(time, wave, vdd, period, frontend_delay, judged):
    """Pulse widths and centres of the locked delay line, over its last judged cycles.

    Centres are given in periods from the XOUT extreme that each pulse serves.
    The XIN rising crossing leads the FE edge by the front-end delay, XOUT's
    minimum comes a quarter period after it and its maximum three quarters.
    """
    level = vdd / 2
    fe_edges = crossings(time, wave["fe"], level, True, 0.05 * vdd)
    tap_edges = crossings(time, wave["tap32"], level, True, 0.05 * vdd)
    if len(fe_edges) < judged + 2 or len(tap_edges) < 1:
        raise MeasurementError(f"{len(fe_edges)} FE and {len(tap_edges)} tap edges, too few to judge {judged} cycles")

    # Take the last FE edges whose P pulse ends inside the run
    marks = fe_edges[fe_edges < time[-1] - period][-judged:]
    if len(marks) < judged:
        raise MeasurementError("the run ends before the judged cycles")

    # Judge lock by how far tap 32 rises from the next FE rising edge
    following = np.array([fe_edges[fe_edges > mark][0] for mark in marks])
    lock_error = np.array([tap_edges[np.argmin(np.abs(tap_edges - edge))] - edge for edge in following]) / (period / 32)

    result = {"lock_error_cells": float(lock_error[np.argmax(np.abs(lock_error))])}
    targets = {"n": QUARTER, "p": 1 - QUARTER}
    for name, column, active_high, swing in (("n", "ngate", True, vdd), ("p", "pgate", False, vdd),
                                             ("pn", "pn", True, vdd / 2), ("pp", "pp", True, vdd / 2)):
        starts, ends = pulse_edges(time, wave[column], level, active_high, swing)
        centres, widths = pulses_after(starts, ends, marks, period)
        target = marks - frontend_delay + targets[name[-1]] * period
        result[f"width_{name}"] = float(np.mean(widths))
        result[f"phase_{name}"] = float(np.mean((centres - target) / period))
    return result


def injected_energy(time, voltage, cm=CM, rm=RM, lm=LM):
    """Energy delivered into the motional arm per cycle, from the voltage across Cm.

    Each whole cycle of the voltage gives the current amplitude omega Cm V.
    The energy is the loss in Rm from the middle of the first cycle to the
    middle of the last, plus the change in the energy held in Lm between them.
    The capacitor voltage is used because it is smooth, where a source's
    current can carry single-point spikes at switch edges.
    """
    if cm <= 0 or rm <= 0 or lm <= 0:
        raise MeasurementError("Cm, Rm and Lm must be positive")
    voltage = np.asarray(voltage, dtype=float)
    voltage = voltage - np.mean(voltage)
    peak = np.max(np.abs(voltage))
    if not peak > 0:
        raise MeasurementError("no motional swing")
    edges = crossings(time, voltage, 0.0, True, 0.2 * peak)
    if len(edges) < 3:
        raise MeasurementError("fewer than two whole cycles of motional swing")
    periods = np.diff(edges)
    currents = []
    for start, stop in zip(edges[:-1], edges[1:]):
        grid = np.linspace(start, stop, 2001)
        rms = math.sqrt(np.trapezoid(np.interp(grid, time, voltage) ** 2, grid) / (stop - start))
        currents.append(2 * math.pi / (stop - start) * cm * math.sqrt(2) * rms)
    currents = np.array(currents)
    weights = np.ones(len(currents))
    weights[[0, -1]] = 0.5
    loss = rm * np.sum(weights * currents ** 2 * periods / 2)
    stored = 0.5 * lm * (currents[-1] ** 2 - currents[0] ** 2)
    cycles = len(currents) - 1
    return {
        "energy": (loss + stored) / cycles,
        "loss": loss / cycles,
        "cycles": cycles,
        "period": float(np.mean(periods)),
        "amplitude": float(np.mean(currents)),
    }


def extremes_offsets(time, xout, centres, period, maximum):
    """Mean offset of pulse centres from the XOUT extreme that each serves, in periods.

    The extreme comes from a sine fitted to XOUT within 0.4 of a period of the
    pulse, leaving out 0.1 of a period on each side of it, with a step at the
    pulse for the charge that the switch moved.
    """
    offsets = []
    omega = 2 * math.pi / period
    for centre in centres:
        if centre - 0.4 * period < time[0] or centre + 0.4 * period > time[-1]:
            continue
        window = (np.abs(time - centre) < 0.4 * period) & (np.abs(time - centre) > 0.1 * period)
        if np.count_nonzero(window) < 20:
            raise MeasurementError("too few XOUT samples around a pulse")
        shifted = time[window] - centre
        basis = np.column_stack([np.ones_like(shifted), shifted > 0, np.cos(omega * shifted), np.sin(omega * shifted)])
        (_, _, cosine, sine), *_ = np.linalg.lstsq(basis, np.asarray(xout)[window], rcond=None)
        peak = math.atan2(sine, cosine) / omega
        extreme = peak if maximum else peak - math.copysign(period / 2, peak)
        offsets.append(-extreme / period)
    if not offsets:
        raise MeasurementError("no switch pulse lies inside the run")
    return float(np.mean(offsets))


def gate_centres(time, gate, vdd, active_high):
    """Centres of the whole switch pulses on a gate that swings VSS to VDDH."""
    starts, ends = pulse_edges(time, gate, vdd / 2, active_high, vdd)
    return np.array([0.5 * (start + ends[ends > start][0]) for start in starts if np.any(ends > start)])


def swing_between_pulses(time, voltage, centres, period):
    """Mean peak-to-peak swing of the sine fitted between each pair of neighbouring pulses.

    Each window keeps 8 % of a period clear of both pulses, so the steps that
    the switches make do not enter the fit.
    """
    centres = np.sort(np.asarray(centres))
    omega = 2 * math.pi / period
    swings = []
    for first, second in zip(centres[:-1], centres[1:]):
        if not 0.3 * period < second - first < 0.7 * period:
            raise MeasurementError(f"pulses {first:.6g} s and {second:.6g} s are not half a period apart")
        window = (time > first + 0.08 * period) & (time < second - 0.08 * period)
        if np.count_nonzero(window) < 20:
            raise MeasurementError("too few samples between two pulses")
        basis = np.column_stack([np.ones(np.count_nonzero(window)), np.cos(omega * time[window]),
                                 np.sin(omega * time[window])])
        (_, cosine, sine), *_ = np.linalg.lstsq(basis, np.asarray(voltage)[window], rcond=None)
        swings.append(2 * math.hypot(cosine, sine))
    if not swings:
        raise MeasurementError("fewer than two switch pulses")
    return float(np.mean(swings))


def error_pct(model, transistors):
    """Size of the model's error against the transistors, in percent of the latter."""
    if not transistors > 0:
        raise MeasurementError(f"the transistors injected {transistors:.4g} J a cycle, so no agreement can be judged")
    return 100 * abs(model - transistors) / transistors
