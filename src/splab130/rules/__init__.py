"""One rule table for both generator paths and every check.

    from splab130.rules import rules
    R = rules()                 # kit rules (um) read from $PDK_ROOT's Magic tech file
    R.poly_space, R["licon_size"], R.gds("li1"), R.template["row"]["height"]
"""
from __future__ import annotations

import functools
import tomllib
from dataclasses import dataclass, field
from importlib import resources
from pathlib import Path

from ..errors import InputError
from .techfile import TechFile, read_techfile


def _data(name: str) -> dict:
    return tomllib.loads(resources.files(__package__).joinpath(name).read_text())


TEMPLATE = _data("template.toml")
GRID = TEMPLATE["grid"]["manufacturing"]


@dataclass(frozen=True)
class Rule:
    key: str
    value: float
    source: str        # kit rule name or cif op, for reports


@dataclass
class RuleTable:
    tech: TechFile
    values: dict[str, Rule] = field(default_factory=dict)
    template: dict = field(default_factory=lambda: TEMPLATE)

    def __getitem__(self, key: str) -> float:
        return self.values[key].value

    def __getattr__(self, key: str) -> float:
        try:
            return self.values[key].value
        except KeyError:
            raise AttributeError(key) from None

    def source(self, key: str) -> str:
        return self.values[key].source

    def gds(self, kit_layer: str, purpose: str = "drawing") -> tuple[int, int]:
        """GDS (layer, datatype) of a kit layer name, read from the tech file."""
        return self.tech.gds[LAYERS[purpose][kit_layer]]


LAYERS = _data("layers.toml")


def _select_drc(tech: TechFile, key: str, sel: dict) -> Rule:
    cands = [r for r in tech.rules_named(sel["rule"])
             if r.value_um is not None and sel.get("match", "") in " ".join(r.layers)]
    vals = {round(r.value_um, 6) for r in cands}
    if len(vals) != 1:
        raise InputError(f"{tech.path}: rule {sel['rule']} ({key}) found {len(vals)} distinct values {sorted(vals)}; expected one")
    return Rule(key, vals.pop(), sel["rule"])


def _select_cif(tech: TechFile, key: str, sel: dict) -> Rule:
    ops = [args for op, args in tech.cif_ops.get(sel["layer"], []) if op == sel["op"]]
    try:
        nm = float(ops[sel.get("index", 0)][sel.get("arg", 0)])
    except (IndexError, ValueError):
        raise InputError(f"{tech.path}: cifoutput layer {sel['layer']} has no '{sel['op']}' op ({key})") from None
    return Rule(key, nm / 1000.0, f"cifoutput {sel['layer']} {sel['op']}")


def _select_surround(tech: TechFile, key: str, sel: dict) -> Rule:
    """A conductor's enclosure of a cut: the value of its `surround` lines (plain or directional, as
    `sel` asks), or zero where none is stated and the tech file says the contact's residue on that
    plane is the cut itself (`exact_overlap`)."""
    cut, layer, directional = sel["cut"], sel["layer"], bool(sel.get("directional", False))
    cands = [r for r in tech.drc if r.kind == "surround" and len(r.layers) >= 2 and r.value_um is not None
             and cut in r.layers[0].split(",") and layer in r.layers[1].split(",")
             and ("directional" in r.layers[2:]) == directional]
    vals = {round(r.value_um, 6) for r in cands}
    if len(vals) > 1:
        raise InputError(f"{tech.path}: surround {cut} by {layer} ({key}) found {len(vals)} distinct values "
                         f"{sorted(vals)}; expected one")
    if vals:
        names = sorted({n for r in cands for n in r.names}) or [f"surround {cut}"]
        return Rule(key, vals.pop(), ", ".join(names))
    if any(r.kind == "exact_overlap" and cut in r.layers for r in tech.drc):
        return Rule(key, 0.0, f"exact_overlap {cut}")
    raise InputError(f"{tech.path}: no surround or exact_overlap rule for {cut} by {layer} ({key})")


@functools.cache
def rules(techfile: str | Path | None = None) -> RuleTable:
    tech = read_techfile(techfile)
    sels = _data("kit_rules.toml")
    table = RuleTable(tech)
    for key, sel in [*sels["drc"].items(), *sels.get("drc_hv", {}).items()]:
        table.values[key] = _select_drc(tech, key, sel)
    for key, sel in sels["cif"].items():
        table.values[key] = _select_cif(tech, key, sel)
    for key, sel in sels.get("surround", {}).items():
        table.values[key] = _select_surround(tech, key, sel)
    return table
