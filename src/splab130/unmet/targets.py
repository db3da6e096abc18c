"""What splab130 aims at (targets.toml), read by the unmet list and by the reports that judge a
figure against it (pnr/pin_access.py, pnr/flow_report.py): a module of its own, so those reports
and the list that reads them do not import each other.

targets.toml is required: a target that cannot be read leaves a figure with nothing to be held to,
so targets() refuses (InputError naming the file, and the line where one is known) a file that is
missing, empty, not TOML, cut short (it ends in an [end] table) or lacking a key the readers take,
or holding a value of another kind (SCHEMA). The TOML helpers here serve the unmet list's other
project files too (planned.toml, disputes.toml).
"""
from __future__ import annotations

import math
import re
from pathlib import Path

from ..errors import InputError
from ..files import toml_whole
from ..tools import reads_output

TARGETS = Path(__file__).with_name("targets.toml")
ROOT = Path(__file__).resolve().parents[3]

NUMBER, COUNT, TEXT, TEXTS = "a number", "a count", "a text", "a list of texts"
# Every key a reader of targets.toml takes, and what it must hold ([labs]: lab number -> cell name).
SCHEMA = {
    "cells": {"area_ratio_max": NUMBER, "delay_ratio_max": NUMBER, "energy_ratio_max": NUMBER},
    "pins": {"access_points_min_without_kit": COUNT, "met1_share_over_kit_max": NUMBER},
    "block": {"design": TEXT, "area_ratio_max": NUMBER, "fmax_ratio_min": NUMBER, "hold_slack_min_ns": NUMBER,
              "route_time_ratio_max": NUMBER, "wire_length_ratio_max": NUMBER, "routed_designs": TEXTS},
    "ci": {"minutes_max": NUMBER, "cores": COUNT},
}


def is_figure(v) -> bool:
    """A measured figure: a finite number (JSON's NaN and a bool are not)."""
    return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)


def is_count(v) -> bool:
    return isinstance(v, int) and not isinstance(v, bool) and v >= 0


def is_text(v) -> bool:
    return isinstance(v, str) and v.strip() != ""


def is_texts(v) -> bool:
    return isinstance(v, list) and all(is_text(x) for x in v)


HOLDS = {NUMBER: is_figure, COUNT: is_count, TEXT: is_text, TEXTS: is_texts}


def shown(path: Path, root: Path = ROOT) -> str:
    """path as an error names it: from the repository's top where it lies inside it."""
    try:
        return str(Path(path).resolve().relative_to(Path(root).resolve()))
    except ValueError:
        return str(path)


def read_text(path: Path, name: str) -> str:
    """The text of a file the list reads; InputError if it is missing or empty."""
    try:
        text = Path(path).read_text(errors="replace")
    except FileNotFoundError:
        raise InputError(f"{name}: missing") from None
    except OSError as e:
        raise InputError(f"{name}: unreadable ({e.strerror})") from None
    if not text.strip():
        raise InputError(f"{name}: empty")
    return text


def line_of(text: str, key: str) -> str:
    """'line N: ' of the first line that sets key, for an error naming a value ('' if none does)."""
    for n, line in enumerate(text.splitlines(), 1):
        if re.match(rf"\s*\"?{re.escape(str(key))}\"?\s*=", line):
            return f"line {n}: "
    return ""


def load_toml(path: Path) -> tuple[dict, str, str]:
    """(data, text, name) of one of the list's TOML files. Each ends in an [end] table: a file
    without it was cut short (a TOML file cut at a line boundary still parses)."""
    name = shown(path)
    text = read_text(path, name)
    return toml_whole(text, name), text, name


def need(value, kind: str, where: str, text: str, key: str, name: str) -> None:
    """Refuse value unless it holds kind (HOLDS); where: '[section] key' as the error shows it."""
    if not HOLDS[kind](value):
        raise InputError(f"{name}: {line_of(text, key)}{where} = {value!r} is not {kind}")


@reads_output("src/splab130/unmet/targets.toml: the targets every figure is held to")
def targets(path: Path = TARGETS) -> dict:
    data, text, name = load_toml(path)
    for section, keys in SCHEMA.items():
        table = data.get(section)
        if not isinstance(table, dict):
            raise InputError(f"{name}: no [{section}] table")
        for key, kind in keys.items():
            if key not in table:
                raise InputError(f"{name}: [{section}] {key} missing")
            need(table[key], kind, f"[{section}] {key}", text, key, name)
    labs = data.get("labs")
    if not isinstance(labs, dict) or not labs:
        raise InputError(f"{name}: no [labs] table")
    for lab, cell in labs.items():
        if not lab.isdigit():
            raise InputError(f"{name}: {line_of(text, lab)}[labs] {lab!r} is not a lab number")
        need(cell, TEXT, f"[labs] {lab}", text, lab, name)
    return data
