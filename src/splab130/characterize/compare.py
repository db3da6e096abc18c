"""Committed views against regenerated ones: equal text, numbers equal within float noise.

The tolerance covers only the noise of a numerical simulation rerun (ngspice's adaptive time
steps and the 7-digit print): relative 1e-3 or absolute 1e-6 (ns, pF, pJ, nW, um). A real change
of a cell moves its figures by percents, far outside it.
"""
from __future__ import annotations

import re
from pathlib import Path

REL, ABS = 1e-3, 1e-6
_NUM = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
_TOK = re.compile(r'[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[A-Za-z_][\w.!&|()\[\]]*|\S')


def tokens(text: str) -> list[str]:
    return _TOK.findall(text)


def close(a: str, b: str) -> bool:
    if a == b:
        return True
    if _NUM.match(a) and _NUM.match(b):
        x, y = float(a), float(b)
        return abs(x - y) <= max(ABS, REL * max(abs(x), abs(y)))
    return False


def texts(committed: str, fresh: str, name: str = "") -> list[str]:
    """Differences beyond the tolerance, as lines (the first few, with their context)."""
    a, b = tokens(committed), tokens(fresh)
    out = []
    if len(a) != len(b):
        out.append(f"{name}: {len(a)} tokens committed, {len(b)} regenerated")
    for i, (x, y) in enumerate(zip(a, b)):
        if not close(x, y):
            ctx = " ".join(a[max(0, i - 6):i])
            out.append(f"{name}: ... {ctx} [{x}] committed, [{y}] regenerated")
            if len(out) >= 5:
                break
    return out


def files(committed: Path, fresh: Path) -> list[str]:
    if not committed.is_file():
        return [f"{committed}: not committed"]
    return texts(committed.read_text(), fresh.read_text(), str(committed.name))
