"""A lab as data: labs/labN/criteria.toml merged over grade/policy.toml.

Nothing about a particular lab lives in code: a new lab is a folder with a criteria.toml and a
handout, and its cells in the cells library.
"""
from __future__ import annotations

import os
import tomllib
from dataclasses import dataclass, field, replace
from importlib import resources
from pathlib import Path

from ..errors import InputError
from ..files import toml_whole
from ..tools import reads_output
from ..verify.runner import CHECKS, ON_REQUEST

# the check engine's names (one sim_<corner> per corner of verify/corners.toml), and the ones it
# runs only when named
KNOWN_CHECKS = (*CHECKS, *ON_REQUEST)


def repo_root() -> Path:
    """The checkout (labs/ and build/ live there); SPLAB130_ROOT overrides, else the source tree, else cwd."""
    env = os.environ.get("SPLAB130_ROOT")
    if env:
        return Path(env).resolve()
    src_root = Path(__file__).resolve().parents[3]
    return src_root if (src_root / "labs").is_dir() else Path.cwd().resolve()


def build_dir() -> Path:
    return repo_root() / "build"


def labs_dir() -> Path:
    return repo_root() / "labs"


@dataclass(frozen=True)
class Criterion:
    name: str
    checks: tuple[str, ...]
    title: str
    what: str


@dataclass(frozen=True)
class Mutant:
    name: str
    cell: str
    mutator: str
    args: dict
    loses: tuple[str, ...]
    why: str = ""


@dataclass
class Lab:
    number: int
    title: str
    folder: Path
    criteria: dict[str, Criterion]
    points: dict[str, dict[str, int]]          # cell -> criterion -> points (cells in handout order)
    needs_drawing: dict[str, bool]             # cell -> must hold more than the starter frame
    limits: dict
    intake: dict
    drawing: dict
    mutants: list[Mutant] = field(default_factory=list)
    # cell -> the criteria its handed-out starter loses, for a cell whose starter is a whole layout
    # to fix (lab 10's antinv_1), not an empty frame; cells not named here start from the frame
    starter_loses: dict[str, tuple[str, ...]] = field(default_factory=dict)

    @property
    def cells(self) -> list[str]:
        return list(self.points)

    def checks_for(self, cell: str) -> list[str]:
        """The checks worth running on a cell: those of its criteria that carry points."""
        out: list[str] = []
        for crit, pts in self.points[cell].items():
            if pts > 0:
                out += [c for c in self.criteria[crit].checks if c not in out]
        return out

    def blocked_by(self, fault: str) -> list[str]:
        spec = self.intake.get(fault, "all")
        return list(self.criteria) if spec == "all" else list(spec)

    def only(self, *cells: str) -> "Lab":
        """The same lab restricted to some of its cells (mutant tests grade one cell)."""
        return replace(self, points={c: self.points[c] for c in cells},
                       needs_drawing={c: self.needs_drawing[c] for c in cells})

    def max_points(self, cell: str | None = None) -> int:
        cells = [cell] if cell else self.cells
        return sum(sum(self.points[c].values()) for c in cells)


def _policy() -> dict:
    return tomllib.loads(resources.files(__package__).joinpath("policy.toml").read_text())


def _merge(base: dict, over: dict) -> dict:
    out = dict(base)
    for k, v in over.items():
        out[k] = _merge(out[k], v) if isinstance(v, dict) and isinstance(out.get(k), dict) else v
    return out


def _criteria(where: str, table: dict) -> dict[str, Criterion]:
    """The criteria, each with the checks that judge it. A criterion with no check would score its
    points with nothing run: refused, as is a check the engine does not know."""
    out = {}
    for name, c in table.items():
        checks = c.get("checks") if isinstance(c, dict) else None
        if not isinstance(checks, list) or not all(isinstance(x, str) for x in checks):
            raise InputError(f"{where}: criterion {name} has no `checks` list")
        if not checks:
            raise InputError(f"{where}: criterion {name} lists no checks: nothing would judge its points")
        bad = [x for x in checks if x not in KNOWN_CHECKS]
        if bad:
            raise InputError(f"{where}: criterion {name}: unknown check(s) {', '.join(bad)}; "
                             f"known: {', '.join(KNOWN_CHECKS)}")
        out[name] = Criterion(name, tuple(checks), c.get("title", name), c.get("what", ""))
    return out


def _points(path: Path, cells: dict, criteria: dict) -> tuple[dict, dict]:
    points, drawn = {}, {}
    for cell, spec in cells.items():
        pts = spec.get("points") if isinstance(spec, dict) else None
        if not isinstance(pts, dict) or not any(isinstance(v, int) and v > 0 for v in pts.values()):
            raise InputError(f"{path}: cell {cell} has no points (a `points` table with one criterion above 0)")
        bad = [k for k in pts if k not in criteria]
        if bad:
            raise InputError(f"{path}: cell {cell}: unknown criteria {', '.join(bad)}")
        wrong = [k for k, v in pts.items() if not isinstance(v, int) or isinstance(v, bool) or v < 0]
        if wrong:
            raise InputError(f"{path}: cell {cell}: points of {', '.join(wrong)} are not whole numbers >= 0")
        points[cell] = {k: int(pts.get(k, 0)) for k in criteria}
        drawn[cell] = bool(spec.get("needs_drawing", True))
    return points, drawn


def _mutants(path: Path, table: list, criteria: dict, cells: dict) -> list[Mutant]:
    out = []
    for m in table:
        lacks = [k for k in MUTANT_KEYS if k not in m]
        if lacks:
            raise InputError(f"{path}: mutant {m.get('name', '(unnamed)')} lacks {', '.join(lacks)}")
        if m["cell"] not in cells or any(x not in criteria for x in m["loses"]):
            raise InputError(f"{path}: mutant {m.get('name')}: unknown cell or criterion")
        out.append(Mutant(m["name"], m["cell"], m["mutator"], dict(m.get("args", {})),
                          tuple(m["loses"]), m.get("why", "")))
    return out


# what a [[mutants]] entry must give (a file cut short inside one lacks the last of them)
MUTANT_KEYS = ("name", "cell", "mutator", "loses")


def lab_path(number: int) -> Path:
    return labs_dir() / f"lab{number}" / "criteria.toml"


@reads_output("a lab's criteria (labs/labN/criteria.toml over grade/policy.toml)")
def load_lab(number: int, path: Path | None = None) -> Lab:
    """Lab `number` from its criteria.toml. InputError, naming the file, on a file missing, not
    valid TOML or cut short (no [end] table: the file's last line), a criterion without checks, a cell without points, a [[mutants]] entry lacking a key
    (a file cut short inside a table) and on names it does not know."""
    path = path or lab_path(number)
    try:
        data = toml_whole(path.read_text(), str(path))
    except FileNotFoundError:
        raise InputError(f"lab {number}: no {path} (labs are folders labs/labN with a criteria.toml)") from None
    data.pop("end")
    merged = _merge(_policy(), {k: v for k, v in data.items() if k not in ("cells", "mutants")})
    criteria = _criteria(f"lab {number} ({path})", merged["criteria"])
    cells = data.get("cells", {})
    if not cells:
        raise InputError(f"{path}: no [cells.NAME] tables")
    points, drawn = _points(path, cells, criteria)
    return Lab(number=int(data.get("lab", number)), title=data.get("title", f"Lab {number}"),
               folder=path.parent, criteria=criteria, points=points, needs_drawing=drawn,
               limits=merged["limits"], intake=merged["intake"], drawing=merged["drawing"],
               mutants=_mutants(path, data.get("mutants", []), criteria, cells),
               starter_loses=_starter_loses(path, cells, criteria))


def _starter_loses(path: Path, cells: dict, criteria: dict) -> dict[str, tuple[str, ...]]:
    out = {}
    for cell, spec in cells.items():
        if "starter_loses" in spec:
            bad = [k for k in spec["starter_loses"] if k not in criteria]
            if bad:
                raise InputError(f"{path}: cell {cell}: starter_loses names unknown criteria {', '.join(bad)}")
            out[cell] = tuple(spec["starter_loses"])
    return out


def available_labs() -> list[int]:
    out = []
    for p in sorted(labs_dir().glob("lab*/criteria.toml")):
        try:
            out.append(int(p.parent.name[3:]))
        except ValueError:
            continue
    return sorted(out)
