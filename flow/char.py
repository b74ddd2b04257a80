#!/usr/bin/env python3
"""Characterise coshift cells into a Liberty file (NLDM) from the Magic-extracted
netlists in build/pex, with ngspice through flow/spice.py.

usage: char.py --corner CORNER --out FILE [--jobs N] CELL...

One transient per input-slew index; in it every load index has two instances,
each with its own supplies so their currents stay apart: one whose input rises
and one whose input falls, each starting from the settled DC state (the
transient's operating point) of the level it leaves.  Per instance:
  * delay: input at 50 % of its own supply (VDD) to output at 50 % of its own
    supply (VDDH); transition: 20 % to 80 % of the output's supply;
  * input capacitance: charge drawn through the input over the edge window / VDD;
  * internal energy per output edge and per supply (spice.ENERGY_WINDOW_NS after
    the edge starts): the supply's charge times its voltage, less its settled
    static current (the DC state before the input's 50 % point, the DC state
    after it), less 1/2 C V^2 of the load for the output's supply (OpenSTA adds
    that switching energy itself);
  * leakage per state and per supply: the operating-point currents (settled DC).
The input is a linear ramp whose 20-80 % time is the slew index, so its 0-100 %
time is slew / 0.6.  Every stop time and step is fixed by count: the same inputs
give the same file.
"""
import argparse
import os
import re
import sys
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import celldef  # noqa: E402
import common  # noqa: E402
from common import BUILD, FlowError, kit, main_guard, publish  # noqa: E402
from spice import ENERGY_WINDOW_NS, corner, header, simulate, voltage_range  # noqa: E402

# Index values: the kit's sg13g2_stdcell X1 slews and loads (a subset of its 7x7
# tables) plus the report bench's point, 0.6 ns (its 1 ns 0-100 % ramp) and 5 fF,
# so that the report and the Verilog model meet the tables on an index point.
SLEWS = (0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074)
LOADS = (0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108)
SLEW_LO, SLEW_HI = 0.2, 0.8            # transition thresholds, fraction of the pin's supply
RAMP_PER_SLEW = 1.0 / (SLEW_HI - SLEW_LO)   # 0-100 % ramp time per 20-80 % slew
# An edge works when its output ends within this fraction of the supply from its rail.
FULL_SWING = 0.01
# The edge starts at T_EDGE; the energy window ends at T_END; the run goes on a
# little past it (ngspice refuses a measure at its very last point); a stop time that is
# a whole number of 2 ps steps ends in "Timestep too small" at the stop, hence 0.1013.  TSTEP is
# ngspice's step, TMAX its ceiling.
T_EDGE = 1.0
T_END = T_EDGE + ENERGY_WINDOW_NS
T_STOP = T_END + 0.1013
TSTEP = 0.002
# 2 ps: against the 1 ps run (the first cell, typ) delays within 0.012 %, transitions 0.05 %,
# energies 0.3 % (a -0.9 fJ VDDL rise_power; 0.07 % elsewhere), at 45 % of the run time.
TMAX = 0.002
# The library supply on the row's Metal1 rail (template/): its pin is the main rail.
ROW_SUPPLY = "vddl"
DELAY_TEMPLATE = f"coshift_delay_{len(SLEWS)}x{len(LOADS)}"
ENERGY_TEMPLATE = f"coshift_energy_{len(SLEWS)}x{len(LOADS)}"
EDGES = ("rise", "fall")                 # of the input; the instance's start state is the other level


def volts(cdef, corner_name):
    """{pin: volts} for the cell's power and ground pins at a corner."""
    c = corner(corner_name)
    v = {p.name: c[p.supply] for p in cdef.powers}
    v[cdef.ground.name] = 0.0
    return v


def pex_netlist(cdef, pex_dir):
    """The extracted netlist; its .subckt pins must be the definition's, in order."""
    path = Path(pex_dir) / f"{cdef.name}.spice"
    if not path.is_file():
        raise FlowError(f"missing extracted netlist {path} (run make pex)")
    text = path.read_text(errors="replace")
    line = next((ln for ln in text.splitlines()
                 if ln.lower().startswith(".subckt") and ln.split()[1] == cdef.name), None)
    if line is None:
        raise FlowError(f"unparsable netlist {path}: no .subckt {cdef.name}")
    pins = line.split()[2:]
    if pins != cdef.names():
        raise FlowError(f"unparsable netlist {path}: pins {' '.join(pins)}, "
                        f"want {' '.join(cdef.names())} ({cdef.path.name})")
    return path


def area_um2(cell, gds_dir):
    """Area of the cell's prBoundary (189/4, else 189/0) in the GDS, um^2."""
    import klayout.db as kdb
    path = Path(gds_dir) / f"{cell}.gds"
    if not path.is_file():
        raise FlowError(f"missing layout {path} (run make gds)")
    ly = kdb.Layout()
    ly.read(str(path))
    top = ly.cell(cell)
    if top is None:
        raise FlowError(f"layout {path} has no cell {cell}")
    for dt in (4, 0):
        li = ly.find_layer(189, dt)
        if li is not None:
            box = top.dbbox_per_layer(li)
            if not box.empty():
                return round(box.width() * box.height(), 6)
    raise FlowError(f"layout {path}: no prBoundary (189/4 or 189/0) in {cell}")


def _instance(cdef, tag, nets):
    """An X line for the cell with its pins on `nets` ({pin: net}; supplies get their own)."""
    return f"XU{tag} {' '.join(nets[p] for p in cdef.names())} {cdef.name}"


def _supplies(cdef, v, tag):
    """Per-instance supply sources (their currents stay apart) and their nets."""
    nets = {p.name: f"{p.name.lower()}{tag}" for p in cdef.powers}
    nets[cdef.ground.name] = "0"
    lines = [f"V{p.name.lower()}{tag} {nets[p.name]} 0 {v[p.name]}" for p in cdef.powers]
    return lines, nets


def deck(cdef, arc, netlist, corner_name, slew):
    """One transient for one arc: per load index a rising-input and a
    falling-input instance, each from its settled DC state, the edge at T_EDGE;
    the arc's side inputs held at their levels."""
    inp, out, _, side = arc
    v = volts(cdef, corner_name)
    vin, vout = v[cdef.pin(inp).related_power], v[cdef.pin(out).related_power]
    ramp = slew * RAMP_PER_SLEW
    start = {"rise": 0.0, "fall": vin}
    lines = [f"* {cdef.name} {inp}->{out} {corner_name} slew {slew} ns", f".include {netlist}",
             header(corner_name)]
    for e in EDGES:
        v0 = start[e]
        lines.append(f"Vin_{e} in_{e} 0 PWL(0 {v0} {T_EDGE}n {v0} {T_EDGE + ramp:.6g}n {vin - v0})")
    for name, val in side.items():
        lines.append(f"Vside_{name} side_{name} 0 {val * v[cdef.pin(name).related_power]}")
    meas = []
    lo, mid, hi = SLEW_LO * vout, 0.5 * vout, SLEW_HI * vout
    for j, load in enumerate(LOADS):
        for e in EDGES:
            k = f"{e[0]}{j}"                       # instance tag: r0, f0, r1, ...
            sup, nets = _supplies(cdef, v, k)
            nets.update({p.name: f"side_{p.name}" for p in cdef.inputs if p.name in side})
            nets.update({inp: f"a{k}"}, **{o.name: f"o{o.name.lower()}{k}" for o in cdef.outputs})
            lines += [f"Va{k} in_{e} a{k} 0"] + sup + [_instance(cdef, k, nets),
                                                      f"CL{k} {nets[out]} 0 {load}p"]
            x = f"v({nets[out]})"
            meas += [
                f".meas tran delay{k} trig v(in_{e}) val={vin / 2} cross=1 targ {x} val={mid} cross=1",
                f".meas tran tr{k} trig {x} val={lo} cross=1 targ {x} val={hi} cross=1",
                f".meas tran xend{k} find {x} at={T_END}n",
                f".meas tran qa{k} integ i(va{k}) from={T_EDGE}n to={T_END}n",
            ]
            for p in cdef.powers:
                s = p.name.lower()
                meas += [f".meas tran q{s}{k} integ i(v{s}{k}) from={T_EDGE}n to={T_END}n",
                         f".meas tran i{s}{k} find i(v{s}{k}) at=0"]
    lines += [f".tran {TSTEP}n {T_STOP}n 0 {TMAX}n"] + meas + [".end", ""]
    return "\n".join(lines)


def characterise_slew(cdef, arc, netlist, corner_name, i, slew, run_dir):
    """Run one slew index of one arc; return per-load rows of figures (ns, pF, pJ),
    each with `works`: the output reached its rail (within FULL_SWING) and every
    measure exists."""
    inp, out, sense, _ = arc
    v = volts(cdef, corner_name)
    vin, vout = v[cdef.pin(inp).related_power], v[cdef.pin(out).related_power]
    log = Path(run_dir) / f"{inp}_{out}_slew{i}" / f"{cdef.name}.log"
    m = simulate(deck(cdef, arc, netlist, corner_name, slew), log.parent, name=cdef.name)
    t50 = slew * RAMP_PER_SLEW / 2     # ns from the edge start to the input's 50 % point
    # the output's level after each input edge
    end = {"rise": vout if sense == "positive_unate" else 0.0}
    end["fall"] = vout - end["rise"]
    rows = []
    for j, load in enumerate(LOADS):
        def get(key, e):
            return m[f"{key}{e[0]}{j}"]
        keys = ["delay", "tr", "xend", "qa"] + [f"{q}{p.name.lower()}" for q in "qi" for p in cdef.powers]
        missing = [f"{key}{e[0]}{j}" for key in keys for e in EDGES if f"{key}{e[0]}{j}" not in m]
        swing = not missing and all(abs(get("xend", e) - end[e]) <= FULL_SWING * vout for e in EDGES)
        row = {"works": swing, "slew": slew, "load": load, "log": str(log)}
        if swing:
            # settled DC current delivered by each supply: input low (the rising
            # instance's start) and input high (the falling one's)
            static = {st: {p.name: -get(f"i{p.name.lower()}", e) for p in cdef.powers}
                      for st, e in (("lo", "rise"), ("hi", "fall"))}
            out_edge = {"rise": "rise" if sense == "positive_unate" else "fall"}
            out_edge["fall"] = "fall" if out_edge["rise"] == "rise" else "rise"
            for e in EDGES:
                row[f"cell_{out_edge[e]}"] = get("delay", e) * 1e9
                row[f"{out_edge[e]}_transition"] = abs(get("tr", e)) * 1e9
            # Va's current runs from the stimulus into the pin: charge in is +integ
            row["cap_rise"], row["cap_fall"] = get("qa", "rise") / vin * 1e12, -get("qa", "fall") / vin * 1e12
            for p in cdef.powers:
                volt = v[p.name]
                for e, before, after in (("rise", "lo", "hi"), ("fall", "hi", "lo")):
                    drawn = -get(f"q{p.name.lower()}", e)
                    static_q = (static[before][p.name] * t50
                                + static[after][p.name] * (ENERGY_WINDOW_NS - t50)) * 1e-9
                    energy = volt * (drawn - static_q)
                    if p.name == cdef.pin(out).related_power:
                        energy -= 0.5 * load * 1e-12 * volt ** 2
                    row[f"{out_edge[e]}_power_{p.name}"] = energy * 1e12
        rows.append(row)
    return rows


def leakage(cdef, netlist, corner_name, run_dir):
    """{when: {power pin: pW}}: each input state's operating-point supply currents
    times the supply voltage (one instance per state)."""
    v = volts(cdef, corner_name)
    lines = [f"* {cdef.name} leakage {corner_name}", f".include {netlist}", header(corner_name)]
    states = cdef.input_states()
    for k, st in enumerate(states):
        sup, nets = _supplies(cdef, v, f"s{k}")
        for name, val in st.items():
            nets[name] = f"in{name.lower()}s{k}"
            sup.append(f"Vin{name.lower()}s{k} {nets[name]} 0 {val * v[cdef.pin(name).related_power]}")
        nets.update({o.name: f"o{o.name.lower()}s{k}" for o in cdef.outputs})
        lines += sup + [_instance(cdef, f"s{k}", nets)]
    # reltol 1e-5: at the default 1e-3 the operating point of a node held by fA
    # currents (a mirror gate) leaves the supply current 0.2 % short of converged
    lines += [".option reltol=1e-5", ".op", ".control", "op"]
    lines += [f"print i(v{p.name.lower()}s{k})" for k in range(len(states)) for p in cdef.powers]
    lines += [".endc", ".end", ""]
    log = Path(run_dir) / "leakage" / f"{cdef.name}.log"
    simulate("\n".join(lines), log.parent, name=cdef.name)
    text = log.read_text(errors="replace")
    got = {}
    for k, st in enumerate(states):
        when = "&".join(n if val else f"!{n}" for n, val in st.items())
        got[when] = {}
        for p in cdef.powers:
            key = f"i(v{p.name.lower()}s{k})"
            mm = re.search(rf"^\s*{re.escape(key)}\s*=\s*([-+0-9.eE]+)", text, re.M)
            if not mm:
                raise FlowError(f"{cdef.name} {corner_name}: no operating point for {key} (log: {log})")
            got[when][p.name] = -float(mm.group(1)) * v[p.name] * 1e12
    return got


def limits(cdef, arcs_grid, corner_name):
    """max_transition per input and max_capacitance per output from the
    characterisation: every table point must work (else the tables cannot be
    written: FlowError naming the point and its log); the input's limit is the
    largest slew index (its output works there at every load); the output's
    limit is the largest load, within the table, at which the output's own
    transition stays within the largest slew index (a next stage stays inside
    its table), interpolated linearly between load indices."""
    for arc, grid in arcs_grid:
        for rs in grid:
            for row in rs:
                if not row["works"]:
                    raise FlowError(f"{cdef.name} {corner_name}: {arc[0]}->{arc[1]} output does not reach "
                                    f"its rail at slew {row['slew']} ns, load {row['load']} pF "
                                    f"(log: {row['log']})")
    max_tr = {p.name: SLEWS[-1] for p in cdef.inputs}
    max_cap = {}
    for o in cdef.outputs:
        worst = [max(row[k] for arc, grid in arcs_grid if arc[1] == o.name for rs in grid
                     for k in ("rise_transition", "fall_transition") for row in [rs[j]])
                 for j in range(len(LOADS))]
        cap = LOADS[-1]
        for j in range(1, len(LOADS)):
            if worst[j] > SLEWS[-1]:
                f = (SLEWS[-1] - worst[j - 1]) / (worst[j] - worst[j - 1])
                cap = LOADS[j - 1] + f * (LOADS[j] - LOADS[j - 1])
                break
        if worst[0] > SLEWS[-1]:
            raise FlowError(f"{cdef.name} {corner_name}: output {o.name} is slower than the largest "
                            f"slew index even at the smallest load")
        max_cap[o.name] = cap
    return max_tr, max_cap


def characterise(cell, corner_name, run_dir, pex_dir, gds_dir, jobs):
    cdef = celldef.load(cell)
    netlist = pex_netlist(cdef, pex_dir).resolve()
    area = area_um2(cell, gds_dir)
    cell_dir = Path(run_dir) / cell
    work = [(arc, i, s) for arc in cdef.arcs() for i, s in enumerate(SLEWS)]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        rows = list(pool.map(lambda w: characterise_slew(cdef, w[0], netlist, corner_name, w[1], w[2],
                                                        cell_dir), work))
    arcs_grid = [(arc, rows[k * len(SLEWS):(k + 1) * len(SLEWS)]) for k, arc in enumerate(cdef.arcs())]
    max_tr, max_cap = limits(cdef, arcs_grid, corner_name)
    return dict(cdef=cdef, area=area, arcs=arcs_grid, leakage=leakage(cdef, netlist, corner_name, cell_dir),
                max_transition=max_tr, max_capacitance=max_cap)


# ---------------------------------------------------------------- Liberty text
def fmt(x):
    return f"{x:.6g}"


def table(name, template, grid, key, ind):
    vals = ", \\\n".join(f'{ind}    "' + ", ".join(fmt(row[key]) for row in rowset) + '"'
                         for rowset in grid)
    return (f"{ind}{name} ({template}) {{\n"
            f'{ind}  index_1 ("{", ".join(fmt(s) for s in SLEWS)}");\n'
            f'{ind}  index_2 ("{", ".join(fmt(c) for c in LOADS)}");\n'
            f"{ind}  values ( \\\n{vals} \\\n{ind}  );\n{ind}}}\n")


def cell_text(cell, data, corner_name):
    cdef = data["cdef"]
    leak = data["leakage"]
    grids = {arc[:2]: grid for arc, grid in data["arcs"]}
    shifter = cdef.kind in ("LH", "HL")
    # cell_leakage_power: the mean over input states of the states' sums over supplies
    total = sum(sum(d.values()) for d in leak.values()) / len(leak)
    s = [f"  cell ({cell}) {{\n",
         f"    area : {fmt(data['area'])};\n",
         f'    cell_footprint : "{cdef.kind}";\n']
    if shifter:
        ins, outs = (voltage_range(cdef.supply_of(p.name)) for p in (cdef.inputs[0], cdef.outputs[0]))
        s += ["    is_level_shifter : true;\n",
              f"    level_shifter_type : {cdef.kind};\n",
              f"    input_voltage_range ({fmt(ins[0])}, {fmt(ins[1])});\n",
              f"    output_voltage_range ({fmt(outs[0])}, {fmt(outs[1])});\n"]
    s.append(f"    cell_leakage_power : {fmt(total)};\n")
    # One group per state and supply (the kit's sg13g2_io style); OpenSTA sums the
    # supplies of a state.  A per-state total on top would be counted twice.
    for when, per_pin in leak.items():
        for pg, value in per_pin.items():
            s.append(f"    leakage_power () {{\n      when : \"{when}\";\n"
                     f"      related_pg_pin : {pg};\n      value : {fmt(value)};\n    }}\n")
    for p in cdef.powers:
        main = "      std_cell_main_rail : true;\n" if p.supply == ROW_SUPPLY else ""
        s.append(f"    pg_pin ({p.name}) {{\n      pg_type : primary_power;\n"
                 f"      voltage_name : {p.name};\n{main}    }}\n")
    g = cdef.ground.name
    s.append(f"    pg_pin ({g}) {{\n      pg_type : primary_ground;\n      voltage_name : {g};\n    }}\n")
    for p in cdef.inputs:
        rows = [row for (i, _), grid in grids.items() if i == p.name for rs in grid for row in rs]
        mean = lambda k: sum(row[k] for row in rows) / len(rows)   # noqa: E731
        s += [f"    pin ({p.name}) {{\n", '      direction : input;\n',
              f"      related_power_pin : {p.related_power};\n      related_ground_pin : {p.related_ground};\n"]
        if shifter:
            s.append(f"      input_signal_level : {p.related_power};\n      level_shifter_data_pin : true;\n")
        s += [f"      max_transition : {fmt(data['max_transition'][p.name])};\n",
              f"      capacitance : {fmt((mean('cap_rise') + mean('cap_fall')) / 2)};\n",
              f"      rise_capacitance : {fmt(mean('cap_rise'))};\n",
              f"      fall_capacitance : {fmt(mean('cap_fall'))};\n    }}\n"]
    down = " + ".join([f"!{p.name}" for p in cdef.powers] + [g])
    for o in cdef.outputs:
        s += [f"    pin ({o.name}) {{\n", "      direction : output;\n", f'      function : "{o.function}";\n',
              f"      related_power_pin : {o.related_power};\n      related_ground_pin : {o.related_ground};\n",
              f'      power_down_function : "{down}";\n',
              f"      min_capacitance : {fmt(LOADS[0])};\n"
              f"      max_capacitance : {fmt(data['max_capacitance'][o.name])};\n"]
        for arc, grid in data["arcs"]:
            if arc[1] != o.name:
                continue
            s += ["      timing () {\n", f'        related_pin : "{arc[0]}";\n',
                  f"        timing_sense : {arc[2]};\n        timing_type : combinational;\n"]
            for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                s.append(table(key, DELAY_TEMPLATE, grid, key, "        "))
            s.append("      }\n")
        for arc, grid in data["arcs"]:
            if arc[1] != o.name:
                continue
            for p in cdef.powers:
                s.append(f'      internal_power () {{\n        related_pin : "{arc[0]}";\n'
                         f"        related_pg_pin : {p.name};\n")
                for edge in ("rise", "fall"):
                    s.append(table(f"{edge}_power", ENERGY_TEMPLATE, grid, f"{edge}_power_{p.name}", "        "))
                s.append("      }\n")
        s.append("    }\n")
    s.append("  }\n")
    return "".join(s)


def library_text(corner_name, cells_data):
    c = corner(corner_name)
    # voltage_map: every supply pin name of the library's cells, its corner voltage
    vmap = {}
    for _, data in cells_data:
        vmap.update(volts(data["cdef"], corner_name))
    vmap_text = "".join(f"  voltage_map ({n}, {fmt(vmap[n])});\n" for n in sorted(vmap, key=lambda n: (vmap[n] == 0, n)))
    name = f"coshift_{corner_name}"
    idx = (f'    index_1 ("{", ".join(fmt(s) for s in SLEWS)}");\n'
           f'    index_2 ("{", ".join(fmt(x) for x in LOADS)}");\n')
    head = f"""/* coshift level-shifter library, corner {corner_name}: mos {c['mos'][4:]}, {c['temp']} C,
   VDDL {c['vddl']} V, VDDH {c['vddh']} V.  Written by flow/char.py from the Magic-extracted
   netlists (build/pex) with ngspice; do not edit by hand.
   Every edge starts from the settled DC state (operating point) of the level it leaves.
   Thresholds: delays from an input at 50 % of its own supply (related_power_pin) to an
   output at 50 % of its own supply; transitions 20 % to 80 % of the pin's own supply.
   internal_power: energy per output edge drawn from each supply (related_pg_pin) over
   {fmt(ENERGY_WINDOW_NS)} ns from the start of the input edge, the settled static current of the
   state before and after the input's 50 % point removed, and 1/2 C V^2 of the load removed
   from the output's supply.  leakage_power: operating-point currents per state.
   max_transition / max_capacitance: from the characterisation (flow/char.py limits()). */
library ({name}) {{
  comment : "coshift level shifters, {corner_name}";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
{vmap_text}  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_output_pin_cap : 0;
  default_max_transition : {fmt(SLEWS[-1])};
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : {fmt(SLEW_LO * 100)};
  slew_lower_threshold_pct_rise : {fmt(SLEW_LO * 100)};
  slew_upper_threshold_pct_fall : {fmt(SLEW_HI * 100)};
  slew_upper_threshold_pct_rise : {fmt(SLEW_HI * 100)};
  nom_process : 1;
  nom_temperature : {c['temp']};
  nom_voltage : {fmt(c['vddl'])};
  operating_conditions ({name}) {{
    process : 1;
    temperature : {c['temp']};
    voltage : {fmt(c['vddl'])};
  }}
  default_operating_conditions : {name};
  lu_table_template ({DELAY_TEMPLATE}) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
{idx}  }}
  power_lut_template ({ENERGY_TEMPLATE}) {{
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
{idx}  }}
"""
    body = "".join(cell_text(cell, data, corner_name) for cell, data in cells_data)
    return head + body + "}\n"


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--jobs", type=int, default=int(os.environ.get("CHAR_JOBS", "2")),
                    help="ngspice runs in parallel (one thread each)")
    ap.add_argument("--pex-dir", default=str(BUILD / "pex"))
    ap.add_argument("--gds-dir", default=str(BUILD / "gds"))
    ap.add_argument("--run-dir", help="private run folder, emptied first (default build/char/CORNER)")
    ap.add_argument("cells", nargs="+")
    a = ap.parse_args()
    corner(a.corner)
    kit()
    for cell in a.cells:
        celldef.load(cell)
    common.tool("ngspice")
    out = Path(a.out)
    common.retire(out)
    # One private folder per corner: make runs the corners in parallel.
    run_dir = Path(a.run_dir) if a.run_dir else BUILD / "char" / a.corner
    shutil.rmtree(run_dir, ignore_errors=True)
    data = [(cell, characterise(cell, a.corner, run_dir, a.pex_dir, a.gds_dir, a.jobs))
            for cell in a.cells]
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(out.name + ".tmp")
    tmp.write_text(library_text(a.corner, data))
    publish(tmp, out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main_guard(main)
