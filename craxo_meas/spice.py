"""ngspice runs of the command benches"""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|Timestep too small|"
                   r"interrupted due to error|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                   r"Unable to open input file|^Too (few|many) parameters for subcircuit|^Warning from checkvalid|"
                   r"IC on non-existent node|^Warning: (upper|lower) limit", re.M | re.I)
STATISTICS = {"points": "Accepted timepoints", "iterations": "Transient iterations"}


class SpiceError(RuntimeError):
    pass


def flatten(text, depth=0):
    """The text with each project include written out in place and $ROOT spelled out.

    ngspice expands $ROOT in an include path, but not inside a model's
    string parameter, such as the path of the d_cosim image.
    """
    if depth > 8:
        raise SpiceError("project includes nest deeper than 8 files")
    lines = []
    for line in text.split("\n"):
        match = re.match(r'^\.include\s+"?\$ROOT/([^"\s]+)"?\s*$', line, re.I)
        if not match:
            lines.append(line.replace("$ROOT", str(ROOT)))
            continue
        path = ROOT / match.group(1)
        try:
            included = path.read_text()
        except OSError as error:
            raise SpiceError(f"cannot read {path}: {error}") from error
        lines += [f"* {path.relative_to(ROOT)}", flatten(included.rstrip("\n"), depth + 1)]
    return "\n".join(lines)


def compose(text, header, netlist, settings=None, name="deck"):
    """A runnable deck: the title, the corner's header and cells, the kit's standard cells, then the body.

    Each setting replaces the body's one '.param NAME=...' line, so a deck
    that lacks the line, or holds it twice, fails here.
    """
    lines = flatten(text.rstrip("\n")).split("\n")
    body = "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")
    for key, value in (settings or {}).items():
        body, found = re.subn(rf"^\.param {key}=\S+$", f".param {key}={value}", body, flags=re.M)
        if found != 1:
            raise SpiceError(f"{name} has {found} lines '.param {key}=...'")
    includes = [f".include {header}", f".include {netlist}", f'.include "{STDCELLS}"']
    return "\n".join([lines[0], *includes, body, ".end", ""])


def errors(log):
    """Lines of an ngspice log that make its results worthless."""
    return [line.strip() for line in log.split("\n") if ERROR.search(line)]


def statistics(log):
    """Accepted time points and Newton iterations that the run's rusage lines report."""
    counts = {}
    for key, label in STATISTICS.items():
        found = re.findall(rf"^\s*{label}\s*=\s*(\d+)\s*$", log, re.M)
        if len(found) != 1:
            raise SpiceError(f"the run log reports '{label}' {len(found)} times, not once")
        counts[key] = int(found[0])
    return counts


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(text, folder, label):
    """Run one deck in a folder of its own, and return its log and CPU seconds.

    Any ngspice error fails the run, because a transient that stopped early
    still leaves its waveforms behind. ROOT is set for the decks' own
    includes, as signoff sets it for a plain deck.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    print(f"{label}: running {folder / 'run.sp'}", file=sys.stderr)
    started = cpu_seconds()
    environment = {**os.environ, "ROOT": str(ROOT)}
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, env=environment)
    seconds = cpu_seconds() - started
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    found = errors(log)
    if done.returncode != 0 or found:
        reason = found[0] if found else f"exit code {done.returncode}"
        raise SpiceError(f"ngspice failed in {folder}: {reason}")
    print(f"{label}: {seconds:.0f} CPU seconds", file=sys.stderr)
    return log, seconds
