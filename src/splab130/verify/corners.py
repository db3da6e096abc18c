"""The simulation corners (verify/corners.toml) and the rails of a bench: shared by sim.py and
seq.py, which sim.py drives, so neither imports the other back."""
from __future__ import annotations

import tomllib
from importlib import resources

from ..errors import InputError
from . import models

SETUP = tomllib.loads(resources.files(__package__).joinpath("corners.toml").read_text())
# the corners every cell is simulated at, in the table's order (each is a check sim_<corner>)
CORNERS = tuple(SETUP["corner"])
HIGH_RAILS = ("VPWR", "VPB")
LOW_RAILS = ("VGND", "VNB")


def rail_net(port: str, vdd_net: str = "vdd") -> str | None:
    if port in HIGH_RAILS:
        return vdd_net
    if port in LOW_RAILS:
        return "0"
    return None


def corner_of(data: dict, corner: str) -> dict:
    """The corner's settings, with the cell's own supply where its data states one ([vdd], e.g.
    the 3.3 V hv row of lab 11)."""
    if corner not in SETUP["corner"]:
        raise InputError(f"no corner {corner!r} in verify/corners.toml (corners: {', '.join(CORNERS)})")
    c = dict(SETUP["corner"][corner])
    models.check_section(c["lib"], f"verify/corners.toml [corner.{corner}] lib")
    stated = data.get("vdd") or {}
    if stated and corner not in stated:
        raise InputError(f"[vdd] states the supply for {', '.join(stated)} but not for corner {corner}")
    own = stated.get(corner)
    if own is not None:
        c["vdd"] = float(own)
    return c
