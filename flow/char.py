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
import sys
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
from common import BUILD, FlowError, check_cell, kit, main_guard, publish  # noqa: E402
from spice import ENERGY_WINDOW_NS, corner, header, simulate  # noqa: E402

# Index values: the kit's sg13g2_stdcell X1 slews and loads (a subset of its 7x7
# tables) plus the report bench's point, 0.6 ns (its 1 ns 0-100 % ramp) and 5 fF,
# so that the report and the Verilog model meet the tables on an index point.
SLEWS = (0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074)
LOADS = (0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108)
SLEW_LO, SLEW_HI = 0.2, 0.8            # transition thresholds, fraction of the pin's supply
RAMP_PER_SLEW = 1.0 / (SLEW_HI - SLEW_LO)   # 0-100 % ramp time per 20-80 % slew
# The edge starts at T_EDGE; the energy window ends at T_END; the run goes on a
# little past it (ngspice refuses a measure at its very last point).  TSTEP is
# ngspice's step, TMAX its ceiling.
T_EDGE = 1.0
T_END = T_EDGE + ENERGY_WINDOW_NS
T_STOP = T_END + 0.1
TSTEP = 0.001
TMAX = 0.001    # 1 ps: the fastest slew's VDD energy moved 1 % from 5 ps; now within 0.2 % of 0.25 ps
# Operating range the cell is characterised for (the kit's Liberty corners).
INPUT_VOLTAGE_RANGE = (1.08, 1.32)
OUTPUT_VOLTAGE_RANGE = (3.0, 3.6)

# Per cell: input, output, their supplies, function, shifter type.
RECIPES = {
    "lsup_cm_x1": dict(inp="A", out="X", in_supply="VDD", out_supply="VDDH",
                       function="A", shifter="LH", footprint="lsup"),
}
PINS = ("A", "X", "VDD", "VDDH", "VSS")  # subckt pin order (flow/README.md)
SUPPLIES = ("VDD", "VDDH")
DELAY_TEMPLATE = f"coshift_delay_{len(SLEWS)}x{len(LOADS)}"
ENERGY_TEMPLATE = f"coshift_energy_{len(SLEWS)}x{len(LOADS)}"
EDGES = ("rise", "fall")                 # of the input; the instance's start state is the other level


def recipe(cell):
    check_cell(cell)
    if cell not in RECIPES:
        raise FlowError(f"no characterisation recipe for cell '{cell}' in flow/char.py")
    return RECIPES[cell]


def supplies(corner_name):
    c = corner(corner_name)
    return {"VDD": c["vddl"], "VDDH": c["vddh"], "VSS": 0.0}


def pex_netlist(cell, pex_dir):
    path = Path(pex_dir) / f"{cell}.spice"
    if not path.is_file():
        raise FlowError(f"missing extracted netlist {path} (run make pex)")
    text = path.read_text(errors="replace")
    line = next((ln for ln in text.splitlines()
                 if ln.lower().startswith(".subckt") and ln.split()[1] == cell), None)
    if line is None:
        raise FlowError(f"unparsable netlist {path}: no .subckt {cell}")
    pins = tuple(line.split()[2:])
    if pins != PINS:
        raise FlowError(f"unparsable netlist {path}: pins {' '.join(pins)}, want {' '.join(PINS)}")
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


def deck(cell, netlist, corner_name, slew):
    """One transient: per load index a rising-input and a falling-input instance,
    each from its settled DC state, the edge at T_EDGE."""
    r = recipe(cell)
    v = supplies(corner_name)
    vin, vout = v[r["in_supply"]], v[r["out_supply"]]
    ramp = slew * RAMP_PER_SLEW
    start = {"rise": 0.0, "fall": vin}
    lines = [f"* {cell} {corner_name} slew {slew} ns", f".include {netlist}", header(corner_name)]
    for e in EDGES:
        v0 = start[e]
        lines.append(f"Vin_{e} in_{e} 0 PWL(0 {v0} {T_EDGE}n {v0} {T_EDGE + ramp:.6g}n {vin - v0})")
    meas = []
    lo, mid, hi = SLEW_LO * vout, 0.5 * vout, SLEW_HI * vout
    for j, load in enumerate(LOADS):
        for e in EDGES:
            k = f"{e[0]}{j}"                       # instance tag: r0, f0, r1, ...
            pins = {"A": f"a{k}", "X": f"x{k}", "VDD": f"vdd{k}", "VDDH": f"vddh{k}", "VSS": "0"}
            lines += [f"Va{k} in_{e} a{k} 0",
                      f"Vvdd{k} vdd{k} 0 {v['VDD']}",
                      f"Vvddh{k} vddh{k} 0 {v['VDDH']}",
                      f"XU{k} {' '.join(pins[p] for p in PINS)} {cell}",
                      f"CL{k} x{k} 0 {load}p"]
            x = f"v(x{k})"
            meas += [
                f".meas tran delay{k} trig v(in_{e}) val={vin / 2} cross=1 targ {x} val={mid} cross=1",
                f".meas tran tr{k} trig {x} val={lo if e == 'rise' else hi} cross=1 "
                f"targ {x} val={hi if e == 'rise' else lo} cross=1",
                f".meas tran xend{k} find {x} at={T_END}n",
                f".meas tran qa{k} integ i(va{k}) from={T_EDGE}n to={T_END}n",
            ]
            for s in ("vdd", "vddh"):
                meas += [f".meas tran q{s}{k} integ i(v{s}{k}) from={T_EDGE}n to={T_END}n",
                         f".meas tran i{s}{k} find i(v{s}{k}) at=0"]
    lines += [f".tran {TSTEP}n {T_STOP}n 0 {TMAX}n"] + meas + [".end", ""]
    return "\n".join(lines)


def characterise_slew(cell, netlist, corner_name, i, slew, run_dir):
    """Run one slew index; return per-load rows of figures (ns, pF, pJ, pW)."""
    r = recipe(cell)
    v = supplies(corner_name)
    vin, vout = v[r["in_supply"]], v[r["out_supply"]]
    log = Path(run_dir) / f"slew{i}" / f"{cell}.log"
    m = simulate(deck(cell, netlist, corner_name, slew), log.parent, name=cell)
    t50 = slew * RAMP_PER_SLEW / 2     # ns from the edge start to the input's 50 % point
    rows = []
    for j, load in enumerate(LOADS):
        def get(key, e):
            name = f"{key}{e[0]}{j}"
            if name not in m:
                raise FlowError(f"{cell} {corner_name}: measure {key} ({e} input) failed at slew "
                                f"{slew} ns, load {load} pF (log: {log})")
            return m[name]
        # Each edge must end on the output's far rail, else its figures are not of a full edge.
        end = {"rise": vout, "fall": 0.0}        # positive-unate (recipe function = input)
        for e in EDGES:
            if abs(get("xend", e) - end[e]) > 0.01 * vout:
                raise FlowError(f"{cell} {corner_name}: output did not settle to its rail after the "
                                f"{e} input edge at slew {slew} ns, load {load} pF (log: {log})")
        # settled DC current delivered by each supply: input low (the rising
        # instance's start) and input high (the falling one's)
        static = {st: {pg: -get(f"i{pg.lower()}", e) for pg in SUPPLIES}
                  for st, e in (("lo", "rise"), ("hi", "fall"))}
        row = {"cell_rise": get("delay", "rise") * 1e9, "cell_fall": get("delay", "fall") * 1e9,
               "rise_transition": get("tr", "rise") * 1e9, "fall_transition": get("tr", "fall") * 1e9,
               # Va's current runs from the stimulus into the pin: charge in is +integ
               "cap_rise": get("qa", "rise") / vin * 1e12, "cap_fall": -get("qa", "fall") / vin * 1e12}
        for pg in SUPPLIES:
            volt = v[pg]
            for e, before, after in (("rise", "lo", "hi"), ("fall", "hi", "lo")):
                drawn = -get(f"q{pg.lower()}", e)
                static_q = (static[before][pg] * t50 + static[after][pg] * (ENERGY_WINDOW_NS - t50)) * 1e-9
                energy = volt * (drawn - static_q)
                if pg == r["out_supply"]:
                    energy -= 0.5 * load * 1e-12 * volt ** 2
                row[f"{e}_power_{pg}"] = energy * 1e12
            for st in ("hi", "lo"):
                row[f"leak_{st}_{pg}"] = static[st][pg] * volt * 1e12
        rows.append(row)
    return rows


def characterise(cell, corner_name, run_dir, pex_dir, gds_dir, jobs):
    netlist = pex_netlist(cell, pex_dir).resolve()
    area = area_um2(cell, gds_dir)
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        grid = list(pool.map(lambda a: characterise_slew(cell, netlist, corner_name, a[0], a[1], run_dir),
                             enumerate(SLEWS)))
    return dict(area=area, grid=grid)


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
    r = recipe(cell)
    grid = data["grid"]
    i, o = r["inp"], r["out"]
    rows = [row for rs in grid for row in rs]
    mean = lambda k: sum(row[k] for row in rows) / len(rows)   # noqa: E731
    # Leakage per state: the operating point, the same in every instance (load is open at DC).
    leak = {st: {pg: grid[0][0][f"leak_{st}_{pg}"] for pg in SUPPLIES}
            for st in ("hi", "lo")}
    when = {"hi": f"{i}", "lo": f"!{i}"}
    total = sum(sum(d.values()) for d in leak.values()) / 2
    s = [f"  cell ({cell}) {{\n",
         f"    area : {fmt(data['area'])};\n",
         f'    cell_footprint : "{r["footprint"]}";\n',
         "    is_level_shifter : true;\n",
         f"    level_shifter_type : {r['shifter']};\n",
         f"    input_voltage_range ({fmt(INPUT_VOLTAGE_RANGE[0])}, {fmt(INPUT_VOLTAGE_RANGE[1])});\n",
         f"    output_voltage_range ({fmt(OUTPUT_VOLTAGE_RANGE[0])}, {fmt(OUTPUT_VOLTAGE_RANGE[1])});\n",
         f"    cell_leakage_power : {fmt(total)};\n"]
    # One group per state and supply (the kit's sg13g2_io style); OpenSTA sums the
    # supplies of a state.  A per-state total on top would be counted twice.
    for st in ("lo", "hi"):
        for pg in ("VDD", "VDDH"):
            s.append(f"    leakage_power () {{\n      when : \"{when[st]}\";\n"
                     f"      related_pg_pin : {pg};\n      value : {fmt(leak[st][pg])};\n    }}\n")
    s += [f"    pg_pin (VDD) {{\n      pg_type : primary_power;\n      voltage_name : VDD;\n"
          f"      std_cell_main_rail : true;\n    }}\n",
          f"    pg_pin (VDDH) {{\n      pg_type : primary_power;\n      voltage_name : VDDH;\n    }}\n",
          f"    pg_pin (VSS) {{\n      pg_type : primary_ground;\n      voltage_name : VSS;\n    }}\n"]
    s += [f"    pin ({i}) {{\n", '      direction : input;\n',
          f"      related_power_pin : {r['in_supply']};\n      related_ground_pin : VSS;\n",
          f"      input_signal_level : {r['in_supply']};\n      level_shifter_data_pin : true;\n",
          f"      max_transition : {fmt(SLEWS[-1])};\n",
          f"      capacitance : {fmt((mean('cap_rise') + mean('cap_fall')) / 2)};\n",
          f"      rise_capacitance : {fmt(mean('cap_rise'))};\n",
          f"      fall_capacitance : {fmt(mean('cap_fall'))};\n    }}\n"]
    s += [f"    pin ({o}) {{\n", "      direction : output;\n", f'      function : "{r["function"]}";\n',
          f"      related_power_pin : {r['out_supply']};\n      related_ground_pin : VSS;\n",
          f'      power_down_function : "!{r["in_supply"]} + !{r["out_supply"]} + VSS";\n',
          f"      min_capacitance : {fmt(LOADS[0])};\n      max_capacitance : {fmt(LOADS[-1])};\n",
          "      timing () {\n", f'        related_pin : "{i}";\n',
          "        timing_sense : positive_unate;\n        timing_type : combinational;\n"]
    for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        s.append(table(key, DELAY_TEMPLATE, grid, key, "        "))
    s.append("      }\n")
    for pg in (r["in_supply"], r["out_supply"]):
        s.append(f'      internal_power () {{\n        related_pin : "{i}";\n        related_pg_pin : {pg};\n')
        for edge in ("rise", "fall"):
            s.append(table(f"{edge}_power", ENERGY_TEMPLATE, grid, f"{edge}_power_{pg}", "        "))
        s.append("      }\n")
    s.append("    }\n  }\n")
    return "".join(s)


def library_text(corner_name, cells_data):
    c = corner(corner_name)
    name = f"coshift_{corner_name}"
    idx = (f'    index_1 ("{", ".join(fmt(s) for s in SLEWS)}");\n'
           f'    index_2 ("{", ".join(fmt(x) for x in LOADS)}");\n')
    head = f"""/* coshift level-shifter library, corner {corner_name}: mos {c['mos'][4:]}, {c['temp']} C,
   VDD (VDDL) {c['vddl']} V, VDDH {c['vddh']} V.  Written by flow/char.py from the Magic-extracted
   netlists (build/pex) with ngspice; do not edit by hand.
   Every edge starts from the settled DC state (operating point) of the level it leaves.
   Thresholds: delays from an input at 50 % of its own supply (A: VDD) to an output at
   50 % of its own supply (X: VDDH); transitions 20 % to 80 % of the pin's own supply.
   internal_power: energy per output edge drawn from each supply (related_pg_pin) over
   {fmt(ENERGY_WINDOW_NS)} ns from the start of the input edge, the settled static current of the
   state before and after the input's 50 % point removed, and 1/2 C V^2 of the load removed
   from the output's supply.  leakage_power: operating-point currents per state. */
library ({name}) {{
  comment : "coshift level shifters, {corner_name}";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  voltage_map (VDD, {fmt(c['vddl'])});
  voltage_map (VDDH, {fmt(c['vddh'])});
  voltage_map (VSS, 0);
  default_cell_leakage_power : 0;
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
        recipe(cell)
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
