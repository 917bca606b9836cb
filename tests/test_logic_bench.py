"""Logic-bench runner and its log parser"""

import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("logic_bench", Path(__file__).parent.parent / "tools" / "logic_bench.py")
logic_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic_bench)

GOOD = "checks = 248\nunknown_outputs = 3\nreset_tb.sv:69: $finish called at 5 (1ps)\n"


def test_parse_reads_both_counts():
    assert logic_bench.parse(GOOD) == {"checks": 248, "unknown_outputs": 3}


def test_parse_rejects_missing_or_repeated_lines():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse("checks = 248\n$finish called\n")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse(GOOD + "unknown_outputs = 0\n")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse("checks = ten\nunknown_outputs = 0\n$finish called\n")


def test_parse_rejects_a_run_without_checks_or_end():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse("checks = 0\nunknown_outputs = 0\n$finish called\n")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse("checks = 248\nunknown_outputs = 0\n")


def test_reset_leaves_no_unknown_output(tmp_path):
    assert logic_bench.run(tmp_path)["unknown_outputs"] == 0


def test_check_sees_unknown_outputs_without_reset(tmp_path):
    assert logic_bench.run(tmp_path, ["+no_reset"])["unknown_outputs"] > 0


SEQUENCER = "FAIL DLL_RUN 1 in RUN count 2 after a rising fe edge at 2304.255 us\nchecks = 24246\nfailures = 1\nsequencer_tb.sv:348: $finish called at 5 (1ps)\n"


def test_parse_reads_sequencer_counts():
    assert logic_bench.parse(SEQUENCER, ("checks", "failures")) == {"checks": 24246, "failures": 1}


def test_parse_rejects_sequencer_log_without_failures_line():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse(SEQUENCER.replace("failures = 1\n", ""), ("checks", "failures"))
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse(SEQUENCER.replace("failures = 1", "failures = one"), ("checks", "failures"))


def test_sequencer_bench_passes_the_rtl(tmp_path):
    counts = logic_bench.run_sequencer(tmp_path)
    assert counts["failures"] == 0
    assert counts["checks"] > 10000


MUTANTS = [
    ("START_LAST  = 5'd16", "START_LAST  = 5'd15"),
    ("BURST_LAST  = 5'd1", "BURST_LAST  = 5'd2"),
    ("(phase == RUN && count[2])", "(phase == RUN && count[1])"),
    ("always_ff @(negedge CLK or posedge stop)", "always_ff @(posedge CLK or posedge stop)"),
    ("assign clear = stop || (GAP && !armed);", "assign clear = stop;"),
    ("always_ff @(posedge CLK or posedge clear)", "always_ff @(posedge CLK)"),
]


@pytest.mark.parametrize("original, changed", MUTANTS)
def test_sequencer_bench_fails_a_changed_rtl(tmp_path, monkeypatch, original, changed):
    text = logic_bench.RTL.read_text()
    assert original in text
    mutant = tmp_path / "sequencer.sv"
    mutant.write_text(text.replace(original, changed))
    sources, names = logic_bench.TESTBENCHES["sequencer_tb"]
    monkeypatch.setitem(logic_bench.TESTBENCHES, "sequencer_tb",
                        ([mutant if source == logic_bench.RTL else source for source in sources], names))
    assert logic_bench.run_sequencer(tmp_path)["failures"] > 0
