"""PNG of each built cell, drawn by KLayout in batch: `python -m splab130.cells.png [CELL ...]`.

Runs `klayout -zz -r <this file> -rd jobs=...`: inside KLayout the bottom of this file draws each
GDS with pya.LayoutView and the kit's layer properties. Images go to build/png/<path>/ and a copy
to reports/png/<path>/ (small reports, kept in the tree).
"""
from __future__ import annotations

import os
import sys

PX = 900          # image width in pixels; height follows the cell's aspect


def _draw(jobs: str, lyp: str) -> None:
    """Inside KLayout: jobs is 'gds|png;gds|png;...'."""
    import pya
    for job in filter(None, jobs.split(";")):
        gds, png = job.split("|")
        view = pya.LayoutView()
        view.load_layout(gds, True)
        if lyp and os.path.isfile(lyp):
            view.load_layer_props(lyp)
        view.max_hier()
        view.zoom_fit()
        box = view.box()
        h = max(1, int(PX * box.height() / max(box.width(), 1e-9)))
        view.save_image(png, PX, h)


def draw(pairs: list, timeout: float | None = None) -> None:
    """Draw each (gds, png) pair with KLayout in batch (one klayout process); ToolError if one is missing."""
    import subprocess
    from pathlib import Path

    from ..errors import ToolError
    from ..kit import pdk_dir

    pdk = pdk_dir()
    lyp = pdk / "libs.tech" / "klayout" / "tech" / f"{pdk.name}.lyp"
    jobs = ";".join(f"{g}|{p}" for g, p in pairs)
    cmd = ["klayout", "-zz", "-r", str(Path(__file__).resolve()), "-rd", "jobs=" + jobs, "-rd", f"lyp={lyp}"]
    try:
        run = subprocess.run(cmd, capture_output=True, text=True, timeout=timeout or 60 + 5 * len(pairs))
    except subprocess.TimeoutExpired:
        raise ToolError("klayout timed out drawing the PNGs") from None
    except FileNotFoundError:
        raise ToolError("klayout is not on PATH") from None
    missing = [p for _, p in pairs if not Path(p).is_file()]
    if run.returncode != 0 or missing:
        why = (run.stderr or run.stdout).strip().splitlines()[-1:] or ["no output"]
        raise ToolError(f"klayout drew {len(pairs) - len(missing)}/{len(pairs)} PNGs ({why[0]})")


def _main(argv: list[str]) -> int:
    import json
    import shutil

    from ..errors import ToolError
    from .build import BUILD, ROOT
    from .library import load

    manifest = BUILD / "manifest.json"
    if not manifest.is_file():
        raise ToolError(f"{manifest}: no manifest; run `python -m splab130 cells` first")
    cells = json.loads(manifest.read_text())["cells"]
    wanted = {load(n).name for n in argv} if argv else set(cells)
    pairs, copies = [], []
    for name in sorted(wanted & set(cells)):
        for path, gds in cells[name]["gds"].items():
            out = BUILD / "png" / path / f"{name}.png"
            out.parent.mkdir(parents=True, exist_ok=True)
            pairs.append((ROOT / gds, out))
            copies.append((out, ROOT / "reports" / "png" / path / out.name))
    if not pairs:
        print("[png] nothing to draw")
        return 0
    draw(pairs)
    for src, dst in copies:
        dst.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(src, dst)
    print(f"[png] {len(copies)} images in build/png and reports/png")
    return 0


def main(argv: list[str] | None = None) -> int:
    return _main(sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    if "jobs" in globals():          # run by `klayout -r` with -rd jobs=...
        _draw(globals()["jobs"], globals().get("lyp", ""))
    else:
        sys.exit(main())
