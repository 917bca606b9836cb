#!/usr/bin/env python3
"""Whole-macro bench, run by signoff as a command bench at each corner"""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from craxo_meas import macro, spice  # noqa: E402
from craxo_meas.motional import MeasurementError  # noqa: E402

SEQUENCER_DECK = ROOT / "bench" / "sequencer_power.sp"
SEQUENCER_CORNER = "typical"
CYCLES = re.compile(r"^\.param ncycles=(\d+)$", re.M)


def deck_cycles(text, name):
    found = CYCLES.findall(text)
    if len(found) != 1:
        raise spice.SpiceError(f"{name} has {len(found)} lines '.param ncycles=N'")
    return int(found[0])


def sequencer_power(work, header, netlist, supply):
    """VDDD power of the sequencer's gate netlist over two frames in RUN."""
    text = spice.compose(SEQUENCER_DECK.read_text(), header, netlist, name=SEQUENCER_DECK.name)
    log, seconds = spice.run(text, Path(work) / "sequencer", "macro")
    found = re.findall(r"^sequencer_a\s*=\s*(\S+)", log, re.M)
    if len(found) != 1:
        raise MeasurementError("the sequencer run printed no single sequencer_a")
    return -1e9 * supply * float(found[0]), seconds


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", help="the macro deck, such as bench/steady.sp")
    parser.add_argument("--cycles", type=int, help="run this many cycles instead of the deck's own count, "
                        "and print only the run's cost")
    parser.add_argument("--sequencer", action="store_true",
                        help=f"also run the sequencer's gate netlist for its power, at the {SEQUENCER_CORNER} corner")
    arguments = parser.parse_args()
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        work = Path(os.environ["SIGNOFF_DIR"])
        supply = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ["SIGNOFF_CORNER"]
    except (KeyError, ValueError) as error:
        sys.exit(f"macro: signoff's environment is incomplete: {error}")

    deck = ROOT / arguments.deck
    try:
        body = deck.read_text()
        ncycles = arguments.cycles or deck_cycles(body, deck.name)
        settings = {"ncycles": ncycles} if arguments.cycles else {}
        log, seconds = spice.run(spice.compose(body, header, netlist, settings, deck.name), work / "macro", "macro")
        counts = spice.statistics(log)
        figures = {}
        if not arguments.cycles:
            figures = macro.figures(*macro.read(work / "macro" / "macro.txt"), supply)
        if arguments.sequencer and corner == SEQUENCER_CORNER:
            figures["sequencer_nw"], sequencer_seconds = sequencer_power(work, header, netlist, supply)
            figures["sequencer_cpu_s"] = sequencer_seconds
    except (OSError, spice.SpiceError, MeasurementError) as error:
        sys.exit(f"macro: {error}")

    if arguments.sequencer and corner != SEQUENCER_CORNER:
        print(f"the sequencer's gate-level power run is made at the {SEQUENCER_CORNER} corner only")
    figures["cpu_s"] = seconds
    figures["cpu_s_per_cycle"] = seconds / ncycles
    figures["points_per_cycle"] = counts["points"] / ncycles
    figures["iterations_per_point"] = counts["iterations"] / counts["points"]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
