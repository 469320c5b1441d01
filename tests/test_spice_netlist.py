from pathlib import Path

import pytest

from araqsel import spice_netlist
from araqsel.spice_netlist import NetlistError, convert, read_cell_ports

CASES = Path(__file__).parent / "cases"
CELLS = CASES / "netlist_cells.spice"


@pytest.fixture
def cell_ports():
    return read_cell_ports(CELLS)


def module(body, ports="a, y", declarations="input a; output y;"):
    return f"module top({ports});\n{declarations}\n{body}\nendmodule\n"


def test_cell_ports_follow_continuation_lines(cell_ports):
    assert cell_ports["sky130_fd_sc_hd__dfxtp_1"] == ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert cell_ports["sky130_fd_sc_hd__inv_1"] == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


def test_counter_matches_reference(cell_ports, tmp_path):
    output = tmp_path / "counter.spice"
    status = spice_netlist.main([str(CASES / "netlist_counter.v"), "--cells", str(CELLS), "-o", str(output)])
    assert status == 0
    assert output.read_text() == (CASES / "netlist_counter.spice").read_text()


def test_pins_are_placed_by_cell_order_not_by_instance_order(cell_ports):
    text = module("sky130_fd_sc_hd__nand2_1 g (.Y(y), .B(b), .A(a));", "a, b, y", "input a, b; output y;")
    line = [line for line in convert(text, cell_ports).splitlines() if line.startswith("Xg")][0]
    assert line.split() == ["Xg", "A", "B", "VSS", "VSS", "VDDD", "VDDD", "Y", "sky130_fd_sc_hd__nand2_1"]


def test_power_and_ground_names(cell_ports):
    text = module("sky130_fd_sc_hd__inv_1 g (.A(a), .Y(y));")
    spice = convert(text, cell_ports, power="VPWR_MAIN", ground="GND_MAIN")
    assert ".subckt top VPWR_MAIN GND_MAIN A Y" in spice
    assert "Xg A GND_MAIN GND_MAIN VPWR_MAIN VPWR_MAIN Y sky130_fd_sc_hd__inv_1" in spice


def test_bus_order_follows_declaration(cell_ports):
    ascending = module("sky130_fd_sc_hd__inv_1 g0 (.A(a[0]), .Y(y[0]));\n"
                       "sky130_fd_sc_hd__inv_1 g1 (.A(a[1]), .Y(y[1]));",
                       "a, y", "input [0:1] a; output [1:0] y;")
    header = convert(ascending, cell_ports).splitlines()[1].split()
    assert header[4:] == ["A_0_", "A_1_", "Y_1_", "Y_0_"]


def test_constant_inputs_go_to_the_rails(cell_ports):
    text = module("sky130_fd_sc_hd__nand2_1 g (.A(a), .B(1'b1), .Y(y));\n"
                  "sky130_fd_sc_hd__nand2_1 h (.A(1'b0), .B(a), .Y(z));",
                  "a, y, z", "input a; output y, z;")
    spice = convert(text, cell_ports)
    assert "Xg A VDDD VSS VSS VDDD VDDD Y" in spice
    assert "Xh VSS A VSS VSS VDDD VDDD Z" in spice


def test_constant_outputs_get_tie_cells_of_the_right_side(cell_ports):
    text = module("assign y = 1'b0;\nassign z = 1'b1;", "y, z", "output y, z;")
    spice = convert(text, cell_ports)
    assert "Xtie_Y VSS VSS VDDD VDDD tie_Y_HI Y sky130_fd_sc_hd__conb_1" in spice
    assert "Xtie_Z VSS VSS VDDD VDDD Z tie_Z_LO sky130_fd_sc_hd__conb_1" in spice


def test_open_output_pin_gets_its_own_node(cell_ports):
    text = module("sky130_fd_sc_hd__inv_1 g (.A(a), .Y());\nsky130_fd_sc_hd__inv_1 h (.A(a), .Y(y));")
    assert "Xg A VSS VSS VDDD VDDD Xg_Y sky130_fd_sc_hd__inv_1" in convert(text, cell_ports)


@pytest.mark.parametrize("body, ports, declarations, message", [
    ("sky130_fd_sc_hd__nor2_1 g (.A(a), .B(a), .Y(y));", "a, y", "input a; output y;", "unknown cell"),
    ("sky130_fd_sc_hd__inv_1 g (.A(a), .Z(y));", "a, y", "input a; output y;", "has no pin Z"),
    ("sky130_fd_sc_hd__nand2_1 g (.A(a), .Y(y));", "a, y", "input a; output y;", "no connection on B"),
    ("sky130_fd_sc_hd__inv_1 g (.A(), .Y(y));", "y", "output y;", "input A of g is open"),
    ("sky130_fd_sc_hd__inv_1 g (.A(a), .Y(w));", "a, y", "input a; output y; wire w;", "output y is not driven"),
    ("sky130_fd_sc_hd__inv_1 g (.A(a), .Y(y));\nsky130_fd_sc_hd__inv_1 h (.A(a), .Y(y));",
     "a, y", "input a; output y;", "several drivers"),
    ("sky130_fd_sc_hd__inv_1 g (.A(w), .Y(y));", "y", "output y; wire w;", "is not driven"),
    ("sky130_fd_sc_hd__inv_1 g (.A(y), .Y(a));", "a, y", "input a; output y;", "input a is driven"),
    ("assign y = a;", "a, y", "input a; output y;", "need"),
    ("sky130_fd_sc_hd__inv_1 g (.A(a), .Y(y));\nassign y = 1'b1;", "a, y", "input a; output y;", "driven and tied"),
    ("sky130_fd_sc_hd__inv_1 g (.A(a[2]), .Y(y));", "a, y", "input [1:0] a; output y;", "outside"),
    ("sky130_fd_sc_hd__inv_1 g (.A(b), .Y(y));", "a, y", "input a; output y;", "not declared"),
    ("sky130_fd_sc_hd__inv_1 g (.A(1'bx), .Y(y));", "y", "output y;", "undefined constant"),
    ("sky130_fd_sc_hd__inv_1 g (a, y);", "a, y", "input a; output y;", "by name"),
    ("sky130_fd_sc_hd__inv_1 g (.A(a), .A(a), .Y(y));", "a, y", "input a; output y;", "connected twice"),
])
def test_faulty_netlists_are_refused(cell_ports, body, ports, declarations, message):
    with pytest.raises(NetlistError, match=message):
        convert(module(body, ports, declarations), cell_ports)


def test_garbled_text_is_refused(cell_ports):
    with pytest.raises(NetlistError):
        convert("module top(a); input a; sky130_fd_sc_hd__inv_1 g (.A(a) .Y(a));", cell_ports)
    with pytest.raises(NetlistError):
        convert("module top(a); input a; @@@ endmodule", cell_ports)
    with pytest.raises(NetlistError):
        convert("", cell_ports)


def test_two_modules_need_a_top(cell_ports):
    text = module("sky130_fd_sc_hd__inv_1 g (.A(a), .Y(y));") + module("").replace("top", "other")
    with pytest.raises(NetlistError, match="give the top"):
        convert(text, cell_ports)
    assert ".subckt top " in convert(text, cell_ports, top="top")


def test_hierarchy_is_refused(cell_ports):
    text = module("") .replace("top", "leaf") + module("leaf u (.a(a), .y(y));")
    with pytest.raises(NetlistError, match="flatten"):
        convert(text, cell_ports, top="top")


def test_cells_file_without_subcircuits_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(NetlistError):
        read_cell_ports(empty)


def test_command_fails_on_missing_or_bad_input(tmp_path, capsys):
    output = tmp_path / "out.spice"
    assert spice_netlist.main([str(tmp_path / "missing.v"), "--cells", str(CELLS), "-o", str(output)]) == 1
    bad = tmp_path / "bad.v"
    bad.write_text("module top(a); input a;\n")
    assert spice_netlist.main([str(bad), "--cells", str(CELLS), "-o", str(output)]) == 1
    assert not output.exists()
    assert "spice_netlist:" in capsys.readouterr().err
