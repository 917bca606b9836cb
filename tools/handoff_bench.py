#!/usr/bin/env python3
"""Handoff bench, run by signoff as a command bench at each corner and sample"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from craxo_meas import cycles, handoff  # noqa: E402
from craxo_meas.motional import MeasurementError  # noqa: E402

DECK = ROOT / "bench" / "handoff.sp"

# Bisection of the qualification swing, in volts peak to peak
BRACKET = (0.06, 0.16)
RESOLUTION = 0.0005
SHORT_CYCLES = 5
SETTLE_CYCLES = 2

# The handoff run starts this far below the qualification swing
BELOW = 0.998
RUN_CYCLES = 100


class BenchError(RuntimeError):
    pass


def timing(body):
    """Reset release and crystal period in seconds, as the deck sets them."""
    found = {}
    for name in ("pd_release", "period"):
        match = re.search(rf"\b{name}=([0-9.]+)u\b", body)
        if not match:
            raise BenchError(f"bench/handoff.sp sets no {name} in microseconds")
        found[name] = float(match.group(1)) * 1e-6
    return found["pd_release"], found["period"]


def deck(body, vpp, ncycles, header, netlist):
    """The bench deck with its swing and length set, after the corner's header and netlist."""
    text = body.replace("$ROOT", str(ROOT))
    for name, value in (("vpp", f"{vpp:.6g}"), ("ncycles", str(ncycles))):
        text, found = re.subn(rf"^\.param {name}=\S+$", f".param {name}={value}", text, flags=re.M)
        if found != 1:
            raise BenchError(f"bench/handoff.sp has {found} lines '.param {name}=...'")
    lines = text.splitlines()
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *lines[1:]]) + "\n"


def cost(log):
    """CPU seconds and accepted time points of a run, from the statistics that rusage prints."""
    found = []
    for label in ("Total analysis time (seconds)", "Accepted timepoints"):
        match = re.search(re.escape(label) + r" *= *([0-9.eE+-]+)", log)
        if not match:
            raise BenchError(f"the run log has no '{label}'")
        found.append(float(match.group(1)))
    return found[0], int(found[1])


def simulate(text, folder):
    """Run one deck in its own folder and return the path of its waveforms with its cost."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    stops = [line for line in log.splitlines() if re.search(r"too small|aborted|^Error", line)]
    if result.returncode != 0 or stops:
        raise BenchError(f"ngspice failed in {folder}: {stops[0] if stops else result.returncode}")
    return folder / "handoff.txt", cost(log)


def qualifies(time, fe, supply, edges, release, period):
    """True when FE gives one full rising and one full falling edge in every cycle after settling."""
    start = release + SETTLE_CYCLES * period
    window = time >= start
    rises, falls, short = cycles.logic_edges(time[window], fe[window], supply)
    inside = edges[:-1] >= start
    if not np.any(inside):
        raise MeasurementError("the run ends before FE has settled")
    rise_counts = cycles.count_per_cycle(edges, rises)[inside]
    fall_counts = cycles.count_per_cycle(edges, falls)[inside]
    return short == 0 and bool(np.all(rise_counts == 1)) and bool(np.all(fall_counts == 1))


def bisect(passes, low, high, resolution):
    """Least swing in [low, high] that passes, to a relative resolution, given that high passes."""
    if not passes(high):
        raise BenchError(f"FE does not qualify at {1e3 * high:.1f} mVpp")
    if passes(low):
        return low
    while (high - low) > resolution * high:
        middle = 0.5 * (low + high)
        if passes(middle):
            high = middle
        else:
            low = middle
    return high


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        work = Path(os.environ["SIGNOFF_DIR"])
        supply = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        sys.exit(f"handoff: signoff's environment is incomplete: {error}")
    try:
        body = DECK.read_text()
        release, period = timing(body)
    except (OSError, BenchError) as error:
        sys.exit(f"handoff: {error}")
    runs = []

    def passes(vpp):
        folder = work / f"short{len(runs):02d}"
        path, (seconds, points) = simulate(deck(body, vpp, SHORT_CYCLES, header, netlist), folder)
        time, wave = handoff.read(path)
        edges = cycles.crystal_cycles(time, wave["xin"], wave["xout"])
        result = qualifies(time, wave["fe"], supply, edges, release, period)
        runs.append((vpp, result, seconds))
        verdict = "qualifies" if result else "does not qualify"
        print(f"handoff: {1e3 * vpp:.3f} mVpp {verdict} ({points} points, {seconds:.0f} s)", file=sys.stderr)
        return result

    try:
        qualify = bisect(passes, *BRACKET, RESOLUTION)
        preset = BELOW * qualify
        print(f"handoff: running {RUN_CYCLES} cycles from {1e3 * preset:.3f} mVpp", file=sys.stderr)
        path, (seconds, points) = simulate(deck(body, preset, RUN_CYCLES, header, netlist), work / "handoff")
        print(f"handoff: {RUN_CYCLES} cycles took {points} points, {seconds:.0f} s", file=sys.stderr)
        time, wave = handoff.read(path)
        figures = handoff.figures(time, wave, supply, release)
    except (BenchError, MeasurementError, OSError) as error:
        sys.exit(f"handoff: {error}")
    print(f"qualify_mvpp = {1e3 * qualify:.5g}")
    print(f"preset_mvpp = {1e3 * preset:.5g}")
    print(f"short_runs = {len(runs)}")
    print(f"short_cpu_s = {sum(run[2] for run in runs):.4g}")
    print(f"run_cpu_s = {seconds:.4g}")
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    main()
