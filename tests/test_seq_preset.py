# Sequencer netlist and preset tools

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
from netlist_spice import convert, default_stdcell, parse_verilog, read_cell_pins, spice_name  # noqa: E402
from seq_preset import find_flops, read_subckt, state_bits, storage_nodes  # noqa: E402

STDCELL = default_stdcell()
needs_kit = pytest.mark.skipif(not STDCELL.exists(), reason="sg13g2 standard cells not installed")

GATES = r"""
module demo(A, Y, Z, W);
  input A; wire A;
  output Y; wire Y;
  output Z; wire Z;
  output W; wire W;
  wire _0_;
  wire \bus[1] ;
  wire one;
  sg13g2_tiehi _1_ (.L_HI(one));
  sg13g2_nand2_1 _2_ (.A(A), .B(one), .Y(_0_));
  assign \bus[1]  = _0_;
  sg13g2_inv_1 _3_ (.A(\bus[1] ), .Y(Y));
  assign Z = Y;
  assign W = 1'b0;
endmodule
"""


@needs_kit
def test_convert_handles_assigns_and_ties():
    print("converting the demo netlist")
    ports, cells, loads = convert(parse_verilog(GATES), read_cell_pins(STDCELL), "1f")
    assert ports == ["A", "Y", "Z", "W", "VDDD", "VSS"]
    assert "xn2 n0 A VDDD VDDD VSS sg13g2_nand2_1" in cells or "xn2 bus_1 A VDDD VDDD VSS sg13g2_nand2_1" in cells
    assert any(c.startswith("xbuf_Z Z Y ") for c in cells)
    assert any(c.startswith("xbuf_W W VSS ") for c in cells)
    assert not any("tiehi" in c for c in cells)
    assert len(loads) == 1


def test_spice_names_avoid_numbers():
    assert spice_name("_12_") == "n12"
    assert spice_name("count[3]") == "count_3"


@needs_kit
@pytest.mark.parametrize("cell", ["sg13g2_dfrbpq_1", "sg13g2_dfrbp_1"])
def test_storage_nodes_of_kit_flop(cell):
    print(f"tracing {cell}")
    levels = storage_nodes(*read_subckt(STDCELL, cell))
    assert levels == {"net6": 0, "net4": 1, "net5": 1, "net1": 0, "net2": 0} or levels == {
        "net6": 0, "net4": 1, "net5": 1, "net1": 0, "net2": 0, "Q_N": 0}


@pytest.mark.parametrize(
    "state, count, phase, dll_run",
    [("START", 16, 0b00, 0), ("SETTLE", 2, 0b01, 1), ("LOCK", 7, 0b11, 1), ("RUN", 1, 0b10, 1), ("RUN", 2, 0b10, 0)],
)
def test_state_bits(state, count, phase, dll_run):
    print(f"presetting {state} at count {count}")
    bits = state_bits(state, count, 1)
    assert sum(bits[f"count[{i}]"] << i for i in range(5)) == count
    assert bits["phase[1]"] << 1 | bits["phase[0]"] == phase
    assert bits["dll_run"] == dll_run
    assert bits["valid"] == bits["armed"] == int(state == "RUN")


def test_state_bits_stop_pending():
    print("presetting RUN with EN seen low")
    bits = state_bits("RUN", 9, 0)
    assert bits["valid"] == bits["armed"] == 0
    assert bits["phase[1]"] == 1 and bits["phase[0]"] == 0


@pytest.mark.parametrize("state, count", [("START", 17), ("SETTLE", 24), ("LOCK", 8), ("RUN", 32), ("RUN", -1), ("IDLE", 0)])
def test_state_bits_rejects_bad_input(state, count):
    print(f"rejecting {state} at count {count}")
    with pytest.raises(SystemExit):
        state_bits(state, count, 1)


def test_find_flops_rejects_missing_register():
    print("rejecting a netlist without the phase register")
    netlist = """
module sequencer(CLK, MEDIUM);
  input CLK; wire CLK;
  output MEDIUM; wire MEDIUM;
  wire d;
  sg13g2_dfrbpq_1 _1_ (.CLK(CLK), .D(d), .Q(MEDIUM), .RESET_B(CLK));
endmodule
"""
    with pytest.raises(SystemExit):
        find_flops(parse_verilog(netlist))


SYNTHESISED = Path(__file__).resolve().parents[1] / "build/sequencer/sequencer.v"


@pytest.mark.skipif(not SYNTHESISED.exists(), reason="run make sequencer first")
def test_find_flops_in_synthesised_netlist():
    print(f"finding the registers in {SYNTHESISED}")
    flops = find_flops(parse_verilog(SYNTHESISED.read_text()))
    assert len(flops) == 11
    assert all(cell == "sg13g2_dfrbpq_1" for cell, _ in flops.values())
