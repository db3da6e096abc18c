"""The block's sign-off constraints (signoff.toml) as the tools get them, and read back.

`sdc_text` writes a design's SDC from the spec alone; `parse_sdc` reads what an SDC states (the one
the flow wrote, or the one OpenSTA writes back from what it holds); `compare` lists every value that
differs from the spec. `corners` pairs each Liberty corner with its RC corner and `rc_rules` finds
the kit's OpenRCX rules of one. `spef_net_caps` reads the total capacitance of each net of a SPEF,
what tells which RC corner a timer read.
"""
from __future__ import annotations

import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ..errors import InputError, ToolError
from ..kit import pdk_dir
from ..tools import need_output, reads_output

HERE = Path(__file__).parent
SPEC_FILE = HERE / "signoff.toml"
# OpenSTA's write_sdc prints 6 decimals of a value it keeps in single precision (about 1e-7 of
# it): a value read back agrees when within one unit of its last printed decimal
DIGITS = 6
TOL = 10 ** -DIGITS


def spec(path: Path = SPEC_FILE) -> dict:
    return tomllib.loads(path.read_text())


@dataclass(frozen=True)
class Corner:
    name: str       # the Liberty corner (tt, ss, ff)
    rc: str         # the OpenRCX corner it is timed with (nom, max, min)


def corners(s: dict | None = None) -> list[Corner]:
    s = s or spec()
    return [Corner(c["name"], c["rc"]) for c in s["corners"]]


def rc_rules(rc: str, s: dict | None = None) -> Path:
    """The kit's OpenRCX rules of one RC corner."""
    s = s or spec()
    path = pdk_dir() / s["rc"]["rules"].format(rc=rc)
    if not path.is_file():
        raise InputError(f"signoff.toml: no OpenRCX rules for RC corner {rc} ({path})")
    return path


def design_clock(design: str, s: dict | None = None) -> dict:
    s = s or spec()
    c = s.get("designs", {}).get(design)
    if c is None:
        raise InputError(f"signoff.toml states no clock for design {design} "
                         f"(designs: {', '.join(s.get('designs', {}))})")
    return dict(c)


def expected(s: dict, clock: dict) -> dict:
    """What an SDC of this design must state, in parse_sdc's shape."""
    c, p = s["clock"], clock["period"]
    io = p * c["io_pct"]
    return {"period": {clock["name"]: p},
            "uncertainty": {"setup": c["uncertainty_setup"], "hold": c["uncertainty_hold"]},
            "clock_transition": c["source_transition"],
            "input_delay": [io], "output_delay": [io],
            "derate": dict(s["derate"]),
            "limits": dict(s["limits"])}


def sdc_text(s: dict, clock: dict, top: str, source: str) -> str:
    """A design's SDC: the clock, its source edge and uncertainty, IO delays, derates and limits."""
    c, d, lim = s["clock"], s["derate"], s["limits"]
    name, period = clock["name"], clock["period"]
    io = period * c["io_pct"]
    return f"""# {top}: written by splab130 flow from {source} and pnr/signoff.toml; edit those, not this
current_design {top}
create_clock -name {name} -period {period:.6g} [get_ports {{{clock['port']}}}]
set_clock_uncertainty -setup {c['uncertainty_setup']:.6g} [get_clocks {{{name}}}]
set_clock_uncertainty -hold {c['uncertainty_hold']:.6g} [get_clocks {{{name}}}]
set_input_transition {c['source_transition']:.6g} [get_ports {{{clock['port']}}}]
set_input_delay {io:.6g} -clock {name} [all_inputs -no_clocks]
set_output_delay {io:.6g} -clock {name} [all_outputs]
set_timing_derate -early {d['cell_early']:.6g} -cell_delay
set_timing_derate -late {d['cell_late']:.6g} -cell_delay
set_timing_derate -early {d['net_early']:.6g} -net_delay
set_timing_derate -late {d['net_late']:.6g} -net_delay
set_max_transition {lim['max_transition']:.6g} [current_design]
set_max_capacitance {lim['max_capacitance']:.6g} [current_design]
set_max_fanout {lim['max_fanout']:.6g} [current_design]
"""


def _words(line: str) -> list[str]:
    """A Tcl command's words: a bracketed or braced group is one word."""
    words, cur, depth = [], "", 0
    for ch in line:
        if ch in "[{":
            depth += 1
        elif ch in "]}":
            depth -= 1
        if ch.isspace() and depth == 0:
            if cur:
                words.append(cur)
            cur = ""
        else:
            cur += ch
    if cur:
        words.append(cur)
    return words


def _ports(words: str) -> set[str]:
    """The port names of the [get_ports ...] groups in a command's words."""
    return {p for g in re.findall(r"get_ports\s+\{?([^}\]]*)", words) for p in g.split()}


def _commands(text: str):
    """(command, flags, values, line) of each line: flags that take no value are True."""
    takes_value = {"-name", "-period", "-clock", "-early", "-late"}
    for raw in re.sub(r"\\\n", " ", text).splitlines():
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        w = _words(line)
        flags, values, i = {}, [], 1
        while i < len(w):
            if w[i].startswith("-") and not re.match(r"-[\d.]", w[i]):
                if w[i] in takes_value and i + 1 < len(w):
                    flags[w[i]] = w[i + 1]
                    i += 2
                    continue
                flags[w[i]] = True
            else:
                values.append(w[i])
            i += 1
        yield w[0], flags, values, line


def parse_sdc(text: str) -> dict:
    """What an SDC states of the spec's kinds. OpenSTA's write_sdc and the flow's own SDC alike:
    flags in any order, one line a command."""
    got: dict = {"period": {}, "uncertainty": {}, "clock_transition": None, "input_delay": [],
                 "output_delay": [], "derate": {}, "limits": {}}
    clock_ports: set[str] = set()
    for cmd, flags, vals, line in _commands(text):
        try:
            _state(got, clock_ports, cmd, flags, vals)
        except (ValueError, IndexError, KeyError):
            raise InputError(f"SDC: unreadable line '{line[:100]}'") from None
    return got


def _state(got: dict, clock_ports: set[str], cmd: str, flags: dict, vals: list[str]) -> None:
    """What one SDC command states, into got (parse_sdc's shape)."""
    num = lambda: float(vals[0])      # noqa: E731  the command's value, its first plain word
    if cmd == "create_clock":
        got["period"][flags.get("-name", "?")] = float(flags["-period"])
        clock_ports |= _ports(" ".join(vals))
    elif cmd == "set_clock_uncertainty":
        for kind in ("setup", "hold"):
            if f"-{kind}" in flags or not ({"-setup", "-hold"} & set(flags)):
                got["uncertainty"][kind] = num()
    elif cmd == "set_input_transition" and vals[1:] and _ports(vals[1]) & clock_ports:
        got["clock_transition"] = num()
    elif cmd in ("set_input_delay", "set_output_delay"):
        got[cmd[4:]].append(num())
    elif cmd == "set_timing_derate":
        kinds = [k for k in ("cell", "net") if f"-{k}_delay" in flags] or ["cell", "net"]
        for k in kinds:
            for edge in ("early", "late"):
                if f"-{edge}" in flags:
                    v = flags[f"-{edge}"]
                    got["derate"][f"{k}_{edge}"] = float(v if v is not True else vals[0])
    elif cmd in ("set_max_transition", "set_max_capacitance", "set_max_fanout"):
        got["limits"][cmd[4:]] = num()


# OpenSTA's write_sdc writes its sections in one order; the design rules (the limits) come last
WRITE_SDC_LAST = "# Design Rules"


@reads_output("the SDC OpenSTA writes back from what it held (write_sdc; its '# Design Rules' section last)")
def read_back_faults(path: Path, want: dict) -> list[str]:
    """Every value of `want` (expected()) that the SDC OpenSTA wrote back states otherwise or not at
    all. ToolError when the file is missing, empty or stops before its last section; a line lost to
    garbling leaves its value unstated, which is a fault."""
    text = need_output(path, "sta write_sdc", WRITE_SDC_LAST).read_text(errors="replace")
    return compare(want, parse_sdc(text))


def compare(want: dict, got: dict, tol: float = TOL) -> list[str]:
    """Every value of `want` that `got` states otherwise (or not at all), one line each."""
    out = []

    def same(a, b) -> bool:
        return b is not None and abs(a - b) <= tol * max(1.0, abs(a))

    for name, p in want["period"].items():
        if not same(p, got["period"].get(name)):
            out.append(f"clock {name} period {got['period'].get(name)} (spec {p})")
    for kind, v in want["uncertainty"].items():
        if not same(v, got["uncertainty"].get(kind)):
            out.append(f"clock uncertainty {kind} {got['uncertainty'].get(kind)} (spec {v})")
    if not same(want["clock_transition"], got["clock_transition"]):
        out.append(f"clock source transition {got['clock_transition']} (spec {want['clock_transition']})")
    for kind in ("input_delay", "output_delay"):
        v = want[kind][0]
        if not got[kind] or not all(same(v, g) for g in got[kind]):
            out.append(f"{kind} {sorted(set(got[kind]))} (spec {v:g})")
    for group in ("derate", "limits"):
        for k, v in want[group].items():
            if not same(v, got[group].get(k)):
                out.append(f"{group} {k} {got[group].get(k)} (spec {v})")
    d = got["derate"]
    for k in ("cell", "net"):
        if f"{k}_early" in d and f"{k}_late" in d and not d[f"{k}_early"] <= 1.0 <= d[f"{k}_late"]:
            out.append(f"derate {k}: early {d[f'{k}_early']} and late {d[f'{k}_late']} exchanged")
    return out


# a SPEF's *C_UNIT: the multiplier and unit of every capacitance in it, here in pF
C_UNITS = {"PF": 1.0, "FF": 1e-3, "NF": 1e3, "UF": 1e6, "F": 1e12}


@reads_output("a SPEF's total net capacitances (OpenRCX's write_spef: header with *C_UNIT, *NAME_MAP, "
              "*D_NET ... *END blocks)")
def spef_net_caps(path: Path) -> dict[str, float]:
    """Total capacitance (pF) of each net of a SPEF, by the net's name. Refused (ToolError) when the
    file is missing or empty, states no capacitance unit or one not known (a value of unknown unit
    is no capacitance), has no net, a net block cut short or without its *D_NET line, a net whose
    capacitance it cannot read, or a mapped name the *NAME_MAP lacks."""
    text = need_output(path, "OpenRCX write_spef").read_text(errors="replace")
    where = f"SPEF {Path(path).name}"
    if not text.startswith("*SPEF"):
        raise ToolError(f"{where}: no *SPEF header line")
    unit = re.findall(r"^\*C_UNIT\b(.*)$", text, re.M)
    if not unit:
        raise ToolError(f"{where}: no *C_UNIT line: the unit of its capacitances is not stated")
    m = re.fullmatch(r"\s*([\d.]+(?:[eE][+-]?\d+)?)\s+([A-Za-z]+)\s*", unit[0])
    if len(unit) > 1 or not m or m.group(2).upper() not in C_UNITS:
        raise ToolError(f"{where}: unreadable *C_UNIT '{unit[0].strip()}' (known units: {', '.join(C_UNITS)})")
    scale = float(m.group(1)) * C_UNITS[m.group(2).upper()]
    names: dict[str, str] = {}
    caps: dict[str, float] = {}
    section, net = None, None
    for line in text.splitlines():
        w = line.split()
        if not w:
            continue
        if w[0] == "*NAME_MAP":
            section = "map"
        elif w[0] == "*D_NET":
            if net is not None:
                raise ToolError(f"{where}: net {net} has no *END before the next *D_NET")
            if len(w) != 3:
                raise ToolError(f"{where}: unreadable line '{line.strip()[:80]}'")
            try:
                cap = float(w[2])
            except ValueError:
                raise ToolError(f"{where}: unreadable capacitance in '{line.strip()[:80]}'") from None
            if w[1].startswith("*") and w[1] not in names:
                raise ToolError(f"{where}: net {w[1]} is not in its *NAME_MAP")
            net, section = names.get(w[1], w[1]), "net"
            caps[net] = cap * scale
        elif w[0] == "*END":
            if net is None:
                raise ToolError(f"{where}: an *END without its *D_NET line")
            net = None
        elif section == "map" and w[0].startswith("*") and w[0][1:].isdigit():
            if len(w) != 2:
                raise ToolError(f"{where}: unreadable *NAME_MAP line '{line.strip()[:80]}'")
            names[w[0]] = w[1]
        elif section == "map" and w[0].startswith("*") and not w[0][1:].isdigit():
            section = None      # the next header keyword (*PORTS, ...) ends the map
    if net is not None:
        raise ToolError(f"{where} stops inside net {net} (no *END: cut short)")
    if not caps:
        raise ToolError(f"{where}: no *D_NET (no net's capacitance)")
    return caps


def probe_net(spefs: dict[str, Path]) -> str:
    """A net whose capacitance tells the RC corners apart best: of plain-named nets, the one with the
    largest nominal capacitance among those whose corners differ by over 2 % from each other."""
    caps = {rc: spef_net_caps(p) for rc, p in spefs.items()}
    # one routed database, one SPEF per RC corner: the same nets in each, or one was cut short
    every = set.union(*(set(c) for c in caps.values()))
    for rc, c in caps.items():
        if set(c) != every:
            lost = sorted(every - set(c))
            raise ToolError(f"the {rc} SPEF {spefs[rc].name} lacks {len(lost)} nets the other corners' have "
                            f"({', '.join(lost[:3])}): cut short")
    common = every
    plain = [n for n in common if re.fullmatch(r"[\w]+", n)]

    def apart(n: str) -> bool:
        vals = sorted(c[n] for c in caps.values())
        return all(b > a * 1.02 for a, b in zip(vals, vals[1:]))
    good = [n for n in plain if apart(n)]
    if not good:
        raise InputError("no net whose capacitance differs between the RC corners' SPEFs")
    ref = next(iter(caps.values()))
    return max(good, key=lambda n: ref[n])
