"""A parsed Liberty against the cross-check's own measurements: one line per
problem, naming cell, entry, its related pin/edge/state, the index point, the
Liberty value, the measured value and the tolerance.

`plan(lib)` says what to simulate (per cell: the distinct (slew, load) index
points); `compare(lib, measured, corner_name)` checks every entry against
`measured` = {'corner': name, 'corners': [every corner's name], 'cells': {cell:
{'ports': [...], 'cell': definition.Cell, 'in_supply', 'out_supply' (sim names,
from the definition), 'lef_area': um2 or None, 'points': {(slew, load):
sim.measure_points() result}}}}.  No pin's supply or voltage is taken from the
Liberty under test: they come from the cell's definition and the corner's name.
Index points are taken by position so that every row and every column of a
table is measured: the diagonal (i, i) (continued along the last row or column
of a table that is not square), the two off corners (first slew, last load) and
(last slew, first load), and the report's bench point (BENCH, an index point)."""
import itertools
import re
from dataclasses import dataclass

from . import liberty
from .liberty import LibertyError
from .sim import corner


@dataclass(frozen=True)
class Tol:
    rel: float                # of the measured value
    floor: float = 0.0        # absolute, SI (J); used only where a table's values cross zero

    def limit(self, measured, scale, crosses_zero=False):
        """Allowed |liberty - measured| in Liberty units (scale: SI per Liberty unit)."""
        return max(self.rel * abs(measured), self.floor / scale if crosses_zero else 0.0)

    def __str__(self):
        return f"{self.rel * 100:g} %"


# One tolerance per entry type, from the agreement measured against the Liberty
# with a margin of 2x or more; each still catches every damaged copy of
# tests/cases/liberty_damage.py.  Agreement at the nine checked points of every
# table, three corners (views/ from flow/char.py at a 2 ps step, this path at
# sim.STEPS, whose own error against 0.25 ps references is 0.003 % on delays and
# 0.040 % on transitions):
#  delays 0.1 %: worst 0.020 % (fast cell_rise at the fastest slew); where rise and
#    fall delays differ least at a checked point they differ by 0.71 % (lsup_cm_x1
#    typ, the bench point), elsewhere 1.3 % or more.
#  transitions 0.2 %: worst 0.096 % (fast rise_transition at the fastest slew).
#  energies 1 %: worst 0.44 % (VDD rise_power at the fastest slew, largest load).
#    A table whose values change sign (VDD rise_power, VDDH fall_power) also gets a
#    5e-19 J floor, below 1 % of its smallest magnitude at a checked point (7.0e-17 J).
#  leakage 0.1 %: worst 0.043 % (lsup_fb_x1, VDDH with A high: 0.44 pA held by fA
#    currents; the operating point at reltol 1e-5, sim.OP_RELTOL).
#  input capacitance 0.1 %: worst 0.014 %; the 9-point mean against the Liberty's
#    36-point mean.
TOLERANCES = {
    "cell_rise": Tol(0.001), "cell_fall": Tol(0.001),
    "rise_transition": Tol(0.002), "fall_transition": Tol(0.002),
    "rise_power": Tol(0.01, 5e-19), "fall_power": Tol(0.01, 5e-19),
    "leakage_power": Tol(0.001), "cell_leakage_power": Tol(0.001),
    "capacitance": Tol(0.001), "rise_capacitance": Tol(0.001), "fall_capacitance": Tol(0.001),
}
INDEX_MATCH = 1e-9            # relative: a limit "equal to" an index value
# Liberty area against the LEF's placement area (SIZE x BY y): the Liberty prints 6
# digits (half a unit of the 6th is 5e-6 relative); a 5 nm wider cell moves it 5e-4.
AREA_TOL = 1e-5
# The report's bench point (the documents' 1 ns edge, 0.6 ns 20-80 %, into 5 fF),
# an index point of every table: the report meets the Liberty there unchanged.
BENCH = (0.6e-9, 5e-15)       # s, F
VOLT_MATCH = 1e-9             # V
# A max_capacitance inside the table: simulated here at the claimed load and the
# largest slew, the output's transition t there gives this path's own limit,
# claim x (largest slew index / t) (transition near-proportional to load there;
# lsup_fb_x1 at slow: t within 0.002 % of the index, so the estimate is the claim
# itself).  The claim must lie within LIMIT_TOL of it.
LIMIT_TOL = 0.005
THRESHOLDS = {"input_threshold_pct_rise": 50, "input_threshold_pct_fall": 50,
              "output_threshold_pct_rise": 50, "output_threshold_pct_fall": 50,
              "slew_lower_threshold_pct_rise": 20, "slew_lower_threshold_pct_fall": 20,
              "slew_upper_threshold_pct_rise": 80, "slew_upper_threshold_pct_fall": 80,
              "slew_derate_from_library": 1}
TEMPLATE_VARIABLES = {"variable_1": ("input_net_transition", "input_transition_time"),
                      "variable_2": ("total_output_net_capacitance",)}
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
SI_PREFIX = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
UNIT_RE = re.compile(r"^\s*([0-9.]+)\s*([munpf]?)(s|F|W|V)\s*$")
STATES = {False: "lo", True: "hi"}     # input level -> measured state


def _unit(text, base):
    """SI value of a unit string such as '1ns', '1pW', or ('1', 'pf') joined; None if unknown."""
    m = UNIT_RE.match(text.replace("pf", "pF").replace("ff", "fF").replace("nf", "nF"))
    if not m or m.group(3) != base:
        return None
    return float(m.group(1)) * SI_PREFIX[m.group(2)]


def units(lib):
    """{'time', 'cap', 'energy', 'leak', 'volt'} in SI, or a LibertyError naming the unknown one."""
    cap = liberty.complex_once(lib, "capacitive_load_unit")
    found = {"time": _unit(lib.attr("time_unit", ""), "s"),
             "cap": _unit("".join(v.text for v in cap), "F") if cap and len(cap) == 2 else None,
             "leak": _unit(lib.attr("leakage_power_unit", ""), "W"),
             "volt": _unit(lib.attr("voltage_unit", ""), "V")}
    bad = [k for k, v in found.items() if v is None]
    if bad:
        raise LibertyError(f"unknown or missing unit(s): {' '.join(bad)}")
    found["energy"] = found["cap"] * found["volt"] ** 2     # internal_power tables: C V^2
    return found


def _position(index, value):
    """Position of value in an index list, or None."""
    found = [k for k, x in enumerate(index) if abs(x - value) <= INDEX_MATCH * abs(value)]
    return found[0] if found else None


def bench_position(tab, u):
    """(i, j) of the bench point BENCH in a table, or None when it is not an index point."""
    i, j = _position(tab.index_1, BENCH[0] / u["time"]), _position(tab.index_2, BENCH[1] / u["cap"])
    return None if i is None or j is None else (i, j)


def checked_points(tab, u):
    """[(i, j)] index positions measured in a table: every row and every column
    (the diagonal, continued along the last row or column), the two off corners,
    and the bench point."""
    n1, n2 = len(tab.index_1), len(tab.index_2)
    pts = {(min(k, n1 - 1), min(k, n2 - 1)) for k in range(max(n1, n2))} | {(0, n2 - 1), (n1 - 1, 0)}
    bench = bench_position(tab, u)
    return sorted(pts | ({bench} if bench else set()))


# ---------------------------------------------------------------- the cell's shape
@dataclass
class CellShape:
    cell: object              # the Liberty group
    inp: object               # input pin group
    out: object               # output pin group
    pins: list                # signal pin names
    pg: dict                  # pg_pin name -> voltage_name
    tables: list              # [(kind, owner group, liberty.Table)] of the output pin


def shape(lib, cell):
    """The pins, supplies and tables of a one-input, one-output cell (LibertyError otherwise)."""
    where = f"cell {cell.name}"
    pins = cell.sub("pin")
    ins = [p for p in pins if p.attr("direction") == "input"]
    outs = [p for p in pins if p.attr("direction") == "output"]
    if len(ins) != 1 or len(outs) != 1 or len(pins) != 2:
        raise LibertyError(f"{where}: the cross-check handles one input and one output pin")
    pg = {g.name: g.attr("voltage_name") for g in cell.sub("pg_pin")}
    tables = []
    for g in outs[0].groups:
        if g.kind in ("timing", "internal_power"):
            for t in g.groups:
                if t.kind in DELAY_TABLES + POWER_TABLES:
                    tables.append((t.kind, g, liberty.table(lib, t)))
    return CellShape(cell, ins[0], outs[0], [p.name for p in pins], pg, tables)


def plan(lib):
    """{cell: sorted [(slew, load)] in Liberty units}: the index points to simulate."""
    u = units(lib)
    out = {}
    for cell in lib.sub("cell"):
        s = shape(lib, cell)
        out[cell.name] = sorted({(t.index_1[i], t.index_2[j]) for _, _, t in s.tables
                                 for i, j in checked_points(t, u)})
    return out


# ---------------------------------------------------------------- comparison
def _fmt(x):
    return f"{x:.6g}"


class Report:
    """Problem lines, and every numeric check made (for the agreement figures)."""
    def __init__(self):
        self.lines = []
        self.checks = []      # (cell, entry, ctx, point, liberty, measured, limit)

    def add(self, line):
        self.lines.append(line)

    def value(self, cell, entry, ctx, point, lib_value, measured, unit, tol, scale=1.0,
              crosses_zero=False):
        """One numeric check in Liberty units: a problem line if outside the tolerance."""
        if measured is None:
            self.add(f"{cell} {entry} [{ctx}] at {point}: liberty {_fmt(lib_value)} {unit}, "
                     f"measured nothing (no output edge)")
            return
        lim = tol.limit(measured, scale, crosses_zero)
        self.checks.append((cell, entry, ctx, point, lib_value, measured, lim))
        if not abs(lib_value - measured) <= lim:
            self.add(f"{cell} {entry} [{ctx}] at {point}: liberty {_fmt(lib_value)} {unit}, "
                     f"measured {_fmt(measured)} {unit}, tolerance {tol} (= {lim:.3g} {unit})")


def _library_checks(lib, c, rep):
    expected = f"coshift_{c['name']}"
    if lib.name != expected:
        rep.add(f"library name {lib.name}: measured corner is {expected}")
    vmap = {}
    for args in lib.complex.get("voltage_map", []):
        if len(args) != 2:
            rep.add("library voltage_map: not (name, volts)")
            continue
        vmap[args[0].text] = float(args[1].text)
    for name, volts in c["supplies"].items():
        if name not in vmap or abs(vmap[name] - volts) > 1e-9:
            rep.add(f"library voltage_map({name}): liberty {vmap.get(name)}, corner name says {volts:g} V")
    for name in sorted(set(vmap) - set(c["supplies"])):
        rep.add(f"library voltage_map({name}): not a supply of corner {c['name']}")
    t = lib.attr("nom_temperature")
    if t is None or abs(float(t) - c["temp"]) > 1e-9:
        rep.add(f"library nom_temperature: liberty {t}, corner name says {c['temp']:g}")
    for key, want in THRESHOLDS.items():
        got = lib.attr(key)
        if got is None or float(got) != want:
            rep.add(f"library {key}: liberty {got}, the measurement uses {want}")
    for kind in liberty.TEMPLATE_KINDS:
        for tmpl in lib.sub(kind):
            for var, allowed in TEMPLATE_VARIABLES.items():
                if tmpl.attr(var) not in allowed:
                    rep.add(f"library {kind}({tmpl.name}) {var}: liberty {tmpl.attr(var)}, "
                            f"expected {' or '.join(allowed)}")
    return vmap


def _edges(cellname, m, rep):
    """{'rise'|'fall' output edge: input edge} from the simulation; None if not clean."""
    pairs = {}
    for point, r in m["points"].items():
        got = {r[e]["out_edge"]: e for e in ("rise", "fall")}
        if set(got) != {"rise", "fall"}:
            rep.add(f"{cellname} output edges at {point}: input rise -> {r['rise']['out_edge']}, "
                    f"input fall -> {r['fall']['out_edge']} (not one rising and one falling)")
            continue
        if pairs and pairs != got:
            rep.add(f"{cellname} output edges at {point}: the sense changes between index points")
        pairs = pairs or got
    return pairs or None


def _truth_table(expr, names):
    """[value for every assignment of names] of a Liberty function, or the LibertyError text."""
    try:
        return [liberty.evaluate(expr, dict(zip(names, bits)))
                for bits in itertools.product((False, True), repeat=len(names))]
    except LibertyError as e:
        return str(e)


def _same_function(rep, where, got, want, names):
    """A problem line unless the Liberty function `got` equals `want` on every assignment."""
    if got is None:
        rep.add(f"{where}: missing, the definition gives \"{want}\"")
    elif _truth_table(got, names) != _truth_table(want, names):
        rep.add(f"{where}: liberty \"{got}\", the definition gives \"{want}\"")


def _range(rep, where, got, want):
    """A problem line unless a complex attribute (lo, hi) equals want."""
    vals = [float(v.text) for v in got[0]] if got and len(got) == 1 and len(got[0]) == 2 else None
    if vals is None or any(abs(a - b) > VOLT_MATCH for a, b in zip(vals, want)):
        rep.add(f"{where}: liberty {vals}, the supply's range over the corners is ({want[0]:g}, {want[1]:g})")


def _definition_checks(s, cell, corners, corner_name, vmap, rep):
    """Pins, pg_pins, related pins, power_down_function and level-shifter and
    isolation attributes of one Liberty cell against its definition and the
    corners' names (nothing taken from the Liberty decides what is expected)."""
    name = cell.name
    g = s.cell
    lib_pins = {p.name: p for p in g.sub("pin")}
    lib_pg = {p.name: p for p in g.sub("pg_pin")}
    sig = cell.of("input") + cell.of("output")
    pg = cell.of("power") + cell.of("ground")
    for what, have, want in (("pins", lib_pins, sig), ("pg_pins", lib_pg, pg)):
        if set(have) != set(want):
            rep.add(f"{name} {what}: liberty {' '.join(sorted(have))}, the definition has {' '.join(sorted(want))}")
    volts = {p: cell.volts(p, corner_name) for p in pg}
    for p in pg:
        if p not in lib_pg:
            continue
        want = "primary_ground" if cell.pins[p]["direction"] == "ground" else "primary_power"
        got = lib_pg[p].attr("pg_type")
        if got != want:
            rep.add(f"{name} pg_type [pg_pin {p}]: liberty {got}, the definition makes it {want}")
        vname = lib_pg[p].attr("voltage_name")
        v = vmap.get(vname)
        if v is None or abs(v - volts[p]) > VOLT_MATCH:
            rep.add(f"{name} voltage_name [pg_pin {p}]: {vname} is {v} V in the voltage_map, but {p} "
                    f"carries {cell.pins[p].get('supply', 'ground')} = {volts[p]:g} V at this corner")
        # the row's rail: the vddl supply (the one the stdcell rows carry)
        main = cell.pins[p].get("supply") == "vddl"
        if (lib_pg[p].attr("std_cell_main_rail") == "true") != main:
            rep.add(f"{name} std_cell_main_rail [pg_pin {p}]: liberty {lib_pg[p].attr('std_cell_main_rail')}, "
                    f"expected {'true' if main else 'none'} (the row's rail carries vddl)")
    for p in sig:
        if p not in lib_pins:
            continue
        d = cell.pins[p]
        for key, want in (("direction", d["direction"]), ("related_power_pin", d["related_power"]),
                          ("related_ground_pin", d["related_ground"])):
            got = lib_pins[p].attr(key)
            if got != want:
                rep.add(f"{name} {key} [pin {p}]: liberty {got}, the definition gives {want}")
    out = lib_pins.get(cell.out)
    if out is not None:
        _same_function(rep, f"{name} function [pin {cell.out}] (definition)", out.attr("function"),
                       cell.pins[cell.out]["function"], [cell.inp])
        # an output is off when any power pin is off or the ground pin is on
        down = " + ".join([f"!{p}" for p in cell.of("power")] + cell.of("ground"))
        _same_function(rep, f"{name} power_down_function [pin {cell.out}]", out.attr("power_down_function"),
                       down, pg)
    # level shifter: the input's supply is not the output's
    v_in, v_out = (volts[cell.pins[p]["related_power"]] for p in (cell.inp, cell.out))
    s_in, s_out = (cell.pins[cell.pins[p]["related_power"]]["supply"] for p in (cell.inp, cell.out))
    shifter = s_in != s_out
    iso = cell.kind == "iso"
    for key, want in (("is_level_shifter", shifter), ("is_isolation_cell", iso)):
        got = g.attr(key)
        if (got == "true") != want or (got is not None and got not in ("true", "false")):
            rep.add(f"{name} {key} [cell]: liberty {got}, expected {'true' if want else 'none'}")
    keys = ("level_shifter_type", "input_voltage_range", "output_voltage_range")
    if not shifter:
        for key in keys:
            if key in g.attrs or key in g.complex:
                rep.add(f"{name} {key} [cell]: given, but the cell shifts no level")
        return
    kind = "LH" if v_in < v_out else "HL"
    if g.attr("level_shifter_type") != kind:
        rep.add(f"{name} level_shifter_type [cell]: liberty {g.attr('level_shifter_type')}, the input's "
                f"supply is {v_in:g} V and the output's {v_out:g} V: {kind}")
    if cell.kind != kind:
        rep.add(f"{name} definition kind {cell.kind}: its supplies make it {kind}")
    for key, supply in (("input_voltage_range", s_in), ("output_voltage_range", s_out)):
        vs = [corner(cn)["supplies"][cell.sim_supply(next(p for p in cell.of("power")
                                                         if cell.pins[p]["supply"] == supply))]
              for cn in corners]
        _range(rep, f"{name} {key} [cell]", g.complex.get(key), (min(vs), max(vs)))
    if cell.inp in lib_pins:
        pin = lib_pins[cell.inp]
        related = lib_pg.get(cell.pins[cell.inp]["related_power"])
        want = related.attr("voltage_name") if related is not None else None
        if pin.attr("input_signal_level") != want or want is None:
            rep.add(f"{name} input_signal_level [pin {cell.inp}]: liberty {pin.attr('input_signal_level')}, "
                    f"the voltage of its related power pin {cell.pins[cell.inp]['related_power']} is {want}")
        if pin.attr("level_shifter_data_pin") != "true":
            rep.add(f"{name} level_shifter_data_pin [pin {cell.inp}]: liberty "
                    f"{pin.attr('level_shifter_data_pin')}, expected true")


def _cell_checks(lib, u, c, vmap, cellname, m, corners, rep):
    s = shape(lib, lib.sub("cell", cellname)[0])
    cell = m["cell"]
    nets = set(s.pins) | set(s.pg)
    if set(m["ports"]) != nets:
        rep.add(f"{cellname} netlist ports {' '.join(m['ports'])}: liberty pins and pg_pins are "
                f"{' '.join(sorted(nets))}")
        return
    _definition_checks(s, cell, corners, c["name"], vmap, rep)
    area = s.cell.attr("area")
    if m["lef_area"] is None:
        rep.add(f"{cellname} area [cell]: liberty {area}, no MACRO {cellname} in the LEF")
    elif area is None or abs(float(area) - m["lef_area"]) > AREA_TOL * m["lef_area"]:
        rep.add(f"{cellname} area [cell]: liberty {area}, the LEF's placement area is "
                f"{m['lef_area']:.6g} um2 (tolerance {AREA_TOL:g})")
    if (s.inp.name, s.out.name) != (cell.inp, cell.out):
        return                       # _definition_checks named the pins
    # sim names of the supplies of the Liberty's pg_pins, and their voltages: from the definition
    pg_sim = {p: cell.sim_supply(p) for p in s.pg if p in cell.pins and p not in (cell.inp, cell.out)}
    pg_volts = {p: c["supplies"][x] for p, x in pg_sim.items()}
    vin, vout = c["supplies"][m["in_supply"]], c["supplies"][m["out_supply"]]
    inp, points = s.inp.name, m["points"]
    for tab in (t for _, _, t in s.tables):
        if bench_position(tab, u) is None:
            rep.add(f"{cellname} {tab.group.kind} [line {tab.group.line}]: the bench point "
                    f"({BENCH[0] * 1e9:g} ns, {BENCH[1] * 1e12:g} pF) is not an index point")
    if not points:
        rep.add(f"{cellname}: no table index points, nothing measured")
        return
    edges = _edges(cellname, m, rep)

    # full swing at every measured point; function from the operating points
    for point, r in sorted(points.items()):
        for e in ("rise", "fall"):
            if not r[e]["full_swing"]:
                rep.add(f"{cellname} full swing [input {e}] at {point}: output does not reach "
                        f"within 10 % of its rails (levels {r['level']})")
    any_point = points[min(points)]
    func = s.out.attr("function")
    if func is None:
        rep.add(f"{cellname} function of {s.out.name}: missing")
    else:
        for level in (False, True):
            try:
                want = liberty.evaluate(func, {inp: level})
            except LibertyError as e:
                rep.add(f"{cellname} function of {s.out.name}: {e}")
                break
            got = any_point["level"][STATES[level]] > vout / 2
            if want != got:
                rep.add(f"{cellname} function [{inp}={int(level)}] of {s.out.name}: liberty "
                        f"\"{func}\" gives {int(want)}, operating point {any_point['level'][STATES[level]]:.3g} V")

    # timing: sense and the four tables
    timings = s.out.sub("timing")
    if len(timings) != 1:
        rep.add(f"{cellname} timing of {s.out.name}: {len(timings)} groups, expected one from {inp}")
    for g in timings:
        ctx = f"related_pin {g.attr('related_pin')}"
        if g.attr("related_pin") != inp:
            rep.add(f"{cellname} timing [{ctx}]: not the input {inp}")
        if g.attr("timing_type", "combinational") != "combinational":
            rep.add(f"{cellname} timing_type [{ctx}]: {g.attr('timing_type')}, measured combinational")
        if edges:
            sense = "positive_unate" if edges["rise"] == "rise" else "negative_unate"
            if g.attr("timing_sense") != sense:
                rep.add(f"{cellname} timing_sense [{ctx}]: liberty {g.attr('timing_sense')}, "
                        f"measured {sense}")
    for g in s.out.groups:
        want = {"timing": DELAY_TABLES, "internal_power": POWER_TABLES}.get(g.kind, ())
        for kind in want:
            if len(g.sub(kind)) != 1:
                rep.add(f"{cellname} {kind} [{g.kind} line {g.line}]: {len(g.sub(kind))} tables, expected one")
    # internal_power groups: one per supply that has a voltage
    powered = [p for p in s.pg if pg_volts.get(p)]
    ipg = [g.attr("related_pg_pin") for g in s.out.sub("internal_power")]
    for p in powered:
        if ipg.count(p) != 1:
            rep.add(f"{cellname} internal_power [related_pg_pin {p}]: {ipg.count(p)} groups, expected one")
    for kind, g, tab in s.tables:
        out_edge = "rise" if kind.startswith("rise") or kind == "cell_rise" else "fall"
        if g.kind == "internal_power":
            pgp = g.attr("related_pg_pin")
            entry, ctx = f"internal_power/{kind}", f"related_pg_pin {pgp}, output {out_edge}"
            if g.attr("related_pin") != inp:
                rep.add(f"{cellname} {entry} [{ctx}]: related_pin {g.attr('related_pin')}, not {inp}")
            if pgp not in powered:
                rep.add(f"{cellname} {entry} [{ctx}]: related_pg_pin is not a powered pg_pin")
                continue
        else:
            entry, ctx = kind, f"related_pin {g.attr('related_pin')}, output {out_edge}"
        checks = []
        for i, j in checked_points(tab, u):
            point = (tab.index_1[i], tab.index_2[j])
            where = f"index [{i}][{j}] = ({_fmt(point[0])} ns, {_fmt(point[1])} pF)"
            r = points.get(point)
            if r is None or not edges:
                rep.add(f"{cellname} {entry} [{ctx}] at {where}: not measured")
                continue
            e = r[edges[out_edge]]
            if kind in ("cell_rise", "cell_fall"):
                meas, unit, scale = e["delay"], "ns", u["time"]
            elif kind in ("rise_transition", "fall_transition"):
                meas, unit, scale = e["transition"], "ns", u["time"]
            else:
                load = point[1] * u["cap"]
                meas = e["energy"][pg_sim[pgp]] - (0.5 * load * vout ** 2
                                                    if pg_sim[pgp] == m["out_supply"] else 0.0)
                unit, scale = "pJ" if u["energy"] == 1e-12 else f"x{u['energy']:g} J", u["energy"]
            checks.append((where, tab.at(i, j), None if meas is None else meas / scale, unit, scale))
        signs = {m > 0 for _, _, m, _, _ in checks if m}
        for where, lib_value, meas, unit, scale in checks:
            rep.value(cellname, entry, ctx, where, lib_value, meas, unit, TOLERANCES[kind], scale,
                      crosses_zero=len(signs) == 2)

    # leakage per state and supply, and the cell's mean
    leak = {}
    for g in s.cell.sub("leakage_power"):
        when, pgp = g.attr("when"), g.attr("related_pg_pin")
        ctx = f"when {when}, related_pg_pin {pgp}"
        try:
            states = [STATES[v] for v in (False, True) if liberty.evaluate(when or "", {inp: v})]
        except LibertyError as e:
            rep.add(f"{cellname} leakage_power [{ctx}]: {e}")
            continue
        if len(states) != 1 or pgp not in powered:
            rep.add(f"{cellname} leakage_power [{ctx}]: not one input state of one powered supply")
            continue
        if (states[0], pgp) in leak:
            rep.add(f"{cellname} leakage_power [{ctx}]: given twice")
        leak[states[0], pgp] = g
        meas = any_point["static"][states[0]][pg_sim[pgp]] * pg_volts[pgp] / u["leak"]
        rep.value(cellname, "leakage_power", ctx, "the operating point", float(g.attr("value", "nan")),
                  meas, "pW" if u["leak"] == 1e-12 else f"x{u['leak']:g} W", TOLERANCES["leakage_power"])
    for st in STATES.values():
        for p in powered:
            if (st, p) not in leak:
                rep.add(f"{cellname} leakage_power [state {st}, related_pg_pin {p}]: missing")
    total = sum(any_point["static"][st][pg_sim[p]] * pg_volts[p] for st in STATES.values()
                for p in powered) / len(STATES) / u["leak"]
    rep.value(cellname, "cell_leakage_power", "mean over states", "the operating point",
              float(s.cell.attr("cell_leakage_power", "nan")), total, "pW", TOLERANCES["cell_leakage_power"])

    # input pin capacitance: mean over the measured points
    caps = pin_caps(points, vin, u["cap"])
    means = {k: sum(v) / len(v) for k, v in caps.items()}
    means["capacitance"] = (means["rise_capacitance"] + means["fall_capacitance"]) / 2
    for key, meas in means.items():
        rep.value(cellname, key, f"pin {inp}", f"mean of {len(points)} points",
                  float(s.inp.attr(key, "nan")), meas, "pF", TOLERANCES[key])

    # limits: equal to the extreme index, and the cell shown to work there
    slews = [x for _, _, t in s.tables for x in t.index_1]
    loads = [x for _, _, t in s.tables for x in t.index_2]
    for _, _, t in s.tables:
        for name, idx in (("index_1", t.index_1), ("index_2", t.index_2)):
            if any(b <= a for a, b in zip(idx, idx[1:])):
                rep.add(f"{cellname} {t.group.kind} {name}: not strictly increasing")
    # max_capacitance: the largest load, within the table, at which the output's
    # transition stays within the largest slew index (the table's own limit for
    # the next stage); measured here at the largest load.  When it is met there the
    # limit is the largest load index; otherwise it lies below it.
    at_max_load = [r[e]["transition"] for (sl, ld), r in points.items() if ld == max(loads)
                   for e in ("rise", "fall") if r[e]["transition"] is not None]
    cap_ok = bool(at_max_load) and max(at_max_load) / u["time"] <= max(slews)
    limits = [(s.inp, "max_transition", max(slews), "largest slew index"),
              (s.out, "min_capacitance", min(loads), "smallest load index"),
              (lib, "default_max_transition", max(slews), "largest slew index")]
    if cap_ok:
        limits.append((s.out, "max_capacitance", max(loads), "largest load index (output transition "
                       f"{_fmt(max(at_max_load) / u['time'])} <= largest slew index there)"))
    else:
        got = s.out.attr("max_capacitance")
        claimed = m.get("limit_point")
        if got is None or not float(got) < max(loads) * (1 - INDEX_MATCH) or claimed is None:
            rep.add(f"{cellname} max_capacitance [pin {s.out.name}]: liberty {got}, but the output "
                    f"transition at the largest load exceeds the largest slew index")
        else:
            # this path's limit from its simulation at the claimed load (largest slew)
            (sl, ld), r = claimed
            worst = max((r[e]["transition"] or float("inf")) for e in ("rise", "fall")) / u["time"]
            own = ld * max(slews) / worst
            if not all(r[e]["full_swing"] for e in ("rise", "fall")) or \
                    abs(float(got) / own - 1) > LIMIT_TOL:
                rep.add(f"{cellname} max_capacitance [pin {s.out.name}]: liberty {got}, this path "
                        f"{_fmt(own)} (output transition {_fmt(worst)} at {_fmt(ld)}; tolerance {LIMIT_TOL:g})")
    for owner, key, want, what in limits:
        got = owner.attr(key)
        name = f"pin {owner.name}" if owner is not lib else "library"
        if got is None or abs(float(got) - want) > INDEX_MATCH * want:
            rep.add(f"{cellname} {key} [{name}]: liberty {got}, {what} {_fmt(want)}")
    corner_pt = (max(slews), max(loads))
    r = points.get(corner_pt)
    if r is None or not all(r[e]["full_swing"] and r[e]["delay"] is not None for e in ("rise", "fall")):
        rep.add(f"{cellname} max_transition/max_capacitance: not shown to work at "
                f"({_fmt(corner_pt[0])} ns, {_fmt(corner_pt[1])} pF)")


def claimed_limit(lib, s):
    """(largest slew, max_capacitance) when the Liberty claims a max_capacitance
    below the largest load index (the output's transition reaches the largest
    slew index inside the table), else None."""
    loads = [x for _, _, t in s.tables for x in t.index_2]
    slews = [x for _, _, t in s.tables for x in t.index_1]
    got = s.out.attr("max_capacitance")
    try:
        cap = float(got)
    except (TypeError, ValueError):
        return None
    return (max(slews), cap) if loads and min(loads) < cap < max(loads) * (1 - INDEX_MATCH) else None


def pin_caps(points, vin, cap_unit):
    """{'rise_capacitance'|'fall_capacitance': [per measured point]}: charge into the
    input over the window / the input's swing, in units of cap_unit."""
    return {"rise_capacitance": [r["rise"]["charge_in"] / vin / cap_unit for r in points.values()],
            "fall_capacitance": [-r["fall"]["charge_in"] / vin / cap_unit for r in points.values()]}


def compare(lib, measured, corner_name):
    """[problem line] of the Liberty `lib` against `measured` (see the module text)."""
    return check(lib, measured, corner_name).lines


def check(lib, measured, corner_name):
    """The Report of the Liberty `lib` against `measured`."""
    rep = Report()
    c = corner(corner_name)
    try:
        u = units(lib)
    except LibertyError as e:
        rep.add(f"library units: {e}")
        return rep
    vmap = _library_checks(lib, c, rep)
    libcells = {g.name for g in lib.sub("cell")}
    for name in sorted(libcells ^ set(measured["cells"])):
        rep.add(f"{name}: in {'the Liberty' if name in libcells else 'the measurements'} only")
    for name in sorted(libcells & set(measured["cells"])):
        try:
            _cell_checks(lib, u, c, vmap, name, measured["cells"][name], measured["corners"], rep)
        except LibertyError as e:
            rep.add(f"{name}: {e}")
    return rep
