"""Magic's R+C extraction gives the same netlist for the same layout in every run (verify/extract.py
runs Magic in a working folder of a fixed name length, verify/tools.py with address randomization
off and a fixed environment), whatever folder the caller works in and whatever its environment
holds. Measured without them: dfxtp_1's netlist moved one node's capacitance between 176.704 and
176.705 aF from run to run, and with it the Liberty's clock-to-Q in its last printed digit, so a
committed figure could not be re-simulated to the digit (test_views_seq.py)."""
from __future__ import annotations

import pytest

from splab130.cells.library import load
from splab130.characterize import views
from views_fixtures import one


@pytest.mark.parametrize("short", ["dfxtp_1", "fa_cpl_1"])
def test_the_same_layout_gives_the_same_netlist(short, tmp_path, monkeypatch):
    b = one(load(short).name)
    first = views.netlist_for(b, tmp_path / "a")
    monkeypatch.setenv("SPLAB130_UNRELATED", "x" * 300)
    monkeypatch.chdir(tmp_path)
    again = views.netlist_for(b, tmp_path / "a_much" / "longer_path_to_another" / "working_folder")
    assert first.read_bytes() == again.read_bytes()
