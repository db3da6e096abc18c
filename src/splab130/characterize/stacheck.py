"""Do the STA and synthesis tools accept our views? OpenSTA reads each Liberty and times a path
through every timed cell; Yosys reads the Liberty and both Verilog views and maps logic onto the
library. Each returns the tool's complaints (warnings, errors, missing paths), empty when clean."""
from __future__ import annotations

import re
from pathlib import Path

import jinja2

from ..errors import ToolError
from ..verify import tools
from . import engine, libparse

_env = jinja2.Environment(loader=jinja2.PackageLoader("splab130.characterize", "templates"),
                          undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                          trim_blocks=True, lstrip_blocks=True)
TIMEOUT = 60


def instance_netlist(lib: libparse.Group, top: str = "top") -> tuple[str, list[tuple[str, str]], list[str]]:
    """A Verilog netlist with one instance of every cell that has an output pin, each input on a
    primary input and each output on a primary output; (instance, output) for the timed ones;
    and the primary inputs on a clock pin (clock : "true", a flop's or latch's)."""
    ports, body, through, clocks = [], [], [], []
    for k, cell in enumerate(lib.find("cell")):
        conns = []
        for pin in cell.find("pin"):
            net = f"u{k}_{pin.name}"
            ports.append((pin.attrs.get("direction"), net))
            if pin.attrs.get("clock") == "true":
                clocks.append(net)
            conns.append(f".{pin.name}({net})")
            if pin.attrs.get("direction") == "output" and pin.find("timing"):
                through.append((f"u{k}", pin.name))
        if any(d == "output" for d in (p.attrs.get("direction") for p in cell.find("pin"))):
            body.append(f"  {cell.name} u{k} ({', '.join(conns)});")
        else:
            ports = [p for p in ports if not p[1].startswith(f"u{k}_")]
    decl = [f"  {d} {n};" for d, n in ports]
    head = f"module {top} ({', '.join(n for _, n in ports)});"
    clocks = [c for c in clocks if any(n == c for _, n in ports)]
    return "\n".join([head] + decl + body + ["endmodule"]) + "\n", through, clocks


def sta_paths(lib_path: Path, workdir: Path) -> tuple[list[str], str]:
    lib = libparse.read_library(lib_path)
    workdir.mkdir(parents=True, exist_ok=True)
    text, through, clocks = instance_netlist(lib)
    (workdir / "top.v").write_text(text)
    ds = engine.CONFIG["datasheet"]
    inputs = [n for n in re.findall(r"^\s*input (\S+);", text, re.M) if n not in clocks]
    script = _env.get_template("sta_paths.tcl.j2").render(
        lib=Path(lib_path).resolve(), netlist=(workdir / "top.v").resolve(), top="top",
        slew=ds["slew_ns"], load=ds["load_pf"], through=through, clocks=clocks, inputs=inputs)
    (workdir / "sta.tcl").write_text(script)
    try:
        failed, out = [], tools.run(["sta", "-no_init", "-exit", "sta.tcl"], workdir, TIMEOUT, log=workdir / "sta.log")
    except ToolError as e:
        failed, out = exit_problem(e)
    return failed + path_problems(out, through), out


def exit_problem(e: ToolError) -> tuple[list[str], str]:
    """([the runner's failure], the tool's output) of a run that failed. sta and yosys exit 1 at the
    first Error or ERROR of their script (a Liberty it cannot read, a proof that fails): that line
    is the check's finding, reported among its problems with the exit; a tool not on PATH or out
    of time printed nothing to judge and stays an error."""
    if getattr(e, "output", None) is None:
        raise e
    return [str(e).split("; its last lines:")[0]], e.output


@tools.reads_output("OpenSTA's paths through every timed cell (sta_paths.tcl.j2: 'SPLAB path' sections, "
                    "'SPLAB done')")
def path_problems(out: str, through: list[tuple[str, str]]) -> list[str]:
    """What is wrong with sta's report: its warnings and errors, an output that stops before
    'SPLAB done', and every timed output with no section of its own, no path through it or no
    slack line (the path's report cut short)."""
    problems = [l.strip() for l in out.splitlines() if re.match(r"\s*(Warning|Error)", l)]
    if "SPLAB done" not in out:
        problems.append("sta stopped before the end (no 'SPLAB done' in sta.log)")
    for inst, pin in through:
        head = f"SPLAB path {inst}/{pin}\n"
        if head not in out:
            problems.append(f"no section 'SPLAB path {inst}/{pin}' in sta.log")
            continue
        section = out.split(head, 1)[1].split("SPLAB ", 1)[0]
        if not re.search(rf"\b{inst}/{pin} \(", section):
            problems.append(f"no path reported through {inst}/{pin}")
        elif not re.search(r"^\s*-?[\d.]+\s+slack \((MET|VIOLATED)\)\s*$", section, re.M):
            problems.append(f"no slack of the path through {inst}/{pin}")
    return problems


def yosys(script: str, workdir: Path) -> tuple[list[str], str]:
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "run.ys").write_text(script)
    try:
        failed, out = [], tools.run(["yosys", "-s", "run.ys"], workdir, TIMEOUT, log=workdir / "yosys.log")
    except ToolError as e:
        failed, out = exit_problem(e)
    return failed + yosys_problems(out, "stat -liberty" in script), out


# Yosys's stat: the count of cells ("14 cells", with -liberty "14 138.883 cells" or "262 2.63E+03
# cells") and with -liberty the chip area the Liberty gives them, which it prints last
STAT_CELLS = re.compile(r"^\s*\d+\s+(?:[\d.]+(?:[eE][+-]?\d+)?\s+)?cells\s*$", re.M)
STAT_AREA = re.compile(r"^\s*Chip area for module '[^']*':\s*[\d.]+\s*$", re.M)
STAT_HEAD = re.compile(r"^[\d.]+ Printing statistics\.\s*$", re.M)


@tools.reads_output("Yosys's log of a script that ends in stat (its cell count, with -liberty its chip "
                    "area; 'End of script')")
def yosys_problems(out: str, liberty: bool) -> list[str]:
    """What is wrong with a Yosys run: its warnings and errors, a log that stops before 'End of
    script', and a stat that printed no cell count (or, with -liberty, no chip area)."""
    problems = [l.strip() for l in out.splitlines() if re.match(r"\s*(Warning|ERROR)", l)]
    if "End of script" not in out:
        problems.append("yosys stopped before the end (no 'End of script' in yosys.log)")
    # the script's own stat is the last one (synth prints one of its own before it)
    heads = list(STAT_HEAD.finditer(out))
    last = out[heads[-1].end():] if heads else ""
    if not heads or not STAT_CELLS.search(last):
        problems.append("yosys's stat printed no cell count (no '<n> cells' line after the last "
                        "'Printing statistics.' in yosys.log)")
    if liberty and not STAT_AREA.search(last):
        problems.append("yosys's stat printed no chip area (no 'Chip area for module' line after the last "
                        "'Printing statistics.' in yosys.log)")
    return problems


def verilog_expr(func: str, names: dict[str, str]) -> str:
    """A Liberty function as a Verilog expression over the given net names."""
    def token(m: re.Match) -> str:
        t = m.group(0)
        return f"1'b{t}" if t in ("0", "1") else names[t]
    return re.sub(r"[A-Za-z_]\w*|\b[01]\b", token, func).replace("!", "~")


def function_design(lib: libparse.Group, top: str = "d") -> str:
    """A behavioural module with one output per function of the library (fresh inputs each), so
    that a mapping onto the library always exists and every function is exercised."""
    ins, outs, assigns = [], [], []
    for k, cell in enumerate(lib.find("cell")):
        if cell.one("ff") is not None or cell.one("latch") is not None:
            continue        # state, not a function of the inputs (mapped by dfflibmap, yosys_map_design)
        for pin in cell.find("pin"):
            func = pin.attrs.get("function")
            if pin.attrs.get("direction") != "output" or not func or func in ("0", "1"):
                continue
            names = {p.name: f"c{k}_{p.name}" for p in cell.find("pin") if p.attrs.get("direction") == "input"}
            ins += [n for n in names.values() if n not in ins]     # a cell's outputs share its inputs
            outs.append(f"c{k}_{pin.name}")
            assigns.append(f"  assign c{k}_{pin.name} = {verilog_expr(func, names)};")
    head = f"module {top} ({', '.join(ins + outs)});"
    decl = [f"  input {n};" for n in ins] + [f"  output {n};" for n in outs]
    return "\n".join([head] + decl + assigns + ["endmodule"]) + "\n"


def yosys_map_and_prove(lib_path: Path, functional_v: Path, workdir: Path) -> tuple[list[str], str]:
    """Synthesize function_design onto the Liberty with ABC, then prove the mapped netlist (cells
    replaced by our functional Verilog models) equal to the behavioural design with SAT."""
    lib = libparse.read_library(lib_path)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "d.v").write_text(function_design(lib))
    L, F = Path(lib_path).resolve(), Path(functional_v).resolve()
    # the flops' and latch's models hold state (a latch model is, rightly, an inferred latch):
    # function_design never uses them, so they leave the combinational proof before proc
    state = [c.name for c in lib.find("cell") if c.one("ff") is not None or c.one("latch") is not None]
    drop = f"delete {' '.join(state)}\n" if state else ""
    script = f"""read_liberty -lib {L}
read_verilog d.v
synth -top d
abc -liberty {L}
opt_clean
stat -liberty {L}
write_verilog -noattr mapped.v
design -reset
read_verilog {F}
{drop}read_verilog mapped.v
rename d gate
read_verilog d.v
rename d gold
proc
flatten
miter -equiv -flatten -make_assert gold gate miter
sat -verify -prove-asserts miter
"""
    return yosys(script, workdir)


RTL_NOTE = re.compile(r"^Warning: Latch inferred for signal ")


def yosys_map_design(lib_path: Path, rtl: Path, top: str, workdir: Path, tie: tuple[str, str, str]) -> tuple[list[str], str, dict[str, int]]:
    """Synthesize an RTL design onto the Liberty alone: flops by dfflibmap, logic by abc, constants
    by the tie cell (cell, high pin, low pin). Returns the complaints, the log and the cell counts
    of the mapped netlist (every instance's type; a type the Liberty lacks, e.g. one of Yosys's own
    $_DFF_ cells left unmapped, shows up as itself)."""
    L, R = Path(lib_path).resolve(), Path(rtl).resolve()
    cell, hi, lo = tie
    script = f"""read_verilog {R}
synth -flatten -top {top}
dfflibmap -liberty {L}
abc -liberty {L}
hilomap -singleton -hicell {cell} {hi} -locell {cell} {lo}
opt_clean -purge
stat -liberty {L}
write_verilog -noattr -noexpr mapped.v
"""
    problems, out = yosys(script, workdir)
    # the RTL's own front-end notes, not the library's: gcd.v's control block assigns do_sub and
    # do_swap in an always @(*) with a default, which proc first reads as a latch and synth then
    # removes (ORFS's own flow prints the same); a latch that survived would show in the counts
    rtl = [p for p in problems if RTL_NOTE.search(p)]
    if rtl:
        problems = [p for p in problems if p not in rtl and not re.match(r"Warnings: \d+ unique", p)]
    counts: dict[str, int] = {}
    mapped = workdir / "mapped.v"
    if mapped.is_file():
        body = re.sub(r"^\s*module .*?;", "", mapped.read_text(), flags=re.S | re.M)
        for m in re.finditer(r"^\s*(\\?\$?[\w$\\]+)\s+(\\?\S+)\s*\(", body, re.M):
            if m.group(1) not in ("module", "assign", "input", "output", "wire", "reg"):
                counts[m.group(1)] = counts.get(m.group(1), 0) + 1
    return problems, out, counts
