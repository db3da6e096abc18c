"""A generated class of student folders, for `make bench` and the class-run test: what a real
class hands in, with every folder's expected result known from the lab's own data.

Kinds (each a folder; names include spaces, accents, shell, Tcl and spreadsheet meta-characters, a
leading "-" or "..", and a byte that is not UTF-8, as real folder names do):
  reference   the lab's reference cells                       full marks
  nested      the reference one folder down (Jane Doe/lab2/)  full marks, said in the row
  upper       the reference as .GDS (upper-case suffix)       full marks, said in the row
  git         the reference beside a hidden .git/ folder      full marks, said in the row
  archive     a .zip file where the folder should be          0, "archives are not unpacked"
  starter     the empty frames (`make starter`)                what the starter honestly meets
  mutant:X    the reference with the lab's seed mutant X       loses exactly X's criteria on its cell
  broken      an empty, a truncated and a text "GDS", a wrong name   0
  empty       an empty folder                                  0, "is empty"
  link        a link to a reference folder                     not followed: 0, "a link"
and a loose file beside the folders (not a student).
"""
from __future__ import annotations

import os
import shutil
from pathlib import Path

from . import mutants, starter
from .labdata import Lab
from .reference import reference_folder

# Folder names as students make them: each kind gets the next one (cycled, numbered past the list).
HOSTILE = ["a b", "=cmd|' -C calc'!A0", "a;b", "$(x)", "[x]", "`x`", "José Núñez", "-rf", "..x",
           "alice", "bob smith", "carol`touch pwned`", "dave$(id)", "erin'quote",
           b"fr\xe9d".decode("utf-8", "surrogateescape"), "gina;rm -rf x", "-hank", "ivan&&echo"]
# kinds that hand in the reference cells in an odd shape: graded as the reference
LIKE_REFERENCE = ("reference", "nested", "upper", "git")


def kinds_for(lab: Lab, n: int) -> list[str]:
    """n folder kinds: one of each (reference, starter, every mutant, broken, empty, link), then
    references and starters alternately."""
    base = ["reference", "starter"] + [f"mutant:{m.name}" for m in lab.mutants] + ["broken", "empty", "link"]
    extra = ["reference", "starter"]
    return (base + [extra[i % 2] for i in range(max(0, n - len(base)))])[:n]


def make_class(lab: Lab, dest: Path, kinds: list[str], jobs: int = 4) -> dict[str, str]:
    """Write one folder per kind under dest; {folder name: kind}."""
    dest.mkdir(parents=True, exist_ok=True)
    ref = reference_folder(lab, jobs=jobs)
    start = dest.parent / f".{dest.name}_starter"
    starter.build_starter(lab, start, jobs=jobs)
    out = {}
    for i, kind in enumerate(kinds):
        name = HOSTILE[i % len(HOSTILE)] + (f"_{i}" if i >= len(HOSTILE) else "")
        folder = dest / name
        if kind == "link":
            os.symlink(ref, folder)
        elif kind == "archive":
            name += ".zip"
            (dest / name).write_bytes(b"PK\x05\x06" + bytes(18))     # an empty zip: never opened
        out[name] = kind
        if kind in ("link", "archive"):
            continue
        folder.mkdir()
        if kind in LIKE_REFERENCE:
            cells_at = folder / f"lab{lab.number}" if kind == "nested" else folder
            cells_at.mkdir(exist_ok=True)
            for c in lab.cells:
                shutil.copyfile(ref / f"{c}.gds", cells_at / f"{c}{'.GDS' if kind == 'upper' else '.gds'}")
            if kind == "git":
                (folder / ".git" / "objects").mkdir(parents=True)
                (folder / ".git" / "HEAD").write_text("ref: refs/heads/main\n")
        elif kind == "starter":
            for c in lab.cells:
                shutil.copyfile(start / f"{c}.gds", folder / f"{c}.gds")
        elif kind.startswith("mutant:"):
            m = next(m for m in lab.mutants if m.name == kind.split(":", 1)[1])
            for c in lab.cells:
                if c != m.cell:
                    shutil.copyfile(ref / f"{c}.gds", folder / f"{c}.gds")
            mutants.make(m.mutator, ref / f"{m.cell}.gds", m.cell, folder / f"{m.cell}.gds", **m.args)
        elif kind == "broken":
            cells = lab.cells
            (folder / f"{cells[0]}.gds").write_bytes(b"")
            data = (ref / f"{cells[-1]}.gds").read_bytes()
            (folder / f"{cells[-1]}.gds").write_bytes(data[: len(data) // 3])
            (folder / f"{cells[0]}.mag").write_text("this is not a layout\n")
            shutil.copyfile(ref / f"{cells[0]}.gds", folder / f"{cells[0]}_final_v2.gds")
        elif kind != "empty":
            raise ValueError(f"unknown kind {kind}")
    (dest / "README.txt").write_text("a loose file: not a student\n")
    shutil.rmtree(start, ignore_errors=True)
    return out


def expected(lab: Lab, kind: str) -> dict[tuple[str, str], int]:
    """The points a kind must get per (cell, criterion), from the lab's data. A starter's are the
    criteria a cell that needs no drawing meets by its frame (full marks), else 0."""
    full = {(c, k): p for c in lab.cells for k, p in lab.points[c].items() if p > 0}
    if kind in LIKE_REFERENCE:
        return full
    if kind.startswith("mutant:"):
        m = next(m for m in lab.mutants if m.name == kind.split(":", 1)[1])
        return {ck: (0 if ck[0] == m.cell and ck[1] in m.loses else p) for ck, p in full.items()}
    if kind == "starter":
        return {ck: (0 if lab.needs_drawing[ck[0]] else p) for ck, p in full.items()}
    return {ck: 0 for ck in full}
