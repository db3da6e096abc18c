"""What a cell's truth table implies for characterization: arcs, their senses, Liberty functions.

An arc is (input, output, side inputs): holding the side inputs fixed, toggling the input toggles
the output. Its sense is positive when the output follows the input. The Liberty gets one timing
group per (input, output, sense), as the kit writes them (mux2's S has a positive and a negative
one), and each table is the worst over ALL of that group's side-input states (a group has no
`when`, so a timer takes it for any of them).
"""
from __future__ import annotations

from dataclasses import dataclass
from itertools import product

from ..errors import InputError


@dataclass(frozen=True)
class Arc:
    pin: str                       # switching input
    out: str
    sense: str                     # positive_unate / negative_unate
    side: tuple[tuple[str, int], ...]   # the other inputs' fixed values

    @property
    def key(self) -> str:
        side = "".join(f"{n}{v}" for n, v in self.side)
        return f"{self.pin}_{self.out}_{self.sense[:3]}_{side}"


def table_of(cell) -> dict[tuple[int, ...], dict[str, int]]:
    """Input vector (in cell.inputs order) -> output values, checked to be complete."""
    cols = cell.truth["columns"]
    missing = [p for p in cell.inputs + cell.outputs if p not in cols]
    if missing:
        raise InputError(f"{cell.name}: truth table lacks columns {missing}")
    rows: dict[tuple[int, ...], dict[str, int]] = {}
    for row in cell.truth["rows"]:
        vals = dict(zip(cols, row))
        rows[tuple(vals[p] for p in cell.inputs)] = {o: vals[o] for o in cell.outputs}
    if len(rows) != 2 ** len(cell.inputs):
        raise InputError(f"{cell.name}: truth table has {len(rows)} of {2 ** len(cell.inputs)} input rows")
    return rows


def arcs(cell) -> list[Arc]:
    """Every sensitizing arc: each (input, output, side-input state) whose toggle toggles the output."""
    if not getattr(cell, "truth", None):
        return []
    tt = table_of(cell)
    found = []
    for out in cell.outputs:
        for k, pin in enumerate(cell.inputs):
            others = [p for p in cell.inputs if p != pin]
            for side in product((0, 1), repeat=len(others)):
                lo = list(side[:k]) + [0] + list(side[k:])
                hi = list(side[:k]) + [1] + list(side[k:])
                y0, y1 = tt[tuple(lo)][out], tt[tuple(hi)][out]
                if y0 != y1:
                    sense = "positive_unate" if y1 == 1 else "negative_unate"
                    found.append(Arc(pin, out, sense, tuple(zip(others, side))))
    return found


def function(cell, out: str) -> str:
    """Liberty function of an output, as a sum of prime implicants (cells have few inputs)."""
    if not getattr(cell, "truth", None):
        dc = getattr(cell, "dc", {}) or {}
        return {"VPWR": "1", "VGND": "0"}.get(dc.get(out, ""), "")
    tt = table_of(cell)
    ones = [v for v, o in tt.items() if o[out] == 1]
    if not ones:
        return "0"
    if len(ones) == len(tt):
        return "1"
    terms = _cover(ones, len(cell.inputs))
    return " | ".join("(" + "&".join(("" if b else "!") + cell.inputs[i]
                                      for i, b in enumerate(t) if b is not None) + ")" for t in terms)


def _cover(ones: list[tuple[int, ...]], n: int) -> list[tuple]:
    """Quine-McCluskey prime implicants, then a greedy cover of the on-set."""
    terms = {tuple(v) for v in ones}
    primes: set[tuple] = set()
    while terms:
        merged, used = set(), set()
        tl = sorted(terms, key=str)
        for a, b in product(tl, tl):
            diff = [i for i in range(n) if a[i] != b[i]]
            if len(diff) == 1 and None not in (a[diff[0]], b[diff[0]]):
                m = list(a)
                m[diff[0]] = None
                merged.add(tuple(m))
                used.update((a, b))
        primes |= terms - used
        terms = merged
    def covered(t):
        return {v for v in ones if all(x is None or x == y for x, y in zip(t, v))}
    ordered = sorted(primes, key=lambda t: (-sum(x is None for x in t), str(t)))
    # essential primes first (the only cover of some minterm), then the largest remaining ones
    chosen = [t for t in ordered if any(all(v not in covered(u) for u in ordered if u != t)
                                        for v in covered(t))]
    left = set(ones) - set().union(*(covered(t) for t in chosen)) if chosen else set(ones)
    for t in ordered:
        if t not in chosen and left & covered(t):
            chosen.append(t)
            left -= covered(t)
    # drop any term the others already cover
    for t in list(chosen):
        rest = [u for u in chosen if u != t]
        if rest and covered(t) <= set().union(*(covered(u) for u in rest)):
            chosen.remove(t)
    return sorted(chosen, key=lambda t: [(-1 if x is None else x) for x in t][::-1])


def when(cell, state: tuple[int, ...]) -> str:
    return "&".join(("" if b else "!") + p for p, b in zip(cell.inputs, state))
