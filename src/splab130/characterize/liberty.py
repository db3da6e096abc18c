"""Liberty (NLDM) files from characterization results, and reading them back.

Layout of the file follows the kit's sky130_fd_sc_hd Liberty (same units, thresholds, templates,
pg_pins), so STA tools treat both libraries alike and the datasheet compares like with like.
Per output and related input there is one timing group per sense (the kit writes mux2's S as a
positive and a negative arc); its tables are the worst (largest) over the side-input states of
that sense. Internal power per related input is the mean over all its states.
"""
from __future__ import annotations

import fnmatch
import re
from collections import defaultdict

import numpy as np

from . import libparse, logic
from .engine import CONFIG, Result

FMT = "{:.7g}"


def _num(x: float) -> str:
    return FMT.format(0.0 if abs(x) < 1e-15 else float(x))


def _list(xs) -> str:
    return '"' + ", ".join(_num(x) for x in xs) + '"'


def _table(kind: str, template: str, idx1, idx2, values, ind: str) -> list[str]:
    rows = np.asarray(values)
    lines = [f'{ind}{kind} ("{template}") {{', f"{ind}    index_1({_list(idx1)});"]
    if rows.ndim == 2:
        lines.append(f"{ind}    index_2({_list(idx2)});")
        body = ", \\\n".join(f"{ind}        {_list(r)}" for r in rows)
        lines.append(f"{ind}    values( \\\n{body});")
    else:
        lines.append(f"{ind}    values({_list(rows)});")
    return lines + [f"{ind}}}"]


def header(corner: str) -> list[str]:
    c, lib = CONFIG["corners"][corner], CONFIG["library"]
    v = c["voltage"]
    oc = c["lib_name"].split("__", 1)[1]
    sq = CONFIG["sequential"]
    po = f"{sq['push_out'] * 100:g} %"
    L = [f'library ("{c["lib_name"]}") {{',
         "    /* Combinational cells (characterize/engine.py, characterize.toml [sim]), on the Magic R+C",
         "       extraction. Timing: one group per related pin and sense, without `when`: each table the",
         "       worst over every state of the other inputs. Capacitance: the charge the pin's own source",
         "       delivers over its rising edge (rise_capacitance) and takes back over its falling edge",
         "       (fall_capacitance) over VDD, at the cap point's transition (characterize.toml [sim] cap_point),",
         "       every output at the table's smallest load, the largest over every state of the other inputs",
         "       (the load the driving cell sees at worst). Internal power: the kit's single-output convention",
         "       extended so that energy is conserved. Every output carries the table point's load; the energy",
         "       of an input event is the energy drawn from VPWR over the edge's window, less the leakage of the",
         "       state after the edge times the window, less 1/2 C_load VDD^2 for every output that switched in",
         "       the window (the switching energy a timer books per net toggle); when several outputs switch in",
         "       one event that internal energy is shared equally among them (each output's table gets its",
         "       share), so a power tool summing the outputs' tables counts it once. Each table is the mean over",
         "       the related pin's states. */",
         "    /* Flip-flops and latches (characterize/seqchar.py, characterize.toml [sequential]), on the",
         "       Magic R+C extraction. Clock-to-Q (rising_edge; a latch's GATE opening), the clear arc and a",
         "       latch's D -> Q through the open gate: 7 x 7 tables on the kit cell's own index, as the",
         "       combinational cells. Constraints: 3 x 3 tables (vio_3_3_1: clock transition x the constrained",
         "       pin's), each the smallest time on a grid of the search bracket; a constraint's edge is the",
         "       constrained pin's own move (rise_constraint: it rises). Setup, hold and recovery: the edge",
         f"       takes the value: Q reaches it while the clock-to-Q delay grows by at most {po} over its value",
         "       with the input settled long before, and ends there. A latch's setup: the same push-out of its",
         f"       D-to-Q delay (gate open, D at the same transition), timed from D; its hold: Q strays at most {po}",
         "       of the supply from its value after the gate closes. Removal: the edge captures nothing (Q never",
         "       crosses 50 %). The enable (DE): rising before the edge must let D be taken (the push-out), falling",
         f"       before it must keep Q (Q strays at most {po} of the supply); after the edge, rising must keep Q,",
         "       falling must let D be taken; each table the worse of D = 1 and D = 0. min_pulse_width: the",
         "       narrowest pulse between 50 % points (below zero: one that never reaches 50 %) after which Q",
         "       reaches its value within the same push-out (the reset's low pulse: of its clear delay), and at",
         "       least one full 0-100 % ramp of its transition (a narrower pulse is a triangle that never",
         "       reaches the rail, which no edge a timer propagates makes); a latch has a high width only",
         "       (closed for a moment, it loses nothing). Capacitance: the charge the pin's",
         "       own source gives over its rising edge (rise) and takes back over its falling edge (fall) over",
         "       VDD, at the cap point's transition (characterize.toml [sim] cap_point), Q at the smallest",
         "       table load, the largest over the states of the other inputs (clock low and high, reset off,",
         "       enable on and off) and the stored value. Internal power: energy drawn from VPWR over the",
         "       edge's window, less the leakage of the state after the edge times the window, less 1/2",
         "       C_load VDD^2 when Q switched; an input's (power_inputs_1) with Q still, the mean over its",
         "       states (the clock with D = Q; D with the clock still, a latch's gate closed; the reset with",
         "       Q = 0; the enable with D = !Q), Q's (power_outputs_1) per related pin with Q switching.",
         "       Leakage: DC operating points at rest, one per state the cell holds (`when` over the inputs",
         "       and Q), the stored value selected by nodesets; cell_leakage_power their mean. */",
         '    technology("cmos");', '    delay_model : "table_lookup";',
         '    time_unit : "1ns";', '    voltage_unit : "1V";', '    current_unit : "1mA";',
         '    leakage_power_unit : "1nW";', '    pulling_resistance_unit : "1kohm";',
         '    capacitive_load_unit(1.0, "pf");',
         f'    default_operating_conditions : "{oc}";',
         f'    operating_conditions ("{oc}") {{',
         f"        voltage : {_num(v)};", "        process : 1.0;",
         f"        temperature : {_num(c['temperature'])};", '        tree_type : "balanced_tree";', "    }",
         f"    nom_voltage : {_num(v)};", "    nom_process : 1.0;",
         f"    nom_temperature : {_num(c['temperature'])};",
         f"    default_max_transition : {_num(lib['input_max_transition'])};",
         "    default_cell_leakage_power : 0.0;", "    default_fanout_load : 1.0;",
         "    default_inout_pin_cap : 0.0;", "    default_input_pin_cap : 0.0;",
         "    default_output_pin_cap : 0.0;", "    default_leakage_power_density : 0.0;"]
    for edge in ("rise", "fall"):
        L += [f"    input_threshold_pct_{edge} : {_num(lib['delay_threshold_pct'])};",
              f"    output_threshold_pct_{edge} : {_num(lib['delay_threshold_pct'])};",
              f"    slew_lower_threshold_pct_{edge} : {_num(lib['slew_lower_pct'])};",
              f"    slew_upper_threshold_pct_{edge} : {_num(lib['slew_upper_pct'])};"]
    L += ["    slew_derate_from_library : 1.0;",
          '    voltage_map("VPWR", %s);' % _num(v), '    voltage_map("VGND", 0.0);',
          '    voltage_map("VPB", %s);' % _num(v), '    voltage_map("VNB", 0.0);',
          '    lu_table_template ("del_1_7_7") {', '        variable_1 : "input_net_transition";',
          '        variable_2 : "total_output_net_capacitance";',
          '        index_1("1, 2, 3, 4, 5, 6, 7");', '        index_2("1, 2, 3, 4, 5, 6, 7");', "    }",
          '    lu_table_template ("vio_3_3_1") {', '        variable_1 : "related_pin_transition";',
          '        variable_2 : "constrained_pin_transition";',
          '        index_1("1, 2, 3");', '        index_2("1, 2, 3");', "    }",
          '    lu_table_template ("constraint_3_0_1") {', '        variable_1 : "related_pin_transition";',
          '        index_1("1, 2, 3");', "    }",
          '    power_lut_template ("power_inputs_1") {', '        variable_1 : "input_transition_time";',
          '        index_1("1, 2, 3, 4, 5, 6, 7");', "    }",
          '    power_lut_template ("power_outputs_1") {', '        variable_1 : "input_transition_time";',
          '        variable_2 : "total_output_net_capacitance";',
          '        index_1("1, 2, 3, 4, 5, 6, 7");', '        index_2("1, 2, 3, 4, 5, 6, 7");', "    }"]
    return L


PG = {"VPWR": ("primary_power", "VPB"), "VGND": ("primary_ground", "VNB"),
      "VPB": ("nwell", None), "VNB": ("pwell", None)}


def _pg_pins(cell) -> list[str]:
    L = []
    for p in sorted(p for p in cell.ports if p in PG):
        kind, bias = PG[p]
        L += [f'        pg_pin ("{p}") {{', f'            pg_type : "{kind}";']
        L.append(f'            related_bias_pin : "{bias}";' if bias
                 else '            physical_connection : "device_layer";')
        L += [f'            voltage_name : "{p}";', "        }"]
    return L


def _groups(res: Result, out: str) -> dict[tuple[str, str], list[dict]]:
    g: dict[tuple[str, str], list[dict]] = defaultdict(list)
    for a in res.arcs:
        if a["out"] == out:
            g[(a["pin"], a["sense"])].append(a)
    return g


def worst(arcs: list[dict], key: str) -> np.ndarray:
    return np.max([np.asarray(a[key]) for a in arcs], axis=0)


def _output_pin(cell, res: Result, out: str) -> list[str]:
    i1, i2 = res.index_1, res.index_2
    L = [f'        pin ("{out}") {{', '            direction : "output";',
         f'            function : "{logic.function(cell, out)}";',
         '            related_ground_pin : "VGND";', '            related_power_pin : "VPWR";']
    groups = _groups(res, out)
    if groups:
        L.append(f"            max_capacitance : {_num(i2[-1])};")
        by_pin: dict[str, list[dict]] = defaultdict(list)
        for (pin, _), arcs in groups.items():
            by_pin[pin] += arcs
        for pin in sorted(by_pin):
            L += ["            internal_power () {", f'                related_pin : "{pin}";']
            for edge in ("rise", "fall"):
                mean = np.mean([a[f"{edge}_energy"] for a in by_pin[pin]], axis=0)
                L += _table(f"{edge}_power", "power_outputs_1", i1, i2, mean, " " * 16)
            L.append("            }")
        for (pin, sense) in sorted(groups):
            arcs = groups[(pin, sense)]
            L += ["            timing () {", f'                related_pin : "{pin}";',
                  f'                timing_sense : "{sense}";', '                timing_type : "combinational";']
            for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                L += _table(key, "del_1_7_7", i1, i2, worst(arcs, key), " " * 16)
            L.append("            }")
    return L + ["        }"]


def footprint(cell) -> str:
    """The kit's cell_footprint: the cell name without its drive suffix (inv_1, inv_2 -> inv)."""
    return re.sub(r"_\d+$", "", cell.name)


def flow_attributes(cell) -> list[str]:
    """cell_footprint, and the [attributes] of characterize.toml that name this cell."""
    L = [f'        cell_footprint : "{footprint(cell)}";']
    for attr, patterns in CONFIG["attributes"].items():
        if any(fnmatch.fnmatchcase(cell.short, p) for p in patterns):
            L.append(f'        {attr} : "true";')
    return L


def cell_group(cell, res: Result, area: float) -> list[str]:
    if getattr(cell, "sequential", None):
        return seq_cell_group(cell, res, area)
    leak = res.leakage
    L = [f'    cell ("{cell.name}") {{', f"        area : {_num(area)};"] + flow_attributes(cell) + [
         f"        cell_leakage_power : {_num(np.mean([l['nW'] for l in leak]) if leak else 0.0)};"]
    for lk in leak:
        if lk["when"] and lk["when"] != "static":
            L += ["        leakage_power () {", f'            when : "{lk["when"]}";',
                  f"            value : {_num(lk['nW'])};", "        }"]
    L += _pg_pins(cell)
    for pin in sorted(cell.inputs):
        cap = res.input_cap.get(pin, {"rise": 0.0, "fall": 0.0})
        L += [f'        pin ("{pin}") {{', '            direction : "input";',
              f"            capacitance : {_num((cap['rise'] + cap['fall']) / 2)};",
              f"            rise_capacitance : {_num(cap['rise'])};",
              f"            fall_capacitance : {_num(cap['fall'])};",
              f"            max_transition : {_num(CONFIG['library']['input_max_transition'])};",
              '            related_ground_pin : "VGND";', '            related_power_pin : "VPWR";', "        }"]
    for out in sorted(cell.outputs):
        L += _output_pin(cell, res, out)
    return L + ["    }"]


# ---------------------------------------------------------------- flops and latches
# timing_type of each constraint kind (seqchar.searches), for a flop (rising) and a latch (falling)
CONSTRAINT_TYPES = {"setup": "setup_{e}", "hold": "hold_{e}", "recovery": "recovery_{e}",
                    "removal": "removal_{e}", "mpw": "min_pulse_width"}
# which table each search edge fills: a pulse's high width is the rise constraint, its low the fall
EDGE_TABLE = {"rise": "rise_constraint", "fall": "fall_constraint", "high": "rise_constraint",
              "low": "fall_constraint"}
DELAYS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def state_group(cell) -> list[str]:
    """The ff / latch group, as the kit writes them."""
    s = cell.sequential
    if s["kind"] == "latch":
        L = ['        latch ("IQ","IQ_N") {', f'            data_in : "{s["data"]}";',
             f'            enable : "{s["clock"]}";']
    else:
        nxt = s["data"] if not s.get("enable") else f'({s["data"]}&{s["enable"]}) | (IQ&!{s["enable"]})'
        L = ['        ff ("IQ","IQ_N") {']
        if s.get("reset_b"):
            L.append(f'            clear : "!{s["reset_b"]}";')
        L += [f'            clocked_on : "{s["clock"]}";', f'            next_state : "{nxt}";']
    if s["kind"] == "latch" and s.get("reset_b"):
        L.append(f'            clear : "!{s["reset_b"]}";')
    return L + ["        }"]


def _constraint_groups(cell, res: Result, pin: str) -> list[str]:
    """A pin's constraints: setup/hold/recovery/removal as vio_3_3_1 (related pin's transition x
    the constrained pin's), min_pulse_width as constraint_3_0_1 over the pulsed pin's transition."""
    s, L = cell.sequential, []
    edge = "falling" if s["kind"] == "latch" else "rising"
    i1, i2 = res.seq["index"], res.seq["index_2"]
    for c in res.seq["constraints"]:
        if c["pin"] != pin:
            continue
        L += ["            timing () {", f'                related_pin : "{c["related"]}";']
        if c["kind"] == "mpw":
            L.append(f'                related_output_pin : "{s["output"]}";')
        L.append(f'                timing_type : "{CONSTRAINT_TYPES[c["kind"]].format(e=edge)}";')
        for e in ("rise", "fall", "high", "low"):
            if e in c:
                if c["kind"] == "mpw":
                    L += _table(EDGE_TABLE[e], "constraint_3_0_1", i1, None, c[e], " " * 16)
                else:
                    L += _table(EDGE_TABLE[e], "vio_3_3_1", i1, i2, c[e], " " * 16)
        L.append("            }")
    return L


def seq_cell_group(cell, res: Result, area: float) -> list[str]:
    s = cell.sequential
    leak = res.leakage
    # the mean of the per-state values as written, so that the text read back writes the same
    L = [f'    cell ("{cell.name}") {{', f"        area : {_num(area)};"] + flow_attributes(cell) + [
         f"        cell_leakage_power : {_num(np.mean([float(_num(l['nW'])) for l in leak]) if leak else 0.0)};"]
    for lk in leak:
        if lk["when"] and lk["when"] != "static":
            L += ["        leakage_power () {", f'            when : "{lk["when"]}";',
                  f"            value : {_num(lk['nW'])};", "        }"]
    L += state_group(cell)
    L += _pg_pins(cell)
    power = res.seq.get("power", {})
    for pin in sorted(cell.inputs):
        # the mean of the edges as written (the text read back writes the same)
        cap = {e: float(_num(v)) for e, v in res.input_cap.get(pin, {"rise": 0.0, "fall": 0.0}).items()}
        L += [f'        pin ("{pin}") {{', f"            capacitance : {_num((cap['rise'] + cap['fall']) / 2)};",
              f'            clock : "{"true" if pin == s["clock"] else "false"}";',
              '            direction : "input";',
              f"            fall_capacitance : {_num(cap['fall'])};"]
        if pin in power:
            L.append("            internal_power () {")
            for e in ("rise", "fall"):
                L += _table(f"{e}_power", "power_inputs_1", res.seq["power_index"], None, power[pin][e], " " * 16)
            L.append("            }")
        L += [f"            max_transition : {_num(CONFIG['library']['input_max_transition'])};",
              '            related_ground_pin : "VGND";', '            related_power_pin : "VPWR";',
              f"            rise_capacitance : {_num(cap['rise'])};"]
        L += _constraint_groups(cell, res, pin)
        L.append("        }")
    i1, i2 = res.index_1, res.index_2
    L += [f'        pin ("{s["output"]}") {{', '            direction : "output";', '            function : "IQ";']
    for a in res.arcs:
        if any(f"{e}_energy" in a for e in ("rise", "fall")):
            L += ["            internal_power () {", f'                related_pin : "{a["pin"]}";']
            for e in ("rise", "fall"):
                if f"{e}_energy" in a:
                    L += _table(f"{e}_power", "power_outputs_1", i1, i2, a[f"{e}_energy"], " " * 16)
            L.append("            }")
    L += [f"            max_capacitance : {_num(i2[-1])};",
          '            related_ground_pin : "VGND";', '            related_power_pin : "VPWR";']
    for a in res.arcs:
        L += ["            timing () {", f'                related_pin : "{a["pin"]}";',
              f'                timing_sense : "{a["sense"]}";', f'                timing_type : "{a["timing_type"]}";']
        for key in DELAYS:
            if key in a:
                L += _table(key, "del_1_7_7", i1, i2, a[key], " " * 16)
        L.append("            }")
    return L + ["        }", "    }"]


def seq_results_from(g: libparse.Group, cell, corner: str) -> Result:
    """A sequential cell's Result read back from its Liberty group (see results_from): writing it
    again gives the same text."""
    c = CONFIG["corners"][corner]
    res = Result(cell.name, corner, c["voltage"], c["temperature"])
    for lk in g.find("leakage_power"):
        st = [0 if t.startswith("!") else 1 for t in lk.attrs["when"].split("&")]
        res.leakage.append(dict(state=st, when=lk.attrs["when"], nW=float(lk.attrs["value"])))
    if not res.leakage:
        res.leakage = [dict(state=[], when="static", nW=float(g.attrs.get("cell_leakage_power", 0)))]
    kinds = {v.format(e=e): k for k, v in CONSTRAINT_TYPES.items() for e in ("rising", "falling")}
    back = {"rise_constraint": "rise", "fall_constraint": "fall"}
    cons = []
    for pin in g.find("pin"):
        if pin.attrs.get("direction") == "input":
            res.input_cap[pin.name] = dict(rise=float(pin.attrs["rise_capacitance"]),
                                           fall=float(pin.attrs["fall_capacitance"]))
            for ip in pin.find("internal_power"):
                got = {}
                for e in ("rise", "fall"):
                    t = ip.one(f"{e}_power").table()
                    res.seq["power_index"] = t.index_1.tolist()
                    got[e] = t.values.ravel().tolist()
                res.seq.setdefault("power", {})[pin.name] = got
            for tg in pin.find("timing"):
                kind = kinds[tg.attrs["timing_type"]]
                entry = dict(kind=kind, pin=pin.name, related=tg.attrs["related_pin"])
                for key in ("rise_constraint", "fall_constraint"):
                    tab = tg.one(key)
                    if tab is not None:
                        t = tab.table()
                        res.seq["index"] = t.index_1.tolist()
                        if kind == "mpw":
                            entry["high" if key == "rise_constraint" else "low"] = t.values.ravel().tolist()
                        else:
                            res.seq["index_2"] = t.index_2.tolist()
                            entry[back[key]] = t.values.tolist()
                cons.append(entry)
            continue
        power = {ip.attrs["related_pin"]: ip for ip in pin.find("internal_power")}
        for tg in pin.find("timing"):
            rel = tg.attrs["related_pin"]
            arc = dict(pin=rel, out=pin.name, sense=tg.attrs["timing_sense"], side={},
                       timing_type=tg.attrs["timing_type"])
            for key in DELAYS:
                tab = tg.one(key)
                if tab is not None:
                    t = tab.table()
                    res.index_1, res.index_2 = t.index_1.tolist(), t.index_2.tolist()
                    arc[key] = t.values.tolist()
            if rel in power:
                for e in ("rise", "fall"):
                    tab = power[rel].one(f"{e}_power")
                    if tab is not None:
                        arc[f"{e}_energy"] = tab.table().values.tolist()
            res.arcs.append(arc)
    res.seq["constraints"] = sorted(cons, key=lambda d: (d["kind"], d["pin"]))
    return res


def library(corner: str, cells: list[tuple[object, Result, float]]) -> str:
    L = header(corner)
    for cell, res, area in cells:
        L.append("")
        L += cell_group(cell, res, area)
    return "\n".join(L + ["}"]) + "\n"


# ---------------------------------------------------------------- reading back

def results_from(lib: libparse.Group, cell, corner: str) -> tuple[Result, float]:
    """A Result rebuilt from a Liberty cell group (tables per (pin, sense) group, with the side
    states collapsed), and the cell's area: writing it again must give the same text."""
    g = lib.one("cell", cell.name)
    if g is None:
        raise KeyError(cell.name)
    if getattr(cell, "sequential", None):
        return seq_results_from(g, cell, corner), float(g.attrs["area"])
    c = CONFIG["corners"][corner]
    res = Result(cell.name, corner, c["voltage"], c["temperature"])
    for lk in g.find("leakage_power"):
        st = [0 if t.startswith("!") else 1 for t in lk.attrs["when"].split("&")]
        res.leakage.append(dict(state=st, when=lk.attrs["when"], nW=float(lk.attrs["value"])))
    if not res.leakage:
        res.leakage.append(dict(state=[], when="static", nW=float(g.attrs.get("cell_leakage_power", 0))))
    for pin in g.find("pin"):
        if pin.attrs.get("direction") == "input":
            res.input_cap[pin.name] = dict(rise=float(pin.attrs["rise_capacitance"]),
                                           fall=float(pin.attrs["fall_capacitance"]))
            continue
        power = {ip.attrs["related_pin"]: ip for ip in pin.find("internal_power")}
        for tg in pin.find("timing"):
            rel = tg.attrs["related_pin"]
            arc = dict(pin=rel, out=pin.name, sense=tg.attrs["timing_sense"], side={})
            for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                t = tg.one(key).table()
                res.index_1, res.index_2 = t.index_1.tolist(), t.index_2.tolist()
                arc[key] = t.values.tolist()
            for edge in ("rise", "fall"):
                arc[f"{edge}_energy"] = power[rel].one(f"{edge}_power").table().values.tolist()
            res.arcs.append(arc)
    return res, float(g.attrs["area"])
