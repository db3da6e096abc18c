"""The combinational engine's operating points: a state whose DC operating point does not
converge in a batch of copies is taken from a run of its own, never from ngspice's pseudo-
transient fallback, and a run whose operating point fails is named in one line."""
from __future__ import annotations

import os
import stat

import pytest

from splab130.characterize import engine
from views_fixtures import netlist, one


def test_o21ai_1_at_ff_leaks_what_a_lone_operating_point_gives(tmp_path):
    """o21ai_1 at ff (-40 C) with A1 = A2 = 1 and B1 = 0 (the node between its series pfets
    floats): in a batch its operating point failed gmin and source stepping, and the fallback
    stopped at 44 nW. At rest it leaks a few fA: 0.0001 nW is fifteen times what a lone operating
    point gives, and a hundredth of the least a failed one gave."""
    b = one("splab130__o21ai_1")
    net = netlist(b, tmp_path)
    n = engine.n_chunks(b.cell)
    leak = {}
    for k in range(n):
        res = engine.characterize(b.cell, net, b.top, "ff", tmp_path / "ff", points_subset=[(0, 0)], chunk=(k, n))
        leak.update({lk["when"]: lk["nW"] for lk in res.leakage})
    assert 0 < leak["A1&A2&!B1"] < 1e-4, leak
    assert 0 < leak["A1&!A2&!B1"] < 1e-4, leak


STUB_DECK = """* a bench: one operating point, one transient measure
.control
op
echo "SPLAB op lo"
print i(vdd0)
tran 1p 1n
meas tran p0x0c0_d1 trig v(in0) val=0.9 rise=1 targ v(o0_Y) val=0.9 fall=1
echo "SPLAB done"
.endc
"""


@pytest.mark.parametrize("code", [0, 1])
def test_a_failed_operating_point_is_named(tmp_path, monkeypatch, code):
    """An ngspice that reports failed gmin and source stepping before an op mark (exit 0: its
    pseudo-transient finished; exit 1: it aborted the op): the run is refused in one line, and the
    transient figures it gave are kept for the caller."""
    stub = tmp_path / "bin" / "ngspice"
    stub.parent.mkdir()
    # ngspice -b -o LOG DECK: what it says goes to LOG
    stub.write_text("#!/bin/sh\ncat > \"$3\" <<'EOF'\nWarning: source stepping failed\nSPLAB op lo\n"
                    "i(vdd0) = -4.4e-08\np0x0c0_d1 = 1.5e-11\nSPLAB done\nEOF\n"
                    f"exit {code}\n")
    stub.chmod(stub.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{stub.parent}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(engine.OpNotConverged, match="a DC operating point did not converge") as e:
        engine.run_bench(STUB_DECK, tmp_path / "run", "x")
    assert e.value.vals == {"p0x0c0_d1": 1.5e-11}
    stub.write_text(stub.read_text().replace("source stepping failed", "gmin stepping failed").replace(
        f"exit {code}", "exit 0"))
    assert engine.run_bench(STUB_DECK, tmp_path / "run", "y")["lo:i(vdd0)"] == -4.4e-08


# ---- the settling gate: a window's figures are taken only when every output ends within
# [sim] settled of a rail and an output ending high has at most [sim] settled_fJ still to draw
SIM = engine.CONFIG["sim"]
VDD = 1.8


def _copy(outputs=("X", "Y")) -> engine.Copy:
    return engine.Copy(id=0, what="test", conns=[], loads=list(outputs), sw=True, out=outputs[0])


def _ends(levels: dict[tuple[str, int], float]) -> dict[str, float]:
    """Every output ending at its rail in both windows (X high after window 1, low after 2; Y the
    other way), but for the levels given."""
    v = {("X", 1): VDD, ("X", 2): 0.0, ("Y", 1): 0.0, ("Y", 2): VDD} | levels
    return {f"p_l{k}_{o.lower()}": x for (o, k), x in v.items()}


def _short_by_fJ(load_pf: float, fj: float) -> float:
    """The level of an output ending high with fj femtojoules still to draw into load_pf."""
    return VDD - fj * 1e-15 / (load_pf * 1e-12 * VDD)


@pytest.mark.parametrize("where", [("X", 1), ("Y", 2)])
def test_settled_energy_gate_at_a_heavy_load(where):
    """0.34 pF: 0.1 fJ is 0.16 mV, far inside 1 % of the rail; one output short by just past
    settled_fJ in one window fails, just inside passes (the other output and window at their rails)."""
    load, e = 0.34, SIM["settled_fJ"]
    assert engine.settled(_ends({where: _short_by_fJ(load, e * 0.98)}), "p_", _copy(), VDD, load)
    assert not engine.settled(_ends({where: _short_by_fJ(load, e * 1.02)}), "p_", _copy(), VDD, load)


@pytest.mark.parametrize("where", [("X", 1), ("Y", 2), ("X", 2), ("Y", 1)])
def test_settled_rail_gate_at_a_light_load(where):
    """0.5 fF: 1 % of the rail is 0.016 fJ, under settled_fJ, so the rail gate decides, on
    either rail: just past 1 % of the supply from it fails, just inside passes."""
    load, tol = 0.0005, SIM["settled"] * VDD
    high = {("X", 1), ("Y", 2)}
    inside = VDD - tol * 0.98 if where in high else tol * 0.98
    past = VDD - tol * 1.02 if where in high else tol * 1.02
    assert engine.settled(_ends({where: inside}), "p_", _copy(), VDD, load)
    assert not engine.settled(_ends({where: past}), "p_", _copy(), VDD, load)


def test_settled_energy_gate_spares_an_output_ending_low():
    """An output ending low draws nothing more from VPWR: at a heavy load it is held to the rail
    gate alone (1 % of the rail, which at 0.34 pF would be 10 fJ past the energy gate)."""
    load, tol = 0.34, SIM["settled"] * VDD
    assert engine.settled(_ends({("X", 2): tol * 0.98}), "p_", _copy(), VDD, load)
    assert not engine.settled(_ends({("X", 1): VDD - tol * 0.98}), "p_", _copy(), VDD, load)
