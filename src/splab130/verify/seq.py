"""The sequence check of flops and latches: a clocked stimulus on the R+C extraction, judged
against the cell's own Verilog model run on the same stimulus by iverilog.

The cell data's [sequential] table names the pins: kind ("flop": captures on the clock's rising
edge; "latch": transparent while the clock (GATE) is high, captures on its falling edge), clock,
data, output, and optionally enable (Q holds while it is low) and reset_b (active-low,
asynchronous). The stimulus is a list of clock cycles, each a phase before the capturing edge and
a phase after it:
  - D (and the enable) settle `setup` before the capturing edge; every D value is captured after
    each value (1 after 1, 0 after 1, 0 after 0, 1 after 0);
  - D changes to the other value `late` after the capturing edge: it must not be captured, and Q
    must hold it off through the other phase;
  - one cycle stalls each phase for `stall` with D at the value Q does not hold: a storage node
    left floating (a feedback gate open) loses its level;
  - with an enable: enable low with D the other value, holding a 1 and a 0;
  - with a reset: RESET_B pulsed low inside each phase with Q at 1, and once across a capturing
    edge with D = 1.
Q is read `sample_before` each clock edge and each reset release. The expected value at each
instant is what the Verilog model gives there (iverilog, inputs switching at the middle of their
ramps). Before the first capturing edge or reset the model holds no state yet and gives x, which is
not judged; from then on the stimulus defines Q, and an x or z from the model fails the sample.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import InputError, ToolError
from . import models, tools
from .corners import SETUP, corner_of, rail_net

SEQ = SETUP["seq"]
KINDS = ("flop", "latch")


@dataclass
class Stimulus:
    start: dict[str, int]                                   # pin -> level at t = 0
    slew: float                                             # s, 0-100 % ramp of an edge
    # (ramp start s, pin, level, ramp s or None for the usual slew)
    events: list[tuple[float, str, int, float | None]] = field(default_factory=list)
    samples: list[tuple[str, float, str]] = field(default_factory=list)  # (name, s, what it tests)
    stop: float = 0.0
    # s, the first capturing edge or reset: from here on the stimulus defines Q (before it the
    # model may hold x, the flop's state at power-up)
    defined: float = 0.0

    def levels(self, pin: str) -> list[tuple[float, int, float]]:
        """The pin's level changes (time, level, ramp) in time order, repeats dropped."""
        out, cur = [], self.start[pin]
        for t, p, v, r in sorted((e for e in self.events if e[1] == pin), key=lambda e: e[0]):
            if v != cur:
                out.append((t, v, r or self.slew))
                cur = v
        return out


def pins(d: dict) -> dict:
    """The [sequential] table, checked against the cell's ports."""
    s = d.get("sequential")
    if not isinstance(s, dict):
        raise InputError("cell data has no [sequential] table")
    if s.get("kind") not in KINDS:
        raise InputError(f"[sequential] kind = {s.get('kind')!r}: want one of {', '.join(KINDS)}")
    ports = list(d.get("ports") or [])
    for key in ("clock", "data", "output", "enable", "reset_b"):
        if key in ("clock", "data", "output") and not s.get(key):
            raise InputError(f"[sequential] names no {key} pin")
        if s.get(key) and ports and s[key] not in ports:
            raise InputError(f"[sequential] {key} = {s[key]} is not a port of the cell")
    return s


def stimulus(s: dict, cfg: dict = SEQ, slew: float = SETUP["bench"]["slew"]) -> Stimulus:
    """The clocked stimulus for the pins of a [sequential] table (see the module text)."""
    ck, dpin, en, rb = s["clock"], s["data"], s.get("enable"), s.get("reset_b")
    # first phase: before the capturing edge (a flop's clock low, a latch's gate high)
    before = 0 if s["kind"] == "flop" else 1
    half, setup, late, back = cfg["period"] / 2, cfg["setup"], cfg["late"], cfg["sample_before"]
    start = {ck: before, dpin: 0}
    if en:
        start[en] = 1
    if rb:
        start[rb] = 1
    st = Stimulus(start, slew)
    t = half          # a first half cycle with D = 0 before anything happens
    k = 0

    def cycle(dv: int, de: int = 1, first: float = half, second: float = half, reset: str = "", why: str = "",
              ramp: float | None = None):
        nonlocal t, k
        edge, other = t + first, t + first + second
        after = edge + (ramp or slew) + late       # D moves this long after the edge's ramp ends
        st.events.append((edge - setup, dpin, dv, None))
        if en:
            st.events.append((edge - setup, en, de, None))
        if reset == "first":        # inside the phase before the edge, released well before it
            lo, hi = t + first / 8, t + 5 * first / 8
        elif reset == "second":     # inside the phase after the edge, after D has moved
            lo, hi = after + second / 16, edge + 6 * second / 8
        elif reset == "across":     # held low across the capturing edge
            lo, hi = edge - first / 2, edge + second / 4
        if reset:
            st.events += [(lo, rb, 0, None), (hi, rb, 1, None)]
            st.samples.append((f"c{k}_rel", hi - back, f"cycle {k}: RESET_B low in the {reset} phase"))
        st.samples.append((f"c{k}_cap", edge - back, f"cycle {k}: before the capturing edge ({why or f'D = {dv}'})"))
        st.events.append((edge, ck, 1 - before, ramp))
        st.events.append((after, dpin, 1 - dv, None))
        st.samples.append((f"c{k}_hold", other - back, f"cycle {k}: D = {1 - dv} after the edge, not captured"))
        st.events.append((other, ck, before, ramp))
        t, k = other + (ramp or 0.0), k + 1     # a slow edge ends before the next phase counts

    for dv in (1, 1, 0, 0, 1):                 # 1 after 1, 0 after 1, 0 after 0, 1 after 0
        cycle(dv)
    # each phase stalled holding a 1 and holding a 0 (D at the other value throughout)
    cycle(0, first=cfg["stall"], why="after a stalled first phase holding 1")
    cycle(1, first=cfg["stall"], why="after a stalled first phase holding 0")
    cycle(0, second=cfg["stall"], why="after a stalled second phase")
    cycle(1, second=cfg["stall"], why="after a stalled second phase")
    cycle(1)
    # clock edges as slow as the Liberty's max_transition: a slave that closes while the master
    # opens sees the new D for a moment; its feedback must restore the stored level
    slow = half + cfg["slow_clock"]           # each phase longer by the ramp
    cycle(0, first=slow, second=slow, ramp=cfg["slow_clock"], why="slow clock edges")
    cycle(1, first=slow, second=slow, ramp=cfg["slow_clock"], why="slow clock edges")
    cycle(1)
    if en:                                     # Q = 1: enable low with D = 0, then Q = 0 likewise
        cycle(0, de=0, why="enable low, D = 0")
        cycle(0)
        cycle(1, de=0, why="enable low, D = 1")
        cycle(1)
    if rb:                                     # Q = 1 before each pulse
        cycle(1, reset="second")
        cycle(1)
        cycle(1, reset="first")
        cycle(1, reset="across")
        cycle(1)
    st.stop = t
    # the first capturing edge (the clock's move away from `before`) or reset (RESET_B low)
    st.defined = min(e for e, p, v, _ in st.events if (p == ck and v != before) or (p == rb and v == 0))
    return st


def pwl(levels: list[tuple[float, int, float]], v0: int, vdd: float) -> str:
    pts, cur = [(0.0, v0 * vdd)], v0
    for t, v, ramp in levels:
        pts += [(t, cur * vdd), (t + ramp, v * vdd)]
        cur = v
    return " ".join(f"{t:.12g} {v:.4g}" for t, v in pts)


SAMPLE = re.compile(r"^SPLAB (\w+) (\S+)\s*$", re.M)
SEQ_DONE = "SPLAB seq done"       # the testbench's last line: vvp ran it to the end


def expected(verilog: Path, module: str, s: dict, st: Stimulus, workdir: Path,
             timeout: float | None = None) -> dict[str, str]:
    """Q at every sample instant as the Verilog model gives it ('0', '1', 'x' or 'z'), by iverilog.
    Inputs switch at the middle of their analog ramps; times in ps."""
    workdir.mkdir(parents=True, exist_ok=True)
    ps = lambda x: int(round(x * 1e12))             # noqa: E731
    inputs = list(st.start)
    timed = sorted([(ps(t + (r or st.slew) / 2), 0, f"{p} = 1'b{v};") for t, p, v, r in st.events]
                   + [(ps(t), 1, f'$display("SPLAB {n} %b", {s["output"]});') for n, t, _ in st.samples])
    body, now = [], 0
    for at, _, stmt in timed:
        body.append(f"    #{at - now} {stmt}")
        now = at
    conns = ", ".join(f".{p}({p})" for p in inputs + [s["output"]])
    tb = "\n".join(["`timescale 1ps / 1ps", "module splab_seq_tb;",
                    "  reg " + ", ".join(f"{p} = 1'b{st.start[p]}" for p in inputs) + ";",
                    f"  wire {s['output']};", f"  {module} dut ({conns});",
                    "  initial begin"] + body + [f'    $display("{SEQ_DONE}");', "    $finish;", "  end",
                                                 "endmodule", ""])
    (workdir / "seq_tb.v").write_text(tb)
    vvp = workdir / "seq_tb.vvp"
    vvp.unlink(missing_ok=True)           # a model that no longer compiles must not run the last one that did
    tools.run(["iverilog", "-g2012", "-o", vvp.name, "-s", "splab_seq_tb", "seq_tb.v",
               str(Path(verilog).resolve())], workdir, tools.timeout_for("iverilog", timeout),
              log=workdir / "iverilog.log")
    tools.need_output(vvp, "iverilog")
    out = tools.run(["vvp", "-n", vvp.name], workdir, tools.timeout_for("iverilog", timeout),
                    log=workdir / "vvp.log")
    return read_samples(out, [n for n, _, _ in st.samples])


@tools.reads_output("vvp's run of the sequence testbench: 'SPLAB <sample> <0|1|x|z>' lines and 'SPLAB seq done'")
def read_samples(out: str, names: list[str]) -> dict[str, str]:
    """The model's Q at every sample, from vvp's output: a run cut short (no 'SPLAB seq done'), a
    sample line with a value that is no logic level, or a sample without a line is refused."""
    tools.need_marker(out, SEQ_DONE, "vvp")
    got: dict[str, str] = {}
    for name, value in SAMPLE.findall(out):
        got.setdefault(name, value.lower())
    bad = [f"{n} = {got[n]!r}" for n in names if n in got and got[n] not in ("0", "1", "x", "z")]
    if bad:
        raise ToolError(f"vvp: the Verilog model's value is no logic level at {', '.join(bad[:3])}")
    missing = [n for n in names if n not in got]
    if missing:
        raise ToolError(f"vvp: the Verilog model gave no value at {', '.join(missing[:3])}"
                        + (f" and {len(missing) - 3} more" if len(missing) > 3 else ""))
    return {n: got[n] for n in names}


def bench(cell: str, ports: list[str], d: dict, netlist: Path, corner: str) -> tuple[str, Stimulus]:
    s, c = pins(d), corner_of(d, corner)
    st = stimulus(s)
    nets = []
    for p in ports:
        net = rail_net(p) or (p if p in st.start or p == s["output"] else None)
        if net is None:
            raise InputError(f"port {p} of {cell} is neither a rail nor a pin of [sequential]")
        nets.append(net)
    missing = [p for p in list(st.start) + [s["output"]] if p not in ports]
    if missing:
        raise ToolError(f"extraction of {cell} has no port {', '.join(missing)}")
    drives = {p: pwl(st.levels(p), st.start[p], c["vdd"]) for p in st.start}
    samples = [{"name": n, "node": s["output"], "at": f"{t:.12g}"} for n, t, _ in st.samples]
    text = tools.render("truth.sp.j2", kind="truth", cell=cell, corner=corner, vdd=c["vdd"], temp=c["temp"],
                        lib=c["lib"], models=models.lib_for([netlist]), netlist=netlist.resolve(),
                        dut_nets=nets, outputs=[s["output"]], load=SEQ["load"], drives=drives,
                        step=SEQ["step"], max_step=SEQ["max_step"], stop=f"{st.stop:.12g}", samples=samples)
    return text, st


def judge(meas: dict[str, float], want: dict[str, str], st: Stimulus, vdd: float) -> tuple[list[str], int, int]:
    """Problems, samples passed, samples judged. A sample before the stimulus defines Q (st.defined)
    where the model gives x is not judged; after it, an x or z from the model fails the sample."""
    lv = SETUP["levels"]
    bad, judged, wrong = [], 0, 0
    for name, t, why in st.samples:
        w = want[name]
        if w not in ("0", "1"):
            if t >= st.defined:
                bad.append(f"{why}: the Verilog model gives {w} at {t * 1e9:.2f} ns (sample {name}), "
                           "where the stimulus defines Q")
            continue
        judged += 1
        v = meas.get(name.lower())
        if v is None:
            raise ToolError(f"ngspice did not measure {name}")
        if not (v > lv["high"] * vdd if w == "1" else v < lv["low"] * vdd):
            wrong += 1
            bad.append(f"{why}: Q = {v:.3f} V at {t * 1e9:.2f} ns, the model gives {w}")
    if judged == 0:
        raise InputError("the Verilog model never gives a 0 or 1 at the sample instants")
    return bad, judged - wrong, judged
