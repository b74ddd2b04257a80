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
  * leakage per state and per supply: the operating-point currents (settled DC),
    from a separate .op deck; each transient's operating point must agree with it.
The input is a linear ramp whose 20-80 % time is the slew index, so its 0-100 %
time is slew / 0.6.  The deck is flow/bench.py's deck() with every load index.
Beside them runs the bench's pulse instance alone (its own deck: in the bench
slew's deck its nine edges would make all instances take small steps, 5x the
time); after the Liberty, char.py writes the bench's result per cell
(bench.result(): the keys of bench.measure(); the settled edges from the bench
slew's 5 fF instances) into CORNER.bench.json beside the run folder
(build/char/CORNER.bench.json).  ngspice runs with spice.STEP_CONTROL (step and
stop times fixed by count): the same inputs give the same files.
"""
import argparse
import json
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
import bench  # noqa: E402
import spice  # noqa: E402
from bench import EDGES, SLEW_HI, SLEW_LO  # noqa: E402
from spice import ENERGY_WINDOW_NS, corner, header, simulate, voltage_range  # noqa: E402

# Index values: the kit's sg13g2_stdcell X1 slews and loads (a subset of its 7x7
# tables) plus the report bench's point, 0.6 ns (its 1 ns 0-100 % ramp) and 5 fF,
# so that the report and the Verilog model meet the tables on an index point.
SLEWS = (0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074)
LOADS = (0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108)
# An edge works when its output ends within this fraction of the supply from its rail.
FULL_SWING = 0.01
# The library supply on the row's Metal1 rail (template/): its pin is the main rail.
ROW_SUPPLY = "vddl"
DELAY_TEMPLATE = f"coshift_delay_{len(SLEWS)}x{len(LOADS)}"
ENERGY_TEMPLATE = f"coshift_energy_{len(SLEWS)}x{len(LOADS)}"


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


def deck(cdef, arc, netlist, corner_name, slew, name, settings=spice.STEP_CONTROL):
    """One transient for one arc at one slew index (slew None: the bench's pulse
    instance alone): per load index a rising-input and a falling-input instance
    (bench.deck())."""
    pins = {p: p for p in cdef.names()}
    if slew is None:
        return bench.deck(netlist, cdef.name, cdef, pins, corner_name, arc=arc, loads_pf=(), name=name,
                          settings=settings)
    return bench.deck(netlist, cdef.name, cdef, pins, corner_name, arc=arc, slew_ns=slew, loads_pf=LOADS,
                      pulse=False, name=name, settings=settings)


def rows(cdef, arc, corner_name, slew, m, log):
    """Per-load rows of Liberty figures (ns, pF, pJ) from a deck()'s measures,
    each with `works`: the output reached its rail (within FULL_SWING) and every
    measure exists."""
    inp, out, sense, _ = arc
    v = bench.levels(cdef, corner_name)
    vout = v[cdef.supply_of(out)]
    # the output's level after each input edge
    end = {"rise": vout if sense == "positive_unate" else 0.0}
    end["fall"] = vout - end["rise"]
    out_edge = {"rise": "rise" if sense == "positive_unate" else "fall"}
    out_edge["fall"] = "fall" if out_edge["rise"] == "rise" else "rise"
    found = []
    for j, load in enumerate(LOADS):
        figs, missing = bench.settled(m, cdef, arc, v, j, slew)
        swing = not missing and all(abs(figs[f"xend_{e}"] - end[e]) <= FULL_SWING * vout for e in EDGES)
        row = {"works": swing, "slew": slew, "load": load, "log": str(log)}
        row.update({k: val for k, val in figs.items() if k.startswith("i_")})   # A, operating point
        if swing:
            for e in EDGES:
                row[f"cell_{out_edge[e]}"] = figs[f"delay_{e}"] * 1e9
                row[f"{out_edge[e]}_transition"] = figs[f"tr_{e}"] * 1e9
            row["cap_rise"], row["cap_fall"] = figs["cap_rise"] * 1e12, figs["cap_fall"] * 1e12
            for p in cdef.powers:
                for e in EDGES:
                    energy = figs[f"e_{p.supply}_{e}"]
                    if p.name == cdef.pin(out).related_power:
                        # OpenSTA adds the load's switching energy itself
                        energy -= 0.5 * load * 1e-12 * v[p.supply] ** 2
                    row[f"{out_edge[e]}_power_{p.name}"] = energy * 1e12
        found.append(row)
    return found


def characterise_slew(cdef, arc, netlist, corner_name, i, slew, run_dir):
    """Run one slew index of one arc: (per-load rows, measures); slew None: the
    bench's pulse instance alone: (None, (measures, waves))."""
    folder = Path(run_dir) / (f"{arc[0]}_{arc[1]}_slew{i}" if slew is not None else f"{arc[0]}_{arc[1]}_pulse")
    m = simulate(deck(cdef, arc, netlist, corner_name, slew, cdef.name), folder, name=cdef.name)
    if slew is None:
        return None, (m, spice.read_waves(folder, cdef.name, [bench.pulse_output(cdef, arc)]))
    return rows(cdef, arc, corner_name, slew, m, folder / f"{cdef.name}.log"), m


def bench_result(cdef, corner_name, runs):
    """The bench's result (bench.result(), the keys of bench.measure() but the
    corner) from the pulse run and the bench's slew index of the cell's one arc;
    None when the bench cannot drive the cell (not one input and one output)."""
    if not bench.drives(cdef):
        return None
    arc = bench.the_arc(cdef)
    (m, waves), edges = runs[(*arc[:2], None)], runs[(*arc[:2], bench.BENCH_SLEW_NS)]
    r = bench.result(m, waves, cdef, arc, corner_name, bench.levels(cdef, corner_name),
                     LOADS.index(bench.BENCH_LOAD_PF), edges)
    r.pop("corner")
    return r


# At the default reltol 1e-3 the operating point of a node held by fA currents (a
# mirror gate) leaves the supply current 0.2 % short of converged (README "Leakage").
LEAKAGE_RELTOL = 1e-5


def state_when(cdef, state):
    """The Liberty `when` of an input state {input: 0/1}."""
    return "&".join(n if state[n] else f"!{n}" for n in cdef.names("input"))


def leakage_deck(cdef, netlist, corner_name, reltol=LEAKAGE_RELTOL, states=None):
    """One .op with one instance per input state (k of cdef.input_states(), default
    all), each with its own supplies, printing their currents i(v<supply>s<k>)."""
    v = bench.levels(cdef, corner_name)
    all_states = cdef.input_states()
    ks = range(len(all_states)) if states is None else states
    lines = [f"* {cdef.name} leakage {corner_name} " + " ".join(state_when(cdef, all_states[k]) for k in ks),
             f".include {netlist}", header(corner_name)]
    for k in ks:
        sup, nets = bench.supply_sources(cdef, v, f"s{k}")
        for name, val in all_states[k].items():
            nets[name] = f"in{name.lower()}s{k}"
            sup.append(f"Vin{name.lower()}s{k} {nets[name]} 0 {val * v[cdef.supply_of(name)]}")
        nets.update({o.name: f"o{o.name.lower()}s{k}" for o in cdef.outputs})
        lines += sup + [bench.instance(f"s{k}", netlist, cdef.name, {p: p for p in cdef.names()}, nets)]
    lines += [f".option reltol={reltol:g}", ".control", "op"]
    lines += [f"print i(v{p.supply}s{k})" for k in ks for p in cdef.powers]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def leakage_currents(cdef, text):
    """{(state index, power pin): A delivered} printed in a leakage_deck() log's text."""
    got = {}
    for supply, k, amps in re.findall(r"^\s*i\(v(\w+?)s(\d+)\)\s*=\s*([-+0-9.eE]+)", text, re.M):
        got[(int(k), cdef.supply_pin(supply).name)] = -float(amps)
    return got


def leakage(cdef, netlist, corner_name, run_dir):
    """{when: {power pin: pW}}: each input state's operating-point supply currents
    times the supply voltage (one instance per state)."""
    v = bench.levels(cdef, corner_name)
    log = Path(run_dir) / "leakage" / f"{cdef.name}.log"
    simulate(leakage_deck(cdef, netlist, corner_name), log.parent, name=cdef.name)
    amps = leakage_currents(cdef, log.read_text(errors="replace"))
    got = {}
    for k, st in enumerate(cdef.input_states()):
        got[state_when(cdef, st)] = {}
        for p in cdef.powers:
            if (k, p.name) not in amps:
                raise FlowError(f"{cdef.name} {corner_name}: no operating point for i(v{p.supply}s{k}) (log: {log})")
            got[state_when(cdef, st)][p.name] = amps[(k, p.name)] * v[p.supply] * 1e12
    return got


# The transient's operating point (the static currents an energy subtracts) must be
# the leakage deck's: lsup_fb_x1 has a second DC solution (its diode branch on, uA)
# that ngspice's gmin / source stepping lands on when a many-instance operating point
# does not converge directly (reltol 2e-5 and 1e-5 in a 12-instance deck).
OP_AGREE, OP_FLOOR_A = 0.01, 1e-15


def operating_point_problems(cdef, arcs_grid, leak, corner_name):
    """Each edge instance's operating-point supply currents against the leakage
    deck's for the same input state: within OP_AGREE (or OP_FLOOR_A)."""
    v = bench.levels(cdef, corner_name)
    bad = []
    for (inp, _, _, side), grid in arcs_grid:
        for state, level in (("lo", 0), ("hi", 1)):
            when = state_when(cdef, dict(side, **{inp: level}))
            for p in cdef.powers:
                want = leak[when][p.name] * 1e-12 / v[p.supply]
                for row in (r for rs in grid for r in rs):
                    got = row.get(f"i_{p.supply}_{state}")
                    if got is not None and abs(got - want) > max(OP_FLOOR_A, OP_AGREE * abs(want)):
                        bad.append(f"{p.name} current {got:.4g} A with {when}, the leakage deck's {want:.4g} A "
                                   f"(log: {row['log']})")
    return bad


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
    if bench.drives(cdef):
        work.append((bench.the_arc(cdef), None, None))      # the bench's pulse instance
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        done = list(pool.map(lambda w: characterise_slew(cdef, w[0], netlist, corner_name, w[1], w[2],
                                                         cell_dir), work))
    grids = [r for r, _ in done if r is not None]
    arcs_grid = [(arc, grids[k * len(SLEWS):(k + 1) * len(SLEWS)]) for k, arc in enumerate(cdef.arcs())]
    runs = {(*w[0][:2], w[2]): got for w, (_, got) in zip(work, done)}
    max_tr, max_cap = limits(cdef, arcs_grid, corner_name)
    leak = leakage(cdef, netlist, corner_name, cell_dir)
    bad = operating_point_problems(cdef, arcs_grid, leak, corner_name)
    if bad:
        raise FlowError(f"{cell} {corner_name}: a transient started from another DC state: {bad[0]}"
                        + (f" (and {len(bad) - 1} more)" if len(bad) > 1 else ""))
    return dict(cdef=cdef, area=area, arcs=arcs_grid, leakage=leak,
                max_transition=max_tr, max_capacitance=max_cap,
                bench=bench_result(cdef, corner_name, runs))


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
    # pg_pins, then pins, each in the definition's order (tests/gates/lvs.py gate_lvs_views_port_order)
    for p in cdef.pins:
        if p.is_signal:
            continue
        kind = "primary_power" if p.direction == "power" else "primary_ground"
        main = "      std_cell_main_rail : true;\n" if p.supply == ROW_SUPPLY else ""
        s.append(f"    pg_pin ({p.name}) {{\n      pg_type : {kind};\n"
                 f"      voltage_name : {p.name};\n{main}    }}\n")
    for p in cdef.pins:
        if p.direction == "input":
            s += input_text(p, data, grids, shifter)
        elif p.direction == "output":
            s += output_text(p, data)
    s.append("  }\n")
    return "".join(s)


def input_text(p, data, grids, shifter):
    """The Liberty lines of input pin `p`: its group with the capacitances."""
    rows = [row for (i, _), grid in grids.items() if i == p.name for rs in grid for row in rs]
    mean = lambda k: sum(row[k] for row in rows) / len(rows)   # noqa: E731
    s = [f"    pin ({p.name}) {{\n", '      direction : input;\n',
         f"      related_power_pin : {p.related_power};\n      related_ground_pin : {p.related_ground};\n"]
    if shifter:
        s.append(f"      input_signal_level : {p.related_power};\n      level_shifter_data_pin : true;\n")
    s += [f"      max_transition : {fmt(data['max_transition'][p.name])};\n",
          f"      capacitance : {fmt((mean('cap_rise') + mean('cap_fall')) / 2)};\n",
          f"      rise_capacitance : {fmt(mean('cap_rise'))};\n",
          f"      fall_capacitance : {fmt(mean('cap_fall'))};\n    }}\n"]
    return s


def output_text(o, data):
    """The Liberty lines of output pin `o`: its group with timing and internal_power."""
    cdef = data["cdef"]
    down = " + ".join([f"!{p.name}" for p in cdef.powers] + [cdef.ground.name])
    s = [f"    pin ({o.name}) {{\n", "      direction : output;\n", f'      function : "{o.function}";\n',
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
    return s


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


def default_run_dir(corner_name):
    """char.py's private run folder of a corner (make runs the corners in parallel)."""
    return BUILD / "char" / corner_name


def bench_path(run_dir, corner_name):
    """The bench's results beside the run folder: build/char/CORNER.bench.json by default."""
    return Path(run_dir).parent / f"{corner_name}.bench.json"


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
    # One private folder per corner: make runs the corners in parallel.
    run_dir = Path(a.run_dir) if a.run_dir else default_run_dir(a.corner)
    bench_json = bench_path(run_dir, a.corner)
    common.retire(out, bench_json)
    shutil.rmtree(run_dir, ignore_errors=True)
    data = [(cell, characterise(cell, a.corner, run_dir, a.pex_dir, a.gds_dir, a.jobs))
            for cell in a.cells]
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(out.name + ".tmp")
    tmp.write_text(library_text(a.corner, data))
    publish(tmp, out)
    print(f"wrote {out}")
    tmp = bench_json.with_name(bench_json.name + ".tmp")
    tmp.write_text(json.dumps({"corner": a.corner, "cells": {cell: d["bench"] for cell, d in data
                                                              if d["bench"] is not None}}, indent=1) + "\n")
    publish(tmp, bench_json)
    print(f"wrote {bench_json}")


if __name__ == "__main__":
    main_guard(main)
