"""The trimmed model library (verify/models.py) simulates exactly as the kit's full one."""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

import pytest

from splab130.characterize import engine
from splab130.errors import InputError
from splab130.tools import tool_env
from splab130.verify import models, sim, tools
from hang import HANG_S

NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"


def _inverter(path: Path, pfet: str = PFET) -> Path:
    path.write_text(f"""* inverter for the model-library test
.subckt inv A Y VPWR VGND
XN Y A VGND VGND {NFET} w=0.65 l=0.15
XP Y A VPWR VPWR {pfet} w=1.0 l=0.15
.ends
""")
    return path


def _run(lib: Path, corner: str, netlist: Path, work: Path) -> dict[str, float]:
    deck = work / f"deck_{corner}_{lib.name}.sp"
    deck.write_text(f"""* model test
.lib {lib} {corner}
.include {netlist}
.options num_threads=1
Vdd vdd 0 1.8
Va a 0 PWL(0 0 1n 0 1.1n 1.8)
X1 a y vdd 0 inv
C1 y 0 5f
.tran 5p 3n
.measure tran vmid FIND v(y) AT=1.12n
.measure tran tfall TRIG v(a) VAL=0.9 RISE=1 TARG v(y) VAL=0.9 FALL=1
.end
""")
    out = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=HANG_S,
                         cwd=work, env=tool_env()).stdout
    return {k: float(v) for k, v in re.findall(r"^(vmid|tfall)\s+=\s+([-+0-9.eE]+)", out, re.M)}


def test_devices_are_read_from_instances(tmp_path):
    assert models.devices_in([_inverter(tmp_path / "inv.sp")]) == {NFET, PFET}


@pytest.mark.parametrize("corner", ["ss", "ff"])
def test_trimmed_library_gives_the_kit_figures(tmp_path, corner):
    net = _inverter(tmp_path / "inv.sp")
    lib = models.lib_for([net], build=tmp_path / "build")
    assert lib.parent == tmp_path / "build" / "models" and lib != tools.kit(models.KIT_LIB)
    ours, kit = _run(lib, corner, net, tmp_path), _run(tools.kit(models.KIT_LIB), corner, net, tmp_path)
    assert set(kit) == {"vmid", "tfall"}
    assert ours == kit


def test_twin_device_left_out_fails_to_simulate(tmp_path):
    """Damaged twin: a library trimmed for the nfet alone must not simulate the pfet quietly."""
    nmos_only = _inverter(tmp_path / "n.sp", pfet=NFET)
    lib = models.lib_for([nmos_only], build=tmp_path / "build")
    assert _run(lib, "tt", _inverter(tmp_path / "inv.sp"), tmp_path) == {}


def test_netlist_with_a_device_outside_the_fets_gets_the_kit_library(tmp_path):
    net = tmp_path / "r.sp"
    net.write_text("XR a b sky130_fd_pr__res_generic_po w=0.33 l=1\n")
    assert models.lib_for([net], build=tmp_path / "build") == tools.kit(models.KIT_LIB)


def test_antenna_diode_gets_the_kit_diode_file_not_the_full_library(tmp_path):
    net = tmp_path / "d.sp"
    net.write_text(f"XD 0 a sky130_fd_pr__diode_pw2nd_05v5 area=0.4485 perim=2.68\n"
                   f"XN y a 0 0 {NFET} w=0.65 l=0.15\n")
    lib = models.lib_for([net], build=tmp_path / "build")
    assert lib != tools.kit(models.KIT_LIB)
    assert models.DIODE_FILE in lib.read_text()


def test_every_corner_names_a_kit_section():
    """The corner tables (verify/corners.toml, characterize.toml) pass their own check."""
    for c in sim.CORNERS:
        assert sim.corner_of({}, c)["lib"] in models.kit_sections()
    for c in engine.CONFIG["corners"]:
        assert engine.corner_cfg(c)["model_section"] in models.kit_sections()
        assert engine.kit_lib(c).is_file()


def test_twin_corner_naming_a_section_the_kit_lacks(monkeypatch):
    """Damaged twin: a corner whose model section (or kit Liberty) the kit does not have stops in
    one line that names the table, the section and the kit's sections, before any ngspice run.
    InputError is what the CLI prints as its one line, with no traceback; `nokit` is made up."""
    def one_line(exc) -> None:
        assert exc.type is InputError and "\n" not in str(exc.value) and "nokit" in str(exc.value), exc.value

    monkeypatch.setitem(sim.SETUP["corner"], "fx", {"lib": "nokit", "vdd": 1.95, "temp": -40})
    with pytest.raises(InputError, match=r"corners.toml \[corner.fx\] lib = 'nokit'.*no section 'nokit'.*\bff\b") as e:
        sim.corner_of({}, "fx")
    one_line(e)
    bad = dict(engine.CONFIG["corners"]["ff"], model_section="nokit")
    monkeypatch.setitem(engine.CONFIG["corners"], "fx", bad)
    with pytest.raises(InputError, match=r"\[corners.fx\] model_section = 'nokit'.*no section 'nokit'") as e:
        engine.corner_cfg("fx")
    one_line(e)
    monkeypatch.setitem(engine.CONFIG["corners"], "fx", dict(bad, kit_lib="nokit.lib"))
    with pytest.raises(InputError, match=r"\[corners.fx\] kit_lib: the kit has no \S*/nokit.lib$") as e:
        engine.kit_lib("fx")
    one_line(e)
