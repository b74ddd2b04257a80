#!/usr/bin/env python3
"""report.py CELL...: measure each cell (build/pex/CELL.spice, Magic-extracted)
and the kit's sg13g2_LevelUp (the kit's own sg13g2_io.spi) on the one bench
(flow/bench.py) at typ and slow; write reports/CELL.md and the cell's rows of
tests/unmet.tsv (every figure where ours is worse than the kit's).

Both outputs are committed; tests/gates/sim.py re-measures and fails when
either disagrees with a fresh run (compare()), so neither can go stale.

usage: report.py [--check] CELL...   (--check: compare only, write nothing)
"""
import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench  # noqa: E402
import libcheck  # noqa: E402
import spice  # noqa: E402
from common import (BUILD, ROOT, VIEWS, FlowError, check_cell, kit, main_guard, publish,  # noqa: E402
                    fresh_dir, python_exe)
from spice import CORNERS  # noqa: E402

REPORTS = ROOT / "reports"
UNMET = ROOT / "tests" / "unmet.tsv"
DOC = ROOT.parent / "shared" / "docs" / "000_da6a7fede14959c3.txt"
KIT = "sg13g2_LevelUp"
OUR_PINS = dict(A="A", X="X", VDD="VDD", VDDH="VDDH", VSS="VSS")
# Two tolerances per kind of figure (unit), each (relative, absolute floor):
# FRESH: a committed figure against a fresh run of the same code (deterministic;
#   the report prints 4 digits); each floor below 1 % of the smallest figure of its kind.
# AGREE: a figure against the same figure from another code path (flow/char.py's
#   Liberty, the Verilog model, tests/xcheck); also the measurement tolerance: a
#   gap to the kit cell inside it is no row of tests/unmet.tsv.  Measured
#   agreement is in README.md; static currents: the 3 %.
FRESH = {"s": (0.01, 1e-14), "J": (0.01, 1e-19), "A": (0.01, 1e-16), "um2": (0.0, 1e-3)}
AGREE = {"s": (0.01, 1e-12), "J": (0.02, 5e-19), "A": (0.03, 1e-16)}
# (key, label, unit); one row each in the report.
FIGURES = [
    ("delay_rise", "delay rise (A 50 % VDDL -> X 50 % VDDH)", "s"),
    ("delay_fall", "delay fall (A 50 % VDDL -> X 50 % VDDH)", "s"),
    ("e_vddl_rise", "energy from VDDL, A rising", "J"),
    ("e_vddl_fall", "energy from VDDL, A falling", "J"),
    ("e_vddl_cycle", "energy from VDDL, full cycle", "J"),
    ("e_vddh_rise", "energy from VDDH, A rising", "J"),
    ("e_vddh_fall", "energy from VDDH, A falling", "J"),
    ("e_vddh_cycle", "energy from VDDH, full cycle", "J"),
    ("i_vddl_hi", "static current from VDDL, A high", "A"),
    ("i_vddl_lo", "static current from VDDL, A low", "A"),
    ("i_vddh_hi", "static current from VDDH, A high", "A"),
    ("i_vddh_lo", "static current from VDDH, A low", "A"),
]
AREA = ("area", "area (layout bounding box, all layers)", "um2")
# compared with the kit cell (tests/unmet.tsv): energy per full cycle only, since
# per edge two negative numbers can make the better figure look worse
UNMET_KEYS = ("delay_rise", "delay_fall", "e_vddl_cycle", "e_vddh_cycle",
              "i_vddl_hi", "i_vddl_lo", "i_vddh_hi", "i_vddh_lo")
PREFIX = [(1e-18, "a"), (1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"), (1, "")]
SI = {p: f for f, p in PREFIX}


def fmt(v, unit):
    """4 significant digits with an SI prefix ("563.1 ps"); area plain in um2."""
    if v is None:
        return "-"
    if unit == "um2":
        return f"{v:.3f} um2"
    f, p = PREFIX[0]
    for f2, p2 in PREFIX:
        if abs(v) >= f2:
            f, p = f2, p2
    return f"{v / f:.4g} {p}{unit}"


def unfmt(text):
    text = text.strip()
    m = re.fullmatch(r"([-+0-9.eE]+) ?([afpnum]?)(s|J|A|um2)", text)
    if not m:
        raise FlowError(f"cannot read figure '{text}'")
    return float(m.group(1)) * (1 if m.group(3) == "um2" else SI[m.group(2)])


def gds_area(gds, cell):
    """Bounding box of all layers of `cell` in `gds`, um2 (the kit's LevelUp has
    no prBoundary and is not in the kit LEF, so both cells are measured this way)."""
    if not Path(gds).is_file():
        raise FlowError(f"missing layout {gds} (run make gds)")
    code = ("import sys,klayout.db as db\nl=db.Layout();l.read(sys.argv[1])\n"
            "c=l.cell(sys.argv[2])\nb=c.dbbox() if c else None\n"
            "print(b.width()*b.height() if b else 'none', b.width() if b else 0, b.height() if b else 0)\n")
    p = subprocess.run([python_exe(), "-c", code, str(gds), cell], capture_output=True, text=True)
    out = p.stdout.split()
    if p.returncode != 0 or not out or out[0] == "none":
        raise FlowError(f"no cell {cell} readable in {gds}")
    return float(out[0]), float(out[1]), float(out[2])


def doc_figures():
    """The reference document's LC.FIG3 results (context only), read from the file."""
    if not DOC.is_file():
        return None
    text = DOC.read_text(errors="replace")
    i = text.find("*LC.FIG3")
    got = {k: re.search(rf"\({k}\)\s*=\s*([-+0-9.eE]+)", text[i:]) for k in ("tr", "tf", "pwr")}
    return {k: float(m.group(1)) for k, m in got.items() if m} if i >= 0 else None


def measure_all(cells, run_dir):
    """{(name, corner): bench result} for every cell and the kit's LevelUp, plus areas.
    A result holds the bench's figures and the per-cycle energies (rise + fall)."""
    k = kit()
    run_dir = Path(run_dir)
    jobs = {}
    for cell in cells:
        check_cell(cell)
        for c in CORNERS:
            jobs[(cell, c)] = (BUILD / "pex" / f"{cell}.spice", cell, OUR_PINS)
    for c in CORNERS:
        jobs[(KIT, c)] = (k / bench.KIT_LEVELUP["netlist"], KIT, bench.KIT_LEVELUP["pins"])
    with ThreadPoolExecutor(max_workers=bench.SLOTS) as pool:
        futures = {key: pool.submit(bench.measure, *args, key[1], run_dir / f"{key[0]}_{key[1]}")
                   for key, args in jobs.items()}
        res = {key: f.result() for key, f in futures.items()}
    for key, r in res.items():
        if r["missing"]:
            raise FlowError(f"{key[0]} at {key[1]}: bench could not measure {', '.join(r['missing'])}")
        for sup in bench.SUPPLY_NETS:
            r[f"e_{sup}_cycle"] = r[f"e_{sup}_rise"] + r[f"e_{sup}_fall"]
    areas = {cell: gds_area(BUILD / "gds" / f"{cell}.gds", cell) for cell in cells}
    areas[KIT] = gds_area(k / "libs.ref/sg13g2_io/gds/sg13g2_io.gds", KIT)
    return res, areas


def short(corner):
    return corner.split("_")[0]


def render(cell, res, areas):
    cs = list(CORNERS)
    head = ["figure"] + [f"{n} {short(c)}" for c in cs for n in (cell, KIT)]
    rows = [head, ["---"] * len(head)]
    rows.append([AREA[1]] + [fmt(areas[n][0], "um2") for c in cs for n in (cell, KIT)])
    for key, label, unit in FIGURES:
        rows.append([label] + [fmt(res[(n, c)].get(key), unit) for c in cs for n in (cell, KIT)])
    table = "\n".join("| " + " | ".join(r) + " |" for r in rows)
    corners = "; ".join(f"{short(c)} = {CORNERS[c]['mos']}, {CORNERS[c]['temp']} C, "
                        f"VDDL {CORNERS[c]['vddl']} V, VDDH {CORNERS[c]['vddh']} V" for c in cs)
    d = doc_figures()
    docline = ("LC.FIG3 (0.35 um process, 1.8 V -> 3.3 V, no load, delay from IN 0.9 V): "
               f"tr {fmt(d.get('tr'), 's')}, tf {fmt(d.get('tf'), 's')}, average power {d.get('pwr', 0) * 1e3:.4g} mW"
               if d else "not found (../shared/docs/000_da6a7fede14959c3.txt)")
    unmet = unmet_rows(cell, res, areas)
    window = f"{spice.ENERGY_WINDOW_NS:g} ns"
    return f"""# {cell} vs the kit's {KIT}

Written by `python3 flow/report.py {cell}`; `tests/gates/sim.py` re-measures and
fails when this file or the {cell} rows of tests/unmet.tsv disagree with a fresh run,
and when {cell}'s figures disagree with its Liberty at the bench point
({bench.BENCH_SLEW_NS:g} ns, {bench.BENCH_LOAD_PF:g} pF); tests/gates/xcheck.py re-simulates every
figure of both columns on its own decks.

Bench (flow/bench.py), the same for both cells: the input from an ideal source with the
reference documents' 1 ns edge (0.6 ns 20-80 %), starting from the settled DC state of the
level it leaves; load 5 fF to ground at the output; {cell} from its Magic-extracted netlist
(build/pex, with parasitic C), {KIT} from the kit's own netlist
(libs.ref/sg13g2_io/spice/sg13g2_io.spi; an I/O-ring cell, not a row cell, no LEF in the kit).
Corners: {corners}.
Delays from the input's VDDL/2 to the output's VDDH/2 (typ 0.6 V -> 1.65 V,
slow 0.54 V -> 1.5 V). Energy per transition, per supply: the supply's energy over the
{window} after the input edge starts, less its settled static current (before the input's
50 % point that of the state left, after it that of the state reached); it includes the
load's charge (C V^2 from VDDH when X rises). A full cycle is the sum of both edges; the
comparison with {KIT} uses it, not single edges. Static currents: operating point (settled DC).
Area: bounding box of all drawn layers
({cell} {areas[cell][1]:.3f} x {areas[cell][2]:.3f} um, {KIT} {areas[KIT][1]:.3f} x {areas[KIT][2]:.3f} um).

{table}

Worse than {KIT} by more than the measurement tolerance (also rows of tests/unmet.tsv):
{', '.join(sorted({f'{r[0]} ({short(r[3].split("/")[1])})' for r in unmet})) or 'none'}.

Reference document, for context only (never a pass mark): {docline}.
"""


def beyond(a, b, tol):
    """True when a exceeds b by more than the tolerance (rel, floor)."""
    rel, floor = tol
    return a - b > max(floor, rel * max(abs(a), abs(b)))


def close(a, b, tol):
    return not beyond(a, b, tol) and not beyond(b, a, tol)


UNITS = {key: unit for key, _, unit in FIGURES}
LABELS = {key: label for key, label, _ in FIGURES}


def unmet_rows(cell, res, areas):
    """[figure, goal, measured, cell/corner] for every figure where ours exceeds the
    kit's by more than the measurement tolerance (AGREE)."""
    rows = []
    if areas[cell][0] > areas[KIT][0]:
        rows.append([AREA[1], f"<= {fmt(areas[KIT][0], 'um2')} ({KIT})", fmt(areas[cell][0], "um2"),
                     f"{cell}/all"])
    for c in CORNERS:
        for key in UNMET_KEYS:
            ours, kits = res[(cell, c)][key], res[(KIT, c)][key]
            if beyond(ours, kits, AGREE[UNITS[key]]):
                rows.append([LABELS[key], f"<= {fmt(kits, UNITS[key])} ({KIT})", fmt(ours, UNITS[key]),
                             f"{cell}/{c}"])
    return rows


def read_unmet(path=UNMET):
    lines = Path(path).read_text().splitlines()
    return lines[0], [ln.split("\t") for ln in lines[1:] if ln.strip()]


def write_unmet(cell, rows, path=UNMET):
    """Replace this cell's rows (cell/corner starting 'CELL/') in tests/unmet.tsv, keep the rest."""
    head, old = read_unmet(path)
    keep = [r for r in old if not r[-1].startswith(f"{cell}/")]
    tmp = Path(path).with_suffix(".tsv.tmp")
    tmp.write_text("\n".join([head] + ["\t".join(r) for r in keep + rows]) + "\n")
    publish(tmp, path)


def read_report(cell, text):
    """({(name, corner): {key: value}}, {name: area}, problems) from a report's table."""
    cs = list(CORNERS)
    cols = [(n, c) for c in cs for n in (cell, KIT)]
    table, bad = {}, []
    for ln in text.splitlines():
        cells_ = [x.strip() for x in ln.strip().strip("|").split("|")] if ln.startswith("|") else []
        if len(cells_) == len(cols) + 1:
            table[cells_[0]] = cells_[1:]
    figures, areas = {col: {} for col in cols}, {}
    for key, label, _ in [AREA] + FIGURES:
        if label not in table:
            bad.append(f"report has no row '{label}'")
            continue
        for (n, c), text_ in zip(cols, table[label]):
            try:
                value = unfmt(text_)
            except FlowError as e:
                bad.append(f"report row '{label}' {n} {short(c)}: {e}")
                continue
            if key == "area":
                areas[n] = value
            else:
                figures[(n, c)][key] = value
    return figures, areas, bad


def compare(cell, res, areas, report_text, unmet_lines):
    """Problems (one line each) between a fresh measurement and the committed
    report text and unmet rows (list of column lists)."""
    figures, old_areas, bad = read_report(cell, report_text)
    for (n, c), old in figures.items():
        for key, value in old.items():
            fresh = res[(n, c)][key]
            if not close(value, fresh, FRESH[UNITS[key]]):
                bad.append(f"report: {LABELS[key]}, {n} {short(c)}: committed {fmt(value, UNITS[key])}, "
                           f"fresh {fmt(fresh, UNITS[key])}")
    for n, value in old_areas.items():
        if not close(value, areas[n][0], FRESH["um2"]):
            bad.append(f"report: {AREA[1]}, {n}: committed {fmt(value, 'um2')}, fresh {fmt(areas[n][0], 'um2')}")
    tols = {LABELS[k]: FRESH[UNITS[k]] for k in UNMET_KEYS} | {AREA[1]: FRESH["um2"]}
    want = {(r[0], r[3]): r for r in unmet_rows(cell, res, areas)}
    have = {(r[0], r[3]): r for r in unmet_lines if len(r) == 4 and r[3].startswith(f"{cell}/")}
    for k in want.keys() - have.keys():
        bad.append(f"tests/unmet.tsv lacks row: {k[0]} at {k[1]} (measured {want[k][2]}, goal {want[k][1]})")
    for k in have.keys() - want.keys():
        bad.append(f"tests/unmet.tsv has a stale row: {k[0]} at {k[1]}")
    for k in want.keys() & have.keys():
        for i, what in ((1, "goal"), (2, "measured")):
            try:
                ok = close(unfmt(have[k][i].split("(")[0].lstrip("<= ")), unfmt(want[k][i].split("(")[0].lstrip("<= ")),
                           tols[k[0]])
            except FlowError as e:
                bad.append(f"tests/unmet.tsv {k[0]} at {k[1]}: {e}")
                continue
            if not ok:
                bad.append(f"tests/unmet.tsv {k[0]} at {k[1]}: {what} {have[k][i]}, fresh {want[k][i]}")
    return bad


def liberty_problems(cell, corner, figures, lib_path):
    """Problems (one line each) between one corner's bench figures of `cell` (delays,
    energy per supply per edge, static currents; SI units) and the cell's Liberty
    at the bench point, within AGREE.  The Liberty's internal_power of the output's
    supply lacks the 1/2 C V^2 of the load that the bench's energy holds."""
    lib = libcheck.parse(lib_path)
    where = f"{cell} {short(corner)}: {Path(lib_path).name}"
    cg = next((g for g in lib.sub("cell") if g.name == cell), None)
    if cg is None:
        return [f"{where} has no cell {cell}"]
    volts = {a[0]: float(a[1]) for a in lib.complex.get("voltage_map", [])}
    inputs = [p for p in cg.sub("pin") if p.attrs.get("direction") == "input"]
    outputs = [p for p in cg.sub("pin") if p.attrs.get("direction") == "output"]
    if len(inputs) != 1 or len(outputs) != 1 or not outputs[0].sub("timing"):
        return [f"{where}: {cell} is not a one-input, one-output cell with a timing arc"]
    inp, out = inputs[0].name, outputs[0]
    timing = out.sub("timing")[0]
    sense = timing.attrs.get("timing_sense")
    if sense not in ("positive_unate", "negative_unate"):
        return [f"{where}: timing_sense {sense} is not a unate sense"]
    out_edge = {e: (e if sense == "positive_unate" else ("fall" if e == "rise" else "rise")) for e in bench.EDGES}
    slew, load = bench.BENCH_SLEW_NS, bench.BENCH_LOAD_PF
    bad = []

    def at_point(group):
        i1, i2, rows = libcheck.table(lib, group)
        if slew not in i1 or load not in i2:
            bad.append(f"{where}: {group.kind} (line {group.line}) has no index point ({slew}, {load})")
            return None
        return rows[i1.index(slew)][i2.index(load)]

    def expect(key, lib_value, what):
        if lib_value is not None and not close(figures[key], lib_value, AGREE[UNITS[key]]):
            bad.append(f"{where}: {LABELS[key]} {fmt(figures[key], UNITS[key])}, {what} "
                       f"{fmt(lib_value, UNITS[key])}")

    supply_pin = {"vddl": "VDD", "vddh": "VDDH"}
    for e in bench.EDGES:
        g = timing.sub(f"cell_{out_edge[e]}")
        value = at_point(g[0]) if g else None
        if not g:
            bad.append(f"{where}: no cell_{out_edge[e]} table")
        expect(f"delay_{e}", value * 1e-9 if value is not None else None, f"Liberty cell_{out_edge[e]}")
        for sup, pg in supply_pin.items():
            ip = [g for g in out.sub("internal_power") if g.attrs.get("related_pg_pin") == pg]
            tab = ip[0].sub(f"{out_edge[e]}_power") if ip else []
            if not tab:
                bad.append(f"{where}: no internal_power {out_edge[e]}_power for {pg}")
                continue
            value = at_point(tab[0])
            if value is None:
                continue
            switching = 0.5 * load * 1e-12 * volts[pg] ** 2 if out.attrs.get("related_power_pin") == pg else 0.0
            expect(f"e_{sup}_{e}", value * 1e-12 + switching,
                   f"Liberty {pg} {out_edge[e]}_power + {fmt(switching, 'J')} (1/2 C V^2)")
    for st, when in (("hi", inp), ("lo", f"!{inp}")):
        for sup, pg in supply_pin.items():
            g = [g for g in cg.sub("leakage_power")
                 if g.attrs.get("when") == when and g.attrs.get("related_pg_pin") == pg]
            if len(g) != 1:
                bad.append(f"{where}: {len(g)} leakage_power groups for when {when}, {pg}")
                continue
            expect(f"i_{sup}_{st}", float(g[0].attrs["value"]) * 1e-12 / volts[pg],
                   f"Liberty leakage_power when {when} {pg} / {volts[pg]} V")
    return bad


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cells", nargs="+")
    ap.add_argument("--check", action="store_true")
    a = ap.parse_args()
    for cell in a.cells:
        check_cell(cell)
    # kept after the run: a failed bench names its log in here
    res, areas = measure_all(a.cells, fresh_dir(BUILD / "report"))
    status = 0
    for cell in a.cells:
        final = REPORTS / f"{cell}.md"
        if a.check:
            bad = compare(cell, res, areas, final.read_text() if final.is_file() else "",
                          read_unmet()[1])
            bad += [p for c in CORNERS for p in liberty_problems(cell, c, res[(cell, c)],
                                                                 VIEWS / f"coshift_{c}.lib")]
            print(f"{cell}: " + ("report and unmet rows agree" if not bad else "; ".join(bad)))
            status |= bool(bad)
            continue
        tmp = final.with_suffix(".md.tmp")
        tmp.parent.mkdir(parents=True, exist_ok=True)
        tmp.write_text(render(cell, res, areas))
        publish(tmp, final)
        write_unmet(cell, unmet_rows(cell, res, areas))
        print(f"report: {final}, {len(unmet_rows(cell, res, areas))} rows in {UNMET}")
    return status


if __name__ == "__main__":
    sys.exit(main_guard(main) or 0)
