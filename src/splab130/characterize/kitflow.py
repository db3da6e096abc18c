"""The kit's own cells through our flow: the fair comparison of the datasheet.

The kit's Liberty comes from another flow (another extraction, bench and model set), so a
ratio ours / kit Liberty mixes the layout's difference with the method's. Here each cell's
nearest sky130_fd_sc_hd cell is read from the kit's GDS where it lies, written alone into
build/kitflow/<cell>/src/ (Magic reads a one-cell file; never into the repo), extracted with R and C by
the same Magic script as ours (verify/extract.py) and characterized by the same engine
(engine.characterize; a flop's clock-to-Q, setup and hold by seqchar's) at every corner of
verify/corners.toml.

Only the table points that bracket the datasheet's point are simulated (the datasheet reads
both libraries by bilinear interpolation inside that bracket, so the rest of the table would
not change the figure). Results are cached in build/kitflow/<corner>/<kit cell>.json with the
settings they were made with; a change of the settings, the kit or the engine re-runs them.
"""
from __future__ import annotations

import hashlib
import json
import re
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from importlib import resources
from itertools import product
from pathlib import Path

import gdstk
import numpy as np

from .. import kit
from ..cells.library import CellData
from ..errors import InputError
from ..verify.extract import extract
from . import engine, libparse, seqchar, views

DIR = views.BUILD / "kitflow"


def corners() -> list[str]:
    """The corners of the simulation checks (verify/corners.toml), in its order."""
    text = resources.files("splab130.verify").joinpath("corners.toml").read_text()
    return list(tomllib.loads(text)["corner"])


# ---------------------------------------------------------------- the kit cell as cell data

def _cdl_block(name: str) -> str:
    text = kit.sc_hd("cdl", "cdl").read_text()
    m = re.search(r"^\.SUBCKT %s\s.*?^\.ENDS\b.*?$" % re.escape(name), text, re.M | re.S | re.I)
    if m is None:
        raise InputError(f"{kit.sc_hd('cdl', 'cdl')}: no .SUBCKT {name}")
    return m.group(0)


def evaluate(func: str, values: dict[str, int]) -> int:
    """A Liberty function (!, &, |, ^, parentheses, 0/1) at one input vector. Python's & binds
    tighter than ^ and ^ than |, as Liberty's; !x becomes (1-x), applied to what follows it."""
    unknown = sorted(set(re.findall(r"[A-Za-z_]\w*", func)) - set(values))
    if unknown:
        raise InputError(f"Liberty function {func!r}: {unknown} are not input pins")
    expr = re.sub(r"[A-Za-z_]\w*", lambda m: str(values[m.group(0)]), func)
    expr = expr.replace("!", "1-").replace("'", "")
    if not re.fullmatch(r"[01\s&|^()\-]*", expr):
        raise InputError(f"Liberty function {func!r}: not understood")
    return int(eval(expr, {"__builtins__": {}})) & 1      # noqa: S307 - digits and operators only


def kit_data(name: str, ours: CellData | None = None) -> CellData:
    """A kit cell as the engine wants it: ports from the kit's CDL, inputs and outputs from its
    Liberty (tt), the truth table from the outputs' functions; a flop or latch takes the
    [sequential] pins of our cell (the kit's have the same names)."""
    block = _cdl_block(name)
    ports = block.replace("\n+", " ").splitlines()[0].split()[2:]
    lib = libparse.read_cell(str(engine.kit_lib("tt")), name)
    pins = lib.find("pin") if lib is not None else []
    ins = [p for p in ports if any(g.name == p and g.attrs.get("direction") == "input" for g in pins)]
    outs = [p for p in ports if any(g.name == p and g.attrs.get("direction") == "output" for g in pins)]
    data = CellData(name=name, short=name, lab=0, family="kit", height=0.0, nearest_kit=name,
                    ports=ports, description="kit cell through our flow", inputs=ins, outputs=outs)
    if ours is not None and ours.sequential:
        missing = [p for k, p in ours.sequential.items() if k != "kind" and p not in ports]
        if missing:
            raise InputError(f"{name}: lacks the pins {missing} of {ours.name}'s [sequential]")
        data.sequential = dict(ours.sequential)
        return data
    funcs = {g.name: g.attrs.get("function") for g in pins if g.name in outs}
    if ins and outs and all(funcs.get(o) and funcs[o] not in ("0", "1") for o in outs):
        rows = []
        for bits in product((0, 1), repeat=len(ins)):
            v = dict(zip(ins, bits))
            rows.append(list(bits) + [evaluate(funcs[o], v) for o in outs])
        data.truth = {"columns": ins + outs, "rows": rows}
    elif ins:
        data = None       # inputs without a function (an antenna diode): nothing to time or hold
    return data


def kit_source(name: str, where: Path) -> tuple[Path, Path]:
    """The kit cell alone in a GDS and its CDL .subckt alone, read from the kit where they lie
    (build/ only: the XOR check keeps kit shapes out of the repo)."""
    where.mkdir(parents=True, exist_ok=True)
    gds, cdl = where / f"{name}.gds", where / f"{name}.cdl"
    src = kit.sc_hd("gds", "gds")
    if not gds.is_file() or gds.stat().st_mtime < src.stat().st_mtime:
        lib = gdstk.read_gds(str(src))
        found = [c for c in lib.cells if c.name == name]
        if not found:
            raise InputError(f"{src}: no cell {name}")
        one = gdstk.Library(name, unit=lib.unit, precision=lib.precision)
        one.add(found[0], *found[0].dependencies(True))
        one.write_gds(str(gds))
        cdl.write_text(_cdl_block(name) + "\n")
    return gds, cdl


# ---------------------------------------------------------------- characterization

def bracket(name: str, corner: str) -> list[tuple[int, int]]:
    """The (slew, load) points of the kit cell's table (its own indices at that corner, as our
    cell's tables have) around the datasheet's point: the ones its interpolation reads."""
    ds = engine.CONFIG["datasheet"]
    i1, i2 = engine.kit_index(name, corner)
    si, lj = libparse._segment(np.array(i1), ds["slew_ns"]), libparse._segment(np.array(i2), ds["load_pf"])
    return [(i, j) for i in (si, si + 1) for j in (lj, lj + 1)]


def settings_key(name: str, corner: str) -> str:
    """What a cached result depends on: the engine's settings for that corner, its sources and
    bench templates, the extraction script and the kit's GDS (another corner added to
    characterize.toml leaves the others' results valid)."""
    cfg = engine.CONFIG
    h = hashlib.sha256()
    # True: the R+C extraction (kept in the key so results cached before stay valid)
    h.update(json.dumps([True, bracket(name, corner), cfg["corners"][corner]]
                        + [cfg[k] for k in ("library", "sim", "datasheet", "sequential")], sort_keys=True).encode())
    here = Path(__file__).parent
    for p in sorted([here / "engine.py", here / "seqchar.py", *(here / "templates").glob("*.sp.j2"),
                     *(here.parent / "verify" / "templates").glob("magic_extract*")]):
        h.update(p.read_bytes())
    h.update(str(kit.sc_hd("gds", "gds").stat().st_mtime_ns).encode())
    return h.hexdigest()[:16]


def netlist(data: CellData, workdir: Path) -> Path | None:
    gds, cdl = kit_source(data.name, workdir / "src")
    net = extract(gds, data.name, cdl, workdir, rc=True)
    return views.canonical(net) if views.has_devices(net) else None


_EXTRACT = object()


def characterize(data: CellData, corner: str, workdir: Path,
                 net: Path | None | object = _EXTRACT) -> engine.Result:
    """One kit cell at one corner through our flow (net: its extraction, None for a cell without
    transistors; made here if not given)."""
    net = netlist(data, workdir) if net is _EXTRACT else net
    if data.sequential:
        if net is None:
            raise InputError(f"{data.name}: the extraction has no transistor")
        return clock_to_q(data, net, corner, workdir / corner)
    if net is None or not (data.truth or not data.inputs):
        c = engine.CONFIG["corners"][corner]
        return engine.Result(data.name, corner, c["voltage"], c["temperature"])
    # in the chunks our own cells run in (views.characterize_all): one ngspice run's size stays
    # bounded (the kit's mux4_1 has 64 arcs)
    n = engine.n_chunks(data)
    return engine.merge([engine.characterize(data, net, data.name, corner, workdir / corner,
                                             points_subset=bracket(data.name, corner), chunk=(k, n))
                         for k in range(n)])


def clock_to_q(data: CellData, net: Path, corner: str, workdir: Path) -> engine.Result:
    """A flop's or latch's clock-to-Q at the points of its 7 x 7 table (the kit cell's own index)
    around the datasheet's point, and the data pin's setup and hold at the points of the 3 x 3
    constraint tables around the datasheet's (clock slew, constrained slew): the same copies and
    searches as seqchar.characterize; leakage per state at rest, as ours."""
    S, ds = seqchar.S, engine.CONFIG["datasheet"]
    i1, i2 = engine.kit_index(data.name, corner)
    si = libparse._segment(np.array(i1), ds["seq_slew_ns"])
    lj = libparse._segment(np.array(i2), ds["load_pf"])
    ci = libparse._segment(np.array(S["slews"]), ds["seq_slew_ns"])
    cj = libparse._segment(np.array(S["slews"]), S["constrained_slew"])
    return seqchar.characterize(
        data, net, data.name, corner, Path(workdir), log=lambda *_: None,
        points=[(i, j) for i in (si, si + 1) for j in (lj, lj + 1)],
        constraint_points=[(i, j) for i in (ci, ci + 1) for j in (cj, cj + 1)],
        kinds=("setup", "hold"), constraint_pins=(data.sequential["data"],), pins_power=False)


def _cached(name: str, corner: str, key: str) -> engine.Result | None:
    p = DIR / corner / f"{name}.json"
    meta = p.with_suffix(".key")
    if p.is_file() and meta.is_file() and meta.read_text() == key:
        return engine.Result.load(p)
    return None


def results(pairs: list[tuple[str, CellData | None]], jobs: int = 4,
            which: list[str] | None = None) -> dict[tuple[str, str], engine.Result]:
    """(kit cell, corner) -> result for every kit cell named (with the our cell it stands beside),
    at every corner; cached ones are read, the rest run in parallel (flops first: the longest)."""
    todo, out = [], {}
    datas: dict[str, CellData] = {}
    for name, ours in pairs:
        if name in datas:
            continue
        d = kit_data(name, ours)
        if d is None:
            continue
        datas[name] = d
        for c in which or corners():
            got = _cached(name, c, settings_key(name, c))
            if got is not None:
                out[(name, c)] = got
            else:
                todo.append((name, c))
    if not todo:
        return out
    print(f"[kitflow] {len(todo)} kit (cell, corner) runs through our flow, {len(out)} cached", flush=True)
    t0 = time.monotonic()
    nets: dict[str, Path | None] = {}
    for name in sorted({n for n, _ in todo}):
        nets[name] = netlist(datas[name], DIR / name)
    todo.sort(key=lambda t: (not datas[t[0]].sequential, -len(datas[t[0]].inputs)))
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        futs = {ex.submit(characterize, datas[n], c, DIR / n, nets[n]): (n, c) for n, c in todo}
        for done, f in enumerate(as_completed(futs), 1):
            n, c = futs[f]
            try:
                res = f.result()
            except engine.OpNotConverged as e:
                # the kit cell is not measured at that corner (the datasheet prints "-", the unmet
                # list a row "kit cell not measured"); no figure is taken from a failed operating
                # point (the kit's mux2i_1 at ff, -40 C: gmin and source stepping fail even for
                # one copy alone)
                print(f"[kitflow] {n:32} {c}  not measured: {e}", flush=True)
                continue
            res.save(DIR / c / f"{n}.json")
            (DIR / c / f"{n}.key").write_text(settings_key(n, c))
            out[(n, c)] = res
            print(f"[kitflow] {n:32} {c}  {res.seconds:6.1f} s   {len(todo) - done} left, "
                  f"{time.monotonic() - t0:.0f} s so far", flush=True)
    return out
