"""A small Liberty reader: enough to read back our own files and the kit's cells.

Liberty is nested groups `name (args) { attr : value ; ... }` and complex attributes
`index_1("...")`. The kit's file is 13 MB; only the cells asked for are parsed (a cell block is
found by text search, then parsed), so reading one kit cell takes milliseconds.
"""
from __future__ import annotations

import functools
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..errors import InputError

_TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[{}();:,]|\\\n|[^\s{}();:,"]+', re.S)


@dataclass
class Group:
    kind: str
    args: list[str]
    attrs: dict[str, str] = field(default_factory=dict)
    complex: dict[str, list[list[str]]] = field(default_factory=dict)   # name -> list of arg lists
    groups: list["Group"] = field(default_factory=list)

    @property
    def name(self) -> str:
        return self.args[0] if self.args else ""

    def find(self, kind: str, name: str | None = None) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind and (name is None or g.name == name)]

    def one(self, kind: str, name: str | None = None) -> "Group | None":
        found = self.find(kind, name)
        return found[0] if found else None

    def table(self) -> "Table":
        """This group as an NLDM table (index_1 x index_2)."""
        idx1 = _floats(self.complex["index_1"][0][0])
        idx2 = _floats(self.complex["index_2"][0][0]) if "index_2" in self.complex else np.array([0.0])
        rows = [_floats(r) for r in self.complex["values"][0]]
        return Table(idx1, idx2, np.array(rows).reshape(len(idx1), len(idx2)))


@dataclass
class Table:
    index_1: np.ndarray      # input slew (ns)
    index_2: np.ndarray      # load (pF)
    values: np.ndarray

    def at(self, slew: float, load: float) -> float:
        """Bilinear interpolation (extrapolation beyond the edges), as STA tools do."""
        i = _segment(self.index_1, slew)
        j = _segment(self.index_2, load)
        x0, x1 = self.index_1[i], self.index_1[i + 1]
        y0, y1 = self.index_2[j], self.index_2[j + 1]
        tx = (slew - x0) / (x1 - x0)
        ty = (load - y0) / (y1 - y0)
        v = self.values
        return float((1 - tx) * (1 - ty) * v[i, j] + tx * (1 - ty) * v[i + 1, j]
                     + (1 - tx) * ty * v[i, j + 1] + tx * ty * v[i + 1, j + 1])


def _segment(index: np.ndarray, x: float) -> int:
    return int(min(max(np.searchsorted(index, x) - 1, 0), len(index) - 2))


def _floats(text: str) -> np.ndarray:
    return np.array([float(v) for v in text.strip('"').replace(",", " ").split()])


def _unquote(tok: str) -> str:
    return tok[1:-1] if tok.startswith('"') else tok


def _parse_group(toks: list[str], pos: int, kind: str, args: list[str]) -> tuple[Group, int]:
    g = Group(kind, args)
    while pos < len(toks):
        tok = toks[pos]
        if tok == "}":
            return g, pos + 1
        if tok == ";" or tok == "\\\n":
            pos += 1
            continue
        nxt = toks[pos + 1] if pos + 1 < len(toks) else ""
        if nxt == ":":
            val, pos = toks[pos + 2], pos + 3
            g.attrs[tok] = _unquote(val)
            continue
        if nxt == "(":
            end = toks.index(")", pos + 2)
            cargs = [_unquote(t) for t in toks[pos + 2:end] if t not in (",", "\\\n")]
            pos = end + 1
            if pos < len(toks) and toks[pos] == "{":
                sub, pos = _parse_group(toks, pos + 1, tok, cargs)
                g.groups.append(sub)
            else:
                g.complex.setdefault(tok, []).append(cargs)
            continue
        pos += 1
    return g, pos


def parse(text: str) -> Group:
    """Parse Liberty text (a whole library, or one group) into a root Group holding its groups."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    toks = _TOKEN.findall(text)
    root, _ = _parse_group(toks + ["}"], 0, "root", [])
    return root


def read_library(path: Path) -> Group:
    try:
        root = parse(Path(path).read_text())
    except OSError as e:
        raise InputError(f"{path}: cannot read Liberty ({e.strerror})") from None
    lib = root.one("library")
    if lib is None:
        raise InputError(f"{path}: no library group")
    return lib


@functools.cache
def _text(path: str) -> str:
    try:
        return Path(path).read_text()
    except OSError as e:
        raise InputError(f"{path}: cannot read Liberty ({e.strerror})") from None


def _block(text: str, start: int) -> str:
    depth, i = 0, text.index("{", start)
    while True:
        c = text[i]
        depth += c == "{"
        depth -= c == "}"
        i += 1
        if depth == 0:
            return text[start:i]


@functools.cache
def read_cell(path: str, cell: str) -> Group | None:
    """One cell of a (large) Liberty file, or None when the file does not have it."""
    text = _text(str(path))
    m = re.search(r'\bcell\s*\(\s*"?%s"?\s*\)' % re.escape(cell), text)
    if m is None:
        return None
    return parse(_block(text, m.start())).one("cell")


def header_attr(path: str, name: str) -> str | None:
    m = re.search(r"\b%s\s*:\s*\"?([^;\"]+)\"?\s*;" % re.escape(name), _text(str(path))[:20000])
    return m.group(1).strip() if m else None
