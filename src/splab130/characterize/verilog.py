"""Verilog views for synthesis and simulation, from each cell's own .v in cells/library/.

views/verilog/splab130.v           functional models (the cells' .v files, in library order)
views/verilog/splab130__blackbox.v the same modules reduced to their port declarations and marked
                                   (* blackbox *), for tools that must not look inside (Yosys
                                   read_verilog -lib, OpenROAD netlists)
Power pins stay behind `ifdef USE_POWER_PINS as in the cells' files and the kit's.
"""
from __future__ import annotations

import re
from pathlib import Path

from ..errors import InputError

_DECL = re.compile(r"^\s*(module\b|\);|`ifdef|`ifndef|`else|`endif|input\b|output\b|inout\b|"
                   r"endmodule\b|,|[A-Za-z_][\w]*\s*(,|$|\))|`timescale)")


def _read(cell) -> str:
    try:
        text = Path(cell.verilog).read_text()
    except OSError as e:
        raise InputError(f"{cell.verilog}: cannot read the Verilog model ({e.strerror})") from None
    if not re.search(r"^\s*module\s+%s\b" % re.escape(cell.name), text, re.M):
        raise InputError(f"{cell.verilog}: no module {cell.name}")
    return text


def ports(text: str) -> set[str]:
    """Every port name declared input/output/inout in a module text."""
    names = set()
    for m in re.finditer(r"^\s*(input|output|inout)\b([^;]*);", text, re.M):
        names |= {n.strip() for n in re.sub(r"\b(wire|reg)\b|\[[^\]]*\]", "", m.group(2)).split(",")}
    return names


def blackbox(text: str) -> str:
    """The module header and port declarations only, marked blackbox."""
    keep = []
    for line in text.splitlines():
        if line.lstrip().startswith("//") or not line.strip():
            continue
        if _DECL.match(line):
            keep.append(line)
    body = "\n".join(keep)
    return re.sub(r"^(\s*)module\b", r"(* blackbox *)\n\1module", body, count=1, flags=re.M) + "\n"


def write(cells: list, out: Path) -> list[Path]:
    out.mkdir(parents=True, exist_ok=True)
    texts = []
    for cell in cells:
        t = _read(cell)
        want = set(cell.ports)
        if ports(t) != want:
            raise InputError(f"{cell.verilog}: ports {sorted(ports(t))} differ from the cell data's {sorted(want)}")
        texts.append(t)
    head = "// splab130 cell models, gathered from src/splab130/cells/library/*.v by `python -m splab130 views`.\n"
    fun = out / "splab130.v"
    fun.write_text(head + "\n".join(t.rstrip() + "\n" for t in texts))
    bb = out / "splab130__blackbox.v"
    bb.write_text(head.replace("cell models", "blackbox cell models")
                  + "`timescale 1ns / 1ps\n\n" + "\n".join(blackbox(t).replace("`timescale 1ns / 1ps\n", "")
                                                        for t in texts))
    return [fun, bb]
