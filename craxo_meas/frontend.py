"""Start-up and qualification figures of the front-end bench"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import cycles, motional
from .motional import MeasurementError

PERIOD = 1 / 32768
DUTY_LOW, DUTY_HIGH = 40.0, 60.0
QUALIFY_EDGES = 32
SETTLED_CYCLES = 8

# Vectors in the order that the bench's wrdata lines write them
COLUMNS = ["fe", "xin", "en", "vddh"]


def read(path):
    time, values = motional.load(path, len(COLUMNS), exact=True)
    return time, dict(zip(COLUMNS, values))


def enable_time(time, en, supply):
    rises = cycles.crossings(time, en, supply / 2, rising=True)
    if len(rises) != 1:
        raise MeasurementError(f"EN rises {len(rises)} times, the bench raises it once")
    return rises[0]


def start_cycles(time, fe, supply, enabled):
    """Crystal periods from enable until the FE duty cycle stays within 40 to 60%.

    The duty cycle is taken from each rise to the next. A run whose duty
    cycle never settles for the last eight cycles gives the run length, which
    fails the row.
    """
    rises, falls, _ = cycles.logic_edges(time, fe, supply)
    rises = rises[rises > enabled]
    run_cycles = (time[-1] - enabled) / PERIOD
    if len(rises) < SETTLED_CYCLES + 1:
        return math.ceil(run_cycles)
    duties = np.array([_duty(start, stop, falls) for start, stop in zip(rises[:-1], rises[1:])])
    inside = (duties >= DUTY_LOW) & (duties <= DUTY_HIGH)
    if not inside[-SETTLED_CYCLES:].all():
        return math.ceil(run_cycles)
    first = len(inside)
    while first > 0 and inside[first - 1]:
        first -= 1
    return math.ceil((rises[first] - enabled) / PERIOD)


def _duty(start, stop, falls):
    inside = falls[(falls > start) & (falls < stop)]
    if len(inside) != 1:
        return float("nan")
    return 100 * (inside[0] - start) / (stop - start)


def qualifies(time, fe, supply, enabled):
    """True when FE gives 32 consecutive full edges, each within 0.3 to 0.7 periods of the last."""
    voltage = np.asarray(fe, dtype=float)
    marks = np.sort(np.concatenate(cycles.logic_edges(time, voltage, supply)[:2]))
    marks = marks[marks > enabled]
    run = 0
    for previous, mark in zip(marks[:-1], marks[1:]):
        spacing = (mark - previous) / PERIOD
        window = (time > previous) & (time < mark)
        if np.any(window):
            high = np.interp(0.5 * (previous + mark), time, voltage) > supply / 2
            if high:
                full = voltage[window].max() >= (1 - cycles.FULL_SWING) * supply
            else:
                full = voltage[window].min() <= cycles.FULL_SWING * supply
        else:
            full = False
        run = run + 1 if 0.3 <= spacing <= 0.7 and full else 0
        if run + 1 >= QUALIFY_EDGES:
            return True
    return False


def swing_mvpp(time, xin):
    """XIN peak-to-peak over the last two periods of the run."""
    window = time >= time[-1] - 2 * PERIOD
    return 1e3 * float(np.ptp(np.asarray(xin)[window]))


def qualification(runs):
    """Least swing that qualifies, with every larger swing qualifying too.

    runs maps a swing in mVpp to whether it qualified. Returns the least
    qualifying swing and the largest failing one below it, or None for that
    when every swing qualified.
    """
    if not runs:
        raise MeasurementError("no qualification runs")
    swings = sorted(runs)
    if not runs[swings[-1]]:
        raise MeasurementError(f"no qualification up to {swings[-1]:.1f} mVpp")
    index = len(swings) - 1
    while index > 0 and runs[swings[index - 1]]:
        index -= 1
    below = swings[index - 1] if index > 0 else None
    return swings[index], below


def start_figures(path):
    """Start cycles of one start run, with its duty cycles, FE rises after enable and XIN at enable in mV."""
    time, wave = read(path)
    supply = float(wave["vddh"][0])
    enabled = enable_time(time, wave["en"], supply)
    figures = {"start_cycles": start_cycles(time, wave["fe"], supply, enabled)}
    rises, falls, _ = cycles.logic_edges(time, wave["fe"], supply)
    rises = rises[rises > enabled]
    xin_enable_mv = 1e3 * float(np.interp(enabled, time, wave["xin"]))
    return figures, cycles.duty_cycles(rises, falls), rises, xin_enable_mv


def measure(directory):
    directory = Path(directory)
    figures, duties, _, _ = start_figures(directory / "start.txt")
    if len(duties) == 0:
        raise MeasurementError("FE has no whole cycle at 160 mVpp")
    figures["duty_pct"] = float(duties[-1])

    runs = {}
    files = sorted(directory.glob("qualify_*"))
    if not files:
        raise MeasurementError(f"no qualify_* files in {directory}")
    for path in files:
        if not re.fullmatch(r"qualify_\d+", path.name):
            raise MeasurementError(f"unexpected file {path.name}")
        time, wave = read(path)
        supply = float(wave["vddh"][0])
        enabled = enable_time(time, wave["en"], supply)
        swing = swing_mvpp(time, wave["xin"])
        runs[swing] = qualifies(time, wave["fe"], supply, enabled)
        print(f"{path.name}: XIN {swing:.1f} mVpp, {'qualifies' if runs[swing] else 'does not qualify'}",
              file=sys.stderr)
    least, below = qualification(runs)
    figures["qualify_mvpp"] = least
    figures["qualify_below_mvpp"] = below if below is not None else 0.0
    return figures


def measure_cold(directory):
    """Figures of the cold start beside the start-up inverter."""
    figures, duties, rises, xin_enable_mv = start_figures(Path(directory) / "cold.txt")
    figures["xin_enable_mv"] = xin_enable_mv
    figures["fe_rises"] = len(rises)
    if len(duties):
        figures["duty_pct"] = float(duties[-1])
    return figures


def main(argv):
    arguments = argv[1:]
    cold = "--cold" in arguments
    arguments = [argument for argument in arguments if argument != "--cold"]
    if len(arguments) > 1:
        sys.exit("usage: python3 -m craxo_meas.frontend [--cold] [DIRECTORY]")
    directory = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", ".")
    if cold:
        motional.report("frontend_cold", measure_cold, directory)
    else:
        motional.report("frontend", measure, directory)


if __name__ == "__main__":
    main(sys.argv)
