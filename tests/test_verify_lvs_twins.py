"""LVS judges device size and port order, on one cell of every family.

The project's LVS check (netgen with the kit's setup file, the verdict of verify/lvs.py: the one the
library's checks and the grader use) on one plain extraction of the cell, against copies of its
hand-written CDL:
- two ports swapped in the .subckt line: netgen alone matches pins by name and would pass it;
- one transistor's W, and separately its L, moved just past the tolerance the kit's netgen setup
  file states for that device (read from the file), both signs, and moved just inside it.
Each damaged copy must fail LVS with its reason named (the property errors, the port order), so a
netgen that did not run cannot pass for a caught fault; the unchanged CDL and the copies moved just
inside the tolerance pass. The transistor moved is one with no parallel sibling (netgen adds the
widths of parallel devices, which would spread the change over several).
"""
from __future__ import annotations

import functools
import json
import re
from pathlib import Path

import pytest

from splab130.cells.build import ensure_built
from splab130.cells.library import all_cells, load
from splab130.verify import tools
from splab130.verify.extract import extract
from splab130.verify.lvs import SETUP, check_lvs

ROOT = Path(__file__).resolve().parents[1]

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\S*fet\S*)\s+(.*)$", re.I)


def family_cells() -> dict[str, str]:
    """family -> the first cell of it (by name) whose CDL holds a transistor."""
    out: dict[str, str] = {}
    for c in sorted(all_cells(), key=lambda c: c.name):
        if c.family not in out and any(MOS.match(l) for l in c.cdl.read_text().splitlines()):
            out[c.family] = c.name
    return out


FAMILIES = family_cells()


def tolerance(device: str) -> dict[str, float]:
    """{w, l} -> the relative tolerance the kit's netgen setup file gives that device."""
    text = tools.kit(SETUP).read_text()
    for block in text.split("set devices {}")[1:]:
        if re.search(rf"^lappend devices {re.escape(device)}\s*$", block, re.M):
            m = re.search(r"tolerance((?:\s*\{\w+\s+[\d.]+\})+)", block)
            return {k: float(v) for k, v in re.findall(r"\{(\w+)\s+([\d.]+)\}", m.group(1))}
    raise AssertionError(f"{device} has no tolerance in {SETUP}")


def lone_device(cdl_text: str) -> tuple[str, str]:
    """(line, model) of the first transistor with no parallel sibling of the same model."""
    devs = [m for l in cdl_text.splitlines() if (m := MOS.match(l.strip()))]
    def key(m):
        return (m.group(6).lower(), frozenset((m.group(2), m.group(4))), m.group(3), m.group(5))
    for m in devs:
        if sum(key(n) == key(m) for n in devs) == 1:
            return m.group(0), m.group(6)
    raise AssertionError("every transistor has a parallel sibling")


def resized(cdl_text: str, prop: str, factor: float) -> str:
    line, _ = lone_device(cdl_text)
    def scale(m):
        return f"{m.group(1)}={float(m.group(2)) * factor:.6g}"
    new = re.sub(rf"\b({prop})=([\d.]+)", scale, line, count=1, flags=re.I)
    assert new != line
    return cdl_text.replace(line, new, 1)


def ports_swapped(cdl_text: str, cell: str) -> str:
    m = re.search(rf"^(\.subckt\s+{re.escape(cell)}\s+)(\S+)\s+(\S+)", cdl_text, re.I | re.M)
    return cdl_text[:m.start()] + f"{m.group(1)}{m.group(3)} {m.group(2)}" + cdl_text[m.end():]


@functools.cache
def _built(name: str) -> tuple[Path, str]:
    """(GDS, top cell) of the built cell, gdstk path (build/manifest.json)."""
    ensure_built()
    entry = json.loads((ROOT / "build" / "manifest.json").read_text())["cells"][name]
    return ROOT / entry["gds"]["gdstk"], entry["top"]["gdstk"]


@functools.cache
def _extracted(name: str, work: Path) -> Path:
    gds, top = _built(name)
    return extract(gds, top, load(name).cdl, work / "extract" / name)


def _cdl_text(name: str) -> str:
    return load(name).cdl.read_text()


def _lvs(name: str, cdl_text: str, work: Path, tag: str):
    top = _built(name)[1]
    cdl = work / name / tag / f"{top}.cdl"
    cdl.parent.mkdir(parents=True, exist_ok=True)
    cdl.write_text(cdl_text)
    return check_lvs(_extracted(name, work), top, cdl, cdl.parent / "lvs", load(name).ports)


@pytest.fixture(scope="module")
def work(tmp_path_factory) -> Path:
    return tmp_path_factory.mktemp("lvs_twins")


def test_every_family_has_a_cell_here():
    assert set(FAMILIES) == {c.family for c in all_cells() if any(MOS.match(l) for l in c.cdl.read_text().splitlines())}
    assert len(FAMILIES) >= 8, FAMILIES


@pytest.mark.parametrize("name", FAMILIES.values())
def test_the_cell_as_drawn_matches(name, work):
    res = _lvs(name, _cdl_text(name), work, "as_drawn")
    assert res.passed, res.details or res.error


@pytest.mark.uses_magic
@pytest.mark.uses_netgen
@pytest.mark.parametrize("name", FAMILIES.values())
def test_two_ports_swapped_in_the_subckt_line_fail(name, work):
    res = _lvs(name, ports_swapped(_cdl_text(name), _built(name)[1]), work, "ports")
    assert not res.passed
    assert any(d.startswith("port order:") for d in res.details), res.details or res.error


@pytest.mark.uses_magic
@pytest.mark.uses_netgen
@pytest.mark.parametrize("sign", [1, -1], ids=["larger", "smaller"])
@pytest.mark.parametrize("prop", ["w", "l"])
@pytest.mark.parametrize("name", FAMILIES.values())
def test_a_size_just_past_the_setup_tolerance_fails_and_just_inside_passes(name, prop, sign, work):
    text = _cdl_text(name)
    tol = tolerance(lone_device(text)[1])[prop]
    past = _lvs(name, resized(text, prop, 1 + sign * tol * 1.1), work, f"{prop}{sign}_past")
    assert not past.passed
    assert any("property errors" in d or d.startswith("properties") for d in past.details), past.details or past.error
    inside = _lvs(name, resized(text, prop, 1 + sign * tol * 0.9), work, f"{prop}{sign}_inside")
    assert inside.passed, inside.details or inside.error
