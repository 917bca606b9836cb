"""Tests of the handoff bench's bisection, qualification test and deck editing"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import handoff_bench  # noqa: E402

PERIOD = 30.5e-6
RELEASE = 1e-6
SUPPLY = 1.2


def test_bisection_finds_the_threshold():
    for threshold in (0.0913, 0.1377):
        calls = []

        def passes(vpp):
            calls.append(vpp)
            return vpp >= threshold

        found = handoff_bench.bisect(passes, 0.06, 0.16, 0.0005)
        assert threshold <= found <= threshold * 1.0005
        assert len(calls) < 16


def test_bisection_edges():
    assert handoff_bench.bisect(lambda vpp: True, 0.06, 0.16, 0.0005) == 0.06
    with pytest.raises(handoff_bench.BenchError):
        handoff_bench.bisect(lambda vpp: False, 0.06, 0.16, 0.0005)


def fe_wave(missing=None, runt=None, cycles=5):
    time = np.linspace(0, cycles * PERIOD, cycles * 400 + 1)
    edges = np.arange(cycles + 1) * PERIOD
    phase = np.mod(time, PERIOD) / PERIOD
    high = ((phase >= 0.25) & (phase < 0.75)).astype(float) * SUPPLY
    if missing is not None:
        high[(time >= missing * PERIOD) & (time < (missing + 1) * PERIOD)] = 0
    if runt is not None:
        window = (time >= (runt + 0.2) * PERIOD) & (time < (runt + 0.8) * PERIOD)
        high[window] = np.minimum(high[window], 0.7 * SUPPLY)
    return time, high, edges


def test_qualification_test():
    time, fe, edges = fe_wave()
    assert handoff_bench.qualifies(time, fe, SUPPLY, edges, RELEASE, PERIOD)
    time, fe, edges = fe_wave(missing=3)
    assert not handoff_bench.qualifies(time, fe, SUPPLY, edges, RELEASE, PERIOD)
    time, fe, edges = fe_wave(runt=4)
    assert not handoff_bench.qualifies(time, fe, SUPPLY, edges, RELEASE, PERIOD)


def test_qualification_ignores_the_settling_cycles():
    time, fe, edges = fe_wave(missing=1)
    assert handoff_bench.qualifies(time, fe, SUPPLY, edges, RELEASE, PERIOD)


def test_deck_editing():
    body = "title\n.param vpp=0.1\n.param ncycles=100\n.include $ROOT/x\n.end\n"
    text = handoff_bench.deck(body, 0.0987, 5, "h.spice", "n.spice")
    lines = text.splitlines()
    assert lines[:3] == ["title", ".include h.spice", ".include n.spice"]
    assert ".param vpp=0.0987" in lines and ".param ncycles=5" in lines
    assert "$ROOT" not in text
    with pytest.raises(handoff_bench.BenchError):
        handoff_bench.deck("title\n.param ncycles=100\n", 0.1, 5, "h", "n")


def test_timing_from_the_deck():
    release, period = handoff_bench.timing(".param period=30.5135u\n.param pd_release=1u\n")
    assert release == pytest.approx(1e-6) and period == pytest.approx(30.5135e-6)
    with pytest.raises(handoff_bench.BenchError):
        handoff_bench.timing(".param period=30.5135u\n")


def test_run_cost_from_the_log():
    log = "Transient timepoints = 2766\nAccepted timepoints = 2162\nTotal analysis time (seconds) = 24.8939\n"
    assert handoff_bench.cost(log) == (pytest.approx(24.8939), 2162)
    with pytest.raises(handoff_bench.BenchError):
        handoff_bench.cost("Accepted timepoints = 2162\n")
