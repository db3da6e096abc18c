"""reports/lab<N>.md: each cell's size and area beside its nearest kit cell, and its devices.

Kit sizes are read from the kit's LEF at run time; ours come from the cell's plan.
"""
from __future__ import annotations

from pathlib import Path

from ..files import write_atomic
from ..kit import sc_hd
from .families import plan_of
from .library import CellData, all_cells
from .store import ROOT


def kit_lef() -> Path:
    return sc_hd("lef", "lef")


def kit_sizes(lef: Path | None = None) -> dict[str, tuple[float, float]]:
    """Every kit cell's size in um, from the kit LEF read whole (verify/kit_xor.kit_macros refuses a
    list cut short or a macro without its one SIZE line)."""
    from ..verify.kit_xor import kit_macros
    return {name: (w / 1000, h / 1000) for name, (w, h) in kit_macros(lef or kit_lef()).items()}


def devices_text(c: CellData) -> str:
    parts = []
    for key, d in c.devices.items():
        n = int(d.get("fingers", 1))
        parts.append(f"{key} {d['w']:.2f}/{d['l']:.2f}" + (f" x{n}" if n > 1 else ""))
    return ", ".join(parts) or "none"


def rows(lab: int) -> list[dict]:
    kit = kit_sizes()
    out = []
    for c in all_cells(lab):
        plan = plan_of(c)
        kw, kh = kit.get(c.nearest_kit, (float("nan"), float("nan")))
        out.append({"cell": c.name, "w": plan.width, "h": plan.height, "area": plan.width * plan.height,
                    "kit": c.nearest_kit, "kit_area": kw * kh, "devices": devices_text(c), "short": c.short})
    return out


def write_lab_report(lab: int, out: Path | None = None) -> Path:
    out = out or ROOT / "reports" / f"lab{lab}.md"
    lines = [f"# Lab {lab} cells", "",
             "Drawn by the project's generators (`python -m splab130 cells`); kit areas read from "
             f"`{kit_lef().name}` when this report was written. Devices: W/L in um per finger.", "",
             "| cell | size (um) | area (um2) | nearest kit cell | kit area (um2) | ratio | devices |",
             "|---|---|---|---|---|---|---|"]
    for r in rows(lab):
        lines.append(f"| {r['cell']} | {r['w']:.2f} x {r['h']:.2f} | {r['area']:.2f} | {r['kit']} | "
                     f"{r['kit_area']:.2f} | {r['area'] / r['kit_area']:.2f} | {r['devices']} |")
    lines += ["", "Pictures: `reports/png/<path>/<cell>.png` (`python -m splab130 cells --png`).", ""]
    out.parent.mkdir(parents=True, exist_ok=True)
    write_atomic(out, "\n".join(lines))
    return out
