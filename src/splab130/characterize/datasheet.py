"""`python -m splab130 datasheet` (make datasheet): reports/datasheet.md and reports/plots/*.png.

Every built cell beside its nearest sky130_fd_sc_hd cell (the TOML's nearest_kit): area, contacts
(licon, mcon, via counted in both GDS files), worst-arc delay at every corner of characterize.toml
(tt, ss, ff, each against the kit's Liberty of the same corner) at one stated slew and
load (characterize.toml [datasheet]; the kit's figure interpolated in its own Liberty tables at the
same point, ours in ours), energy per output transition at that point, leakage, and the DC levels
of the labelled reduced-swing nodes. Our figures come from the characterization results in
build/characterize/ (the same numbers as views/lib); a cell whose results are missing or older
than its GDS is characterized first. Beside them, the nearest kit cell through our own extraction
and engine (kitflow.py, cached in build/kitflow/) and the ratio ours / kit through our flow at
every corner of verify/corners.toml: the comparison the unmet list holds.
"""
from __future__ import annotations

import argparse
import functools
import re
import time
from pathlib import Path

import gdstk
import numpy as np

from ..errors import InputError
from ..verify import tools
from . import engine, geometry, kitflow, libparse, plot, views
# the figures live in figures.py so plot.py can share them without importing this module back
from .figures import kit_cell, kit_delay, kit_energy, kit_pin_energy, our_delay, our_energy, our_pin_energy

CONTACTS = ("licon1", "mcon", "via")
REPORT = views.ROOT / "reports" / "datasheet.md"
PLOTS = views.ROOT / "reports" / "plots"


@functools.cache
def _kit_gds() -> gdstk.Library:
    return gdstk.read_gds(str(tools.kit("libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")))


def kit_contacts(name: str) -> dict[str, int] | None:
    found = [c for c in _kit_gds().cells if c.name == name]
    if not found:
        return None
    c = found[0].copy(name + "_flat", deep_copy=True)
    c.flatten()
    from ..rules import rules
    R = rules()
    return {k: sum((p.layer, p.datatype) == R.gds(k) for p in c.polygons) for k in CONTACTS}


def kit_area(name: str) -> float | None:
    cell = kit_cell(name, "tt")
    if cell is not None and "area" in cell.attrs:
        return float(cell.attrs["area"])
    text = tools.kit("libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef").read_text()
    m = re.search(r"^MACRO %s\s*\n(?:.*\n){0,6}?\s*SIZE ([\d.]+) BY ([\d.]+)" % re.escape(name), text, re.M)
    return float(m.group(1)) * float(m.group(2)) if m else None


# ---------------------------------------------------------------- results

def results_for(cells: list[views.Built], jobs: int) -> dict[tuple[str, str], engine.Result]:
    """Saved characterization results, characterizing the cells that have none or stale ones."""
    return views.characterize_all(cells, list(engine.CONFIG["corners"]), jobs)


# ---------------------------------------------------------------- flops and latches
# clock-to-Q at the kit's own quoted point for its flops (10 ps clock slew, 5 fF); setup and hold
# (the data pin's worst edge) at that clock slew, the data pin switching at the constraints' slew;
# the energy of a clock edge with Q switching (Q's internal energy related to the clock, + C V^2 / 2
# of the load) and of the clock pin alone with Q still, at the same point
CORNERS = list(engine.CONFIG["corners"])
SEQ_FIGURES = {"clock-to-Q": ("ps", 1000, 0), "setup": ("ps", 1000, 0), "hold": ("ps", 1000, 0),
               "data window": ("ps", 1000, 0), "clock energy": ("fJ", 1000, 1), "clock pin energy": ("fJ", 1000, 1)}
SEQ_COLS = tuple((f"{k} {c} {u}", s, d) for k, (u, s, d) in SEQ_FIGURES.items() for c in CORNERS)
# the figures also beside the kit cell through our flow (its input pins are not characterized there)
SEQ_FLOW = ("clock-to-Q", "data window", "clock energy")


def corner_text(c: str) -> str:
    """'tt = 1.80 V 25 C' from characterize.toml."""
    cfg = engine.CONFIG["corners"][c]
    return f"{c} = {cfg['voltage']:.2f} V {cfg['temperature']:g} C"


def _constraint_figures(per_edge: dict[tuple[str, str], float]) -> dict[str, float | None]:
    """Setup and hold, each the worse of the data pin's two edges, and the data window: the
    longest time D must stay still around the edge, setup + hold of one edge (the figure the
    unmet list compares: setup and hold alone may be negative)."""
    out: dict[str, float | None] = {}
    for kind in ("setup", "hold"):
        vals = [v for (k, _), v in per_edge.items() if k == kind]
        out[kind] = max(vals) if vals else None
    sums = [per_edge[("setup", e)] + per_edge[("hold", e)] for e in ("rise", "fall")
            if ("setup", e) in per_edge and ("hold", e) in per_edge]
    out["data window"] = max(sums) if sums else None
    return out


def our_seq(res: engine.Result, cell, slew: float, load: float) -> dict[str, float | None]:
    """SEQ_FIGURES of a flop or latch from its characterization (ns, pJ)."""
    i1, i2 = np.array(res.index_1), np.array(res.index_2)
    cq = [libparse.Table(i1, i2, np.array(a[k])).at(slew, load) for a in res.arcs
          if a.get("timing_type") == "rising_edge" for k in ("cell_rise", "cell_fall") if k in a]
    out = {"clock-to-Q": max(cq) if cq else None}
    # 3 x 3 tables (clock transition x the data pin's), read at the data pin's quoted transition
    idx, idx2 = np.array(res.seq.get("index", [])), np.array(res.seq.get("index_2", []))
    d_slew = engine.CONFIG["sequential"]["constrained_slew"]
    per_edge = {(kind, e): libparse.Table(idx, idx2, np.array(c[e])).at(slew, d_slew)
                for c in res.seq.get("constraints", []) if c["pin"] == cell.sequential["data"]
                for kind in ("setup", "hold") if c["kind"] == kind for e in ("rise", "fall") if e in c}
    out.update(_constraint_figures(per_edge))
    out["clock energy"] = our_energy(res, slew, load, ("rising_edge",))
    out["clock pin energy"] = our_pin_energy(res, cell.sequential["clock"], slew)
    return out


def kit_seq(kit: libparse.Group | None, cell, slew: float, load: float, vdd: float) -> dict[str, float | None]:
    """SEQ_FIGURES of the kit cell as its Liberty states them."""
    out: dict[str, float | None] = dict.fromkeys(SEQ_FIGURES)
    if kit is None:
        return out
    d_slew = engine.CONFIG["sequential"]["constrained_slew"]
    cq = [tg.one(k).table().at(slew, load) for pin in kit.find("pin") for tg in pin.find("timing")
          if tg.attrs.get("timing_type") == "rising_edge" for k in ("cell_rise", "cell_fall") if tg.one(k)]
    out["clock-to-Q"] = max(cq) if cq else None
    data = kit.one("pin", cell.sequential["data"])
    per_edge = {(kind, k.split("_")[0]): tg.one(k).table().at(slew, d_slew)
                for tg in (data.find("timing") if data else []) for kind in ("setup", "hold")
                if tg.attrs.get("timing_type", "").startswith(kind + "_")
                for k in ("rise_constraint", "fall_constraint") if tg.one(k)}
    out.update(_constraint_figures(per_edge))
    clock = cell.sequential["clock"]
    out["clock energy"] = kit_energy(kit, slew, load, vdd, related=clock)
    out["clock pin energy"] = kit_pin_energy(kit, clock, slew)
    return out


def seq_rows(cells: list[views.Built], results: dict, kres: dict | None = None) -> list[dict]:
    ds = engine.CONFIG["datasheet"]
    slew, load = ds["seq_slew_ns"], ds["load_pf"]
    out = []
    for b in cells:
        if not b.cell.sequential:
            continue
        g = geometry.read(b.gds, b.top)
        row = dict(cell=b.cell.name, kit=b.cell.nearest_kit, area=g.width_um * g.height_um,
                   kit_area=kit_area(b.cell.nearest_kit))
        for c in engine.CONFIG["corners"]:
            res = results[(b.cell.name, c)]
            ours = our_seq(res, b.cell, slew, load)
            theirs = kit_seq(kit_cell(b.cell.nearest_kit, c), b.cell, slew, load, res.voltage)
            for k, (unit, _, _) in SEQ_FIGURES.items():
                row[f"{k} {c} {unit}"] = (ours[k], theirs[k])
        for c in kitflow.corners():
            ours, theirs = results.get((b.cell.name, c)), (kres or {}).get((b.cell.nearest_kit, c))
            a = our_seq(ours, b.cell, slew, load) if ours is not None else {}
            k = our_seq(theirs, b.cell, slew, load) if theirs is not None else {}
            for what in SEQ_FLOW:
                row[f"flow {what} {c} {SEQ_FIGURES[what][0]}"] = (a.get(what), k.get(what))
        out.append(row)
    return out


def seq_markdown(rs: list[dict]) -> list[str]:
    if not rs:
        return []
    ds, sq = engine.CONFIG["datasheet"], engine.CONFIG["sequential"]
    L = ["", "## Flip-flops and latches", "",
         f"Clock-to-Q: the worst of Q rising and falling after the clock's active edge (a latch's "
         f"gate opening) at clock slew {ds['seq_slew_ns'] * 1000:g} ps and load {ds['load_pf'] * 1000:g} fF "
         f"(the point the kit's flop figures are usually quoted at). Setup and hold: the data pin's "
         f"worst edge at that clock slew, the data pin switching at {sq['constrained_slew']} ns; ours by "
         f"bisection on a {sq['push_out'] * 100:g} % clock-to-Q push-out (characterize.toml [sequential]), "
         f"the kit's from its Liberty at the same point. Data window: the longest time D must stay still "
         f"around the edge, setup + hold of one edge. Clock energy: a clock edge with Q switching, the "
         f"mean of Q rising and falling (Q's internal energy related to the clock + C V^2 / 2 of the load); "
         f"clock pin energy: the clock pin's own internal energy with Q still (mean of its rise and fall), "
         f"at the same clock slew. Leakage (the mean over the states at rest, each a DC operating point): "
         f"the first table.", "",
         "| cell | nearest kit cell | area um2 | " + " | ".join(c for c, _, _ in SEQ_COLS) + " |",
         "|---|---|---|" + "---|" * len(SEQ_COLS)]
    for r in rs:
        cols = [f"{_f(r[c][0], s, d)} / *{_f(r[c][1], s, d)}*" for c, s, d in SEQ_COLS]
        L.append(f"| {r['cell']} | {r['kit']} | {_f(r['area'], 1, 2)} / *{_f(r['kit_area'], 1, 2)}* | "
                 + " | ".join(cols) + " |")
    flow = [k for k in rs[0] if k.startswith("flow ")]
    L += ["", "The same clock-to-Q, data window and clock energy beside the kit cell through our flow (ours / *kit "
          "through our flow*, both by the same extraction and engine, `characterize/kitflow.py`) and the "
          "ratio:", "",
          "| cell | nearest kit cell | " + " | ".join(f"{k} | ratio {k[5:].rsplit(' ', 1)[0]}" for k in flow) + " |",
          "|---|---|" + "---|---|" * len(flow)]
    for r in rs:
        cols = []
        for k in flow:
            _, s, d = SEQ_FIGURES[k[5:].rsplit(" ", 2)[0]]
            a, b = _f(r[k][0], s, d), _f(r[k][1], s, d)
            cols += [f"{a} / *{b}*", ratio_text(a, b)]
        L.append(f"| {r['cell']} | {r['kit']} | " + " | ".join(cols) + " |")
    return L


# ---------------------------------------------------------------- report

def _f(x: float | None, scale: float = 1.0, digits: int = 0) -> str:
    return "-" if x is None else f"{x * scale:.{digits}f}"


def _swing(levels: dict[str, float], vdd: float) -> str:
    """A node's swing as its worst levels: the highest of its low states, the lowest of its high."""
    lows = [v for v in levels.values() if v < vdd / 2]
    highs = [v for v in levels.values() if v >= vdd / 2]
    lo = f"low {max(lows):.2f}" if lows else "never low"
    hi = f"high {min(highs):.2f}" if highs else "never high"
    return f"{lo} / {hi} V"


def _levels(res: dict[str, engine.Result]) -> str:
    """Each swing node's levels at every corner (res: corner -> Result, in the table's order)."""
    first = next(iter(res.values()))
    parts = []
    for node in sorted(first.levels):
        parts.append(f"{node}: " + ", ".join(f"{_swing(r.levels.get(node, {}), r.voltage)} {c}"
                                             for c, r in res.items()))
    return "; ".join(parts) or "-"


def rows(cells: list[views.Built], results: dict, kres: dict | None = None) -> list[dict]:
    ds = engine.CONFIG["datasheet"]
    slew, load = ds["slew_ns"], ds["load_pf"]
    out = []
    for b in cells:
        g = geometry.read(b.gds, b.top)
        r = {c: results[(b.cell.name, c)] for c in engine.CONFIG["corners"]}
        kit = {c: kit_cell(b.cell.nearest_kit, c) for c in r}
        out.append(dict(
            cell=b.cell.name, kit=b.cell.nearest_kit,
            area=g.width_um * g.height_um, kit_area=kit_area(b.cell.nearest_kit),
            contacts={k: geometry.count(g, k) for k in CONTACTS}, kit_contacts=kit_contacts(b.cell.nearest_kit),
            delay={c: our_delay(r[c], slew, load) for c in r},
            kit_delay={c: kit_delay(kit[c], slew, load) for c in r},
            energy={c: our_energy(r[c], slew, load) for c in r},
            kit_energy={c: kit_energy(kit[c], slew, load, r[c].voltage) for c in r},
            leak={c: float(np.mean([l["nW"] for l in r[c].leakage])) if r[c].leakage else None for c in r},
            kit_leak={c: float(kit[c].attrs["cell_leakage_power"]) if kit[c] is not None else None for c in r},
            levels=_levels(r),
            flow=flow_figures(b.cell, results, kres or {})))
    return out


# ---------------------------------------------------------------- the kit cell through our flow

def flow_figures(cell, results: dict, kres: dict) -> dict[str, dict]:
    """Per corner of verify/corners.toml: ours and the nearest kit cell's figures, both through
    our extraction and engine (kitflow.py), at the datasheet's point; the kit Liberty's leakage
    beside the kit models' (ours: None where a result is missing)."""
    ds = engine.CONFIG["datasheet"]
    slew, load = ds["slew_ns"], ds["load_pf"]
    out = {}
    for c in kitflow.corners():
        ours, theirs = results.get((cell.name, c)), kres.get((cell.nearest_kit, c))
        kit = kit_cell(cell.nearest_kit, c) if c in engine.CONFIG["corners"] else None
        f = dict(delay=None, kdelay=None, energy=None, kenergy=None, kleak=None, kleak_lib=None)
        # a flop's or latch's delay and energy through both flows are at its own point, in the
        # flops' table (seq_rows): the kit cell's are simulated only around that point
        if ours is not None and not cell.sequential:
            f.update(delay=our_delay(ours, slew, load), energy=our_energy(ours, slew, load))
        if theirs is not None:
            f["kleak"] = float(np.mean([l["nW"] for l in theirs.leakage])) if theirs.leakage else None
            if not cell.sequential:
                f.update(kdelay=our_delay(theirs, slew, load), kenergy=our_energy(theirs, slew, load))
        if kit is not None and "cell_leakage_power" in kit.attrs:
            f["kleak_lib"] = float(kit.attrs["cell_leakage_power"])
        out[c] = f
    return out


def ratio_text(ours: str, kit: str) -> str:
    """ours / kit from the two figures as printed (so the ratio is what a reader recomputes)."""
    try:
        a, b = float(ours), float(kit)
    except ValueError:
        return "-"
    return f"{a / b:.2f}x" if b else "-"


def _leak_text(lib: float | None, models: float | None) -> str:
    """The kit Liberty's leakage beside the kit models' (the kit cell through our flow); flagged
    where they part by more than characterize.toml [kitflow] leakage_disagree."""
    if lib is None or models is None:
        return "-"
    if not models:
        return f"{lib:.4f} / 0.0000"
    k = lib / models
    limit = engine.CONFIG["kitflow"]["leakage_disagree"]
    if k > limit:
        note = f": Liberty {k:.0f}x the models, disagree"
    elif k < 1 / limit:
        note = f": models {1 / k:.0f}x the Liberty, disagree"
    else:
        note = f" ({k:.2g}x)"
    return f"{lib:.4f} / {models:.4f}{note}"


def flow_markdown(rs: list[dict]) -> list[str]:
    cs = kitflow.corners()
    ds = engine.CONFIG["datasheet"]
    lim = engine.CONFIG["kitflow"]["leakage_disagree"]
    head = ["cell", "nearest kit cell"]
    for c in cs:
        head += [f"flow delay {c} ps", f"ratio delay {c}", f"flow energy {c} fJ", f"ratio energy {c}"]
    head += [f"kit leakage {c} nW Liberty / models" for c in cs]
    L = ["", "## Beside the kit cell through our flow", "",
         f"The kit's Liberty comes from another flow. Here the nearest kit cell is read from the kit's "
         f"GDS, extracted with R and C by the same Magic script and characterized by the same engine "
         f"at the same point (slew {ds['slew_ns']} ns, load {ds['load_pf'] * 1000:g} fF) as ours "
         f"(`characterize/kitflow.py`), at every corner of `verify/corners.toml`. \"flow\" columns: "
         f"ours / *the kit cell through our flow*; the ratio is ours / kit through our flow, from the "
         f"figures as printed; it is what the unmet list holds against its targets. Leakage: the kit "
         f"Liberty's figure beside what the kit's own models give for the kit cell (mean over input "
         f"states); \"disagree\" where they part by more than {lim:g}x. A flop's or latch's models figure is "
         f"seqchar's: the mean over the states it holds of a DC operating point at rest, the stored "
         f"value selected by nodesets.", "",
         "| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for r in rs:
        if r["delay"].get("tt") is None and not any(f["kleak"] is not None for f in r["flow"].values()):
            continue        # no devices, or none timed nor held (fill, tap)
        cols = [r["cell"], r["kit"]]
        for c in cs:
            f = r["flow"][c]
            for ours, kit, scale, dig in ((f["delay"], f["kdelay"], 1000, 0), (f["energy"], f["kenergy"], 1000, 1)):
                a, b = _f(ours, scale, dig), _f(kit, scale, dig)
                cols += [f"{a} / *{b}*", ratio_text(a, b)]
        cols += [_leak_text(r["flow"][c]["kleak_lib"], r["flow"][c]["kleak"]) for c in cs]
        L.append("| " + " | ".join(cols) + " |")
    return L


def markdown(rs: list[dict], srs: list[dict] | None = None) -> str:
    ds = engine.CONFIG["datasheet"]
    cc = lambda d: "-" if d is None else "/".join(str(d[k]) for k in CONTACTS)
    L = ["# splab130 datasheet", "",
         "Generated by `make datasheet` (`python -m splab130 datasheet`); do not edit by hand.", "",
         f"Each cell beside its nearest `sky130_fd_sc_hd` cell (kit figures in *italics*). Delay: the "
         f"worst arc (largest of cell_rise and cell_fall over every input) at input slew "
         f"{ds['slew_ns']} ns and load {ds['load_pf'] * 1000:g} fF, both libraries interpolated in "
         f"their own Liberty tables; {', '.join(corner_text(c) for c in CORNERS)}, each against the "
         f"kit's Liberty of the same corner. Energy: mean energy per "
         f"output transition at that point (internal energy of the Liberty + C V^2 / 2 of the load). "
         f"Reduced-swing nodes: DC operating-point levels over every input state (the highest "
         f"level among its low states, the lowest among its high ones), on the R+C extraction. "
         f"Contacts: licon/mcon/via shapes counted in each GDS. Ours are characterized on the Magic "
         f"R+C extraction with ngspice; the kit's figures are its own Liberty's.", "",
         "| cell | nearest kit cell | area um2 | contacts licon/mcon/via | "
         + " | ".join(f"{k} {c} {u}" for k, u in (("delay", "ps"), ("energy", "fJ"), ("leakage", "nW"))
                      for c in CORNERS) + " | reduced-swing nodes (DC levels) |",
         "|---|---|---|---|" + "---|" * (3 * len(CORNERS)) + "---|"]
    for r in rs:
        def pair(ours, kit, scale=1.0, digits=0):
            return f"{_f(ours, scale, digits)} / *{_f(kit, scale, digits)}*"
        figs = ([pair(r["delay"][c], r["kit_delay"][c], 1000) for c in CORNERS]
                + [pair(r["energy"][c], r["kit_energy"][c], 1000, 1) for c in CORNERS]
                + [pair(r["leak"][c], r["kit_leak"][c], 1, 4) for c in CORNERS])
        L.append(f"| {r['cell']} | {r['kit']} | {pair(r['area'], r['kit_area'], 1, 2)} "
                 f"| {cc(r['contacts'])} / *{cc(r['kit_contacts'])}* | " + " | ".join(figs)
                 + f" | {r['levels']} |")
    L += flow_markdown(rs)
    L += seq_markdown(srs or [])
    L += ["", "Plots of delay against load (every corner, beside the kit cell): `reports/plots/<cell>.png`.", ""]
    L += [f"![{r['cell']}](plots/{r['cell']}.png)" for r in rs if r["delay"]["tt"] is not None]
    return "\n".join(L) + "\n"


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="python -m splab130 datasheet", description=__doc__.split("\n")[0])
    ap.add_argument("-j", "--jobs", type=int, default=4)
    ap.add_argument("--manifest", type=Path, default=views.BUILD / "manifest.json")
    ap.add_argument("--path", default="gdstk")
    ap.add_argument("--out", type=Path, default=REPORT)
    a = ap.parse_args(argv)
    t0 = time.monotonic()
    cells = views.built_cells(a.manifest, None, a.path)
    results = results_for(cells, max(1, a.jobs))
    kres = kitflow.results([(b.cell.nearest_kit, b.cell) for b in cells], max(1, a.jobs))
    rs = rows(cells, results, kres)
    a.out.parent.mkdir(parents=True, exist_ok=True)
    a.out.write_text(markdown(rs, seq_rows(cells, results, kres)))
    plots = plot.write_all(cells, results, a.out.parent / "plots")
    print(f"[datasheet] {a.out} and {len(plots)} plots in {time.monotonic() - t0:.0f} s")
    return 0


# ---------------------------------------------------------------- consistency (for the tests)

# markdown() writes this section last: a datasheet without it was cut short
END = "Plots of delay against load"


def _rule(line: str) -> bool:
    """A table's |---| line."""
    return set(line.strip()) <= set("|-: ")


@tools.reads_output("reports/datasheet.md: every cell's figures beside the kit cell's")
def parse(md: str, source: str = "reports/datasheet.md") -> dict[str, dict[str, str]]:
    """The datasheet's tables: cell -> column header -> cell text (a cell in two tables, e.g. a
    flop in the main one and in the flops' one, has the columns of both).

    Refuses what it cannot read whole (InputError naming `source` and the line): an empty text, one
    cut short (no closing plots line, END), a table header without its |---| line or a |---| line
    without its header, a row of another number of columns than its header (cut mid-row), and a line
    inside a table that is no row (a garbled one: a table ends only at a blank line). The cells'
    text is returned as written; a figure in it that is no number is the reader's to refuse."""
    if not md.strip():
        raise InputError(f"{source}: empty")
    lines = md.splitlines()
    out: dict[str, dict[str, str]] = {}
    head: list[str] = []
    want_rule, prev = False, ""
    for n, l in enumerate(lines, 1):
        if l.startswith("|"):
            cols = [c.strip() for c in l.rstrip().strip("|").split("|")]
            if not prev.startswith("|"):
                if _rule(l):
                    raise InputError(f"{source}: line {n}: a |---| line without its table header")
                head, want_rule = cols, True
            elif len(cols) != len(head):
                raise InputError(f"{source}: line {n}: {len(cols)} columns under a header of {len(head)} "
                                 f"(a row cut short or garbled)")
            elif want_rule:
                if not _rule(l):
                    raise InputError(f"{source}: line {n - 1}: a table header without its |---| line")
                want_rule = False
            elif not _rule(l):
                out.setdefault(cols[0], {}).update(zip(head, cols))
        elif prev.startswith("|") and (want_rule or l.strip()):
            raise InputError(f"{source}: line {n}: {l.strip()[:40]!r} inside a table is no row (garbled)"
                             if l.strip() else f"{source}: line {n - 1}: a table header without its |---| line")
        prev = l
    if want_rule:
        raise InputError(f"{source}: line {len(lines)}: a table header without its |---| line")
    if not any(l.startswith(END) for l in lines):
        raise InputError(f"{source}: cut short: no '{END}' line (the datasheet's last section)")
    return out


FIGURE = re.compile(r"-?\d+(?:\.\d+)?")


def ours_kit(text: str) -> tuple[float | None, float | None]:
    """'343 / *186*' -> (343.0, 186.0); a '-' side (or a lone '-') -> None. ValueError for text
    that is not the two figures the datasheet prints: a word, NaN or a lone figure is never read
    as a number (float() would take 'nan' and let every comparison with it pass)."""
    if text.strip() == "-":
        return None, None
    a, sep, b = text.partition(" / ")
    if not sep:
        raise ValueError(f"{text!r} is not a figure")

    def num(s: str) -> float | None:
        s = s.strip("* ")
        if s == "-":
            return None
        if not FIGURE.fullmatch(s):
            raise ValueError(f"{text!r} is not a figure")
        return float(s)
    return num(a), num(b)


def check_against_liberty(md: str, libs: dict[str, Path], cells: list) -> list[str]:
    """Delays and energies the datasheet states, recomputed from the committed Liberty files (ours)
    and the kit's (theirs) at the stated point; a figure off by more than its rounding is listed."""
    from . import liberty
    ds = engine.CONFIG["datasheet"]
    slew, load = ds["slew_ns"], ds["load_pf"]
    table = parse(md)
    problems = []
    for cell in cells:
        row = table.get(cell.name)
        if row is None:
            problems.append(f"{cell.name}: no row in the datasheet")
            continue

        def figures(col: str, row=row, cell=cell) -> tuple[float | None, float | None] | None:
            try:
                return ours_kit(row.get(col, "-"))
            except ValueError as e:
                problems.append(f"{cell.name} {col}: datasheet {e}")
                return None
        for c, path in libs.items():
            res, _ = liberty.results_from(libparse.read_library(path), cell, c)
            kit = kit_cell(cell.nearest_kit, c)
            if cell.sequential:
                ours = our_seq(res, cell, ds["seq_slew_ns"], load)
                theirs = kit_seq(kit, cell, ds["seq_slew_ns"], load, res.voltage)
                for k, (unit, scale, digits) in SEQ_FIGURES.items():
                    got = figures(f"{k} {c} {unit}")
                    if got is None:
                        continue
                    half = 0.5 / 10 ** digits
                    for who, want, have in (("ours", ours[k], got[0]), ("kit", theirs[k], got[1])):
                        if (want is None) != (have is None) or (want is not None and abs(want * scale - have) > half + 1e-9):
                            problems.append(f"{cell.name} {k} {c} {unit} {who}: datasheet {have}, Liberty {want and want * scale}")
            checks = [(f"delay {c} ps", our_delay(res, slew, load), kit_delay(kit, slew, load), 1000, 0.5),
                      (f"energy {c} fJ", our_energy(res, slew, load),
                       kit_energy(kit, slew, load, res.voltage), 1000, 0.05)]
            for col, ours, theirs, scale, half in checks:
                got = figures(col)
                if got is None:
                    continue
                for who, want, have in (("ours", ours, got[0]), ("kit", theirs, got[1])):
                    if (want is None) != (have is None) or (
                            want is not None and abs(want * scale - have) > half + 1e-9):
                        problems.append(f"{cell.name} {col} {who}: datasheet {have}, Liberty {want and want * scale}")
    return problems


def check_flow_table(md: str) -> list[str]:
    """The "flow" columns against the rest of the datasheet: each ratio is ours / kit through our
    flow as printed, and ours is the main table's (or the flops' table's) figure."""
    problems = []
    for cell, row in parse(md).items():
        for h, text in row.items():
            if not h.startswith("flow "):
                continue
            what = h[5:].rsplit(" ", 1)[0]              # "delay tt", "clock-to-Q ss"
            ours, kit = text.partition(" / ")[::2]
            want = ratio_text(ours, kit.strip("*"))
            if row.get(f"ratio {what}") != want:
                problems.append(f"{cell} ratio {what}: datasheet {row.get(f'ratio {what}')}, figures give {want}")
            main = row.get(h[5:])
            # a flop's or latch's delay and energy through both flows are in the flops' table,
            # at its own point ("-" in the table beside the kit cell through our flow)
            flop_elsewhere = ours == "-" and any(k.startswith("flow clock-to-Q ") for k in row)
            if main is not None and not flop_elsewhere and main.partition(" / ")[0] != ours:
                problems.append(f"{cell} {h}: ours {ours}, the table beside the kit Liberty {main.partition(' / ')[0]}")
    return problems
