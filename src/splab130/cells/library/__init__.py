"""The cell library's data: one TOML per cell (docs/interfaces.md) with its CDL and Verilog beside it.

    from splab130.cells.library import load, all_cells
    inv = load("inv_1")            # or load("splab130__inv_1")
    inv.ports, inv.truth, inv.cdl
"""
from __future__ import annotations

import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from ...errors import InputError, ToolError
from ...rules import rules
from ...tools import need_marker, reads_output, run

HERE = Path(__file__).resolve().parent
REQUIRED = ("name", "lab", "family", "height", "nearest_kit", "ports", "description")
# what a cell's function is judged by: exactly one of these tables
KINDS = ("truth", "dc", "sequential")
# [sequential]: the keys every kind needs, and the optional pins (each names an input port)
SEQ_KINDS = ("flop", "latch")
SEQ_REQUIRED = ("kind", "clock", "data", "output")
SEQ_OPTIONAL = ("enable", "reset_b")


@dataclass
class CellData:
    name: str                      # with the library prefix
    short: str                     # file stem, without the prefix
    lab: int
    family: str
    height: float
    nearest_kit: str
    ports: list[str]
    description: str
    inputs: list[str] = field(default_factory=list)
    outputs: list[str] = field(default_factory=list)
    devices: dict = field(default_factory=dict)
    truth: dict | None = None      # {"columns": [...], "rows": [[...], ...]}
    dc: dict | None = None         # cells without logic: the DC test
    # sequential cells (lab 12): {kind: "flop"|"latch", clock, data, output, [enable], [reset_b]},
    # judged by the sequence check instead of a truth table
    sequential: dict | None = None
    swing: list[dict] = field(default_factory=list)
    # the width the cell may take where its function needs more transistors than the kit
    # neighbour (stated with the reason in its TOML); None: held to the kit neighbour's area
    max_sites: int | None = None
    # the row template the cell sits in: "std" ([row]/[double]) or "hv" (template [hv], lab 11)
    row: str = "std"
    vdd: dict | None = None        # {corner: volts}: the cell's own supply (hv row), else the corner's
    # a lab's exercise layout (lab 10's antinv_1), not a cell for routers: out of views, datasheet, block
    exercise: bool = False
    route: dict | None = None      # an exercise's route sizes (lab 10's antinv_1)
    # our pin -> the nearest kit cell's pin of the same role, where the names differ (gdi_f1's B is
    # and2b's A_N); a pin not named here has the kit pin of its own name
    kit_pins: dict = field(default_factory=dict)
    # false where nearest_kit is only the nearest in size, not a cell of the same function: the pin
    # gates then hold the cell to unmet/targets.toml's floors instead of the kit cell's figures
    kit_same_function: bool = True
    toml: Path = HERE
    cdl: Path = HERE
    verilog: Path = HERE


def prefix() -> str:
    return rules().template["row"]["library_prefix"]


def short_name(name: str) -> str:
    p = prefix()
    return name[len(p):] if name.startswith(p) else name


def _read(path: Path) -> CellData:
    try:
        raw = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError) as e:
        raise InputError(f"{path}: unreadable cell data ({e})") from None
    except tomllib.TOMLDecodeError as e:
        raise InputError(f"{path}: not valid TOML ({e})") from None
    missing = [k for k in REQUIRED if k not in raw]
    if missing:
        raise InputError(f"{path}: cell data lacks {', '.join(missing)}")
    if sum(k in raw for k in KINDS) != 1:
        raise InputError(f"{path}: cell data needs exactly one of [truth], [dc] or [sequential]")
    if "sequential" in raw:
        _check_sequential(path, raw)
    short = path.stem
    if raw["name"] != prefix() + short:
        raise InputError(f"{path}: name {raw['name']} does not match the file name (expected {prefix() + short})")
    known = {k: raw[k] for k in ("inputs", "outputs", "devices", "truth", "dc", "sequential", "max_sites", "row", "vdd", "exercise", "route", "kit_pins", "kit_same_function") if k in raw}
    return CellData(name=raw["name"], short=short, lab=int(raw["lab"]), family=raw["family"],
                    height=float(raw["height"]), nearest_kit=raw["nearest_kit"], ports=list(raw["ports"]),
                    description=raw["description"], swing=list(raw.get("swing", [])),
                    toml=path, cdl=path.with_suffix(".cdl"), verilog=path.with_suffix(".v"), **known)


def _check_sequential(path: Path, raw: dict) -> None:
    """[sequential] names its kind and, among the cell's inputs and outputs, its pins."""
    seq = raw["sequential"]
    missing = [k for k in SEQ_REQUIRED if k not in seq]
    if missing:
        raise InputError(f"{path}: [sequential] lacks {', '.join(missing)}")
    unknown = sorted(set(seq) - set(SEQ_REQUIRED) - set(SEQ_OPTIONAL))
    if unknown:
        raise InputError(f"{path}: [sequential] has unknown keys {', '.join(unknown)}")
    if seq["kind"] not in SEQ_KINDS:
        raise InputError(f"{path}: [sequential] kind {seq['kind']!r} is not one of {', '.join(SEQ_KINDS)}")
    ins, outs = raw.get("inputs", []), raw.get("outputs", [])
    for k in SEQ_REQUIRED[1:] + SEQ_OPTIONAL:
        if k in seq and seq[k] not in (outs if k == "output" else ins):
            raise InputError(f"{path}: [sequential] {k} = {seq[k]!r} is not one of the cell's {'outputs' if k == 'output' else 'inputs'}")


def load(name: str) -> CellData:
    """The data of one cell, by short name (inv_1) or full name (splab130__inv_1)."""
    path = HERE / f"{short_name(name)}.toml"
    if not path.is_file():
        raise InputError(f"no cell named {name} in {HERE}")
    return _read(path)


def all_cells(lab: int | None = None) -> list[CellData]:
    """Every cell of the library (of one lab if given), ordered by lab then name."""
    cells = [_read(p) for p in sorted(HERE.glob("*.toml"))]
    if lab is not None:
        cells = [c for c in cells if c.lab == lab]
    return sorted(cells, key=lambda c: (c.lab, c.name))


# ------------------------------------------------------------------------------ data consistency
def _expected_rows(c: CellData) -> list[tuple[dict[str, int], dict[str, int]]]:
    """(input bits, output bits) per row: the [truth] table, or for a tie its [dc] rails."""
    if c.truth:
        cols = c.truth["columns"]
        return [({k: r[cols.index(k)] for k in c.inputs}, {k: r[cols.index(k)] for k in c.outputs})
                for r in c.truth["rows"]]
    outs = {k: (1 if v == "VPWR" else 0) for k, v in (c.dc or {}).items() if k in c.outputs}
    return [({}, outs)] if outs else []


# yosys's last line of a script that ran to its end, and the line each `eval` pass prints
YOSYS_DONE = "End of script."
EVAL_PASS = re.compile(r"^\d+\. Executing EVAL pass", re.M)
EVAL_RESULT = re.compile(r"^Eval result: \\?(\S+) = (\d+)'([01xz]+)\.$", re.M)


@reads_output("yosys's eval results ('Eval result: \\Y = 1'0.' after each EVAL pass, then 'End of script.')")
def eval_results(out: str, outputs: list[str], what: str) -> list[str]:
    """The value ('0', '1', 'x' or 'z') yosys gave each evaluated output, in order. ToolError unless
    yosys finished its script and every EVAL pass printed one readable result for the output asked."""
    need_marker(out, YOSYS_DONE, "yosys")
    passes = EVAL_PASS.findall(out)
    got = EVAL_RESULT.findall(out)
    if len(passes) != len(outputs) or len(got) != len(outputs):
        raise ToolError(f"yosys ran {len(passes)} EVAL passes with {len(got)} readable results for the "
                        f"{len(outputs)} evaluations of {what}")
    for (name, width, bits), want in zip(got, outputs):
        if name != want or int(width) != len(bits) or len(bits) != 1:
            raise ToolError(f"yosys gave {name} = {width}'{bits} where one bit of {want} was asked ({what})")
    return [bits for _, _, bits in got]


def verilog_mismatches(c: CellData, timeout: float = 60.0) -> list[str]:
    """Rows where the Verilog model disagrees with the cell data, evaluated by yosys (one run); an x
    or z where the data gives 0 or 1 is a disagreement."""
    rows = _expected_rows(c)
    cmds = [f"read_verilog {c.verilog}", f"hierarchy -top {c.name}"]
    order = []
    for ins, outs in rows:
        sets = " ".join(f"-set {k} {v}" for k, v in ins.items())
        for pin, want in outs.items():
            if isinstance(want, str) and want.lower() == "x":
                continue        # not judged (a switch's open state): the model may give z
            cmds.append(f"eval {sets} -show {pin}")
            order.append((ins, pin, want))
    said = run(["yosys", "-p", "; ".join(cmds)], None, timeout)
    got = eval_results(said, [o for _, o, _ in order], c.verilog.name)
    return [f"{c.name}: {ins} -> {o} = {g} in the Verilog model, {want} in the data"
            for (ins, o, want), g in zip(order, got) if g != str(int(want))]


def port_mismatches(c: CellData) -> list[str]:
    """Disagreements between the TOML's ports and the CDL's .subckt line."""
    try:
        text = c.cdl.read_text()
    except OSError as e:
        return [f"{c.cdl}: unreadable ({e.strerror or e})"]
    m = re.search(rf"^\.subckt\s+{re.escape(c.name)}\s+(.*)$", text, re.I | re.M)
    if not m:
        return [f"{c.cdl}: no .subckt {c.name}"]
    bad = []
    if m.group(1).split() != c.ports:
        bad.append(f"{c.cdl.name}: ports {m.group(1).split()} differ from the data's {c.ports}")
    for p in c.inputs + c.outputs:
        if p not in c.ports:
            bad.append(f"{c.toml.name}: {p} is not a port")
    if c.truth and c.truth["columns"] != c.inputs + c.outputs:
        bad.append(f"{c.toml.name}: truth columns {c.truth['columns']} are not inputs + outputs")
    return bad
