"""DEF + cell GDS -> one GDS, with KLayout's LEF/DEF reader (as ORFS's def2stream does, in-process).

The layer map is the platform's KLayout tech (sky130hd.lyt), read at run time. Macros are
resolved against the cells' own GDS (macro_layouts), so every instance carries the drawn cell,
not its LEF abstract; a macro without a GDS cell is an error, never an empty box. The DEF must be
whole (OpenROAD writes END DESIGN last) and every component it declares placed: KLayout reads a
line it takes for a comment as nothing, which would drop a cell unseen.
"""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as kdb

from ..errors import ToolError
from ..tools import need_output, reads_output
from .library import Library, platform_dir


def layout_options(lib: Library, gds_layouts: list) -> kdb.LoadLayoutOptions:
    tech = kdb.Technology()
    tech.load(str(platform_dir() / "sky130hd.lyt"))
    opts = tech.load_layout_options
    cfg = opts.lefdef_config
    cfg.lef_files = [str(lib.tech_lef), *map(str, lib.cell_lefs)]
    cfg.read_lef_with_def = False
    cfg.macro_layouts = gds_layouts
    cfg.macro_resolution_mode = 2          # always the GDS cell, never the LEF geometry
    opts.lefdef_config = cfg
    return opts


@reads_output("OpenROAD's DEF of the routed block, read by KLayout's DEF reader (END DESIGN last; "
              "every declared component placed)")
def merge(lib: Library, def_path: Path, top: str, out: Path) -> Path:
    text = need_output(def_path, "openroad write_def", "END DESIGN").read_text(errors="replace")
    declared = re.findall(r"^COMPONENTS (\d+) ;", text, re.M)
    if len(declared) != 1:
        raise ToolError(f"{Path(def_path).name}: {'no' if not declared else 'more than one'} COMPONENTS line")
    gds_layouts = []
    for g in lib.gds:
        ly = kdb.Layout()
        ly.read(str(g))
        gds_layouts.append(ly)
    layout = kdb.Layout()
    try:
        layout.read(str(def_path), layout_options(lib, gds_layouts))
    except RuntimeError as e:
        raise ToolError(f"KLayout cannot read {def_path.name}: {str(e).splitlines()[0]}") from None
    top_cell = layout.cell(top)
    if top_cell is None:
        raise ToolError(f"{def_path.name}: no top cell {top} after reading the DEF")
    placed = sum(i.size() for i in top_cell.each_inst() if not i.cell.name.startswith("VIA_"))
    if placed != int(declared[0]):
        raise ToolError(f"{def_path.name} declares {declared[0]} components, KLayout placed {placed}")
    used = {layout.cell(i).name for i in top_cell.called_cells()}
    empty = sorted(n for n in used if layout.cell(n).is_empty() and not n.startswith("VIA_"))
    if empty:
        raise ToolError(f"merge: cells without layout: {', '.join(empty)}")
    out_ly = kdb.Layout()
    out_ly.dbu = layout.dbu
    out_ly.create_cell(top).copy_tree(top_cell)
    _draw_io_pins(out_ly, out_ly.cell(top))
    out_ly.write(str(out))
    return out


def _draw_io_pins(ly: kdb.Layout, top: kdb.Cell) -> None:
    """The block's own IO pins (DEF PINS) are metal the router lands on: the platform's layer
    map writes them on the pin purpose only, so copy them onto the drawing purpose. Without this
    a short route into a pin leaves a piece under the metal's minimum area in the KLayout deck
    (which reads drawing only; Magic merges the pin purpose into the metal)."""
    from ..rules import rules
    R = rules()
    for name in ("met1", "met2", "met3", "met4", "met5"):
        try:
            pin, drawing = R.gds(name, "pin"), R.gds(name, "drawing")
        except KeyError:
            continue
        li = ly.find_layer(*pin)
        if li is None:
            continue
        shapes = kdb.Region(top.shapes(li))       # the top cell's own: the cells' pins stay as drawn
        if not shapes.is_empty():
            top.shapes(ly.layer(*drawing)).insert(shapes)
