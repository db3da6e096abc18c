"""The block netlist: every logic cell once, all connected, and its SPICE conversion."""
from __future__ import annotations


import pytest

from splab130.errors import InputError
from splab130.pnr.netlist import LogicCell, plan_instances, read_verilog, render_verilog, verilog_to_spice

CELLS = [LogicCell("lib__inv_1", ["A"], ["Y"]), LogicCell("lib__mux2_1", ["A0", "A1", "S"], ["X"]),
         LogicCell("lib__conb_1", [], ["HI", "LO"]), LogicCell("lib__nand2_1", ["A", "B"], ["Y"])]
CDL = """.SUBCKT lib__inv_1 A VGND VNB VPB VPWR Y
.ENDS
.SUBCKT lib__mux2_1 A0 A1 S VGND VNB VPB VPWR X
.ENDS
.SUBCKT lib__conb_1 HI LO VGND VNB VPB VPWR
.ENDS
.SUBCKT lib__nand2_1 A B VGND VNB VPB VPWR
+ Y
.ENDS
"""


def test_every_cell_once_and_connected():
    ins, outs, insts = plan_instances(CELLS, 2)
    assert [i.cell for i in insts] == [c.name for c in CELLS]
    driven = {n for i, c in zip(insts, CELLS) for p, n in i.pins.items() if p in c.outputs}
    read = {n for i, c in zip(insts, CELLS) for p, n in i.pins.items() if p in c.inputs}
    assert set(outs) == driven - read            # unread outputs leave the block
    assert set(ins) <= read and read <= set(ins) | driven
    for i, c in zip(insts, CELLS):               # no cell gets one net on two inputs
        nets = [i.pins[p] for p in c.inputs]
        assert len(nets) == len(set(nets))


def test_verilog_round_trip_and_spice(tmp_path):
    ins, outs, insts = plan_instances(CELLS, 2)
    v = tmp_path / "b.v"
    v.write_text(render_verilog("b", ins, outs, insts))
    top, ports, parsed = read_verilog(v)
    assert top == "b" and ports == ins + outs
    assert [(i.name, i.cell, i.pins) for i in parsed] == [(i.name, i.cell, i.pins) for i in insts]
    cdl = tmp_path / "c.cdl"
    cdl.write_text(CDL)
    spice = verilog_to_spice(v, [cdl])
    nand = next(l for l in spice.splitlines() if l.endswith("lib__nand2_1"))
    i = insts[3]
    assert nand.split()[1:-1] == [i.pins["A"], i.pins["B"], "VGND", "VGND", "VPWR", "VPWR", i.pins["Y"]]


def test_cell_without_schematic_is_input_error(tmp_path):
    ins, outs, insts = plan_instances(CELLS, 2)
    v = tmp_path / "b.v"
    v.write_text(render_verilog("b", ins, outs, insts))
    cdl = tmp_path / "c.cdl"
    cdl.write_text(CDL.split(".SUBCKT lib__conb_1")[0])
    with pytest.raises(InputError, match="lib__conb_1"):
        verilog_to_spice(v, [cdl])


ROUTED = r"""module top (clk, \d[1] , d, q);
  input clk;
  input [1:0] d;
  output q;
  wire \a.b[0] ;
  wire q_int;
  lib__nand2_1 _1_ (.A(d[1]), .B(\a.b[0] ), .Y(q_int));
  lib__inv_1 \u.x  (.A(d[0]), .Y(\a.b[0] ));
  assign q = q_int;
endmodule
"""


def test_reads_what_yosys_and_openroad_write(tmp_path):
    """Bus ports expand to bits (msb first), escaped names lose the backslash, and an assign
    between two nets makes them one net (OpenROAD names a port's net apart from the port)."""
    v = tmp_path / "r.v"
    v.write_text(ROUTED.replace(r"\d[1] , ", ""))
    top, ports, insts = read_verilog(v)
    assert top == "top" and ports == ["clk", "d[1]", "d[0]", "q"]
    assert [(i.name, i.cell) for i in insts] == [("_1_", "lib__nand2_1"), ("u.x", "lib__inv_1")]
    assert insts[0].pins == {"A": "d[1]", "B": "a.b[0]", "Y": "q"}
    assert insts[1].pins == {"A": "d[0]", "Y": "a.b[0]"}


@pytest.mark.parametrize("damage", ["assign q = 1'b0;", "lib__inv_1 _9_ (.A(1'b1), .Y(q_int));"])
def test_constants_have_no_cell(tmp_path, damage):
    """Damaged twin: a constant, assigned or on a pin, stands for nothing in the layout."""
    v = tmp_path / "r.v"
    v.write_text(ROUTED.replace(r"\d[1] , ", "").replace("  assign q = q_int;", "  " + damage))
    with pytest.raises(InputError, match="constant|assign"):
        read_verilog(v)
