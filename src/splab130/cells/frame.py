"""The shared frame of every splab130 cell, and the drawing helpers the family modules use.

Frame (one function per cell kind): met1 rails VGND (bottom edge) and VPWR (top edge) over the full
width, li1 rails under them tied by one mcon per site, nwell over the top part (continuous when
cells abut), nsdm/psdm stripes, hvtp over the pfet half, areaid.standardc and prBoundary over the
cell, power pins and the body labels VPB (nwell) and VNB (substrate).

The edges follow the kit's row conventions as measured from its GDS (cells/kit_rows.toml): nwell
line and implant levels, nwell past the outline on the sides and the top, hvtp to the top edge, so
a cell abuts any sky130_fd_sc_hd cell on either side and its nwell encloses its own p diffusion
drawn alone. Inside, an implant may reach further where a strip needs it (`fit_implants`), kept an
edge band off the sides so the edges stay the kit's.

Every position is derived from the kit rule table (splab130.rules), the measured kit conventions and
the few design choices in cells/frame.toml; no rule value is written here.

The y levels a family needs (where nfet strips may start, how high a drain's li1 may go, ...) are
properties of `Geometry`; `Draw` places the pieces: transistor strips with their licon columns,
gates with poly contacts, li1 wires and pins.
"""
from __future__ import annotations

import functools
import math
import tomllib
from dataclasses import dataclass
from importlib import resources

from ..rules import GRID, rules
from ..rules.yield_table import yield_table
from .plan import Box, CellPlan, Mos, Pin

FRAME = tomllib.loads(resources.files(__package__).joinpath("frame.toml").read_text())
KIT = tomllib.loads(resources.files(__package__).joinpath("kit_rows.toml").read_text())


def snap(v: float) -> float:
    """Nearest point of the manufacturing grid (um)."""
    return round(round(v / GRID) * GRID, 4)


def snap_up(v: float) -> float:
    return round(math.ceil(v / GRID - 1e-6) * GRID, 4)


def snap_down(v: float) -> float:
    return round(math.floor(v / GRID + 1e-6) * GRID, 4)


def box(x0: float, y0: float, x1: float, y1: float) -> Box:
    return Box(snap(x0), snap(y0), snap(x1), snap(y1))


@dataclass(frozen=True)
class Geometry:
    """Frame levels for one row height, all in um from the cell's lower-left corner."""
    height: float

    @functools.cached_property
    def R(self):
        return rules()

    @functools.cached_property
    def Y(self):
        """The relaxed (yield) rule table: cells are drawn to it where it is stricter than the kit."""
        return yield_table()

    def yld(self, row_id: str) -> float:
        return self.Y.enforced(row_id)

    # ---- spacings drawn to the yield table
    @property
    def licon_space(self) -> float:
        return self.yld("defc_licon")

    @property
    def mcon_space(self) -> float:
        return self.yld("cefc_mcon")

    @property
    def met1_space(self) -> float:
        return self.yld("defc_met1_space")

    @property
    def ntap_in_nwell(self) -> float:
        return self.yld("xnwesd")

    @property
    def ptap_to_nwell(self) -> float:
        return self.yld("npnwlu_ptap")

    # ---- implants at the row edges: every cell (logic, fill, tap) has nsdm over its VGND edge and
    # psdm (with hvtp where it has any) over its VPWR edge, reaching half an implant width past the
    # edge. Cells then meet across a shared rail edge to edge, never corner to corner: without the
    # overhang a cell diagonal to another across a rail, with a tap or fill beside both, touched it
    # at one point (nsdm.1 / nsdm.2 in a placed block).
    @property
    def implant_over_edge(self) -> float:
        return snap_up(max(self.R.nsdm_width, self.R.psdm_width, self.R.hvtp_width) / 2)

    # ---- template
    @property
    def site(self) -> float:
        return self.R.template["row"]["site_width"]

    @property
    def rail_half(self) -> float:
        return self.R.template["row"]["rail_width"] / 2

    # ---- li1 rails: minimum-width li1 centred on the edges, under the met1 rails
    @property
    def li_rail_half(self) -> float:
        return snap_up(self.R.li_width / 2)

    @property
    def li_lo(self) -> float:
        """Lowest y of li1 that is not VGND (clear of the bottom li1 rail)."""
        return snap(self.li_rail_half + self.R.li_space)

    @property
    def li_hi(self) -> float:
        return snap(self.height - self.li_lo)

    # ---- keep-outs at the cell edges, so abutted neighbours (also mirrored rows) keep spacing
    @property
    def diff_edge(self) -> float:
        return snap_up(self.R.diff_space / 2)

    @property
    def li_edge(self) -> float:
        return snap_up(self.R.li_space / 2)

    @property
    def poly_edge(self) -> float:
        return snap_up(self.R.poly_space / 2)

    @property
    def npc_edge(self) -> float:
        """Smallest distance from a cell side to the centre of a poly licon (its npc keeps half an npc space)."""
        return snap_up(self.R.npc_space / 2 + self.R.npc_over_licon + self.R.licon_size / 2)

    # ---- device bands
    @property
    def ndiff_lo(self) -> float:
        """Bottom of the nfet strips: their gates' end caps stay half a poly space off the edge."""
        return snap(self.poly_edge + self.R.poly_past_gate)

    @property
    def pdiff_hi(self) -> float:
        return snap(self.height - self.ndiff_lo)

    # ---- the kit's row conventions (kit_rows.toml), for one row drawn upright
    @property
    def nwell_y0(self) -> float:
        return KIT["edge"]["nwell"][0][0]

    @property
    def nwell_past_side(self) -> float:
        return KIT["nwell_past"]["left"]

    @property
    def nwell_past_top(self) -> float:
        return KIT["nwell_past"]["top"]

    @property
    def nsdm_top(self) -> float:
        """Top of nsdm at the side edges (the kit's; inside it may rise: fit_implants)."""
        return KIT["edge"]["nsdm"][0][1]

    @property
    def psdm_bottom(self) -> float:
        return KIT["edge"]["psdm"][0][0]

    @property
    def hvtp_bottom(self) -> float:
        return KIT["edge"]["hvtp"][0][0]

    @property
    def hvtp_over_top(self) -> float:
        """hvtp ends this far past the top edge (the kit's: at it, so rows sharing VPWR meet edge to edge)."""
        return snap(KIT["edge"]["hvtp"][0][1] - self.height)

    @property
    def implant_band(self) -> float:
        """Width of the band at each side where the implants keep the kit's levels: two of our cells
        abutted with raised implants inside leave a notch of two bands, one implant space."""
        return snap_up(self.R.implant_space / 2)

    @property
    def tap_psdm_top(self) -> float:
        """The tap's psdm ends an implant space below the lowest psdm any kit cell has at a side,
        and its nsdm starts one above the highest nsdm: no implant of a neighbour meets the tap's
        corner to corner or by a neck narrower than an implant width (as the kit's own tap)."""
        return snap(KIT["extremes"]["psdm_bottom"] - self.R.implant_space)

    @property
    def tap_nsdm_bottom(self) -> float:
        return snap(KIT["extremes"]["nsdm_top"] + self.R.implant_space)

    @property
    def ndiff_hi(self) -> float:
        """Highest top of an nfet strip (ndiff to nwell, and nsdm raised inside no nearer than an
        implant space, diagonally, to a kit tap's nsdm beside the cell: fit_implants)."""
        return snap(min(self.nwell_y0 - self.yld("npnwlu_ndiff"), self.nsdm_raise_max - self.R.nsdm_over_diff))

    @property
    def ndiff_side_hi(self) -> float:
        """Highest top of an nfet strip within an implant band plus the enclosure of a side: there
        nsdm keeps the kit's level (fit_implants)."""
        return snap(self.nsdm_top - self.R.nsdm_over_diff)

    @property
    def nsdm_raise_max(self) -> float:
        """Highest nsdm inside the edge bands: its corner at the band keeps an implant space from
        a kit tap's nsdm (tap_nsdm_bottom) at the side."""
        s, b = self.R.implant_space, self.implant_band
        return snap_down(self.tap_nsdm_bottom - math.sqrt(max(0.0, s * s - b * b)))

    @property
    def psdm_lower_min(self) -> float:
        s, b = self.R.implant_space, self.implant_band
        return snap_up(self.tap_psdm_top + math.sqrt(max(0.0, s * s - b * b)))

    @property
    def pdiff_lo(self) -> float:
        """Lowest bottom of a pfet strip (pdiff enclosed by nwell, psdm lowered inside at most to
        psdm_lower_min)."""
        return snap(max(self.nwell_y0 + self.R.pdiff_in_nwell, self.psdm_lower_min + self.R.nsdm_over_diff))

    @property
    def ndiff_top(self) -> float:
        """Where nfet strips end on top: a drain column of two cuts fits between the li1 rail's
        keep-out and this level (drain li1 enclosing its cuts above and below)."""
        R = self.R
        return snap(self.li_lo + R.li_over_licon_1dir + 2 * R.licon_size + self.licon_space + R.licon_in_diff)

    @property
    def contact_y(self) -> float:
        """Centre of a poly contact in the band between the strips, polycont_to_diff above ndiff_top."""
        return snap(self.ndiff_top + self.R.polycont_to_diff + self.R.licon_size / 2)

    @property
    def pdiff_floor(self) -> float:
        """Lowest pfet strip bottom that keeps polycont_to_pdiff from a contact at contact_y."""
        return snap(max(self.pdiff_lo, self.contact_y + self.R.licon_size / 2 + self.R.polycont_to_pdiff))

    # ---- contacts
    @property
    def cg(self) -> float:
        """Centre distance from a diffusion licon to the gate beside it (minimum L)."""
        return snap(self.R.licon_size / 2 + self.R.licon_to_gate_sc + self.R.poly_width / 2)


def geometry(height: float) -> Geometry:
    return Geometry(height)


# ------------------------------------------------------------------------------ the frame
def _rails(plan: CellPlan, g: Geometry, li: bool) -> None:
    w, h = plan.width, plan.height
    vgnd = box(0, -g.rail_half, w, g.rail_half)
    vpwr = box(0, h - g.rail_half, w, h + g.rail_half)
    plan.add("met1", vgnd, vpwr)
    plan.pins += [Pin("VGND", "met1", vgnd, "inout", "ground"), Pin("VPWR", "met1", vpwr, "inout", "power")]
    if not li:
        return
    r = g.li_rail_half
    plan.add("li1", box(0, -r, w, r), box(0, h - r, w, h + r))
    sites = round(w / g.site)
    per = FRAME["frame"]["rail_mcons_per_site"]
    m = g.R.mcon_size / 2
    for k in range(sites):
        for j in range(per):
            x = (k + (j + 0.5) / per) * g.site
            plan.add("mcon", box(x - m, -m, x + m, m), box(x - m, h - m, x + m, h + m))


def _boundary(plan: CellPlan) -> None:
    b = box(0, 0, plan.width, plan.height)
    plan.add("prBoundary", b)
    plan.add("areaid.standardc", b)


def _nwell(plan: CellPlan, g: Geometry, x0: float | None = None, x1: float | None = None) -> Box:
    """From the nwell line to past the top edge, and past both sides (the kit's reach), so a cell
    drawn alone encloses its own p diffusion and abutted cells share one well."""
    x0 = -g.nwell_past_side if x0 is None else x0
    x1 = plan.width + g.nwell_past_side if x1 is None else x1
    nw = box(x0, g.nwell_y0, x1, plan.height + g.nwell_past_top)
    plan.add("nwell", nw)
    return nw


def _body_labels(plan: CellPlan, g: Geometry, vnb_at: tuple[float, float]) -> None:
    """VPB on the nwell, VNB on the substrate (Magic reads the pwell label as the substrate node).
    g: any row's geometry with nwell_y0 and R (the hv row's too)."""
    s = g.R.li_width / 2
    y = (g.nwell_y0 + plan.height) / 2
    plan.pins.append(Pin("VPB", "nwell", box(plan.width / 2 - s, y - s, plan.width / 2 + s, y + s), "inout", "power"))
    x, y = vnb_at
    plan.pins.append(Pin("VNB", "pwell", box(x - s, y - s, x + s, y + s), "inout", "ground"))


def logic_frame(plan: CellPlan, vnb_at: tuple[float, float] | None = None) -> Geometry:
    """Frame of a logic cell: nfets below the nwell, pfet_01v8_hvt above it; no taps."""
    g = geometry(plan.height)
    _rails(plan, g, li=True)
    _boundary(plan)
    _nwell(plan, g)
    _implants(plan, g)
    _body_labels(plan, g, vnb_at or (plan.width / 2, (g.ndiff_lo + g.ndiff_hi) / 2))
    return g


def _implants(plan: CellPlan, g: Geometry) -> None:
    """The kit's levels: nsdm from past the VGND edge up to nsdm_top, psdm from psdm_bottom to past
    the VPWR edge, hvtp from hvtp_bottom to the top edge; no implant in the band between (poly
    contacts only). A strip that needs more gets it inside the edge bands (fit_implants)."""
    w, h, e = plan.width, plan.height, g.implant_over_edge
    plan.add("nsdm", box(0, -e, w, g.nsdm_top))
    plan.add("psdm", box(0, g.psdm_bottom, w, h + e))
    plan.add("hvtp", box(0, g.hvtp_bottom, w, h + g.hvtp_over_top))


def fit_edges(plan: CellPlan) -> None:
    """What a standard-row cell needs at its sides once drawn: implants fitted to its strips, and
    npc near a side carried to it over the kit's npc band."""
    fit_implants(plan)
    fit_npc(plan)


def fit_npc(plan: CellPlan) -> None:
    """An npc shape nearer a side than an npc space would meet a kit neighbour's npc band (drawn
    from side to side at KIT [edge] npc) corner to corner or by a narrow gap: carry it to the side,
    over its own height and the kit's band, so the two merge (the KLayout deck's npc.1 / npc.2).
    Per row, the top row of a double-height cell mirrored."""
    from ..rules import rules
    row_h = rules().template["row"]["height"]
    g = geometry(row_h)
    # npc's width rule equals its space (0.27 um, npc.1 / npc.2); the rule table holds the space
    sp, nw, w = g.R.npc_space, g.R.npc_space, plan.width
    k0, k1 = KIT["edge"]["npc"][0]
    for b in list(plan.shapes.get("npc", [])):
        r = int(min(b.cy // row_h, round(plan.height / row_h) - 1))
        y0 = r * row_h
        up = r % 2 == 0
        lo, hi = (k0, k1) if up else (row_h - k1, row_h - k0)
        ya, yb = min(b.y0, y0 + lo), max(b.y1, y0 + hi)
        # one npc width from the side: it overlaps the shape (nearer than a space) and keeps
        # clear of the cell's other npc as the shape itself does
        if b.x0 < sp - 1e-6:
            plan.add("npc", box(0, ya, max(nw, b.x0), yb))
        if b.x1 > w - sp + 1e-6:
            plan.add("npc", box(min(w - nw, b.x1), ya, w, yb))


def fit_implants(plan: CellPlan) -> None:
    """Raise nsdm (lower psdm) where a diffusion strip reaches past the kit's levels less the
    implant enclosure: one box per row over the span of such strips (grown by the enclosure), to
    what the highest one needs (double height: the top row mirrored). The span must stay an
    implant band off each side, and the level within nsdm_raise_max / psdm_lower_min: the edges
    stay the kit's, so a kit tap beside the cell keeps its implant space; else an error."""
    from ..rules import rules
    row_h = rules().template["row"]["height"]
    rows = round(plan.height / row_h)
    g = geometry(row_h)
    enc, b, w = g.R.nsdm_over_diff, g.implant_band, plan.width
    strips = plan.shapes.get("diff", [])
    for r in range(rows):
        up = r % 2 == 0           # row r is drawn upright (even) or mirrored (odd)
        y0 = r * row_h

        def local(v: float) -> float:
            return v - y0 if up else y0 + row_h - v

        def glob(a: float, c: float) -> tuple[float, float]:
            return (y0 + a, y0 + c) if up else (y0 + row_h - c, y0 + row_h - a)

        need = {"nsdm": [g.nsdm_top, None], "psdm": [g.psdm_bottom, None]}     # level, x span
        for s in strips:
            lo, hi = sorted((local(s.y0), local(s.y1)))
            if hi <= 0 or lo >= row_h:
                continue
            if lo < g.nwell_y0 and hi + enc > g.nsdm_top + 1e-6:
                layer, level = "nsdm", max(need["nsdm"][0], snap_up(hi + enc))
            elif lo >= g.nwell_y0 and lo - enc < g.psdm_bottom - 1e-6:
                layer, level = "psdm", min(need["psdm"][0], snap_down(lo - enc))
            else:
                continue
            span = need[layer][1]
            x0, x1 = s.x0 - enc, s.x1 + enc
            need[layer] = [level, (min(span[0], x0), max(span[1], x1)) if span else (x0, x1)]
            if x0 < b - 1e-6 or x1 > w - b + 1e-6:
                raise ValueError(f"{plan.name}: a strip at x {s.x0:.3f}..{s.x1:.3f} needs its implant "
                                 f"past the kit's level within {b} um of a side")
        (n_level, n_span), (p_level, p_span) = need["nsdm"], need["psdm"]
        if n_level > g.nsdm_raise_max + 1e-6 or p_level < g.psdm_lower_min - 1e-6:
            raise ValueError(f"{plan.name}: strips need nsdm to {n_level} / psdm from {p_level}, beyond "
                             f"{g.nsdm_raise_max} / {g.psdm_lower_min} (a kit tap beside the cell)")
        if n_span:
            ya, yb = glob(g.nsdm_top, n_level)
            plan.add("nsdm", box(n_span[0], ya, n_span[1], yb))
        if p_span:
            ya, yb = glob(p_level, g.psdm_bottom)
            plan.add("psdm", box(p_span[0], ya, p_span[1], yb))


def fill_frame(plan: CellPlan) -> Geometry:
    """Frame of a filler: rails, nwell, markers and a logic cell's implants (so its neighbours'
    implants meet it edge to edge); nothing on the diffusion layers."""
    g = geometry(plan.height)
    _rails(plan, g, li=False)
    _boundary(plan)
    _nwell(plan, g)
    _implants(plan, g)
    _body_labels(plan, g, (plan.width / 2, g.nwell_y0 / 2))
    return g


def tap_frame(plan: CellPlan, ntap: Box, ptap: Box) -> Geometry:
    """Frame of the tap cell: implants swapped between edge bands like every cell's (nsdm over the
    VGND edge, psdm over the VPWR edge, each half an implant width inside and past the edge): psdm
    over the ptap up to tap_psdm_top, nsdm over the ntap from tap_nsdm_bottom, each an implant space
    from the other kind any neighbour (ours or the kit's) has at its side; hvtp and the nwell as
    every cell's (the nwell past the sides also encloses the ntap drawn alone).
    """
    g = geometry(plan.height)
    _rails(plan, g, li=True)
    _boundary(plan)
    w, h, e, enc = plan.width, plan.height, g.implant_over_edge, g.R.nsdm_over_diff
    if ntap.y0 < g.tap_nsdm_bottom + enc - 1e-6 or ntap.y1 > h - e - enc + 1e-6:
        raise ValueError(f"{plan.name}: ntap outside its nsdm enclosure")
    if ptap.y0 < e + enc - 1e-6 or ptap.y1 > g.tap_psdm_top - enc + 1e-6:
        raise ValueError(f"{plan.name}: ptap outside its psdm enclosure")
    plan.add("nsdm", box(0, -e, w, e), box(0, g.tap_nsdm_bottom, w, h - e))
    plan.add("psdm", box(0, e, w, g.tap_psdm_top), box(0, h - e, w, h + e))
    plan.add("hvtp", box(0, g.hvtp_bottom, w, h + g.hvtp_over_top))
    n = g.ntap_in_nwell
    _nwell(plan, g, min(-g.nwell_past_side, ntap.x0 - n), max(w + g.nwell_past_side, ntap.x1 + n))
    return g


# ------------------------------------------------------------------------------ drawing helpers
@dataclass
class Draw:
    """Placement helpers on one plan. Units um; every result is snapped to the grid."""
    plan: CellPlan
    g: Geometry

    @property
    def R(self):
        return self.g.R

    def add(self, layer: str, x0: float, y0: float, x1: float, y1: float) -> Box:
        b = box(x0, y0, x1, y1)
        self.plan.add(layer, b)
        return b

    def li(self, x0: float, y0: float, x1: float, y1: float) -> Box:
        return self.add("li1", x0, y0, x1, y1)

    def li_col(self, x: float, y0: float, y1: float) -> Box:
        """A minimum-width vertical li1 wire centred on x."""
        h = self.R.li_width / 2
        return self.li(x - h, y0, x + h, y1)

    def li_row(self, y: float, x0: float, x1: float) -> Box:
        h = self.R.li_width / 2
        return self.li(x0, y - h, x1, y + h)

    def poly(self, x0: float, y0: float, x1: float, y1: float) -> Box:
        return self.add("poly", x0, y0, x1, y1)

    def pin(self, name: str, b: Box, direction: str = "input") -> Pin:
        p = Pin(name, "li1", b, direction)
        self.plan.pins.append(p)
        return p

    # ---- contacts
    def licon_ys(self, lo: float, hi: float) -> list[float]:
        """Bottom edges of as many licons as fit between lo and hi (cut edges), spread evenly."""
        s, sp = self.R.licon_size, self.g.licon_space
        n = int((hi - lo + sp) / (s + sp) + 1e-6)
        if n < 1:
            raise ValueError(f"{self.plan.name}: no room for a licon between y={lo:.3f} and {hi:.3f}")
        if n == 1:
            return [snap_down((lo + hi - s) / 2)]
        pitch = snap_down((hi - lo - s) / (n - 1))
        y0 = snap_up(lo + (hi - lo - s - pitch * (n - 1)) / 2)
        return [round(y0 + k * pitch, 4) for k in range(n)]

    def sd_contact(self, x: float, d0: float, d1: float, li0: float | None, li1: float | None,
                   li_to: tuple[float | None, float | None] | None = None, outer: bool = False,
                   li_wide: bool = False) -> Box:
        """A licon column on a diffusion strip (d0..d1) at x, with its li1 wire.

        li0/li1 bound the li1 wire (None: free, e.g. a source wire that runs into a rail); the
        cuts keep li_over_licon_1dir inside those bounds. li_to stretches the wire to cover a span
        (e.g. down into the VGND rail). Returns the li1 box.
        outer: the column is at a strip's end with only licon_in_diff beyond it, so the strip's top
        and bottom must give licon_in_diff_1dir (licon.5c: one direction with the larger enclosure).
        li_wide: the li1 encloses the cuts left and right and ends flush with them, so the cuts
        may come li_over_licon_1dir closer to li0/li1 (a wider wire for one more cut).
        """
        R = self.R
        ev = R.licon_in_diff_1dir if outer else R.licon_in_diff
        lo = d0 + ev
        hi = d1 - ev
        le = 0.0 if li_wide else R.li_over_licon_1dir
        if li0 is not None:
            lo = max(lo, li0 + le)
        if li1 is not None:
            hi = min(hi, li1 - le)
        ys = self.licon_ys(lo, hi)
        m = R.licon_size / 2
        for y in ys:
            self.add("licon1", x - m, y, x + m, y + R.licon_size)
        y0 = ys[0] - le
        y1 = ys[-1] + R.licon_size + le
        if li_to and li_to[0] is not None:
            y0 = min(y0, li_to[0])
        if li_to and li_to[1] is not None:
            y1 = max(y1, li_to[1])
        if li_wide:
            w = m + R.li_over_licon_1dir
            wide = self.li(x - w, ys[0], x + w, ys[-1] + R.licon_size)
            if abs(y0 - wide.y0) < 1e-6 and abs(y1 - wide.y1) < 1e-6:
                return wide
        return self.li_col(x, y0, y1)

    def poly_contact(self, x: float, y: float, li_wide: bool = True, pad_wide: bool = True) -> tuple[Box, Box]:
        """A poly licon centred at (x, y): poly pad, npc, and the li1 over it.

        li_wide: li1 encloses the cut left and right (li_over_licon_1dir) and is one cut high,
        which saves height in the band between the strips; else it encloses above and below.
        pad_wide: the pad encloses the cut by licon_in_poly_1dir left/right and licon_in_poly
        above/below; else the other way round (narrower, e.g. beside a neighbouring gate).
        Returns (poly pad, li1 box).
        """
        R = self.R
        m = R.licon_size / 2
        self.add("licon1", x - m, y - m, x + m, y + m)
        ex, ey = R.licon_in_poly_1dir, R.licon_in_poly
        if not pad_wide:
            ex, ey = ey, ex
        pad = self.poly(x - m - ex, y - m - ey, x + m + ex, y + m + ey)
        n = R.npc_over_licon
        self.add("npc", x - m - n, y - m - n, x + m + n, y + m + n)
        e = R.li_over_licon_1dir
        lib = self.li(x - m - e, y - m, x + m + e, y + m) if li_wide else self.li(x - m, y - m - e, x + m, y + m + e)
        return pad, lib

    # ---- devices
    def strip(self, x0: float, x1: float, y0: float, y1: float, layer: str = "diff") -> Box:
        return self.add(layer, x0, y0, x1, y1)

    def gate(self, name: str, kind: str, x: float, y0: float, y1: float, d: str, g: str, s: str,
             l: float | None = None, cap_lo: float | None = None, cap_hi: float | None = None) -> Mos:
        """One finger: the channel (drawn by the backends from the Mos) and its poly end caps.

        cap_lo/cap_hi: where the gate poly ends below/above the channel (default: the minimum
        end cap); a poly contact or a bend continues from there with its own shapes.
        """
        l = self.R.poly_width if l is None else l
        body = "VNB" if kind == "nfet" else "VPB"
        mos = Mos(name, kind, snap(x), snap(y0), snap(y1), l, d, g, s, body)
        self.plan.mos.append(mos)
        e = self.R.poly_past_gate
        lo = y0 - e if cap_lo is None else cap_lo
        hi = y1 + e if cap_hi is None else cap_hi
        self.poly(x - l / 2, lo, x - l / 2 + l, y0)
        self.poly(x - l / 2, y1, x - l / 2 + l, hi)
        return mos


# ------------------------------------------------------------------------------ double height
# A double-height cell (template [double]) is two rows: the bottom one as a single row, the top one
# mirrored in y, so VPWR is the shared middle rail and VGND runs on both outer edges; the nwell
# spans the middle. A family draws each row on a bare single-height plan (same width, no frame)
# with the usual Geometry and Draw, then `stack_rows` mirrors the top row into the double plan.
# Rows are joined by li1 columns that run to the middle line in both rows ("crossings"): the
# middle li1 rail is left open around them (the met1 VPWR rail above them carries no cut there).
def row_plan(plan: CellPlan, tag: str) -> CellPlan:
    """A bare single-height plan of the double plan's width, to draw one row on."""
    from ..rules import rules
    return CellPlan(name=f"{plan.name}:{tag}", width=plan.width, height=rules().template["row"]["height"])


def _mirror(b: Box, h: float) -> Box:
    return box(b.x0, h - b.y1, b.x1, h - b.y0)


def stack_rows(plan: CellPlan, bottom: CellPlan, top: CellPlan) -> None:
    """Add the bottom row as drawn and the top row mirrored (y -> height - y) into plan."""
    import dataclasses
    for row, flip in ((bottom, False), (top, True)):
        f = (lambda b: _mirror(b, plan.height)) if flip else (lambda b: b)
        for layer, boxes in row.shapes.items():
            plan.add(layer, *(f(b) for b in boxes))
        for m in row.mos:
            b = f(Box(m.gate_x, m.y0, m.gate_x, m.y1))
            plan.mos.append(dataclasses.replace(m, y0=b.y0, y1=b.y1))
        plan.pins += [dataclasses.replace(p, box=f(p.box)) for p in row.pins]


def _middle_rail(plan: CellPlan, g: Geometry, y: float, crossings: list[float]) -> None:
    """The middle li1 rail in pieces, open around each crossing column, with its mcons.

    Each piece keeps a li space from the crossing wires and holds one mcon per site centre that
    fits inside it, or two (yield) where a piece is long enough but holds fewer.
    """
    R, r = g.R, g.li_rail_half
    half_gap = R.li_width / 2 + R.li_space
    gaps = sorted((snap(x - half_gap), snap(x + half_gap)) for x in crossings)
    pieces, x = [], 0.0
    for a, b in gaps:
        if a > x + 1e-6:
            pieces.append((x, a))
        x = max(x, b)
    if plan.width > x + 1e-6:
        pieces.append((x, plan.width))
    s, sp = R.mcon_size, g.mcon_space
    for a, b in pieces:
        # a piece between two crossings too short for li1's minimum area (li.6) holds no cut and
        # joins nothing: it is left out, not drawn as an island
        if (b - a) * 2 * r < R.li_area - 1e-9 and 0.0 < a and b < plan.width:
            continue
        plan.add("li1", box(a, y - r, b, y + r))
        # pieces at the cell's sides continue into the neighbour's rail: cuts keep off the side
        lo = a + (sp / 2 if a < 1e-6 else 0.0)
        hi = b - (sp / 2 if b > plan.width - 1e-6 else 0.0)
        xs = [(k + 0.5) * g.site for k in range(round(plan.width / g.site))]
        xs = [c for c in xs if lo + s / 2 - 1e-6 <= c <= hi - s / 2 + 1e-6]
        if len(xs) < 2 and hi - lo >= 2 * s + sp - 1e-6:
            xs = [snap_up(lo + s / 2), snap_down(hi - s / 2)]
        for c in xs:
            plan.add("mcon", box(c - s / 2, y - s / 2, c + s / 2, y + s / 2))


def double_frame(plan: CellPlan, crossings: list[float] = ()) -> Geometry:
    """Frame of a double-height logic cell; returns the Geometry each row is drawn with.

    met1 rails VGND (bottom), VPWR (middle), VGND (top); li1 rails with one mcon per site on the
    outer edges, the middle one open around the crossings; one nwell from the bottom row's nwell
    line to the top row's (mirrored) and past the sides, hvtp and psdm over it, nsdm below and above,
at the kit's levels.
    """
    T = rules().template
    if abs(plan.height - T["double"]["height"]) > 1e-6:
        raise ValueError(f"{plan.name}: a double-height frame needs height {T['double']['height']}")
    rails = T["double"]["rails"]
    g = geometry(T["row"]["height"])
    w, h = plan.width, plan.height
    ys = [i * h / (len(rails) - 1) for i in range(len(rails))]
    for net, y in zip(rails, ys):
        m1 = box(0, y - g.rail_half, w, y + g.rail_half)
        plan.add("met1", m1)
        plan.pins.append(Pin(net, "met1", m1, "inout", "ground" if net == "VGND" else "power"))
    r, m, per = g.li_rail_half, g.R.mcon_size / 2, FRAME["frame"]["rail_mcons_per_site"]
    for y in (ys[0], ys[-1]):
        plan.add("li1", box(0, y - r, w, y + r))
        for k in range(round(w / g.site)):
            for j in range(per):
                x = (k + (j + 0.5) / per) * g.site
                plan.add("mcon", box(x - m, y - m, x + m, y + m))
    _middle_rail(plan, g, ys[1], list(crossings))
    _boundary(plan)
    # each row's edges as a single row's (the top row mirrored): the kit's double-height cells too
    plan.add("nwell", box(-g.nwell_past_side, g.nwell_y0, w + g.nwell_past_side, h - g.nwell_y0))
    e = g.implant_over_edge
    plan.add("nsdm", box(0, -e, w, g.nsdm_top), box(0, h - g.nsdm_top, w, h + e))
    plan.add("psdm", box(0, g.psdm_bottom, w, h - g.psdm_bottom))
    plan.add("hvtp", box(0, g.hvtp_bottom, w, h - g.hvtp_bottom))
    s = g.R.li_width / 2
    plan.pins.append(Pin("VPB", "nwell", box(w / 2 - s, ys[1] - s, w / 2 + s, ys[1] + s), "inout", "power"))
    vy = (g.ndiff_lo + g.ndiff_hi) / 2
    plan.pins.append(Pin("VNB", "pwell", box(w / 2 - s, vy - s, w / 2 + s, vy + s), "inout", "ground"))
    return g
