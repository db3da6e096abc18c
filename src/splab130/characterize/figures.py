"""Our figures and the kit's at one slew and load, read from the characterization results and the
kit's Liberty: shared by the datasheet (datasheet.py) and its plots (plot.py)."""
from __future__ import annotations

import numpy as np

from . import engine, libparse


def comb_arcs(res: engine.Result) -> list[dict]:
    """The combinational arcs (a latch's D -> Q among them; a flop's clock-to-Q and clear arcs have
    a timing_type of their own), as kit_delay reads the kit's."""
    return [a for a in res.arcs if a.get("timing_type", "combinational") == "combinational"]


def energy_arcs(res: engine.Result, timing_types: tuple[str, ...] = ("combinational", "rising_edge")) -> list[dict]:
    """The arcs whose internal energy a figure averages: combinational ones and a clock's (the
    clear arc's is left out: the kit states its reset's energy as a scalar, no table to read)."""
    return [a for a in res.arcs if a.get("timing_type", "combinational") in timing_types and "rise_energy" in a]


def worst_delay_tables(res: engine.Result) -> list[libparse.Table]:
    i1, i2 = np.array(res.index_1), np.array(res.index_2)
    return [libparse.Table(i1, i2, np.array(a[k])) for a in comb_arcs(res) for k in ("cell_rise", "cell_fall")]


def our_delay(res: engine.Result, slew: float, load: float) -> float | None:
    tabs = worst_delay_tables(res)
    return max(t.at(slew, load) for t in tabs) if tabs else None


def our_energy(res: engine.Result, slew: float, load: float,
               timing_types: tuple[str, ...] = ("combinational", "rising_edge")) -> float | None:
    """Mean energy per output transition (pJ): internal (kit split model) + C V^2 / 2. The
    internal part is averaged as the Liberty holds it: per related input (its mean over that
    input's arcs), then over inputs and both edges - the same for the kit's tables (kit_energy).
    A flop's is its clock edge's with Q switching."""
    arcs_of = energy_arcs(res, timing_types)
    if not arcs_of:
        return None
    i1, i2 = np.array(res.index_1), np.array(res.index_2)
    per_pin = {}
    for pin in sorted({a["pin"] for a in arcs_of}):
        arcs = [a for a in arcs_of if a["pin"] == pin]
        per_pin[pin] = [np.mean([libparse.Table(i1, i2, np.array(a[k])).at(slew, load) for a in arcs])
                        for k in ("rise_energy", "fall_energy")]
    e = np.mean([v for vs in per_pin.values() for v in vs])
    return float(e + 0.5 * load * res.voltage ** 2)


def kit_cell(name: str, corner: str) -> libparse.Group | None:
    return libparse.read_cell(str(engine.kit_lib(corner)), name)


def kit_delay(cell: libparse.Group | None, slew: float, load: float) -> float | None:
    vals = [tg.one(k).table().at(slew, load) for pin in (cell.find("pin") if cell else [])
            for tg in pin.find("timing") for k in ("cell_rise", "cell_fall") if tg.one(k) is not None
            and tg.attrs.get("timing_type", "combinational") == "combinational"]
    return max(vals) if vals else None


def kit_energy(cell: libparse.Group | None, slew: float, load: float, vdd: float,
               related: str | None = None) -> float | None:
    """As our_energy, from the kit's output internal_power tables (related: one related pin's only)."""
    vals = [ip.one(k).table().at(slew, load) for pin in (cell.find("pin") if cell else [])
            if pin.attrs.get("direction") == "output"
            for ip in pin.find("internal_power") if related in (None, ip.attrs.get("related_pin"))
            for k in ("rise_power", "fall_power")
            if ip.one(k) and "index_1" in ip.one(k).complex]     # a "scalar" table (a flop's reset) has no point
    return float(np.mean(vals) + 0.5 * load * vdd ** 2) if vals else None


def kit_pin_energy(cell: libparse.Group | None, pin: str, slew: float) -> float | None:
    """An input pin's own internal energy (pJ, mean of its rise and fall power) at a slew."""
    g = cell.one("pin", pin) if cell is not None else None
    tabs = [ip.one(k).table() for ip in (g.find("internal_power") if g else [])
            for k in ("rise_power", "fall_power") if ip.one(k) and "index_1" in ip.one(k).complex]
    return float(np.mean([np.interp(slew, t.index_1, t.values[:, 0]) for t in tabs])) if tabs else None


def our_pin_energy(res: engine.Result, pin: str, slew: float) -> float | None:
    """An input pin's own internal energy (pJ, mean of its rise and fall power) at a slew, from a
    flop's or latch's result (seqchar: the pin toggled with Q still)."""
    got = res.seq.get("power", {}).get(pin)
    if not got:
        return None
    idx = np.array(res.seq["power_index"])
    return float(np.mean([np.interp(slew, idx, np.array(got[e])) for e in ("rise", "fall")]))


def kit_delay_curve(cell: libparse.Group | None, slew: float, loads: np.ndarray) -> np.ndarray | None:
    if cell is None or kit_delay(cell, slew, loads[0]) is None:
        return None
    return np.array([kit_delay(cell, slew, x) for x in loads])


def our_delay_curve(res: engine.Result, slew: float, loads: np.ndarray) -> np.ndarray | None:
    return np.array([our_delay(res, slew, x) for x in loads]) if comb_arcs(res) else None
