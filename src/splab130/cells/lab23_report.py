"""reports/lab<NN>.md: the cells of a list of labs beside the kit (lab23.md: labs 2 and 3,
lab456.md: labs 4 to 6).

For each cell: size and area (ours from the plan, the kit's from its LEF at run time), licon and
mcon counts (ours and the kit neighbour's, counted in the GDS files), the checks' verdicts, and the
reduced-swing nodes at tt and ss as the truth-table check measures them (the worst level while
the node should be 1 minus the worst while it should be 0), which is where a GDI node's threshold
loss shows.

    python -m splab130.cells.lab23_report [--labs 2 3] [--out reports/lab23.md] [--jobs 4]
    python -m splab130.cells.lab23_report --labs 4 5 6        # reports/lab456.md
"""
from __future__ import annotations

import argparse
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as kdb

from ..errors import InputError
from ..kit import sc_hd
from ..rules import rules
from ..verify import runner
from ..verify.runner import check_cell
from ..verify.sim import CORNERS, SETUP
from .backends.gdstk_backend import render
from .build import BUILD, ROOT, plan_of
from .library import CellData, all_cells, load
from .report import kit_sizes

LABS = (2, 3)          # the default lab list
# report titles by lab list; other lists get a generic title
TITLES = {(2, 3): "Lab 2 and lab 3 cells: transmission-gate muxes and GDI F1 / F2",
          (4, 5, 6): "Labs 4 to 6: GDI AND2 / OR2, GDI MUX2, pass-transistor XOR2 / XNOR2",
          (7, 8, 9): "Labs 7 to 9: double-height cells (5.44 um)"}
CHECKS = list(runner.CHECKS)
WORK = BUILD / "lab23"   # labs 2 and 3; other lists work in BUILD / "lab<NN>"


def kit_gds() -> Path:
    return sc_hd("gds", "gds")


def count_cuts(layout: kdb.Layout, cell: str) -> dict[str, int]:
    """licon1 and mcon cuts of one cell, flattened (merged shapes, so a cut counts once)."""
    top = layout.cell(cell)
    if top is None:
        raise InputError(f"no cell {cell} in the GDS")
    out = {}
    for name in ("licon1", "mcon"):
        li = layout.find_layer(*rules().gds(name))
        region = kdb.Region(top.begin_shapes_rec(li)) if li is not None else kdb.Region()
        out[name] = region.merged().count()
    return out


def read_gds(path: Path) -> kdb.Layout:
    ly = kdb.Layout()
    try:
        ly.read(str(path))
    except Exception as e:  # klayout raises RuntimeError with a long message
        raise InputError(f"{path}: cannot read GDS ({str(e).splitlines()[0]})") from None
    return ly


def work_dir(labs) -> Path:
    return WORK if tuple(labs) == LABS else BUILD / ("lab" + "".join(str(n) for n in labs))


def measure(data: CellData, tap_gds: Path, jobs: int, work: Path = WORK) -> dict:
    plan = plan_of(data)
    gds = work / "gds" / f"{data.name}.gds"
    render(plan, gds)
    results = check_cell(gds, data.name, data, work / "work" / data.short, checks=CHECKS, jobs=jobs,
                         tap_gds=tap_gds)
    res = {r.check: r for r in results}
    return {"data": data, "plan": plan, "cuts": count_cuts(read_gds(gds), data.name), "checks": res}


def _tap(jobs: int, work: Path = WORK) -> Path:
    """The project's tap cell, drawn here so the report does not depend on a prior `make cells`."""
    tap = load("tap")
    path = work / "gds" / f"{tap.name}.gds"
    render(plan_of(tap), path)
    return path


def _fmt_checks(res: dict) -> str:
    return ", ".join(f"{n} {'ok' if r.passed else 'FAIL'}" + ("" if r.passed else f" ({r.figure})")
                     for n, r in res.items())


def _swing_rows(m: dict) -> list[str]:
    rows = []
    for s in m["data"].swing:
        node = s["node"]
        for corner in CORNERS:
            r = m["checks"].get(f"sim_{corner}")
            sw = (r.data.get("swing") or {}).get(node) if r is not None else None
            if sw is None:
                rows.append(f"| {m['data'].name} | {node} | {corner} | not measured | | | {s['min_swing']} |")
                continue
            rows.append(f"| {m['data'].name} | {node} | {corner} | {sw['low']:.3f} | {sw['high']:.3f} | "
                        f"{sw['swing']:.3f} | {s['min_swing']} |")
    return rows


def _devices(d: CellData) -> str:
    return ", ".join(f"{k} {v['w']}/{v['l']}" for k, v in d.devices.items())


def write(out: Path, measured: list[dict], kit: dict, kit_cuts: dict, labs=LABS) -> Path:
    labs = tuple(labs)
    title = TITLES.get(labs, "Cells of labs " + ", ".join(str(n) for n in labs))
    lines = [f"# {title}", "",
             f"Written by `python -m splab130.cells.lab23_report --labs {' '.join(str(n) for n in labs)}` from the gdstk path's GDS; kit areas from "
             "the kit LEF and kit contact counts from the kit GDS, read when this report was written.", "",
             "| cell | size (um) | area (um2) | licon | mcon | nearest kit cell | kit area (um2) | kit licon | kit mcon |",
             "|---|---|---|---|---|---|---|---|---|"]
    for m in measured:
        d, p = m["data"], m["plan"]
        kw, kh = kit.get(d.nearest_kit, (float("nan"), float("nan")))
        kc = kit_cuts.get(d.nearest_kit, {})
        lines.append(f"| {d.name} | {p.width:.2f} x {p.height:.2f} | {p.width * p.height:.2f} | "
                     f"{m['cuts']['licon1']} | {m['cuts']['mcon']} | {d.nearest_kit} | {kw * kh:.2f} | "
                     f"{kc.get('licon1', '')} | {kc.get('mcon', '')} |")
    lines += ["", "## Checks", ""]
    lines += [f"- {m['data'].name}: {_fmt_checks(m['checks'])}" for m in measured]
    corners = "; ".join(f"{c} {SETUP['corner'][c]['vdd']:g} V {SETUP['corner'][c]['temp']:g} C" for c in CORNERS)
    lines += ["", f"## Reduced-swing nodes (R+C extraction; {corners})", "",
              "`worst 0` / `worst 1` are the worst levels over the vectors where the node should be 0 / 1 "
              "(as the truth-table check measures them); their difference is the logic swing, which the "
              "check holds against the stated min_swing.", "",
              "| cell | node | corner | worst 0 (V) | worst 1 (V) | logic swing (V) | min_swing (V) |",
              "|---|---|---|---:|---:|---:|---:|"]
    for m in measured:
        lines += _swing_rows(m)
    lines += ["", "## Cells", ""]
    lines += [f"- **{m['data'].name}** ({_devices(m['data'])}): {m['data'].description}. "
              f"Nearest kit cell {m['data'].nearest_kit}." for m in measured]
    lab_notes = notes(labs)
    lines += (["", "## Notes", ""] + lab_notes) if lab_notes else []
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out


def notes(labs) -> list[str]:
    """The notes of these labs (cells/lab_notes.toml), as Markdown list items."""
    data = tomllib.loads((Path(__file__).with_name("lab_notes.toml")).read_text())
    by_lab = {e["number"]: e["notes"] for e in data["lab"]}
    return [f"- {n}" for lab in labs for n in by_lab.get(lab, [])]


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m splab130.cells.lab23_report")
    ap.add_argument("--labs", type=int, nargs="+", default=list(LABS), help="labs to report (default 2 3)")
    ap.add_argument("--out", type=Path, help="default reports/lab<NN>.md (e.g. lab23.md)")
    ap.add_argument("--jobs", type=int, default=4)
    args = ap.parse_args(argv)
    labs = tuple(args.labs)
    out = args.out or ROOT / "reports" / ("lab" + "".join(str(n) for n in labs) + ".md")
    cells = [c for lab in labs for c in all_cells(lab)]
    if not cells:
        raise InputError(f"no cells of labs {', '.join(str(n) for n in labs)} in the library")
    work = work_dir(labs)
    tap = _tap(args.jobs, work)
    with ThreadPoolExecutor(max_workers=2) as pool:
        measured = list(pool.map(lambda c: measure(c, tap, max(1, args.jobs // 2), work), cells))
    kit_layout = read_gds(kit_gds())
    kit_cuts = {c.nearest_kit: count_cuts(kit_layout, c.nearest_kit) for c in cells
                if kit_layout.cell(c.nearest_kit) is not None}
    print(f"wrote {write(out, measured, kit_sizes(), kit_cuts, labs)}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
