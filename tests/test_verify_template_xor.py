"""Template and own-work checks: good cells pass; a label off li1 and a kit copy are caught."""
from pathlib import Path

import pytest

from verify_fixtures import run, subjects  # noqa: F401  (fixture)
from verify_twins import copy_kit, label_off_li
from verdicts import caught

from splab130.verify import tools
from splab130.verify.kit_xor import check_kit_xor
from splab130.verify.template_check import check_template


def test_good_cells_fit_the_template_and_are_own_work(subjects, tmp_path):
    for key in ("inv", "two_input", "tap"):
        res = run(subjects[key], subjects["tap"], tmp_path / key, ["template", "kit_xor"])
        for name in ("template", "kit_xor"):
            assert res[name].passed, (key, res[name].line(), res[name].details)
    assert res["kit_xor"].data["compared"] > 0      # there are kit cells of the tap's size


@pytest.mark.uses_magic
@pytest.mark.uses_netgen
def test_label_off_li_is_caught_by_template_and_lvs(subjects, tmp_path):
    s = subjects["inv"]
    import tomllib
    pin = tomllib.loads(Path(s["data"]).read_text())["inputs"][0]
    twin = label_off_li(s["gds"], s["cell"], pin, tmp_path / "label.gds")
    res = run(s, subjects["tap"], tmp_path / "w", ["template", "lvs"], gds=twin)
    assert not res["template"].passed, res["template"].line()
    assert any("not on a li1 shape" in d for d in res["template"].details), res["template"].details
    caught(res["lvs"], "failed pin matching", "pins without a match", "pin lists differ")


def test_kit_copy_is_caught_by_xor(tmp_path):
    kit = tools.kit("libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")
    twin = copy_kit(kit, "sky130_fd_sc_hd__nand2_1", "splab130__nand2_copy", tmp_path / "copy.gds")
    r = check_kit_xor(twin, "splab130__nand2_copy")
    assert not r.passed and not r.error
    assert any("sky130_fd_sc_hd__nand2_1" in d for d in r.details), r.details


@pytest.mark.parametrize("trick", ["moved", "mirrored", "extra_li1"])
@pytest.mark.parametrize("kit_cell", ["sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__inv_1"])
def test_disguised_kit_copy_is_caught(kit_cell, trick, tmp_path):
    """Damaged twins (#18 item 8): a kit copy moved 5 nm inside its boundary, mirrored, or with one
    more li1 square; inv_1 is the kit cell the library's own inverter comes nearest to."""
    kit = tools.kit("libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")
    twin = copy_kit(kit, kit_cell, "splab130__copy", tmp_path / "copy.gds", trick)
    r = check_kit_xor(twin, "splab130__copy")
    assert not r.passed and not r.error, r.line()
    assert any(kit_cell in d for d in r.details), r.details


def test_wrong_width_and_missing_rail_fail_template(subjects, tmp_path):
    import gdstk
    from splab130.rules import rules
    s = subjects["inv"]
    lib = gdstk.read_gds(str(s["gds"]))
    c = next(x for x in lib.cells if x.name == s["cell"])
    c.flatten()
    R = rules()
    bl, bd = R.gds("prBoundary")
    ml, md = R.gds("met1")
    (x0, y0), (x1, y1) = gdstk.Cell("b").add(*c.get_polygons(layer=bl, datatype=bd)).bounding_box()
    c.remove(*[p for p in c.polygons if (p.layer, p.datatype) in {(bl, bd), (ml, md)}])
    c.add(gdstk.rectangle((x0, y0), (x1 + 0.1, y1), layer=bl, datatype=bd))
    out = gdstk.Library(unit=1e-6, precision=1e-9)
    out.add(c)
    out.write_gds(str(tmp_path / "w.gds"))
    r = check_template(tmp_path / "w.gds", s["cell"], s["data"])
    assert not r.passed and any("not a multiple" in d for d in r.details), r.details
