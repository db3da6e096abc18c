# Run by `openroad -python`: the detailed router's own pin-access stage on a small block of every
# cell of a library, all in one orientation, and its access points per pin written as JSON.
#
# Every cell stands alone (a column of 7.82 um steps, the least common multiple of the 0.46 um site
# and the 0.34 um met1 pitch, apart), so every instance sees the same track alignment: a cell's
# origin lies on a met1 track origin and a site, as at the die's corner. The platform's tracks
# (make_tracks.tcl) and the tech LEF's vias are the router's. Settings come from the environment,
# as in the flow's Tcl steps.
import json
import os

from openroad import Design, Tech

env = os.environ
tech = Tech()
tech.readLef(env["TECH_LEF"])
for lef in env["SC_LEF"].split():
    tech.readLef(lef)
design = Design(tech)
design.readVerilog(env["PA_VERILOG"])
design.link(env["PA_TOP"])
design.evalTclString("set_thread_count 1")

step = float(env["PA_COLUMN_STEP"])         # um, a multiple of the site and of the met1 pitch
band = float(env["PA_BAND"])                # um, a double row: every cell fits one band
width = float(env["PA_ROW_WIDTH"])
orient = env["PA_ORIENT"]                   # R0 (a row as drawn) or MX (a flipped row)
block = design.getBlock()
insts = sorted(block.getInsts(), key=lambda i: i.getName())
dbu = block.getDbUnitsPerMicron()

# lay the cells out in columns, bands of double rows upwards, then size the core to hold them
x, y, spots = 0.0, 0.0, []
for inst in insts:
    w = inst.getMaster().getWidth() / dbu
    columns = -(-(w + 0.92) // step)         # at least two sites clear of the next cell
    if x and x + columns * step > width:
        x, y = 0.0, y + band
    spots.append((inst, x, y))
    x += columns * step
rows_top = y + band
margin = 2 * step                           # a core origin on a site and on a met1 track
sites = " ".join(env["ADDITIONAL_SITES"].split())
design.evalTclString(
    f"initialize_floorplan -die_area {{0 0 {width + 2 * margin} {rows_top + 2 * margin}}} "
    f"-core_area {{{margin} {margin} {width + margin} {rows_top + margin}}} -site {env['PLACE_SITE']}"
    + (f" -additional_sites {{{sites}}}" if sites else ""))
design.evalTclString(f"source {env['PLATFORM_DIR']}/make_tracks.tcl")
core = block.getCoreArea()
x0, y0 = core.xMin(), core.yMin()
for inst, cx, cy in spots:
    h = inst.getMaster().getHeight() / dbu
    # a flipped instance sits in a flipped row: one row up (a single-height cell), two (a double one)
    up = 0.0 if orient == "R0" else h
    inst.setOrient(orient)
    inst.setLocation(x0 + round(cx * dbu), y0 + round((cy + up) * dbu))
    inst.setPlacementStatus("PLACED")

design.evalTclString(f"set_routing_layers -signal {env['MIN_ROUTING_LAYER']}-{env['MAX_ROUTING_LAYER']}")
# the router's own settings: its first pass takes every access point on the grid, then off-grid
# kinds only until a pin has a few
design.evalTclString("pin_access")

# Access points are stored per master pin; every instance here is the one instance of its master
# (one orientation, one alignment), so all of a pin's points are that instance's.
out: dict = {}
for ap in block.getAccessPoints():
    mpin = ap.getMPin()
    if mpin is None:
        continue
    pins = out.setdefault(mpin.getMaster().getName(), {})
    pins.setdefault(mpin.getMTerm().getName(), []).append(list(ap.getPoint()))
for inst in insts:
    pins = out.setdefault(inst.getMaster().getName(), {})
    for it in inst.getITerms():
        mt = it.getMTerm()
        if mt.getSigType() not in ("POWER", "GROUND"):
            pins.setdefault(mt.getName(), [])
# "complete": the reader takes the file only with it (every instance's pins were listed above)
with open(env["PA_JSON"], "w") as f:
    json.dump({"orient": orient, "dbu": dbu, "access_points": out, "complete": True}, f, indent=1, sort_keys=True)
