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
  leakage_x2                one leakage_power value x2 (one copy per group)
  pin_cap_x2                capacitance, rise_capacitance, fall_capacitance x2 (one copy each)
  function_inverted         the output's function F -> !(F)
  voltage_map_swapped       voltage_map VDD and VDDH volts exchanged
  limits_beyond             max_capacitance, max_transition, default_max_transition x1.5 (beyond the last index)
Reads the text with the cross-check's Liberty reader (tests/xcheck/liberty.py),
whose spans say exactly which characters belong to an entry."""
import re

from xcheck import liberty

TABLE_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")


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


def _scaled_power(text, factor, tag):
    lib = liberty.parse_text(text)
    out = []
    for cell, owner, t in _tables(lib):
        if owner.kind != "internal_power":
            continue
        rows = [[f"{float(x) * factor:.9g}" for x in r] for r in _rows(t)]
        label = f"{cell.name} internal_power {owner.attr('related_pg_pin')} {t.kind} {tag}"
        out.append((label, _edit(text, _set_rows(t, rows)), cell.name + " " + _context(owner, t)))
    return out


def power_x2(text):
    return _scaled_power(text, 2.0, "x2")


def power_half(text):
    return _scaled_power(text, 0.5, "x0.5")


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


def leakage_x2(text):
    lib = liberty.parse_text(text)
    out = []
    for cell in lib.sub("cell"):
        for g in cell.sub("leakage_power"):
            when, pg = g.attr("when"), g.attr("related_pg_pin")
            edits = _attr_edits([g], "value", lambda g, old: f"{float(old) * 2:.9g}")
            out.append((f"{cell.name} leakage_power when {when} {pg} x2", _edit(text, edits),
                        rf"{cell.name} leakage_power \[when {re.escape(when)}, related_pg_pin {pg}\]"))
    assert out, "no leakage_power groups"
    return out


def pin_cap_x2(text):
    lib = liberty.parse_text(text)
    out = []
    for cell in lib.sub("cell"):
        for pin in cell.sub("pin"):
            if pin.attr("direction") != "input":
                continue
            for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
                edits = _attr_edits([pin], key, lambda g, old: f"{float(old) * 2:.9g}")
                assert edits, f"pin {pin.name} has no {key}"
                out.append((f"{cell.name} pin {pin.name} {key} x2", _edit(text, edits),
                            rf"{cell.name} {key} \[pin {pin.name}\]"))
    return out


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


ALL = (power_x2, power_half, delays_swapped, transitions_swapped, transposed, sense_inverted,
       power_pg_swapped, limits_smallest, leakage_x2, pin_cap_x2, function_inverted,
       voltage_map_swapped, limits_beyond)
