"""Gate netlist to kit-cell SPICE tests"""

from pathlib import Path

import pytest

from flomant import cell_netlist
from flomant.cell_netlist import NetlistError, NetNames, parse_kit, parse_verilog, to_spice

CASES = Path(__file__).resolve().parent / "cases" / "cell_netlist"


def generate(order=None) -> str:
    module = parse_verilog((CASES / "routed.v").read_text())
    kit = parse_kit((CASES / "kit.spice").read_text())
    return to_spice(module, kit, order)


def lines_of(text: str) -> list:
    return [line for line in text.splitlines() if line and not line.startswith("*")]


def test_subcircuit_ports_and_instances():
    lines = lines_of(generate())
    assert lines[0] == ".subckt tiny a y bus_1 bus_0 vdd vss"
    # power pins follow each kit cell's own pin order
    assert "xinv_first a vss vss vdd vdd state_0 sky130_fd_sc_hd__inv_1" in lines
    assert "x_4_ vdd vss low sky130_fd_sc_hd__tie_test" in lines
    # an escaped net and a plain one of the same spelling stay apart
    assert "x_6_ state_0 vss vss vdd vdd state_0_2 sky130_fd_sc_hd__inv_1" in lines
    assert "x_3_ a state_0_2 vss vss vdd vdd _3__COUT_open bus_1 sky130_fd_sc_hd__ha_1" in lines


def test_decaps_kept_and_empty_cells_dropped():
    text = generate()
    lines = lines_of(text)
    assert "xFILLER_0_0 vss vss vdd vdd sky130_fd_sc_hd__decap_3" in lines
    assert not any(line.startswith(("xFILLER_0_3", "xTAP_1")) for line in lines)
    assert "2 cells without devices dropped" in text


def test_only_used_kit_cells_copied():
    subcircuits = [line.split()[1] for line in lines_of(generate()) if line.startswith(".subckt")]
    assert subcircuits == ["tiny", "sky130_fd_sc_hd__decap_3", "sky130_fd_sc_hd__ha_1",
                           "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__tie_test"]


def test_port_order_given():
    assert lines_of(generate(["bus", "a", "y"]))[0] == ".subckt tiny bus_1 bus_0 a y vdd vss"
    with pytest.raises(NetlistError, match="missing"):
        generate(["bus", "a"])
    with pytest.raises(NetlistError, match="extra"):
        generate(["bus", "a", "y", "z"])


def test_unknown_cell_fails():
    module = parse_verilog((CASES / "routed.v").read_text())
    kit = parse_kit((CASES / "kit.spice").read_text())
    del kit["sky130_fd_sc_hd__ha_1"]
    with pytest.raises(NetlistError, match="no kit subcircuit"):
        to_spice(module, kit)


def test_garbled_inputs_fail():
    with pytest.raises(NetlistError, match="no .ends"):
        parse_kit(".subckt sky130_fd_sc_hd__inv_1 A Y\nX0 Y A 0 0 nfet\n")
    with pytest.raises(NetlistError, match="one module"):
        parse_verilog("wire a;\n")
    with pytest.raises(NetlistError, match="cannot read"):
        parse_verilog("module m (a);\n input a;\n sky130_fd_sc_hd__inv_1 (.A(a);\nendmodule\n")


def test_names_unique_without_case():
    names = NetNames({"vdd"})
    assert names("x[1]") == "x_1"
    assert names("x_1") == "x_1_2"
    assert names("X_1") == "X_1_3"
    assert names("VDD") == "VDD_2"
    assert names("1'b0") == "vss"


def test_command_line(tmp_path, capsys):
    output = tmp_path / "ctrl.spice"
    status = cell_netlist.main([str(CASES / "routed.v"), str(output), "--kit",
                                str(CASES / "kit.spice"), "--ports", "a y bus"])
    assert status == 0
    assert output.read_text() == generate(["a", "y", "bus"])
    status = cell_netlist.main([str(tmp_path / "absent.v"), str(output), "--kit",
                                str(CASES / "kit.spice")])
    assert status == 1
    assert "absent.v" in capsys.readouterr().err


def test_assigned_port_joins_its_net():
    text = """module m (a, y, z);
 input a;
 output y;
 output z;
 wire y_int;
 sky130_fd_sc_hd__inv_1 _1_ (.A(a), .Y(y_int));
 sky130_fd_sc_hd__inv_1 _2_ (.A(y_int), .Y(z));
 assign y = y_int;
endmodule
"""
    kit = parse_kit((CASES / "kit.spice").read_text())
    lines = lines_of(to_spice(parse_verilog(text), kit))
    assert "x_1_ a vss vss vdd vdd y sky130_fd_sc_hd__inv_1" in lines
    assert "x_2_ y vss vss vdd vdd z sky130_fd_sc_hd__inv_1" in lines
    feedthrough = text.replace("assign y = y_int;", "assign y = a;")
    with pytest.raises(NetlistError, match="needs a device"):
        to_spice(parse_verilog(feedthrough), kit)


def test_wire_capacitance_lumped():
    wires = cell_netlist.parse_spef((CASES / "routed_parasitics.txt").read_text())
    assert wires == pytest.approx({"a": 2e-15, "state[0]": 5e-16, "bus[1]": 1e-15, "low": 2.5e-16})
    module = parse_verilog((CASES / "routed.v").read_text())
    kit = parse_kit((CASES / "kit.spice").read_text())
    lines = lines_of(to_spice(module, kit, wires=wires))
    assert "cw_a a vss 2e-15" in lines
    assert "cw_state_0 state_0 vss 5e-16" in lines
    assert "cw_bus_1 bus_1 vss 1e-15" in lines
    assert "cw_low low vss 2.5e-16" in lines


def test_wire_capacitance_garbled():
    text = (CASES / "routed_parasitics.txt").read_text()
    with pytest.raises(NetlistError, match="C_UNIT"):
        cell_netlist.parse_spef(text.replace("*C_UNIT 1 PF", ""))
    with pytest.raises(NetlistError, match="name map"):
        cell_netlist.parse_spef(text.replace("*4 bus\\[1\\]\n", ""))
    module = parse_verilog((CASES / "routed.v").read_text())
    kit = parse_kit((CASES / "kit.spice").read_text())
    with pytest.raises(NetlistError, match="not in the netlist"):
        to_spice(module, kit, wires={"elsewhere": 1e-15})


def test_open_input_fails():
    text = (CASES / "routed.v").read_text().replace(".A(low),", "")
    kit = parse_kit((CASES / "kit.spice").read_text())
    with pytest.raises(NetlistError, match="input A"):
        to_spice(parse_verilog(text), kit)


def test_junction_areas_from_the_width():
    text = generate()
    line = next(line for line in text.splitlines() if "w=650000u" in line)
    # 0.65 um wide: 0.29 um of diffusion on each side of the gate
    assert line.endswith("ad=0.1885 as=0.1885 pd=1.88 ps=1.88")
    line = next(line for line in text.splitlines() if "w=1e+06u" in line)
    assert line.endswith("ad=0.29 as=0.29 pd=2.58 ps=2.58")


def test_junction_areas_kept_where_given():
    line = "X0 D G S B sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.5 as=0.5 pd=3 ps=3"
    assert cell_netlist.with_junctions(line) == line
    assert cell_netlist.with_junctions("R1 a b 100") == "R1 a b 100"


def test_junction_areas_of_a_garbled_width_fail():
    with pytest.raises(NetlistError, match="width"):
        cell_netlist.with_junctions("X0 D G S B sky130_fd_pr__nfet_01v8 w=0.4x2u l=150000u")
    with pytest.raises(NetlistError, match="width"):
        cell_netlist.with_junctions("X0 D G S B sky130_fd_pr__nfet_01v8 w=0 l=0.15")


def test_kit_cells_alone(tmp_path, capsys):
    output = tmp_path / "drive.spice"
    status = cell_netlist.main(["--cells", "sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__inv_1", str(output),
                                "--kit", str(CASES / "kit.spice")])
    assert status == 0
    lines = lines_of(output.read_text())
    # the cells come in the order asked, each with junction areas
    subckts = [line.split()[1] for line in lines if line.startswith(".subckt")]
    assert subckts == ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__inv_1"]
    assert all("ad=" in line for line in lines if "sky130_fd_pr__" in line)
    status = cell_netlist.main(["--cells", "sky130_fd_sc_hd__buf_2", str(output),
                                "--kit", str(CASES / "kit.spice")])
    assert status == 1
    assert "sky130_fd_sc_hd__buf_2" in capsys.readouterr().err
