"""Where the kit lies (kit.pdk_dir): a wrong PDK or PDK_ROOT ends in one line naming it, no traceback.
`nokit` is a made-up kit name."""
from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path

import pytest

from splab130 import kit
from splab130.errors import InputError
from hang import HANG_S

ROOT = Path(__file__).resolve().parents[1]


def one_line(exc) -> str:
    msg = str(exc.value)
    assert exc.type is InputError and "\n" not in msg, msg
    return msg


def test_the_kit_is_found_where_pdk_root_says():
    assert kit.pdk_dir() == Path(os.environ["PDK_ROOT"]) / "sky130A"


def test_pdk_naming_another_kit_is_one_line_naming_it(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(InputError) as e:
        kit.pdk_dir()
    assert one_line(e).startswith("PDK=nokit: splab130 works with the sky130A kit only"), e.value


def test_pdk_naming_a_folder_that_is_there_is_still_refused(monkeypatch, tmp_path):
    """A folder named like the kit under PDK_ROOT is not the kit: the checks would read files by
    their sky130A names and fail deep inside a tool."""
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(InputError) as e:
        kit.kit_file("libs.tech/magic/sky130A.magicrc")
    assert "PDK=nokit" in one_line(e)


def test_pdk_root_without_the_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    monkeypatch.delenv("PDK", raising=False)
    with pytest.raises(InputError) as e:
        kit.pdk_dir()
    assert one_line(e) == f"PDK_ROOT {tmp_path / 'nokit'} has no sky130A"
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(InputError) as e:
        kit.pdk_dir()
    assert one_line(e) == "PDK_ROOT is not set: cannot find the sky130A kit"


@pytest.mark.parametrize("which", ["PDK", "PDK_ROOT"])
def test_cli_wrong_kit_is_one_line_exit_2(tmp_path, which):
    """Through the front door: a command that needs the kit (the block flow reads its LEF first)."""
    (tmp_path / "nokit").mkdir()
    env = {"PDK": "nokit"} if which == "PDK" else {"PDK_ROOT": str(tmp_path / "nokit")}   # a folder, no kit in it
    p = subprocess.run([sys.executable, "-m", "splab130", "block", "--standin", "--work", str(tmp_path / "w")],
                       cwd=ROOT, capture_output=True, text=True, timeout=HANG_S, env={**os.environ, **env})
    assert p.returncode == 2, p.stdout + p.stderr
    assert "Traceback" not in p.stderr and len(p.stderr.strip().splitlines()) == 1, p.stderr
    assert p.stderr.startswith("splab130 block: error: ") and "nokit" in p.stderr, p.stderr
    assert not list((tmp_path / "w").glob("*.def"))   # nothing was routed
