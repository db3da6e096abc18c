"""The committed LEF (views/lef/splab130.lef) against the built GDS."""
from __future__ import annotations

import re

import pytest

from splab130.characterize import compare, lef
from splab130.errors import InputError
from views_fixtures import LEF, built, built_names, one


def regenerated() -> str:
    return lef.library([(b.cell, b.gds, b.top) for b in built()])


def test_committed_lef_equals_regenerated():
    assert LEF.is_file(), f"{LEF} not committed: run `python -m splab130 views`"
    assert compare.texts(LEF.read_text(), regenerated(), LEF.name) == []


@pytest.mark.parametrize("name", built_names())
def test_lef_pins_lie_on_their_gds_shapes(name):
    b = one(name)
    assert lef.check_pins(LEF.read_text(), b.cell, b.gds, b.top) == []


def _moved(text: str, macro: str, pin: str, dx: float) -> str:
    """The LEF with the first rectangle of one pin shifted right by dx um."""
    start = text.index(f"MACRO {macro}\n")
    p = text.index(f"  PIN {pin}\n", start)
    m = re.compile(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;").search(text, p)
    x0, y0, x1, y1 = (float(v) for v in m.groups())
    new = f"RECT {x0 + dx:.3f} {y0:.3f} {x1 + dx:.3f} {y1:.3f} ;"
    return text[:m.start()] + new + text[m.end():]


def test_pin_moved_off_its_shape_is_caught():
    """Twin: inv_1's input pin rectangle moved 0.2 um sideways in a copy of the LEF."""
    b = one("splab130__inv_1")
    damaged = _moved(LEF.read_text(), b.cell.name, "A", 0.2)
    problems = lef.check_pins(damaged, b.cell, b.gds, b.top)
    assert any("splab130__inv_1 A" in p and "off its li1 shape" in p for p in problems), problems
    assert compare.texts(LEF.read_text(), damaged) != []


def test_classes_follow_the_kit():
    text = LEF.read_text()
    classes = dict(re.findall(r"^MACRO (\S+)\n  CLASS ([^;]+) ;", text, re.M))
    for name, cls in classes.items():
        if "tap" in name:
            assert cls == "CORE WELLTAP"
        elif "fill" in name:
            assert cls == "CORE SPACER"
        elif "diode" in name:
            assert cls == "CORE ANTENNACELL"
        else:
            assert cls == "CORE"
    assert set(classes) == set(built_names())


def test_rails_are_power_pins_on_met1():
    pins = lef.read_pins(LEF.read_text())
    for name, ps in pins.items():
        for rail in ("VPWR", "VGND"):
            assert {lay for lay, _ in ps[rail]} == {"met1"}, (name, rail)
    assert re.search(r"PIN VPWR\n    DIRECTION INOUT ;\n    USE POWER ;", LEF.read_text())
    assert re.search(r"PIN VGND\n    DIRECTION INOUT ;\n    USE GROUND ;", LEF.read_text())


def test_missing_gds_is_one_line_input_error(tmp_path):
    b = one("splab130__inv_1")
    with pytest.raises(InputError, match="cannot read GDS"):
        lef.macro(b.cell, tmp_path / "none.gds")
    with pytest.raises(InputError, match="no cell splab130__nope"):
        lef.macro(b.cell, b.gds, "splab130__nope")
