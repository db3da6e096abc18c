"""The cell data a check needs (ports, truth table, swing nodes, DC test), from whatever form the
caller has: a CellData object, a dict, or the path of the cell's TOML."""
from __future__ import annotations

import dataclasses
import tomllib
from collections.abc import Mapping
from pathlib import Path

from ..errors import InputError


def as_dict(data) -> dict:
    if data is None:
        return {}
    if isinstance(data, (str, Path)):
        path = Path(data)
        try:
            raw = tomllib.loads(path.read_text())
        except FileNotFoundError:
            raise InputError(f"{path}: no such cell data file") from None
        except (tomllib.TOMLDecodeError, UnicodeDecodeError) as e:
            raise InputError(f"{path}: not valid TOML ({e})") from None
        # the files a CellData names beside its TOML (the sequence check runs the Verilog model)
        for key, suffix in (("cdl", ".cdl"), ("verilog", ".v")):
            if key not in raw and path.with_suffix(suffix).is_file():
                raw[key] = path.with_suffix(suffix)
        return raw
    if isinstance(data, Mapping):
        return dict(data)
    if dataclasses.is_dataclass(data):
        # a field left None (truth on a [dc] cell) means "absent", as in the TOML
        return {f.name: getattr(data, f.name) for f in dataclasses.fields(data)
                if getattr(data, f.name) is not None}
    return dict(vars(data))
