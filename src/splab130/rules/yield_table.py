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
    doc_section: str = ""      # the document's table the figure sits in (its section title)


@dataclass(frozen=True)
class Enclosure:
    """One conductor's enclosure of a cut, by its own kit rules: `along` on two opposite sides (the
    one-direction rule, met in either direction), `across` on the other two."""
    conductor: str
    along: float
    across: float
    along_rule: str      # the kit rules they come from (tech-file names), for the report
    across_rule: str


@dataclass(frozen=True)
class DoubleCut:
    id: str
    cut: str
    region: str
    size: float
    space: float
    conductors: tuple[str, str]   # (lower, upper): the pair of conductors a cut joins
    enclosures: tuple[Enclosure, ...]   # the conductors that bound a hop's room, each by its own rule

    def enclosure(self, conductor: str) -> Enclosure | None:
        return next((e for e in self.enclosures if e.conductor == conductor), None)

    def room(self, conductor: str) -> tuple[float, float]:
        """The box two cuts side by side need on one conductor: (2 x cut + space + 2 x along) by
        (cut + 2 x across). A conductor that does not bound the room gets the largest of the others'."""
        e = self.enclosure(conductor)
        if e is None:
            rooms = [self.room(x.conductor) for x in self.enclosures]
            return max(r[0] for r in rooms), max(r[1] for r in rooms)
        return 2 * self.size + self.space + 2 * e.along, self.size + 2 * e.across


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
                        " ".join(fig["reported"].split()), {}, fig["note"], d.table)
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
    return YieldRow(fig["id"], d.name, d.value, d.text, k, src, kv, enforced, reason, fig["measure"], fig["note"],
                    d.table)


@functools.cache
def yield_table(doc: str | Path | None = None, techfile: str | Path | None = None) -> YieldTable:
    spec = tomllib.loads(resources.files(__package__).joinpath("yield_rules.toml").read_text())
    figures = read_figures(doc)
    kit = kit_rules(techfile)
    grid = figures[spec["grid"]].value
    rows = [_row(f, figures, kit, grid) for f in spec["figure"]]
    by_id = {r.id: r for r in rows}
    cuts = [_double_cut(c, kit, by_id) for c in spec["double_cut"]]
    return YieldTable(grid, rows, cuts)


def _double_cut(c: dict, kit, by_id: dict[str, YieldRow]) -> DoubleCut:
    conductors = tuple(c["conductors"])
    encl = []
    for cond, e in c.get("enclosure", {}).items():
        if cond not in conductors:
            raise InputError(f"yield_rules.toml: {c['id']}: enclosure by {cond}, which the cut does not join")
        encl.append(Enclosure(cond, kit[e["along"]], kit[e["across"]], kit.source(e["along"]),
                              kit.source(e["across"])))
    if not encl:
        raise InputError(f"yield_rules.toml: {c['id']}: no conductor bounds the room")
    return DoubleCut(c["id"], c["cut"], c["region"], kit[c["size"]], by_id[c["space"]].enforced,
                     conductors, tuple(encl))
