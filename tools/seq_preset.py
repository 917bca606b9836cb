#!/usr/bin/env python3
"""Sequencer flip-flop preset"""

import argparse
import random
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from netlist_spice import default_stdcell, parse_verilog, spice_name  # noqa: E402

# Register bits and the nets Yosys may name them by (an output port it drives)
REGISTERS = {
    "phase[0]": ["phase[0]"],
    "phase[1]": ["phase[1]", "MEDIUM"],
    "dll_run": ["dll_run", "DLL_RUN"],
    "en_sync": ["en_sync"],
    "valid": ["valid", "CLK_VALID"],
    "armed": ["armed"],
    **{f"count[{i}]": [f"count[{i}]"] for i in range(5)},
}

# Gray-coded phase, the counts each state can hold, and whether DLL_RUN is high
PHASES = {"START": 0b00, "SETTLE": 0b01, "LOCK": 0b11, "RUN": 0b10}
STATES = {"START": 17, "SETTLE": 24, "LOCK": 8, "RUN": 32}


def read_subckt(path, cell):
    devices, ports, inside = [], None, False
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and fields[1] == cell:
            ports, inside = fields[2:], True
        elif inside and keyword == ".ends":
            break
        elif inside and keyword[0] in "xm":
            drain, gate, source, _, model = fields[1:6]
            devices.append({"d": drain, "g": gate, "s": source, "p": "pmos" in model})
    if ports is None:
        sys.exit(f"seq_preset: {cell} not found in {path}")
    return ports, devices


def storage_nodes(ports, devices):
    """Find the master and slave storage nodes from the transistor list"""

    def pull_ups(gate):
        return {d["d"] for d in devices if d["p"] and d["g"] == gate and d["s"] == "VDD"}

    # Transmission gates are an NMOS and a PMOS across the same pair of nodes
    gates = []
    for n in devices:
        for p in devices:
            if not n["p"] and p["p"] and {n["d"], n["s"]} == {p["d"], p["s"]}:
                if n["g"] not in ports and p["g"] not in ports:
                    gates.append({n["d"], n["s"]})
    if len(gates) != 2:
        sys.exit(f"seq_preset: expected two transmission gates, found {len(gates)}")

    # The master gate passes the node that the D input drives
    data_nodes = {d["d"] for d in devices if d["g"] == "D"} | {d["s"] for d in devices if d["g"] == "D"}
    master_gate = next(g for g in gates if g & data_nodes)
    slave_gate = next(g for g in gates if g is not master_gate)
    (master,) = master_gate - data_nodes
    (master_inverse,) = pull_ups(master) & slave_gate
    (slave,) = slave_gate - {master_inverse}
    slave_inverse = sorted(pull_ups(slave) - set(ports))

    # Q follows the slave node through an even or odd number of inverters
    (q_driver,) = {d["g"] for d in devices if d["p"] and d["d"] == "Q" and d["s"] == "VDD"}
    if q_driver in slave_inverse:
        q_polarity = 1
    elif q_driver == slave:
        q_polarity = 0
    else:
        sys.exit("seq_preset: cannot trace Q back to the slave node")

    # Give each node its level for Q = 1 in the order master, slave
    levels = {master: 0, master_inverse: 1, slave: 1}
    levels.update({node: 0 for node in slave_inverse})
    if not q_polarity:
        levels = {node: 1 - level for node, level in levels.items()}
    return levels


def find_flops(module):
    flops = {}
    for cell_type, instance, pins in module.cells:
        if "Q" in pins and "CLK" in pins and "D" in pins:
            flops[pins["Q"]] = (cell_type, instance)
    found = {}
    for register, names in REGISTERS.items():
        matches = [flops[name] for name in names if name in flops]
        if len(matches) != 1:
            sys.exit(f"seq_preset: no single flip-flop holds {register}")
        found[register] = matches[0]
    if len(found) != len(flops):
        sys.exit(f"seq_preset: {len(flops)} flip-flops in the netlist, {len(found)} known")
    return found


def state_bits(state, count, en_sync):
    """Register levels in the second half of a cycle, after its falling edge

    RUN stands for a frame after the first, so armed is already high.
    """
    if state not in STATES:
        sys.exit(f"seq_preset: unknown state {state}")
    if not 0 <= count < STATES[state]:
        sys.exit(f"seq_preset: {state} holds counts 0 to {STATES[state] - 1}, --count {count} is outside")
    run = state == "RUN"
    bits = {
        "phase[0]": PHASES[state] & 1,
        "phase[1]": PHASES[state] >> 1,
        "dll_run": int(state in ("SETTLE", "LOCK") or (run and count <= 1)),
        "en_sync": en_sync,
        "valid": int(run and en_sync),
        "armed": int(run and en_sync),
    }
    bits.update({f"count[{i}]": (count >> i) & 1 for i in range(5)})
    return bits


def main():
    parser = argparse.ArgumentParser(description="Print .ic lines that preset the sequencer flip-flops (CLK low)")
    parser.add_argument("--netlist", type=Path, default=Path("build/sequencer/sequencer.v"))
    parser.add_argument("--stdcell", type=Path, default=default_stdcell())
    parser.add_argument("--state", choices=STATES, default="START")
    parser.add_argument("--count", type=int, default=0, help="counter value, which is the whole cycles spent in the state")
    parser.add_argument("--en-sync", type=int, choices=(0, 1), default=1)
    parser.add_argument("--random", action="store_true", help="random flip-flop states")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--prefix", default="", help="instance path of the sequencer, such as xcraxo.xsequencer")
    parser.add_argument("--vdd", default="1.2", help="supply in volts, or a deck parameter such as vdd")
    args = parser.parse_args()

    module = parse_verilog(args.netlist.read_text())
    flops = find_flops(module)

    if args.random:
        generator = random.Random(args.seed)
        bits = {register: generator.randint(0, 1) for register in sorted(flops)}
        title = f"random flip-flop states, seed {args.seed}"
    else:
        bits = state_bits(args.state, args.count, args.en_sync)
        title = f"{args.state}, count {args.count}, en_sync {args.en_sync}"

    print(f"* Generated by tools/seq_preset.py from {args.netlist}: {title}")
    prefix = f"{args.prefix}." if args.prefix else ""
    try:
        high = f"{float(args.vdd):g}"
    except ValueError:
        high = f"{{{args.vdd}}}"
    node_levels = {}
    for register in sorted(flops):
        cell_type, instance = flops[register]
        if cell_type not in node_levels:
            node_levels[cell_type] = storage_nodes(*read_subckt(args.stdcell, cell_type))
        print(f"* {register} = {bits[register]}")
        for node, level in node_levels[cell_type].items():
            value = high if level == bits[register] else "0"
            print(f".ic v({prefix}x{spice_name(instance)}.{node})={value}")


if __name__ == "__main__":
    main()
