"""Tests of the model bench, its measurements and the model in Icarus"""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from craxo_meas import model
from craxo_meas.motional import MeasurementError

ROOT = Path(__file__).parent.parent
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "tools" / "model_bench.py")
model_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(model_bench)

PERIOD = 30.5132e-6
VDD = 1.2
FE_DELAY = 0.5e-6


# Printed values

def test_printed_values_reads_each_name():
    text = "rsw_p_ohm = 1.4e+05\nDoing analysis\nrneg_start_ohm = -2.5e5\n"
    assert model.printed_values(text, ["rsw_p_ohm", "rneg_start_ohm"]) == {"rsw_p_ohm": 1.4e5, "rneg_start_ohm": -2.5e5}


@pytest.mark.parametrize("text", ["other = 1\n", "k = 1\nk = 2\n", "k = nan\n", "k = 1,2\n", "k = fast\n"])
def test_printed_values_rejects_missing_repeated_or_garbled(text):
    with pytest.raises(MeasurementError):
        model.printed_values(text, ["k"])


# Crossings

def test_crossings_count_ringing_at_the_level_once():
    time = np.linspace(0, 5 * PERIOD, 50001)
    signal = np.sin(2 * math.pi * time / PERIOD)
    near = np.abs(signal) < 0.1
    signal[near] += 0.15 * np.sin(2 * math.pi * time[near] / 100e-9)
    rising = model.crossings(time, signal, 0.0, True, 0.2)
    falling = model.crossings(time, signal, 0.0, False, 0.2)
    assert len(rising) == 4 and len(falling) == 5
    assert rising[0] == pytest.approx(PERIOD, abs=0.02 * PERIOD)
    assert falling[0] == pytest.approx(PERIOD / 2, abs=0.02 * PERIOD)


def test_crossings_need_a_positive_hysteresis():
    with pytest.raises(MeasurementError):
        model.crossings(np.arange(3.0), np.arange(3.0), 1.0, True, 0.0)


# Ladder rails

def ladder_wave(drift):
    period = 8 * PERIOD
    time = np.linspace(0, 4 * period, 4001)
    ripple = 0.002 * np.sin(2 * math.pi * time / period)
    low = 0.5 + 0.001 * np.ones_like(time)
    high = 0.69 - drift * time / period + ripple
    wave = {"vddh": np.full_like(time, 1.2), "vddm": np.full_like(time, 0.88), "vssm": np.full_like(time, 0.31),
            "vddl": high, "vssl": low, "mid": np.full_like(time, 0.6)}
    return time, wave, period


def test_loaded_rails_take_the_last_ladder_cycle():
    time, wave, period = ladder_wave(0.002)
    rails = model.loaded_rails(time, wave, period)
    assert rails["vddl"] == pytest.approx(0.69 - 0.002 * 3.5, abs=1e-5)
    assert rails["span"] == pytest.approx(0.69 - 0.007 - 0.501, abs=1e-5)
    assert rails["span_drift"] == pytest.approx(-0.002, abs=1e-5)


def test_loaded_rails_see_a_rising_span():
    time, wave, period = ladder_wave(-0.003)
    assert model.loaded_rails(time, wave, period)["span_drift"] == pytest.approx(0.003, abs=1e-5)


def test_loaded_rails_need_two_ladder_cycles():
    time, wave, period = ladder_wave(0.0)
    with pytest.raises(MeasurementError):
        model.loaded_rails(time, wave, 3 * period)


# Delay-line pulses

def pulse_train(time, centres, width, low, high, active_high=True, edge=20e-9):
    wave = np.zeros_like(time)
    for centre in centres:
        up = np.clip((time - (centre - width / 2) + edge / 2) / edge, 0, 1)
        down = np.clip((time - (centre + width / 2) + edge / 2) / edge, 0, 1)
        wave += up - down
    if not active_high:
        wave = 1 - wave
    return low + (high - low) * wave


def delay_line_run(lock_cells=0.2, n_phase=-0.0125, p_phase=-0.005, width=2.0e-6, input_shift=-0.01, cycles=6):
    time = np.arange(0, (cycles + 0.5) * PERIOD, 5e-9)
    fe_edges = 1e-6 + PERIOD * np.arange(cycles + 1)
    low, high = 0.25 * VDD, 0.75 * VDD
    xin = fe_edges - FE_DELAY
    n_centres = xin + (0.25 + n_phase) * PERIOD
    p_centres = xin + (0.75 + p_phase) * PERIOD
    wave = {
        "fe": pulse_train(time, fe_edges + PERIOD / 4, PERIOD / 2, low, high),
        "tap32": pulse_train(time, fe_edges + PERIOD + lock_cells * PERIOD / 32 + PERIOD / 4, PERIOD / 2, low, high),
        "pp": pulse_train(time, p_centres + input_shift * PERIOD, 1.8e-6, low, high),
        "pn": pulse_train(time, n_centres + input_shift * PERIOD, 1.8e-6, low, high),
        "pgate": pulse_train(time, p_centres, width, 0.0, VDD, active_high=False),
        "ngate": pulse_train(time, n_centres, width, 0.0, VDD),
    }
    return time, wave


def test_locked_pulses_known_widths_and_phases():
    time, wave = delay_line_run()
    found = model.locked_pulses(time, wave, VDD, PERIOD, FE_DELAY, 3)
    assert found["width_n"] == pytest.approx(2.0e-6, rel=1e-3)
    assert found["width_p"] == pytest.approx(2.0e-6, rel=1e-3)
    assert found["width_pn"] == pytest.approx(1.8e-6, rel=1e-3)
    assert found["phase_n"] == pytest.approx(-0.0125, abs=1e-4)
    assert found["phase_p"] == pytest.approx(-0.005, abs=1e-4)
    assert found["phase_pn"] == pytest.approx(-0.0225, abs=1e-4)
    assert found["phase_pp"] == pytest.approx(-0.015, abs=1e-4)
    assert found["lock_error_cells"] == pytest.approx(0.2, abs=0.01)


def test_locked_pulses_late_pulses_and_slow_line():
    time, wave = delay_line_run(lock_cells=-0.6, n_phase=0.02, p_phase=0.01)
    found = model.locked_pulses(time, wave, VDD, PERIOD, FE_DELAY, 3)
    assert found["phase_n"] == pytest.approx(0.02, abs=1e-4)
    assert found["phase_p"] == pytest.approx(0.01, abs=1e-4)
    assert found["lock_error_cells"] == pytest.approx(-0.6, abs=0.01)


def test_locked_pulses_fail_without_a_pulse():
    time, wave = delay_line_run()
    wave["ngate"] = np.zeros_like(time)
    with pytest.raises(MeasurementError):
        model.locked_pulses(time, wave, VDD, PERIOD, FE_DELAY, 3)


def test_locked_pulses_fail_on_an_inverted_gate():
    time, wave = delay_line_run()
    wave["pgate"] = VDD - wave["pgate"]
    with pytest.raises(MeasurementError):
        model.locked_pulses(time, wave, VDD, PERIOD, FE_DELAY, 3)


# Energy into the motional arm

def motional_voltage(surplus, cycles=8, amplitude=0.16 * 7.25e-12 / 2.3129e-15):
    # The loss R I^2 / 2 against a growth rate alpha of the current gives a
    # surplus of 2 Lm alpha / Rm.
    alpha = surplus * model.RM / (2 * model.LM)
    time = np.linspace(0, cycles * PERIOD, cycles * 500 + 1)
    voltage = 0.3 + amplitude * np.exp(alpha * time) * np.sin(2 * math.pi * time / PERIOD + 0.4)
    return time, voltage


@pytest.mark.parametrize("surplus", [0.25, -0.4, 0.0])
def test_injected_energy_known_surplus(surplus):
    time, voltage = motional_voltage(surplus)
    found = model.injected_energy(time, voltage)
    current = 2 * math.pi / PERIOD * model.CM * 0.16 * 7.25e-12 / 2.3129e-15
    loss = model.RM * current ** 2 * PERIOD / 2
    assert found["loss"] == pytest.approx(loss, rel=0.01)
    assert found["energy"] == pytest.approx((1 + surplus) * found["loss"], rel=0.005)
    assert found["cycles"] == 6


def test_injected_energy_doubles_with_rm():
    time, voltage = motional_voltage(0.3)
    once = model.injected_energy(time, voltage)
    twice = model.injected_energy(time, voltage, rm=2 * model.RM)
    assert twice["loss"] == pytest.approx(2 * once["loss"], rel=1e-6)


def test_injected_energy_fails_without_swing():
    time = np.linspace(0, 5 * PERIOD, 1001)
    with pytest.raises(MeasurementError):
        model.injected_energy(time, np.full_like(time, 0.6))


# XOUT around the switch pulses

def xout_run(n_offset, p_offset, swing=0.16, step=0.012, cycles=5):
    time = np.linspace(0, cycles * PERIOD, cycles * 2000 + 1)
    minima = PERIOD * np.arange(1, cycles)
    n_centres = minima + n_offset * PERIOD
    p_centres = minima - PERIOD / 2 + p_offset * PERIOD
    xout = 0.6 - swing / 2 * np.cos(2 * math.pi * time / PERIOD)
    for centre in n_centres:
        xout -= step * (time > centre)
    for centre in p_centres:
        xout += step * (time > centre)
    return time, xout, n_centres, p_centres


@pytest.mark.parametrize("n_offset, p_offset", [(-0.0125, 0.004), (0.02, -0.01)])
def test_extremes_offsets_known_signs(n_offset, p_offset):
    time, xout, n_centres, p_centres = xout_run(n_offset, p_offset)
    assert model.extremes_offsets(time, xout, n_centres, PERIOD, maximum=False) == pytest.approx(n_offset, abs=2e-4)
    assert model.extremes_offsets(time, xout, p_centres, PERIOD, maximum=True) == pytest.approx(p_offset, abs=2e-4)


def test_swing_between_pulses_leaves_out_the_steps():
    time, xout, n_centres, p_centres = xout_run(0.0, 0.0, swing=0.16)
    centres = np.concatenate([n_centres, p_centres])
    assert model.swing_between_pulses(time, xout, centres, PERIOD) == pytest.approx(0.16, rel=2e-3)
    time, xout, n_centres, p_centres = xout_run(0.0, 0.0, swing=0.08)
    assert model.swing_between_pulses(time, xout, np.concatenate([n_centres, p_centres]), PERIOD) == pytest.approx(0.08, rel=2e-3)


def test_swing_between_pulses_fails_on_a_missing_pulse():
    time, xout, n_centres, p_centres = xout_run(0.0, 0.0)
    with pytest.raises(MeasurementError):
        model.swing_between_pulses(time, xout, n_centres, PERIOD)


# Agreement

def test_error_pct_in_both_orders():
    assert model.error_pct(30e-15, 25e-15) == pytest.approx(20.0)
    assert model.error_pct(25e-15, 30e-15) == pytest.approx(100 * 5 / 30)


@pytest.mark.parametrize("transistors", [0.0, -5e-15, float("nan")])
def test_error_pct_needs_injection(transistors):
    with pytest.raises(MeasurementError):
        model.error_pct(30e-15, transistors)


# Deck handling

def test_compose_puts_overrides_after_the_body(tmp_path):
    deck = tmp_path / "a.sp"
    deck.write_text("title line\n.param period=1u\nv1 a 0 1\n.end\n")
    text = model_bench.compose(deck, "/h/header.spice", "/n/cells.spice", {"period": 30.5e-6})
    lines = text.split("\n")
    assert lines[0] == "title line"
    assert lines[1] == '.include "/h/header.spice"' and lines[2] == '.include "/n/cells.spice"'
    assert lines.index(".param period=3.05e-05") > lines.index(".param period=1u")
    assert text.count(".end") == 1 and lines[-2] == ".end"


def test_spice_errors_find_the_hazards():
    log = "Note: Starting source stepping\nrneg_ohm = 3e5\ndoAnalyses: TRAN:  Timestep too small; time = 1e-4\nError: no such vector\n"
    found = model_bench.spice_errors(log)
    assert len(found) == 2
    assert model_bench.spice_errors("Warning: Dynamic gmin stepping failed\nNote: Source stepping completed\n") == []


def test_run_deck_fails_on_an_ngspice_error(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "DECKS", tmp_path)
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    cells = tmp_path / "cells.spice"
    cells.write_text("* cells\n")
    (tmp_path / "good.sp").write_text("good deck\n.param r=1k\nv1 a 0 1\nr1 a 0 {r}\n.control\nop\nprint v(a)\n.endc\n.end\n")
    (tmp_path / "absent.sp").write_text("absent vector\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(nowhere)\n.endc\n.end\n")
    (tmp_path / "unknown.sp").write_text("unknown cell\nv1 a 0 1\nxq a b nosuchcell\n.control\nop\n.endc\n.end\n")
    log, _ = model_bench.run_deck("good", tmp_path / "work", header, cells, {"r": 2e3})
    assert model.printed_values(log, ["v(a)"])["v(a)"] == pytest.approx(1.0)
    for name in ("absent", "unknown"):
        with pytest.raises(model_bench.BenchError):
            model_bench.run_deck(name, tmp_path / "work", header, cells)


# The model in Icarus

PLAN = {
    "C_SERIES": 7.25e-12, "CEQ_SW": 12.8e-12, "RNEG_START": 296e3, "RNEG_SETTLE": 296e3, "RLOAD_RUN": 0.0,
    "RSW_P": 139e3, "RSW_N": 139e3, "PHASE_P": 0.0, "PHASE_N": 0.0, "SPAN": 0.19,
    "QUALIFY": 0.115, "MEDIUM_MIN": 0.06, "FE_DELAY": 0.5e-6, "GAP_TRIP": PERIOD, "GAP_RELEASE": 100e-9,
}


def plan_model(tmp_path, **changes):
    parameters = dict(PLAN)
    period = 2 * math.pi * math.sqrt(model.LM * model.CM * 7.25e-12 / (model.CM + 7.25e-12))
    pin = period / (4 * math.pi * 7.25e-12)
    parameters |= {"Z_IN_START": pin, "Z_IN_SETTLE": pin, "Z_IN_RUN": pin, "Z_OUT_RUN": pin, "GAP_TRIP": period}
    # A pulse width that gives k = 0.45 with these switches
    parameters["TON_P"] = parameters["TON_N"] = 2 * 139e3 * 12.8e-12 * math.atanh(0.45)
    parameters |= changes
    stdout = model_bench.run_model(tmp_path, parameters)
    return model.printed_values(stdout, ["k", "energy_j", "loss_j", "balanced_swing_v", "xout_swing_v",
                                         "xin_swing_v", "settle_entries"]), stdout, period


def test_model_settles_at_the_balance_of_section_iv(tmp_path):
    printed, _, _ = plan_model(tmp_path)
    # The plan's figure: pi Rm CL,TOT^2 / sqrt(Lm Ceq) is 1.02 pF
    expected = 0.45 * 12.8e-12 * 0.19 / (1.0201e-12 + 0.45 * 12.8e-12)
    assert printed["k"] == pytest.approx(0.45, rel=1e-6)
    assert printed["balanced_swing_v"] == pytest.approx(expected, rel=1e-3)
    assert printed["xout_swing_v"] == pytest.approx(expected, rel=1e-3)
    assert printed["loss_j"] == pytest.approx(1.0201e-12 * 0.16 ** 2, rel=1e-3)
    assert printed["energy_j"] == pytest.approx(0.45 * 12.8e-12 * 0.16 * (0.19 - 0.16), rel=1e-6)


def test_model_pulse_phase_and_load_lower_the_swing(tmp_path):
    phase = 1 / 32
    printed, _, _ = plan_model(tmp_path, PHASE_P=phase, PHASE_N=-phase, RLOAD_RUN=30e3)
    tilt = math.cos(2 * math.pi * phase)
    expected = 0.45 * 12.8e-12 * tilt * 0.19 / (2 * 1.0201e-12 + 0.45 * 12.8e-12 * tilt ** 2)
    assert printed["xout_swing_v"] == pytest.approx(expected, rel=1e-3)


def test_model_wakes_with_the_growth_time_constant(tmp_path):
    printed, stdout, period = plan_model(tmp_path)
    wake = model.printed_values(stdout, ["wake_s"])["wake_s"]
    tau = 2 * model.LM / (296e3 - model.RM)
    # Growth to the qualification swing, then the first counted edge, 48 cycles and half a cycle
    expected = tau * math.log(0.115 / 1e-3) + 50.5 * period
    assert wake == pytest.approx(expected, rel=0.01)
    assert printed["settle_entries"] == 1


def test_model_without_start_up_never_wakes(tmp_path):
    printed, stdout, _ = plan_model(tmp_path, RNEG_START=20e3)
    assert "woke = 0" in stdout and "wake_s" not in stdout


def test_model_refuses_a_missing_parameter(tmp_path):
    parameters = dict(PLAN)
    with pytest.raises(model_bench.BenchError):
        model_bench.run_model(tmp_path, parameters)
