#!/usr/bin/env python3
"""Real-number model of craxo and its block runs, run by signoff as the model bench"""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from craxo_meas import model, motional  # noqa: E402
from craxo_meas.motional import MeasurementError  # noqa: E402

DECKS = ROOT / "bench" / "model"
MODEL_SOURCES = [ROOT / "model" / "crystal.sv", ROOT / "model" / "frontend.sv", ROOT / "model" / "craxo_model.sv",
                 ROOT / "rtl" / "sequencer.sv", DECKS / "model_tb.sv"]

PROBE_SWING = 0.16
NOMINAL_PERIOD = 30.5132e-6
LADDER_CYCLES = 12
PULSE_CYCLES = 20
JUDGED_CYCLES = 3
ENERGY_CYCLES = 8
MOST_DRIFT = 1e-3
MOST_LOCK_ERROR = 1.0
MOST_PRESET_ERROR = 0.02

# Front-end and gap-timer figures that no run here simulates. The qualification
# swing is the ceiling that the front end aims below on VDDH, and the
# medium-pair figure its floor there. The front-end delay is the one that the
# delay-line measurement assumes.
QUALIFY = 0.115
MEDIUM_MIN = 0.06
FRONTEND_DELAY = 0.5e-6
GAP_TRIP_PERIODS = 1.0
GAP_RELEASE = 100e-9

SPICE_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|Timestep too small|"
                         r"interrupted due to error|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                         r"Unable to open input file|^Too (few|many) parameters for subcircuit|^Warning from checkvalid|"
                         r"IC on non-existent node|^Warning: (upper|lower) limit", re.M)

TRANSISTOR_RUN = ("transistor run: the core with the crystal, merged pads, 10 pF load capacitors and Cp, "
                  f"{ENERGY_CYCLES} cycles from a {1e3 * PROBE_SWING:.0f} mVpp preset on XOUT, PP and PN from bench "
                  "sources at the width and position that the locked delay line gave, rails at the loaded ladder "
                  "levels, no start-up block, and the energy taken from the voltage across Cm")


class BenchError(RuntimeError):
    pass


def compose(deck, header, netlist, parameters):
    """A runnable deck: the deck's title, the corner's header and cells, its body, then the overrides."""
    lines = Path(deck).read_text().rstrip("\n").split("\n")
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    overrides = [f".param {name}={value:.9g}" for name, value in parameters.items()]
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"', *body, *overrides, ".end", ""])


def spice_errors(text):
    """Lines of an ngspice log that make its results worthless."""
    return [line.strip() for line in text.split("\n") if SPICE_ERROR.search(line)]


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_deck(name, work, header, netlist, parameters=None, minutes=15, true_operating_point=False):
    """Run one of the bench's decks in a folder of its own, failing on any ngspice error.

    A small-signal deck also fails where the operating point came only from
    ngspice's transient fallback, which can leave a node unsettled.
    """
    folder = Path(work) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(compose(DECKS / f"{name}.sp", header, netlist, parameters or {}))
    started = cpu_seconds()
    print(f"model: running {name}.sp", file=sys.stderr)
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}.sp ran longer than {minutes} minutes") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    errors = spice_errors(log)
    if "Transient op started" in log:
        if true_operating_point:
            errors.append("the operating point converged only through the transient fallback")
        else:
            print(f"model: the operating point of {name}.sp came from the transient fallback", file=sys.stderr)
    if done.returncode != 0 or errors:
        raise BenchError(f"{name}.sp failed: {errors[0] if errors else f'exit code {done.returncode}'}; see {folder / 'run.log'}")
    print(f"model: {name}.sp took {cpu_seconds() - started:.0f} CPU seconds", file=sys.stderr)
    return log, folder


def load_columns(path, names, rows=100):
    time, values = motional.load(path, len(names), rows=rows, exact=True)
    return time, dict(zip(names, values))


def run_model(work, parameters):
    """Compile the model for this corner and run its testbench, returning its printed figures."""
    folder = Path(work) / "icarus"
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "model_tb.vvp"
    overrides = [f"-Pmodel_tb.{name}={value:.9g}" for name, value in parameters.items()]
    print("model: compiling the model", file=sys.stderr)
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), *overrides, *map(str, MODEL_SOURCES)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed: {compiled.stderr.strip()}")
    print("model: running the model", file=sys.stderr)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    (folder / "model_tb.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout or "$finish called" not in result.stdout:
        raise BenchError(f"the model run failed, see {folder / 'model_tb.log'}")
    return result.stdout


def measure(work, header, netlist, vdd):
    """Every block run and the model at one corner. Returns the figures and the model's inputs."""
    period = NOMINAL_PERIOD

    # Settle the ladder at fe/8 with its RUN loads
    run_deck("ladder", work, header, netlist, {"period": period, "ladder_cycles": LADDER_CYCLES})
    time, wave = load_columns(Path(work) / "ladder" / "ladder.txt", ["vddh", "vddm", "vssm", "vddl", "vssl", "mid"])
    rails = model.loaded_rails(time, wave, 8 * period)
    if abs(rails["span_drift"]) > MOST_DRIFT:
        raise BenchError(f"the low span still moved {1e3 * rails['span_drift']:.2f} mV in the last ladder cycle")
    levels = {"vddm_level": rails["vddm"], "vssm_level": rails["vssm"],
              "vddl_level": rails["vddl"], "vssl_level": rails["vssl"]}

    # Read the pin network and the switches
    log, _ = run_deck("smallsignal", work, header, netlist, {**levels, "mid_level": rails["mid"]},
                      true_operating_point=True)
    network = model.printed_values(log, [
        "rsw_p_ohm", "rsw_n_ohm", "rneg_start_ohm", "rneg_settle_ohm", "rload_run_ohm", "rload_probe_ohm",
        "c_series_farad", "ceq_sw_farad", "z_in_start_ohm", "z_in_settle_ohm", "z_in_run_ohm", "z_out_run_ohm",
        "z_out_probe_ohm"])

    # Lock the delay line and time its pulses
    run_deck("pulses", work, header, netlist, {**levels, "period": period, "cycles": PULSE_CYCLES}, minutes=30)
    time, wave = load_columns(Path(work) / "pulses" / "pulses.txt", ["fe", "tap32", "pp", "pn", "pgate", "ngate"])
    pulses = model.locked_pulses(time, wave, vdd, period, FRONTEND_DELAY, JUDGED_CYCLES)
    if abs(pulses["lock_error_cells"]) > MOST_LOCK_ERROR:
        raise BenchError(f"the delay line is {pulses['lock_error_cells']:.2f} cells off the period after {PULSE_CYCLES} cycles")

    # Drive the core with those pulses at the probe swing
    omega = 2 * math.pi / period
    energy_parameters = {**levels, "period": period, "cycles": ENERGY_CYCLES, "vpp": PROBE_SWING,
                         "cswing": 1 / (2 * omega * network["z_out_probe_ohm"]),
                         "width_n": pulses["width_pn"], "width_p": pulses["width_pp"],
                         "offset_n": pulses["phase_pn"], "offset_p": pulses["phase_pp"]}
    run_deck("energy", work, header, netlist, energy_parameters)
    time, wave = load_columns(Path(work) / "energy" / "energy.txt",
                              ["charge", "xin", "xout", "pgate", "ngate", "iddl", "issl"])
    transistors = model.injected_energy(time, wave["charge"])
    n_centres = model.gate_centres(time, wave["ngate"], vdd, True)
    p_centres = model.gate_centres(time, wave["pgate"], vdd, False)
    transistor_swing = model.swing_between_pulses(time, wave["xout"], np.concatenate([n_centres, p_centres]), period)
    if abs(transistor_swing / PROBE_SWING - 1) > MOST_PRESET_ERROR:
        raise BenchError(f"the transistor run swung {1e3 * transistor_swing:.1f} mVpp at XOUT, not {1e3 * PROBE_SWING:.0f}")
    applied_n = model.extremes_offsets(time, wave["xout"], n_centres, period, maximum=False)
    applied_p = model.extremes_offsets(time, wave["xout"], p_centres, period, maximum=True)

    # Run the model at this corner
    stdout = run_model(work, {
        "C_SERIES": network["c_series_farad"], "CEQ_SW": network["ceq_sw_farad"],
        "RNEG_START": network["rneg_start_ohm"], "RNEG_SETTLE": network["rneg_settle_ohm"],
        "RLOAD_RUN": network["rload_run_ohm"], "Z_IN_START": network["z_in_start_ohm"],
        "Z_IN_SETTLE": network["z_in_settle_ohm"], "Z_IN_RUN": network["z_in_run_ohm"],
        "Z_OUT_RUN": network["z_out_run_ohm"], "RSW_P": network["rsw_p_ohm"], "RSW_N": network["rsw_n_ohm"],
        "TON_P": pulses["width_p"], "TON_N": pulses["width_n"], "PHASE_P": pulses["phase_p"],
        "PHASE_N": pulses["phase_n"], "SPAN": rails["span"], "QUALIFY": QUALIFY, "MEDIUM_MIN": MEDIUM_MIN,
        "FE_DELAY": FRONTEND_DELAY, "GAP_TRIP": GAP_TRIP_PERIODS * period, "GAP_RELEASE": GAP_RELEASE,
        "PROBE_SWING": transistor_swing})
    printed = model.printed_values(stdout, ["k_p", "k_n", "k", "energy_j", "loss_j", "balanced_swing_v",
                                            "xout_swing_v", "xin_swing_v", "settle_entries"])
    woke = re.search(r"^wake_s = (\S+)$", stdout, re.M)

    figures = {
        "swing_mvpp": 1e3 * printed["xout_swing_v"],
        "xin_swing_mvpp": 1e3 * printed["xin_swing_v"],
    }
    if woke:
        figures["wake_s"] = model.printed_values(stdout, ["wake_s"])["wake_s"]
    figures |= {
        "settle_entries": printed["settle_entries"],
        "energy_error_pct": model.error_pct(printed["energy_j"], transistors["energy"]),
        "model_energy_fj": 1e15 * printed["energy_j"],
        "transistor_energy_fj": 1e15 * transistors["energy"],
        "transistor_swing_mvpp": 1e3 * transistor_swing,
        "motional_loss_fj": 1e15 * transistors["loss"],
        "span_mv": 1e3 * rails["span"],
        "rail_centre_mv": 1e3 * ((rails["vddm"] + rails["vssm"]) / 2 - vdd / 2),
        "rneg_start_kohm": 1e-3 * network["rneg_start_ohm"],
        "rneg_settle_kohm": 1e-3 * network["rneg_settle_ohm"],
        "rload_run_kohm": 1e-3 * network["rload_run_ohm"],
        "ceq_sw_pf": 1e12 * network["ceq_sw_farad"],
        "c_series_pf": 1e12 * network["c_series_farad"],
        "rsw_p_kohm": 1e-3 * network["rsw_p_ohm"],
        "rsw_n_kohm": 1e-3 * network["rsw_n_ohm"],
        "ton_p_us": 1e6 * pulses["width_p"],
        "ton_n_us": 1e6 * pulses["width_n"],
        "phase_p_pct": 100 * pulses["phase_p"],
        "phase_n_pct": 100 * pulses["phase_n"],
        "applied_phase_p_pct": 100 * applied_p,
        "applied_phase_n_pct": 100 * applied_n,
        "lock_error_cells": pulses["lock_error_cells"],
        "k": printed["k"],
    }
    return figures, woke is not None


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "model"))
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        sys.exit(f"model: SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set ({error})")
    started = cpu_seconds()
    try:
        figures, woke = measure(work, header, netlist, vdd)
    except (BenchError, MeasurementError, OSError, subprocess.SubprocessError) as error:
        sys.exit(f"model: {error}")
    print(TRANSISTOR_RUN)
    print(f"assumed, not simulated here: qualification at {1e3 * QUALIFY:.0f} mVpp on XIN, "
          f"{1e3 * MEDIUM_MIN:.0f} mVpp on the medium pair, {1e6 * FRONTEND_DELAY:.1f} us front-end delay, "
          f"gap trip after {GAP_TRIP_PERIODS:g} period")
    if not woke:
        print("the model did not reach CLK_VALID within 10 s of PD falling, so no wake time is printed")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"model: {cpu_seconds() - started:.0f} CPU seconds in all", file=sys.stderr)


if __name__ == "__main__":
    main()
