"""DRC checks: the good cells are clean in both contexts; a spacing cut is caught by both tools."""
from verify_fixtures import run, subjects  # noqa: F401  (fixture)
from verify_twins import met1_hair_inside_right_edge, spacing_cut

from splab130.verify.context import build_contexts

DRC = ["magic_drc", "klayout_drc"]


def test_good_cells_are_clean_in_both_contexts(subjects, tmp_path):
    for key in ("inv", "tap"):
        s = subjects[key]
        res = run(s, subjects["tap"], tmp_path / key, DRC)
        for name in DRC:
            assert res[name].passed, (key, res[name].line(), res[name].details)
            assert res[name].data["count"] == 0


def test_spacing_cut_is_caught_by_both_drcs(subjects, tmp_path):
    s = subjects["inv"]
    twin = spacing_cut(s["gds"], s["cell"], tmp_path / "cut.gds")
    res = run(s, subjects["tap"], tmp_path / "w", DRC, gds=twin)
    for name in DRC:
        r = res[name]
        assert not r.passed and not r.error, r.line()
        assert r.data["count"] > 0
        # the cut is inside the cell, so it shows in both placements
        assert {"tapped", "array"} <= set(r.data["by_context"]), r.details
    assert any("met1.2" in d for d in res["magic_drc"].details), res["magic_drc"].details
    assert any("m1.2" in d for d in res["klayout_drc"].details), res["klayout_drc"].details


def test_contexts_place_cell_between_taps_and_in_mirrored_rows(subjects, tmp_path):
    s = subjects["inv"]
    ctx = build_contexts(s["gds"], s["cell"], tmp_path, subjects["tap"]["gds"])
    x0, y0, x1, y1 = ctx.regions["array"]
    assert round(y1 - y0, 3) == 2 * 2.72            # two rows sharing a rail
    tx0, _, tx1, ty1 = ctx.regions["tapped"]
    assert round(ty1, 3) == 2.72 and tx1 > tx0
    assert ctx.gds.is_file()


def test_lone_cell_without_taps_is_not_clean(subjects, tmp_path):
    """The latch-up and well-tap rules only fire in drc(full): a lone cell must show them."""
    from splab130.verify.context import Contexts
    from splab130.verify.magic_drc import check_magic_drc
    s = subjects["inv"]
    r = check_magic_drc(Contexts(s["gds"].resolve(), s["cell"], {}), s["cell"], tmp_path)
    assert not r.passed and any("LU" in d or "nwell.4" in d for d in r.details), r.details


def test_contexts_include_a_staggered_row_pair(subjects, tmp_path):
    s = subjects["inv"]
    ctx = build_contexts(s["gds"], s["cell"], tmp_path, subjects["tap"]["gds"])
    x0, y0, x1, y1 = ctx.regions["staggered"]
    assert round(y0, 3) == -2.72 and round(y1, 3) == 2.72      # a mirrored row under the bottom rail


def test_implants_stopping_at_the_cell_edge_are_caught(subjects, tmp_path):
    """Damaged twin: the frame before implants reached past the row edges. In a placed block its
    nsdm met a diagonal neighbour's corner to corner; the contexts must show it."""
    import dataclasses

    from splab130.cells.backends.gdstk_backend import render
    from splab130.cells.build import plan_of
    from splab130.cells.library import load
    from splab130.cells.plan import Box
    d = load("inv_1")
    p = plan_of(d)
    for layer in ("nsdm", "psdm", "hvtp"):
        p.shapes[layer] = [dataclasses.replace(b, y0=max(b.y0, 0.0), y1=min(b.y1, p.height)) for b in p.shapes[layer]]
    assert all(isinstance(b, Box) for b in p.shapes["nsdm"])
    twin = tmp_path / "twin.gds"
    render(p, twin)
    s = dict(subjects["inv"], cell=d.name)
    res = run(s, subjects["tap"], tmp_path / "w", ["klayout_drc"], gds=twin)
    r = res["klayout_drc"]
    assert not r.passed and not r.error, r.line()
    assert any(k.startswith(("nsdm", "psdm", "hvtp")) for k in " ".join(r.details).split()), r.details


def test_met1_a_hair_inside_the_right_edge_is_caught_by_a_mirrored_neighbour(subjects, tmp_path):
    """Damaged twin: placers mirror cells left-right, so two right edges meet. Beside a tap or an
    unmirrored copy the square is clean; only the mirrored neighbour shows it."""
    s = subjects["inv"]
    twin = met1_hair_inside_right_edge(s["gds"], s["cell"], tmp_path / "hair.gds")
    res = run(s, subjects["tap"], tmp_path / "w", DRC, gds=twin)
    for name in DRC:
        r = res[name]
        assert not r.passed and not r.error, r.line()
        assert set(r.data["by_context"]) == {"array"}, r.details
    assert any("met1.2" in d for d in res["magic_drc"].details), res["magic_drc"].details
    assert any("m1.2" in d for d in res["klayout_drc"].details), res["klayout_drc"].details
    # the markers the report draws sit on the cell's own right edge, mapped back from the copy
    import gdstk
    from splab130.verify.context import cell_box
    x1 = cell_box(next(c for c in gdstk.read_gds(str(twin)).cells if c.name == s["cell"]))[2]
    for name in DRC:
        marks = res[name].data["markers"]
        assert marks and all(abs((m[2] + m[4]) / 2 - x1) < 0.2 and m[1] == "array" for m in marks), (name, x1, marks)


def test_contexts_include_alone_kit_taps_and_kit_neighbours(subjects, tmp_path):
    """The placements of issue 17: alone, between the kit's taps, beside the kit's cells with a
    kit row above sharing the top rail; all in the one flat GDS both tools run on."""
    s = subjects["inv"]
    ctx = build_contexts(s["gds"], s["cell"], tmp_path, subjects["tap"]["gds"])
    assert {"alone", "kit_taps", "kit"} <= set(ctx.regions)
    x0, y0, x1, y1 = ctx.regions["kit"]
    assert round(y1 - y0, 3) == 2 * 2.72
    # the cell once alone, once between kit taps, three times beside kit cells
    inside = [c for c in ctx.copies if ctx.where((c[0][0] + c[0][2]) / 2, (c[0][1] + c[0][3]) / 2) in ("alone", "kit_taps", "kit")]
    assert len(inside) == 5
    import gdstk
    [top] = gdstk.read_gds(str(ctx.gds)).top_level()
    assert not top.references            # flat: each tool counts every error once


def test_only_tap_rules_are_allowed_and_only_alone():
    from splab130.verify.context import ALLOWED_ALONE, Contexts
    ctx = Contexts(None, "t", {"alone": (0, 0, 1, 1), "tapped": (20, 0, 21, 1)})
    assert all(ctx.allowed(r, "alone") for r in ALLOWED_ALONE)
    assert not any(ctx.allowed(r, "tapped") for r in ALLOWED_ALONE)
    assert not ctx.allowed("diff/tap.8", "alone") and not ctx.allowed("met1.2", "alone")


def _twin(tmp_path, short, damage) -> tuple[dict, object]:
    from splab130.cells.backends.gdstk_backend import render
    from splab130.cells.build import plan_of
    from splab130.cells.library import load
    d = load(short)
    p = plan_of(d)
    damage(p)
    twin = tmp_path / "twin.gds"
    render(p, twin)
    return d, twin


def test_nwell_cut_back_to_the_outline_fails_alone(subjects, tmp_path):
    """Damaged twin: a cell whose nwell stops at its outline encloses its p diffusion only with a
    neighbour's help: clean between taps and in arrays, not alone (and not by a tap rule)."""
    import dataclasses

    from splab130.verify.context import ALLOWED_ALONE

    def cut(p):
        p.shapes["nwell"] = [dataclasses.replace(b, x0=0.0, x1=p.width) for b in p.shapes["nwell"]]
    s = subjects["two_input"]          # a pfet strip at the side (gdi_f1), which the nwell must enclose
    d, twin = _twin(tmp_path, s["cell"].removeprefix("splab130__"), cut)
    res = run(s, subjects["tap"], tmp_path / "w", ["magic_drc"], gds=twin)
    r = res["magic_drc"]
    assert not r.passed and not r.error, r.line()
    assert "alone" in r.data["by_context"], r.details
    assert any(d.endswith("in alone") and d.split()[0] not in ALLOWED_ALONE for d in r.details), r.details


def test_implant_split_moved_fails_beside_the_kit(subjects, tmp_path):
    """Damaged twin: nsdm's top and psdm's bottom moved up 0.1 um. Alone the cell is as clean as
    before; beside the kit's tap its nsdm comes nearer than an implant space to the tap's. The
    KLayout deck's catch: Magic derives the implants from its diffusion types and ignores drawn ones."""
    import dataclasses

    def move(p):
        p.shapes["nsdm"] = [dataclasses.replace(b, y1=b.y1 + 0.1) if b.y0 < 0 else b for b in p.shapes["nsdm"]]
        p.shapes["psdm"] = [dataclasses.replace(b, y0=b.y0 + 0.1) if b.y1 > p.height else b for b in p.shapes["psdm"]]
    d, twin = _twin(tmp_path, "inv_1", move)
    res = run(dict(subjects["inv"], cell=d.name), subjects["tap"], tmp_path / "w", ["klayout_drc"], gds=twin)
    for name in ["klayout_drc"]:
        r = res[name]
        assert not r.passed and not r.error, r.line()
        assert {"kit_taps", "kit"} & set(r.data["by_context"]), (name, r.details)
        assert "alone" not in r.data["by_context"], (name, r.details)
