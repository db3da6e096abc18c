"""The antenna table: the kit's antenna rules (Magic tech file) beside the rule-criteria document's
thickness figures (antenna_rules.toml ties each figure to the layer it feeds).

    from splab130.rules.antenna_table import antenna_table
    T = antenna_table()
    T.layer("li1").ratio, T.layer("li1").thickness   # 75, 0.1 (the stricter of document and kit)
"""
from __future__ import annotations

import functools
import tomllib
from dataclasses import dataclass
from importlib import resources
from pathlib import Path

from ..errors import InputError
from .refdoc import read_figures
from .techfile import read_techfile


@dataclass(frozen=True)
class AntennaLayer:
    kit: str                 # kit layer name (layers.toml)
    magic: str               # the type of Magic's antenna line
    model: str               # sidewall or surface
    ratio: float             # limit with no diffusion on the net
    diff_const: float | None # with diffusion of area A: ratio + diff_const + diff_slope x A
    diff_slope: float | None
    level: int               # partial model: judged on the connections through layers of this level and below
    kit_thickness: float | None
    doc: str | None          # the document's variable name
    doc_thickness: float | None
    doc_text: str
    tech_line: int
    doc_section: str = ""    # the document's table the figure sits in (its section title)

    @property
    def thickness(self) -> float | None:
        """The thickness the check uses: the larger of the two sources (more side area)."""
        vals = [v for v in (self.kit_thickness, self.doc_thickness) if v is not None]
        return max(vals) if vals else None

    @property
    def used_from(self) -> str:
        if self.thickness is None:
            return "-"
        if self.doc_thickness is None:
            return "kit"
        if self.kit_thickness is None or self.doc_thickness == self.kit_thickness:
            return "both"
        return "document" if self.doc_thickness > self.kit_thickness else "kit"

    def limit(self, diff_area: float) -> float:
        """The largest ratio allowed with diff_area um2 of diffusion on the net."""
        if diff_area <= 0 or self.diff_const is None:
            return self.ratio
        return self.ratio + self.diff_const + (self.diff_slope or 0.0) * diff_area

    def antenna_area(self, perimeter: float, area: float) -> float:
        """Antenna area (um2) of a shape of this layer: side wall or drawn surface, as the model says."""
        return perimeter * self.thickness if self.model == "sidewall" else area


@dataclass
class AntennaTable:
    model: str                       # "partial": each layer judged on its own
    tiedown: tuple[str, ...]
    layers: list[AntennaLayer]

    def layer(self, kit: str) -> AntennaLayer:
        try:
            return next(l for l in self.layers if l.kit == kit)
        except StopIteration:
            raise KeyError(kit) from None

    def wires(self) -> list[AntennaLayer]:
        """The layers judged by side wall (the wires), lowest first."""
        return sorted((l for l in self.layers if l.model == "sidewall"), key=lambda l: l.level)


@functools.cache
def antenna_table(doc: str | Path | None = None, techfile: str | Path | None = None) -> AntennaTable:
    spec = tomllib.loads(resources.files(__package__).joinpath("antenna_rules.toml").read_text())
    tech = read_techfile(techfile)
    ext = tech.extract
    if ext is None or not ext.antenna:
        raise InputError(f"{tech.path}: no antenna lines in the extract section")
    figures = read_figures(doc)
    out = []
    for row in spec["layer"]:
        line = ext.rule_for(row["magic"])
        if line is None:
            raise InputError(f"{tech.path}: no antenna line names {row['magic']} ({row['kit']})")
        kit_t = None
        if "height" in row:
            if row["height"] not in ext.heights:
                raise InputError(f"{tech.path}: no height line names {row['height']} ({row['kit']})")
            kit_t = ext.heights[row["height"]][1]
        d = None
        if "doc" in row:
            try:
                d = figures[row["doc"]]
            except KeyError:
                raise InputError(f"rule-criteria document has no figure {row['doc']}") from None
        out.append(AntennaLayer(row["kit"], row["magic"], line.model, line.ratio, line.diff_const,
                                line.diff_slope, int(row["level"]), kit_t, d.name if d else None,
                                d.value if d else None, d.text if d else "", line.line, d.table if d else ""))
    return AntennaTable(ext.model, ext.tiedown, out)
