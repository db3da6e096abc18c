"""`python -m splab130 flow`: a real design (default the gcd of OpenROAD-flow-scripts) synthesized,
placed, routed and signed off on one library: ours (splab130) or the kit's sky130_fd_sc_hd.

Steps, one tool process each, laid out and named as ORFS's scripts (pnr/scripts/): Yosys synthesis,
then OpenROAD floorplan, tapcell, pdn, global_place, resize (repair_design), detail_place, cts
(with repair_timing), global_route (repair_design, repair_timing), global_route_hold (hold repair
at every sign-off corner, repair_antennas with the library's diode), detail_route, fillcell,
final_report (DEF, netlist, one OpenRCX SPEF per RC corner). Sign-off on the merged GDS: Magic
full DRC, the kit's KLayout deck, netgen LVS of Magic's hierarchical extraction against the routed
netlist, check_antennas, and OpenSTA at every corner of signoff.toml (each Liberty corner with its
RC corner's SPEF; setup, hold and the design-rule limits), whose own write_sdc must state what
signoff.toml states.

Direct scripts rather than ORFS's Makefile: ORFS's own LVS (`make lvs`) fails as installed and its
DRC is not the project's, its synthesis wraps the platform's adder and latch maps, which name kit
cells, and its Makefile needs the library laid out as a platform. The scripts keep ORFS's step
order, names and result files (results/1_synth.v ... 6_final.odb), and run through the same
environment variables, so either library goes through the same Tcl.

Everything is written under build/flow/<design>/<library>/; each step's progress and time are
printed and kept in flow.json. Exit 0 only if every sign-off check passes.
"""
from __future__ import annotations

import argparse
import json
import math
import os
import re
import shutil
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import InputError, ToolError, ToolTimeout
from ..jobs import cores
from ..kit import pdk_dir
from ..verify.result import CheckResult
from . import checks, library, merge, netlist, signoff
from .library import HERE, REPO, Library, env_dir, need, platform_dir
from .route import detail_route_figures, tap_distance
from ..tools import need_marker, need_output, reads_output, run

SCRIPTS = HERE / "scripts"
DESIGNS = HERE / "designs"
# (step, script): ORFS's step order; synth runs in Yosys, the rest in OpenROAD
PNR_STEPS = ["floorplan", "tapcell", "pdn", "global_place", "resize", "detail_place", "cts",
             "global_route", "global_route_hold", "detail_route", "fillcell", "final_report"]
# the steps that load every sign-off corner (hold repaired there); the others load signoff.toml's
# setup corners
HOLD_STEPS = {"global_route_hold"}


def settings() -> dict:
    return tomllib.loads((HERE / "flow.toml").read_text())


# the sign-off corners (signoff.toml), each timed with its RC corner
CORNERS = tuple(c.name for c in signoff.corners())
RC_OF = {c.name: c.rc for c in signoff.corners()}


def our_corner_libs(views: Path) -> dict[str, list[Path]]:
    """Our Liberty of each STA corner: views/lib/<characterize.toml lib_name>.lib."""
    from ..characterize.engine import CONFIG
    out = {}
    for c in CORNERS:
        if c not in CONFIG["corners"]:
            raise InputError(f"signoff.toml corner {c}: not a corner of characterize.toml")
        p = views / "lib" / f"{CONFIG['corners'][c]['lib_name']}.lib"
        out[c] = [p] if p.is_file() else []
    return out


def block_settings() -> dict:
    return tomllib.loads((HERE / "block.toml").read_text())


def load_design(name: str) -> dict:
    """A design's TOML (RTL, floorplan) with its clock from signoff.toml."""
    path = DESIGNS / f"{name}.toml"
    if not path.is_file():
        known = ", ".join(sorted(p.stem for p in DESIGNS.glob("*.toml")))
        raise InputError(f"no design {name} (known: {known})")
    design = tomllib.loads(path.read_text())
    # `rtl` lies under $FLOW_HOME; `rtl_here` is RTL in the repository, relative to this TOML's
    # folder, taken as absolute paths (which Flow.env keeps as they are, as it does --rtl's)
    design["rtl"] = design.get("rtl", []) + [str((path.parent / f).resolve()) for f in design.pop("rtl_here", [])]
    design["clock"] = signoff.design_clock(design["name"])
    return design


@dataclass
class FlowLib:
    """A library as the flow needs it: the block's Library plus Liberty per corner and the cells
    the flow picks by role (tie, diode, clock buffers, the buffer for port-to-port wires)."""
    key: str
    label: str
    base: Library
    corner_libs: dict[str, list[Path]]
    tie: list[str]
    diode: str
    clock_buffers: list[str]
    min_buf: list[str]            # cell, input pin, output pin
    dont_use: list[str]
    cells: set[str] = field(default_factory=set)


def liberty_cells(paths: list[Path]) -> set[str]:
    names: set[str] = set()
    for p in paths:
        names |= set(re.findall(r'^\s*cell\s*\(\s*"?([\w$]+)"?\s*\)', p.read_text(), re.M))
    return names


def present(wanted: list[str], have: set[str], role: str, lib: str) -> list[str]:
    found = [c for c in wanted if c in have]
    if not found:
        raise InputError(f"{lib}: no {role} in its Liberty (looked for {', '.join(wanted)})")
    return found


def buffer_of(wanted: list[list[str]], have: set[str], lib: str) -> list[str]:
    cell = present([w[0] for w in wanted], have, "buffer", lib)[0]
    return next(w for w in wanted if w[0] == cell)


def flow_lib(key: str, work: Path, kit_physical: bool = False) -> FlowLib:
    cfg = settings()["libs"].get(key)
    if cfg is None:
        raise InputError(f"no library {key} (known: {', '.join(settings()['libs'])})")
    if key == "ours":
        lib_cfg = block_settings()["library"]
        base = library.ours(lib_cfg)
        if kit_physical:      # the kit's tap and fill cells in our rows, as `block --kit-physical`
            base = library.with_kit_physical(base, block_settings()["kit_physical"], work)
        views = library.views_dir(lib_cfg)
        corner_libs = our_corner_libs(views)
    else:
        pdk = pdk_dir()
        lef = work / "kit_cells.lef"      # OpenROAD names a library after its file: not the tech LEF's name
        work.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(need(pdk / cfg["lef"], "kit LEF"), lef)
        base = Library(need(platform_dir() / "lef/sky130_fd_sc_hd.tlef", "platform tech LEF"), [lef],
                       [need(pdk / cfg["lib"]["tt"], "kit Liberty")], [need(pdk / cfg["gds"], "kit GDS")],
                       [need(pdk / cfg["spice"], "kit SPICE")], [], cfg["tap"], list(cfg["fills"]))
        if any(c not in cfg["lib"] for c in CORNERS):
            raise InputError(f"flow.toml [libs.kit] names no Liberty for {', '.join(c for c in CORNERS if c not in cfg['lib'])}")
        corner_libs = {c: [need(pdk / cfg["lib"][c], f"kit {c} Liberty")] for c in CORNERS}
    for c, libs in corner_libs.items():
        if not libs:
            raise InputError(f"{cfg['label']}: no {c} Liberty")
    have = liberty_cells(corner_libs["tt"])
    present([cfg["tie"][0]], have, "tie cell", cfg["label"])
    present([cfg["diode"]], have, "antenna diode", cfg["label"])
    return FlowLib(key, cfg["label"], base, corner_libs, cfg["tie"], cfg["diode"],
                   present(cfg["clock_buffers"], have, "clock buffer", cfg["label"])[:1],
                   buffer_of(cfg["min_buf"], have, cfg["label"]), list(cfg["dont_use"]), have)


def write_sdc(design: dict, path: Path) -> Path:
    """The design's constraints, from signoff.toml alone (the clock there, or as --period gave it)."""
    path.write_text(signoff.sdc_text(signoff.spec(), design["clock"], design["top"], f"designs/{design['name']}.toml"))
    return path


class Clock:
    """Prints each step with its time and keeps the times (what `make bench` tabulates)."""

    def __init__(self, tag: str) -> None:
        self.tag, self.times, self.start = tag, {}, time.monotonic()

    def say(self, text: str) -> None:
        print(f"[flow {self.tag}] {text}", flush=True)

    def step(self, name: str, fn, *args):
        self.say(f"{name} ...")
        t = time.monotonic()
        out = fn(*args)
        self.times[name] = round(time.monotonic() - t, 2)
        self.say(f"{name} done in {self.times[name]:.1f} s")
        return out


class Flow:
    def __init__(self, design: dict, lib: FlowLib, work: Path, jobs: int, clock: Clock, timeout: float):
        self.design, self.lib, self.work, self.jobs, self.clock, self.timeout = design, lib, work, jobs, clock, timeout
        self.results, self.reports, self.logs = (work / d for d in ("results", "reports", "logs"))
        for d in (self.results, self.reports, self.logs):
            d.mkdir(parents=True, exist_ok=True)
        self.top = design["top"]

    def env(self, **extra) -> dict:
        d, lib, blk = self.design, self.lib, block_settings()
        pdn, rt = blk["pdn"], blk["route"]
        template = tomllib.loads((HERE.parent / "rules" / "template.toml").read_text())
        fl = settings()["flow"]
        spec = signoff.spec()
        e = dict(os.environ)
        e.update({
            "DESIGN_NAME": self.top, "SCRIPTS_DIR": str(SCRIPTS), "PLATFORM_DIR": str(platform_dir()),
            "RESULTS_DIR": str(self.results), "REPORTS_DIR": str(self.reports), "LOG_DIR": str(self.logs),
            "TECH_LEF": str(lib.base.tech_lef), "SC_LEF": " ".join(map(str, lib.base.cell_lefs)),
            # the corners a step loads, as ORFS's read_liberty.tcl reads CORNERS (Flow.openroad sets
            # every sign-off corner for the hold steps)
            "CORNERS": " ".join(spec["repair"]["setup_corners"]),
            **{f"{c.upper()}_LIB_FILES": " ".join(map(str, lib.corner_libs[c])) for c in CORNERS},
            "SYNTH_LIB": str(lib.corner_libs["tt"][0]),
            "SYNTH_MAP_FLOPS": "1" if flops_of(lib) else "0",
            # relative paths under $FLOW_HOME; an absolute one (rtl_here, --rtl) replaces the base
            "VERILOG_FILES": " ".join(str(env_dir("FLOW_HOME") / f) for f in d["rtl"]),
            "SDC_FILE": str(self.results / "1_synth.sdc"),
            "ABC_CLOCK_PERIOD_IN_PS": str(int(d["clock"]["period"] * 1000)),
            "DONT_USE_CELLS": " ".join(lib.dont_use),
            "TIEHI_CELL_AND_PORT": f"{lib.tie[0]} {lib.tie[1]}", "TIELO_CELL_AND_PORT": f"{lib.tie[0]} {lib.tie[2]}",
            "MIN_BUF_CELL_AND_PORTS": " ".join(lib.min_buf),
            "CORE_UTILIZATION": str(d["floorplan"]["utilization"]),
            "CORE_ASPECT_RATIO": str(d["floorplan"]["aspect_ratio"]),
            "CORE_MARGIN": str(d["floorplan"]["core_margin"]),
            "PLACE_SITE": "unithd", "ADDITIONAL_SITES": " ".join(lib.base.extra_sites),
            "IO_PLACER_H": blk["pins"]["hor_layer"], "IO_PLACER_V": blk["pins"]["ver_layer"],
            "TAP_CELL_NAME": lib.base.tap, "TAP_DISTANCE": tap_distance(),
            "PDN_PIN_LAYER": pdn["pin_layer"], "PDN_RAIL_LAYER": pdn["rail_layer"],
            "PDN_RAIL_WIDTH": str(template["row"]["rail_width"]), "PDN_STRAP_LAYER": pdn["strap_layer"],
            "PDN_STRAP_WIDTH": str(pdn["strap_width"]), "PDN_STRAP_PITCH": str(pdn["strap_pitch"]),
            "PDN_STRAP_OFFSET": str(pdn["strap_offset"]),
            "PLACE_DENSITY": str(d["place"]["density"]),
            "CTS_BUF_LIST": " ".join(lib.clock_buffers),
            "TNS_END_PERCENT": str(fl["tns_end_percent"]),
            "MIN_ROUTING_LAYER": rt["min_layer"], "MAX_ROUTING_LAYER": rt["max_layer"],
            "ROUTING_LAYER_ADJUSTMENT": str(fl["routing_layer_adjustment"]),
            "ANTENNA_ITERATIONS": str(fl["antenna_iterations"]),
            "DIODE_CELL": lib.diode, "DROUTE_END_ITER": str(rt["droute_end_iter"]),
            "DETAIL_ROUTE_THREADS": str(spec["route"]["threads"]),
            "FILL_CELLS": " ".join(lib.base.fills),
            # one SPEF per RC corner the sign-off corners name
            "RCX_CORNERS": " ".join(dict.fromkeys(RC_OF.values())),
            **{f"RCX_RULES_{rc.upper()}": str(signoff.rc_rules(rc, spec)) for rc in set(RC_OF.values())},
        })
        e.update(extra)
        return e

    # --- synthesis
    def synth(self) -> Path:
        log = self.logs / "1_synth.log"
        try:
            run(["yosys", "-q", "-c", str(SCRIPTS / "synth.tcl")], self.work, self.timeout, log,
                env=self.env())
        except ToolTimeout:
            raise
        except ToolError as e:
            # Yosys stops at the first ERROR of its script with exit 1: that line (bad RTL, a missing
            # top) says what is wrong with the input; without one the runner's own message stands
            said = yosys_error(log)
            raise (InputError(said) if said else e) from None
        out = need_output(self.results / "1_synth.v", "yosys")
        stat = synth_stat(self.reports / "synth_stat.txt")
        insts = netlist.read_verilog(out)[2]
        # stat is printed just before write_verilog, on the same design: a netlist of another
        # count was cut short or is not this run's
        if stat["cells"] != len(insts):
            raise ToolError(f"yosys's stat counts {stat['cells']} cells, its netlist {out.name} holds {len(insts)}")
        used = {i.cell for i in insts}
        generic = sorted(c for c in used if c.startswith("$"))
        if generic:
            raise InputError(f"{self.lib.label} has no cell for {', '.join(generic[:3])} "
                             f"({'no flip-flop in its Liberty' if any('DFF' in c or 'LATCH' in c for c in generic) else 'unmapped'})")
        foreign = sorted(used - self.lib.cells)
        if foreign:
            raise ToolError(f"synthesis used cells outside {self.lib.label}: {', '.join(foreign[:5])}")
        return out

    def check_clock(self, verilog: Path) -> str:
        port = self.design["clock"]["port"]
        _, ports, _ = netlist.read_verilog(verilog)
        if port not in ports:
            raise InputError(f"{self.top}: no clock port {port} (ports: {', '.join(p for p in ports if '[' not in p)})")
        write_sdc(self.design, self.results / "1_synth.sdc")
        return port

    # --- OpenROAD steps
    def openroad(self, step: str) -> str:
        log = self.logs / f"{step}.log"
        try:
            extra = {"CORNERS": " ".join(CORNERS)} if step in HOLD_STEPS else {}
            out = run(["openroad", "-no_init", "-no_splash", "-exit", str(SCRIPTS / f"{step}.tcl")], self.work,
                      self.timeout, log, env=self.env(**extra))
        except ToolError as e:
            from .route import first_error
            raise ToolError(first_error(log) or str(e)) from None
        return step_done(out, step)

    def spef(self, rc: str) -> Path:
        return self.results / f"6_final_{rc}.spef"

    def sta(self, corner: str) -> dict:
        """OpenSTA at one corner: its Liberty, its RC corner's SPEF, the routed SDC."""
        log = self.logs / f"sta_{corner}.log"
        probe = signoff.probe_net({rc: self.spef(rc) for rc in dict.fromkeys(RC_OF.values())})
        env = self.env(CORNER=corner, STA_LIBS=" ".join(map(str, self.lib.corner_libs[corner])),
                       STA_SDC=str(self.results / "6_final.sdc"), STA_SPEF=str(self.spef(RC_OF[corner])),
                       STA_PROBE_NET=probe)
        out = run(["sta", "-no_init", "-no_splash", "-exit", str(SCRIPTS / "sta.tcl")], self.work, self.timeout,
                  log, env=env)
        s = parse_sta(out, log, corner)
        s["probe_net"] = probe
        s["read_back"] = str(self.reports / f"sta_{corner}.sdc")
        return s


def yosys_error(log: Path) -> str:
    """Yosys's own first error, said once: RTL that does not parse (file:line), a missing top, a
    Liberty without a flip-flop for dfflibmap. Empty when the log holds no ERROR line."""
    text = log.read_text(errors="replace") if log.is_file() else ""
    m = re.search(r"^(?:(\S+?):(\d+): )?ERROR: (.*)$", text, re.M)
    if not m:
        return ""
    where, line, msg = m.groups()
    if where:
        return f"RTL does not parse: {where}:{line}: {msg.strip()}"
    top = re.match(r"Module `\\?(\S+?)' not found", msg)
    if top:
        return f"top module {top.group(1)} not found in the RTL"
    return f"synthesis: {msg.strip()} (log {log})"


# Yosys's stat (tee -o reports/synth_stat.txt in synth.tcl): the count of cells ("14 138.883 cells",
# with -liberty the area between, which it may print as "2.63E+03") and, last, the chip area the
# Liberty gives them
STAT_CELLS = re.compile(r"^\s*(\d+)\s+(?:[\d.]+(?:[eE][+-]?\d+)?\s+)?cells\s*$", re.M)
STAT_AREA = re.compile(r"^\s*Chip area for module '([^']*)':\s*([\d.]+)\s*$", re.M)


@reads_output("Yosys's stat of the synthesized netlist (reports/synth_stat.txt: the cell count, "
              "then the chip area)")
def synth_stat(path: Path) -> dict:
    """{"cells": n, "area": um2} of Yosys's stat -liberty; ToolError naming the line that is missing
    (the file cut short loses the chip area, which stat prints last) or that it cannot read."""
    text = need_output(path, "yosys stat").read_text(errors="replace")
    cells = STAT_CELLS.findall(text)
    if len(cells) != 1:
        raise ToolError(f"yosys stat {path.name}: {'no' if not cells else len(cells)} cell count line"
                        f"{'' if len(cells) < 2 else 's'} ('<n> cells'; one design, flattened)")
    area = STAT_AREA.search(text)
    if not area:
        raise ToolError(f"yosys stat {path.name}: no 'Chip area for module' line (stat stopped before its end)")
    return {"cells": int(cells[0]), "area": float(area.group(2))}


# what sta.tcl prints, one "STA key value" line each, and the unit each is kept in
STA_KEYS = {"wns": 1e9, "tns": 1e9, "hold": 1e9, "power": 1.0,         # OpenSTA's SI units: s to ns, W kept
            "max_slew_violations": 1, "max_capacitance_violations": 1, "max_fanout_violations": 1,
            "probe_cap": 1.0}                                           # report_net's pF
COUNTS = {"max_slew_violations", "max_capacitance_violations", "max_fanout_violations"}
# the line sta.tcl prints last: an output without it stopped before every figure was printed
STA_DONE = "STA done"
# OpenSTA's infinity (1e30 s) is the worst slack of a check that has no path at all: no timed path
# is no constraint met, and read as a slack it would pass any target
STA_INF = 1e29
SLACKS = {"wns": "setup", "tns": "setup", "hold": "hold"}


@reads_output("OpenSTA's sign-off figures at one corner (pnr/scripts/sta.tcl: 'STA key value' lines, "
              "report_net's wire capacitance, 'STA done')")
def parse_sta(out: str, log: Path, corner: str) -> dict:
    """Every figure sta.tcl prints, in the flow's units. ToolError naming the corner when the output
    stops before 'STA done', lacks a figure or has one it cannot read, or when a slack is OpenSTA's
    infinity (the design has no path of that check: nothing was timed)."""
    where = f"sta at {corner}"
    need_marker(out, STA_DONE, where)
    vals: dict[str, str] = {}
    for k, v in re.findall(r"^STA (\w+) (.*?)\s*$", out, re.M):
        if k in vals and vals[k] != v:
            raise ToolError(f"{where}: two values of {k} ({vals[k]}, {v}; log {log})")
        vals[k] = v
    # report_net's "Wire capacitance: 0.0123" (or "min-max" where they differ: the larger, max analysis)
    num = r"(\d[\d.]*(?:[eE][+-]?\d+)?)"
    wire = re.search(rf"^\s*Wire capacitance:\s*{num}(?:-{num})?\s*$", out, re.M)
    if wire:
        vals["probe_cap"] = wire.group(2) or wire.group(1)
    missing = [k for k in STA_KEYS if k not in vals]
    if missing:
        raise ToolError(f"{where} reported no {', '.join(missing)} (log {log})")
    got = {}
    for k, unit in STA_KEYS.items():
        try:
            v = float(vals[k])
        except ValueError:
            raise ToolError(f"{where}: unreadable {k} '{vals[k]}' (log {log})") from None
        if k in SLACKS and (math.isinf(v) or abs(v) >= STA_INF):
            raise ToolError(f"{where}: {k} is {vals[k]}: the design has no {SLACKS[k]} path, and no path is "
                            f"not a met constraint (log {log})")
        if math.isnan(v) or math.isinf(v) or (k in COUNTS and (v < 0 or v != int(v))):
            raise ToolError(f"{where}: unreadable {k} '{vals[k]}' (log {log})")
        got[k] = v * unit
    return got


AREA = re.compile(r"^Design area ([\d.]+) um\^2 ([\d.]+)% utilization\.?\s*$", re.M)
CORE = re.compile(r"^CORE_AREA ([\d.]+)\s*$", re.M)
# the line write_step prints last (pnr/scripts/load.tcl): the step wrote its database and SDC
STEP_DONE = "STEP_DONE"


def flops_of(lib: FlowLib) -> set[str]:
    """Cells of the Liberty with an ff or latch group: what the report counts as flops."""
    text = lib.corner_libs["tt"][0].read_text()
    names = set()
    for m in re.finditer(r'^\s*cell\s*\(\s*"?([\w$]+)"?\s*\)', text, re.M):
        body = text[m.end(): m.end() + 20000]
        end = re.search(r'^\s*cell\s*\(', body, re.M)
        body = body[: end.start()] if end else body
        if re.search(r"^\s*(ff|latch)\s*\(", body, re.M):
            names.add(m.group(1))
    return names


@reads_output("an OpenROAD step's log: its completion line (write_step in pnr/scripts/load.tcl)")
def step_done(out: str, step: str) -> str:
    """out, if the step reached write_step's last line; ToolError naming the step otherwise (a step
    that stopped early leaves the previous step's database for the next one to read)."""
    m = re.search(rf"^{STEP_DONE} (\S+)\s*$", out, re.M)
    if not m:
        need_marker(out, STEP_DONE, f"openroad {step}")
        raise ToolError(f"openroad {step}: unreadable '{STEP_DONE}' line (log {step}.log)")
    return out


@reads_output("report_area_line's figures in an OpenROAD step's log (pnr/scripts/load.tcl: "
              "'Design area ... utilization', then CORE_AREA)")
def area_figures(text: str, where: str) -> dict:
    """The design area, utilisation and core area of the last report_area_line in a log. ToolError
    naming what is missing: the area line, its CORE_AREA line (printed after it), or a figure."""
    cores = list(CORE.finditer(text))
    if not cores:
        raise ToolError(f"no CORE_AREA line in {where}: report_area_line did not run or finish")
    last = cores[-1]
    areas = list(AREA.finditer(text, 0, last.start()))
    if not areas:
        raise ToolError(f"no 'Design area' line before the last CORE_AREA in {where}")
    a = areas[-1]
    between = text[a.end(): last.start()].strip()
    if between:      # report_area_line prints the two lines one after the other
        raise ToolError(f"unreadable lines between 'Design area' and CORE_AREA in {where}: {between[:80]!r}")
    return {"design_area": float(a.group(1)), "utilization": float(a.group(2)), "core_area": float(last.group(1))}


def figures(fl: Flow) -> dict:
    """Cell, flop and area figures of the routed block, before fill (report_design_area in the
    detail_route step: design area counts the cells and taps, not the fill)."""
    log = need_output(fl.logs / "detail_route.log", "openroad detail_route")
    lib = fl.lib
    _, _, insts = netlist.read_verilog(fl.results / "6_final.v")
    physical = {lib.base.tap, *lib.base.fills}
    logic = [i for i in insts if i.cell not in physical]
    flop_cells = flops_of(lib)
    area = area_figures(log.read_text(errors="replace"), f"log {log}")
    return {"cells": len(logic), "flops": sum(i.cell in flop_cells for i in logic),
            "diodes": sum(i.cell == lib.diode for i in logic), **area}


# a figure the run could not measure, said so in flow.json (a run resumed with --from after a run
# that kept no step times has no wall time of detailed routing)
NOT_MEASURED = "not measured"


def routing_effort(log: Path, wall_s: float | str) -> dict:
    """The detailed router's effort on the block, from its log (route.detail_route_figures), and
    the step's wall time (NOT_MEASURED when the step ran in an earlier run that kept no time)."""
    text = need_output(log, "openroad detail_route").read_text(errors="replace")
    figures = detail_route_figures(text, f"log {log}")
    figures.pop("violations_left")      # the block's sign-off judges what is left, not this table
    return {**figures, "wall_s": wall_s}


def signoff_checks(fl: Flow, gds: Path, schematic: Path, names: list[str]) -> list[CheckResult]:
    t = block_settings()["timeout"]
    jobs_of = {
        "magic_drc": lambda: checks.magic_drc(gds, fl.top, fl.work / "magic_drc", t["magic_drc"]),
        "klayout_drc": lambda: checks.klayout_drc(gds, fl.top, fl.work / "klayout_drc", t["klayout_drc"],
                                                  max(1, fl.jobs - 2)),
        "lvs": lambda: checks.lvs(gds, fl.top, schematic, fl.work / "lvs", t),
        "antenna": lambda: checks.antenna(fl.logs / "detail_route.log", fl.top),
    }
    unknown = set(names) - set(jobs_of)
    if unknown:
        raise InputError(f"unknown check {', '.join(sorted(unknown))} (known: {', '.join(jobs_of)})")
    with ThreadPoolExecutor(max_workers=max(1, min(len(names), fl.jobs))) as pool:
        futures = [pool.submit(jobs_of[n]) for n in names]
        return [f.result() for f in futures]


def timing(fl: Flow, corner: str) -> dict:
    """One corner's sign-off STA, with what OpenSTA held compared with signoff.toml."""
    s = fl.sta(corner)
    period = fl.design["clock"]["period"]
    # the worst setup slack, signed: a clock of period - slack just meets the worst path
    s["fmax_mhz"] = round(1000.0 / (period - s["wns"]), 1)
    s["rc"] = RC_OF[corner]
    s["constraints"] = constraint_faults(fl, corner, s)
    return s


def constraint_faults(fl: Flow, corner: str, s: dict) -> list[str]:
    """What OpenSTA used at this corner that signoff.toml does not state: the SDC it wrote back
    from what it held, and the SPEF it read (the probe net's capacitance as OpenSTA saw it, against
    each RC corner's SPEF: it must be the paired one's)."""
    spec = signoff.spec()
    held = signoff.read_back_faults(Path(s["read_back"]), signoff.expected(spec, fl.design["clock"]))
    out = [f"{corner}: {p}" for p in held]
    caps = {}
    for rc in dict.fromkeys(RC_OF.values()):
        net_caps = signoff.spef_net_caps(fl.spef(rc))
        if s["probe_net"] not in net_caps:
            out.append(f"{corner}: the {rc} SPEF has no net {s['probe_net']}: which RC corner was read is not known")
        else:
            caps[rc] = net_caps[s["probe_net"]]
    if len(caps) < len(dict.fromkeys(RC_OF.values())):
        return out
    read = min(caps, key=lambda rc: abs(caps[rc] - s["probe_cap"]))
    if read != RC_OF[corner] or abs(caps[read] - s["probe_cap"]) > 0.01 * caps[read]:
        out.append(f"{corner}: timed with the {read} SPEF (net {s['probe_net']} {s['probe_cap']:.6f} pF; "
                   + ", ".join(f"{rc} {c:.6f}" for rc, c in caps.items()) + f"), spec {RC_OF[corner]}")
    return out


def constraints_result(top: str, sta: dict) -> CheckResult:
    faults = [f for s in sta.values() for f in s["constraints"]]
    return CheckResult("constraints", top, not faults, f"{len(faults)} differ from signoff.toml" if faults
                       else "as signoff.toml", details=faults)


def run_row(design: dict, key: str, root: Path, jobs: int, timeout: float, check_names: list[str],
            start: str = "synth", kit_physical: bool = False, stop: str | None = None,
            work: Path | None = None) -> dict:
    """One library's run of the design, from `start` to the end (or through `stop`: a partial row)."""
    clock = Clock(key)
    work = work or root / key
    steps = ["synth", *PNR_STEPS, "signoff"]
    for s in (start, stop):
        if s is not None and s not in steps:
            raise InputError(f"no step {s} (steps: {', '.join(steps)})")
    first = steps.index(start)
    if first == 0 and work.exists():
        shutil.rmtree(work)
    elif first and not (work / "results").is_dir():
        raise InputError(f"--from {start}: no earlier run in {work}")
    work.mkdir(parents=True, exist_ok=True)
    if first and (work / "flow.json").is_file():      # a resumed run keeps the earlier steps' times
        old = json.loads((work / "flow.json").read_text())["steps"]
        clock.times.update({s: old[s] for s in steps[:first] if s in old})
    lib = flow_lib(key, work, kit_physical and key == "ours")
    fl = Flow(design, lib, work, jobs, clock, timeout)
    clock.say(f"{design['name']} on {lib.label}: clock {design['clock']['period']} ns, "
              f"utilisation {design['floorplan']['utilization']} %")
    if first == 0:
        fl.check_clock(clock.step("synth", fl.synth))
    for step in PNR_STEPS[max(0, first - 1):]:
        if stop and steps.index(step) > steps.index(stop):
            break
        clock.step(step, fl.openroad, step)
    if stop and steps.index(stop) < steps.index("signoff"):
        return {"library": lib.label, "key": key, "design": design["name"], "stopped_after": stop,
                "steps": clock.times}
    gds = clock.step("merge", merge.merge, lib.base, fl.results / "6_final.def", fl.top, fl.results / "6_final.gds")
    schematic = fl.results / "6_final_schematic.spice"
    schematic.write_text(netlist.verilog_to_spice(fl.results / "6_final.v", lib.base.schematics))
    results = signoff_timed(clock, fl, gds, schematic, check_names)
    sta = {c: clock.step(f"sta_{c}", timing, fl, c) for c in CORNERS}
    results.append(constraints_result(fl.top, sta))
    for r in results:
        clock.say(r.line())
        for d in r.details[:10]:
            clock.say(f"      {d}")
    for c, s in sta.items():
        clock.say(f"sta {c}/{s['rc']}: WNS {s['wns']:.3f} ns, TNS {s['tns']:.3f} ns, hold {s['hold']:.3f} ns, "
                  f"fmax {s['fmax_mhz']} MHz, power {s['power'] * 1e3:.3f} mW, violations: slew "
                  f"{s['max_slew_violations']:.0f}, cap {s['max_capacitance_violations']:.0f}, "
                  f"fanout {s['max_fanout_violations']:.0f}")
    # a resumed run's total counts the earlier steps it kept
    total = round(time.monotonic() - clock.start + sum(clock.times[s] for s in steps[:first] if s in clock.times), 2)
    row = {"library": lib.label, "key": key, "design": design["name"], "period": design["clock"]["period"],
           "figures": figures(fl), "routing": routing_effort(fl.logs / "detail_route.log", clock.times.get("detail_route", NOT_MEASURED)),
           "sta": sta, "signoff": signoff.spec(), "steps": clock.times, "total": total,
           "results": [r.to_dict() for r in results], "gds": str(gds)}
    (work / "flow.json").write_text(json.dumps(row, indent=1))
    clock.say(f"total {total:.1f} s")
    return row


def at_utilization(design: dict, util: float) -> dict:
    """The design at another utilisation; placement density kept above it (global placement cannot
    spread cells thinner than they cover the core), as ORFS adds a margin to its density."""
    d = json.loads(json.dumps(design))
    d["floorplan"]["utilization"] = util
    d["place"]["density"] = round(min(1.0, max(design["place"]["density"], util / 100 + settings()["flow"]["density_over_utilization"])), 2)
    return d


def highest_routed(runs: dict[str, dict]) -> float | None:
    """The highest utilisation reached among a sweep's settings that route (None: none routes)."""
    ok = [r["reached"] for r in runs.values() if r["verdict"] == "routes"]
    return max(ok) if ok else None


def sweep(design: dict, keys: list[str], utils: list[float], root: Path, jobs: int, timeout: float) -> dict:
    """Each library's block placed and globally routed at each utilisation (synthesis once, then one
    run per utilisation side by side, each in a folder of its own). A run either routes (global
    routing ends without congestion: a congested route stops the step with GRT's error), is
    congested, or does not place (the cells, grown by timing repair, do not fit the core). The
    utilisation a block reaches is what its cells cover of the core after repair (report_design_area
    at global routing), not the floorplan's setting: timing repair grows the two libraries apart."""
    out: dict = {}
    for k in keys:
        run_row(design, k, root, jobs, timeout, [], stop="synth", work=root / "sweep" / k / "synth")

    def one(k: str, u: float) -> dict:
        work = root / "sweep" / k / f"u{u:g}"
        if work.exists():
            shutil.rmtree(work)
        shutil.copytree(root / "sweep" / k / "synth" / "results", work / "results")
        try:
            run_row(at_utilization(design, u), k, root, 1, timeout, [], start="floorplan", stop="global_route", work=work)
        except (ToolError, InputError) as e:
            why = str(e)
            verdict = ("congested" if "GRT-" in why else "does not place" if "DPL-" in why or "GPL-" in why
                       else "fails")
            return {"verdict": verdict, "error": why}
        log = work / "logs" / "global_route.log"
        try:
            reached = area_figures(log.read_text(errors="replace") if log.is_file() else "", f"log {log}")
        except ToolError as e:
            return {"verdict": "fails", "error": str(e)}
        return {"verdict": "routes", "reached": reached["utilization"]}

    tasks = [(k, u) for k in keys for u in utils]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        runs = dict(zip(tasks, pool.map(lambda t: one(*t), tasks)))
    for k in keys:
        tried = {f"{u:g}": runs[k, u] for u in utils}
        out[k] = {"utilizations": tried, "max_util": highest_routed(tried)}
        print(f"[flow sweep] {design['name']} {k}: routes without congestion up to "
              f"{out[k]['max_util']} % of the core ({', '.join(f'{u:g}: ' + runs[k, u]['verdict'] for u in utils)})",
              flush=True)
    return out


def signoff_timed(clock: Clock, fl: Flow, gds: Path, schematic: Path, names: list[str]) -> list[CheckResult]:
    """The sign-off checks side by side; each one's own time is kept as its step time."""
    results = clock.step("signoff", signoff_checks, fl, gds, schematic, names)
    for r in results:
        clock.times[r.check] = round(r.seconds, 2)
    return results


def parse(argv: list[str]) -> argparse.Namespace:
    p = argparse.ArgumentParser(prog="splab130 flow", description=__doc__.splitlines()[0])
    p.add_argument("--design", default="gcd", help="a design of pnr/designs/ (default gcd)")
    p.add_argument("--libs", default="ours", help="comma list: ours, kit (default ours)")
    p.add_argument("--rtl", type=Path, action="append", help="RTL file(s) instead of the design's")
    p.add_argument("--top", help="top module instead of the design's")
    p.add_argument("--clock", help="clock port instead of the design's")
    p.add_argument("--period", type=float, help="clock period (ns) instead of the design's")
    p.add_argument("--work", type=Path, help="output folder (default build/flow/<design>)")
    p.add_argument("--checks", default="magic_drc,klayout_drc,lvs,antenna", help="sign-off checks")
    p.add_argument("--from", dest="start", default="synth", help="resume at this step (an earlier run's results)")
    p.add_argument("-j", "--jobs", type=int, default=cores(), help="threads")
    # a guard against a hung tool, not a limit on the work: detailed routing of gcd on our cells is
    # 11 CPU-minutes (a stubborn-tiles pass of 9 on 4 threads), past 15 wall minutes on a loaded 2-core machine
    p.add_argument("--timeout", type=float, default=1800, help="seconds per tool call")
    p.add_argument("--kit-physical", action="store_true",
                   help="our cells with the kit's tap and fill cells in the rows (pnr/block.toml [kit_physical])")
    p.add_argument("--report", action="store_true", help="write reports/block.md and its picture")
    p.add_argument("--sweep", help="comma list of utilisations (%%): place and globally route at each "
                   "instead of the flow, for the highest that routes without congestion")
    return p.parse_args(argv)


def main(argv: list[str]) -> int:
    a = parse(argv)
    design = load_design(a.design)
    if a.rtl:
        for f in a.rtl:
            if not f.is_file():
                raise InputError(f"no such RTL file: {f}")
        design["rtl"] = [str(f.resolve()) for f in a.rtl]
    if a.top:
        design["top"] = a.top
    if a.clock:
        design["clock"]["port"] = a.clock
    if a.period:
        design["clock"]["period"] = a.period
    keys = [k for k in a.libs.split(",") if k]
    root = (a.work or REPO / "build" / "flow" / design["name"]).resolve()
    if "ours" in keys:
        from ..cells.build import ensure_built
        print("[flow] our cells: building any that are stale", flush=True)
        ensure_built(a.jobs)
    if a.sweep:
        found = sweep(design, keys, [float(u) for u in a.sweep.split(",")], root, a.jobs, a.timeout)
        if a.report:
            from . import flow_report
            flow_report.record_routing(design["name"], {k: {"sweep": v} for k, v in found.items()})
        return 0
    rows = [run_row(design, k, root, a.jobs, a.timeout, a.checks.split(","), a.start, a.kit_physical) for k in keys]
    (root / "rows.json").write_text(json.dumps(rows, indent=1))
    if a.report:
        from . import flow_report
        flow_report.write(rows, root)
    return 0 if all(all(r["passed"] for r in row["results"]) for row in rows) else 1
