"""The relaxed yield table: rule-criteria figures tied to the kit rules they bound (yield_rules.toml)."""
from __future__ import annotations

import functools
import math
import tomllib
from dataclasses import dataclass
from importlib import resources
from pathlib import Path

from ..errors import InputError
from . import rules as kit_rules
from .refdoc import read_figures


@dataclass(frozen=True)
class YieldRow:
    id: str
    doc: str
    doc_value: float
    doc_text: str
    kit_key: str | None
    kit_rule: str | None
    kit_value: float | None
    enforced: float | None     # None: reported, not enforced
    reason: str
    measure: dict
    note: str


@dataclass(frozen=True)
class DoubleCut:
    id: str
    cut: str
    region: str
    size: float
    space: float
    along: float
    across: float
    conductors: tuple[str, str]   # (lower, upper): the pair of conductors a cut joins

    @property
    def room_along(self) -> float:
        return 2 * self.size + self.space + 2 * self.along

    @property
    def room_across(self) -> float:
        return self.size + 2 * self.across


@dataclass
class YieldTable:
    grid: float
    rows: list[YieldRow]
    double_cuts: list[DoubleCut]

    def enforced(self, row_id: str) -> float:
        return next(r.enforced for r in self.rows if r.id == row_id)


def snap_up(x: float, grid: float) -> float:
    return round(math.ceil(round(x / grid, 6)) * grid, 6)


def _row(fig: dict, figures, kit, grid: float) -> YieldRow:
    try:
        d = figures[fig["doc"]]
    except KeyError:
        raise InputError(f"rule-criteria document has no figure {fig['doc']}") from None
    if "reported" in fig:
        return YieldRow(fig["id"], d.name, d.value, d.text, None, None, None, None,
                        " ".join(fig["reported"].split()), {}, fig["note"])
    k = fig["kit"]
    kv, src = kit[k], kit.source(k)
    stricter = max(d.value, kv) if fig.get("sense") != "overlap_max" else max(-d.value, kv)
    who = "document" if stricter == d.value else "kit"
    if fig.get("sense") == "overlap_max":
        reason = (f"kit {src} forbids overlap and asks {kv:g} um of space; stricter than an overlap of "
                  f"{d.value:g} um; enforced as space")
    else:
        reason = f"{who} is stricter"
    enforced = snap_up(stricter + grid, grid)
    return YieldRow(fig["id"], d.name, d.value, d.text, k, src, kv, enforced, reason, fig["measure"], fig["note"])


@functools.cache
def yield_table(doc: str | Path | None = None, techfile: str | Path | None = None) -> YieldTable:
    spec = tomllib.loads(resources.files(__package__).joinpath("yield_rules.toml").read_text())
    figures = read_figures(doc)
    kit = kit_rules(techfile)
    grid = figures[spec["grid"]].value
    rows = [_row(f, figures, kit, grid) for f in spec["figure"]]
    by_id = {r.id: r for r in rows}
    cuts = [DoubleCut(c["id"], c["cut"], c["region"], kit[c["size"]], by_id[c["space"]].enforced,
                      kit[c["along"]], kit[c["across"]], tuple(c["conductors"]))
            for c in spec["double_cut"]]
    return YieldTable(grid, rows, cuts)
