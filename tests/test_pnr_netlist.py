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
