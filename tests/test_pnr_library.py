"""Finding our cells' views for the block: clear one-line errors when something is missing."""
from __future__ import annotations

import json

import pytest

from splab130.errors import InputError
from splab130.pnr import library


def test_lefs_for_finds_macros_in_any_file(tmp_path):
    (tmp_path / "a.lef").write_text("MACRO splab130__inv_1\nEND splab130__inv_1\n")
    (tmp_path / "all.lef").write_text("MACRO splab130__tap\nEND splab130__tap\nMACRO splab130__fill_1\n")
    files = library.lefs_for(tmp_path, {"splab130__inv_1", "splab130__tap", "splab130__fill_1"})
    assert [f.name for f in files] == ["a.lef", "all.lef"]
    with pytest.raises(InputError, match="splab130__xor2_1"):
        library.lefs_for(tmp_path, {"splab130__inv_1", "splab130__xor2_1"})


def settings(tmp_path, **over):
    s = {"tap": "splab130__tap", "fills": ["splab130__fill_1"], "manifest": str(tmp_path / "manifest.json"),
         "views": [str(tmp_path / "views")], "lib_corner": "tt"}
    s.update(over)
    return s


def test_missing_manifest_is_input_error(tmp_path):
    with pytest.raises(InputError, match="manifest.json"):
        library.ours(settings(tmp_path))


def test_manifest_without_tap_is_input_error(tmp_path):
    (tmp_path / "views" / "lef").mkdir(parents=True)
    (tmp_path / "manifest.json").write_text(json.dumps({"cells": {"splab130__fill_1": {}}}))
    with pytest.raises(InputError, match="splab130__tap"):
        library.ours(settings(tmp_path))


def test_missing_views_is_input_error(tmp_path):
    (tmp_path / "manifest.json").write_text(json.dumps({"cells": {}}))
    with pytest.raises(InputError, match="no LEF views"):
        library.ours(settings(tmp_path))
