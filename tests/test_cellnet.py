"""Tests of the Verilog to SPICE cell netlist converter."""

import os
from pathlib import Path

import pytest

from hopbridge import cellnet
from hopbridge.cellnet import NetlistError

CASES = Path(__file__).parent / "cases" / "cellnet"


def library():
    return cellnet.cell_ports((CASES / "cells.spice").read_text())


def convert(text, source="small.v"):
    return cellnet.to_spice(cellnet.parse_verilog(text), library(), source=source)


def small():
    return (CASES / "small.v").read_text()


def test_small_netlist_gives_known_spice():
    print("small netlist against its known SPICE")
    assert convert(small()) == (CASES / "small.spice").read_text()


def test_kit_port_order_is_used():
    print("pins follow the library, not the order written in Verilog")
    lines = convert(small()).splitlines()
    flop = next(line for line in lines if line.endswith("sg13g2_dfrbpq_1"))
    assert flop.split()[1:5] == ["q", "clk", "state_1", "_0_"]
    swapped = library()
    swapped["sg13g2_nor2b_1"] = ["Y", "B_N", "A", "VDD", "VSS"]
    text = cellnet.to_spice(cellnet.parse_verilog(small()), swapped)
    assert "X_1_ _0_ reset_n pd VDD VSS sg13g2_nor2b_1" in text
    assert "X_1_ _0_ pd reset_n VDD VSS sg13g2_nor2b_1" not in text


def test_continued_subckt_line_is_read():
    assert library()["sg13g2_dfrbpq_1"] == ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]


def test_kit_library_orders():
    print("port order of the kit's own cell netlist")
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    ports = cellnet.cell_ports(kit.read_text())
    assert ports["sg13g2_dfrbpq_1"] == ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert ports["sg13g2_dllrq_1"] == ["Q", "D", "GATE_N", "RESET_B", "VDD", "VSS"]
    assert ports["sg13g2_nor2b_1"] == ["Y", "A", "B_N", "VDD", "VSS"]


def test_unconnected_output_gets_its_own_node():
    text = convert(small().replace(".Y(_0_)", ".Y()"))
    assert "X_1_ nc__1__Y pd reset_n VDD VSS sg13g2_nor2b_1" in text


@pytest.mark.parametrize("edit, message", [
    (("sg13g2_tiehi", "sg13g2_tiehi_9"), "not in the cell library"),
    ((".A(pd),", ".C(pd),"), "has no pin C"),
    ((".A(pd),", ""), "pin A of _1_"),
    ((".D(\\state[1] )", ".D(1'h1)"), "constant"),
    ((".D(\\state[1] )", ".D({pd, clk})"), "concatenation"),
    (("assign q = alias_of_q;", "assign q = pd;"), "joined without a cell"),
    ((".CLK(clk),", ".CLK(clk),\n    .VDD(pd),"), "supply pin"),
    (("endmodule", ""), "ends early"),
    (("    .A(pd),", "    .A(pd)) ,"), "expected"),
    (("wire _0_;", "wire _0_; #"), "unexpected text"),
    (("sg13g2_tiehi _2_", "sg13g2_tiehi _1_"), "two instances"),
])
def test_bad_netlist_fails(edit, message):
    text = small().replace(*edit)
    assert text != small()
    with pytest.raises(NetlistError, match=message):
        convert(text)


def test_colliding_node_names_fail():
    print("state[1] and state_1 would share a node")
    text = small().replace("wire alias_of_q;", "wire alias_of_q;\n  wire state_1;").replace(
        "  assign q", "  sg13g2_tiehi _3_ (\n    .L_HI(state_1)\n  );\n  assign q")
    with pytest.raises(NetlistError, match="both become node"):
        convert(text)


def test_empty_library_fails():
    with pytest.raises(NetlistError):
        cellnet.cell_ports("* no cells here\n")


def test_command_line(tmp_path, capsys):
    out = tmp_path / "small.spice"
    assert cellnet.main(["cellnet", str(CASES / "small.v"), str(CASES / "cells.spice"), str(out)]) == 0
    assert out.read_text() == (CASES / "small.spice").read_text()
    garbled = tmp_path / "garbled.v"
    garbled.write_text("module (;\n")
    assert cellnet.main(["cellnet", str(garbled), str(CASES / "cells.spice"), str(tmp_path / "x.spice")]) == 1
    assert not (tmp_path / "x.spice").exists()
