#!/usr/bin/env python3
"""Sequencer testbenches in Icarus, run by signoff as the logic bench"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "sequencer.sv"
MODEL = [ROOT / "model" / "crystal.sv", ROOT / "model" / "frontend.sv", ROOT / "model" / "craxo_model.sv"]
TESTBENCHES = {
    "reset_tb": ([RTL, ROOT / "bench" / "logic" / "reset_tb.sv"], ("checks", "unknown_outputs")),
    "sequencer_tb": ([*MODEL, RTL, ROOT / "bench" / "logic" / "sequencer_tb.sv"], ("checks", "failures")),
}


class BenchError(RuntimeError):
    pass


def parse(text, names=("checks", "unknown_outputs")):
    """Counts that a testbench log prints as 'name = N', each exactly once, after at least one check."""
    found = {}
    for name in names:
        matches = re.findall(rf"^{name} = (\d+)$", text, re.M)
        if len(matches) != 1:
            raise BenchError(f"the log holds {len(matches)} lines '{name} = N'")
        found[name] = int(matches[0])
    if found["checks"] == 0:
        raise BenchError("the testbench made no checks")
    if "$finish called" not in text:
        raise BenchError("the testbench did not reach its end")
    return found


def simulate(name, directory, plusargs=()):
    """Compile and run one testbench, returning its counts."""
    sources, names = TESTBENCHES[name]
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    image = directory / f"{name}.vvp"
    print(f"compiling {name}", file=sys.stderr)
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on {name}: {compiled.stderr.strip()}")
    print(f"running {name}", file=sys.stderr)
    result = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True, timeout=600)
    (directory / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp exited with {result.returncode} on {name}")
    return parse(result.stdout, names)


def run(directory, plusargs=()):
    """The reset test: unknown output bits after reset from unknown state."""
    return simulate("reset_tb", directory, plusargs)


def run_sequencer(directory):
    """The self-checking sequencer testbench around the model: failed checks."""
    return simulate("sequencer_tb", directory)


def main():
    directory = os.environ.get("SIGNOFF_DIR", "build/logic")
    try:
        reset = run(directory)
        sequence = run_sequencer(directory)
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        sys.exit(f"logic: {error}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    print(f"reset_checks = {reset['checks']}")
    print(f"failures = {sequence['failures']}")
    print(f"sequencer_checks = {sequence['checks']}")


if __name__ == "__main__":
    main()
