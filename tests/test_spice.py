"""Tests of the command benches' ngspice runs and deck editing"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
from craxo_meas import spice  # noqa: E402
import macro_bench  # noqa: E402

DECK = """craxo test deck
.param vpp=0.16
.param ncycles=100
.include $ROOT/bench/crystal.inc
v1 a 0 {vpp}
.end
"""


def test_compose_sets_each_parameter_once():
    print("composing a deck with two settings")
    text = spice.compose(DECK, "header.spice", "cells.spice", {"vpp": 0.08, "ncycles": 4})
    lines = text.split("\n")
    assert lines[0] == "craxo test deck"
    assert lines[1:3] == [".include header.spice", ".include cells.spice"]
    assert ".param vpp=0.08" in lines and ".param ncycles=4" in lines
    assert ".param vpp=0.16" not in lines and ".param ncycles=100" not in lines
    assert lines.count(".end") == 1 and text.rstrip().endswith(".end")


def test_compose_fails_on_a_missing_or_doubled_parameter():
    with pytest.raises(spice.SpiceError):
        spice.compose(DECK, "h", "c", {"vdd": 1.2})
    with pytest.raises(spice.SpiceError):
        spice.compose(DECK + ".param vpp=0.2\n", "h", "c", {"vpp": 0.08})


def test_project_includes_are_written_out():
    text = spice.compose(DECK, "h", "c")
    assert "$ROOT" not in text
    assert "cmot arm3 xin 2.3129f" in text
    assert f"{ROOT}/bench/crystal.inc" not in text


def test_missing_include_fails():
    with pytest.raises(spice.SpiceError):
        spice.compose(DECK.replace("crystal.inc", "absent.inc"), "h", "c")


def test_errors_found_in_a_log():
    log = "Circuit: test\ndoAnalyses: TRAN:  Timestep too small; time = 1e-6\nsimulation(s) aborted\n"
    assert len(spice.errors(log)) == 2
    assert spice.errors("Circuit: test\nerrors = 0 is a figure\n") == []


def test_statistics_read_once():
    log = "Transient iterations = 5340\n\nAccepted timepoints = 239\n\nRejected timepoints = 3\n"
    assert spice.statistics(log) == {"points": 239, "iterations": 5340}
    with pytest.raises(spice.SpiceError):
        spice.statistics("Accepted timepoints = 239\n")
    with pytest.raises(spice.SpiceError):
        spice.statistics(log + log)


def test_deck_cycles():
    assert macro_bench.deck_cycles(DECK, "test") == 100
    with pytest.raises(spice.SpiceError):
        macro_bench.deck_cycles(DECK.replace(".param ncycles=100\n", ""), "test")
