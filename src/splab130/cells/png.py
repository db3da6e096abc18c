"""PNG of each built cell, drawn by KLayout in batch: `python -m splab130.cells.png [CELL ...]`.

Runs `klayout -zz -r <this file> -rd jobs=...`: inside KLayout the bottom of this file draws each
GDS with pya.LayoutView and the kit's layer properties. Images go to build/png/<path>/ and a copy
to reports/png/<path>/ (small reports, kept in the tree).
"""
from __future__ import annotations

import os
import sys

PX = 900          # image width in pixels; height follows the cell's aspect
MARKER_COLOR = 0xFF0000   # error markers (see draw): red frames over the kit's colours


def _draw(jobs: str, lyp: str, marker: str = "") -> None:
    """Inside KLayout: jobs is 'gds|png;gds|png;...'; marker 'layer/datatype' is drawn last, as
    red frames (the grade report's DRC error boxes)."""
    import pya
    for job in filter(None, jobs.split(";")):
        gds, png = job.split("|")
        view = pya.LayoutView()
        view.load_layout(gds, True)
        if lyp and os.path.isfile(lyp):
            view.load_layer_props(lyp)
        if marker:
            lp = pya.LayerPropertiesNode()
            lp.source = f"{marker}@1"
            lp.name = "DRC errors"
            lp.frame_color = lp.fill_color = MARKER_COLOR
            lp.dither_pattern = 1          # hollow: the shapes under a marker stay visible
            lp.width = 3
            view.insert_layer(view.begin_layers(), lp)
        view.max_hier()
        view.zoom_fit()
        box = view.box()
        h = max(1, int(PX * box.height() / max(box.width(), 1e-9)))
        view.save_image(png, PX, h)


def draw(jobs: list[tuple], marker: tuple[int, int] | None = None, timeout: float | None = None) -> None:
    """Draw each (gds, png) in one KLayout run (one start-up for all). ToolError unless every PNG
    is written. The paths must not hold ';' or '|' (the job list's separators)."""
    import subprocess
    from pathlib import Path

    from ..errors import ToolError
    from ..kit import pdk_dir

    if not jobs:
        return
    bad = [str(p) for job in jobs for p in job if set(str(p)) & set(";|")]
    if bad:
        raise ToolError(f"cannot draw {bad[0]}: ';' or '|' in the path")
    pdk = pdk_dir()
    lyp = pdk / "libs.tech" / "klayout" / "tech" / f"{pdk.name}.lyp"
    cmd = ["klayout", "-zz", "-r", str(Path(__file__).resolve()),
           "-rd", "jobs=" + ";".join(f"{g}|{p}" for g, p in jobs), "-rd", f"lyp={lyp}"]
    if marker:
        cmd += ["-rd", f"marker={marker[0]}/{marker[1]}"]
    for _, png in jobs:
        Path(png).unlink(missing_ok=True)
    try:
        run = subprocess.run(cmd, capture_output=True, text=True, timeout=timeout or 60 + 5 * len(jobs))
    except subprocess.TimeoutExpired:
        raise ToolError("klayout timed out drawing the PNGs") from None
    except FileNotFoundError:
        raise ToolError("klayout is not on PATH") from None
    missing = [png for _, png in jobs if not Path(png).is_file()]
    if run.returncode != 0 or missing:
        why = (run.stderr or run.stdout).strip().splitlines()[-1:] or ["no output"]
        raise ToolError(f"klayout drew {len(jobs) - len(missing)}/{len(jobs)} PNGs ({why[0]})")


def _main(argv: list[str]) -> int:
    import json
    import shutil
    from pathlib import Path

    from ..errors import ToolError
    from .store import BUILD, ROOT
    from .library import load

    manifest = BUILD / "manifest.json"
    if not manifest.is_file():
        raise ToolError(f"{manifest}: no manifest; run `python -m splab130 cells` first")
    cells = json.loads(manifest.read_text())["cells"]
    wanted = {load(n).name for n in argv} if argv else set(cells)
    jobs, copies = [], []
    for name in sorted(wanted & set(cells)):
        for path, gds in cells[name]["gds"].items():
            out = BUILD / "png" / path / f"{name}.png"
            out.parent.mkdir(parents=True, exist_ok=True)
            jobs.append((ROOT / gds, out))
            copies.append((out, ROOT / "reports" / "png" / path / out.name))
    if not jobs:
        print("[png] nothing to draw")
        return 0
    draw(jobs)
    for src, dst in copies:
        dst.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(src, dst)
    print(f"[png] {len(copies)} images in build/png and reports/png")
    return 0


def main(argv: list[str] | None = None) -> int:
    return _main(sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    if "jobs" in globals():          # run by `klayout -r` with -rd jobs=...
        _draw(globals()["jobs"], globals().get("lyp", ""), globals().get("marker", ""))
    else:
        sys.exit(main())
