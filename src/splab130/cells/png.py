"""PNG of each built cell, drawn by KLayout in batch: `python -m splab130.cells.png [CELL ...]`.

Runs `klayout -zz -r <this file> -rd jobs=...`: inside KLayout the bottom of this file draws each
GDS with pya.LayoutView and the kit's layer properties. Images go to build/png/<path>/ and a copy
to reports/png/<path>/ (small reports, kept in the tree).
"""
from __future__ import annotations

import os
import struct
import sys
import zlib
from pathlib import Path

if __package__:      # imported as splab130.cells.png
    from ..errors import ToolError
    from ..tools import need_marker, reads_output, run
else:                # run by KLayout as a script (-r): only _draw runs there, and the package is not on its path
    def reads_output(what):
        return lambda fn: fn

PX = 900          # image width in pixels; height follows the cell's aspect
MARKER_COLOR = 0xFF0000   # error markers (see draw): red frames over the kit's colours
DONE = "SPLAB png drawn"  # what _draw prints after its last image: KLayout ran the whole job list
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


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
    print(f"{DONE} {len(list(filter(None, jobs.split(';'))))}", flush=True)


def draw(jobs: list[tuple], marker: tuple[int, int] | None = None, timeout: float | None = None) -> str:
    """Draw each (gds, png) in one KLayout run (one start-up for all); return KLayout's output.
    ToolError unless KLayout ran to its end and every PNG is whole (`drawn`). The paths must not hold
    ';' or '|' (the job list's separators)."""
    from ..kit import pdk_dir

    if not jobs:
        return ""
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
    out = run(cmd, None, timeout or 60 + 5 * len(jobs))
    drawn(out, jobs)
    return out


@reads_output("KLayout's PNGs (each whole: signature, IHDR, chunks whose CRCs hold, IEND) and its "
              f"'{DONE} N' line")
def drawn(out: str, jobs: list[tuple]) -> None:
    """ToolError unless KLayout printed that it drew the whole list and each job's PNG is a whole
    image PX pixels wide."""
    need_marker(out, f"{DONE} {len(jobs)}", "klayout")
    for _, png in jobs:
        width, _ = png_size(Path(png))
        if width != PX:
            raise ToolError(f"klayout drew {Path(png).name} {width} pixels wide, not {PX}")


def png_size(path: Path) -> tuple[int, int]:
    """(width, height) of a PNG read chunk by chunk; ToolError naming what is wrong with it."""
    if not path.is_file():
        raise ToolError(f"klayout wrote no {path.name}")
    data = path.read_bytes()
    if not data.startswith(PNG_SIGNATURE):
        raise ToolError(f"{path.name} is not a PNG (no PNG signature)")
    at, size, kinds = len(PNG_SIGNATURE), None, []
    while at < len(data):
        if at + 12 > len(data):
            raise ToolError(f"{path.name} is cut short (a chunk header at byte {at} runs past the end)")
        n, kind = struct.unpack(">I4s", data[at:at + 8])
        end = at + 12 + n
        if end > len(data):
            raise ToolError(f"{path.name} is cut short (chunk {kind!r} at byte {at} runs past the end)")
        body = data[at + 8:end - 4]
        if zlib.crc32(kind + body) != struct.unpack(">I", data[end - 4:end])[0]:
            raise ToolError(f"{path.name} is garbled (chunk {kind.decode('latin-1')!r} at byte {at} fails its CRC)")
        if kind == b"IHDR":
            size = struct.unpack(">II", body[:8])
        kinds.append(kind)
        at = end
        if kind == b"IEND":
            break
    if not kinds or kinds[0] != b"IHDR" or size is None:
        raise ToolError(f"{path.name} has no IHDR chunk first")
    if kinds[-1] != b"IEND":
        raise ToolError(f"{path.name} is cut short (no IEND chunk)")
    return size


def _main(argv: list[str]) -> int:
    import json
    import shutil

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
