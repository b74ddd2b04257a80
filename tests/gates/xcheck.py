"""Cross-check gates (issue 5, 14): the committed Liberty and the reports' bench
tables against a second, independent measurement path (tests/xcheck: own decks,
ngspice runner, waveform measurement, Liberty, LEF and cell-definition readers;
shares only the extracted netlists, the kit models and common.py with flow/).

gate_xcheck_<first word of the corner>, one per corner of spice.CORNERS (made in
a loop below, so a new corner gets its gate): reads views/coshift_<corner>.lib,
simulates every cell in one deck at the index points that cover every row and
every column of its tables (compare.checked_points, the report's bench point
among them), takes each pin's supply from the cell's definition and the corner's
name, and fails on any problem; on the same measurements every damaged copy of
tests/cases/liberty_damage.py must be caught by a problem naming the damaged
entry, and every reports/CELL.md bench-table figure of the cell at this corner is
checked against the bench point's measurement (compute once, compare twice).
gate_xcheck_waveform_math: the crossing and integral code against an RC circuit's
analytic response.  gate_xcheck_bad_input: a
missing Liberty, a missing netlist and a failing ngspice run each give one line
naming the file (and the log)."""
import importlib.util
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import common
from common import FlowError
from spice import CORNERS            # the corner names only

sys.path.insert(0, str(common.ROOT / "tests"))
from xcheck import area as xarea     # noqa: E402
from xcheck import compare as xc     # noqa: E402
from xcheck import definition, liberty, sim      # noqa: E402

_spec = importlib.util.spec_from_file_location("liberty_damage",
                                               common.ROOT / "tests" / "cases" / "liberty_damage.py")
damage = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(damage)

SHOWN = 5                            # problem lines quoted in a failure


def liberty_path(corner_name):
    return common.VIEWS / f"coshift_{corner_name}.lib"


def read_liberty(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing Liberty {path}")
    try:
        return liberty.parse(path)
    except liberty.LibertyError as e:
        raise FlowError(f"unreadable Liberty: {e}") from None


LEF = common.VIEWS / "coshift.lef"


def measure(lib, corner_name, run_dir):
    """The `measured` dict of compare.compare() for every cell of lib (netlists from
    build/pex; pins, supplies and voltages from cells/CELL/CELL.json and the corner's
    name; placement areas from views/coshift.lef): every index point of
    compare.plan() and, when the Liberty claims a max_capacitance inside its table,
    that point too (sim.measure_points: one op deck per cell, one transient per slew)."""
    u = xc.units(lib)
    sizes = xarea.sizes(LEF)
    measured = {"corner": corner_name, "corners": list(CORNERS), "cells": {}}
    decks = []
    for name, points in xc.plan(lib).items():
        netlist = common.BUILD / "pex" / f"{name}.spice"
        if not netlist.is_file():
            raise FlowError(f"missing netlist {netlist} (make pex)")
        cell = definition.read(name)
        ports = sim.subckt_ports(netlist, name)
        w, h = sizes.get(name, (None, None))
        m = {"ports": ports, "cell": cell, "in_supply": cell.rail(cell.inp),
             "out_supply": cell.rail(cell.out), "lef_area": None if w is None else w * h, "points": {}}
        measured["cells"][name] = m
        if set(ports) != set(cell.pins):
            continue                 # compare() reports the port mismatch
        # a max_capacitance inside the table is simulated where it is claimed
        limit = xc.claimed_limit(lib, xc.shape(lib, lib.sub("cell", name)[0]))
        asked = points + ([limit] if limit is not None else [])
        si = {p: (p[0] * u["time"] / 1e-9, p[1] * u["cap"] / 1e-12) for p in asked}
        decks.append((name, netlist, m, si, points, limit))

    def run(job):
        name, netlist, m, si, points, limit = job
        cell = m["cell"]
        got = sim.measure_points(netlist, name, cell.ports(), cell.inp, cell.out, m["in_supply"],
                                 m["out_supply"], corner_name, list(si.values()), Path(run_dir) / name)
        m["points"] = {p: got[si[p]] for p in points}
        if limit is not None:
            m["limit_point"] = (limit, got[si[limit]])
    with ThreadPoolExecutor(max_workers=sim.SLOTS) as pool:
        list(pool.map(run, decks))
    return measured


def damage_misses(text, measured, corner_name):
    """[label] of the damaged copies of `text` that no problem line names, and of
    the passing copies (within tolerance) that one does."""
    wrong = []
    for makers, must_fail in ((damage.ALL, True), (damage.PASSING, False)):
        for make in makers:
            for label, bad, pattern in make(text):
                problems = xc.compare(liberty.parse_text(bad, label), measured, corner_name)
                named = [p for p in problems if re.search(pattern, p)]
                if must_fail and not named:
                    wrong.append(f"{make.__name__}: {label} not caught ({len(problems)} other problems)")
                elif not must_fail and named:
                    wrong.append(f"{make.__name__}: {label} within tolerance but failed: {named[0]}")
    return wrong


def lef_misses(lib, measured, corner_name):
    """[label] of each cell whose MACRO missing from the LEF (its placement area None)
    is not named by a problem of its area."""
    wrong = []
    for name, m in measured["cells"].items():
        cells = dict(measured["cells"], **{name: dict(m, lef_area=None)})
        problems = xc.compare(lib, dict(measured, cells=cells), corner_name)
        if not any(re.match(rf"{name} area \[cell\]", p) for p in problems):
            wrong.append(f"{name}: no MACRO in the LEF not caught")
    return wrong


def run_cells_text(path):
    """The committed Liberty's text with the cell groups of this run's cells only
    (common.cells(): a test stage or $COSHIFT_CELLS checks some of the library):
    each of them must be in it, and each cell in it must be a cell of cells/."""
    text = read_liberty(path) and Path(path).read_text()
    have = sorted(g.name for g in liberty.parse_text(text, Path(path).name).sub("cell"))
    run, library = common.cells(), common.library_cells()
    missing, unknown = sorted(set(run) - set(have)), sorted(set(have) - set(library))
    assert not missing and not unknown, \
        f"{Path(path).name}: cells {' '.join(have)}, but cells/ holds {' '.join(library)}"
    for name in sorted(set(have) - set(run)):
        start = re.search(rf"^[ \t]*cell \({re.escape(name)}\) {{", text, re.M).start()
        depth, k = 0, text.index("{", start)
        while True:
            depth += {"{": 1, "}": -1}.get(text[k], 0)
            k += 1
            if depth == 0:
                break
        text = text[:start] + text[k:].lstrip("\n")
    return text


def check_corner(corner_name, run_dir):
    """The whole gate for one corner, on the committed Liberty."""
    unknown = sorted(p.name for p in common.VIEWS.glob("coshift_*.lib")
                     if p.name[len("coshift_"):-len(".lib")] not in CORNERS)
    assert not unknown, f"Liberty of an unknown corner in views/: {' '.join(unknown)}"
    path = liberty_path(corner_name)
    text = run_cells_text(path)
    lib = liberty.parse_text(text, path.name)
    measured = measure(lib, corner_name, run_dir)
    problems = xc.compare(lib, measured, corner_name)
    assert not problems, (f"{path.name}: {len(problems)} problems against the cross-check, first:\n"
                          + "\n".join(problems[:SHOWN]))
    missed = damage_misses(text, measured, corner_name) + lef_misses(lib, measured, corner_name)
    assert not missed, (f"{path.name}: {len(missed)} probes judged wrong, first:\n"
                        + "\n".join(missed[:SHOWN]))
    check_reports(corner_name, lib, measured)
    return measured


def _corner_gate(corner_name):
    def gate(run_dir):
        check_corner(corner_name, run_dir)
    gate.__name__ = f"gate_xcheck_{corner_name.split('_')[0]}"
    gate.__doc__ = f"views/coshift_{corner_name}.lib against the cross-check, and its damaged copies caught."
    return gate


for _corner in CORNERS:
    _gate = _corner_gate(_corner)
    assert _gate.__name__ not in globals(), f"two corners named {_gate.__name__}"
    globals()[_gate.__name__] = _gate


# ---------------------------------------------------------------- the measurement code itself
RC_R, RC_C, RC_V = 2e3, 100e-15, 1.0          # tau = 200 ps
RC_RAMP = 100e-12
RC_TOL = 1e-4                                  # relative, of tau (times) or of C V (charge)


def _rc_out(t):
    """Analytic output of an RC low-pass driven by a 0 -> RC_V ramp from T0 over RC_RAMP."""
    tau, x = RC_R * RC_C, t - sim.T0
    if x <= 0:
        return 0.0
    if x <= RC_RAMP:
        return RC_V / RC_RAMP * (x - tau * (1 - math.exp(-x / tau)))
    return RC_V - RC_V * tau / RC_RAMP * (math.exp(-(x - RC_RAMP) / tau) - math.exp(-x / tau))


def _rc_time(level):
    lo, hi = sim.T0, sim.TSTOP
    for _ in range(200):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if _rc_out(mid) < level else (lo, mid)
    return lo


def rc_problems(t, v, i):
    """Disagreements of the crossing and charge code on an RC waveform (times t,
    output v, source current i) with the analytic response, beyond RC_TOL."""
    tau, bad = RC_R * RC_C, []
    for pct in (20, 50, 80):
        got = sim.last_crossing(t, v, RC_V * pct / 100, 1)
        want = _rc_time(RC_V * pct / 100)
        if got is None or abs(got - want) > RC_TOL * tau:
            bad.append(f"RC {pct} % crossing at {got} s, analytic {want} s")
    q = sim.integral(t, [-x for x in i], sim.T0, sim.TSTOP)
    want = RC_C * _rc_out(sim.TSTOP)
    if abs(q - want) > RC_TOL * RC_C * RC_V:
        bad.append(f"RC charge {q} C, analytic {want} C")
    return bad


def gate_xcheck_waveform_math(run_dir):
    """sim.crossings/integral on an ngspice RC run at the reference step control
    (sim.REFERENCE, 0.25 ps; sim.STEPS' own error is measured on the cells by
    tests/xcheck/accuracy.py: on a linear RC nothing but its ceiling limits the
    step, and a 20 ps ceiling already left 9.4e-4 tau of the trapezoidal rule's
    error):
    20 %, 50 % and 80 % crossing
    times and the charge delivered over the window agree with the analytic
    response within RC_TOL; the waveform delayed by 1.5x the time tolerance
    either way, or its current scaled by 1.5x the charge tolerance, fails;
    0.5x passes."""
    common.kit()
    deck = "\n".join([
        "* RC check of the cross-check's waveform measurement",
        f"vin in 0 PWL(0 0 {sim.T0:.9g} 0 {sim.T0 + RC_RAMP:.9g} {RC_V})",
        f"r1 in out {RC_R}", f"c1 out 0 {RC_C}",
        ".control", f"set numdgt={sim.DIGITS}", "set wr_singlescale", "set wr_vecnames",
        *sim.REFERENCE.control(sim.REFERENCE.tend()), "wrdata tran.dat v(out) i(vin)",
        "quit", ".endc", ".end", ""])
    sim.run_ngspice(deck, run_dir, "rc", ["tran.dat"])
    w = sim.read_wrdata(Path(run_dir) / "tran.dat", ["v(out)", "i(vin)"])
    t, v, i = w["scale"], w["v(out)"], w["i(vin)"]
    bad = rc_problems(t, v, i)
    assert not bad, bad[0]
    tau = RC_R * RC_C
    for k in (1.5, -1.5, 0.5, -0.5):
        # charge: the current over the whole window scaled, so the charge moves k x tolerance
        scale = 1 + k * RC_TOL * RC_C * RC_V / (RC_C * _rc_out(sim.TSTOP))
        for what, probe in (("delayed", ([x + k * RC_TOL * tau for x in t], v, i)),
                            ("current", (t, v, [x * scale for x in i]))):
            got = rc_problems(*probe)
            assert bool(got) == (abs(k) > 1), \
                f"RC waveform {what} by {k:+g}x the tolerance: {got[:1] or 'passed'}"


def _one_line_error(fn):
    """The message of the FlowError that fn() raises (AssertionError if none, or not one line)."""
    try:
        fn()
    except FlowError as e:
        msg = str(e)
        assert msg and "\n" not in msg, f"not a one-line error: {msg!r}"
        return msg
    raise AssertionError(f"no FlowError from {fn}")


def gate_xcheck_bad_input(run_dir):
    """Missing Liberty, missing LEF, missing netlist (a Liberty cell without build/pex netlist) and
    an ngspice failure (tests/cases/bad_netlist.spice) each raise a one-line FlowError
    naming the file; the ngspice one names a log that exists."""
    common.kit()
    run_dir = Path(run_dir)
    missing = run_dir / "coshift_typ_1p20V_3p30V_25C.lib"
    msg = _one_line_error(lambda: read_liberty(missing))
    assert str(missing) in msg, f"missing Liberty: {msg}"
    missing_lef = run_dir / "coshift.lef"
    msg = _one_line_error(lambda: xarea.sizes(missing_lef))
    assert str(missing_lef) in msg, f"missing LEF: {msg}"

    corner_name = next(iter(CORNERS))
    text = liberty_path(corner_name).read_text()
    cell = liberty.parse_text(text).sub("cell")[0]
    renamed = "xcheck_no_such_cell"
    a = cell.args[0].span
    lib = liberty.parse_text(text[:a[0]] + renamed + text[a[1]:])
    msg = _one_line_error(lambda: measure(lib, corner_name, run_dir / "no_netlist"))
    assert str(common.BUILD / "pex" / f"{renamed}.spice") in msg, f"missing netlist: {msg}"

    bad, bad_cell = common.ROOT / "tests" / "cases" / "bad_netlist.spice", "lsup_cm_x1"
    pins = {p: p for p in sim.subckt_ports(bad, bad_cell)}
    msg = _one_line_error(lambda: sim.measure_edges(bad, bad_cell, pins, "A", "X", "VDD", "VDDH",
                                                    corner_name, 0.1, 0.01, run_dir / "ngspice_fails"))
    log = re.search(r"\(log: (.*)\)$", msg)
    assert log and Path(log.group(1)).is_file(), f"ngspice failure names no existing log: {msg}"


# ---------------------------------------------------------------- the reports' bench table
# Every figure of our cell's column of reports/CELL.md at this corner, against the
# bench point's measurement of the corner gate (compute once, compare twice),
# read with this path's own reader of the table.  The kit cell's columns are not
# re-simulated here (issue 14: the kit is measured once, into a committed fixture).
# (relative, absolute floor): the report prints 4 digits (0.05 %); measured agreement
# is 0.02 % for delays and currents, 0.3 % for the smallest energy (VDDL, A rising).
REPORT_TOL = {"s": (0.002, 0.0), "J": (0.01, 5e-19), "A": (0.002, 0.0), "um2": (0.0, 0.01)}
SI_TEXT = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
REPORT_SUPPLIES = {"VDDL": "vddl", "VDDH": "vddh"}    # report word -> the definition's supply
EDGE_WORDS = {"rising": "rise", "falling": "fall"}
STATE_WORDS = {"high": "hi", "low": "lo"}


def report_figure(label, r, area):
    """(unit, value) of a report row label from a sim.measure_points() result r (SI), or None."""
    m = re.match(r"delay (rise|fall)\b", label)
    if m:
        return "s", r[m.group(1)]["delay"]
    m = re.match(r"energy from (VDDL|VDDH), (\w+ (rising|falling)|full cycle)$", label)
    if m:
        pin = definition.SUPPLY_OF[REPORT_SUPPLIES[m.group(1)]]
        edges = [EDGE_WORDS[m.group(3)]] if m.group(3) else ["rise", "fall"]
        return "J", sum(r[e]["energy"][pin] for e in edges)
    m = re.match(r"static current from (VDDL|VDDH), \w+ (high|low)$", label)
    if m:
        return "A", r["static"][STATE_WORDS[m.group(2)]][definition.SUPPLY_OF[REPORT_SUPPLIES[m.group(1)]]]
    if label.startswith("area (layout bounding box"):
        return "um2", area
    return None


def read_report_table(text):
    """({row label: [cell texts]}, [(name, corner word)] of the value columns)."""
    rows = [[c.strip() for c in ln.strip().strip("|").split("|")]
            for ln in text.splitlines() if ln.startswith("|")]
    if len(rows) < 3 or rows[0][0] != "figure":
        raise FlowError("report has no figure table")
    cols = [tuple(h.rsplit(" ", 1)) for h in rows[0][1:]]
    return {r[0]: r[1:] for r in rows[2:] if len(r) == len(cols) + 1}, cols


def si_value(text):
    m = re.fullmatch(r"([-+0-9.eE]+) ?([afpnum]?)(s|J|A|um2)", text.strip())
    if not m:
        raise FlowError(f"report value '{text}' is not a number with a unit")
    return float(m.group(1)) * (1.0 if m.group(3) == "um2" else SI_TEXT[m.group(2)])


def report_problems(table, cols, measured):
    """One line per figure of the columns in `measured` ({(name, corner word): (result,
    area)}) outside REPORT_TOL of this path's measurement; a measured column missing
    from the table is a problem too."""
    bad = [f"report has no column '{' '.join(col)}'" for col in measured if col not in cols]
    known = 0
    for label, texts in table.items():
        for col, text in zip(cols, texts):
            if col not in measured:
                continue
            r, area = measured[col]
            fig = report_figure(label, r, area)
            if fig is None:
                continue
            known += 1
            unit, want = fig
            got = si_value(text)
            rel, floor = REPORT_TOL[unit]
            if want is None or abs(got - want) > max(floor, rel * abs(want)):
                bad.append(f"report {label}, {' '.join(col)}: {text}, cross-check {want:.6g} {unit}")
    if known == 0:
        bad.append("report table holds no figure this cross-check knows")
    return bad


def bench_result(m, u):
    """The measurement at the bench point (compare.BENCH) of a cell's `measured` entry."""
    want = (xc.BENCH[0] / u["time"], xc.BENCH[1] / u["cap"])
    for (slew, load), r in m["points"].items():
        if abs(slew / want[0] - 1) <= xc.INDEX_MATCH and abs(load / want[1] - 1) <= xc.INDEX_MATCH:
            return r
    raise AssertionError(f"the bench point {want} was not measured (not an index point of the Liberty)")


def report_misses(path, table, cols, col, measured):
    """[label] of the probes of one report column judged wrong: every figure moved by
    1.5x its tolerance either way must fail, by 0.5x must pass; the column swapped
    with its neighbour of the same corner (the kit cell's) must fail."""
    wrong = []
    i = cols.index(col)
    for label, texts in table.items():
        fig = report_figure(label, *measured[col])
        if fig is None:
            continue
        value = si_value(texts[i])
        rel, floor = REPORT_TOL[fig[0]]
        tol = max(floor, rel * abs(value))
        for k, must_fail in ((1.5, True), (-1.5, True), (0.5, False), (-0.5, False)):
            moved = dict(table)
            moved[label] = texts[:i] + [f"{value + k * tol:.9g} {fig[0]}"] + texts[i + 1:]
            if bool(report_problems(moved, cols, measured)) != must_fail:
                wrong.append(f"{path.name}: {label}, {' '.join(col)} moved by {k:+g}x its tolerance: "
                             f"{'not caught' if must_fail else 'caught'}")
    other = next((j for j, c in enumerate(cols) if c[1] == col[1] and j != i), None)
    if other is None:
        wrong.append(f"{path.name}: no second column at {col[1]} to swap with")
    else:
        swapped = list(cols)
        swapped[i], swapped[other] = cols[other], cols[i]
        if not report_problems(table, swapped, measured):
            wrong.append(f"{path.name}: the columns {' '.join(col)} and {' '.join(cols[other])} swapped: not caught")
    return wrong


def check_reports(corner_name, lib, measured):
    """Our cell's column of every reports/CELL.md at this corner against the bench
    point's measurement, and the column's probes."""
    u = xc.units(lib)
    word = corner_name.split("_")[0]
    for cell in common.cells():
        path = common.ROOT / "reports" / f"{cell}.md"
        assert path.is_file(), f"missing report {path}"
        text = path.read_text()
        title = re.match(r"# (\S+) vs the kit's (\S+)", text)
        assert title and title.group(1) == cell, f"{path.name}: no title '# {cell} vs the kit's CELL'"
        table, cols = read_report_table(text)
        col = (cell, word)
        mine = {col: (bench_result(measured["cells"][cell], u),
                      xarea.bbox_area(common.BUILD / "gds" / f"{cell}.gds", cell))}
        bad = report_problems(table, cols, mine)
        assert not bad, f"{path.name}: {len(bad)} figures disagree, first: " + "; ".join(bad[:SHOWN])
        wrong = report_misses(path, table, cols, col, mine)
        assert not wrong, f"{len(wrong)} report probes judged wrong, first:\n" + "\n".join(wrong[:SHOWN])
