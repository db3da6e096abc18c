"""The combinational engine's operating points: a state whose DC operating point does not
converge in a batch of copies is taken from a run of its own, never from ngspice's pseudo-
transient fallback, and a run whose operating point fails is named in one line."""
from __future__ import annotations

import os
import stat

import pytest

from splab130.characterize import engine
from splab130.verify import tools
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


def test_a_failed_operating_point_is_named(tmp_path, monkeypatch):
    """An ngspice that reports failed gmin and source stepping before an op mark: the run is
    refused in one line, and the transient figures it gave are kept for the caller."""
    stub = tmp_path / "bin" / "ngspice"
    stub.parent.mkdir()
    stub.write_text("#!/bin/sh\necho 'Warning: source stepping failed'\necho 'SPLAB op lo'\n"
                    "echo 'i(vdd0) = -4.4e-08'\necho 'p0x0c0_d1 = 1.5e-11'\necho 'SPLAB done'\n")
    stub.chmod(stub.stat().st_mode | stat.S_IEXEC)
    path = f"{stub.parent}{os.pathsep}{os.environ['PATH']}"
    monkeypatch.setenv("PATH", path)
    monkeypatch.setitem(tools.TOOL_ENV, "PATH", path)       # the tools' environment, read at import
    with pytest.raises(engine.OpNotConverged, match="a DC operating point did not converge") as e:
        engine.run_bench("* deck\n", tmp_path / "run", "x")
    assert e.value.vals == {"p0x0c0_d1": 1.5e-11}
    stub.write_text(stub.read_text().replace("source stepping failed", "gmin stepping failed"))
    assert engine.run_bench("* deck\n", tmp_path / "run", "y")["lo:i(vdd0)"] == -4.4e-08
