"""The committed Liberty views against an independent re-simulation (tests/liberty_bench.py).

- test_views_resim: every built cell at every corner the views ship; one case per (cell, corner)
  lists every entry the bench finds off (timing, transitions, senses, internal power, pin
  capacitance, leakage, clock-to-Q, clear, setup, hold, recovery, removal, min_pulse_width).
- test_kit_calibration: the bench on the kit's own cells (our extraction of the kit's layout)
  against the kit's Liberty: the ratios stay inside the bias band KIT_BIAS states, so the bench
  neither drifts nor mixes up rise and fall, sense, or indices.
- test_twin_*: a view with one entry planted wrong (doubled, halved, rise and fall exchanged, sign
  flipped, index_1/index_2 transposed, the best state for the worst, setup given as hold) must
  fail the comparison; the entry moved just inside the tolerance must pass. The comparison twins
  reuse one simulation per cell and corner; the constraint twins bracket at the twin's own values
  (one flop, one corner).

A missing tool (ngspice, magic) fails these tests; nothing is skipped.
"""
from __future__ import annotations

import copy
import os
import tomllib
from pathlib import Path

import numpy as np
import pytest

import liberty_bench as lb
from views_fixtures import LIBS, ROOT, built_names, one

CONFIG = tomllib.loads((ROOT / "src" / "splab130" / "characterize" / "characterize.toml").read_text())
CORNERS = list(LIBS)
KIT_LIB_DIR = "libs.ref/sky130_fd_sc_hd/lib"

_libs: dict = {}
_nets: dict = {}
_meas: dict = {}


def section(corner: str) -> str:
    return CONFIG["corners"][corner]["model_section"]


def library(corner: str) -> lb.LibView:
    if corner not in _libs:
        _libs[corner] = lb.read_library(LIBS[corner])
    return _libs[corner]


@pytest.fixture(scope="session")
def work(tmp_path_factory) -> Path:
    return tmp_path_factory.mktemp("resim")


def netlist(name: str, work: Path) -> Path | None:
    """Our R+C extraction of a built cell (the one thing shared with the characterizer, with the
    model library), once a session."""
    from splab130.characterize.views import netlist_for
    from splab130.verify.sim import model_units
    if name not in _nets:
        net = netlist_for(one(name), work / "extract" / name)
        # a diode's area and perimeter in the units the kit's ngspice models read (Magic writes
        # them scaled by 1e12 and 1e6): part of making the extraction simulate, as every bench does
        _nets[name] = model_units(net) if net is not None else None
    return _nets[name]


def measure(name: str, corner: str, work: Path, cell: lb.CellView | None = None, tag: str = ""):
    """The bench's measurement of a cell at a corner (cached: the twins compare against it)."""
    from splab130.verify.models import lib_for
    key = (name, corner, tag)
    if key in _meas:
        return _meas[key]
    lib = library(corner)
    cv = cell or lib.cells[name]
    net = netlist(name, work)
    wd = work / "runs" / corner / (name + tag)
    if net is None:
        m = None
    elif cv.seq:
        m = lb.simulate_seq(cv, lib, net, one(name).top, lib_for([net]), section(corner), corner, wd)
    else:
        m = lb.simulate_comb(cv, lib, net, one(name).top, lib_for([net]), section(corner), corner, wd)
    _meas[key] = m
    return m


def compare(cv: lb.CellView, lib: lb.LibView, m, corner: str) -> list[lb.Finding]:
    if m is None:      # no transistor (fill, tap): nothing may leak or load
        out = [lb.Finding(f"{p} {k}", v, 0.0, lb.within("capacitance", v, 0.0))
               for p, caps in cv.caps.items() for k, v in caps.items()]
        if cv.cell_leakage is not None:
            out.append(lb.Finding("cell_leakage_power", cv.cell_leakage, 0.0, lb.within("leakage", cv.cell_leakage, 0.0)))
        return out
    return lb.compare_seq(cv, lib, m, corner) if cv.seq else lb.compare_comb(cv, lib, m, corner)


def disputed(name: str, corner: str) -> set[str]:
    """The entries of a cell at a corner that reports/unmet.md lists as disputed
    (src/splab130/unmet/disputes.toml): not yet confirmed, each a row of the list."""
    from splab130 import unmet
    return {e["entry"] for e in unmet.disputes() if (e["cell"], e["corner"]) == (name, corner)}


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", built_names())
def test_views_resim(name, corner, work):
    """Every entry the bench checks agrees with it, but for the entries reports/unmet.md lists as
    disputed; a listed entry the bench confirms fails the test too (its row must go)."""
    lib = library(corner)
    assert name in lib.cells, f"{name} is built but {LIBS[corner].name} has no cell of that name"
    cv = lib.cells[name]
    m = measure(name, corner, work)
    findings = compare(cv, lib, m, corner)
    listed = disputed(name, corner)
    rep = lb.Report(name, corner, [f for f in findings if f.entry not in listed], m.cpu_s if m is not None else 0.0)
    print(f"{name} {corner}: {len(findings)} entries checked, {rep.cpu_s:.1f} CPU s of ngspice")
    assert not rep.failures, rep.message()
    confirmed = sorted(listed - {f.entry for f in findings if not f.ok})
    assert not confirmed, f"{name} {corner}: listed as disputed in disputes.toml, now confirmed: {confirmed}"


# ------------------------------------------------------------------------------------------------
# calibration on the kit's own cells

# The bench against the kit's Liberty on the kit's cells (our R+C extraction of the kit layout, the
# same models): measured / stated per entry kind must stay inside these bands. Measured at tt
# (test_kit_calibration prints the ratios): see KIT_BIAS_NOTE. A rise/fall exchange, a transposed
# table or a sense flip in the bench would move some ratio far outside its band.
KIT_BIAS = {"delay": (0.85, 1.8), "transition": (0.85, 1.9), "capacitance": (0.9, 1.35),
            "power": (0.75, 1.35), "setup/hold": None}
# ... unless the two part by less than this (a delay near zero: the kit's inv_1 falls in -7 ps at
# 1.5 ns, 0.5 fF in our extraction, +32 ps in its Liberty; the kit's small-load power follows
# another convention, a few fJ apart)
KIT_NEAR = {"delay": 0.05, "transition": 0.02, "capacitance": 0.0003, "power": 0.01}
KIT_CELLS = ["inv_1", "nand2_1", "buf_2", "dfxtp_1"]


def kit_measure(short: str, corner: str, work: Path):
    from splab130.characterize import kitflow
    from splab130.verify.models import lib_for
    name = f"sky130_fd_sc_hd__{short}"
    kit_lib = Path(os.environ["PDK_ROOT"]) / "sky130A" / KIT_LIB_DIR / CONFIG["corners"][corner]["kit_lib"]
    lib = lb.read_library(kit_lib, [name])
    ours = one(f"splab130__{short}").cell if short == "dfxtp_1" else None
    data = kitflow.kit_data(name, ours)
    net = kitflow.netlist(data, work / "kit" / short)
    cv = lib.cells[name]
    wd = work / "kit" / corner / short
    if cv.seq:
        # the kit flop's clock-to-Q, capacitance and leakage; its 3 x 3 constraints bracketed at the
        # kit's own figures sit near metastability in our extraction (ngspice crawls: over 10 CPU
        # minutes for the kit's dfxtp_1), and its power follows another convention
        cv = copy.deepcopy(cv)
        cv.timings = [t for t in cv.timings if t.timing_type == "rising_edge"]
        cv.powers = []
        # nor its leakage: no band is calibrated on the kit's leakage (its Liberty's figures part
        # from the kit's own models by up to hundreds of times), so none is simulated
        cv.leakage, cv.cell_leakage = [], None
        m = lb.simulate_seq(cv, lib, net, name, lib_for([net]), section(corner), corner, wd)
    else:
        m = lb.simulate_comb(cv, lib, net, name, lib_for([net]), section(corner), corner, wd)
    return cv, lib, m


def _kind(entry: str) -> str | None:
    if "timing_sense" in entry or "leakage" in entry:
        return None
    if "_constraint" in entry:
        return "setup/hold"
    if "capacitance" in entry:
        return "capacitance"
    if "power" in entry:
        return "power"
    if "transition" in entry:
        return "transition"
    if "cell_rise" in entry or "cell_fall" in entry:
        return "delay"
    return None


@pytest.mark.parametrize("short", KIT_CELLS)
def test_kit_calibration(short, work):
    cv, lib, m = kit_measure(short, "tt", work)
    findings = compare(cv, lib, m, "tt")
    ratios: dict[str, list] = {}
    bad = []
    for f in findings:
        k = _kind(f.entry)
        if "timing_sense" in f.entry and not f.ok:
            bad.append(f.line())
        if k is None or KIT_BIAS.get(k) is None or not isinstance(f.measured, float) or not isinstance(f.stated, float):
            continue
        if abs(f.measured - f.stated) <= KIT_NEAR[k]:     # near zero a ratio says nothing
            continue
        r = f.measured / f.stated
        ratios.setdefault(k, []).append((r, f.entry))
        lo, hi = KIT_BIAS[k]
        if not lo <= r <= hi:
            bad.append(f"{f.line()} ratio {r:.2f} outside {lo}-{hi}")
    for k, rs in ratios.items():
        v = [r for r, _ in rs]
        print(f"kit {short} {k}: measured/stated {min(v):.2f}..{max(v):.2f} (median {np.median(v):.2f}, {len(v)} entries)")
    print(f"kit {short}: {m.cpu_s:.1f} CPU s")
    assert not bad, f"kit {short}: the bench left its calibrated band:\n  " + "\n  ".join(bad)


# ------------------------------------------------------------------------------------------------
# twins: one entry planted wrong

TWIN_CELL, TWIN_CORNER = "splab130__nand2_1", "tt"
# min-for-max: a cell whose arc has side states of clearly different delays
MINMAX_CELL, MINMAX_PIN = "splab130__a21oi_1", ("Y", "B1")


def _group(cv, pin, related, sense=None):
    return next(t for t in cv.timings if t.pin == pin and t.related_pin == related and t.timing_type == "combinational"
                and (sense is None or t.timing_sense == sense))


def _power(cv, pin, related):
    return next(p for p in cv.powers if p.pin == pin and p.related_pin == related)


def _transpose(tab: lb.Table) -> lb.Table:
    return lb.Table(list(tab.index_1), list(tab.index_2), tab.values.T.copy())


def _scaled(tab: lb.Table, f: float) -> lb.Table:
    return lb.Table(list(tab.index_1), list(tab.index_2) if tab.index_2 else None, tab.values * f)


def _entry_findings(findings, needle: str):
    return [f for f in findings if needle in f.entry]


def _twins_comb():
    """(id, entry needle, mutate(cv) -> None)"""
    def tab_twins(kind_name, other_name, needle):
        def mk(f):
            def mut(cv):
                g = _group(cv, "Y", "A")
                g.tables[kind_name] = f(g, g.tables[kind_name])
            return mut
        return [
            (f"{kind_name}-doubled", needle, mk(lambda g, t: _scaled(t, 2.0))),
            (f"{kind_name}-halved", needle, mk(lambda g, t: _scaled(t, 0.5))),
            (f"{kind_name}-rise-fall-exchanged", needle, mk(lambda g, t: g.tables[other_name])),
            (f"{kind_name}-sign-flipped", needle, mk(lambda g, t: _scaled(t, -1.0))),
            (f"{kind_name}-transposed", needle, mk(lambda g, t: _transpose(t))),
        ]
    out = tab_twins("cell_rise", "cell_fall", "Y<-A negative_unate cell_rise")
    out += tab_twins("rise_transition", "fall_transition", "Y<-A negative_unate rise_transition")

    def pw(f):
        def mut(cv):
            p = _power(cv, "Y", "A")
            p.tables["rise_power"] = f(p, p.tables["rise_power"])
        return mut
    out += [("rise_power-doubled", "Y<-A rise_power", pw(lambda p, t: _scaled(t, 2.0))),
            ("rise_power-halved", "Y<-A rise_power", pw(lambda p, t: _scaled(t, 0.5))),
            ("rise_power-rise-fall-exchanged", "Y<-A rise_power", pw(lambda p, t: p.tables["fall_power"])),
            ("rise_power-sign-flipped", "Y<-A rise_power", pw(lambda p, t: _scaled(t, -1.0))),
            ("rise_power-transposed", "Y<-A rise_power", pw(lambda p, t: _transpose(t)))]

    def cap(f):
        def mut(cv):
            cv.caps["A"]["rise_capacitance"] = f(cv.caps["A"]["rise_capacitance"])
        return mut
    out += [("capacitance-doubled", "A rise_capacitance", cap(lambda v: 2 * v)),
            ("capacitance-halved", "A rise_capacitance", cap(lambda v: 0.5 * v)),
            ("capacitance-sign-flipped", "A rise_capacitance", cap(lambda v: -v))]

    def leak(f):
        def mut(cv):
            cv.leakage = [(w, f(cv, w, v)) if w == "A&B" else (w, v) for w, v in cv.leakage]
        return mut
    states = lambda cv: dict(cv.leakage)  # noqa: E731
    out += [("leakage-doubled", "leakage_power when A&B", leak(lambda cv, w, v: 2 * v)),
            ("leakage-halved", "leakage_power when A&B", leak(lambda cv, w, v: 0.5 * v)),
            ("leakage-sign-flipped", "leakage_power when A&B", leak(lambda cv, w, v: -v)),
            ("leakage-states-exchanged", "leakage_power when A&B", leak(lambda cv, w, v: states(cv)["!A&!B"]))]

    def sense(cv):
        _group(cv, "Y", "A").timing_sense = "positive_unate"
    out += [("timing_sense-flipped", "Y<-A", sense)]
    return out


COMB_TWINS = _twins_comb()


@pytest.mark.parametrize("tid,needle,mutate", COMB_TWINS, ids=[t[0] for t in COMB_TWINS])
def test_twin_comb_fails(tid, needle, mutate, work):
    lib = library(TWIN_CORNER)
    m = measure(TWIN_CELL, TWIN_CORNER, work)
    base = lb.compare_comb(lib.cells[TWIN_CELL], lib, m, TWIN_CORNER)
    assert all(f.ok for f in _entry_findings(base, needle)), "the committed entry itself fails: no twin test"
    cv = copy.deepcopy(lib.cells[TWIN_CELL])
    mutate(cv)
    got = _entry_findings(lb.compare_comb(cv, lib, m, TWIN_CORNER), needle)
    assert got and not all(f.ok for f in got), f"twin {tid}: the bench let it pass"


@pytest.mark.parametrize("which", ["cell_rise", "rise_transition", "rise_power", "capacitance", "leakage"])
def test_twin_comb_inside_passes(which, work):
    """Each checked point moved to just inside the tolerance around what the bench measures."""
    lib = library(TWIN_CORNER)
    m = measure(TWIN_CELL, TWIN_CORNER, work)
    cv = copy.deepcopy(lib.cells[TWIN_CELL])
    base = lb.compare_comb(cv, lib, m, TWIN_CORNER)
    kind = {"cell_rise": "delay", "rise_transition": "transition", "rise_power": "power",
            "capacitance": "capacitance", "leakage": "leakage"}[which]
    if which in ("cell_rise", "rise_transition"):
        tab = _group(cv, "Y", "A").tables[which]
        needle = f"Y<-A negative_unate {which}"
    elif which == "rise_power":
        tab = _power(cv, "Y", "A").tables[which]
        needle = "Y<-A rise_power"
    if which in ("cell_rise", "rise_transition", "rise_power"):
        for f in _entry_findings(base, needle):
            pt = next(p for p in tab.points() if lb._fmt_pt(tab, p) in f.entry)
            tab.values[pt] = f.measured + 0.9 * lb.tol_of(kind, f.measured)
    elif which == "capacitance":
        f = _entry_findings(base, "A rise_capacitance")[0]
        cv.caps["A"]["rise_capacitance"] = f.measured + 0.9 * lb.tol_of(kind, f.measured)
        needle = "A rise_capacitance"
    else:
        f = _entry_findings(base, "leakage_power when A&B")[0]
        cv.leakage = [(w, f.measured * 1.0 + 0.9 * lb.tol_of(kind, f.measured)) if w == "A&B" else (w, v)
                      for w, v in cv.leakage]
        needle = "leakage_power when A&B"
    got = _entry_findings(lb.compare_comb(cv, lib, m, TWIN_CORNER), needle)
    assert got and all(f.ok for f in got), "\n".join(f.line() for f in got if not f.ok)


def test_twin_min_for_max_fails(work):
    """A group without `when` holding the best side state instead of the worst."""
    lib = library(TWIN_CORNER)
    m = measure(MINMAX_CELL, TWIN_CORNER, work)
    cv = copy.deepcopy(lib.cells[MINMAX_CELL])
    o, p = MINMAX_PIN
    planted = []
    for g in cv.timings:
        if g.pin != o or g.related_pin != p or g.when:
            continue
        for name, tab in g.tables.items():
            kind = "delay" if name.startswith("cell_") else "transition"
            out_rise = name in ("cell_rise", "rise_transition")
            for pt in tab.points():
                vals = [r.out[o][kind] for r in m.recs if r.ev.pin == p and lb._same(r.ev.slew, tab.x(pt))
                        and lb._same(r.load, tab.y(pt)) and r.out[o]["switched"] and r.out[o]["rising"] == out_rise
                        and r.out[o][kind] is not None]
                if len(vals) > 1 and not lb.within(kind, min(vals), max(vals)):
                    tab.values[pt] = min(vals)
                    planted.append(f"{name} {lb._fmt_pt(tab, pt)}")
    assert planted, f"{MINMAX_CELL} {o}<-{p}: no point whose best and worst states part by more than the tolerance"
    found = {f.entry: f for f in lb.compare_comb(cv, lib, m, TWIN_CORNER) if f"{o}<-{p}" in f.entry}
    missed = [lab for lab in planted if all(f.ok for e, f in found.items() if e.endswith(lab))]
    assert not missed, f"min-for-max twin passed at {missed}"


# constraint twins: bracket runs at the twin's values, on one flop at one corner

FLOP, FLOP_CORNER = "splab130__dfxtp_1", "tt"


def _only(cv: lb.CellView, keep) -> lb.CellView:
    """The cell with only the timing groups `keep` selects, no power, caps or leakage: the bracket
    runs of a twin simulate its own entry only."""
    c = copy.deepcopy(cv)
    c.timings = [t for t in c.timings if keep(t)]
    c.powers, c.leakage, c.cell_leakage = [], [], None
    c.caps = {p: {} for p in c.caps}
    return c


def _setup(cv):
    return next(t for t in cv.timings if t.timing_type == "setup_rising" and t.pin == "D")


def _hold(cv):
    return next(t for t in cv.timings if t.timing_type == "hold_rising" and t.pin == "D")


def _mpw(cv):
    return next(t for t in cv.timings if t.timing_type == "min_pulse_width" and t.pin == "CLK")


def _twin_constraint(mutate, timing_type: str = "setup_rising", pin: str = "D"):
    """The flop with `mutate` applied and only the timing group it plants kept."""
    def build(cv):
        c = copy.deepcopy(cv)
        mutate(c)
        return _only(c, lambda t: t.timing_type == timing_type and t.pin == pin)
    return build


CONSTRAINT_TWINS = [
    ("setup-doubled", lambda c: _setup(c).tables.update(rise_constraint=_scaled(_setup(c).tables["rise_constraint"], 2.0))),
    ("setup-halved", lambda c: _setup(c).tables.update(rise_constraint=_scaled(_setup(c).tables["rise_constraint"], 0.5))),
    ("setup-sign-flipped", lambda c: _setup(c).tables.update(rise_constraint=_scaled(_setup(c).tables["rise_constraint"], -1.0))),
    ("setup-rise-fall-exchanged", lambda c: _setup(c).tables.update(rise_constraint=_setup(c).tables["fall_constraint"],
                                                                     fall_constraint=_setup(c).tables["rise_constraint"])),
    ("setup-given-as-hold", lambda c: _setup(c).tables.update(rise_constraint=_hold(c).tables["rise_constraint"],
                                                               fall_constraint=_hold(c).tables["fall_constraint"])),
    # the other side of min-for-max, and the pulse widths (floored at one full ramp: halved, the
    # slow transitions' widths fall below it)
    ("hold-given-as-setup", lambda c: _hold(c).tables.update(rise_constraint=_setup(c).tables["rise_constraint"],
                                                              fall_constraint=_setup(c).tables["fall_constraint"]),
     "hold_rising", "D"),
    ("min_pulse_width-halved", lambda c: _mpw(c).tables.update(
        {k: _scaled(v, 0.5) for k, v in _mpw(c).tables.items()}), "min_pulse_width", "CLK"),
    ("min_pulse_width-high-low-exchanged", lambda c: _mpw(c).tables.update(
        rise_constraint=_mpw(c).tables["fall_constraint"], fall_constraint=_mpw(c).tables["rise_constraint"]),
     "min_pulse_width", "CLK"),
]


# A swap is seen only where the two entries differ by more than the bracket's half-width: the
# flop's high and low pulse widths at tt are 24 ps apart (inside it), at ss 42 ps
SWAP_CORNER = {"min_pulse_width-high-low-exchanged": "ss"}


@pytest.mark.parametrize("tid,mutate,group", [(t[0], t[1], t[2:]) for t in CONSTRAINT_TWINS],
                         ids=[t[0] for t in CONSTRAINT_TWINS])
def test_twin_constraint_fails(tid, mutate, group, work):
    corner = SWAP_CORNER.get(tid, FLOP_CORNER)
    lib = library(corner)
    if tid in SWAP_CORNER:
        t = _mpw(lib.cells[FLOP]).tables
        apart = abs(t["rise_constraint"].values.flat[0] - t["fall_constraint"].values.flat[0])
        assert apart > lb._tol_c(t["rise_constraint"].values.flat[0]), f"{tid}: entries {apart:.4f} ns apart at {corner}"
    cv = _twin_constraint(mutate, *group)(lib.cells[FLOP])
    m = measure(FLOP, corner, work, cv, tag="_" + tid)
    got = [f for f in lb.compare_seq(cv, lib, m, corner) if "_constraint" in f.entry]
    assert got and not all(f.ok for f in got), f"twin {tid}: the bench let it pass\n" + \
        "\n".join(f.line() for f in got)


def test_twin_constraint_inside_passes(work):
    """The committed setup of the flop, moved by a third of the bracket's half-width, still brackets."""
    lib = library(FLOP_CORNER)

    def nudge(c):
        g = _setup(c)
        for k, tab in g.tables.items():
            g.tables[k] = lb.Table(tab.index_1, tab.index_2,
                                   tab.values + np.vectorize(lambda v: lb._tol_c(v) / 3)(tab.values))
    cv = _twin_constraint(nudge)(lib.cells[FLOP])
    m = measure(FLOP, FLOP_CORNER, work, cv, tag="_inside")
    got = [f for f in lb.compare_seq(cv, lib, m, FLOP_CORNER) if "_constraint" in f.entry]
    assert got and all(f.ok for f in got), "\n".join(f.line() for f in got if not f.ok)


def test_twin_clock_to_q_transposed_fails(work):
    """A flop's clock-to-Q table with index_1 and index_2 transposed (a comparison: no new run)."""
    lib = library(FLOP_CORNER)
    m = measure(FLOP, FLOP_CORNER, work)
    cv = copy.deepcopy(lib.cells[FLOP])
    g = next(t for t in cv.timings if t.timing_type == "rising_edge")
    g.tables["cell_rise"] = _transpose(g.tables["cell_rise"])
    got = [f for f in lb.compare_seq(cv, lib, m, FLOP_CORNER) if "rising_edge cell_rise" in f.entry]
    assert got and not all(f.ok for f in got)


@pytest.mark.parametrize("factor", [2.0, 0.5, -1.0])
def test_twin_input_power_fails(factor, work):
    """The flop's D internal power (power_inputs_1, Q still) doubled, halved or sign-flipped (a
    comparison: no new run); the committed entry itself passes."""
    lib = library(FLOP_CORNER)
    m = measure(FLOP, FLOP_CORNER, work)
    needle = "D fall_power"
    assert all(f.ok for f in lb.compare_seq(lib.cells[FLOP], lib, m, FLOP_CORNER) if needle in f.entry)
    cv = copy.deepcopy(lib.cells[FLOP])
    pw = next(p for p in cv.powers if p.pin == "D")
    pw.tables["fall_power"] = _scaled(pw.tables["fall_power"], factor)
    got = [f for f in lb.compare_seq(cv, lib, m, FLOP_CORNER) if needle in f.entry]
    assert got and not all(f.ok for f in got)
