"""Small transistor-level sequential cells for the sequence check and its damaged twins.

These stand in for the library's flops where their layouts are not built: a transmission-gate
master-slave flop (optionally with an active-low reset and a data enable) and a TG latch, written
as the Magic extraction writes devices (X lines on sky130_fd_pr__nfet_01v8 /
sky130_fd_pr__pfet_01v8_hvt, w and l in um), with a behavioural Verilog model and the cell data
the check reads. Every file is written at test time.

Damages (each one defect a layout can have):
  swapped  the slave's clock phases exchanged: master and slave transparent on the same phase
  open_fb  the slave's feedback gate left out: the slave node floats while it should hold
  reset_master_only  RESET_B clears the master but not the slave's feedback
  slow_master  the master's clock pair reaches its gates through a resistive line (a clock run
               in poly or a long li1 wire: R and C that do not speed up with the devices): the
               master closes late after the capturing edge; how late depends on the corner
               (each gate turns off where the RC ramp crosses its threshold, later at ff's low
               thresholds and high VDD, while the data path gets faster), so a D change just
               after the edge races in at ff only (SLOW_MASTER: the line's R and C)
"""
from __future__ import annotations

from pathlib import Path

N, P = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"
WN, WP = 0.42, 0.42
SLOW_MASTER = {"r": 30e3, "c": 20e-15}      # ohm, F of the slow_master twin's clock line

# kit pin orders (sky130_fd_sc_hd)
PORTS = {
    "dfxtp": ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"],
    "dfrtp": ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"],
    "edfxtp": ["CLK", "D", "DE", "VGND", "VNB", "VPB", "VPWR", "Q"],
    "dlxtp": ["D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q"],
}
SEQ = {
    "dfxtp": {"kind": "flop", "clock": "CLK", "data": "D", "output": "Q"},
    "dfrtp": {"kind": "flop", "clock": "CLK", "data": "D", "output": "Q", "reset_b": "RESET_B"},
    "edfxtp": {"kind": "flop", "clock": "CLK", "data": "D", "output": "Q", "enable": "DE"},
    "dlxtp": {"kind": "latch", "clock": "GATE", "data": "D", "output": "Q"},
}
MODELS = {
    "dfxtp": "always @(posedge CLK) Q <= D;",
    "dfrtp": "always @(posedge CLK or negedge RESET_B) if (!RESET_B) Q <= 1'b0; else Q <= D;",
    "edfxtp": "always @(posedge CLK) if (DE) Q <= D;",
    "dlxtp": "always @(*) if (GATE) Q = D;",
}


class _Net:
    def __init__(self):
        self.lines: list[str] = []

    def fet(self, kind, d, g, s, w=None):
        body, model = ("VNB", N) if kind == "n" else ("VPB", P)
        w = w or (WN if kind == "n" else WP)
        self.lines.append(f"X{len(self.lines)} {d} {g} {s} {body} {model} w={w} l=0.15")

    def inv(self, out, a, w=1.0):
        self.fet("n", out, a, "VGND", WN * w)
        self.fet("p", out, a, "VPWR", WP * w * 1.5)

    def nand(self, out, a, b):
        self.fet("n", out, a, "mid_" + out)
        self.fet("n", "mid_" + out, b, "VGND")
        self.fet("p", out, a, "VPWR")
        self.fet("p", out, b, "VPWR")

    def tg(self, a, b, ngate, pgate):
        self.fet("n", a, ngate, b)
        self.fet("p", a, pgate, b)


def netlist(cell: str, damage: str | None = None) -> str:
    """The .subckt of one stand-in cell (cell: dfxtp, dfrtp, edfxtp or dlxtp)."""
    s, n = SEQ[cell], _Net()
    clk = s["clock"]
    n.inv("ckn", clk)                  # clock inverters inside the cell
    n.inv("ckp", "ckn")
    reset = s.get("reset_b")
    d_in = "D"
    if s.get("enable"):                # D or Q into the master, steered by DE
        n.inv("den", "DE")
        n.tg("D", "dm", "DE", "den")
        n.tg("Q", "dm", "den", "DE")
        d_in = "dm"
    if s["kind"] == "latch":
        # transparent while GATE = 1: D -> l1 on GATE high, l1 held by l2 -> lfb on GATE low
        n.tg(d_in, "l1", "ckp", "ckn")
        n.inv("l2", "l1")
        n.inv("lfb", "l2")
        if damage != "open_fb":
            n.tg("lfb", "l1", "ckn", "ckp")
        n.inv("Q", "l2")
        return _wrap(cell, n)
    # master: transparent while CLK = 0, holds while CLK = 1
    mn, mp = "ckn", "ckp"
    if damage == "slow_master":
        mn, mp = "ckn_m", "ckp_m"
        for src, dst in (("ckn", mn), ("ckp", mp)):
            n.lines.append(f"R{len(n.lines)} {src} {dst} {SLOW_MASTER['r']:g}")
            n.lines.append(f"C{len(n.lines)} {dst} VGND {SLOW_MASTER['c']:g}")
    n.tg(d_in, "m1", mn, mp)
    if reset:
        n.nand("m2", "m1", reset)      # reset forces m2 = 1 (Q = 0)
    else:
        n.inv("m2", "m1")
    n.inv("mfb", "m2")
    n.tg("mfb", "m1", mp, mn)
    # slave: transparent while CLK = 1 (the swapped twin: while CLK = 0, as the master)
    on_n, on_p = ("ckn", "ckp") if damage == "swapped" else ("ckp", "ckn")
    n.tg("m2", "s1", on_n, on_p)
    n.inv("s2", "s1")
    if damage == "open_fb":
        pass                           # the loop opened: nothing drives sfb
    elif reset and damage != "reset_master_only":
        n.nand("sfb", "s2", reset)     # reset forces s1 = 1 while the slave holds
    else:
        n.inv("sfb", "s2")
    n.tg("sfb", "s1", on_p, on_n)
    n.inv("Q", "s1", w=1.5)
    return _wrap(cell, n)


def _wrap(cell: str, n: _Net) -> str:
    name = f"seq_{cell}"
    return "\n".join([f"* stand-in {cell} for the sequence check (tests/cases/seq_netlists.py)",
                      f".subckt {name} {' '.join(PORTS[cell])}"] + n.lines + [".ends", ""])


def verilog(cell: str) -> str:
    name = f"seq_{cell}"
    ins = [p for p in PORTS[cell] if p not in ("Q", "VGND", "VNB", "VPB", "VPWR")]
    return "\n".join([
        "`timescale 1ns / 1ps",
        f"module {name} (Q, {', '.join(ins)}",
        "`ifdef USE_POWER_PINS", "    , VGND, VNB, VPB, VPWR", "`endif", ");",
        "    output reg Q;", f"    input {', '.join(ins)};",
        "`ifdef USE_POWER_PINS", "    inout VGND, VNB, VPB, VPWR;", "`endif",
        f"    {MODELS[cell]}", "endmodule", ""])


def make(cell: str, where: Path, damage: str | None = None) -> dict:
    """Write the netlist and model; return {netlist, cell, data} for check_sim."""
    where.mkdir(parents=True, exist_ok=True)
    tag = f"{cell}_{damage}" if damage else cell
    net = where / f"{tag}.spice"
    net.write_text(netlist(cell, damage))
    v = where / f"{cell}.v"
    v.write_text(verilog(cell))
    ports = PORTS[cell]
    data = {"name": f"seq_{cell}", "ports": ports, "outputs": ["Q"],
            "inputs": [p for p in ports if p not in ("Q", "VGND", "VNB", "VPB", "VPWR")],
            "sequential": dict(SEQ[cell]), "verilog": str(v)}
    return {"netlist": net, "cell": f"seq_{cell}", "data": data}
