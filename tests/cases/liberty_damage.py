"""Damaged copies of a Liberty text for the cross-check gates (tests/gates/xcheck.py),
made by scripted edits of the real file so that they follow every re-characterisation.
Every function takes the text and returns [(label, damaged text, pattern)]: one copy
per damaged entry, and a regular expression that a problem line of the cross-check
must match for the damage to count as caught (it names the damaged entry).

  power_x2 / power_half     every value of one internal_power table x2 / x0.5 (one copy per table)
  delays_swapped            cell_rise <-> cell_fall in every timing group
  transitions_swapped       rise_transition <-> fall_transition
  transposed                one table's values[i][j] -> values[j][i], indices kept (one copy per table)
  sense_inverted            positive_unate <-> negative_unate
  power_pg_swapped          internal_power related_pg_pin VDD <-> VDDH
  limits_smallest           max_capacitance = smallest load index; max_transition = smallest slew index
  values_x2                 each leakage_power value, cell_leakage_power, and each input pin's
                            capacitance, rise_capacitance, fall_capacitance x2 (one copy each)
  just_past                 every table and value 1.5x its tolerance (compare.TOLERANCES) up and
                            down, one copy each; every delay table +6 % and -6 %
  function_inverted         the output's function F -> !(F)
  voltage_map_swapped       voltage_map VDD and VDDH volts exchanged
  limits_beyond             max_capacitance, max_transition, default_max_transition x1.5 (beyond the last index)
  limits_in_table_past      a max_capacitance inside the table (below the largest load index)
                            x(1 +- 1.5 LIMIT_TOL)
  rows_exchanged            slew rows 1 and 2 exchanged in every table of every cell (the planted
                            error of issue 14), in each table alone, and each pair of neighbouring
                            rows exchanged in every table
  columns_exchanged         the same for load columns
  area_damaged              area from the all-layer bounding box (build/gds); area x(1 +- 1.5 AREA_TOL)
  lh_as_hl                  every LH cell written as HL: level_shifter_type, the voltage ranges and
                            input_signal_level swapped together, and each alone
  power_down_damaged        power_down_function without each of its terms (!VDD, !VDDH, VSS)
  related_pins_damaged      each signal pin's related_power_pin set to the other power pin, its
                            related_ground_pin to a power pin
  pg_pins_damaged           each pg_pin's pg_type flipped (power <-> ground), its voltage_name set to
                            another supply's; std_cell_main_rail moved from the vddl pin to the other
  shifter_flags_damaged     is_level_shifter false and removed, level_shifter_data_pin removed,
                            is_isolation_cell true added
PASSING (within, limits_in_table_within, area_within): every table and value 0.5x its tolerance up
and down, a max_capacitance inside the table x(1 +- 0.5 LIMIT_TOL), the area x(1 +- 0.5 AREA_TOL);
the cross-check must name none.
Reads the text with the cross-check's Liberty reader (tests/xcheck/liberty.py),
whose spans say exactly which characters belong to an entry."""
import re

import common
from xcheck import area, liberty
from xcheck.compare import AREA_TOL, LIMIT_TOL, TOLERANCES, checked_points, units

POWER_KINDS = ("rise_power", "fall_power")
TABLE_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition") + POWER_KINDS


def _edit(text, edits):
    """text with each ((start, end), new) replaced; spans must not overlap."""
    for (a, b), new in sorted(edits, key=lambda e: e[0][0], reverse=True):
        text = text[:a] + new + text[b:]
    return text


def _tables(lib):
    """(cell, owner group, table group) of every table of every output pin."""
    for cell in lib.sub("cell"):
        for pin in cell.sub("pin"):
            for owner in pin.groups:
                for t in owner.groups:
                    if t.kind in TABLE_KINDS:
                        yield cell, owner, t


def _context(owner, t):
    """The pattern that a problem about table t names."""
    if owner.kind == "internal_power":
        return rf"internal_power/{t.kind} \[related_pg_pin {re.escape(owner.attr('related_pg_pin'))},"
    return rf"{t.kind} \["


def _rows(t):
    return [[x.strip() for x in v.text.split(",")] for v in liberty.complex_once(t, "values")]


def _set_rows(t, rows):
    """Edits that write rows (lists of number strings) into t's values."""
    return [(v.span, '"' + ", ".join(r) + '"') for v, r in zip(liberty.complex_once(t, "values"), rows)]


def _scaled_tables(text, factor, tag, kinds):
    """One copy per table of `kinds` with every value x factor."""
    lib = liberty.parse_text(text)
    out = []
    for cell, owner, t in _tables(lib):
        if t.kind not in kinds:
            continue
        rows = [[f"{float(x) * factor:.9g}" for x in r] for r in _rows(t)]
        pg = f" {owner.attr('related_pg_pin')}" if owner.kind == "internal_power" else ""
        label = f"{cell.name} {owner.kind}{pg} {t.kind} {tag}"
        out.append((label, _edit(text, _set_rows(t, rows)), cell.name + " " + _context(owner, t)))
    return out


def power_x2(text):
    return _scaled_tables(text, 2.0, "x2", POWER_KINDS)


def power_half(text):
    return _scaled_tables(text, 0.5, "x0.5", POWER_KINDS)


def _renamed(text, a, b):
    """Every table group a renamed b and b renamed a."""
    lib = liberty.parse_text(text)
    edits = []
    for cell, owner, t in _tables(lib):
        if t.kind in (a, b):
            start = t.span[0]
            edits.append(((start, start + len(t.kind)), b if t.kind == a else a))
    return [(f"{a} <-> {b}", _edit(text, edits), rf"\b({a}|{b}) \[")]


def delays_swapped(text):
    return _renamed(text, "cell_rise", "cell_fall")


def transitions_swapped(text):
    return _renamed(text, "rise_transition", "fall_transition")


def transposed(text):
    lib = liberty.parse_text(text)
    out = []
    for cell, owner, t in _tables(lib):
        rows = _rows(t)
        if any(len(r) != len(rows) for r in rows):
            raise ValueError(f"{t.kind} at line {t.line} is not square: it cannot be transposed in place")
        cols = [list(c) for c in zip(*rows)]
        label = f"{cell.name} {owner.kind} {owner.attr('related_pg_pin') or ''} {t.kind} transposed"
        out.append((label, _edit(text, _set_rows(t, cols)), cell.name + " " + _context(owner, t)))
    return out


def _attr_edits(groups, key, new):
    """Edits setting simple attribute `key` of each group to new(group, old text)."""
    return [(g.attrs[key].span, new(g, g.attrs[key].text)) for g in groups if key in g.attrs]


def _all(lib, kind):
    found, todo = [], [lib]
    while todo:
        g = todo.pop()
        found += [s for s in g.groups if s.kind == kind]
        todo += g.groups
    return found


def sense_inverted(text):
    lib = liberty.parse_text(text)
    flip = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}
    edits = _attr_edits(_all(lib, "timing"), "timing_sense", lambda g, old: flip.get(old, old))
    assert edits, "no timing_sense to invert"
    return [("timing_sense inverted", _edit(text, edits), r"timing_sense \[")]


def power_pg_swapped(text):
    lib = liberty.parse_text(text)
    flip = {"VDD": "VDDH", "VDDH": "VDD"}
    edits = _attr_edits(_all(lib, "internal_power"), "related_pg_pin", lambda g, old: flip.get(old, old))
    assert edits, "no internal_power related_pg_pin to swap"
    return [("internal_power related_pg_pin VDD <-> VDDH", _edit(text, edits),
             r"internal_power/\w+ \[related_pg_pin VDDH?,")]


def _indices(lib, cell):
    """(slew indices, load indices) of all tables of a cell."""
    tabs = [liberty.table(lib, t) for c, _, t in _tables(lib) if c is cell]
    return [x for tb in tabs for x in tb.index_1], [x for tb in tabs for x in tb.index_2]


def _limit_copies(text, pick, tag):
    """One copy per limit: max_capacitance (output) and max_transition (input) set to
    pick(indices) of the cell's loads / slews, and with pick given, the library's
    default_max_transition as well."""
    lib = liberty.parse_text(text)
    out = []
    for key, direction, axis in (("max_capacitance", "output", 1), ("max_transition", "input", 0)):
        edits = []
        for cell in lib.sub("cell"):
            idx = _indices(lib, cell)[axis]
            pins = [p for p in cell.sub("pin") if p.attr("direction") == direction]
            edits += _attr_edits(pins, key, lambda g, old, v=pick(idx): f"{v:.9g}")
        assert edits, f"no {key} to change"
        out.append((f"{key} {tag}", _edit(text, edits), rf"{key} \[pin"))
    return out


def limits_smallest(text):
    return _limit_copies(text, min, "= smallest index")


def limits_beyond(text):
    out = _limit_copies(text, lambda idx: max(idx) * 1.5, "= 1.5 x largest index")
    lib = liberty.parse_text(text)
    edits = _attr_edits([lib], "default_max_transition", lambda g, old: f"{float(old) * 1.5:.9g}")
    assert edits, "no default_max_transition"
    out.append(("default_max_transition x1.5", _edit(text, edits), r"default_max_transition \[library"))
    return out


def _in_table_caps(text, k):
    """One copy per output whose max_capacitance lies inside its table (below the
    largest load index), that value x(1 + k LIMIT_TOL) for k = +-`k`."""
    lib = liberty.parse_text(text)
    out = []
    for cell in lib.sub("cell"):
        loads = _indices(lib, cell)[1]
        for pin in cell.sub("pin"):
            cap = pin.attr("max_capacitance")
            if pin.attr("direction") != "output" or cap is None or not float(cap) < max(loads):
                continue
            for sign in (1, -1):
                f = 1 + sign * k * LIMIT_TOL
                edits = _attr_edits([pin], "max_capacitance", lambda g, old, f=f: f"{float(old) * f:.9g}")
                out.append((f"{cell.name} max_capacitance inside the table x{f:.6g}", _edit(text, edits),
                            rf"{cell.name} max_capacitance \[pin {pin.name}\]"))
    return out


def limits_in_table_past(text):
    return _in_table_caps(text, 1.5)


def limits_in_table_within(text):
    return _in_table_caps(text, 0.5)


def _scaled_values(text, factor):
    """One copy per simple value the cross-check measures, x factor(entry):
    each leakage_power value (per group), cell_leakage_power, and each input
    pin's capacitance, rise_capacitance and fall_capacitance."""
    lib = liberty.parse_text(text)
    out = []

    def copy(label, groups, key, entry, pattern):
        f = factor(entry)
        edits = _attr_edits(groups, key, lambda g, old: f"{float(old) * f:.9g}")
        assert edits, f"{label}: no {key}"
        out.append((f"{label} x{f:.4g}", _edit(text, edits), pattern))

    for cell in lib.sub("cell"):
        for g in cell.sub("leakage_power"):
            when, pg = g.attr("when"), g.attr("related_pg_pin")
            copy(f"{cell.name} leakage_power when {when} {pg}", [g], "value", "leakage_power",
                 rf"{cell.name} leakage_power \[when {re.escape(when)}, related_pg_pin {pg}\]")
        copy(f"{cell.name} cell_leakage_power", [cell], "cell_leakage_power", "cell_leakage_power",
             rf"{cell.name} cell_leakage_power \[")
        for pin in cell.sub("pin"):
            if pin.attr("direction") != "input":
                continue
            for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
                copy(f"{cell.name} pin {pin.name} {key}", [pin], key, key,
                     rf"{cell.name} {key} \[pin {pin.name}\]")
    assert any("leakage_power when" in o[0] for o in out), "no leakage_power groups"
    return out


def values_x2(text):
    return _scaled_values(text, lambda entry: 2.0)


def _near_limit(text, k):
    """Every table and every value moved k times its own tolerance (relative)."""
    out = []
    for kind in TABLE_KINDS:
        f = 1 + k * TOLERANCES[kind].rel
        out += _scaled_tables(text, f, f"x{f:.4f} ({k:+g} x tolerance)", (kind,))
    return out + _scaled_values(text, lambda entry: 1 + k * TOLERANCES[entry].rel)


def just_past(text):
    """Each entry 1.5x its tolerance off, both ways; and every delay table +6 %
    and -6 % (the issue's probe of a re-simulated arc, far past 0.1 %)."""
    out = _near_limit(text, 1.5) + _near_limit(text, -1.5)
    for f in (1.06, 0.94):
        out += _scaled_tables(text, f, f"x{f:g}", ("cell_rise", "cell_fall"))
    return out


def within(text):
    """Each entry 0.5x its tolerance off, both ways: the cross-check must still
    pass it (no problem line may name the entry)."""
    return _near_limit(text, 0.5) + _near_limit(text, -0.5)


def function_inverted(text):
    lib = liberty.parse_text(text)
    pins = [p for c in lib.sub("cell") for p in c.sub("pin") if "function" in p.attrs]
    edits = _attr_edits(pins, "function", lambda g, old: f'"!({old})"')
    assert edits, "no function to invert"
    return [("function inverted", _edit(text, edits), r"function \[")]


def voltage_map_swapped(text):
    lib = liberty.parse_text(text)
    vm = {args[0].text: args[1] for args in lib.complex.get("voltage_map", [])}
    assert "VDD" in vm and "VDDH" in vm, "voltage_map lacks VDD or VDDH"
    edits = [(vm["VDD"].span, vm["VDDH"].text), (vm["VDDH"].span, vm["VDD"].text)]
    return [("voltage_map VDD <-> VDDH", _edit(text, edits), r"voltage_map\(VDDH?\)")]


# ---------------------------------------------------------------- rows and columns
ANY_TABLE = r"(cell_rise|cell_fall|rise_transition|fall_transition|internal_power/\w+) \["


def _exchanged(text, axis, a, b, only=None):
    """text with index positions a and b exchanged along axis (0: slew rows, 1: load
    columns) in every table, or in the table group `only`."""
    lib = liberty.parse_text(text)
    edits = []
    for cell, owner, t in _tables(lib):
        if only is not None and t.span != only.span:
            continue
        rows = _rows(t)
        if axis == 0:
            rows[a], rows[b] = rows[b], rows[a]
        else:
            for r in rows:
                r[a], r[b] = r[b], r[a]
        edits += _set_rows(t, rows)
    return _edit(text, edits)


def _moved(lib, t, axis, a, b):
    """The largest move, in multiples of the entry's tolerance (its relative part,
    and the absolute floor of a table whose values change sign), of a checked
    entry of table t when positions a and b are exchanged along axis."""
    tab, u = liberty.table(lib, t), units(lib)
    tol = TOLERANCES[t.kind]
    vals = [x for r in tab.rows for x in r]
    floor = tol.floor / u["energy"] if min(vals) < 0 < max(vals) else 0.0
    swap = {a: b, b: a}
    worst = 0.0
    for i, j in checked_points(tab, u):
        ii, jj = (swap.get(i, i), j) if axis == 0 else (i, swap.get(j, j))
        old, new = tab.at(i, j), tab.at(ii, jj)
        worst = max(worst, abs(new - old) / max(tol.rel * abs(old), floor, 1e-300))
    return worst


def _exchange_copies(text, axis, word):
    """Every pair of neighbouring positions exchanged in every table; and in each table
    alone, positions 1 and 2 or, where they agree within twice the tolerance at every
    checked entry (nothing to catch: the table is right within it), the first pair
    that does not."""
    lib = liberty.parse_text(text)
    first = next(_tables(lib))[2]
    n = len(_rows(first)) if axis == 0 else len(_rows(first)[0])
    out = [(f"{word}s {k} and {k + 1} exchanged in every table", _exchanged(text, axis, k, k + 1), ANY_TABLE)
           for k in range(n - 1)]
    for cell, owner, t in _tables(lib):
        pg = f" {owner.attr('related_pg_pin')}" if owner.kind == "internal_power" else ""
        pairs = [(1, 2)] + [(k, k + 1) for k in range(n - 1) if k != 1]
        k = next((a for a, b in pairs if _moved(lib, t, axis, a, b) > 2), None)
        if k is not None:
            out.append((f"{cell.name} {owner.kind}{pg} {t.kind} {word}s {k} and {k + 1} exchanged",
                        _exchanged(text, axis, k, k + 1, t), cell.name + " " + _context(owner, t)))
    return out


def rows_exchanged(text):
    return _exchange_copies(text, 0, "slew row")


def columns_exchanged(text):
    return _exchange_copies(text, 1, "load column")


# ---------------------------------------------------------------- area
def _area_copies(text, new):
    """One copy per cell with its area new(cell name, old value)."""
    lib = liberty.parse_text(text)
    out = []
    for cell in lib.sub("cell"):
        value, tag = new(cell.name, float(cell.attr("area")))
        out.append((f"{cell.name} area {tag}", _edit(text, _attr_edits([cell], "area", lambda g, o: f"{value:.9g}")),
                    rf"{cell.name} area \[cell\]"))
    return out


def area_damaged(text):
    bbox = _area_copies(text, lambda name, old: (
        area.bbox_area(common.BUILD / "gds" / f"{name}.gds", name), "from the all-layer bounding box"))
    return bbox + [c for k in (1.5, -1.5) for c in _area_copies(
        text, lambda name, old, k=k: (old * (1 + k * AREA_TOL), f"x(1 {k:+g} x AREA_TOL)"))]


def area_within(text):
    return [c for k in (0.5, -0.5) for c in _area_copies(
        text, lambda name, old, k=k: (old * (1 + k * AREA_TOL), f"x(1 {k:+g} x AREA_TOL)"))]


# ---------------------------------------------------------------- attributes from the definition
def _line_of(text, span):
    """The span of the whole line holding span (its newline included)."""
    start = text.rfind("\n", 0, span[0]) + 1
    end = text.find("\n", span[1])
    return (start, len(text) if end < 0 else end + 1)


def _cells_of_kind(lib, kind):
    return [c for c in lib.sub("cell") if c.attr("level_shifter_type") == kind]


def _pin(cell, direction):
    return next(p for p in cell.sub("pin") if p.attr("direction") == direction)


def lh_as_hl(text):
    """Every LH cell written as HL: level_shifter_type, the input and output voltage
    ranges and input_signal_level (the output's supply), together and each alone."""
    lib = liberty.parse_text(text)
    parts = {"level_shifter_type": [], "voltage_range": [], "input_signal_level": []}
    for cell in _cells_of_kind(lib, "LH"):
        parts["level_shifter_type"] += _attr_edits([cell], "level_shifter_type", lambda g, o: "HL")
        ins, outs = (liberty.complex_once(cell, k) for k in ("input_voltage_range", "output_voltage_range"))
        parts["voltage_range"] += [(a.span, b.text) for a, b in zip(ins, outs)] + \
            [(b.span, a.text) for a, b in zip(ins, outs)]
        out_supply = _pin(cell, "output").attr("related_power_pin")
        parts["input_signal_level"] += _attr_edits([_pin(cell, "input")], "input_signal_level",
                                                   lambda g, o: out_supply)
    assert all(parts.values()), "no LH cell with level-shifter attributes"
    out = [("every LH cell written as HL", _edit(text, [e for v in parts.values() for e in v]),
            r"(level_shifter_type|voltage_range|input_signal_level) \[")]
    out += [(f"{key} of every LH cell as HL", _edit(text, edits), rf"\w*{key} \[")
            for key, edits in parts.items()]
    return out


def power_down_damaged(text):
    """power_down_function of every output without each of its terms in turn."""
    lib = liberty.parse_text(text)
    outs = [p for c in lib.sub("cell") for p in c.sub("pin") if "power_down_function" in p.attrs]
    assert outs, "no power_down_function"
    terms = [t.strip() for t in outs[0].attr("power_down_function").split("+")]
    out = []
    for drop in terms:
        edits = _attr_edits(outs, "power_down_function", lambda g, old, d=drop: '"' + " + ".join(
            t for t in (x.strip() for x in old.split("+")) if t != d) + '"')
        out.append((f"power_down_function without {drop}", _edit(text, edits), r"power_down_function \["))
    return out


def related_pins_damaged(text):
    """Each signal pin's related_power_pin set to the cell's other power pin (one copy
    per pin kind: every cell's input, every cell's output); each related_ground_pin
    set to the pin's related power pin."""
    lib = liberty.parse_text(text)
    out = []
    for direction in ("input", "output"):
        power, ground = [], []
        for cell in lib.sub("cell"):
            pwr = [g.name for g in cell.sub("pg_pin") if g.attr("pg_type") == "primary_power"]
            pin = _pin(cell, direction)
            other = next(n for n in pwr if n != pin.attr("related_power_pin"))
            power += _attr_edits([pin], "related_power_pin", lambda g, o, n=other: n)
            ground += _attr_edits([pin], "related_ground_pin", lambda g, o: g.attr("related_power_pin"))
        out += [(f"related_power_pin of every {direction} swapped", _edit(text, power), r"related_power_pin \[pin"),
                (f"related_ground_pin of every {direction} a power pin", _edit(text, ground),
                 r"related_ground_pin \[pin")]
    return out


def pg_pins_damaged(text):
    """Each pg_pin (by name, in every cell): pg_type flipped; voltage_name set to
    another pg_pin's; and std_cell_main_rail moved to the other power pin."""
    lib = liberty.parse_text(text)
    cells = lib.sub("cell")
    names = [g.name for g in cells[0].sub("pg_pin")]
    flip = {"primary_power": "primary_ground", "primary_ground": "primary_power"}
    out = []
    for name in names:
        pgs = [g for c in cells for g in c.sub("pg_pin", name)]
        other = next(n for n in names if n != name)
        out.append((f"pg_pin {name} pg_type flipped", _edit(text, _attr_edits(pgs, "pg_type", lambda g, o: flip[o])),
                    rf"pg_type \[pg_pin {name}\]"))
        out.append((f"pg_pin {name} voltage_name {other}",
                    _edit(text, _attr_edits(pgs, "voltage_name", lambda g, o, n=other: n)),
                    rf"voltage_name \[pg_pin {name}\]"))
    edits = []
    for c in cells:
        main = [g for g in c.sub("pg_pin") if g.attr("std_cell_main_rail") == "true"]
        to = next(g for g in c.sub("pg_pin") if g.attr("pg_type") == "primary_power" and g not in main)
        edits += [(_line_of(text, g.attrs["std_cell_main_rail"].span), "") for g in main]
        edits.append(((to.attrs["voltage_name"].span[1] + 1,) * 2, "\n      std_cell_main_rail : true;"))
    out.append(("std_cell_main_rail moved to the other power pin", _edit(text, edits), r"std_cell_main_rail \["))
    return out


def shifter_flags_damaged(text):
    lib = liberty.parse_text(text)
    cells = [c for c in lib.sub("cell") if "is_level_shifter" in c.attrs]
    ins = [_pin(c, "input") for c in cells]
    assert cells, "no level shifter"
    return [
        ("is_level_shifter false", _edit(text, _attr_edits(cells, "is_level_shifter", lambda g, o: "false")),
         r"is_level_shifter \["),
        ("is_level_shifter removed",
         _edit(text, [(_line_of(text, c.attrs["is_level_shifter"].span), "") for c in cells]), r"is_level_shifter \["),
        ("level_shifter_data_pin removed",
         _edit(text, [(_line_of(text, p.attrs["level_shifter_data_pin"].span), "") for p in ins]),
         r"level_shifter_data_pin \["),
        ("is_isolation_cell true added",
         _edit(text, [((c.attrs["is_level_shifter"].span[1] + 1,) * 2, "\n    is_isolation_cell : true;")
                      for c in cells]), r"is_isolation_cell \["),
    ]


ALL = (power_x2, power_half, delays_swapped, transitions_swapped, transposed, sense_inverted,
       power_pg_swapped, limits_smallest, values_x2, function_inverted,
       voltage_map_swapped, limits_beyond, limits_in_table_past, just_past,
       rows_exchanged, columns_exchanged, area_damaged, lh_as_hl, power_down_damaged,
       related_pins_damaged, pg_pins_damaged, shifter_flags_damaged)
# copies the cross-check must pass: no problem line may match their pattern
PASSING = (within, limits_in_table_within, area_within)
