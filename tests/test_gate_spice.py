from pathlib import Path

import pytest

from flow import gate_spice

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def library():
    ports = gate_spice.subckt_ports((CASES / "flow_cells.spice").read_text())
    outputs = gate_spice.output_pins((CASES / "flow_cells.lib").read_text())
    return ports, outputs


def spice_lines(verilog, library):
    module = gate_spice.parse_verilog(verilog)
    return gate_spice.write_spice(module, *library).splitlines()


def test_kit_port_order(library):
    ports, outputs = library
    assert ports["sky130_fd_sc_hd__dfrtp_1"] == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert ports["sky130_fd_sc_hd__inv_1"] == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert outputs["sky130_fd_sc_hd__conb_1"] == {"HI", "LO"}
    assert outputs["sky130_fd_sc_hd__dfrtp_1"] == {"Q"}


def test_netlist_in_kit_order(library):
    lines = spice_lines((CASES / "flow_gates.v").read_text(), library)
    assert lines == [
        ".subckt toggle CLK RST_N Q1 Q0 VDD VSS",
        "X_1_ Q1 VSS VSS VDD VDD n__0_ sky130_fd_sc_hd__inv_1",
        "X_2_ CLK n__0_ RST_N VSS VSS VDD VDD Q1 sky130_fd_sc_hd__dfrtp_1",
        "X_3_ VSS VSS VDD VDD n_tie X_3__LO_open sky130_fd_sc_hd__conb_1",
        "X_4_ CLK Q1 n_tie VSS VSS VDD VDD Q0 sky130_fd_sc_hd__dfrtp_1",
        ".ends toggle",
    ]


def test_constant_goes_to_rail(library):
    verilog = """module tie(Y);
  output Y;
  wire Y;
  sky130_fd_sc_hd__inv_1 _1_ (.A(1'h0), .Y(Y));
endmodule
"""
    assert spice_lines(verilog, library)[1] == "X_1_ VSS VSS VSS VDD VDD Y sky130_fd_sc_hd__inv_1"


def test_unknown_cell_fails(library):
    verilog = (CASES / "flow_gates.v").read_text().replace("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_7")
    with pytest.raises(gate_spice.NetlistError, match="inv_7"):
        spice_lines(verilog, library)


def test_missing_input_fails(library):
    verilog = (CASES / "flow_gates.v").read_text().replace("    .RESET_B(RST_N)\n", "")
    with pytest.raises(gate_spice.NetlistError, match="RESET_B"):
        spice_lines(verilog, library)


def test_unknown_pin_fails(library):
    verilog = (CASES / "flow_gates.v").read_text().replace(".RESET_B(RST_N)", ".SET_B(RST_N)")
    with pytest.raises(gate_spice.NetlistError, match="SET_B"):
        spice_lines(verilog, library)


def test_garbled_netlist_fails():
    with pytest.raises(gate_spice.NetlistError):
        gate_spice.parse_verilog("module broken(A);\n  input A;\n  sky130_fd_sc_hd__inv_1 _1_ .A(A);\nendmodule\n")
    with pytest.raises(gate_spice.NetlistError):
        gate_spice.parse_verilog("")
