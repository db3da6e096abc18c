"""Read the kit's Magic tech file: DRC rules (by rule name), CIF output ops and GDS layer numbers.

Nothing here knows a rule value: every figure comes from the file under PDK_ROOT.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import InputError
from ..kit import pdk_dir

RULE_NAME = re.compile(r"\b([a-z0-9]+(?:/[a-z0-9]+)?\.[0-9][0-9a-z]*)\b")
RULE_KINDS = {"width", "spacing", "surround", "overhang", "extend", "area", "widespacing",
              "notch", "exact_overlap", "rect_only", "cifmaxwidth", "edge4way", "angles",
              "cifspacing"}   # cifspacing: the hv rules nwell.8 and hvi.5 (lab 11)


def default_techfile() -> Path:
    pdk = pdk_dir()
    return pdk / "libs.tech" / "magic" / f"{pdk.name}.tech"


@dataclass(frozen=True)
class DrcRule:
    kind: str            # width, spacing, surround, ...
    layers: tuple[str, ...]
    value_um: float | None
    names: tuple[str, ...]   # rule names quoted in the message, e.g. ("poly.2",)
    message: str
    variants: str
    line: int


@dataclass
class TechFile:
    path: Path
    drc: list[DrcRule] = field(default_factory=list)
    cif_ops: dict[str, list[tuple[str, list[str]]]] = field(default_factory=dict)  # GDS-output layer -> ops
    gds: dict[str, tuple[int, int]] = field(default_factory=dict)                 # GDS-output layer -> (layer, type)
    extract: "ExtractAntenna | None" = None      # the extract section's antenna data (None: none stated)

    def rules_named(self, name: str) -> list[DrcRule]:
        return [r for r in self.drc if name in r.names]


def _logical_lines(text: str):
    """Join backslash continuations; yield (first line number, text without comment)."""
    buf, start = "", 0
    for i, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0] if not raw.lstrip().startswith('"') else raw
        if not buf:
            start = i
        if line.rstrip().endswith("\\"):
            buf += line.rstrip()[:-1] + " "
            continue
        buf += line
        if buf.strip():
            yield start, buf.strip()
        buf = ""


def _sections(text: str) -> dict[str, str]:
    """Top-level sections of a Magic tech file: name -> body text (with leading blank lines kept for numbering)."""
    out, name, lines = {}, None, text.splitlines()
    body: list[str] = []
    for i, line in enumerate(lines):
        s = line.strip()
        if name is None and re.fullmatch(r"[a-z]+", s) and not line.startswith((" ", "\t")):
            name, body = s, ["" for _ in range(i + 1)]
        elif name is not None and s == "end" and not line.startswith((" ", "\t")):
            out.setdefault(name, "\n".join(body))
            name = None
        elif name is not None:
            body.append(line)
    return out


def _parse_drc(body: str) -> list[DrcRule]:
    scale_nm = 1.0
    rules, variants = [], "*"
    for lineno, line in _logical_lines(body):
        words = line.split()
        if words[0] == "scalefactor":
            # values are in 1/scalefactor of the internal 10 nm unit (Magic's sky130 convention)
            scale_nm = 10.0 / float(words[1])
            continue
        if words[0] == "variants":
            variants = " ".join(words[1:])
            continue
        if words[0] not in RULE_KINDS:
            continue
        msg = re.search(r'"([^"]*)"', line)
        message = msg.group(1) if msg else ""
        head = line[: msg.start()] if msg else line
        tokens = head.split()[1:]
        nums = [t for t in tokens if re.fullmatch(r"\d+", t)]
        if not nums:
            value = None
        elif words[0] == "area":       # um^2
            value = float(nums[0]) * scale_nm ** 2 / 1e6
        else:                          # um
            value = float(nums[0]) * scale_nm / 1000.0
        layers = tuple(t for t in tokens if not re.fullmatch(r"\d+", t))
        names = tuple(RULE_NAME.findall(message[message.rfind("("):] if "(" in message else ""))
        rules.append(DrcRule(words[0], layers, value, names, message, variants, lineno))
    return rules


def _parse_cifoutput(body: str):
    """Only the first output style (gdsii): layer -> ops, and layer -> calma numbers."""
    ops: dict[str, list[tuple[str, list[str]]]] = {}
    gds: dict[str, tuple[int, int]] = {}
    current, styles = None, 0
    for _, line in _logical_lines(body):
        words = line.split()
        if words[0] == "style":
            styles += 1
            if styles > 1:
                break
            continue
        if words[0] in ("layer", "templayer"):
            current = words[1]
            ops.setdefault(current, [])
            continue
        if current is None:
            continue
        if words[0] == "calma":
            gds.setdefault(current, (int(words[1]), int(words[2])))
        else:
            ops[current].append((words[0], words[1:]))
    return ops, gds


@dataclass(frozen=True)
class AntennaLine:
    """One `antenna TYPES MODEL RATIO [DIFF_CONST DIFF_SLOPE]` line of the extract section.
    ratio: the largest antenna area over gate area with no diffusion on the net; with diffusion of
    area A (um2) the limit is ratio + diff_const + diff_slope x A (None: diffusion does not help)."""
    types: tuple[str, ...]
    model: str            # "sidewall" (perimeter x height) or "surface" (drawn area)
    ratio: float
    diff_const: float | None
    diff_slope: float | None
    line: int


@dataclass
class ExtractAntenna:
    model: str = ""                                                  # "partial" or "cumulative"
    heights: dict[str, tuple[float, float, int]] = field(default_factory=dict)   # type -> (z, thickness um, line)
    antenna: list[AntennaLine] = field(default_factory=list)
    tiedown: tuple[str, ...] = ()                                    # types that count as diffusion

    def rule_for(self, magic_type: str) -> AntennaLine | None:
        return next((a for a in self.antenna if magic_type in a.types), None)


def _parse_extract(body: str) -> ExtractAntenna:
    """The first extract style's `height`, `model`, `antenna` and `tiedown` lines."""
    out, styles = ExtractAntenna(), 0
    for lineno, line in _logical_lines(body):
        words = line.split()
        if words[0] == "style":
            styles += 1
            if styles > 1:
                break
        elif words[0] == "height" and len(words) >= 4:
            for t in words[1].split(","):
                out.heights.setdefault(t, (float(words[2]), float(words[3]), lineno))
        elif words[0] == "model" and len(words) >= 2:
            out.model = words[1]
        elif words[0] == "tiedown" and len(words) >= 2:
            out.tiedown = tuple(words[1].split(","))
        elif words[0] == "antenna" and len(words) >= 4:
            rest = words[4:]
            if rest and rest[0] == "none":
                const = slope = None
            else:
                const = float(rest[0]) if len(rest) > 0 else None
                slope = float(rest[1]) if len(rest) > 1 else None
            out.antenna.append(AntennaLine(tuple(words[1].split(",")), words[2], float(words[3]),
                                           const, slope, lineno))
    return out


def read_techfile(path: str | Path | None = None) -> TechFile:
    p = Path(path) if path else default_techfile()
    try:
        text = p.read_text(errors="replace")
    except OSError as e:
        raise InputError(f"{p}: cannot read the Magic tech file ({e.strerror or e})") from None
    sections = _sections(text)
    if "drc" not in sections or "cifoutput" not in sections:
        raise InputError(f"{p}: not a Magic tech file (no drc or cifoutput section)")
    tf = TechFile(p)
    tf.drc = _parse_drc(sections["drc"])
    tf.cif_ops, tf.gds = _parse_cifoutput(sections["cifoutput"])
    if "extract" in sections:
        tf.extract = _parse_extract(sections["extract"])
    if not tf.drc or not tf.gds:
        raise InputError(f"{p}: no DRC rules or GDS layers found in the Magic tech file")
    return tf
