"""Liberty invariants: what any Liberty a flow reads must hold, whatever its numbers.

Read with liberty-parser (a field parser, not this project's own reader), so a file that only our
writer and reader agree on is caught too. Each problem is one line naming the corner, cell, pin.

- every input pin's capacitance, rise_capacitance and fall_capacitance > 0 (a negative load made
  OpenROAD's resizer crash and OpenSTA give its driver a negative delay);
- delay and transition tables non-decreasing in load, row by row (more load is never faster);
- every timing_sense what the output's `function` implies, derived from the function itself: a
  pin the function is positive (negative) unate in has exactly a positive_unate (negative_unate)
  group; a binate pin has a positive_unate and a negative_unate group (as the kit writes them) or
  one non_unate group; a pin the function ignores has none, and a pin it depends on has one. A
  clock edge arc is non_unate; a clear arc's sense follows the clear condition (!RESET_B: Q falls
  as RESET_B falls, positive_unate);
- setup + hold > 0 for each edge of a pin at every table entry (the same clock and constrained-pin
  transitions), recovery + removal > 0: one move of the pin cannot be
  both early enough for the clock edge to take the new value and late enough for it to keep the
  old one. A window of zero width is no window. (Opposite edges are not a pair: each is measured
  with the other far away, and the kit's own tables sum below zero there.);
- no constraint at an end of the bisection's bracket (characterize.toml [sequential]): the top
  (nothing passed below it) or one step above the bottom (everything passed): a clamp, not a figure;
- leakage (cell_leakage_power, every leakage_power value) >= 0;
- every `when` a state of the cell: literals of its pins, each pin once, an output's literal the
  value its function gives (the kit's flops name Q and Q_N) for some stored state.
"""
from __future__ import annotations

from itertools import product
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty
from liberty.types import Group

from ..errors import InputError
from . import seqchar
from .engine import CONFIG

DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
EDGE_ARCS = ("rising_edge", "falling_edge")
# constraint pairs whose windows must be open: (kind before the edge, kind after it)
WINDOWS = (("setup", "hold"), ("recovery", "removal"))


def _s(value) -> str:
    """An attribute's text without the quotes liberty-parser keeps."""
    return str(value).strip('"')


def parse(text: str) -> Group:
    try:
        return parse_liberty(text)
    except Exception as e:          # lark raises a family of its own
        raise InputError(f"not a Liberty file liberty-parser reads: {str(e).splitlines()[0]}") from None


def bracket_ends(kind: str, slew: float) -> tuple[float, float]:
    """The (lowest figure a search can give, its top) for a constraint kind at a clock slew: a
    bisection of `steps` halvings ends one step above its bracket's bottom when every halving
    passed, and at its top when none did."""
    lo, hi = seqchar.bracket("mpw" if kind == "min_pulse_width" else kind, slew)
    return lo + (hi - lo) / 2 ** CONFIG["sequential"]["steps"], hi


# ------------------------------------------------------------------------ the function's unateness

def unateness(expr, pin: str) -> str | None:
    """positive_unate / negative_unate / binate of a sympy boolean in one symbol, None when the
    expression does not depend on it (evaluated over every assignment of its symbols)."""
    syms = sorted(expr.free_symbols, key=str)
    me = next((s for s in syms if str(s) == pin), None)
    if me is None:
        return None
    others = [s for s in syms if s is not me]
    up = down = False
    for vals in product((False, True), repeat=len(others)):
        env = dict(zip(others, vals))
        y0, y1 = bool(expr.subs({**env, me: False})), bool(expr.subs({**env, me: True}))
        up |= (not y0) and y1
        down |= y0 and not y1
    if up and down:
        return "binate"
    return "positive_unate" if up else "negative_unate" if down else None


def _senses_ok(u: str, senses: list[str]) -> bool:
    if u == "binate":
        return sorted(senses) in (["negative_unate", "positive_unate"], ["non_unate"])
    return senses == [u]


# ------------------------------------------------------------------------ one cell

def _cell(corner: str, cell: Group) -> list[str]:
    name = _s(cell.args[0])
    out: list[str] = []
    where = lambda pin: f"{corner} {name} pin {pin}"      # noqa: E731
    pins = {_s(p.args[0]): p for p in cell.get_groups("pin")}
    inputs = [n for n, p in pins.items() if _s(p["direction"]) == "input"]
    # leakage
    leaks = [("cell_leakage_power", cell["cell_leakage_power"])] + [
        (f"leakage_power when {_s(g['when'])}", g["value"]) for g in cell.get_groups("leakage_power")]
    for what, v in leaks:
        if v is not None and float(v) < 0:
            out.append(f"{corner} {name}: {what} {float(v):g} nW < 0")
    funcs = {n: p.get_boolean_function("function") for n, p in pins.items()
             if _s(p["direction"]) == "output" and p["function"] is not None}
    for g in cell.get_groups("leakage_power"):
        if g["when"] is not None:
            out += [f"{corner} {name}: leakage_power {p}" for p in when_problems(_s(g["when"]), list(pins), funcs)]
    state = (cell.get_groups("ff") + cell.get_groups("latch") + [None])[0]
    for pin, p in pins.items():
        if _s(p["direction"]) == "input":
            for attr in ("capacitance", "rise_capacitance", "fall_capacitance"):
                v = p[attr]
                if v is None or not float(v) > 0:
                    out.append(f"{where(pin)}: {attr} {v} pF is not > 0")
            out += [f"{where(pin)}: {m}" for m in _constraints(p)]
        else:
            out += [f"{where(pin)}: {m}" for m in _arcs(p, inputs, state)]
    return out


def when_problems(when: str, names: list[str], funcs: dict) -> list[str]:
    """A `when` is a conjunction of pin literals, each pin once; an output it names (the kit's
    flops name Q and Q_N) must take the value its function gives under the inputs stated, for some
    value of the stored state IQ (IQ_N its complement)."""
    lits, out = {}, []
    for lit in when.split("&"):
        pin = lit.strip().lstrip("!").strip()
        if pin not in names:
            out.append(f"when {when!r}: {pin!r} is not a pin of the cell")
        elif pin in lits:
            out.append(f"when {when!r}: {pin} stated twice")
        lits[pin] = not lit.strip().startswith("!")
    named = {p: v for p, v in lits.items() if p in funcs}
    if out or not named:
        return out
    env = {sym: lits[str(sym)] for f in named for sym in funcs[f].free_symbols if str(sym) in lits}
    for iq in (False, True):
        ok = True
        for pin, v in named.items():
            f = funcs[pin]
            state = {sym: (iq if str(sym) == "IQ" else not iq) for sym in f.free_symbols if str(sym) in ("IQ", "IQ_N")}
            y = f.subs({**env, **state})
            if y in (True, False) and bool(y) != v:
                ok = False
        if ok:
            return out
    return [f"when {when!r}: no state of the cell has its outputs so (their functions disagree)"]


def _arcs(p: Group, inputs: list[str], state: Group | None) -> list[str]:
    out = []
    timings = p.get_groups("timing")
    for tg in timings:
        tt = _s(tg["timing_type"] or "combinational")
        rel = _s(tg["related_pin"])
        for key in DELAY_TABLES:
            for t in tg.get_groups(key):
                v = np.asarray(t.get_array("values"), dtype=float)
                if v.ndim == 2 and v.shape[1] > 1:
                    bad = np.argwhere(np.diff(v, axis=1) < 0)
                    if len(bad):
                        i, j = bad[0]
                        out.append(f"{rel} {tt} {key} falls with load at row {i}: "
                                   f"{v[i, j]:.7g} then {v[i, j + 1]:.7g}")
        sense = _s(tg["timing_sense"]) if tg["timing_sense"] is not None else "non_unate"
        if tt in EDGE_ARCS and sense != "non_unate":
            out.append(f"{rel} {tt}: timing_sense {sense}, a clock edge arc is non_unate")
        if tt in ("clear", "preset"):
            # Q_N (IQ_N) is cleared by the state's preset condition and preset by its clear
            name = tt if _s(p["function"] or "IQ") != "IQ_N" else {"clear": "preset", "preset": "clear"}[tt]
            cond = state.get_boolean_function(name) if state is not None and state[name] is not None else None
            u = unateness(cond, rel) if cond is not None else None
            # the condition rising sets (preset) or clears Q: Q follows it (preset) or opposes it (clear)
            want = None if u in (None, "binate") else (
                u if tt == "preset" else {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}[u])
            if sense != want:
                out.append(f"{rel} {tt}: timing_sense {sense}, the {tt} condition implies {want}")
    if p["function"] is None or _s(p["function"]) in ("IQ", "IQN", "IQ_N"):
        return out
    f = p.get_boolean_function("function")
    comb = {}
    for tg in timings:
        if _s(tg["timing_type"] or "combinational") == "combinational":
            comb.setdefault(_s(tg["related_pin"]), []).append(_s(tg["timing_sense"] or "non_unate"))
    for pin in inputs:
        u = unateness(f, pin)
        senses = comb.get(pin, [])
        if u is None and senses:
            out.append(f"{pin}: timing groups {senses}, the function {_s(p['function'])} ignores {pin}")
        elif u is not None and not _senses_ok(u, senses):
            out.append(f"{pin}: timing_sense {senses or 'none'}, the function {_s(p['function'])} "
                       f"is {u.replace('_', ' ')} in {pin}")
    return out


def _constraints(p: Group) -> list[str]:
    out = []
    tables: dict[tuple[str, str], np.ndarray] = {}
    for tg in p.get_groups("timing"):
        tt = _s(tg["timing_type"])
        kind = tt.rsplit("_", 1)[0] if tt != "min_pulse_width" else tt
        for key in ("rise_constraint", "fall_constraint"):
            for t in tg.get_groups(key):
                v = np.asarray(t.get_array("values"), dtype=float).ravel()
                slews = np.asarray(t.get_array("index_1"), dtype=float).ravel()
                # a 2-D table (related pin's transition x the constrained pin's) row by row
                slews = np.repeat(slews, max(1, v.size // max(1, slews.size)))
                tables[(kind, key.split("_")[0])] = v
                for x, slew in zip(v, slews):
                    lo, hi = bracket_ends(kind, slew)
                    if abs(x - hi) < 1e-6 or abs(x - lo) < 1e-6:
                        end = "top" if abs(x - hi) < 1e-6 else "bottom"
                        out.append(f"{tt} {key} {x:.7g} ns is the {end} of the search's bracket "
                                   f"[{lo:.7g}, {hi:.7g}]: a clamp, not a figure")
    for before, after in WINDOWS:
        for e in ("rise", "fall"):
            a, b = tables.get((before, e)), tables.get((after, e))
            if a is None or b is None:
                continue
            if a.shape != b.shape:
                out.append(f"{before} {e} and {after} {e} tables differ in shape: {a.size} and {b.size} entries")
                continue
            for i in np.flatnonzero(a + b <= 0):
                out.append(f"{before} {e} {a[i]:.7g} + {after} {e} {b[i]:.7g} = {a[i] + b[i]:.4g} ns "
                           f"at entry {i}: a window of no width")
    return out


# ------------------------------------------------------------------------ a library

def check_text(text: str, corner: str) -> list[str]:
    lib = parse(text)
    return [m for cell in lib.get_groups("cell") for m in _cell(corner, cell)]


def check_file(path: Path, corner: str) -> list[str]:
    return check_text(Path(path).read_text(), corner)
