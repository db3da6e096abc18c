"""Damage helpers shared by the block tests: they edit a routed DEF, a merged GDS, a LEF or a Liberty
as a test's damaged twin needs, and nothing else."""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as kdb


def add_sliver(src: Path, dst: Path, top: str = "splab130_block") -> None:
    """A met1 square far smaller than met1's minimum width, in the routed block's empty corner."""
    ly = kdb.Layout()
    ly.read(str(src))
    ly.cell(top).shapes(ly.layer(68, 20)).insert(kdb.Box(500, 500, 560, 560))
    ly.write(str(dst))


def remove_routing(def_text: str, net: str) -> str:
    """Drop every routed segment of one net from the DEF's NETS section."""
    out, in_net = [], False
    for line in def_text.splitlines():
        s = line.strip()
        if s.startswith("- "):
            in_net = s.split()[1] == net
        if in_net and re.match(r"\+ ROUTED|NEW ", s):
            out.append(line.split("+ ROUTED")[0] if "+ ROUTED" in line else "")
            if s.endswith(";"):
                out.append("    ;")
            continue
        out.append(line)
    return "\n".join(out) + "\n"


def _blocks(text: str, opener: re.Pattern):
    """(start, end) of each brace block whose header matches opener."""
    for m in opener.finditer(text):
        depth, i = 0, text.index("{", m.start())
        for j in range(i, len(text)):
            depth += {"{": 1, "}": -1}.get(text[j], 0)
            if depth == 0:
                yield m.start(), j + 1
                break


def scale_setup(lib_text: str, cells: set[str], factor: float, kind: str = "setup_rising",
                add: float = 0.0) -> tuple[str, int]:
    """Scale (and shift by add, ns) the constraint tables of one timing_type (setup_rising, or
    hold_rising) of the given cells; returns the text and how many timing groups changed."""
    out, last, n = [], 0, 0
    for cs, ce in _blocks(lib_text, re.compile(r'^\s*cell\s*\(\s*"?([\w$]+)"?\s*\)', re.M)):
        name = re.match(r'\s*cell\s*\(\s*"?([\w$]+)', lib_text[cs:ce]).group(1)
        if name not in cells:
            continue
        cell = lib_text[cs:ce]
        parts, clast = [], 0
        for ts, te in _blocks(cell, re.compile(r"^\s*timing\s*\(\s*\)", re.M)):
            group = cell[ts:te]
            if kind not in group:
                continue
            group = re.sub(r'values\s*\((.*?)\)', lambda m: "values(" + re.sub(
                r"-?\d+\.?\d*(?:[eE]-?\d+)?", lambda v: f"{float(v.group(0)) * factor + add:.6g}", m.group(1)) + ")",
                group, flags=re.S)
            parts += [cell[clast:ts], group]
            clast = te
            n += 1
        parts.append(cell[clast:])
        out += [lib_text[last:cs], "".join(parts)]
        last = ce
    out.append(lib_text[last:])
    return "".join(out), n


def move_input_pins(lef_text: str, cells: set[str], dx: float) -> tuple[str, int]:
    """Shift every RECT of the input pins of the given MACROs by dx um (towards the cell's inside
    when dx would cross its edge); returns the text and how many pins moved."""
    out, last, n = [], 0, 0
    for m in re.finditer(r"^MACRO (\S+)\n(.*?)^END \1", lef_text, re.M | re.S):
        if m.group(1) not in cells:
            continue
        body = m.group(0)
        width = float(re.search(r"SIZE ([\d.]+) BY", body).group(1))

        def shift_pin(p: re.Match) -> str:
            nonlocal n
            if "DIRECTION INPUT" not in p.group(0):
                return p.group(0)
            n += 1

            def shift_rect(r: re.Match) -> str:
                x1, y1, x2, y2 = map(float, r.groups())
                d = dx if x2 + dx <= width else -dx
                return f"RECT {x1 + d:.3f} {y1:.3f} {x2 + d:.3f} {y2:.3f}"
            return re.sub(r"RECT\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)", shift_rect, p.group(0))
        body = re.sub(r"^\s*PIN (\S+)\n.*?^\s*END \1", shift_pin, body, flags=re.M | re.S)
        out += [lef_text[last:m.start()], body]
        last = m.end()
    out.append(lef_text[last:])
    return "".join(out), n


# What a flow log must not hold now that placement is timing driven and repair_timing buffers: the
# old fallback's mark, the resizer's "cannot reproduce solution", a crash.
LOG_FAULTS = ("REPAIR_TIMING_FALLBACK", "RSZ-0501", "Segmentation fault", "SIGSEGV", "Signal 11",
              "core dumped")


def log_faults(logs) -> list[str]:
    """Lines of a flow's logs (a folder of *.log) naming a fault of LOG_FAULTS."""
    return [f"{p.name}: {line.strip()}" for p in sorted(logs.glob("*.log"))
            for line in p.read_text(errors="replace").splitlines() if any(f in line for f in LOG_FAULTS)]


def assert_timing_driven(logs) -> None:
    """Global placement ran its timing-driven iterations (OpenROAD: "Timing-driven iteration")."""
    text = (logs / "global_place.log").read_text(errors="replace")
    assert "Timing-driven iteration" in text, "global placement was not timing driven"


def def_wire_length(def_text: str) -> float:
    """Routed wire length (um) of a DEF's signal nets, summed segment by segment from its ROUTED /
    NEW paths (a point's * repeats the previous coordinate; vias and RECT patches add no length):
    a count of the routed result independent of the router's own total."""
    units = float(re.search(r"UNITS DISTANCE MICRONS (\d+)", def_text).group(1))
    nets = def_text[def_text.index("\nNETS "): def_text.index("END NETS")]
    total = 0.0
    for path in re.findall(r"(?:ROUTED|NEW)\s+\S+\s+((?:\(\s*[\d*]+\s+[\d*]+(?:\s+\d+)?\s*\)\s*)+)", nets):
        pts, prev = [], None
        for x, y in re.findall(r"\(\s*([\d*]+)\s+([\d*]+)", path):
            px = prev[0] if x == "*" else float(x)
            py = prev[1] if y == "*" else float(y)
            prev = (px, py)
            pts.append(prev)
        total += sum(abs(b[0] - a[0]) + abs(b[1] - a[1]) for a, b in zip(pts, pts[1:]))
    return total / units
