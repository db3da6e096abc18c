"""Delay against load for each cell beside its kit neighbour (PNG, matplotlib, no display)."""
from __future__ import annotations

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import engine, figures  # noqa: E402

# line style per corner, in characterize.toml order (tt solid, ss dashed, ff dotted)
LINES = ("-", "--", ":", "-.")


def delay_plot(cell, results: dict, out: Path) -> Path | None:
    """Worst-arc delay (ps) against load (fF) at the datasheet's slew, our tables and the kit's."""
    slew = engine.CONFIG["datasheet"]["slew_ns"]
    corners = list(engine.CONFIG["corners"])
    if not figures.comb_arcs(results[(cell.name, corners[0])]):
        return None
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    for c, style in zip(corners, LINES * len(corners)):
        res = results[(cell.name, c)]
        loads = np.geomspace(res.index_2[0], res.index_2[-1], 40)
        ax.plot(loads * 1e3, figures.our_delay_curve(res, slew, loads) * 1e3, style,
                color="C0", label=f"{cell.name} {c}")
        kit = figures.kit_delay_curve(figures.kit_cell(cell.nearest_kit, c), slew, loads)
        if kit is not None:
            ax.plot(loads * 1e3, kit * 1e3, style, color="C1", label=f"{cell.nearest_kit} {c}")
    ax.set_xscale("log")
    ax.set_yscale("log")
    ax.set_xlabel("load (fF)")
    ax.set_ylabel("worst delay (ps)")
    ax.set_title(f"{cell.name}: delay at input slew {slew} ns")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    # a fixed PNG (no date metadata) so an unchanged plot gives an unchanged file
    fig.savefig(out, metadata={"Software": None})
    plt.close(fig)
    return out


def write_all(cells, results: dict, folder: Path) -> list[Path]:
    made = [delay_plot(b.cell, results, folder / f"{b.cell.name}.png") for b in cells]
    return [p for p in made if p is not None]
