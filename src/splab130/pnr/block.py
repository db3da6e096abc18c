"""`python -m splab130 block`: place and route a block that uses every row cell, then check it.

Stages: netlist (one instance per logic cell, from the cell data) -> OpenROAD (floorplan, taps,
power, placement, routing, fill) -> merged GDS (KLayout) -> Magic full DRC, KLayout deck, LVS,
the three checks in parallel. Everything is written under build/pnr/; progress and the time of
each stage are printed. Exit 0 only if every check passes.
"""
from __future__ import annotations

import argparse
import json
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..errors import InputError
from . import checks, library, merge, netlist, route
from .library import HERE, REPO
from ..jobs import cores


def settings() -> dict:
    return tomllib.loads((HERE / "block.toml").read_text())


def parse(argv: list[str]) -> argparse.Namespace:
    p = argparse.ArgumentParser(prog="splab130 block", description=__doc__.splitlines()[0])
    p.add_argument("--standin", action="store_true",
                   help="build from the kit's sky130_fd_sc_hd cells (flow development only)")
    p.add_argument("--kit-physical", action="store_true",
                   help="our logic cells with the kit's tap and fill cells in the rows (block.toml [kit_physical])")
    p.add_argument("-j", "--jobs", type=int, default=cores(), help="threads / parallel checks")
    p.add_argument("--work", type=Path, help="output folder (default build/pnr/ours or build/pnr/standin)")
    p.add_argument("--netlist", type=Path, help="use this structural Verilog instead of generating one")
    p.add_argument("--gds", type=Path, help="skip place and route: check this merged GDS against --netlist")
    p.add_argument("--manifest", type=Path, help="cell manifest (default build/manifest.json)")
    p.add_argument("--checks", default="magic_drc,klayout_drc,lvs,antenna",
                   help="comma list of checks to run (antenna reads the routing run: not with --gds)")
    return p.parse_args(argv)


class Clock:
    """Prints each stage with its time, and keeps the times for the summary."""

    def __init__(self) -> None:
        self.times: dict[str, float] = {}
        self.start = time.monotonic()

    def say(self, text: str) -> None:
        print(text, flush=True)

    def stage(self, name: str, fn, *args):
        self.say(f"[block] {name} ...")
        t = time.monotonic()
        out = fn(*args)
        self.times[name] = round(time.monotonic() - t, 2)
        self.say(f"[block] {name} done in {self.times[name]:.1f} s")
        return out


def make_netlist(lib: library.Library, cfg: dict, work: Path) -> Path:
    ins, outs, insts = netlist.plan_instances(lib.logic, cfg["design"]["primary_inputs"])
    path = work / f"{cfg['design']['name']}.v"
    path.write_text(netlist.render_verilog(cfg["design"]["name"], ins, outs, insts))
    return path


def run_checks(names: list[str], gds: Path, top: str, schematic: Path, work: Path, cfg: dict, jobs: int):
    t = cfg["timeout"]
    jobs_of = {
        "magic_drc": lambda: checks.magic_drc(gds, top, work / "magic_drc", t["magic_drc"]),
        "klayout_drc": lambda: checks.klayout_drc(gds, top, work / "klayout_drc", t["klayout_drc"],
                                                  max(1, jobs - 2)),
        "lvs": lambda: checks.lvs(gds, top, schematic, work / "lvs", t),
        "antenna": lambda: checks.antenna(work / "openroad.log", top),
    }
    unknown = set(names) - set(jobs_of)
    if unknown:
        raise InputError(f"unknown check {', '.join(sorted(unknown))} (known: {', '.join(jobs_of)})")
    with ThreadPoolExecutor(max_workers=max(1, min(len(names), jobs))) as pool:
        futures = [pool.submit(jobs_of[n]) for n in names]
        return [f.result() for f in futures]


def main(argv: list[str]) -> int:
    args = parse(argv)
    cfg = settings()
    cfg["design"].setdefault("name", "splab130_block")
    work = (args.work or REPO / "build" / "pnr" / ("standin" if args.standin else "ours")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    clock = Clock()
    if args.manifest:
        cfg["library"]["manifest"] = str(args.manifest.resolve())
    lib = library.standin(work) if args.standin else library.ours(cfg["library"])
    if args.kit_physical and not args.standin:
        lib = library.with_kit_physical(lib, cfg["kit_physical"], work)
    if args.gds and not args.netlist:
        raise InputError("--gds needs --netlist (the netlist the GDS is checked against)")
    for f in (args.netlist, args.gds):
        if f and not f.is_file():
            raise InputError(f"no such file: {f}")
    verilog = args.netlist.resolve() if args.netlist else clock.stage("netlist", make_netlist, lib, cfg, work)
    top, _, insts = netlist.read_verilog(verilog)
    clock.say(f"[block] {top}: {len(insts)} instances of {len({i.cell for i in insts})} cells")
    schematic = work / f"{top}_schematic.spice"
    schematic.write_text(netlist.verilog_to_spice(verilog, lib.schematics))
    gds = args.gds.resolve() if args.gds else None
    if gds is None:
        routed = clock.stage("openroad", route.place_and_route, lib, cfg, verilog, top, work, clock.say)
        gds = clock.stage("merge", merge.merge, lib, routed.def_, top, work / f"{top}.gds")
    results = clock.stage("checks", run_checks, args.checks.split(","), gds, top, schematic, work, cfg, args.jobs)
    for r in results:
        clock.say(r.line())
        for d in r.details[:10]:
            clock.say(f"      {d}")
    total = round(time.monotonic() - clock.start, 2)
    clock.say(f"[block] total {total:.1f} s")
    summary = {"top": top, "gds": str(gds), "stages": clock.times, "total": total,
               "results": [r.to_dict() for r in results]}
    (work / "block.json").write_text(json.dumps(summary, indent=1))
    return 0 if all(r.passed for r in results) else 1
